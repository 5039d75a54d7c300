* test stand-in for eskora_ldo that draws exactly 100 uA from VIN and regulates 1.8 V
.subckt eskora_ldo VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
iquiescent VIN GND 100u
vout VOUT GND 1.8
rsense VSENSE GND 1meg
rready RDY GND 1meg
rfiltered VREF reff 1
.ends eskora_ldo
