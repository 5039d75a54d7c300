# Fitting and comparison for the model bench. Every proc raises an error on input that it can't use.

# values printed by ngspice as "name = number", the last one of each name
proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc figure {found name} {
    if {![dict exists $found $name]} {
        error "no value of $name was printed"
    }
    return [dict get $found $name]
}

# columns of an ngspice wrdata file: x y pairs, one row a line
proc columns {text} {
    set rows {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2} {
            error "wrdata line with fewer than two columns: '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "wrdata line with a value that is no number: '$line'"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "wrdata gave fewer than two rows"
    }
    return $rows
}

# y at x by linear interpolation in a monotonic table of {x y} rows
proc interpolate {rows x} {
    for {set index 0} {$index < [llength $rows] - 1} {incr index} {
        lassign [lindex $rows $index] x0 y0
        lassign [lindex $rows [expr {$index + 1}]] x1 y1
        if {($x - $x0) * ($x - $x1) <= 0 && $x0 != $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "$x lies outside the table"
}

# least squares line y = a + b x, returns {a b}
proc fit_line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a line needs two or more points, given [llength $xs] x and [llength $ys] y"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "the points of a line have a single x"
    }
    set b [expr {($n * $sxy - $sx * $sy) / $denominator}]
    set a [expr {($sy - $b * $sx) / $n}]
    return [list $a $b]
}

# least squares in three basis functions: rows of {b0 b1 b2 y}, returns {c0 c1 c2}
proc fit_three {rows} {
    if {[llength $rows] < 3} {
        error "a three-term fit needs three or more points, given [llength $rows]"
    }
    set m [lrepeat 3 [lrepeat 3 0.0]]
    set v [lrepeat 3 0.0]
    foreach row $rows {
        lassign $row b0 b1 b2 y
        set basis [list $b0 $b1 $b2]
        for {set i 0} {$i < 3} {incr i} {
            lset v $i [expr {[lindex $v $i] + [lindex $basis $i] * $y}]
            for {set j 0} {$j < 3} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }
    return [solve3 $m $v]
}

# least squares y = c0 + c1 sqrt(x) + c2 x, returns {c0 c1 c2}
proc fit_root {xs ys} {
    if {[llength $xs] < 3 || [llength $xs] != [llength $ys]} {
        error "the root fit needs three or more points, given [llength $xs] x and [llength $ys] y"
    }
    set rows {}
    foreach x $xs y $ys {
        if {$x < 0} {
            error "the root fit was given a negative x ($x)"
        }
        lappend rows [list 1.0 [expr {sqrt($x)}] $x $y]
    }
    return [fit_three $rows]
}

# least squares y = c0 + c1 x + c2 x^2, returns {c0 c1 c2}
proc fit_quadratic {xs ys} {
    if {[llength $xs] < 3 || [llength $xs] != [llength $ys]} {
        error "the quadratic fit needs three or more points, given [llength $xs] x and [llength $ys] y"
    }
    set rows {}
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "a point of the quadratic fit is no number: '$x' '$y'"
        }
        lappend rows [list 1.0 $x [expr {$x * $x}] $y]
    }
    return [fit_three $rows]
}

# Gaussian elimination with partial pivoting on a 3 by 3 system
proc solve3 {m v} {
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $m $row $column]) > abs([lindex $m $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $m $pivot $column]) < 1e-300} {
            error "the three-term fit is singular"
        }
        set swap [lindex $m $column]; lset m $column [lindex $m $pivot]; lset m $pivot $swap
        set swap [lindex $v $column]; lset v $column [lindex $v $pivot]; lset v $pivot $swap
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $m $row $column] / [lindex $m $column $column]}]
            for {set k $column} {$k < 3} {incr k} {
                lset m $row $k [expr {[lindex $m $row $k] - $factor * [lindex $m $column $k]}]
            }
            lset v $row [expr {[lindex $v $row] - $factor * [lindex $v $column]}]
        }
    }
    set x [lrepeat 3 0.0]
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum [lindex $v $row]
        for {set k [expr {$row + 1}]} {$k < 3} {incr k} {
            set sum [expr {$sum - [lindex $m $row $k] * [lindex $x $k]}]
        }
        lset x $row [expr {$sum / [lindex $m $row $row]}]
    }
    return $x
}

# the largest difference between two equal-length lists, with its index
proc worst_difference {model transistor} {
    if {[llength $model] == 0 || [llength $model] != [llength $transistor]} {
        error "compared [llength $model] model values with [llength $transistor] transistor values"
    }
    set worst -1.0
    set where -1
    set index 0
    foreach a $model b $transistor {
        incr index
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "a compared value is no number: '$a' against '$b'"
        }
        if {abs($a - $b) > $worst} {
            set worst [expr {abs($a - $b)}]
            set where [expr {$index - 1}]
        }
    }
    return [list $worst $where]
}

