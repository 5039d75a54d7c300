.include lvlshift.spice
.include bias.spice
.include rfilt.spice
.include ota.spice
.include pass.spice
.include ilim.spice
.include fbdiv.spice

.subckt eskora_ldo VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
xshift VIN GND DVDD EN RANGE BYP RDY_H EN_H ENB_H R25_H R25B_H BYP_H BYPB_H RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM0_H TRIM1_H TRIM2_H TRIM3_H TRIM4_H TRIM5_H TRIM6_H
+ TRIM0B_H TRIM1B_H TRIM2B_H TRIM3B_H TRIM4B_H TRIM5B_H TRIM6B_H lvlshift
xbias VIN GND EN_H ENB_H RDY_H IOTA IFILT ILIMB bias
xfilter VIN GND VREF REFF BYP_H BYPB_H IFILT rfilt
xota VIN GND REFF FB GATE EN_H IOTA ota
xpass VIN GATE VOUT SENSE pass
xilim VIN GND VOUT SENSE FB VREF EN_H ENB_H ILIMB ilim
xdiv VSENSE GND FB R25_H R25B_H TRIM0_H TRIM1_H TRIM2_H TRIM3_H TRIM4_H TRIM5_H TRIM6_H
+ TRIM0B_H TRIM1B_H TRIM2B_H TRIM3B_H TRIM4B_H TRIM5B_H TRIM6B_H fbdiv
.ends eskora_ldo
