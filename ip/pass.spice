.subckt pass VIN GATE VOUT SENSE
xmp VOUT GATE VIN VIN sg13_hv_pmos w=2000u l=0.45u ng=200   ; 20 mA at 0.2 V with 1.45 V of drive, ss_hot
xms SENSE GATE VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1       ; 1/1000 of one finger width-wise

* wire estimates
cw_gate GATE VIN 50f
cw_out VOUT GND 200f
.ends pass
