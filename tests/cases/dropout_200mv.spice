* test stand-in for eskora_ldo that regulates 2.5 V until VIN is within 200 mV, then follows VIN
* the output is 1% low at VIN = 2.675 V, a dropout of 200 mV
.subckt eskora_ldo VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
bout VOUT GND v=min(2.5, v(VIN) - 0.2)
rsense VSENSE GND 1meg
rready RDY GND 1meg
rfiltered VREF reff 1
.ends eskora_ldo
