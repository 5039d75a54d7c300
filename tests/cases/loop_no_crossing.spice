* test stand-in for eskora_ldo whose loop gain never reaches 0 dB, so no margin can be read
.subckt eskora_ldo VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
vout VOUT GND 1.8
rsense VSENSE GND 1meg
rready RDY GND 1meg
rfiltered VREF reff 1
.ends eskora_ldo
