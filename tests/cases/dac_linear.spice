* test stand-in for fbdiv whose output, with FB held at 1.2 V, moves by 0.1% a trim code of the range
* in use, and by kink percent more from code 0 up, so that the step from code -1 to 0 is 0.1 + kink.
* The trim code is read back from the dac latches' outputs through the sequencer's map.
.param kink=0
.subckt fbdiv VOUT GND FB R25_H R25B_H TRIM0_H TRIM1_H TRIM2_H TRIM3_H TRIM4_H TRIM5_H TRIM6_H
+ TRIM0B_H TRIM1B_H TRIM2B_H TRIM3B_H TRIM4B_H TRIM5B_H TRIM6B_H
bcode code GND v=(v(TRIM0_H) > 1.65) + 2*(v(TRIM1_H) > 1.65) + 4*(v(TRIM2_H) > 1.65)
+ + 8*(v(TRIM3_H) > 1.65) + 16*(v(TRIM4_H) > 1.65) + 32*(v(TRIM5_H) > 1.65) + 64*(v(TRIM6_H) > 1.65)
btrim trim GND v=(v(R25_H) > 1.65) ? 63 - v(code) : (63 - v(code))/2
bfb FB GND v=v(VOUT)*1.2/((1.8 + 0.7*(v(R25_H) > 1.65))*(1 + (0.1*v(trim) + kink*(v(trim) > -0.5))/100))
rcode code GND 1meg
rtrim trim GND 1meg
.ends fbdiv
