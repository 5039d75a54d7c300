#!/usr/bin/env tclsh

source [file join [file dirname [info script]] run.tcl]

# report snippets

set drc_two {violation type: Short
	srcs: net12 net14
	bbox = ( 41.28, 55.44 ) - ( 41.48, 55.86 ) on Layer Metal2
violation type: Metal Spacing
	srcs: net7 PIN/VDD
	bbox = ( 60.0, 30.24 ) - ( 60.2, 30.4 ) on Layer Metal1
}

set drc_garbled {violation type: Short
	srcs: net12 net14
Segmentation fault
}

set route_log {[INFO DRT-0199]   Number of violations = 0.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
}

set route_log_cut {[INFO DRT-0199]   Number of violations = 0.
[INFO GRT-0012] Found 0 antenna violations.
}

proc timing {setup hold} {
    return "worst slack max $setup\nworst slack min $hold\nunannotated nets 0\nunrouted nets 0\n"
}

set no_hold "worst slack max 12.5\nunrouted nets 0\n"
set unconstrained "worst slack max INF\nworst slack min INF\n"
set twice "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.5\n"

# expression and expected value, or "fails"
set cases [list \
    "drc_count {}" 0 \
    {drc_count $drc_two} 2 \
    {drc_count $drc_garbled} fails \
    {antenna_count $route_log} 1 \
    {antenna_count $route_log_cut} fails \
    {count [timing 1 2] "unrouted nets"} 0 \
    {count "unrouted nets -1\n" "unrouted nets"} fails \
    {worst_slacks [list slow [timing 898.9963 0.3728] fast [timing 899.5238 0.0988]]} {898.9963 0.0988} \
    {worst_slacks [list slow [timing -0.25 0.03] fast [timing 3.5 0.6]]} {-0.25 0.03} \
    {worst_slacks [list slow [timing 4.0 0.8] fast [timing 2.5 -0.02]]} {2.5 -0.02} \
    {worst_slacks [list slow [timing 4.0 0.8] fast $no_hold]} fails \
    {worst_slacks [list slow $unconstrained fast [timing 1 1]]} fails \
    {worst_slacks [list slow $twice fast [timing 1 1]]} fails \
    {worst_slacks [list slow "" fast [timing 1 1]]} fails \
    {worst_slacks {}} fails \
    {read_text [file join [file dirname [info script]] missing.rpt]} fails \
]

set passed 0
set failed 0
foreach {expression expected} $cases {
    set error [catch {uplevel #0 $expression} result]
    if {$expected eq "fails"} {
        set ok $error
        set seen [expr {$error ? "error: $result" : $result}]
    } else {
        set ok [expr {!$error && $result eq $expected}]
        set seen $result
    }
    if {$ok} {
        incr passed
        puts "pass: $expression: $seen"
    } else {
        incr failed
        puts "fail: $expression: $seen, expected $expected"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
