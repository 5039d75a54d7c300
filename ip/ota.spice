.subckt ota VIN GND INN INP GATE EN_H IBIAS
* pmos bias from the 5 uA sink of the bias block
xmbp IBIAS IBIAS VIN VIN sg13_hv_pmos w=4u l=4u          ; unit, long for r_o
xmoff IBIAS EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u       ; holds the mirrors off while disabled

* tail 10 uA
xmt1 tail IBIAS VIN VIN sg13_hv_pmos w=4u l=4u           ; two units of 5 uA
xmt2 tail IBIAS VIN VIN sg13_hv_pmos w=4u l=4u

* input pair, INN is inverting to X
xm1 da INN tail tail sg13_hv_pmos w=40u l=2u ng=4        ; 80 um2 for 0.5 mV sigma of vth
xm2 db INP tail tail sg13_hv_pmos w=40u l=2u ng=4

* nmos diode loads
xm3 da da GND GND sg13_hv_nmos w=4u l=4u                 ; 32 um2 each side
xm4 db db GND GND sg13_hv_nmos w=4u l=4u

* cascode bias, 2.5 uA into a long diode
xmcp1 ncas IBIAS VIN VIN sg13_hv_pmos w=2u l=4u          ; half unit
xmcb ncas ncas GND GND sg13_hv_nmos w=1u l=6u            ; vgs + 0.5 V for the wide-swing cascodes

* vin-side mirror, fed by a cascoded copy of M3 (B = 2)
xm5a n5 da GND GND sg13_hv_nmos w=4u l=4u
xm5b n5 da GND GND sg13_hv_nmos w=4u l=4u
xm5c pm ncas n5 GND sg13_hv_nmos w=8u l=1u               ; without it X would move twice VIN
xm7 pm pm VIN VIN sg13_hv_pmos w=8u l=4u                 ; 10 uA diode
xm8 X pm VIN VIN sg13_hv_pmos w=8u l=4u

* gnd-side sink at X, wide-swing cascode copy of M4 (B = 2)
xm6a n6 db GND GND sg13_hv_nmos w=4u l=4u
xm6b n6 db GND GND sg13_hv_nmos w=4u l=4u
xm6c X ncas n6 GND sg13_hv_nmos w=8u l=1u                ; X must reach 0.5 V for dropout

* gain-setting load: X to a vin-referenced level XB
xrl X XB GND rppd w=0.5u l=71.955u b=7                   ; 300 kohm, gain 2*gm1*RL about 32 dB
xmxa xa xa VIN VIN sg13_hv_pmos w=5u l=0.45u             ; pass replica at 2 mA load density
xmxb XB XB xa xa sg13_hv_pmos w=2u l=0.45u               ; follower replica at its density
xmxs XB ncas GND GND sg13_hv_nmos w=1u l=6u              ; 2.5 uA, copy of the cascode diode

* follower to the pass gate, well on its source
xmfs1 GATE IBIAS VIN VIN sg13_hv_pmos w=4u l=4u          ; six units, 30 uA
xmfs2 GATE IBIAS VIN VIN sg13_hv_pmos w=4u l=4u
xmfs3 GATE IBIAS VIN VIN sg13_hv_pmos w=4u l=4u
xmfs4 GATE IBIAS VIN VIN sg13_hv_pmos w=4u l=4u
xmfs5 GATE IBIAS VIN VIN sg13_hv_pmos w=4u l=4u
xmfs6 GATE IBIAS VIN VIN sg13_hv_pmos w=4u l=4u
xmf GND X GATE GATE sg13_hv_pmos w=20u l=0.45u           ; vsg about 0.9 V at 30 uA

* disable pulls the pass gate to VIN
xmdis GATE EN_H VIN VIN sg13_hv_pmos w=4u l=0.45u

.ends ota
