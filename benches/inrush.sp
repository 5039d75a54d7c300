Eskora pass current at enable into an empty output, on a RANGE rise, and when enabled again
.include ../ip/eskora_ldo.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2 range=0 iload=1m
.include trim_pins.spice
.param t_enable=10u t_open=172u t_off=200u t_range=220u t_stop=320u
* VIN late after EN, and EN low for en_off at t_off on the 2.5 V range, for the review runs
.param vin_delay=0 vin_ramp=5u en_off=0
.csparam inrush_range={range} t_enable={t_enable} t_off={t_off} t_range={t_range} t_stop={t_stop}
.csparam t_back={t_off + en_off} en_off={en_off} nominal={1.8 + 0.7*range}

* every node starts at 0 V, Cf empty, and VIN ramps up before enable unless it is delayed
vin vin 0 pwl(0 0 {vin_delay + 1n} 0 {vin_delay + vin_ramp} {vdd})
vdvdd dvdd 0 {dvdd}
vref vref_source 0 1.2
rref vref_source vref 10k
ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {dvdd} {t_off} {dvdd} {t_off + 1n} {dvdd*(en_off < 1n)}
+ {t_off + max(en_off, 2n)} {dvdd*(en_off < 1n)} {t_off + max(en_off, 2n) + 1n} {dvdd})
ren en_source en 1k

* BYP as the sequencer drives it: closed by RDY, which rises only while EN is high, and open after
* 160 clocks
vbyp_window byp_window 0 pwl(0 1 {t_open} 1 {t_open+1n} 0)
bbyp byp_source 0 v={dvdd}*0.5*(1 + tanh(40*(v(rdy) - {dvdd/2})))*v(byp_window)
rbyp byp_source byp 1k

* the 1.8 V range rises to 2.5 V once the output is in regulation, unless EN is taken low
vrange range_source 0 pwl(0 {dvdd*range} {t_range} {dvdd*range} {t_range+1n} {en_off < 1n ? dvdd : dvdd*range})
rrange range_source range 1k

xdut vin 0 vout vout vref dvdd en range byp rdy
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 eskora_ldo
crdy rdy 0 5f

* wiring of the inputs
cvref vref 0 10f
cen en 0 10f
crange range 0 10f
cbyp byp 0 10f
ctrim0 trim0 0 10f
ctrim1 trim1 0 10f
ctrim2 trim2 0 10f
ctrim3 trim3 0 10f
ctrim4 trim4 0 10f
ctrim5 trim5 0 10f
ctrim6 trim6 0 10f
vnominal nominal 0 {1.8+0.7*range}

* the load current is resistive below 0.5 V, so that the disabled output is not dragged below ground
bload vout 0 i={iload}*min(max(v(vout)/0.5, 0), 1)
cout vout esr 1u
resr esr 0 10m

.control
* this process solves the state at t = 0, every supply at 0 V, and the transient from there runs in
* a process of its own, which tries tighter steps when one stops
op
shell sh $ROOT/benches/transient.sh inrush $&t_stop 0.5u 0.1u vout vin#branch
load inrush.raw
let vin_current = -i(vin)

* each peak counts only once the output has reached regulation, within the 2% of the load rows
meas tran vout_before find v(vout) at=$&t_off
meas tran startup_peak max vin_current from=$&t_enable to=$&t_off
if abs(vout_before/nominal - 1) lt 0.02
  let startup_peak_ma = startup_peak*1000
  print startup_peak_ma
else
  echo "inrush: the output is not within 2% of nominal before t_off"
end

* RANGE rise, from the 1.8 V range only
if inrush_range = 0 and en_off = 0
  meas tran vout_after find v(vout) at=$&t_stop
  meas tran range_peak max vin_current from=$&t_range to=$&t_stop
  if abs(vout_after/2.5 - 1) lt 0.02
    let range_peak_ma = range_peak*1000
    print range_peak_ma
  else
    echo "inrush: the output is not within 2% of 2.5 V at the end of the RANGE rise"
  end
end

* enabled again after en_off: the output's dip below its level before EN fell, and the peak
if en_off gt 0
  meas tran reenable_low min v(vout) from=$&t_back to=$&t_stop
  meas tran reenable_peak max vin_current from=$&t_back to=$&t_stop
  let reenable_dip_mv = (vout_before - reenable_low)*1000
  let reenable_peak_ma = reenable_peak*1000
  print reenable_dip_mv reenable_peak_ma
end
.endc
.end
