.subckt rfilt VIN GND REFIN REFF BYP_H BYPB_H IBIAS

* bias mirrors, unit 1u/5u
* the 1:100 copies are ten units in series against ten in parallel, so each side is ten units
* and the extracted netlist keeps few devices; a long-channel series stack is one device of
* ten times the length
xmpdiode IBIAS IBIAS VIN VIN sg13_hv_pmos w=10u l=5u ng=10 $ ten units, 1 uA
xmpcopy nbias IBIAS VIN VIN sg13_hv_pmos w=10u l=5u ng=10 $ equal to mpdiode, 1 uA into mndiode
xmndiode nbias nbias GND GND sg13_hv_nmos w=10u l=5u ng=10 $ ten units
xmpfeed1 feed1 IBIAS VIN VIN sg13_hv_pmos w=1u l=5u $ ten units in series, 10 nA into mb
xmpfeed2 feed2 IBIAS feed1 VIN sg13_hv_pmos w=1u l=5u
xmpfeed3 feed3 IBIAS feed2 VIN sg13_hv_pmos w=1u l=5u
xmpfeed4 feed4 IBIAS feed3 VIN sg13_hv_pmos w=1u l=5u
xmpfeed5 feed5 IBIAS feed4 VIN sg13_hv_pmos w=1u l=5u
xmpfeed6 feed6 IBIAS feed5 VIN sg13_hv_pmos w=1u l=5u
xmpfeed7 feed7 IBIAS feed6 VIN sg13_hv_pmos w=1u l=5u
xmpfeed8 feed8 IBIAS feed7 VIN sg13_hv_pmos w=1u l=5u
xmpfeed9 feed9 IBIAS feed8 VIN sg13_hv_pmos w=1u l=5u
xmpfeed10 gate IBIAS feed9 VIN sg13_hv_pmos w=1u l=5u
xmnsink1 sink1 nbias GND GND sg13_hv_nmos w=1u l=5u $ ten units in series, takes mb's 10 nA back out of refin
xmnsink2 sink2 nbias sink1 GND sg13_hv_nmos w=1u l=5u
xmnsink3 sink3 nbias sink2 GND sg13_hv_nmos w=1u l=5u
xmnsink4 sink4 nbias sink3 GND sg13_hv_nmos w=1u l=5u
xmnsink5 sink5 nbias sink4 GND sg13_hv_nmos w=1u l=5u
xmnsink6 sink6 nbias sink5 GND sg13_hv_nmos w=1u l=5u
xmnsink7 sink7 nbias sink6 GND sg13_hv_nmos w=1u l=5u
xmnsink8 sink8 nbias sink7 GND sg13_hv_nmos w=1u l=5u
xmnsink9 sink9 nbias sink8 GND sg13_hv_nmos w=1u l=5u
xmnsink10 REFIN nbias sink9 GND sg13_hv_nmos w=1u l=5u

* gate boost while the bypass is closed
* 10 nA alone takes milliseconds to charge the mr and mb gates (about 15 pF), so four more units
* feed the gate while byp is high, and a matched sink takes them back out of refin
xmpboost boostp IBIAS VIN VIN sg13_hv_pmos w=4u l=5u ng=4 $ four units, 0.4 uA
xmpboostsw gate BYPB_H boostp VIN sg13_hv_pmos w=1u l=0.45u $ switch
xmnboost boostn nbias GND GND sg13_hv_nmos w=4u l=5u ng=4 $ four units of mndiode
xmnboostsw REFIN BYP_H boostn GND sg13_hv_nmos w=1u l=0.45u $ switch

* pseudo-resistor and replica
xmr REFF gate REFIN GND sg13_hv_nmos w=2u l=20u $ w/l 0.1 keeps it deep in weak inversion, long for matching, one narrow unit because a wider or stacked mr leaks more onto reff
xmb gate gate REFIN GND sg13_hv_nmos w=160u l=20u ng=80 $ 80 fingers of mr, 154 to 237 Mohm over the corners, leaving room for mismatch at ss_hot

* bypass switch
* the pmos well is tied to refin, because a well at vin put 17 pA of junction leakage onto reff at 125 C
xmnbypass REFIN BYP_H REFF GND sg13_hv_nmos w=2u l=0.45u $ charges cf in about 6 us, small drain on reff
xmpbypass REFIN BYPB_H REFF REFIN sg13_hv_pmos w=2u l=0.45u $ equal to mnbypass

* filter capacitor
xcf1 REFF GND cap_cmim w=50u l=50u $ 20 units of 50u x 50u under the 5625 um2 device limit, 75 pF
xcf2 REFF GND cap_cmim w=50u l=50u
xcf3 REFF GND cap_cmim w=50u l=50u
xcf4 REFF GND cap_cmim w=50u l=50u
xcf5 REFF GND cap_cmim w=50u l=50u
xcf6 REFF GND cap_cmim w=50u l=50u
xcf7 REFF GND cap_cmim w=50u l=50u
xcf8 REFF GND cap_cmim w=50u l=50u
xcf9 REFF GND cap_cmim w=50u l=50u
xcf10 REFF GND cap_cmim w=50u l=50u
xcf11 REFF GND cap_cmim w=50u l=50u
xcf12 REFF GND cap_cmim w=50u l=50u
xcf13 REFF GND cap_cmim w=50u l=50u
xcf14 REFF GND cap_cmim w=50u l=50u
xcf15 REFF GND cap_cmim w=50u l=50u
xcf16 REFF GND cap_cmim w=50u l=50u
xcf17 REFF GND cap_cmim w=50u l=50u
xcf18 REFF GND cap_cmim w=50u l=50u
xcf19 REFF GND cap_cmim w=50u l=50u
xcf20 REFF GND cap_cmim w=50u l=50u

.ends rfilt
