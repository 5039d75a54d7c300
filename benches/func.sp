Eskora enabled by its sequencer, regulating at 1 mA
.include ../ip/eskora_ldo.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2 range=0 iload=1m trim=0
.param t_enable=10u
* late supply and stopped clock, for the review runs; the defaults give the row's case
.param vin_delay=0 clock_cycles=1e6
.csparam t_enable={t_enable}

* every node starts at 0 V, and VIN ramps up before enable unless it is delayed
vin vin 0 pwl(0 0 5u {vdd*(vin_delay==0)} {t_enable+vin_delay} {vdd*(vin_delay==0)} {t_enable+vin_delay+50u} {vdd})
vdvdd dvdd 0 {dvdd}
vref vref_source 0 1.2
rref vref_source vref 10k
* the clock is digital, 1 MHz with its first rising edge at 0.5 us, and stops after clock_cycles
* rising edges; an analog pulse through an adc bridge cost the simulator some 60 time points a cycle
vclock_control clock_control 0 1
aclock clock_control clk_running clock
.model clock d_osc cntl_array=[0 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1n fall_delay=1n
vclock_run clock_run 0 pwl(0 {dvdd} {(clock_cycles + 0.25)*1u} {dvdd} {(clock_cycles + 0.25)*1u + 1n} 0)
arun [clock_run] [run_logic] to_logic
agate [clk_running run_logic] clk_logic clock_gate
.model clock_gate d_and rise_delay=1p fall_delay=1p
ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {dvdd})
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
aseq [clk_logic en_logic rdy_logic range_logic code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic
+ code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic]
+ [byp_logic trim6_logic trim5_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic] sequencer
aout [byp_logic trim6_logic trim5_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic]
+ [byp_drive trim6_drive trim5_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive] to_analog
rbyp byp_drive byp 1k
rtrim6 trim6_drive trim6 1k
rtrim5 trim5_drive trim5 1k
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k
cen en 0 5f

xdut vin 0 vout vout vref dvdd en range byp rdy
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 eskora_ldo
crdy rdy 0 5f
vnominal nominal 0 {1.8+0.7*range}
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
tran 0.1u 300u 0 0.5u uic
meas tran vout_end avg v(vout) from=290u to=300u
meas tran vout_nominal find v(nominal) at=300u
let vout_err_pct = (vout_end/vout_nominal - 1)*100
print vout_err_pct
.endc
.end
