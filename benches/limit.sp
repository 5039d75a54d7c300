Eskora current limit, load swept down to a short, and ripple into 10 ohm
.include ../ip/eskora_ldo.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2 range=0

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
vonset onset_level 0 {0.95*(1.8+0.7*range)}
vload vout load 0
rload load 0 200
cout vout esr 1u
resr esr 0 10m

.control
* a second try with a tighter tolerance, where the first operating point fell back unsettled
op
if abs(v(xdut.reff) - v(vref)) gt 0.01
  option reltol=1e-4
  op
end
* onset, where the output has fallen 5%, well past the load regulation
dc rload 120 20 -0.25
meas dc i_onset find i(vload) when v(vout)=v(onset_level) fall=1
let ilim_ma = i_onset*1000
print ilim_ma

* into 10 ohm and into a short
alter rload 10
op
if abs(v(xdut.reff) - v(vref)) gt 0.01
  option reltol=1e-4
  op
end
let ilim_ma = i(vload)*1000
print ilim_ma
alter rload 0.1
op
if abs(v(xdut.reff) - v(vref)) gt 0.01
  option reltol=1e-4
  op
end
let ilim_ma = i(vload)*1000
print ilim_ma

* ripple in limit, after a step from 200 ohm to 10 ohm at 20 us
alter rload 200
stop when time=20u
tran 20n 200u
alter rload 10
resume
meas tran i_mean avg i(vload) from=150u to=200u
meas tran i_pp pp i(vload) from=150u to=200u
let ripple_pct = i_pp/i_mean*100
print ripple_pct
.endc
.end
