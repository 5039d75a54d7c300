#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set design eskora_seq
set platform ihp-sg13g2
set corners {slow fast}

# report parsing

proc drc_count {text} {
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*violation type:} $line]} {
            incr count
        } elseif {![regexp {^\s} $line]} {
            error "unexpected line in the DRC report: $line"
        }
    }
    return $count
}

# the router's log checks antennas twice, and the last count is the routed result's
proc antenna_count {text} {
    set counts [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $text]
    if {$counts eq ""} {
        error "no antenna count in the routing log"
    }
    return [lindex $counts end]
}

proc number {text label} {
    set values [regexp -all -inline -line "^$label (\\S+)\$" $text]
    if {[llength $values] != 2} {
        error "expected one '$label' line, found [expr {[llength $values] / 2}]"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || [string match -nocase *inf* $value]
            || [string match -nocase *nan* $value]} {
        error "'$label' is not a number: $value"
    }
    return $value
}

proc count {text label} {
    set value [number $text $label]
    if {![string is integer -strict $value] || $value < 0} {
        error "'$label' is not a count: $value"
    }
    return $value
}

# reports: corner name and text, in pairs
proc worst_slacks {reports} {
    if {[llength $reports] == 0} {
        error "no timing report"
    }
    set setup {}
    set hold {}
    foreach {corner text} $reports {
        if {[catch {
            lappend setup [number $text "worst slack max"]
            lappend hold [number $text "worst slack min"]
        } message]} {
            error "$corner corner: $message"
        }
    }
    return [list [tcl::mathfunc::min {*}$setup] [tcl::mathfunc::min {*}$hold]]
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# flow and timing runs

proc run_flow {work config log} {
    global design platform
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder $platform $design]
    }
    file mkdir $work
    set command [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 finish]
    if {[catch {exec {*}$command >& $log}]} {
        error "the flow failed, see $log"
    }
}

# CTS names its buffers after the clock net CTRL[15]. write_spef escapes the brackets in
# those instance names and read_spef then misses them, so they are renamed before extraction.
set sta_script {
    read_liberty $liberty
    read_db $odb

    foreach inst [[ord::get_db_block] getInsts] {
        set name [$inst getName]
        if {[string match {*\[*} $name] && ![string match {*\\*} $name]} {
            $inst rename [string map {[ _ ] _} $name]
        }
    }

    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules
    write_spef $spef
    read_spef $spef
    read_sdc $sdc
    set_propagated_clock [all_clocks]
    set_cmd_units -time ns

    # drivers left without parasitics, other than outputs on no net (CTS dummy loads)
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    set annotation [sta::redirect_string_end]
    set unannotated 0
    foreach line [split $annotation \n] {
        if {[regexp {^ (\S+)$} $line -> pin]} {
            set net [get_nets -quiet -of_objects [get_pins $pin]]
            if {$net ne "" && $net ne "NULL"} {
                incr unannotated
            }
        }
    }

    set unrouted 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
            continue
        }
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$pins > 1 && [$net getWire] eq "NULL"} {
            incr unrouted
        }
    }

    sta::redirect_file_begin $report
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    puts "unannotated nets $unannotated"
    puts "unrouted nets $unrouted"
    report_checks -path_delay max -format full_clock_expanded -digits 4
    report_checks -path_delay min -format full_clock_expanded -digits 4
    sta::redirect_file_end
}

proc run_sta {corner results work} {
    global root platform sta_script
    set platform_dir [file join $::env(FLOW_HOME) platforms $platform]
    set liberty [dict get {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    } $corner]
    set settings [list \
        liberty [file join $platform_dir lib $liberty] \
        odb [file join $results 6_final.odb] \
        rules [file join $platform_dir rcx_patterns.rules] \
        spef [file join $work $corner.spef] \
        sdc [file join $root flow eskora_seq.sdc] \
        report [file join $work $corner.rpt]]
    set script [file join $work $corner.tcl]
    set file [open $script w]
    puts $file "# generated by flow/run.tcl"
    dict for {name value} $settings {
        puts $file [list set $name $value]
    }
    puts $file $sta_script
    close $file

    file delete [file join $work $corner.rpt]
    set log [file join $work $corner.log]
    if {[catch {exec openroad -threads 1 -no_init -no_splash -exit $script >& $log}]} {
        error "timing at the $corner corner failed, see $log"
    }
    return [read_text [file join $work $corner.rpt]]
}

proc main {} {
    global root design platform corners
    if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not hold OpenROAD-flow-scripts"
    }
    set work [file join $root build flow]
    run_flow $work [file join $root flow config.mk] [file join $work flow.log]

    set results [file join $work results $platform $design base]
    set reports [file join $work reports $platform $design base]
    set logs [file join $work logs $platform $design base]
    set drc [drc_count [read_text [file join $reports 5_route_drc.rpt]]]
    set antennas [antenna_count [read_text [file join $logs 5_2_route.log]]]

    file mkdir [file join $work sta]
    set timing {}
    set unrouted 0
    foreach corner $corners {
        set text [run_sta $corner $results [file join $work sta]]
        if {[set missing [count $text "unannotated nets"]] > 0} {
            error "$corner corner: $missing nets have no parasitics"
        }
        set unrouted [expr {max($unrouted, [count $text "unrouted nets"])}]
        lappend timing $corner $text
    }
    lassign [worst_slacks $timing] setup hold

    puts "violations = [expr {$drc + $antennas + $unrouted}]"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