# Settling in a start-up record of {time vout bypass} rows, from the first sample with the bypass
# open after it was closed. The final value is the mean of the record's last tenth, all of which
# must lie within band of it. Returns {step settle}: the largest distance from the final value once
# the bypass is open, and the time from the opening to the last sample farther than band from it.
proc settling {rows band} {
    if {[llength $rows] < 20} {
        error "a start-up record needs 20 or more samples, given [llength $rows]"
    }
    set opened -1
    set closed 0
    set previous {}
    set index 0
    foreach row $rows {
        if {[llength $row] != 3} {
            error "a record row needs time, vout and bypass: '$row'"
        }
        lassign $row time vout bypass
        foreach value $row {
            if {![string is double -strict $value]} {
                error "a record value is no number: '$row'"
            }
        }
        if {$previous ne "" && $time <= $previous} {
            error "the record's time does not rise at '$row'"
        }
        set previous $time
        if {$bypass == 1} {
            set closed 1
        } elseif {$closed && $opened < 0} {
            set opened $index
        }
        incr index
    }
    if {$opened < 0} {
        error "the record has no bypass that closes and then opens"
    }
    set count [llength $rows]
    set tail [lrange $rows [expr {$count - $count / 10}] end]
    set sum 0.0
    foreach row $tail {
        set sum [expr {$sum + [lindex $row 1]}]
    }
    set final [expr {$sum / [llength $tail]}]
    foreach row $tail {
        if {abs([lindex $row 1] - $final) > $band} {
            error "the record ends before it settles within $band of $final"
        }
    }
    set start [lindex $rows $opened 0]
    set step 0.0
    set last $start
    foreach row [lrange $rows $opened end] {
        lassign $row time vout
        set distance [expr {abs($vout - $final)}]
        if {$distance > $step} {
            set step $distance
        }
        if {$distance > $band} {
            set last $time
        }
    }
    return [list $step [expr {$last - $start}]]
}

# dac code of a trim from -32 to 31, as the sequencer maps it: 63 - 2 trim on the 1.8 V range
# (range 0), 63 - trim on the 2.5 V range (range 1)
proc dac_code {range trim} {
    if {![string is integer -strict $trim] || $trim < -32 || $trim > 31} {
        error "a trim is an integer from -32 to 31, given '$trim'"
    }
    switch -- $range {
        0 {return [expr {63 - 2 * $trim}]}
        1 {return [expr {63 - $trim}]}
        default {error "the range is 0 or 1, given '$range'"}
    }
}

# levels of the seven dac bits, lsb first: high for a 1, 0 for a 0
proc dac_levels {code high} {
    if {![string is integer -strict $code] || $code < 0 || $code > 127} {
        error "a dac code is an integer from 0 to 127, given '$code'"
    }
    if {![string is double -strict $high]} {
        error "the high level is no number: '$high'"
    }
    set levels {}
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend levels [expr {($code >> $bit) & 1 ? $high : 0}]
    }
    return $levels
}

# Divider resistances from block simulations at a few dac codes on each range. A point is
# {code vout current fb foot}, with the current drawn from VOUT and the voltages at FB and at the
# foot of the string. The resistance above each tap and the string's are the means over the points,
# and the foot's is fitted as a line in the code. Returns {above_18 above_25 string fixed lsb}.
proc fit_divider {points_18 points_25} {
    set codes {}
    set feet {}
    set strings {}
    set above {}
    foreach name {1.8 2.5} points [list $points_18 $points_25] {
        if {[llength $points] == 0} {
            error "no divider points on the $name V range"
        }
        set sum 0.0
        foreach point $points {
            if {[llength $point] != 5} {
                error "a divider point needs code, vout, current, fb and foot: '$point'"
            }
            foreach value $point {
                if {![string is double -strict $value]} {
                    error "a divider value is no number: '$point'"
                }
            }
            lassign $point code vout current fb foot
            if {$current <= 0} {
                error "a divider point draws no current from VOUT: '$point'"
            }
            set sum [expr {$sum + ($vout - $fb) / $current}]
            lappend strings [expr {($vout - $foot) / $current}]
            lappend codes $code
            lappend feet [expr {$foot / $current}]
        }
        lappend above [expr {$sum / [llength $points]}]
    }
    set sum 0.0
    foreach value $strings {
        set sum [expr {$sum + $value}]
    }
    lassign [fit_line $codes $feet] fixed lsb
    return [list {*}$above [expr {$sum / [llength $strings]}] $fixed $lsb]
}

