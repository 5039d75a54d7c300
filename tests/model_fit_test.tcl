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
