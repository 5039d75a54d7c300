* test stand-in for eskora_ldo that holds 1.8 V, 0.6 V below the lowest VIN of the recovery bench,
* with a line regulation of 10 mV/V through the lag of recovery_ring; the dip to 2.4 V lowers the
* output by 9 mV (0.5%), out of the 0.1% band but never into dropout
.subckt eskora_ldo VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
btarget target GND v=1.8 + 0.01*(v(VIN) - 3.3)
rdamp target ring 125.6637
lring ring lagged 1m
cring lagged GND 63.32574n
eout VOUT GND lagged GND 1
rsense VSENSE GND 1meg
rready RDY GND 1meg
rfiltered VREF reff 1
.ends eskora_ldo
