Eskora trim steps: the divider and its dac latches at every code of the range, FB held by an ideal loop
.include ../ip/lvlshift.spice
.include ../ip/fbdiv.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 dvdd=1.2 range=0
.include trim_pins.spice
.csparam trim_range={range}

* supplies and the shifters' other inputs: enabled, bypass open, ready
vin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}
ven en 0 {dvdd}
vrange range 0 {dvdd*range}
vbyp byp 0 0
vrdy_h rdy_h 0 {vdd}
xshift vin 0 dvdd en range byp rdy_h en_h enb_h r25_h r25b_h byp_h bypb_h rdy
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim0_h trim1_h trim2_h trim3_h trim4_h trim5_h trim6_h
+ trim0b_h trim1b_h trim2b_h trim3b_h trim4b_h trim5b_h trim6b_h lvlshift

* the regulator holds FB at REFF, which draws no dc current from the tap; a step is a ratio of two
* outputs, so a loop gain of 1e6 and an ideal 1.2 V give it to well under 0.0001%
vref vref 0 1.2
eloop vout 0 vref fb 1e6
xdiv vout 0 fb r25_h r25b_h trim0_h trim1_h trim2_h trim3_h trim4_h trim5_h trim6_h
+ trim0b_h trim1b_h trim2b_h trim3b_h trim4b_h trim5b_h trim6b_h fbdiv
vnominal nominal 0 {1.8+0.7*range}
* the loop's gain stalls Newton from 0 V; the loop holds these at every code within 3%
.nodeset v(vout)={1.8+0.7*range} v(fb)=1.2
* each latch in the state that its input sets, so that no operating point needs gmin stepping
.nodeset v(xshift.xen.a)=0 v(xshift.xen.b)={vdd}
.nodeset v(xshift.xrange.a)={vdd*(range < 0.5)} v(xshift.xrange.b)={vdd*(range > 0.5)}
.nodeset v(xshift.xbyp.a)={vdd} v(xshift.xbyp.b)=0
.func dac_bit(k) {floor(((range > 0.5 ? 63 - trim : 63 - 2*trim) + 0.5)/2^k)
+ - 2*floor(((range > 0.5 ? 63 - trim : 63 - 2*trim) + 0.5)/2^(k + 1))}
.nodeset v(trim0_h)={vdd*dac_bit(0)} v(trim0b_h)={vdd*(1 - dac_bit(0))}
.nodeset v(trim1_h)={vdd*dac_bit(1)} v(trim1b_h)={vdd*(1 - dac_bit(1))}
.nodeset v(trim2_h)={vdd*dac_bit(2)} v(trim2b_h)={vdd*(1 - dac_bit(2))}
.nodeset v(trim3_h)={vdd*dac_bit(3)} v(trim3b_h)={vdd*(1 - dac_bit(3))}
.nodeset v(trim4_h)={vdd*dac_bit(4)} v(trim4b_h)={vdd*(1 - dac_bit(4))}
.nodeset v(trim5_h)={vdd*dac_bit(5)} v(trim5b_h)={vdd*(1 - dac_bit(5))}
.nodeset v(trim6_h)={vdd*dac_bit(6)} v(trim6b_h)={vdd*(1 - dac_bit(6))}

.control
* every code of the range from a fresh operating point, with each latch checked against its input;
* the smallest and largest step between neighbouring codes in percent of nominal. reset sets the
* parameter's new value in the circuit and its nodesets, and clears the options
setplot const
let trim_ok = 1
let trim_errors = vector(64)*0
let trim_index = 0
while trim_index lt 64
  let trim_code = trim_index - 32
  alterparam trim = $&trim_code
  reset
  option reltol=1e-6 vntol=1e-9
  op
  set trim_plot = $curplot
  let trim_error = (v(vout)/v(nominal) - 1)*100
  let trim_wrong = 0
  let trim_bit = 0
  while trim_bit lt 7
    let trim_level = v(trim{$&trim_bit}_source)/v(dvdd)
    let trim_latch = v(trim{$&trim_bit}_h)/v(vin)
    if abs(trim_latch - trim_level) gt 0.1
      let trim_wrong = trim_wrong + 1
    end
    let trim_bit = trim_bit + 1
  end
  setplot const
  let trim_wrong = {$trim_plot}.trim_wrong
  if trim_wrong gt 0
    let trim_ok = 0
    echo "dac: code $&trim_code has no operating point or a latch in another state than its input"
    break
  end
  let trim_errors[trim_index] = {$trim_plot}.trim_error
  let trim_last = trim_errors[trim_index]
  echo "trim code $&trim_code output_pct $&trim_last"
  destroy $trim_plot
  let trim_index = trim_index + 1
end

if trim_ok = 1
  let trim_steps = trim_errors[1,63] - trim_errors[0,62]
  let trim_step_min_pct = vecmin(trim_steps)
  let trim_step_max_pct = vecmax(trim_steps)
  print trim_step_min_pct trim_step_max_pct
end
.endc
.end
