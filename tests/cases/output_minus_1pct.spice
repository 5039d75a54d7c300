* test stand-in for eskora_ldo that holds its output 1% below nominal on either range
.subckt eskora_ldo VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
bout VOUT GND v=0.99*(1.8 + 0.7*(v(RANGE) > 0.6))
rsense VSENSE GND 1meg
rready RDY GND 1meg
rfiltered VREF reff 1
.ends eskora_ldo
