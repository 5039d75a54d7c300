Eskora loop gain at the output, voltage injection against double injection
.include ../../ip/eskora_ldo.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2 range=0 iload=20m esr=10m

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

* one source injects a voltage, the other a current, each in its own ac run
vinject vsense vout dc 0 ac {1-current_run}
iinject 0 vsense dc 0 ac {current_run}
.param current_run=0
xdut vin 0 vout vsense vref dvdd en range byp rdy eskora_ldo
crdy rdy 0 5f
iload vout 0 {iload}
cout vout esr_node 1u
resr esr_node 0 {esr}

.control
op
ac dec 40 10 100meg
let voltage_gain = -v(vout)/v(vsense)
meas ac voltage_ugf when vdb(voltage_gain)=0 fall=1
meas ac voltage_phase find vp(voltage_gain) at=voltage_ugf
let voltage_pm_deg = 180 + voltage_phase*180/pi
print voltage_pm_deg

alterparam current_run=1
reset
ac dec 40 10 100meg
let current_gain = i(vinject)/(1 - i(vinject))
let loop_gain = (ac1.voltage_gain*current_gain - 1)/(ac1.voltage_gain + current_gain + 2)
meas ac double_ugf when vdb(loop_gain)=0 fall=1
meas ac double_phase find vp(loop_gain) at=double_ugf
let double_pm_deg = 180 + double_phase*180/pi
print double_pm_deg
.endc
.end
