* test stand-in for the current-limit loop of limit_loop_45deg with the limit output reversed, so
* the loop feeds back positively and has no phase margin to read
.subckt lvlshift VIN GND DVDD EN RANGE BYP RDY_H EN_H ENB_H R25_H R25B_H BYP_H BYPB_H RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM0_H TRIM1_H TRIM2_H TRIM3_H TRIM4_H TRIM5_H TRIM6_H
+ TRIM0B_H TRIM1B_H TRIM2B_H TRIM3B_H TRIM4B_H TRIM5B_H TRIM6B_H
rrdyh RDY_H GND 1meg
renh EN_H GND 1meg
renbh ENB_H GND 1meg
rr25h R25_H GND 1meg
rr25bh R25B_H GND 1meg
rbyph BYP_H GND 1meg
rbypbh BYPB_H GND 1meg
rrdy RDY GND 1meg
.ends lvlshift
.subckt bias VIN GND EN_H ENB_H RDY_H IOTA IFILT ILIM
riota IOTA GND 1meg
rifilt IFILT GND 1meg
rilim ILIM GND 1meg
.ends bias
.subckt rfilt VIN GND VREF REFF BYP_H BYPB_H IFILT
rfiltered VREF REFF 1
.ends rfilt
.subckt ota VIN GND REFF FB GATE EN_H IOTA
eerror error GND FB REFF 1
rpole error lagged 1k
cpole lagged GND 1.5915n
egate GATE GND lagged GND 1
.ends ota
.subckt pass VIN GATE VOUT SENSE
esense SENSE GND GATE 0 1
rpass VIN VOUT 1meg
.ends pass
.subckt ilim VIN GND VOUT SENSE FB VREF EN_H ENB_H ILIMB
gintegrate GND held SENSE GND 1
rleak held GND 1meg
chold held GND 159.15n
gout GND FB held GND 1.41421u
.ends ilim
.subckt fbdiv VSENSE GND FB R25_H R25B_H TRIM0_H TRIM1_H TRIM2_H TRIM3_H TRIM4_H TRIM5_H TRIM6_H
+ TRIM0B_H TRIM1B_H TRIM2B_H TRIM3B_H TRIM4B_H TRIM5B_H TRIM6B_H
rdivider FB GND 100k
.ends fbdiv
