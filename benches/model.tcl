#!/usr/bin/env tclsh
# Model bench: fits the real-number model from block simulations at the corner in SIGNOFF_*, runs
# it, and compares its output with the whole regulator on transistors across load on both ranges
# and at the end trims.

set root [pwd]
source [file join $root benches model_fit.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_DVDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; the bench runs under signoff"
    }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
set vdd $env(SIGNOFF_VDD)
set dvdd $env(SIGNOFF_DVDD)
set work $env(SIGNOFF_DIR)
set loads {0 5e-3 10e-3 15e-3 20e-3}
set nominal {0 1.8 1 2.5}

# one deck in a folder of its own, so the continuation script finds only that deck
proc simulate {name body} {
    global env work
    set folder [file join $work $name]
    file mkdir $folder
    set deck [file join $folder run.sp]
    set file [open $deck w]
    puts $file "$name\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$body\n.end"
    close $file
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp 2>@1} log]
    cd $here
    set file [open [file join $folder run.log] w]
    puts $file $log
    close $file
    if {$status && ![regexp {Simulation executed from \.control} $log]} {
        fail "the $name simulation failed, see [file join $folder run.log]"
    }
    if {[regexp -line {^(Error|ERROR)[^\n]*} $log error]} {
        fail "the $name simulation reported '$error', see [file join $folder run.log]"
    }
    if {[string match "*Transient op finished*" $log]} {
        fail "the $name operating point converged only by the transient fallback"
    }
    return $log
}

# the bias block, enabled from VIN, for the blocks that need its currents
set enabled_bias "vin vin 0 $vdd
ven en_source 0 $vdd
ren en_source en_h 1k
venb enb_source 0 0
renb enb_source enb_h 1k
xbias vin 0 en_h enb_h rdy_h iota ifilt ilimb bias"

