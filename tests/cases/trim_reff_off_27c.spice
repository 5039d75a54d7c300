* test stand-in for eskora_ldo, as trim_linear, whose filtered reference sits 1 mV off at 27 C only,
* so that the untrimmed figure at another temperature stands and the trim search, which works at
* 27 C, must give no figure
.param e0=0 tc=0 line=0 kink=0
.subckt eskora_ldo VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
bcode code GND v=(v(TRIM0) > 0.6) + 2*(v(TRIM1) > 0.6) + 4*(v(TRIM2) > 0.6) + 8*(v(TRIM3) > 0.6)
+ + 16*(v(TRIM4) > 0.6) + 32*(v(TRIM5) > 0.6) + 64*(v(TRIM6) > 0.6)
btrim trim GND v=(v(RANGE) > 0.6) ? 63 - v(code) : (63 - v(code))/2
bout VOUT GND v=(1.8 + 0.7*(v(RANGE) > 0.6))*(1 + (e0 + 0.1*v(trim) + kink*(v(trim) > -0.5)
+ + tc*(temper - 27) + line*(v(VIN) - 3.3))/100)
rcode code GND 1meg
rtrim trim GND 1meg
rsense VSENSE GND 1meg
rready RDY GND 1meg
bfiltered reff GND v=v(VREF) + 1m*(abs(temper - 27) < 1)
rlatch0 TRIM0_H GND 1meg
rlatch1 TRIM1_H GND 1meg
rlatch2 TRIM2_H GND 1meg
rlatch3 TRIM3_H GND 1meg
rlatch4 TRIM4_H GND 1meg
rlatch5 TRIM5_H GND 1meg
rlatch6 TRIM6_H GND 1meg
rlatchb0 TRIM0B_H GND 1meg
rlatchb1 TRIM1B_H GND 1meg
rlatchb2 TRIM2B_H GND 1meg
rlatchb3 TRIM3B_H GND 1meg
rlatchb4 TRIM4B_H GND 1meg
rlatchb5 TRIM5B_H GND 1meg
rlatchb6 TRIM6B_H GND 1meg
.ends eskora_ldo
