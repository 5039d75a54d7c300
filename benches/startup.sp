Eskora start-up at 1 mA with the filter capacitor empty
.include ../ip/eskora_ldo.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2 range=0 iload=1m
.include trim_pins.spice
.param t_enable=10u
.csparam t_enable={t_enable}

* every node starts at 0 V, Cf empty, and VIN ramps up before enable
* the operating point for the final value takes the dc values
vin vin 0 dc {vdd} pwl(0 0 5u {vdd})
vdvdd dvdd 0 {dvdd}
vref vref_source 0 1.2
rref vref_source vref 10k
* the clock is digital, 1 MHz with its first rising edge at 0.5 us; an analog pulse through an adc
* bridge cost the simulator some 60 time points a cycle
vclock_control clock_control 0 1
aclock clock_control clk_logic clock
.model clock d_osc cntl_array=[0 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1n fall_delay=1n
ven en_source 0 dc {dvdd} pwl(0 0 {t_enable} 0 {t_enable+1n} {dvdd})
ren en_source en 1k
vrange range_source 0 {dvdd*range}
rrange range_source range 1k

* trim code, two's complement, on both ranges' trim inputs
.func trim_code_level(k) {dvdd*(floor((trim + 64*(trim < 0))/2^k) - 2*floor((trim + 64*(trim < 0))/2^(k + 1)))}
vtrim_code5 trim_code5 0 {trim_code_level(5)}
vtrim_code4 trim_code4 0 {trim_code_level(4)}
vtrim_code3 trim_code3 0 {trim_code_level(3)}
vtrim_code2 trim_code2 0 {trim_code_level(2)}
vtrim_code1 trim_code1 0 {trim_code_level(1)}
vtrim_code0 trim_code0 0 {trim_code_level(0)}

.model sequencer d_cosim simulation="ivlng" delay=100p sim_args=["eskora_seq.vvp"]
.model to_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n
ain [en rdy range trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0]
+ [en_logic rdy_logic range_logic code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic]
+ to_logic
* the trim pins are driven from trim_pins.spice, so the sequencer's code ends on logic nodes
aseq [clk_logic en_logic rdy_logic range_logic code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic
+ code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic]
+ [byp_logic trim6_logic trim5_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic] sequencer
aout [byp_logic] [byp_drive] to_analog
rbyp byp_drive byp 1k
cen en 0 5f

xdut vin 0 vout vout vref dvdd en range byp rdy
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 eskora_ldo
crdy rdy 0 5f
* a resistor, because a current sink would drag the disabled output below ground
rload vout 0 {(1.8+0.7*range)/iload}
cout vout esr 1u
resr esr 0 10m

.control
* ngspice lowercases the netlist, so the compiled sequencer is read from the run folder by a
* name without capitals; Icarus opens it at the first analysis
shell cp $ROOT/build/rtl/eskora_seq.vvp .
* at ss_hot a step that ngspice took back after an Icarus event stopped the run (time reversal);
* with the tighter tolerance it ran through
option reltol=1e-4
tran 0.1u 215u 0 0.5u uic
set transient_plot = $curplot
meas tran vout_200us find v(vout) at=210u
meas tran t_open when v(byp)=0.5 fall=1
meas tran reff_open find v(xdut.reff) at=t_open
meas tran vref_open find v(vref) at=t_open
meas tran reff_200us find v(xdut.reff) at=210u
meas tran vref_200us find v(vref) at=210u
let reff_open_mv = (reff_open - vref_open)*1000
let reff_200us_mv = (reff_200us - vref_200us)*1000
print reff_open_mv reff_200us_mv

* the waveform for the datasheet
linearize v(vout)
wrdata startup_curve.txt v(vout)

* the final value is the operating point with the bypass open, solved in a process of its own
* because the sequencer's Icarus model runs once per process
wrnodev final.ic
shell sh $ROOT/benches/final_op.sh final.ic final byp_drive
setplot new
* load lists every vector it read, which would swamp this log
load final.raw > final_load.log
* an op that fell back to a transient one can leave REFF off, and a missing op leaves an empty
* plot, so the figure is printed only with REFF within 0.1 mV of VREF
if abs(v(xdut.reff) - v(vref)) le 1e-4
  let settle_err_pct = abs({$transient_plot}.vout_200us/v(vout) - 1)*100
  print settle_err_pct
else
  echo "final: no operating point with REFF within 0.1 mV of VREF, see final.log"
end
.endc
.end
