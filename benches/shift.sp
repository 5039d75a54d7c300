Eskora level shifters, delays, static current and state without dvdd

.include ../ip/lvlshift.spice
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2
.param t_vin=1u t_dvdd=120u t_high=140u t_low=160u
.csparam vdd={vdd} dvdd={dvdd} t_dvdd={t_dvdd} t_high={t_high} t_low={t_low}

* supplies, vin first with dvdd at 0 V
vvin vin_src 0 pwl(0 0 {t_vin} 0 {t_vin+100u} {vdd})
rvin vin_src vin 1
vdvdd dvdd_src 0 pwl(0 0 {t_dvdd} 0 {t_dvdd+10u} {dvdd})
rdvdd dvdd_src dvdd 1

* logic inputs
ven en_src 0 pwl(0 0 {t_high} 0 {t_high+1n} {dvdd} {t_low} {dvdd} {t_low+1n} 0)
ren en_src en 1k
vrange range_src 0 pwl(0 0 {t_high} 0 {t_high+1n} {dvdd} {t_low} {dvdd} {t_low+1n} 0)
rrange range_src range 1k
vbyp byp_src 0 pwl(0 0 {t_high} 0 {t_high+1n} {dvdd} {t_low} {dvdd} {t_low+1n} 0)
rbyp byp_src byp 1k
vrdy_h rdy_h_src 0 pwl(0 0 {t_high} 0 {t_high+1n} {vdd} {t_low} {vdd} {t_low+1n} 0)
rrdy_h rdy_h_src rdy_h 1k

* the dac latches follow the range input, each node loaded by one switch gate
xdut vin 0 dvdd en range byp rdy_h en_h enb_h r25_h r25b_h byp_h bypb_h rdy
+ range range range range range range range
+ trim0_h trim1_h trim2_h trim3_h trim4_h trim5_h trim6_h trim0b_h trim1b_h trim2b_h trim3b_h trim4b_h trim5b_h trim6b_h
+ lvlshift
ctrim0_h trim0_h 0 0.45p
ctrim1_h trim1_h 0 0.45p
ctrim2_h trim2_h 0 0.45p
ctrim3_h trim3_h 0 0.45p
ctrim4_h trim4_h 0 0.45p
ctrim5_h trim5_h 0 0.45p
ctrim6_h trim6_h 0 0.45p
ctrim0b_h trim0b_h 0 0.45p
ctrim1b_h trim1b_h 0 0.45p
ctrim2b_h trim2b_h 0 0.45p
ctrim3b_h trim3b_h 0 0.45p
ctrim4b_h trim4b_h 0 0.45p
ctrim5b_h trim5b_h 0 0.45p
ctrim6b_h trim6b_h 0 0.45p
cen_h en_h 0 50f
cenb_h enb_h 0 50f
cr25_h r25_h 0 50f
cr25b_h r25b_h 0 50f
cbyp_h byp_h 0 50f
cbypb_h bypb_h 0 50f
crdy rdy 0 50f

.save v(en) v(range) v(byp) v(rdy_h) v(en_h) v(enb_h) v(r25_h) v(r25b_h) v(byp_h) v(bypb_h) v(rdy)
.save v(trim0_h) v(trim0b_h)
.save i(vvin) i(vdvdd)

.control
tran 10n 180u

* levels with vin up and dvdd still at 0 V
let t_off = t_dvdd - 5u
meas tran en_h_off_v find v(en_h) at=$&t_off
meas tran enb_h_off_v find v(enb_h) at=$&t_off
meas tran r25_h_off_v find v(r25_h) at=$&t_off
meas tran r25b_h_off_v find v(r25b_h) at=$&t_off
meas tran byp_h_off_v find v(byp_h) at=$&t_off
meas tran bypb_h_off_v find v(bypb_h) at=$&t_off