# V_READY: VIN at which RDY_H rises in a dc sweep up from 1.5 V, the bias block enabled from VIN
set log [simulate ready "
vin vin 0 $vdd
ren vin en_h 1k
renb enb_h 0 1k
xbias vin 0 en_h enb_h rdy_h vin vin vin bias
.control
dc vin 1.5 $vdd 2m
let ready = v(rdy_h) - 0.5*v(vin)
meas dc v_ready find v(vin) when ready=0 rise=last
let ready_top = ready\[length(ready) - 1\]
print ready_top
.endc"]
set found [figures $log]
if {[catch {figure $found v_ready} v_ready]} {
    fail "RDY_H did not rise between 1.5 and $vdd V, see [file join $work ready run.log]"
}
if {[figure $found ready_top] <= 0} {
    fail "RDY_H is low at VIN $vdd V, see [file join $work ready run.log]"
}

# divider at a few dac codes on each range, the switch gates at VIN
set divider_codes {1 32 63 95 127}
set sources {}
set pins {}
set inverse_pins {}
foreach bit {0 1 2 3 4 5 6} level [dac_levels 63 $vdd] {
    append sources "vtrim$bit trim$bit 0 $level\nvtrimb$bit trimb$bit 0 [expr {$vdd - $level}]\n"
    lappend pins trim$bit
    lappend inverse_pins trimb$bit
}
set control {}
foreach {name vout select} [list 18 1.8 0 25 2.5 $vdd] {
    append control "alter vout dc=$vout\nalter vselect dc=$select\n"
    append control "alter vselectb dc=[expr {$vdd - $select}]\n"
    foreach code $divider_codes {
        foreach bit {0 1 2 3 4 5 6} level [dac_levels $code $vdd] {
            append control "alter vtrim$bit dc=$level\nalter vtrimb$bit dc=[expr {$vdd - $level}]\n"
        }
        append control "op\nlet current_${name}_$code = -i(vout)\nlet fb_${name}_$code = v(fb)\n"
        append control "let foot_${name}_$code = v(xdiv.foot)\n"
        append control "print current_${name}_$code fb_${name}_$code foot_${name}_$code\n"
    }
}
set log [simulate divider "
vout vout 0 1.8
vselect r25 0 0
vselectb r25b 0 $vdd
$sources
xdiv vout 0 fb r25 r25b $pins $inverse_pins fbdiv
.control
$control
.endc"]
set found [figures $log]
foreach {name vout} {18 1.8 25 2.5} {
    set points_$name {}
    foreach code $divider_codes {
        set point [list $code $vout]
        foreach quantity {current fb foot} {
            lappend point [figure $found ${quantity}_${name}_$code]
        }
        lappend points_$name $point
    }
}
lassign [fit_divider $points_18 $points_25] r_above_18 r_above_25 r_string r_foot_fixed r_foot_lsb
set r_divider [expr {$r_string + $r_foot_fixed + 63 * $r_foot_lsb}]

# the current that ilim's sense level shift takes from VOUT, with its bias from the bias block
set log [simulate sense "
$enabled_bias
riota vin iota 100k
rifilt vin ifilt 100k
vout vout 0 1.8
vsense sense 0 1.8
vfb fb 0 1.2
vref vref 0 1.2
xilim vin 0 vout sense fb vref en_h enb_h ilimb ilim
.control
op
let i_sense_shift = -i(vout)
print i_sense_shift
.endc"]
set i_shift [figure [figures $log] i_sense_shift]

# pass device: source-gate voltage against current at each range's output; on the first, the
# conductance at a 0.15 V drop against drive for dropout
set drop 0.15
set conductance_sweep "alter vout dc=[expr {$vdd - $drop}]
alter vsense dc=[expr {$vdd - $drop}]
dc vgate [expr {$vdd - 1.0}] 0 -10m
let conductance = i(vout)/$drop
wrdata conductance.txt conductance"
set vsg_points {}
foreach {range vout} $nominal {
    set extra [expr {$range == 0 ? $conductance_sweep : ""}]
    set log [simulate pass$range "
vin vin 0 $vdd
vgate gate 0 [expr {$vdd - 0.5}]
vout vout 0 $vout
vsense sense 0 $vout
xpass vin gate vout sense pass
.control
dc vgate $vdd [expr {$vdd - 2.0}] -2m
let ipass = i(vout)
let vsg = $vdd - v(gate)
wrdata pass.txt ipass vsg
$extra
.endc"]
    set file [open [file join $work pass$range pass.txt]]
    set rows [columns [read $file]]
    close $file
    # wrdata writes the sweep with each vector: gate, ipass, gate, vsg
    set table {}
    foreach row $rows {
        lappend table [list [lindex $row 1] [lindex $row 3]]
    }
    foreach load $loads {
        set current [expr {$load + $vout / $r_divider + $i_shift}]
        lappend vsg_points $current [interpolate $table $current]
    }
}
set currents {}
set vsgs {}
foreach {current vsg} $vsg_points {
    lappend currents $current
    lappend vsgs $vsg
}
lassign [fit_root $currents $vsgs] vsg_0 vsg_sqrt vsg_linear
set file [open [file join $work pass0 conductance.txt]]
set rows [columns [read $file]]
close $file
set drives {}
set conductances {}
foreach row $rows {
    lappend drives [expr {$vdd - [lindex $row 0]}]
    lappend conductances [lindex $row 1]
}
lassign [fit_quadratic $drives $conductances] g_on_0 g_on_1 g_on_2

# OTA and follower with its bias block, loaded by the pass device, FB swept about REFF, then GATE
# with FB 0.1 V below REFF, as in dropout
set log [simulate ota "
$enabled_bias
rifilt vin ifilt 100k
rilim vin ilimb 100k
vreff reff 0 1.2
vfb fb 0 1.2
xota vin 0 reff fb gate en_h iota ota
vout vout 0 1.8
vsense sense 0 1.8
xpass vin gate vout sense pass
.control
dc vfb 1.17 1.23 0.2m
wrdata ota.txt v(gate)
alter vfb dc=1.1
op
let gate_lowest = v(gate)
print gate_lowest
.endc"]
set gate_lowest [figure [figures $log] gate_lowest]
set file [open [file join $work ota ota.txt]]
set rows [columns [read $file]]
close $file
set gate_low [expr {$vdd - [lindex $vsgs end] - 0.05}]
set gate_high [expr {$vdd - [lindex $vsgs 0] + 0.05}]
set fbs {}
set gates {}
foreach row $rows {
    lassign $row fb gate
    if {$gate >= $gate_low && $gate <= $gate_high} {
        lappend fbs [expr {$fb - 1.2}]
        lappend gates $gate
    }
}
lassign [fit_line $fbs $gates] gate_0 gain

# current limit: the pass gate swept with the output 5% low on each range, where the limit bench
# reads the onset, and FB held by a source. One nested sweep, because a fresh operating point for
# the second range needs source stepping and costs more than the sweep.
set vout_18 [expr {0.95 * 1.8}]
set vout_25 [expr {0.95 * 2.5}]
simulate limit "
$enabled_bias
riota vin iota 100k
rifilt vin ifilt 100k
vgate gate 0 [expr {$vdd - 1.0}]
vout vout 0 $vout_18
xpass vin gate vout sense pass
vfb fb 0 1.2
vref vref 0 1.2
xilim vin 0 vout sense fb vref en_h enb_h ilimb ilim
.control
dc vgate [expr {$vdd - 1.0}] [expr {$vdd - 2.0}] -2m vout $vout_18 $vout_25 [expr {$vout_25 - $vout_18}]
let ipass = i(vout)
let ifb = i(vfb)
wrdata limit.txt ipass ifb v(vout)
.endc"
set file [open [file join $work limit limit.txt]]
set rows [columns [read $file]]
close $file
set onsets {}
foreach {range vout} $nominal {
    set onset_vout [expr {0.95 * $vout}]
    # wrdata writes the sweep with each vector: gate, ipass, gate, ifb, gate, vout
    set table {}
    foreach row $rows {
        if {abs([lindex $row 5] - $onset_vout) < 1e-6} {
            lappend table [list [lindex $row 0] [lindex $row 1] [lindex $row 3]]
        }
    }
    set r_above [expr {$range ? $r_above_25 : $r_above_18}]
    set onset [limit_onset $table 1.2 $gate_0 $gain $onset_vout $r_above $r_divider]
    lappend onsets [list $onset $onset_vout]
}
set i_limit [current_limit $onsets $r_divider]

# reference filter fed by the bias block and loaded by the error amplifier, the filter bench's own
# circuit: the step on REFF as the bypass opens, read 100 us after, then from the operating point the
# offset of REFF, the resistance at 1 mHz and the capacitance from the corner
set file [open $env(SIGNOFF_HEADER)]
set corner_parameters {}
foreach {line name} [regexp -all -inline -line {^\.param\s+(\w+)=} [read $file]] {
    lappend corner_parameters $name
}
close $file
set file [open [file join $root benches filter.sp]]
set filter_circuit [deck_circuit [read $file] $corner_parameters]
close $file
set log [simulate filter "
$filter_circuit
.control
if \$?settled
  * Newton from the nodesets can need more than the default 100 iterations
  option itl1=500
  op
  let v_offset = v(reff) - v(refin)
  if abs(v_offset) gt 1e-4
    echo \"settle: REFF is more than 0.1 mV from REFIN, so the operating point is not the true one\"
  else
    echo \"v_offset = \$&v_offset\"
    ac dec 50 10m 1k
    let response = db(v(reff)/v(refin))
    meas ac fc_hz when response=-3
    * each analysis starts a plot of its own, so the corner is carried in a variable
    set corner = \$&fc_hz
    alter vref acmag=0
    alter iinject acmag=1
    ac lin 1 1m 1m
    let r_filter = real(v(reff) - v(refin))
    let c_filter = 1/(2*pi*r_filter*\$corner)
    print r_filter c_filter
  end
else
  set settled
  * steps of at most 2 us, as in the filter bench, because at ss_cold a rejected longer step let
  * Newton run the feed stack's inner nodes off to nan
  option reltol=1e-4
  tran 0.5u 1.5m 0 2u uic
  let gap = v(reff) - v(refin)
  meas tran v_inject find gap at=400u
  wrnodev settle.ic
  shell sh $root/benches/nodesets.sh settle.ic settled.sp
  source settled.sp
end
.endc"]
set found [figures $log]
set v_inject [figure $found v_inject]
set v_offset [figure $found v_offset]
set r_filter [figure $found r_filter]
set c_filter [figure $found c_filter]

# the whole regulator on transistors, each range from a power-up at dac code 63 and one load
# sweep, then at 1 mA at the range's end trims
set top [open [file join $root ip eskora_ldo.spice]]
set text [read $top]
close $top
if {![regexp {(?s)\.subckt eskora_ldo .*?\.ends eskora_ldo} $text toplevel]} {
    fail "ip/eskora_ldo.spice has no subcircuit eskora_ldo"
}
set file [open [file join $root benches trim_pins.spice]]
set trim_pins [read $file]
close $file
set end_trims {-32 31}
set transistor {}
set transistor_trimmed {}
set no_load {}
foreach {range vout} $nominal {
    set trimmed {}
    foreach trim $end_trims {
        set code [dac_code $range $trim]
        set half [expr {$trim / 2}]
        append trimmed "    shell sh $root/benches/test_point.sh settle.ic trim_code.cir trim=$half
    source trim_code.cir
    option reltol=1e-6 vntol=1e-9 itl1=500
    op
    wrnodev trim_half.ic
    shell sh $root/benches/test_point.sh trim_half.ic trim_code.cir trim=$trim
    source trim_code.cir
    option reltol=1e-6 vntol=1e-9 itl1=500
    dc iload 0 1m 0.25m
    if vecmax(abs(v(xdut.reff) - v(vref))) gt 1e-4
      echo \"settle: REFF is more than 0.1 mV from VREF at dac code $code\"
    else
      let vout_code_$code = v(vout)\[4\]
      print vout_code_$code
    end
"
    }
    set log [simulate regulator$range "
$toplevel
.option abstol=1e-14
.param range=$range
$trim_pins
vin vin 0 dc $vdd pwl(0 0 20u $vdd)
vdvdd dvdd 0 $dvdd
vref vref_source 0 1.2
rref vref_source vref 10k
ven en_source 0 dc $dvdd pwl(0 0 25u 0 30u $dvdd)
ren en_source en 1k
vrange range_source 0 [expr {$dvdd * $range}]
rrange range_source range 1k
vbyp byp_source 0 dc 0 pwl(0 $dvdd 150u $dvdd 151u 0)
rbyp byp_source byp 1k
xdut vin 0 vout vout vref dvdd en range byp rdy trim0 trim1 trim2 trim3 trim4 trim5 trim6 eskora_ldo
crdy rdy 0 5f
iload vout 0 dc 0
cout vout esr 1u
resr esr 0 10m
.control
if \$?trim_point
  * a copy at an end code, measured by the deck that loaded it
else
if \$?settled
  * Newton from the nodesets can need more than its default 100 iterations, as in the filter bench
  option itl1=5000
  op
  if abs(v(xdut.reff) - v(vref)) gt 1e-4
    echo \"settle: REFF is more than 0.1 mV from VREF, so the operating point is not the true one\"
  else
    let iq_input = -i(vin)
    print iq_input
    * small steps, because a 5 mA step let the continuation jump to a second solution at ff_hot
    dc iload 0 20m 0.25m
    wrdata regulator.txt v(vout)
    * each end code in a copy whose latches start in the code's state, from the solution at half
    * the trim, because a jump from code 63 to 127 failed at ss_hot; then continued from no load to
    * 1 mA, because a fresh start at 1 mA went to a second solution at code 95; the default
    * tolerances leave REFF off its true value
    set trim_point
$trimmed  end
else
  set settled
  shell sh $root/benches/settle.sh 350u 5u 1u
  source settled.sp
end
end
.endc"]
    set path [file join $work regulator$range regulator.txt]
    if {![file exists $path]} {
        fail "the transistor sweep of range $range gave no output, see [file join $work regulator$range run.log]"
    }
    set file [open $path]
    set rows [columns [read $file]]
    close $file
    if {[llength $rows] != 81} {
        fail "the transistor sweep of range $range gave [llength $rows] points, not 81"
    }
    foreach load $loads {
        lappend transistor [interpolate $rows $load]
    }
    set found [figures $log]
    lappend no_load [list [figure $found iq_input] [lindex $rows 0 1]]
    foreach trim $end_trims {
        set code [dac_code $range $trim]
        if {[catch {figure $found vout_code_$code} value]} {
            fail "the transistors gave no solution at dac code $code, see [file join $work regulator$range run.log]"
        }
        lappend transistor_trimmed $value
    }
}

# IQ_0: the input current at the regulator's no-load point, as the iq bench reads it, less the pass
# current that feeds the divider and the sense level shift
set iq_0 [quiescent $no_load $r_divider $i_shift]

# the model with the fitted parameters
set parameters [list VDD $vdd R_ABOVE_18 $r_above_18 R_ABOVE_25 $r_above_25 R_STRING $r_string \
    R_FOOT_FIXED $r_foot_fixed R_FOOT_LSB $r_foot_lsb I_SENSE_SHIFT $i_shift \
    VSG_REFF [expr {$vdd - $gate_0}] GAIN $gain VSG_0 $vsg_0 VSG_SQRT $vsg_sqrt \
    VSG_LINEAR $vsg_linear GATE_LOW $gate_lowest G_ON_0 $g_on_0 G_ON_1 $g_on_1 G_ON_2 $g_on_2 \
    I_LIMIT $i_limit R_FILTER $r_filter C_FILTER $c_filter V_INJECT $v_inject V_OFFSET $v_offset \
    IQ_0 $iq_0 V_READY $v_ready]
set options {}
foreach {name value} $parameters {
    puts "fit $name $value"
    lappend options -Pmodel_tb.$name=$value
}
set compiled [file join $work model.vvp]
if {[catch {exec iverilog -g2012 -o $compiled {*}$options [file join $root benches model_tb.sv] \
        [file join $root rtl eskora_ldo_model.sv] [file join $root rtl eskora_seq.sv] 2>@1} log]} {
    fail "the model did not compile: $log"
}
set prefix [file join $work record_range]
if {[catch {exec vvp -n $compiled +record=$prefix 2>@1} log]} {
    fail "the model run failed: $log"
}
set model {}
set model_trimmed {}
foreach line [split $log \n] {
    if {[regexp {^model range \d load \S+ vout = (\S+)$} $line -> value]} {
        lappend model $value
    } elseif {[regexp {^model range (\d) trim (\S+) code (\d+) vout = (\S+)$} $line \
            -> range trim code value]} {
        if {$code != [dac_code $range $trim]} {
            fail "the sequencer gave dac code $code for trim $trim on range $range, not [dac_code $range $trim]"
        }
        lappend model_trimmed $value
    }
}

lassign [worst_difference $model $transistor] worst where
foreach value $model reference $transistor {
    puts "point: model $value transistors $reference"
}
puts "err_mv = [expr {$worst * 1000.0}]"

if {[catch {worst_difference $model_trimmed $transistor_trimmed} result]} {
    fail "the end trims: $result"
}
lassign $result worst where
foreach value $model_trimmed reference $transistor_trimmed {
    puts "end trim point: model $value transistors $reference"
}
puts "trim_agreement_mv = [expr {$worst * 1000.0}]"

# the model's start-up records, too long for the transistors: the step that the bypass leaves on
# VOUT as it opens, and the time from the opening until VOUT stays within 10 uV of its final value
foreach {range name} {0 18 1 25} {
    set path $prefix$range.txt
    if {![file exists $path]} {
        fail "the model wrote no start-up record for range $range"
    }
    set file [open $path]
    set text [read $file]
    close $file
    if {[catch {settling [columns $text] 10e-6} result]} {
        fail "the start-up record of range $range: $result"
    }
    lassign $result step settle
    puts "record_step_${name}_uv = [expr {$step * 1e6}]"
    puts "record_settle_${name}_ms = [expr {$settle * 1e3}]"
}
