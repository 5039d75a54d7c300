Eskora dropout at 20 mA, 2.5 V range
.include ../ip/eskora_ldo.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2 range=1 iload=20m

vin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref_source 0 1.2
rref vref_source vref 10k
ven en_source 0 {dvdd}
ren en_source en 1k
vrange range_source 0 {dvdd*range}
rrange range_source range 1k
vbyp byp_source 0 0
rbyp byp_source byp 1k

xdut vin 0 vout vout vref dvdd en range byp rdy eskora_ldo
crdy rdy 0 5f
iload vout 0 {iload}
cout vout esr 1u
resr esr 0 10m

.control
* a second try with a tighter tolerance, where the first operating point fell back unsettled
op
if abs(v(xdut.reff) - v(vref)) gt 0.01
  option reltol=1e-4
  op
end
dc vin 3.6 2.3 -2m
meas dc vout_full find v(vout) at=3.6
let vout_low = 0.99*vout_full
meas dc vin_drop find v(vin) when v(vout)=vout_low
meas dc vout_drop find v(vout) when v(vout)=vout_low
let dropout_mv = (vin_drop - vout_drop)*1000
print dropout_mv
.endc
.end
