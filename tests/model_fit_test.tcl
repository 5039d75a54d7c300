#!/usr/bin/env tclsh
# Known answers for the model bench's fitting and comparison, and inputs that must fail.

source [file join [file dirname [info script]] .. benches model_fit.tcl]

set passed 0
set failed 0

proc check {label ok} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass: $label"
    } else {
        incr failed
        puts "fail: $label"
    }
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc fails {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}

# line through y = 2 + 3 x, and a falling one
lassign [fit_line {0 1 2 3} {2 5 8 11}] a b
check "line offset and slope" [expr {[near $a 2 1e-12] && [near $b 3 1e-12]}]
lassign [fit_line {-1 0 1} {4 1 -2}] a b
check "falling line keeps its sign" [expr {[near $a 1 1e-12] && [near $b -3 1e-12]}]

# y = 0.5 + 6 sqrt(x) - 10 x, exact on five points
set xs {2e-5 5e-3 1e-2 1.5e-2 2e-2}
set ys {}
foreach x $xs {
    lappend ys [expr {0.5 + 6 * sqrt($x) - 10 * $x}]
}
lassign [fit_root $xs $ys] c0 c1 c2
check "root fit" [expr {[near $c0 0.5 1e-9] && [near $c1 6 1e-7] && [near $c2 -10 1e-5]}]

# y = -0.28 + 0.37 x - 0.06 x^2, exact on the drives of a pass sweep
set xs {1.0 1.4 1.8 2.2 2.6 2.9}
set ys {}
foreach x $xs {
    lappend ys [expr {-0.28 + 0.37 * $x - 0.06 * $x * $x}]
}
lassign [fit_quadratic $xs $ys] c0 c1 c2
check "quadratic fit" [expr {[near $c0 -0.28 1e-9] && [near $c1 0.37 1e-9] && [near $c2 -0.06 1e-9]}]

# interpolation in rising and falling tables
check "interpolate rising" [near [interpolate {{0 0} {1 10} {2 30}} 1.5] 20 1e-12]
check "interpolate falling" [near [interpolate {{2 30} {1 10} {0 0}} 0.25] 2.5 1e-12]

# the worst difference, with the larger one first and then last
lassign [worst_difference {1.0 2.0 3.0} {1.5 2.0 3.1}] worst where
check "worst difference first" [expr {[near $worst 0.5 1e-12] && $where == 0}]
lassign [worst_difference {1.0 2.0 3.0} {1.1 2.0 2.3}] worst where
check "worst difference last" [expr {[near $worst 0.7 1e-12] && $where == 2}]
lassign [worst_difference {1.5 2.0 3.1} {1.0 2.0 3.0}] worst where
check "worst difference with the lists swapped" [expr {[near $worst 0.5 1e-12] && $where == 0}]

# a start-up record that steps by 1 mV, rising and then falling, when the bypass opens at 10 ms and
# settles with 10 ms: it is within 10 uV from 10 ms * ln(100) = 46.05 ms after the opening
proc record {sign tau} {
    set rows {}
    for {set k 0} {$k <= 3000} {incr k} {
        set time [expr {$k * 1e-4}]
        if {$time < 0.01} {
            lappend rows [list $time 1.0 1]
        } else {
            lappend rows [list $time [expr {1.0 + $sign * 1e-3 * exp(-($time - 0.01) / $tau)}] 0]
        }
    }
    return $rows
}
foreach sign {1 -1} {
    lassign [settling [record $sign 0.01] 1e-5] step settle
    check "settling of a step of sign $sign" [expr {[near $step 1e-3 1e-9] && [near $settle 0.04605 1e-4]}]
}
lassign [settling [record 1 0.01] 2e-5] step settle
check "settling to a wider band" [near $settle 0.03912 1e-4]

# printed values
set found [figures "beta_18 = 6.6e-01\nnoise line\nr_divider = 99136.2\nbad = abc"]
check "printed values read" [expr {[near [figure $found beta_18] 0.66 1e-12] && [near [figure $found r_divider] 99136.2 1e-9]}]

# trim to dac code on each range, and the bit levels, lsb first
check "dac codes of the 1.8 V range" [expr {[dac_code 0 -32] == 127 && [dac_code 0 0] == 63 && [dac_code 0 31] == 1}]
check "dac codes of the 2.5 V range" [expr {[dac_code 1 -32] == 95 && [dac_code 1 0] == 63 && [dac_code 1 31] == 32}]
check "dac levels of code 1" [expr {[dac_levels 1 1.2] eq {1.2 0 0 0 0 0 0}}]
check "dac levels of code 96" [expr {[dac_levels 96 1.2] eq {0 0 0 0 0 1.2 1.2}}]

