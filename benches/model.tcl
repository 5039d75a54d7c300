#!/usr/bin/env tclsh
# Model bench: fits the real-number model from block simulations at the corner in SIGNOFF_*, runs
# it, and compares its output with the whole regulator on transistors across load on both ranges.

set root [pwd]
source [file join $root benches model_fit.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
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

# divider: tap ratio and resistance on each range
set log [simulate divider "
vout vout 0 1.8
vselect r25 0 0
vselectb r25b 0 $vdd
xdiv vout 0 fb r25 r25b fbdiv
.control
op
let beta_18 = v(fb)/1.8
let r_divider = -1.8/i(vout)
print beta_18 r_divider
alter vout dc=2.5
alter vselect dc=$vdd
alter vselectb dc=0
op
let beta_25 = v(fb)/2.5
print beta_25
.endc"]
set found [figures $log]
set beta_18 [figure $found beta_18]
set beta_25 [figure $found beta_25]
set r_divider [figure $found r_divider]

# the current that ilim's sense level shift takes from VOUT, with its bias from the bias block
set log [simulate sense "
$enabled_bias
riota vin iota 100k
rifilt vin ifilt 100k
vout vout 0 1.8
vsense sense 0 1.8
vfb fb 0 1.2
vref vref 0 1.2
xilim vin 0 vout sense fb vref en_h ilimb ilim
.control
op
let i_sense_shift = -i(vout)
print i_sense_shift
.endc"]
set i_shift [figure [figures $log] i_sense_shift]

# pass device: source-gate voltage against current at each range's output
set vsg_points {}
foreach {range vout} $nominal {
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
op
alter vgate dc=0
alter vout dc=[expr {$vdd - 0.1}]
op
let r_on = 0.1/i(vout)
print r_on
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
    set r_on [figure [figures $log] r_on]
}
set currents {}
set vsgs {}
foreach {current vsg} $vsg_points {
    lappend currents $current
    lappend vsgs $vsg
}
lassign [fit_root $currents $vsgs] vsg_0 vsg_sqrt vsg_linear

# OTA and follower with its bias block, loaded by the pass device, FB swept about REFF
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
.endc"]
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

# reference filter fed by the bias block and loaded by the error amplifier: the step on REFF as the
# bypass opens, read 100 us after, then from the operating point the offset of REFF, the resistance
# at 1 mHz and the capacitance from the corner
set log [simulate filter "
.option abstol=1e-14
vin vin 0 dc $vdd pwl(0 0 20u $vdd)
vref ref 0 1.2 ac 1
rref ref refin 10k
ven en_source 0 $vdd
ren en_source en_h 1k
venb enb_source 0 0
renb enb_source enb_h 1k
xbias vin 0 en_h enb_h rdy_h iota ifilt ilimb bias
crdy rdy_h 0 5f
rilim vin ilimb 100k
vbyp byp_source 0 dc 0 pwl(0 0 100u 0 100.001u $vdd 300u $vdd 300.001u 0)
rbyp byp_source byp 1k
vbypb bypb_source 0 dc $vdd pwl(0 $vdd 100u $vdd 100.001u 0 300u 0 300.001u $vdd)
rbypb bypb_source bypb 1k
xdut vin 0 refin reff byp bypb ifilt rfilt
xota vin 0 reff refin gate en_h iota ota
cgate gate vin 10p
iinject 0 reff dc 0 ac 0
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
  option reltol=1e-4
  tran 0.5u 1.5m 0 20u uic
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

# the whole regulator on transistors, each range from a power-up and one load sweep
set top [open [file join $root ip eskora_ldo.spice]]
set text [read $top]
close $top
if {![regexp {(?s)\.subckt eskora_ldo .*?\.ends eskora_ldo} $text toplevel]} {
    fail "ip/eskora_ldo.spice has no subcircuit eskora_ldo"
}
set transistor {}
foreach {range vout} $nominal {
    simulate regulator$range "
$toplevel
.option abstol=1e-14
vin vin 0 dc $vdd pwl(0 0 20u $vdd)
vdvdd dvdd 0 1.2
vref vref_source 0 1.2
rref vref_source vref 10k
ven en_source 0 dc 1.2 pwl(0 0 25u 0 30u 1.2)
ren en_source en 1k
vrange range_source 0 [expr {1.2 * $range}]
rrange range_source range 1k
vbyp byp_source 0 dc 0 pwl(0 1.2 150u 1.2 151u 0)
rbyp byp_source byp 1k
xdut vin 0 vout vout vref dvdd en range byp rdy eskora_ldo
crdy rdy 0 5f
iload vout 0 dc 0
cout vout esr 1u
resr esr 0 10m
.control
if \$?settled
  op
  if abs(v(xdut.reff) - v(vref)) gt 1e-4
    echo \"settle: REFF is more than 0.1 mV from VREF, so the operating point is not the true one\"
  else
    * small steps, because a 5 mA step let the continuation jump to a second solution at ff_hot
    dc iload 0 20m 0.25m
    wrdata regulator.txt v(vout)
  end
else
  set settled
  shell sh $root/benches/settle.sh 350u 5u 1u
  source settled.sp
end
.endc"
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
}

# the model with the fitted parameters
set parameters [list VDD $vdd BETA_18 $beta_18 BETA_25 $beta_25 R_DIVIDER $r_divider \
    I_SENSE_SHIFT $i_shift GATE_0 $gate_0 GAIN $gain VSG_0 $vsg_0 VSG_SQRT $vsg_sqrt \
    VSG_LINEAR $vsg_linear R_ON $r_on R_FILTER $r_filter C_FILTER $c_filter V_INJECT $v_inject \
    V_OFFSET $v_offset]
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
foreach line [split $log \n] {
    if {[regexp {^model range \d load \S+ vout = (\S+)$} $line -> value]} {
        lappend model $value
    }
}

lassign [worst_difference $model $transistor] worst where
foreach value $model reference $transistor {
    puts "point: model $value transistors $reference"
}
puts "err_mv = [expr {$worst * 1000.0}]"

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
