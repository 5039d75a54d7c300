Eskora load step, 1 to 20 mA in 1 us
.include ../ip/eskora_ldo.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2 range=0 esr=10m
.include trim_pins.spice

* a power-up with the bypass closed for 150 us, then the load step at 270 us, in one transient
vin vin 0 pwl(0 0 20u {vdd})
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
iload vout 0 pwl(0 0 100u 0 110u 1m 270u 1m 271u 20m)
cout vout esr 1u
resr esr 0 {esr}

.control
option reltol=1e-4
tran 0.1u 350u uic
meas tran vout_before avg v(vout) from=265u to=270u
meas tran vout_min min v(vout) from=270u to=350u
let undershoot_mv = (vout_before - vout_min)*1000
print undershoot_mv
* the waveform for the datasheet
linearize v(vout)
wrdata step_curve.txt v(vout)
.endc
.end
