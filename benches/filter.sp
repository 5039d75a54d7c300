rfilt reference filter: resistance, corner, dc error and charge time
.include ../ip/rfilt.spice
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

.param vdd=3.3

vin vin 0 {vdd}
vref ref 0 1.2 ac 1
rref ref refin 10k

* bias block stand-in, 1 uA at 27 C rising as T^1.5 like the constant-gm source
bbias ibias 0 i=1u*((temper+273.15)/300.15)^1.5

* byp stays open for op and ac, and closes at 10 ns in the transient
vbyp byp_source 0 pwl(0 0 10n 0 11n {vdd})
rbyp byp_source byp 1k
vbypb bypb_source 0 pwl(0 {vdd} 10n {vdd} 11n 0)
rbypb bypb_source bypb 1k

xdut vin 0 refin reff byp bypb ibias rfilt

* ota input device as load
vota_source ota_source 0 2.3
vota_drain ota_drain 0 1.0
xota ota_drain reff ota_source ota_source sg13_hv_pmos w=20u l=2u

* current injection for r, active only in the second ac run
iinject 0 reff dc 0 ac 0

* cf empty at the start of the transient
.ic v(reff)=0

.control
save v(refin) v(reff) i(vin)

op
let reff_err_mv = (v(reff) - v(refin))*1e3
let iref_na = (1.2 - v(refin))/10k*1e9
let iblock_ua = -i(vin)*1e6
echo "reff_err_mv = $&reff_err_mv"
echo "iref_na = $&iref_na"
echo "iblock_ua = $&iblock_ua"

ac dec 50 10m 1k
let response = db(v(reff)/v(refin))
meas ac fc_hz when response=-3

* at 1 mHz the reactance of cf is thousands of times r, so the real part of the drop across mr is r
alter vref acmag=0
alter iinject acmag=1
ac lin 1 1m 1m
let r_mohm = real(v(reff) - v(refin))/1e6
echo "r_mohm = $&r_mohm"

* last time reff is more than 1 mV from the settled refin, from the middle of the byp edge
tran 10n 40u
let points = length(v(reff))
let gap = v(refin)[points-1] - v(reff)
let above = gap gt 1m
let last = vecmax(above*vector(points))
let t_cross = time[last] + (time[last+1] - time[last])*(gap[last] - 1m)/(gap[last] - gap[last+1])
let t_charge_us = (t_cross - 10.5n)*1e6
echo "t_charge_us = $&t_charge_us"
.endc
.end