# Pass current at the onset of the current limit, from a sweep of the pass gate with the output held
# at vout, 5% low, and FB held by a source. Rows are {gate ipass ifb}, ifb being the limit's current
# into FB. The onset is where ifb first reaches the current that lifts FB from the divider's own level
# at that output, through the divider's Thevenin resistance, to where the error amplifier holds it at
# that gate.
proc limit_onset {rows reff gate_0 gain vout r_above r_divider} {
    foreach value [list $reff $gate_0 $gain $vout $r_above $r_divider] {
        if {![string is double -strict $value]} {
            error "a limit constant is no number: '$value'"
        }
    }
    if {$gain <= 0 || $r_above <= 0 || $r_divider <= $r_above} {
        error "the limit needs a positive gain and a divider tap, given $gain, $r_above and $r_divider"
    }
    set tap [expr {$vout * (1.0 - $r_above / $r_divider)}]
    set r_thevenin [expr {$r_above * ($r_divider - $r_above) / $r_divider}]
    if {[llength $rows] < 2} {
        error "the limit sweep needs two or more points, given [llength $rows]"
    }
    set previous {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "a limit point needs gate, pass current and FB current: '$row'"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "a limit value is no number: '$row'"
            }
        }
        lassign $row gate ipass ifb
        set excess [expr {$ifb - ($reff + ($gate - $gate_0) / $gain - $tap) / $r_thevenin}]
        if {$previous ne "" && [lindex $previous 1] < 0 && $excess >= 0} {
            lassign $previous ipass0 excess0
            return [expr {$ipass0 + ($ipass - $ipass0) * (0 - $excess0) / ($excess - $excess0)}]
        }
        set previous [list $ipass $excess]
    }
    error "the limit's current into FB never reaches what holds the loop in the sweep"
}

# The current limit of the load: the lowest onset over the ranges, each a {ipass vout} pair less
# the divider's current at that output.
proc current_limit {onsets r_divider} {
    if {![string is double -strict $r_divider] || $r_divider <= 0} {
        error "the divider resistance must be a positive number, given '$r_divider'"
    }
    if {[llength $onsets] == 0} {
        error "no limit onsets"
    }
    set lowest {}
    foreach onset $onsets {
        if {[llength $onset] != 2} {
            error "a limit onset needs pass current and output: '$onset'"
        }
        lassign $onset ipass vout
        if {![string is double -strict $ipass] || ![string is double -strict $vout]} {
            error "a limit onset is no number: '$onset'"
        }
        set load [expr {$ipass - $vout / $r_divider}]
        if {$lowest eq "" || $load < $lowest} {
            set lowest $load
        }
    }
    if {$lowest <= 0} {
        error "the current limit comes out at $lowest A"
    }
    return $lowest
}

# Quiescent current of the blocks, without the pass current that feeds the divider and ilim's sense
# level shift: the mean over the ranges' no-load points, each {input current, vout}.
proc quiescent {points r_divider i_shift} {
    foreach value [list $r_divider $i_shift] {
        if {![string is double -strict $value]} {
            error "a quiescent constant is no number: '$value'"
        }
    }
    if {$r_divider <= 0} {
        error "the divider resistance must be positive, given $r_divider"
    }
    if {[llength $points] == 0} {
        error "no no-load points"
    }
    set sum 0.0
    foreach point $points {
        if {[llength $point] != 2} {
            error "a no-load point needs input current and output: '$point'"
        }
        lassign $point current vout
        if {![string is double -strict $current] || ![string is double -strict $vout]} {
            error "a no-load point is no number: '$point'"
        }
        set sum [expr {$sum + $current - $vout / $r_divider - $i_shift}]
    }
    set mean [expr {$sum / [llength $points]}]
    if {$mean <= 0} {
        error "the blocks' quiescent current comes out at $mean A"
    }
    return $mean
}

# The circuit of a bench deck, for a deck of the model bench: the lines between the title and the
# control section, without the model libraries and cell files, which the bench's header and netlist
# give, and without the parameters in names, which the corner sets.
proc deck_circuit {text names} {
    set lines [lrange [split $text \n] 1 end]
    set names [string tolower $names]
    set circuit {}
    set ended 0
    foreach line $lines {
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$first eq ".control"} {
            set ended 1
            break
        }
        if {$first eq ".end" || $first eq ".endc"} {
            error "the deck ends before its control section"
        }
        if {$first eq ".include" || $first eq ".lib"} {
            continue
        }
        if {$first eq ".param"} {
            set kept {}
            foreach assignment [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $assignment -> name value]} {
                    error "a .param line that is not name=value pairs: '$line'"
                }
                if {[string tolower $name] ni $names} {
                    lappend kept $assignment
                }
            }
            if {[llength $kept] > 0} {
                lappend circuit ".param [join $kept]"
            }
            continue
        }
        lappend circuit $line
    }
    if {!$ended} {
        error "the deck has no control section"
    }
    set circuit [string trim [join $circuit \n]]
    if {$circuit eq ""} {
        error "the deck has no circuit before its control section"
    }
    return $circuit
}
