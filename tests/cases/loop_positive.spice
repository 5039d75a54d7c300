* test stand-in for eskora_ldo with its error inputs swapped: the loop of the 45 degree stand-in
* with positive feedback, which has no phase margin to read
.subckt eskora_ldo VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
eerror error GND VSENSE VREF 1
rpole error lagged 1k
cpole lagged GND 1.5915n
gdrive VIN VOUT lagged GND 0.88858
rbias VOUT GND 10k
rready RDY GND 1meg
rfiltered VREF reff 1
.ends eskora_ldo