* delays from the input pin to the output, both at half swing
let vin_half = vdd / 2
let dvdd_half = dvdd / 2
let td_high = t_high - 1u
let td_low = t_low - 1u
meas tran t_en_h_rise trig v(en) val=$&dvdd_half td=$&td_high rise=1 targ v(en_h) val=$&vin_half td=$&td_high rise=1
meas tran t_en_h_fall trig v(en) val=$&dvdd_half td=$&td_low fall=1 targ v(en_h) val=$&vin_half td=$&td_low fall=1
meas tran t_enb_h_fall trig v(en) val=$&dvdd_half td=$&td_high rise=1 targ v(enb_h) val=$&vin_half td=$&td_high fall=1
meas tran t_enb_h_rise trig v(en) val=$&dvdd_half td=$&td_low fall=1 targ v(enb_h) val=$&vin_half td=$&td_low rise=1
meas tran t_r25_h_rise trig v(range) val=$&dvdd_half td=$&td_high rise=1 targ v(r25_h) val=$&vin_half td=$&td_high rise=1
meas tran t_r25_h_fall trig v(range) val=$&dvdd_half td=$&td_low fall=1 targ v(r25_h) val=$&vin_half td=$&td_low fall=1
meas tran t_r25b_h_fall trig v(range) val=$&dvdd_half td=$&td_high rise=1 targ v(r25b_h) val=$&vin_half td=$&td_high fall=1
meas tran t_r25b_h_rise trig v(range) val=$&dvdd_half td=$&td_low fall=1 targ v(r25b_h) val=$&vin_half td=$&td_low rise=1
meas tran t_byp_h_rise trig v(byp) val=$&dvdd_half td=$&td_high rise=1 targ v(byp_h) val=$&vin_half td=$&td_high rise=1
meas tran t_byp_h_fall trig v(byp) val=$&dvdd_half td=$&td_low fall=1 targ v(byp_h) val=$&vin_half td=$&td_low fall=1
meas tran t_bypb_h_fall trig v(byp) val=$&dvdd_half td=$&td_high rise=1 targ v(bypb_h) val=$&vin_half td=$&td_high fall=1
meas tran t_bypb_h_rise trig v(byp) val=$&dvdd_half td=$&td_low fall=1 targ v(bypb_h) val=$&vin_half td=$&td_low rise=1
meas tran t_trim_h_rise trig v(range) val=$&dvdd_half td=$&td_high rise=1 targ v(trim0_h) val=$&vin_half td=$&td_high rise=1
meas tran t_trim_h_fall trig v(range) val=$&dvdd_half td=$&td_low fall=1 targ v(trim0_h) val=$&vin_half td=$&td_low fall=1
meas tran t_trimb_h_fall trig v(range) val=$&dvdd_half td=$&td_high rise=1 targ v(trim0b_h) val=$&vin_half td=$&td_high fall=1
meas tran t_trimb_h_rise trig v(range) val=$&dvdd_half td=$&td_low fall=1 targ v(trim0b_h) val=$&vin_half td=$&td_low rise=1
meas tran t_rdy_rise trig v(rdy_h) val=$&vin_half td=$&td_high rise=1 targ v(rdy) val=$&dvdd_half td=$&td_high rise=1
meas tran t_rdy_fall trig v(rdy_h) val=$&vin_half td=$&td_low fall=1 targ v(rdy) val=$&dvdd_half td=$&td_low fall=1

* static current over the last 8 us of each input state
let t_high_from = t_low - 8u
let t_low_from = t_low + 12u
let t_low_to = t_low + 20u
meas tran i_vin_high avg i(vvin) from=$&t_high_from to=$&t_low
meas tran i_vin_low avg i(vvin) from=$&t_low_from to=$&t_low_to
meas tran i_dvdd_high avg i(vdvdd) from=$&t_high_from to=$&t_low
meas tran i_dvdd_low avg i(vdvdd) from=$&t_low_from to=$&t_low_to

* worse of the two input states, as drawn current
let i_vin_na = -0.5e9 * (i_vin_high + i_vin_low - abs(i_vin_high - i_vin_low))
let i_dvdd_na = -0.5e9 * (i_dvdd_high + i_dvdd_low - abs(i_dvdd_high - i_dvdd_low))

let t_en_h_rise_ns = t_en_h_rise * 1e9
let t_en_h_fall_ns = t_en_h_fall * 1e9
let t_enb_h_rise_ns = t_enb_h_rise * 1e9
let t_enb_h_fall_ns = t_enb_h_fall * 1e9
let t_r25_h_rise_ns = t_r25_h_rise * 1e9
let t_r25_h_fall_ns = t_r25_h_fall * 1e9
let t_r25b_h_rise_ns = t_r25b_h_rise * 1e9
let t_r25b_h_fall_ns = t_r25b_h_fall * 1e9
let t_byp_h_rise_ns = t_byp_h_rise * 1e9
let t_byp_h_fall_ns = t_byp_h_fall * 1e9
let t_bypb_h_rise_ns = t_bypb_h_rise * 1e9
let t_bypb_h_fall_ns = t_bypb_h_fall * 1e9
let t_trim_h_rise_ns = t_trim_h_rise * 1e9
let t_trim_h_fall_ns = t_trim_h_fall * 1e9
let t_trimb_h_rise_ns = t_trimb_h_rise * 1e9
let t_trimb_h_fall_ns = t_trimb_h_fall * 1e9
let t_rdy_rise_ns = t_rdy_rise * 1e9
let t_rdy_fall_ns = t_rdy_fall * 1e9
echo "t_en_h_rise_ns = $&t_en_h_rise_ns"
echo "t_en_h_fall_ns = $&t_en_h_fall_ns"
echo "t_enb_h_rise_ns = $&t_enb_h_rise_ns"
echo "t_enb_h_fall_ns = $&t_enb_h_fall_ns"
echo "t_r25_h_rise_ns = $&t_r25_h_rise_ns"
echo "t_r25_h_fall_ns = $&t_r25_h_fall_ns"
echo "t_r25b_h_rise_ns = $&t_r25b_h_rise_ns"
echo "t_r25b_h_fall_ns = $&t_r25b_h_fall_ns"
echo "t_byp_h_rise_ns = $&t_byp_h_rise_ns"
echo "t_byp_h_fall_ns = $&t_byp_h_fall_ns"
echo "t_bypb_h_rise_ns = $&t_bypb_h_rise_ns"
echo "t_bypb_h_fall_ns = $&t_bypb_h_fall_ns"
echo "t_trim_h_rise_ns = $&t_trim_h_rise_ns"
echo "t_trim_h_fall_ns = $&t_trim_h_fall_ns"
echo "t_trimb_h_rise_ns = $&t_trimb_h_rise_ns"
echo "t_trimb_h_fall_ns = $&t_trimb_h_fall_ns"
echo "t_rdy_rise_ns = $&t_rdy_rise_ns"
echo "t_rdy_fall_ns = $&t_rdy_fall_ns"
echo "i_vin_na = $&i_vin_na"
echo "i_dvdd_na = $&i_dvdd_na"
.endc

.end