# a divider of 33.33, 18.67 and 41.34 kohm above a foot of 48 + 105 code ohm, at five codes
proc divider_points {vout above} {
    set points {}
    foreach code {1 32 63 95 127} {
        set foot [expr {48.0 + 105.0 * $code}]
        set current [expr {$vout / (93340.0 + $foot)}]
        lappend points [list $code $vout $current [expr {$vout - $current * $above}] \
            [expr {$current * $foot}]]
    }
    return $points
}
set points_18 [divider_points 1.8 33330.0]
set points_25 [divider_points 2.5 52000.0]
lassign [fit_divider $points_18 $points_25] above_18 above_25 string fixed lsb
check "divider taps" [expr {[near $above_18 33330 1e-6] && [near $above_25 52000 1e-6]}]
check "divider string and foot" [expr {[near $string 93340 1e-6] && [near $fixed 48 1e-6] && [near $lsb 105 1e-9]}]
lassign [fit_divider $points_25 $points_18] above_18 above_25
check "divider taps follow their ranges" [expr {[near $above_18 52000 1e-6] && [near $above_25 33330 1e-6]}]

# limit onset: 0.2 S of pass current per volt of gate below 1.95 V from 40 mA, and 10 uA of FB
# current per mA above 40.1 mA. A divider of 33 kohm above a 99 kohm string at 1.7025 V gives a tap
# of 1.135 V behind 22 kohm, so FB must carry (0.065 + (gate - 2.6)/40)/22 kohm. Both are lines in
# the gate, so the crossing at 1.607 mV below 1.95 V, 40.3214 mA, is exact
proc limit_rows {} {
    set rows {}
    for {set k 0} {$k <= 100} {incr k} {
        set gate [expr {1.96 - $k * 1e-4 * 2}]
        set ipass [expr {0.04 + (1.95 - $gate) * 0.2}]
        lappend rows [list $gate $ipass [expr {($ipass - 0.0401) * 0.01}]]
    }
    return $rows
}
set u [expr {(0.04875 / 22e3 + 1e-6) / (0.002 + 0.025 / 22e3)}]
set onset [limit_onset [limit_rows] 1.2 2.6 40.0 1.7025 33e3 99e3]
check "limit onset" [near $onset [expr {0.04 + 0.2 * $u}] 1e-9]
check "limit onset near 40.32 mA" [near $onset 0.0403214 1e-7]
check "limit onset follows the amplifier's gain" [expr {abs([limit_onset [limit_rows] 1.2 2.6 20.0 1.7025 33e3 99e3] - $onset) > 1e-6}]

# the lower load current of two onsets, in both orders
set onsets {{0.0400 1.71} {0.0399 2.375}}
check "current limit" [near [current_limit $onsets 1e5] 0.03987625 1e-12]
check "current limit, onsets swapped" [near [current_limit [lreverse $onsets] 1e5] 0.03987625 1e-12]

# blocks' current of 90 and 89 uA on the two ranges, 100 kohm divider, 1 uA sense shift
check "quiescent current" [near [quiescent {{116e-6 2.5} {108e-6 1.8}} 1e5 1e-6] 89.5e-6 1e-12]

# a bench deck's circuit, with the corner's parameters, libraries and cell files taken out
set deck "rfilt reference filter
.include ../ip/rfilt.spice
.lib cornerMOShv.lib mos_tt

.PARAM VDD=3.3 ten=5u
vin vin 0 {vdd}
.param dvdd=1.2
.control
op
.endc
.end"
check "deck circuit" [expr {[deck_circuit $deck {vdd dvdd}] eq ".param ten=5u\nvin vin 0 {vdd}"}]

