Eskora output shorted through 0.1 ohm in 1 us from a 20 mA load
.include ../ip/eskora_ldo.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2 range=0 iload=20m
.include trim_pins.spice
.param t_short=300u
.csparam t_short={t_short}

* a power-up with the bypass closed for 150 us, then the short, in one transient
vin vin 0 pwl(0 0 20u {vdd})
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
rload out 0 {(1.8+0.7*range)/iload}
cout out esr 1u
resr esr 0 10m

* short_level is the short's conductance in siemens, 0 to 10 S in 1 us
vshort_level short_level 0 pwl(0 0 {t_short} 0 {t_short+1u} 10)
bshort out 0 i=v(out)*v(short_level)

* everything the macro delivers, load, short and capacitor, passes this ammeter
vpass vout out 0

.control
save i(vpass)
option reltol=1e-4
tran 0.1u 360u uic
meas tran i_peak max i(vpass) from=$&t_short to=360u
meas tran t_back when i(vpass)=60m fall=last from=$&t_short
let short_peak_ma = i_peak*1000
let short_recover_us = (t_back - t_short)*1e6
print short_peak_ma short_recover_us
.endc
.end
