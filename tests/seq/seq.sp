Eskora start-up sequencer through d_cosim

.param dvdd=1.2 tclk=1u
.param trim18=-32 trim25=-21 t_range_up=100.3u

* case times: normal, rdy late, en low in the window, clock stopped before en
.param t_rdy_up=5u t_en_up=10.3u
.param t_late_en_down=200u t_late_rdy_down=205u t_late_en_up=210u t_late_rdy_up=240.3u
.param t_drop_en_down=440u t_drop_en_up=450.3u t_drop_en_down2=500.3u t_drop_en_up2=510.3u
.param t_stop_en_down=700u t_stop_clk=705u t_stop_en_up=710.3u t_end=1000u
.csparam dvdd={dvdd} tclk={tclk} t_end={t_end}
.csparam t_en_up={t_en_up} t_late_rdy_up={t_late_rdy_up}
.csparam t_drop_en_up={t_drop_en_up} t_drop_en_down2={t_drop_en_down2} t_drop_en_up2={t_drop_en_up2}
.csparam t_stop_en_up={t_stop_en_up}
.csparam trim18={trim18} trim25={trim25} t_range_up={t_range_up}

* clock, last pulse before t_stop_clk
vclk clk_src 0 pulse(0 {dvdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk} {floor(t_stop_clk/tclk)})
rclk clk_src clk 1k

ven en_src 0 pwl(0 0 {t_en_up} 0 {t_en_up+1n} {dvdd}
+ {t_late_en_down} {dvdd} {t_late_en_down+1n} 0 {t_late_en_up} 0 {t_late_en_up+1n} {dvdd}
+ {t_drop_en_down} {dvdd} {t_drop_en_down+1n} 0 {t_drop_en_up} 0 {t_drop_en_up+1n} {dvdd}
+ {t_drop_en_down2} {dvdd} {t_drop_en_down2+1n} 0 {t_drop_en_up2} 0 {t_drop_en_up2+1n} {dvdd}
+ {t_stop_en_down} {dvdd} {t_stop_en_down+1n} 0 {t_stop_en_up} 0 {t_stop_en_up+1n} {dvdd})
ren en_src en 1k

vrdy rdy_src 0 pwl(0 0 {t_rdy_up} 0 {t_rdy_up+1n} {dvdd}
+ {t_late_rdy_down} {dvdd} {t_late_rdy_down+1n} 0 {t_late_rdy_up} 0 {t_late_rdy_up+1n} {dvdd})
rrdy rdy_src rdy 1k

* range 0 until the normal count is halfway, then range 1
vrange range_src 0 pwl(0 0 {t_range_up} 0 {t_range_up+1n} {dvdd})
rrange range_src range 1k

* trim codes, two's complement
.func trim_level(code, k) {dvdd*(floor((code + 64*(code < 0))/2^k) - 2*floor((code + 64*(code < 0))/2^(k + 1)))}
vtrim18_5 trim18_5 0 {trim_level(trim18, 5)}
vtrim18_4 trim18_4 0 {trim_level(trim18, 4)}
vtrim18_3 trim18_3 0 {trim_level(trim18, 3)}
vtrim18_2 trim18_2 0 {trim_level(trim18, 2)}
vtrim18_1 trim18_1 0 {trim_level(trim18, 1)}
vtrim18_0 trim18_0 0 {trim_level(trim18, 0)}
vtrim25_5 trim25_5 0 {trim_level(trim25, 5)}
vtrim25_4 trim25_4 0 {trim_level(trim25, 4)}
vtrim25_3 trim25_3 0 {trim_level(trim25, 3)}
vtrim25_2 trim25_2 0 {trim_level(trim25, 2)}
vtrim25_1 trim25_1 0 {trim_level(trim25, 1)}
vtrim25_0 trim25_0 0 {trim_level(trim25, 0)}

* input pins
cclk clk 0 2f
cen en 0 2f
crdy rdy 0 2f
crange range 0 2f

