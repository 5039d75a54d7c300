* test stand-in for eskora_ldo whose loop crosses past -180 degrees: an integrator of 4.46 MHz
* and two poles at 15.15 kHz cross at 100 kHz with -252.77 degrees, a margin of -72.77 degrees,
* plus 0.36 degrees from the bench's 10 mohm ESR zero
.subckt eskora_ldo VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
eerror error GND VREF VSENSE 1
rpole1 error lagged1 1k
cpole1 lagged1 GND 10.505n
ebuffer buffered GND lagged1 GND 1
rpole2 buffered lagged2 1k
cpole2 lagged2 GND 10.505n
gdrive VIN VOUT lagged2 GND 28.0
rbias VOUT GND 10k
rready RDY GND 1meg
rfiltered VREF reff 1
.ends eskora_ldo
