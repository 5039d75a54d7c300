.subckt ilim VIN GND VOUT SENSE FB VREF EN_H ENB_H IBIAS
* pmos bias from the 2 uA sink of the bias block
xmpb IBIAS IBIAS VIN VIN sg13_hv_pmos w=2u l=4u          ; unit, 2 uA
xmoff IBIAS EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u       ; mirrors off while disabled
xmpn nb IBIAS VIN VIN sg13_hv_pmos w=1u l=4u             ; 1 uA into the nmos diode
xmnb nb nb GND GND sg13_hv_nmos w=1u l=4u

* sense drain held at VOUT by a matched level shift
xmd gc gc VOUT VOUT sg13_hv_pmos w=1u l=0.45u            ; 1 uA, same density as mc at 40 uA
xmdb gc nb GND GND sg13_hv_nmos w=1u l=4u
xmc ns gc SENSE SENSE sg13_hv_pmos w=40u l=0.45u ng=4

* sense current scaled down to a hundredth
xmns1 ns ns GND GND sg13_hv_nmos w=2u l=1u               ; ten units against one
xmns2 ns ns GND GND sg13_hv_nmos w=2u l=1u
xmns3 ns ns GND GND sg13_hv_nmos w=2u l=1u
xmns4 ns ns GND GND sg13_hv_nmos w=2u l=1u
xmns5 ns ns GND GND sg13_hv_nmos w=2u l=1u
xmns6 ns ns GND GND sg13_hv_nmos w=2u l=1u
xmns7 ns ns GND GND sg13_hv_nmos w=2u l=1u
xmns8 ns ns GND GND sg13_hv_nmos w=2u l=1u
xmns9 ns ns GND GND sg13_hv_nmos w=2u l=1u
xmns10 ns ns GND GND sg13_hv_nmos w=2u l=1u
xmnso ps ns GND GND sg13_hv_nmos w=2u l=1u
xmps ps ps VIN VIN sg13_hv_pmos w=20u l=2u               ; ten to one again
xmpso ns2 ps VIN VIN sg13_hv_pmos w=2u l=2u
xmn2 ns2 ns2 GND GND sg13_hv_nmos w=2u l=2u
xmn2o vint ns2 GND GND sg13_hv_nmos w=2u l=2u            ; sinks a hundredth of the sense current

* threshold, VREF across an rppd resistor
xmat vt nb GND GND sg13_hv_nmos w=1u l=4u                ; 1 uA tail
xma1 va VREF vt GND sg13_hv_nmos w=10u l=1u
xma2 vo rs vt GND sg13_hv_nmos w=10u l=1u
xma3 va va VIN VIN sg13_hv_pmos w=2u l=2u
xma4 vo va VIN VIN sg13_hv_pmos w=2u l=2u
xmvi pth vo rs GND sg13_hv_nmos w=10u l=1u
xrth rs GND GND rppd w=0.5u l=430u                       ; 223 kohm, 5.4 uA, centres the limit between 30 and 60 mA over the crossings
xcc vo GND cap_cmim w=10u l=10u                          ; 150 fF, v-to-i loop
xmpt pth pth VIN VIN sg13_hv_pmos w=20u l=2u
xmpto vint pth VIN VIN sg13_hv_pmos w=2u l=2u            ; a tenth of the threshold into vint

* integrator, the dominant pole of the limit loop
* the loop through the OTA has a gain near a thousand, so only an integrator keeps it stable and exact
xci1 vint VIN cap_cmim w=50u l=50u                       ; two units, 7.5 pF, 83 deg into a short at ff_cold
xci2 vint VIN cap_cmim w=50u l=50u

* start-up from the limiting state: vint waits at GND while disabled, so at enable xmt holds FB high
* and vint rises into the limit before the pass device conducts. A hold to VOUT instead gave the
* regulator a second operating point with VOUT below ground under a current load
xmhold vint ENB_H GND GND sg13_hv_nmos w=1u l=0.45u       ; 7.5 pF well inside the disabled time

* excess into FB, degenerated so the loop gain is set by rt
xmt FB vint ts VIN sg13_hv_pmos w=20u l=1u
xrt tsup ts GND rppd w=2u l=154u                         ; 20 kohm, up to 90 uA at VIN 2.9 V
xmtsw tsup ENB_H VIN VIN sg13_hv_pmos w=10u l=0.45u      ; no current into FB while disabled, under 1% of rt

* wire estimates
cw_ns ns GND 10f
cw_ps ps GND 5f
cw_ns2 ns2 GND 5f
cw_gc gc GND 5f
.ends ilim
