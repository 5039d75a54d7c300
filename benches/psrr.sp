Eskora supply rejection, 1.8 V range at 20 mA
.include ../ip/eskora_ldo.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2 range=0 iload=20m

vin vin 0 dc {vdd} ac 1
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
iload vout 0 {iload}
cout vout esr 1u
resr esr 0 10m

.control
* a second try with a tighter tolerance, where the first operating point fell back unsettled
op
if abs(v(xdut.reff) - v(vref)) gt 0.01
  option reltol=1e-4
  op
end
ac dec 20 100 1meg
meas ac vout_1k_db find vdb(vout) at=1k
meas ac vout_100k_db find vdb(vout) at=100k
let psrr_1k_db = -vout_1k_db
let psrr_100k_db = -vout_100k_db
meas ac gate_tracking find vm(xdut.gate) at=1k
print psrr_1k_db psrr_100k_db
.endc
.end