# inputs that must fail
check "a value that was not printed fails" [fails {figure $found bad}]
check "a garbled wrdata line fails" [fails {columns "1.0 2.0\n1.5 x"}]
check "an empty wrdata file fails" [fails {columns ""}]
check "a point outside the table fails" [fails {interpolate {{0 0} {1 1}} 2}]
check "a line from one x fails" [fails {fit_line {1 1 1} {1 2 3}}]
check "a root fit from two points fails" [fails {fit_root {1 2} {1 2}}]
check "unequal lists fail" [fails {worst_difference {1 2} {1}}]
check "an empty comparison fails" [fails {worst_difference {} {}}]
check "a garbled value fails" [fails {worst_difference {1 x} {1 2}}]
check "a trim beyond 31 fails" [fails {dac_code 0 32}]
check "a trim below -32 fails" [fails {dac_code 1 -33}]
check "a garbled trim fails" [fails {dac_code 0 x}]
check "an unknown range fails" [fails {dac_code 2 0}]
check "a dac code beyond 127 fails" [fails {dac_levels 128 1.2}]
check "a garbled dac code fails" [fails {dac_levels 6.5 1.2}]
check "a divider range without points fails" [fails {fit_divider $points_18 {}}]
check "a divider point without its foot fails" [fails {fit_divider {{63 1.8 1.8e-5 1.2}} $points_25}]
check "a garbled divider point fails" [fails {fit_divider $points_18 {{63 2.5 x 1.2 0.1}}}]
check "a divider point without current fails" [fails {fit_divider $points_18 {{63 2.5 0 1.2 0.1}}}]
check "a divider foot from a single code fails" [fails {fit_divider [lrange $points_18 0 0] [lrange $points_25 0 0]}]
check "a quadratic from two points fails" [fails {fit_quadratic {1 2} {1 2}}]
check "a garbled quadratic point fails" [fails {fit_quadratic {1 2 x} {1 2 3}}]
check "a limit that is never reached fails" [fails {limit_onset [lrange [limit_rows] 0 5] 1.2 2.6 40.0 1.7025 33e3 99e3}]
check "a garbled limit point fails" [fails {limit_onset [lreplace [limit_rows] 3 3 {1.9 x 1e-6}] 1.2 2.6 40.0 1.7025 33e3 99e3}]
check "a limit point without its FB current fails" [fails {limit_onset [lreplace [limit_rows] 3 3 {1.9 0.04}] 1.2 2.6 40.0 1.7025 33e3 99e3}]
check "a limit without gain fails" [fails {limit_onset [limit_rows] 1.2 2.6 0 1.7025 33e3 99e3}]
check "a divider without a tap fails" [fails {limit_onset [limit_rows] 1.2 2.6 40.0 1.7025 99e3 99e3}]
check "a garbled limit constant fails" [fails {limit_onset [limit_rows] 1.2 x 40.0 1.7025 33e3 99e3}]
check "no limit onsets fail" [fails {current_limit {} 1e5}]
check "a garbled limit onset fails" [fails {current_limit {{0.04 x}} 1e5}]
check "a limit onset without its output fails" [fails {current_limit {{0.04}} 1e5}]
check "a limit below the divider's current fails" [fails {current_limit {{1e-5 1.8}} 1e5}]
check "no no-load points fail" [fails {quiescent {} 1e5 1e-6}]
check "a garbled no-load point fails" [fails {quiescent {{x 1.8}} 1e5 1e-6}]
check "a quiescent current below the divider's fails" [fails {quiescent {{10e-6 1.8}} 1e5 1e-6}]
check "a deck without a control section fails" [fails {deck_circuit "title\nvin vin 0 1\n.end" {vdd}}]
check "a deck that ends before its control section fails" [fails {deck_circuit "title\nvin vin 0 1\n.end\n.control\n.endc" {vdd}}]
check "a garbled .param line fails" [fails {deck_circuit "title\n.param vdd = 3.3\n.control\n.endc" {vdd}}]
check "a deck without a circuit fails" [fails {deck_circuit "title\n.param vdd=3.3\n.control\n.endc" {vdd}}]
set closed {}
foreach row [record 1 0.01] {
    lappend closed [lreplace $row 2 2 1]
}
check "a record that never opens the bypass fails" [fails {settling $closed 1e-5}]
check "the same record with its bypass opening is read" [expr {![fails {settling [record 1 0.01] 1e-5}]}]
check "a record that ends unsettled fails" [fails {settling [record 1 0.2] 1e-5}]
set garbled [record 1 0.01]
lset garbled 500 {0.05 x 0}
check "a garbled record row fails" [fails {settling $garbled 1e-5}]
lset garbled 500 {0.05 1.0}
check "a record row without the bypass fails" [fails {settling $garbled 1e-5}]
check "a short record fails" [fails {settling [lrange [record 1 0.01] 0 10] 1e-5}]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
