Eskora dropout at 20 mA, 2.5 V range
.include ../ip/eskora_ldo.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2 range=1 iload=20m
.include trim_pins.spice
.option abstol=1e-14

* the sweep starts from the operating point at 3.6 V, the highest input; the pwl shapes are a
* power-up for the settling transient, and op and dc use the dc values
vin vin 0 dc {max(vdd, 3.6)} pwl(0 0 20u {max(vdd, 3.6)})
vdvdd dvdd 0 {dvdd}
vref vref_source 0 1.2
rref vref_source vref 10k
ven en_source 0 dc {dvdd} pwl(0 0 25u 0 30u {dvdd})
ren en_source en 1k
vrange range_source 0 {dvdd*range}
rrange range_source range 1k
vbyp byp_source 0 dc 0 pwl(0 {dvdd} 150u {dvdd} 151u 0)
rbyp byp_source byp 1k

xdut vin 0 vout vout vref dvdd en range byp rdy
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 eskora_ldo
crdy rdy 0 5f
iload vout 0 dc {iload} pwl(0 0 100u 0 110u {iload})
cout vout esr 1u
resr esr 0 10m

.control
if $?settled
  op
  if abs(v(xdut.reff) - v(vref)) gt 1e-4
    echo "settle: REFF is more than 0.1 mV from VREF, so the operating point is not the true one"
  else
    dc vin 3.6 2.3 -2m
    meas dc vout_full find v(vout) at=3.6
    let vout_low = 0.99*vout_full
    meas dc vin_drop find v(vin) when v(vout)=vout_low
    meas dc vout_drop find v(vout) when v(vout)=vout_low
    let dropout_mv = (vin_drop - vout_drop)*1000
    print dropout_mv
  end
else
  * power-up with the bypass closed, in a process of its own, then the analysis from the nodesets
  * that it wrote, because a cold operating point can land in a half-started bias or an uncharged filter
  set settled
  shell sh $ROOT/benches/settle.sh 350u 5u 1u
  source settled.sp
end
.endc
.end
