* test stand-in for eskora_ldo with a known loop: an integrator of 141.4 kHz and a pole at
* 100 kHz cross at 100 kHz with 45 degrees, plus 0.36 degrees from the bench's 10 mohm ESR zero
.subckt eskora_ldo VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
eerror error GND VREF VSENSE 1
rpole error lagged 1k
cpole lagged GND 1.5915n
gdrive VIN VOUT lagged GND 0.88858
rbias VOUT GND 10k
rready RDY GND 1meg
rfiltered VREF reff 1
.ends eskora_ldo
