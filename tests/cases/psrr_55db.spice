* test stand-in for eskora_ldo passing 55 dB less of VIN to the output at every frequency
.subckt eskora_ldo VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
eout VOUT GND VIN GND {10**(-55/20)}
rsense VSENSE GND 1meg
rready RDY GND 1meg
rfiltered VREF reff 1
.ends eskora_ldo
