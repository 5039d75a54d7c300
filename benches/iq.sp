Eskora quiescent current at no load
.include ../ip/eskora_ldo.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2 range=0
.include trim_pins.spice

* power-up, then the current at rest with the bypass open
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
cout vout esr 1u
resr esr 0 10m

.control
* this process solves the state at t = 0, every supply at 0 V, and the transient from there runs in
* a process of its own, which tries tighter steps when one stops
op
shell sh $ROOT/benches/transient.sh iq 350u 5u 1u vin#branch
load iq.raw
meas tran iq_avg avg i(vin) from=300u to=350u
let iq_ua = -iq_avg*1e6
print iq_ua
.endc
.end
