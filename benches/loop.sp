Eskora loop gain, broken between the output and the divider top
.include ../ip/eskora_ldo.spice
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

* the divider input is 100 kohm against the output's few ohms, so a series source reads the loop
vinject vsense vout dc 0 ac 1
xdut vin 0 vout vsense vref dvdd en range byp rdy eskora_ldo
crdy rdy 0 5f
iload vout 0 {iload}
cout vout esr_node 1u
resr esr_node 0 {esr}

.control
* a second try with a tighter tolerance, where the first operating point fell back unsettled
op
if abs(v(xdut.reff) - v(vref)) gt 0.01
  option reltol=1e-4
  op
end
ac dec 40 10 100meg
let loop_gain = -v(vout)/v(vsense)
meas ac ugf_hz when vdb(loop_gain)=0 fall=1
meas ac phase_rad find vp(loop_gain) at=ugf_hz
meas ac dc_gain_db find vdb(loop_gain) at=10
let pm_deg = 180 + phase_rad*180/pi
print pm_deg
.endc
.end
