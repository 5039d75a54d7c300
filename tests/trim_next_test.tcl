#!/usr/bin/env tclsh
# Known answers for the trim search's choice of codes, and inputs that must fail.

source [file join [file dirname [info script]] .. benches trim_next.tcl]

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

proc fails {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}

# the search run to its end on a part whose error is offset + slope x code
proc search {offset slope step} {
    set points [list [list 0 $offset]]
    while 1 {
        lassign [trim::next $points $step] what code
        if {$what eq "best"} {
            return [list $code [llength $points]]
        }
        lappend points [list $code [expr {$offset + $slope * $code}]]
    }
}

# linear parts, the lower or the upper neighbour nearer zero
check "lower neighbour nearer" [expr {[lindex [search -1.234 0.1 0.11] 0] == 12}]
check "upper neighbour nearer" [expr {[lindex [search -1.276 0.1 0.11] 0] == 13}]
check "a positive error gives a negative code" [expr {[lindex [search 0.85 0.1 0.11] 0] == -8}]
check "a steeper part than expected" [expr {[lindex [search -2.0 0.14 0.1] 0] == 14}]
check "a flatter part than expected" [expr {[lindex [search 2.0 0.08 0.12] 0] == -25}]
check "past the highest code ends on 31" [expr {[lindex [search -5 0.1 0.11] 0] == 31}]
check "past the lowest code ends on -32" [expr {[lindex [search 5 0.1 0.11] 0] == -32}]
check "an untrimmed part needs one more code" [expr {[search 0.01 0.1 0.11] eq {0 2}}]

# every offset within the range, at most six codes and never a worse one than a neighbour
set worst 0
set longest 0
for {set hundredths -300} {$hundredths <= 300} {incr hundredths 7} {
    set offset [expr {$hundredths / 100.0 + 0.003}]
    lassign [search $offset 0.11 0.105] code count
    set residual [expr {abs($offset + 0.11 * $code)}]
    set worst [expr {max($worst, $residual)}]
    set longest [expr {max($longest, $count)}]
}
check "every offset within half a step" [expr {$worst <= 0.055 + 1e-9}]
check "every search within six codes" [expr {$longest <= 6}]

# the best of two unequal neighbours, in both orders
check "best code, nearer one listed first" \
    [expr {[trim::next {{0 0.4} {3 -0.02} {4 0.09}} 0.1] eq {best 3}}]
check "best code, nearer one listed last" \
    [expr {[trim::next {{0 0.4} {4 0.09} {3 -0.02}} 0.1] eq {best 3}}]
check "best code above the crossing" \
    [expr {[trim::next {{0 -0.4} {4 0.01} {3 -0.1}} 0.1] eq {best 4}}]

# a bracket is not yet closed: the next code lies inside it
check "interpolated inside the bracket" \
    [expr {[trim::next {{0 -0.3} {5 0.2}} 0.1] eq {next 3}}]
check "guess clamped inside the bracket" \
    [expr {[trim::next {{0 -0.01} {2 5}} 0.1] eq {next 1}}]
check "neighbours across zero end the search" \
    [expr {[trim::next {{0 -0.3} {1 0.2}} 0.1] eq {best 1}}]
check "six codes end the search" \
    [expr {[lindex [trim::next {{0 -1} {1 -0.9} {2 -0.8} {3 -0.7} {4 -0.6} {5 -0.5}} 0.1] 0] eq "best"}]

# missing and garbled inputs
check "no point fails" [fails {trim::next {} 0.1}]
check "a garbled error fails" [fails {trim::next {{0 0.1} {1 x}} 0.1}]
check "a nan error fails" [fails {trim::next {{0 nan}} 0.1}]
check "a code out of range fails" [fails {trim::next {{0 0.1} {32 0.2}} 0.1}]
check "a fractional code fails" [fails {trim::next {{0.5 0.1}} 0.1}]
check "a code measured twice fails" [fails {trim::next {{0 0.1} {0 0.2}} 0.1}]
check "a point without its error fails" [fails {trim::next {{0}} 0.1}]
check "a zero step fails" [fails {trim::next {{0 0.1}} 0}]
check "a negative step fails" [fails {trim::next {{0 0.1}} -0.1}]

# the command writes its script, and nothing on an error
set folder [file join [file dirname [info script]] .. build trim_next]
file mkdir $folder
set points [file join $folder points.txt]
set out [file join $folder next.ngs]
set file [open $points w]
puts $file "0 0.0683\n-1 -0.0474"
close $file
set command [file join [file dirname [info script]] .. benches trim_next.tcl]
exec tclsh $command $points 0.11 $out
set file [open $out]
set text [read $file]
close $file
check "the script ends the search on code -1" \
    [expr {$text eq "*ng_script\nset trim_done = 1\nset trim_code = -1\n"}]
set file [open $points w]
puts $file "0 0.0683\n-1"
close $file
check "a garbled file fails the command" [fails {exec tclsh $command $points 0.11 $out}]
check "and leaves no script" [expr {![file exists $out]}]
check "a missing file fails the command" [fails {exec tclsh $command [file join $folder none.txt] 0.11 $out}]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
