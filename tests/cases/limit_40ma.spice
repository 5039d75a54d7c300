* test stand-in for eskora_ldo: 1.8 V behind 0.1 ohm, clipped at exactly 40 mA
.subckt eskora_ldo VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
bout VIN VOUT i=min(0.04, max(0, (1.8 - v(VOUT))/0.1))
rsense VSENSE GND 1meg
rready RDY GND 1meg
rfiltered VREF reff 1
.ends eskora_ldo
