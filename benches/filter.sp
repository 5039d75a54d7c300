rfilt reference filter fed by the bias block: resistance, corner, dc error and charge time
.include ../ip/rfilt.spice
.include ../ip/bias.spice
.include ../ip/ota.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3
.option abstol=1e-14

* the pwl shapes are a power-up for settle.sh; with up = 1 they start at their dc values, so that a
* transient from the settled circuit times the charge of an empty cf. op and ac use the dc values.
.param up=0
vin vin 0 dc {vdd} pwl(0 {up*vdd} 20u {vdd})
* vref rises with vin, so refin stays below vin and the pmos bypass cannot charge cf before byp closes
vref ref 0 dc 1.2 ac 1 pwl(0 {up*1.2} 20u 1.2)
rref ref refin 10k

* bias block enabled from 25 to 30 us, its VIN-domain controls driven through 1 kohm
* every control stays at or below vin, as from the upshift latches. Controls at the full supply during
* the vin ramp made Newton fail in the start-up stack of the bias block and at the boost switch.
ven en_source 0 dc {vdd} pwl(0 {up*vdd} 25u {up*vdd} 30u {vdd})
ren en_source en_h 1k
venb enb_source 0 dc 0 pwl(0 0 20u {(1-up)*vdd} 25u {(1-up)*vdd} 30u 0)
renb enb_source enb_h 1k
xbias vin 0 en_h enb_h rdy_h iota ifilt ilim bias
crdy rdy_h 0 5f
vilim ilim_load 0 {vdd}
rilim ilim_load ilim 100k

* byp stays open for op and ac, and is closed from 100 to 300 us in the transients
vbyp byp_source 0 dc 0 pwl(0 0 100u 0 100.001u {vdd} 300u {vdd} 300.001u 0)
rbyp byp_source byp 1k
vbypb bypb_source 0 dc {vdd} pwl(0 {up*vdd} 20u {vdd} 100u {vdd} 100.001u 0 300u 0 300.001u {vdd})
rbypb bypb_source bypb 1k

xdut vin 0 refin reff byp bypb ifilt rfilt

* the error amplifier as load, its other input on the reference
xota vin 0 reff refin gate en_h iota ota
cgate gate vin 10p

* current injection for r, active only in the second ac run
iinject 0 reff dc 0 ac 0

* cf and the mb gate empty at the start of the charge transient, as 70 us after enable in a power-up
.ic v(reff)=0 v(xdut.gate)=0

.control
if $?settled
  save v(refin) v(reff)
  * Newton from the nodesets can need over a thousand iterations, because REFF is still about 0.1 mV
  * from its final value after the power-up and the open-loop OTA carries that error to its own nodes
  option itl1=5000
  op
  let reff_err_mv = (v(reff) - v(refin))*1e3
  let iref_na = (1.2 - v(refin))/10k*1e9
  if abs(reff_err_mv) gt 0.1
    echo "settle: REFF is more than 0.1 mV from REFIN, so the operating point is not the true one"
  else
    echo "reff_err_mv = $&reff_err_mv"
    echo "iref_na = $&iref_na"

    ac dec 50 10m 1k
    let response = db(v(reff)/v(refin))
    meas ac fc_hz when response=-3

    * at 1 mHz the reactance of cf is thousands of times r, so the real part of the drop across mr is r
    alter vref acmag=0
    alter iinject acmag=1
    ac lin 1 1m 1m
    let r_mohm = real(v(reff) - v(refin))/1e6
    echo "r_mohm = $&r_mohm"

    * bypass closed at 100 us on an empty cf, the bias settled
    alterparam up=1
    reset
    option reltol=1e-4
    tran 0.1u 150u 0 0.5u
    let gap = v(refin) - v(reff)
    meas tran t_near when gap=1m fall=last from=100u to=150u
    let t_charge_us = (t_near - 100u)*1e6
    echo "t_charge_us = $&t_charge_us"
  end
else
  * power-up in a process of its own, then the analysis from the nodesets that it wrote. Its first
  * try takes steps of at most 2 us, because at ss_cold a longer step that was rejected let Newton
  * run the feed stack's inner nodes off to nan. At ss_hot about one first try in twenty stops at the
  * enable edge, and the second try passes.
  set settled
  shell sh $ROOT/benches/settle.sh 1.5m 2u 0.5u
  source settled.sp
end
.endc
.end
