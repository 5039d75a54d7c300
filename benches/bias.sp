bias reference: start-up after an enable step and on a supply ramp
.include ../ip/bias.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ

.param vdd=3.3 dvdd=1.2 ten=5u vlo=2.9 vhi=3.6
.csparam ten={ten}

* down-shifter supply
vdvdd DVDD GND {dvdd}

* enable step, supply steady
vsup1 sup1 GND {vdd}
rsup1 sup1 VIN1 1
cdec1 VIN1 GND 100p
ven1 en1 GND PWL(0 0 {ten} 0 {ten+1n} {vdd})
ren1 en1 EN_H1 1k
venb1 enb1 GND PWL(0 {vdd} {ten} {vdd} {ten+1n} 0)
renb1 enb1 ENB_H1 1k

* 100 us supply ramp, enable tied to the supply
vsup2 sup2 GND PWL(0 0 100u {vdd})
rsup2 sup2 VIN2 1
cdec2 VIN2 GND 100p
ren2 VIN2 EN_H2 1k
vlevel ramp_level GND {0.97*vdd}
renb2 ENB_H2 GND 1k

* supply stepped from the lowest to the highest corner supply
vsup3 sup3 GND PWL(0 0 1u {vlo} 60u {vlo} 61u {vhi})
rsup3 sup3 VIN3 1
cdec3 VIN3 GND 100p
ren3 VIN3 EN_H3 1k
renb3 ENB_H3 GND 1k

* blocks, each output into a pmos diode of the next stage, RDY_H into the down shifter's input inverter
xbias1 vb1 GND EN_H1 ENB_H1 RDY_H1 IOTA1 IFILT1 ILIM1 bias
xload1a IOTA1 IOTA1 la1 VIN1 sg13_hv_pmos w=2u l=2u
xload1f IFILT1 IFILT1 lf1 VIN1 sg13_hv_pmos w=2u l=2u
xload1l ILIM1 ILIM1 ll1 VIN1 sg13_hv_pmos w=2u l=2u
xshift1p shift1 RDY_H1 DVDD DVDD sg13_hv_pmos w=1.2u l=0.4u
xshift1n shift1 RDY_H1 GND GND sg13_hv_nmos w=0.6u l=0.45u

xbias2 VIN2 GND EN_H2 ENB_H2 RDY_H2 IOTA2 IFILT2 ILIM2 bias
xload2a IOTA2 IOTA2 la2 VIN2 sg13_hv_pmos w=2u l=2u
xload2f IFILT2 IFILT2 VIN2 VIN2 sg13_hv_pmos w=2u l=2u
xload2l ILIM2 ILIM2 VIN2 VIN2 sg13_hv_pmos w=2u l=2u
xshift2p shift2 RDY_H2 DVDD DVDD sg13_hv_pmos w=1.2u l=0.4u
xshift2n shift2 RDY_H2 GND GND sg13_hv_nmos w=0.6u l=0.45u

xbias3 VIN3 GND EN_H3 ENB_H3 RDY_H3 IOTA3 IFILT3 ILIM3 bias
xload3a IOTA3 IOTA3 la3 VIN3 sg13_hv_pmos w=2u l=2u
xload3f IFILT3 IFILT3 lf3 VIN3 sg13_hv_pmos w=2u l=2u
xload3l ILIM3 ILIM3 ll3 VIN3 sg13_hv_pmos w=2u l=2u
xshift3p shift3 RDY_H3 DVDD DVDD sg13_hv_pmos w=1.2u l=0.4u
xshift3n shift3 RDY_H3 GND GND sg13_hv_nmos w=0.6u l=0.45u

* ammeters
vbias1 VIN1 vb1 0
viota1 VIN1 la1 0
vifilt1 VIN1 lf1 0
vilim1 VIN1 ll1 0
viota2 VIN2 la2 0
viota3 VIN3 la3 0
vifilt3 VIN3 lf3 0
vilim3 VIN3 ll3 0
.save i(vbias1) i(viota1) i(vifilt1) i(vilim1) v(VIN1) v(RDY_H1)
.save i(viota2) v(VIN2) v(RDY_H2) v(ramp_level)
.save i(viota3) i(vifilt3) i(vilim3)
.save @n.xbias1.xstart.nsg13_hv_nmos[ids]

.control
tran 20n 150u

* a figure whose measurement fails keeps this value and fails its limit
let t_start_us = 1e3
let t_rdy_us = 1e3

* enable step
meas tran iota_end avg i(viota1) from=140u to=150u
let band1 = abs(i(viota1)/iota_end - 1)
meas tran t_out1 when band1=0.05 cross=last
let t_start_us = (t_out1 - ten)*1e6
print t_start_us

* supply ramp, timed from the moment VIN reaches 97% of its final value
* a current already settled by then counts as zero, since a negative time would pass for no reason
meas tran iota_ramp_end avg i(viota2) from=140u to=150u
let band2 = abs(i(viota2)/iota_ramp_end - 1)
meas tran t_out2 when band2=0.05 cross=last
meas tran t_supply when v(VIN2)=v(ramp_level) rise=1
let t_late = t_out2 - t_supply
let t_start_us = (t_late + abs(t_late))/2*1e6
print t_start_us
meas tran vin_settle_v find v(VIN2) at=t_out2

meas tran ifilt_end avg i(vifilt1) from=140u to=150u
meas tran ilim_end avg i(vilim1) from=140u to=150u
meas tran ibias_end avg i(vbias1) from=140u to=150u
meas tran ibias_off avg i(vbias1) from=1u to=4.9u
meas tran iota_off avg i(viota1) from=1u to=4.9u
meas tran start_end avg @n.xbias1.xstart.nsg13_hv_nmos[ids] from=140u to=150u
let ready1 = v(RDY_H1) - 0.5*v(VIN1)
meas tran t_ready when ready1=0 rise=1
let t_rdy_us = (t_ready - ten)*1e6
let iota_ua = iota_end*1e6
let ifilt_ua = ifilt_end*1e6
let ilim_ua = ilim_end*1e6
let ibias_ua = ibias_end*1e6
let ibias_off_na = ibias_off*1e9
let iota_off_na = iota_off*1e9
let istart_pa = start_end*1e12
print iota_ua ifilt_ua ilim_ua ibias_ua t_rdy_us ibias_off_na iota_off_na istart_pa

* RDY_H on the supply ramp
let ready2 = v(RDY_H2) - 0.5*v(VIN2)
meas tran t_ready2 when ready2=0 rise=last
meas tran vin_rdy_v find v(VIN2) at=t_ready2

* output change from the lowest to the highest supply
meas tran iota_lo avg i(viota3) from=50u to=59u
meas tran iota_hi avg i(viota3) from=140u to=150u
meas tran ifilt_lo avg i(vifilt3) from=50u to=59u
meas tran ifilt_hi avg i(vifilt3) from=140u to=150u
meas tran ilim_lo avg i(vilim3) from=50u to=59u
meas tran ilim_hi avg i(vilim3) from=140u to=150u
let iota_line_pct = (iota_hi/iota_lo - 1)*100
let ifilt_line_pct = (ifilt_hi/ifilt_lo - 1)*100
let ilim_line_pct = (ilim_hi/ilim_lo - 1)*100
print iota_line_pct ifilt_line_pct ilim_line_pct
.endc
.end
