Eskora start-up at 1 mA with the filter capacitor empty
.include ../ip/eskora_ldo.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2 range=0 iload=1m
.param t_enable=10u
.csparam t_enable={t_enable}

* every node starts at 0 V, Cf empty, and VIN ramps up before enable
vin vin 0 pwl(0 0 5u {vdd})
vdvdd dvdd 0 {dvdd}
vref vref_source 0 1.2
rref vref_source vref 10k
vclk clk_source 0 pulse(0 {dvdd} 0.5u 1n 1n 0.499u 1u)
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {dvdd})
ren en_source en 1k
vrange range_source 0 {dvdd*range}
rrange range_source range 1k

.model sequencer d_cosim simulation="ivlng" delay=100p sim_args=["eskora_seq.vvp"]
.model to_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n
ain [clk en rdy] [clk_logic en_logic rdy_logic] to_logic
aseq [clk_logic en_logic rdy_logic] [byp_logic] sequencer
aout [byp_logic] [byp_drive] to_analog
rbyp byp_drive byp 1k
cclk clk 0 5f
cen en 0 5f

xdut vin 0 vout vout vref dvdd en range byp rdy eskora_ldo
crdy rdy 0 5f
* a resistor, because a current sink would drag the disabled output below ground
rload vout 0 {(1.8+0.7*range)/iload}
cout vout esr 1u
resr esr 0 10m

* a second copy, enabled at once with its bypass closed for the first 100 us, gives the final value
* the sequencer's Icarus model runs once per process, and at cold corners the operating point of the
* disabled copy falls back to a transient one, so the final value can't come from a later op
rref_final vref_source vref_final 10k
ren_final dvdd en_final 1k
vbyp_final byp_final_source 0 pwl(0 {dvdd} 100u {dvdd} 100.001u 0)
rbyp_final byp_final_source byp_final 1k
xfinal vin 0 vout_final vout_final vref_final dvdd en_final range byp_final rdy_final eskora_ldo
crdy_final rdy_final 0 5f
rload_final vout_final 0 {(1.8+0.7*range)/iload}
cout_final vout_final esr_final 1u
resr_final esr_final 0 10m

.control
* ngspice lowercases the netlist, so the compiled sequencer is read from the run folder by a
* name without capitals; Icarus opens it at the first analysis
shell cp $ROOT/build/rtl/eskora_seq.vvp .
* at ss_hot a step that ngspice took back after an Icarus event stopped the run (time reversal);
* with the tighter tolerance it ran through
option reltol=1e-4
tran 0.1u 215u uic
meas tran vout_200us find v(vout) at=210u
meas tran t_open when v(byp)=0.5 fall=1
meas tran reff_open find v(xdut.reff) at=t_open
meas tran vref_open find v(vref) at=t_open
meas tran reff_200us find v(xdut.reff) at=210u
meas tran vref_200us find v(vref) at=210u
let reff_open_mv = (reff_open - vref_open)*1000
let reff_200us_mv = (reff_200us - vref_200us)*1000
print reff_open_mv reff_200us_mv
meas tran vout_final find v(vout_final) at=210u
let settle_err_pct = abs(vout_200us/vout_final - 1)*100
print settle_err_pct
* the waveform for the datasheet
linearize v(vout)
wrdata startup_curve.txt v(vout)
.endc
.end
