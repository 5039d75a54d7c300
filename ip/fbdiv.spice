.subckt fbdiv VOUT GND FB R25_H R25B_H
* string VOUT, tap18, tap25, GND in 25:14:36, about 100 kohm
xrtop VOUT tap18 GND rppd w=1u l=128.3u                  ; 2 um wide would halve mismatch at twice the area
xrmid tap18 tap25 GND rppd w=1u l=71.8u
xrbot tap25 GND GND rppd w=1u l=184.95u

* tap select, no dc current through the switch
* nmos only, because a pmos well on VOUT would clamp FB when the output is shorted
xn18 tap18 R25B_H FB GND sg13_hv_nmos w=2u l=0.45u       ; 1.7 V of drive at VIN 2.9 V
xn25 tap25 R25_H FB GND sg13_hv_nmos w=2u l=0.45u

* wire estimates
cw_fb FB GND 15f
cw_top tap18 GND 10f
.ends fbdiv
