Eskora loop gain at the output, voltage injection against double injection
.include ../../ip/eskora_ldo.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2 range=0 iload=20m esr=10m
.include ../../benches/trim_pins.spice
.option abstol=1e-14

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

* one source injects a voltage, the other a current, each in its own ac run
vinject vsense vout dc 0 ac {1-current_run}
iinject 0 vsense dc 0 ac {current_run}
.param current_run=0
xdut vin 0 vout vsense vref dvdd en range byp rdy
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 eskora_ldo
crdy rdy 0 5f
iload vout 0 dc {iload} pwl(0 0 100u 0 110u {iload})
cout vout esr_node 1u
resr esr_node 0 {esr}

.control
if $?settled
  op
  if abs(v(xdut.reff) - v(vref)) gt 1e-4
    echo "settle: REFF is more than 0.1 mV from VREF, so the operating point is not the true one"
  else
    ac dec 40 0.1 100meg
    let voltage_gain = -v(vout)/v(vsense)
    let voltage_phase_deg = 180/pi*cph(voltage_gain)
    meas ac voltage_low_deg find voltage_phase_deg at=0.1
    meas ac voltage_ugf when vdb(voltage_gain)=0 fall=1
    meas ac voltage_phase find voltage_phase_deg at=voltage_ugf
    if abs(voltage_low_deg) gt 5
      echo "loop_double: the phase at 0.1 Hz is $&voltage_low_deg deg, so the feedback is not negative"
    else
      let voltage_pm_deg = 180 + voltage_phase
      print voltage_pm_deg
    end

    alterparam current_run=1
    reset
    ac dec 40 0.1 100meg
    let current_gain = i(vinject)/(1 - i(vinject))
    let loop_gain = (ac1.voltage_gain*current_gain - 1)/(ac1.voltage_gain + current_gain + 2)
    let double_phase_deg = 180/pi*cph(loop_gain)
    meas ac double_low_deg find double_phase_deg at=0.1
    meas ac double_ugf when vdb(loop_gain)=0 fall=1
    meas ac double_phase find double_phase_deg at=double_ugf
    if abs(double_low_deg) gt 5
      echo "loop_double: the phase at 0.1 Hz is $&double_low_deg deg, so the feedback is not negative"
    else
      let double_pm_deg = 180 + double_phase
      print double_pm_deg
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
