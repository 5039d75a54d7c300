.subckt rfilt VIN GND REFIN REFF BYP_H BYPB_H IBIAS

* bias mirrors
xmpdiode IBIAS IBIAS VIN VIN sg13_hv_pmos w=100u l=5u ng=100 $ 100 unit fingers for the 1:100 copy
xmpcopy nbias IBIAS VIN VIN sg13_hv_pmos w=100u l=5u ng=100 $ equal to mpdiode, 1 uA into mndiode
xmndiode nbias nbias GND GND sg13_hv_nmos w=100u l=5u ng=100 $ 100 unit fingers for the 1:100 copy
xmpfeed gate IBIAS VIN VIN sg13_hv_pmos w=1u l=5u $ one unit, 10 nA into mb
xmnsink REFIN nbias GND GND sg13_hv_nmos w=1u l=5u $ one unit, takes mb's 10 nA back out of refin

* gate boost while the bypass is closed
* 10 nA alone takes milliseconds to charge the mr and mb gates (about 17 pF), so forty more units
* feed the gate while byp is high, and a matched sink takes them back out of refin
xmpboost boostp IBIAS VIN VIN sg13_hv_pmos w=40u l=5u ng=40 $ forty units, 0.4 uA
xmpboostsw gate BYPB_H boostp VIN sg13_hv_pmos w=1u l=0.45u $ switch
xmnboost boostn nbias GND GND sg13_hv_nmos w=40u l=5u ng=40 $ forty units of mnsink
xmnboostsw REFIN BYP_H boostn GND sg13_hv_nmos w=1u l=0.45u $ switch

* pseudo-resistor and replica
xmr REFF gate REFIN GND sg13_hv_nmos w=2u l=20u $ w/l 0.1 keeps it deep in weak inversion, long for matching
xmb gate gate REFIN GND sg13_hv_nmos w=180u l=20u ng=90 $ 90 fingers of mr, 174 to 270 Mohm over the corners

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
