#!/usr/bin/env tclsh
# Known-answer cases for the figures that the benches compute. Each case runs a bench deck unchanged
# but for its device under test, which is swapped for a stand-in from tests/cases with a known answer.

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build measure]

# bench, figure, stand-in, parameters, expected value (or "fails"), tolerance
set cases {
    {loop     pm_deg       loop_45deg        {range 0 iload 0.02 esr 0.01}  45.36  0.5}
    {loop     pm_deg       loop_no_crossing  {}                             fails  {}}
    {loop     pm_deg       loop_minus_72deg  {range 0 iload 0.02 esr 0.01}  -72.41 0.5}
    {loop     pm_deg       loop_positive     {range 0 iload 0.02 esr 0.01}  fails  {}}
    {psrr     psrr_1k_db   psrr_55db         {}                             55.0   0.05}
    {psrr     psrr_100k_db psrr_55db         {}                             55.0   0.05}
    {noise    vn_uvrms     noise_resistor    {}                             12.87  0.2}
    {loadreg  err_pct      output_plus_1pct  {range 0 iload 0}              1.0    0.01}
    {loadreg  err_pct      output_minus_1pct {range 1 iload 0}              -1.0   0.01}
    {error    err_pct      output_minus_1pct {range 0}                      -1.0   0.01}
    {error    trimmed_code trim_linear       {range 0 e0 -1.234}            12     0.01}
    {error    trimmed_err_pct trim_linear    {range 0 e0 -1.234}            -0.034 0.001}
    {error    trimmed_code trim_linear       {range 1 e0 -1.276}            13     0.01}
    {error    trimmed_err_pct trim_linear    {range 1 e0 -1.276}            0.024  0.001}
    {error    trimmed_code trim_linear       {range 0 e0 -5}                31     0.01}
    {error    trimmed_err_pct trim_linear    {range 0 e0 -5}                -1.9   0.001}
    {error    trimmed_code trim_linear       {range 1 e0 5}                 -32    0.01}
    {error    trimmed_err_pct trim_linear    {range 1 e0 5}                 1.8    0.001}
    {error    trimmed_err_pct trim_linear    {range 0 e0 -1.234 vdd 2.9 line 0.1} -0.074 0.001}
    {error    err_pct      trim_linear       {range 0 e0 -1.234 temp 125 tc 0.001} -1.136 0.001}
    {error    trimmed_err_pct trim_linear    {range 0 e0 -1.234 temp 125 tc 0.001} 0.064 0.001}
    {error    trimmed_err_pct trim_linear    {range 1 e0 -1.234 temp -40 tc -0.001} 0.033 0.001}
    {error    err_pct      trim_reff_off_27c {range 0 temp 125 e0 -1}       -1.0   0.001}
    {error    trimmed_err_pct trim_reff_off_27c {range 0 temp 125 e0 -1}    fails  {}}
    {trim     trimmed_code trim_linear       {range 1 e0 -1.276}            13     0.01}
    {inrush   startup_peak_ma inrush_pulses  {range 0 first 0.04 second 0.05} 50.0 0.1}
    {inrush   startup_peak_ma inrush_pulses  {range 1 first 0.05 second 0.04} 50.0 0.1}
    {inrush   range_peak_ma inrush_pulses    {range 0 rise 0.07}            70.0   0.1}
    {inrush   range_peak_ma inrush_pulses    {range 1}                      fails  {}}
    {inrush   startup_peak_ma inrush_pulses  {range 0 low 5}                fails  {}}
    {inrush   reenable_dip_mv inrush_pulses  {range 1 en_off 2u dip 2}      50.0   0.1}
    {inrush   reenable_peak_ma inrush_pulses {range 1 en_off 2u again 0.045} 45.0  0.1}
    {inrush   reenable_dip_mv inrush_pulses  {range 1}                      fails  {}}
    {dac      trim_step_min_pct dac_linear   {range 0 kink 0.03}            0.1    0.001}
    {dac      trim_step_max_pct dac_linear   {range 0 kink 0.03}            0.13   0.001}
    {dac      trim_step_min_pct dac_linear   {range 1 kink -0.03}           0.07   0.001}
    {dac      trim_step_max_pct dac_linear   {range 1 kink -0.03}           0.1    0.001}
    {dac      trim_step_min_pct dac_latch_held {range 0}                    fails  {}}
    {startup  settle_err_pct startup_step_1pct {range 0}                    1.0    0.001}
    {startup  settle_err_pct startup_step_1pct {range 1}                    1.0    0.001}
    {startup  settle_err_pct startup_step_1pct {range 0 reff_off 1}         fails  {}}
    {dropout  dropout_mv   dropout_200mv     {}                             200.0  2.0}
    {dropout  dropout_mv   iq_100ua          {}                             fails  {}}
    {step     undershoot_mv step_1ohm        {range 0}                      19.0   0.2}
    {limit    ilim_ma      limit_40ma        {range 0}                      40.0   0.2}
    {limit    ripple_pct   limit_40ma        {range 0}                      0.0    0.05}
    {iq       iq_ua        iq_100ua          {range 0}                      100.0  0.5}
    {recovery overshoot_pct recovery_ring    {}                             1.958  0.03}
    {recovery recovery_us  recovery_ring     {}                             71.0   0.5}
    {recovery dropout_low_pct recovery_ring  {}                             -12.027 0.03}
    {recovery recovery_us  output_plus_1pct  {}                             fails  {}}
    {recovery dropout_low_pct recovery_in_regulation {}                     -0.501 0.01}
    {recovery overshoot_pct recovery_in_regulation {}                       fails  {}}
    {recovery recovery_us  recovery_in_regulation {}                        fails  {}}
    {recovery overshoot_pct recovery_oscillating {}                         0.5    0.005}
    {recovery recovery_us  recovery_oscillating {}                          fails  {}}
    {bias     t_start_us   bias_one_microsecond {}                         {3.0 0.0} 0.1}
    {review/loop_double voltage_pm_deg loop_45deg_loaded {}                  45.36  0.5}
    {review/loop_double double_pm_deg  loop_45deg_loaded {}                  45.36  0.5}
    {review/limit_loop  limit_pm_deg   limit_loop_45deg  {}                  45.0   0.5}
    {review/limit_loop  limit_pm_deg   limit_loop_positive {}                fails  {}}
}

