Eskora current-limit loop gain in limit, by current injection where ilim feeds FB
.include ../../ip/eskora_ldo.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2 range=0 rload=10
.include ../../benches/trim_pins.spice
.option abstol=1e-14

* the top level again, with the ilim output brought out through an ammeter
.subckt eskora_ldo_limit_break VIN GND VOUT VSENSE VREF DVDD EN RANGE BYP RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 FB FBI
xshift VIN GND DVDD EN RANGE BYP RDY_H EN_H ENB_H R25_H R25B_H BYP_H BYPB_H RDY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM0_H TRIM1_H TRIM2_H TRIM3_H TRIM4_H TRIM5_H TRIM6_H
+ TRIM0B_H TRIM1B_H TRIM2B_H TRIM3B_H TRIM4B_H TRIM5B_H TRIM6B_H lvlshift
xbias VIN GND EN_H ENB_H RDY_H IOTA IFILT ILIMB bias
xfilter VIN GND VREF REFF BYP_H BYPB_H IFILT rfilt
xota VIN GND REFF FB GATE EN_H IOTA ota
xpass VIN GATE VOUT SENSE pass
xilim VIN GND VOUT SENSE FBI VREF EN_H ENB_H ILIMB ilim
xdiv VSENSE GND FB R25_H R25B_H TRIM0_H TRIM1_H TRIM2_H TRIM3_H TRIM4_H TRIM5_H TRIM6_H
+ TRIM0B_H TRIM1B_H TRIM2B_H TRIM3B_H TRIM4B_H TRIM5B_H TRIM6B_H fbdiv
.ends eskora_ldo_limit_break

* the pwl shapes are a power-up for the settling transient; op, ac and noise use the dc values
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

* ilim is a current source into FB, so the loop is read as the current it returns per current injected
xdut vin 0 vout vout vref dvdd en range byp rdy trim0 trim1 trim2 trim3 trim4 trim5 trim6 fb fbi
+ eskora_ldo_limit_break
vreturn fbi fb 0
iinject 0 fb dc 0 ac 1
crdy rdy 0 5f
rload vout 0 {rload}
cout vout esr 1u
resr esr 0 10m

.control
if $?settled
  op
  if abs(v(xdut.reff) - v(vref)) gt 1e-4
    echo "settle: REFF is more than 0.1 mV from VREF, so the operating point is not the true one"
  else
    print i(vin)
    * the limit integrator leaks, so its loop reads 0 deg well below its pole
    ac dec 40 1m 100meg
    let loop_gain = -i(vreturn)/(1 + i(vreturn))
    let phase_deg = 180/pi*cph(loop_gain)
    meas ac limit_low_deg find phase_deg at=1m
    meas ac limit_ugf_hz when vdb(loop_gain)=0 fall=1
    meas ac limit_phase find phase_deg at=limit_ugf_hz
    if abs(limit_low_deg) gt 5
      echo "limit_loop: the phase at 1 mHz is $&limit_low_deg deg, so the feedback is not negative"
    else
      let limit_pm_deg = 180 + limit_phase
      print limit_pm_deg
    end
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
