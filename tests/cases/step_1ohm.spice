* test stand-in for eskora_ldo with 1 ohm of output resistance, so a 19 mA step costs 19 mV
.subckt eskora_ldo VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
vsource ideal GND 1.8
rout ideal VOUT 1
rsense VSENSE GND 1meg
rready RDY GND 1meg
rfiltered VREF reff 1
.ends eskora_ldo
