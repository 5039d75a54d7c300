Eskora line step, 2.9 to 3.6 V in 1 us at 20 mA
.include ../ip/eskora_ldo.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2 range=0 iload=20m
.include trim_pins.spice

* a power-up at 2.9 V with the bypass closed for 150 us, then the input step at 270 us and back at 320 us
vin vin 0 pwl(0 0 20u 2.9 270u 2.9 271u 3.6 320u 3.6 321u 2.9)
vdvdd dvdd 0 {dvdd}
vref vref_source 0 1.2
rref vref_source vref 10k
ven en_source 0 pwl(0 0 25u 0 30u {dvdd})
ren en_source en 1k
vrange range_source 0 {dvdd*range}
rrange range_source range 1k
vbyp byp_source 0 pwl(0 {dvdd} 150u {dvdd} 151u 0)
rbyp byp_source byp 1k

xdut vin 0 vout vout vref dvdd en range byp rdy
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 eskora_ldo
crdy rdy 0 5f
iload vout 0 pwl(0 0 100u 0 110u {iload})
cout vout esr 1u
resr esr 0 10m

.control
save v(vout) v(vin)
option reltol=1e-4
tran 0.1u 370u uic
meas tran vout_low avg v(vout) from=265u to=270u
meas tran vout_high avg v(vout) from=315u to=320u
meas tran vout_peak max v(vout) from=270u to=320u
meas tran vout_dip min v(vout) from=320u to=370u
let line_reg_mv = (vout_high - vout_low)*1000
let line_up_mv = (vout_peak - vout_low)*1000
let line_down_mv = (vout_high - vout_dip)*1000
print line_reg_mv line_up_mv line_down_mv
* the waveform for the datasheet
linearize v(vout) v(vin)
wrdata line_curve.txt v(vout) v(vin)
.endc
.end
