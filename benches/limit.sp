Eskora current limit, load swept down to a short, and ripple into 10 ohm
.include ../ip/eskora_ldo.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2 range=0
.include trim_pins.spice
.option abstol=1e-14
.csparam vin_level={vdd} en_level={dvdd}

* the pwl shapes are a power-up for the settling transient; op, dc and the ripple run use the dc values
vin vin 0 dc {vdd} pwl(0 0 20u {vdd})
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
vonset onset_level 0 {0.95*(1.8+0.7*range)}
vload vout load 0
rload load 0 200
* steps the load from 200 to 10 ohm in 1 us at 20 us, once vstep is set for the ripple run
vstep step_enable 0 dc 0
bstep load 0 i=v(load)*0.095*v(step_enable)*min(max((time - 20u)/1u, 0), 1)
cout vout esr 1u
resr esr 0 10m

.control
if $?settled
  op
  if abs(v(xdut.reff) - v(vref)) gt 1e-4
    echo "settle: REFF is more than 0.1 mV from VREF, so the operating point is not the true one"
  else
    * onset, where the output has fallen 5%, well past the load regulation, then 10 ohm and a short,
    * in one sweep so that each point continues from the last
    dc rload 200.05 0.05 -0.25
    meas dc i_onset find i(vload) when v(vout)=v(onset_level) fall=1
    meas dc i_10ohm find i(vload) at=10
    meas dc i_short find i(vload) at=0.1
    * the output characteristic for the datasheet
    let i_load = i(vload)
    wrdata limit_curve.txt v(vout) i_load
    let ilim_ma = i_onset*1000
    print ilim_ma
    let ilim_ma = i_10ohm*1000
    print ilim_ma
    let ilim_ma = i_short*1000
    print ilim_ma

    * ripple in limit, after the step to 10 ohm, from the operating point: the power-up shapes of
    * the sources are replaced by their dc values first
    let shape = vector(4)
    let shape[1] = vin_level
    let shape[3] = vin_level
    alter @vin[pwl] = shape
    let shape[1] = en_level
    let shape[3] = en_level
    alter @ven[pwl] = shape
    let shape = vector(4)*0
    alter @vbyp[pwl] = shape
    alter vstep dc=1
    tran 20n 200u
    meas tran i_mean avg i(vload) from=150u to=200u
    meas tran i_pp pp i(vload) from=150u to=200u
    let ripple_pct = i_pp/i_mean*100
    print ripple_pct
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