# cases known to miss, each with its reason; they are printed but do not fail the run
set misses {}

proc deck {root bench standin parameters} {
    set folder [expr {[string match review/* $bench] ? "tests" : "benches"}]
    set file [open [file join $root $folder $bench.sp]]
    set text [read $file]
    close $file
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+\S*(eskora_ldo|bias|fbdiv)\.spice} $line]} {
            lappend lines ".include [file join $root tests cases $standin.spice]"
        } elseif {[regexp {^\.include\s+(\S+)$} $line -> path] && [file pathtype $path] eq "relative"} {
            lappend lines ".include [file normalize [file join $root $folder [file dirname $bench] $path]]"
        } elseif {[string first {$ROOT} $line] >= 0} {
            lappend lines [string map [list {$ROOT} $root] $line]
        } elseif {$line eq ".end"} {
            # signoff gives every run a temperature
            if {![dict exists $parameters temp]} {
                lappend lines ".temp 27"
            }
            foreach {name value} $parameters {
                lappend lines [expr {$name eq "temp" ? ".temp $value" : ".param $name=$value"}]
            }
            lappend lines .end
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc figures {log name} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp "^$name = (\\S+)\\s*\$" $line -> value] && [string is double -strict $value]} {
            lappend found $value
        }
    }
    return $found
}

if {[auto_execok ngspice] eq ""} {
    puts stderr "measure: ngspice is not installed"
    exit 1
}

# the bias bench loads its outputs with kit devices, so every case reads the kit's start-up file
if {![info exists env(PDK_ROOT)]} {
    puts stderr "measure: PDK_ROOT is not set"
    exit 1
}
set kitinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file exists $kitinit]} {
    puts stderr "measure: the kit's ngspice start-up file is missing at $kitinit"
    exit 1
}
set env(PDK) ihp-sg13g2

set passed 0
set failed 0
set missed 0
set number 0
foreach case $cases {
    lassign $case bench figure standin parameters expected tolerance
    incr number
    set folder [file join $work $number-[file tail $bench]-$standin]
    file delete -force $folder
    file mkdir $folder
    file copy -force $kitinit [file join $folder .spiceinit]
    set path [file join $folder deck.sp]
    set file [open $path w]
    puts $file [deck $root $bench $standin $parameters]
    close $file
    set here [pwd]
    cd $folder
    catch {exec ngspice -b deck.sp 2>@1} log
    cd $here
    set values [figures $log $figure]

    if {$expected eq "fails"} {
        set ok [expr {[llength $values] == 0}]
        set seen [expr {$ok ? "no value" : $values}]
    } else {
        # one expected value for every printed value, or one for all of them
        set wanted [expr {[llength $expected] > 1 ? $expected : [lrepeat [llength $values] $expected]}]
        set ok [expr {[llength $values] > 0 && [llength $values] == [llength $wanted]}]
        foreach value $values want $wanted {
            if {$value eq "" || $want eq "" || abs($value - $want) > $tolerance} {
                set ok 0
            }
        }
        set seen [expr {[llength $values] ? $values : "no value"}]
    }

    set label "$bench.$figure with $standin"
    if {$ok} {
        incr passed
        puts "pass: $label: $seen"
    } elseif {[dict exists $misses $label]} {
        incr missed
        puts "miss: $label: $seen, expected $expected ([dict get $misses $label])"
    } else {
        incr failed
        puts "fail: $label: $seen, expected $expected, see $folder"
    }
}

if {$missed > 0} {
    puts "$missed of the failures are listed misses"
}
puts "$passed passed, [expr {$failed + $missed}] failed"
exit [expr {$failed > 0}]
