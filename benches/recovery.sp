Eskora recovery from dropout, VIN 2.4 V back to its corner value in 1 us at 20 mA, 2.5 V range
.include ../ip/eskora_ldo.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2 range=1 iload=20m vlow=2.4
.include trim_pins.spice

* a power-up with the bypass closed for 150 us; VIN falls to vlow in 10 us at 270 us, which puts the
* 2.5 V range in dropout at every corner, and comes back in 1 us at 380 us
vin vin 0 pwl(0 0 20u {vdd} 270u {vdd} 280u {vlow} 380u {vlow} 381u {vdd})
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
tran 0.1u 600u uic
meas tran vout_before avg v(vout) from=265u to=270u
meas tran vout_dropout avg v(vout) from=370u to=380u
meas tran vout_final avg v(vout) from=580u to=600u
meas tran vout_peak max v(vout) from=380u to=600u

* the last time after the edge that VOUT is more than 0.1% from its final value; a failed meas
* leaves the vector as it was, so t_back starts at 0, outside the window
let t_back = 0
let outside = abs(v(vout)/vout_final - 1) - 0.001
meas tran t_back when outside=0 cross=last from=380u to=600u

* dropout as the dropout bench reads it, VOUT 1% below its regulated value
let dropout_low_pct = (vout_dropout/vout_before - 1)*100
print dropout_low_pct

* an if on a missing vector takes its else branch, so the figures sit in the then branch
if dropout_low_pct le -1
  let overshoot_pct = (vout_peak/vout_final - 1)*100
  print overshoot_pct
  if t_back gt 380u and t_back lt 580u
    let recovery_us = (t_back - 380u)*1e6
    print recovery_us
  else
    echo "recovery: VOUT does not stay within 0.1% of its final value over the last 20 us"
  end
else
  echo "recovery: VOUT fell less than 1% in the dip, so the regulator never entered dropout"
end

* the waveform for the datasheet
linearize v(vout) v(vin)
wrdata recovery_curve.txt v(vout) v(vin)
.endc
.end
