.subckt fbdiv VOUT GND FB R25_H R25B_H TRIM0_H TRIM1_H TRIM2_H TRIM3_H TRIM4_H TRIM5_H TRIM6_H
+ TRIM0B_H TRIM1B_H TRIM2B_H TRIM3B_H TRIM4B_H TRIM5B_H TRIM6B_H
* string VOUT, tap18, tap25, foot, about 100 kohm with the dac at code 63
* 257 ohm a um at 1 um wide and 70 ohm of heads; ratios exact at code 63 with 48 ohm of switches
xrtop VOUT tap18 GND rppd w=1u l=129.43u                 ; 33.33 kohm, a third of the string
xrmid tap18 tap25 GND rppd w=1u l=72.36u                 ; 18.67 kohm
xrbot tap25 foot GND rppd w=1u l=160.57u                 ; 41.34 kohm, the dac and switches make 48 kohm

* tap select, no dc current through the switch
* nmos only, because a pmos well on VOUT would clamp FB when the output is shorted
xn18 tap18 R25B_H FB GND sg13_hv_nmos w=2u l=0.45u       ; 1.7 V of drive at VIN 2.9 V
xn25 tap25 R25_H FB GND sg13_hv_nmos w=2u l=0.45u

* trim dac, msb at the foot and lsb at GND
* a section is in the path when its bit is 1; otherwise its shunt switch bypasses it, so seven
* switches are always in the path and their resistance moves no step. Both switches of a bit have
* their source on the lower node, so they see the same gate drive. Sections are 10 um wide,
* 26.0 ohm a um with 7 ohm of heads, a fifteenth of the lsb section.
xs6 foot m6 GND rppd w=10u l=258.49u                     ; 6720 ohm
xs5 n6 m5 GND rppd w=10u l=129.11u                       ; 3360 ohm
xs4 n5 m4 GND rppd w=10u l=64.42u                        ; 1680 ohm
xs3 n4 m3 GND rppd w=10u l=32.08u                        ; 840 ohm
xs2 n3 m2 GND rppd w=10u l=15.90u                        ; 420 ohm
xs1 n2 m1 GND rppd w=10u l=7.82u                         ; 210 ohm
xs0 n1 m0 GND rppd w=10u l=3.77u                         ; 105 ohm, 0.05% of the 1.8 V output

* bit switches, 6.9 ohm at tt and 11.4 ohm at ss_hot; the path's drift to 125 C is 0.03% of the
* output, and an off switch leaks at most 6 nA at 125 C
xp6 m6 TRIM6_H n6 GND sg13_hv_nmos w=200u l=0.45u ng=8
xb6 foot TRIM6B_H n6 GND sg13_hv_nmos w=200u l=0.45u ng=8
xp5 m5 TRIM5_H n5 GND sg13_hv_nmos w=200u l=0.45u ng=8
xb5 n6 TRIM5B_H n5 GND sg13_hv_nmos w=200u l=0.45u ng=8
xp4 m4 TRIM4_H n4 GND sg13_hv_nmos w=200u l=0.45u ng=8
xb4 n5 TRIM4B_H n4 GND sg13_hv_nmos w=200u l=0.45u ng=8
xp3 m3 TRIM3_H n3 GND sg13_hv_nmos w=200u l=0.45u ng=8
xb3 n4 TRIM3B_H n3 GND sg13_hv_nmos w=200u l=0.45u ng=8
xp2 m2 TRIM2_H n2 GND sg13_hv_nmos w=200u l=0.45u ng=8
xb2 n3 TRIM2B_H n2 GND sg13_hv_nmos w=200u l=0.45u ng=8
xp1 m1 TRIM1_H n1 GND sg13_hv_nmos w=200u l=0.45u ng=8
xb1 n2 TRIM1B_H n1 GND sg13_hv_nmos w=200u l=0.45u ng=8
xp0 m0 TRIM0_H GND GND sg13_hv_nmos w=200u l=0.45u ng=8
xb0 n1 TRIM0B_H GND GND sg13_hv_nmos w=200u l=0.45u ng=8

* wire estimates
cw_fb FB GND 15f
cw_top tap18 GND 10f
cw_foot foot GND 10f
.ends fbdiv
