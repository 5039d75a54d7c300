#!/usr/bin/env tclsh
# Next code of the trim search, from the codes measured so far. Writes an ngspice script that sets
# trim_done to 0 and trim_code to the code to measure next, or trim_done to 1 and trim_code to the
# best measured code once the search ends; on an error it writes nothing.
# usage: trim_next.tcl POINTS_FILE STEP_PCT OUT_FILE
# POINTS_FILE holds one "code error_pct" line a measured code; STEP_PCT is the expected output step
# of one code, used only for a guess from one side.

namespace eval trim {
    variable lowest -32
    variable highest 31
    variable most 6
}

# points: list of {code error}; a positive code raises the output, so the error rises with the code
proc trim::next {points step} {
    variable lowest
    variable highest
    variable most
    if {![string is double -strict $step] || $step <= 0} {
        error "the expected step '$step' is not a positive number"
    }
    if {[llength $points] == 0} {
        error "no measured code"
    }
    set seen {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "'$point' is not a code and an error"
        }
        lassign $point code value
        if {![string is integer -strict $code] || $code < $lowest || $code > $highest} {
            error "'$code' is not a code from $lowest to $highest"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "'$value' is not a measured error"
        }
        if {[dict exists $seen $code]} {
            error "code $code was measured twice"
        }
        dict set seen $code $value
    }

    # bracket of the zero crossing, and the best code so far
    set low [expr {$lowest - 1}]
    set high [expr {$highest + 1}]
    set best {}
    dict for {code value} $seen {
        if {$value <= 0 && $code > $low} {
            set low $code
        }
        if {$value > 0 && $code < $high} {
            set high $code
        }
        if {$best eq "" || abs($value) < abs([dict get $seen $best])
                || (abs($value) == abs([dict get $seen $best]) && $code < $best)} {
            set best $code
        }
    }
    if {$high - $low <= 1 || [dict size $seen] >= $most} {
        return [list best $best]
    }

    # interpolate within the bracket, or step from its one known side
    if {[dict exists $seen $low] && [dict exists $seen $high]} {
        set below [dict get $seen $low]
        set above [dict get $seen $high]
        set guess [expr {$low - $below * ($high - $low) / ($above - $below)}]
    } elseif {[dict exists $seen $low]} {
        set guess [expr {$low - [dict get $seen $low] / $step}]
    } else {
        set guess [expr {$high - [dict get $seen $high] / $step}]
    }
    set code [expr {round($guess)}]
    set code [expr {max($low + 1, min($high - 1, $code))}]
    return [list next $code]
}

proc trim::read_points {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set points {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        lappend points [regexp -all -inline {\S+} $line]
    }
    return $points
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "trim_next: usage: trim_next.tcl POINTS_FILE STEP_PCT OUT_FILE"
        exit 1
    }
    lassign $argv path step out
    file delete $out
    if {[catch {trim::next [trim::read_points $path] $step} result]} {
        puts stderr "trim_next: $result"
        exit 1
    }
    lassign $result what code
    set file [open $out w]
    puts $file "*ng_script\nset trim_done = [expr {$what eq "best"}]\nset trim_code = $code"
    close $file
}