* both input thresholds sit at half swing, because an edge that passes through the
* unknown state reaches Icarus as an extra posedge and doubles the count
.model seq d_cosim simulation="ivlng" delay=100p sim_args=["eskora_seq.vvp"]
.model inbuf adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=50p fall_delay=50p
.model outbuf dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p
ain [clk en rdy range trim18_5 trim18_4 trim18_3 trim18_2 trim18_1 trim18_0
+ trim25_5 trim25_4 trim25_3 trim25_2 trim25_1 trim25_0]
+ [clk_d en_d rdy_d range_d trim18_5_d trim18_4_d trim18_3_d trim18_2_d trim18_1_d trim18_0_d
+ trim25_5_d trim25_4_d trim25_3_d trim25_2_d trim25_1_d trim25_0_d] inbuf
aseq [clk_d en_d rdy_d range_d trim18_5_d trim18_4_d trim18_3_d trim18_2_d trim18_1_d trim18_0_d
+ trim25_5_d trim25_4_d trim25_3_d trim25_2_d trim25_1_d trim25_0_d]
+ [byp_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] seq
aout [byp_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [byp trim6 trim5 trim4 trim3 trim2 trim1 trim0] outbuf
cbyp byp 0 10f

* dac code read back from the trim pins. The code at time zero reaches d_cosim's outputs only at
* the first step, so ngspice warns once of an output scheduled with impossible delay near 1 ns.
bcode code 0 v=u(v(trim0)-{dvdd/2}) + 2*u(v(trim1)-{dvdd/2}) + 4*u(v(trim2)-{dvdd/2})
+ + 8*u(v(trim3)-{dvdd/2}) + 16*u(v(trim4)-{dvdd/2}) + 32*u(v(trim5)-{dvdd/2}) + 64*u(v(trim6)-{dvdd/2})

.save v(byp) v(code)

.control
* ngspice lowercases the netlist, so the compiled sequencer is read from the run folder by a
* name without capitals; Icarus opens it at the first analysis
shell cp $ROOT/build/rtl/eskora_seq.vvp .
tran 0.1u $&t_end
let half = dvdd / 2
let failures = 0

* byp edges, -1 where none is found
let rise1 = -1
let rise2 = -1
let rise3 = -1
let rise4 = -1
let rise5 = -1
let rise6 = -1
let fall1 = -1
let fall2 = -1
let fall3 = -1
let fall4 = -1
let fall5 = -1
meas tran rise1 when v(byp)=$&half rise=1
meas tran rise2 when v(byp)=$&half rise=2
meas tran rise3 when v(byp)=$&half rise=3
meas tran rise4 when v(byp)=$&half rise=4
meas tran rise5 when v(byp)=$&half rise=5
meas tran rise6 when v(byp)=$&half rise=6
meas tran fall1 when v(byp)=$&half fall=1
meas tran fall2 when v(byp)=$&half fall=2
meas tran fall3 when v(byp)=$&half fall=3
meas tran fall4 when v(byp)=$&half fall=4
meas tran fall5 when v(byp)=$&half fall=5

* levels, preset to fail
let v_reset = dvdd
let v_rdy_only = dvdd
let v_en_only = dvdd
let v_stopped = 0
meas tran v_reset find v(byp) at=1u
meas tran v_rdy_only find v(byp) at=8u
meas tran v_en_only find v(byp) at=230u
meas tran v_stopped find v(byp) at=$&t_end
if (v_reset gt 0.1) or (v_rdy_only gt 0.1) or (v_en_only gt 0.1)
  let failures = failures + 1
  echo "fail: byp high without both en and rdy"
end
if v_stopped lt dvdd - 0.1
  let failures = failures + 1
  echo "fail: byp open without a clock"
end

* closing within 5 ns of en and rdy
let delay1 = abs(rise1 - t_en_up)
let delay2 = abs(rise2 - t_late_rdy_up)
let delay3 = abs(rise3 - t_drop_en_up)
let delay4 = abs(rise4 - t_drop_en_up2)
let delay5 = abs(rise5 - t_stop_en_up)
if (delay1 gt 5n) or (delay2 gt 5n) or (delay3 gt 5n) or (delay4 gt 5n) or (delay5 gt 5n)
  let failures = failures + 1
  echo "fail: byp does not close at en and rdy"
end

* opening 160 to 162 clocks later, or at once when en falls
let clocks1 = (fall1 - rise1) / tclk
let clocks2 = (fall2 - rise2) / tclk
let clocks4 = (fall4 - rise4) / tclk
if (clocks1 lt 160) or (clocks1 gt 162) or (clocks2 lt 160) or (clocks2 gt 162) or (clocks4 lt 160) or (clocks4 gt 162)
  let failures = failures + 1
  echo "fail: byp opens outside 160 to 162 clocks"
end
if abs(fall3 - t_drop_en_down2) gt 5n
  let failures = failures + 1
  echo "fail: byp stays closed with en low"
end

if (rise6 ge 0) or (fall5 ge 0)
  let failures = failures + 1
  echo "fail: extra byp edge"
end

* dac code, 63 - 2 x trim18 on range 0 and 63 - trim25 on range 1, switching with range only
let code18 = 63 - 2*trim18
let code25 = 63 - trim25
let code_mid = (code18 + code25) / 2
let code_reset = -1
let code_range0 = -1
let code_range1 = -1
let code_switch = -1
let code_fall2 = -1
let code_rise2 = -1
meas tran code_reset find v(code) at=1u
meas tran code_range0 find v(code) at=90u
meas tran code_range1 find v(code) at=$&t_end
meas tran code_switch when v(code)=$&code_mid fall=1
meas tran code_fall2 when v(code)=$&code_mid fall=2
meas tran code_rise2 when v(code)=$&code_mid rise=2
if (abs(code_reset - code18) gt 0.1) or (abs(code_range0 - code18) gt 0.1)
  let failures = failures + 1
  echo "fail: trim code on range 0 is not 63 - 2 x trim18"
end
if abs(code_range1 - code25) gt 0.1
  let failures = failures + 1
  echo "fail: trim code on range 1 is not 63 - trim25"
end
if (abs(code_switch - t_range_up) gt 5n) or (code_fall2 ge 0) or (code_rise2 ge 0)
  let failures = failures + 1
  echo "fail: trim code does not switch once with range"
end

let normal_rise_us = rise1 * 1e6
let rdy_late_rise_us = rise2 * 1e6
let en_drop_rise_us = rise3 * 1e6
let en_drop_fall_us = fall3 * 1e6
let en_drop_rerise_us = rise4 * 1e6
let clock_stop_rise_us = rise5 * 1e6
echo "normal_rise_us = $&normal_rise_us"
echo "normal_fall_clocks = $&clocks1"
echo "rdy_late_rise_us = $&rdy_late_rise_us"
echo "rdy_late_fall_clocks = $&clocks2"
echo "en_drop_rise_us = $&en_drop_rise_us"
echo "en_drop_fall_us = $&en_drop_fall_us"
echo "en_drop_rerise_us = $&en_drop_rerise_us"
echo "en_drop_fall_clocks = $&clocks4"
echo "clock_stop_rise_us = $&clock_stop_rise_us"
echo "clock_stop_end_v = $&v_stopped"
let code_switch_ns = (code_switch - t_range_up) * 1e9
echo "trim_code_low_range = $&code_range0"
echo "trim_code_high_range = $&code_range1"
echo "trim_code_switch_ns = $&code_switch_ns"
echo "seq_failures = $&failures"
.endc

.end
