* test stand-in for eskora_ldo whose output is the thermal noise of 100 kohm held at 27 C
* 10 Hz to 100 kHz of 4kTR gives 12.88 uVrms
.subckt eskora_ldo VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
rnoise noisy GND 100k temp=0
eout VOUT GND noisy GND 1
rsense VSENSE GND 1meg
rready RDY GND 1meg
rfiltered VREF reff 1
.ends eskora_ldo
