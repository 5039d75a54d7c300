.subckt lvlshift VIN GND DVDD EN RANGE BYP RDY_H EN_H ENB_H R25_H R25B_H BYP_H BYPB_H RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM0_H TRIM1_H TRIM2_H TRIM3_H TRIM4_H TRIM5_H TRIM6_H
+ TRIM0B_H TRIM1B_H TRIM2B_H TRIM3B_H TRIM4B_H TRIM5B_H TRIM6B_H

* up shifters
xen EN EN_H ENB_H VIN GND DVDD upshift
xrange RANGE R25_H R25B_H VIN GND DVDD upshift
xbyp BYP BYP_H BYPB_H VIN GND DVDD upshift

* trim dac latches
xtrim0 TRIM0 TRIM0_H TRIM0B_H VIN GND DVDD dacbit
xtrim1 TRIM1 TRIM1_H TRIM1B_H VIN GND DVDD dacbit
xtrim2 TRIM2 TRIM2_H TRIM2B_H VIN GND DVDD dacbit
xtrim3 TRIM3 TRIM3_H TRIM3B_H VIN GND DVDD dacbit
xtrim4 TRIM4 TRIM4_H TRIM4B_H VIN GND DVDD dacbit
xtrim5 TRIM5 TRIM5_H TRIM5B_H VIN GND DVDD dacbit
xtrim6 TRIM6 TRIM6_H TRIM6B_H VIN GND DVDD dacbit

* rdy down shifter
xn1 rdyb RDY_H GND GND sg13_hv_nmos w=0.6u l=0.45u ng=1 ; light load on RDY_H
xp1 rdyb RDY_H DVDD DVDD sg13_hv_pmos w=1.2u l=0.4u ng=1 ; twice xn1 for the pmos at dvdd 1.08 V
xn2 RDY rdyb GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ; drives 50 fF at 1.08 V
xp2 RDY rdyb DVDD DVDD sg13_hv_pmos w=2u l=0.4u ng=1 ; twice xn2 for the pmos at dvdd 1.08 V

* wire estimates
cw_rdyb rdyb GND 1f
cw_rdy RDY GND 3f
.ends lvlshift

.subckt upshift IN OUT OUTB VIN GND DVDD

* input inverter
xn1 inb IN GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ; small, the pin also drives xna
xp1 inb IN DVDD DVDD sg13_hv_pmos w=3u l=0.4u ng=1 ; charges the xnb gate with 0.3 V of overdrive at ss

* latch
xna a IN GND GND sg13_hv_nmos w=6u l=0.45u ng=2 ; over 20 times xpa at every corner
xnb b inb GND GND sg13_hv_nmos w=12u l=0.45u ng=4 ; twice xna for the power-up preset
xpa a b VIN VIN sg13_hv_pmos w=0.3u l=3u ng=1 ; weak, so the dvdd-driven pull-down wins
xpb b a VIN VIN sg13_hv_pmos w=0.3u l=3u ng=1 ; same as xpa
xka a b GND GND sg13_hv_nmos w=0.3u l=1u ng=1 ; holds the low side while dvdd is absent
xkb b a GND GND sg13_hv_nmos w=0.3u l=1u ng=1 ; same as xka

* power-up preset
* the latch must wake with OUT low while dvdd is absent. xcp lifts a on a fast vin
* ramp, and the extra leakage of the wider xnb pulls b down on a slow one.
xcp VIN a cap_cmim w=4u l=4u ; about 25 fF, above the parasitics on a

* output inverters
xn2 OUT a GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ; 50 fF in a few ns
xp2 OUT a VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 ; balances xn2
xn3 OUTB b GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ; same as xn2
xp3 OUTB b VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 ; same as xp2

* wire estimates
cw_inb inb GND 1f
cw_a a GND 2f
cw_b b GND 2f
cw_out OUT GND 3f
cw_outb OUTB GND 3f
.ends upshift

.subckt dacbit IN OUT OUTB VIN GND DVDD
* the latch nodes drive the dac switches' gates directly: the code is static, and at power-up the
* regulator stays disabled until dvdd and EN are up, so the latch may wake in either state

* input inverter
xn1 inb IN GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ; as in upshift
xp1 inb IN DVDD DVDD sg13_hv_pmos w=3u l=0.4u ng=1

* latch
xna OUTB IN GND GND sg13_hv_nmos w=6u l=0.45u ng=2 ; over 20 times xpa at every corner
xnb OUT inb GND GND sg13_hv_nmos w=6u l=0.45u ng=2 ; same as xna
xpa OUTB OUT VIN VIN sg13_hv_pmos w=0.3u l=3u ng=1 ; weak, so the dvdd-driven pull-down wins; 0.45 pF of switch gate rises in 50 to 140 ns
xpb OUT OUTB VIN VIN sg13_hv_pmos w=0.3u l=3u ng=1 ; same as xpa

* wire estimates
cw_inb inb GND 1f
cw_out OUT GND 5f
cw_outb OUTB GND 5f
.ends dacbit
