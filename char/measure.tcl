namespace eval measure {
    variable start 50e-12
    variable coarsest 40e-12
    variable finest 1e-12
}

proc measure::number {value} {
    format %.6g $value
}

# full 0 to 100% time of a straight ramp whose 20 to 80% time is the table's slew
proc measure::ramp {slew} {
    expr {$slew / 0.6}
}

# control lines for one input edge at one grid point
proc measure::edge {point edge input slew load tstop step vdd outputs toggles} {
    variable start
    set from [expr {$edge eq "rise" ? 0 : $vdd}]
    set to [expr {$edge eq "rise" ? $vdd : 0}]
    set end [expr {$start + [ramp $slew]}]
    set half [expr {$vdd / 2.0}]
    set last [number [expr {$tstop - 1e-12}]]

    set lines [list "alter @vin\[pwl\] = \[ 0 $from [number $start] $from [number $end] $to \]"]
    foreach output $outputs {
        lappend lines "alter cload_$output [number $load]"
    }
    lappend lines "tran [number $step] [number $tstop]"

    set keys {}
    lappend lines "meas tran m_in50 when v($input)=$half $edge=1" \
        "meas tran m_inend find v($input) at=$last"
    lappend keys in50 m_in50 inend m_inend
    dict for {output direction} $toggles {
        set name [string tolower $output]
        foreach {key share} {50 0.5 20 0.2 80 0.8} {
            lappend lines "meas tran m_${name}$key when v($output)=[number [expr {$share * $vdd}]] $direction=last"
            lappend keys $output.$key m_${name}$key
        }
        lappend lines "meas tran m_${name}end find v($output) at=$last"
        lappend keys $output.end m_${name}end
    }
    # meas integ read 0.15% low at a 15 ps step, which is 0.08 fJ of internal energy under a
    # 39 fF load, so the charges come from the trapezoid of every time point
    foreach {key source} {qvdd vsupply qin vin} {
        lappend lines "let q_$key = integ(i($source))" "meas tran m_${key}start find q_$key at=[number $start]" \
            "let m_$key = q_$key\[length(q_$key) - 1\] - m_${key}start"
        lappend keys $key m_$key
    }
    foreach {key vector} $keys {
        lappend lines "echo \"result $point $edge $key \$&$vector\""
    }
    return $lines
}

# an ngspice line that voids the run: an error, a failed measure or an aborted simulation
proc measure::failure {line} {
    regexp -nocase {^error\M|failed!$|simulation\(s\) aborted|^fatal} $line
}

# one ngspice deck: an input under one side state, edges at every listed point
proc measure::deck {job} {
    dict with job {}
    set vdd [dict get $corner vdd]
    set outputs [dict keys $functions]
    set lines [list "* $cell, $input under [join [lmap {net bit} $side {string cat $net = $bit}]] at [dict get $corner name], written by char/characterise.tcl"]
    lappend lines ".lib $models [dict get $corner model]" ".include $netlist" ".temp [dict get $corner temp]" ""
    lappend lines "vsupply VDD 0 $vdd" "vground VSS 0 0" "vin $input 0 pwl(0 0 1 0)"
    dict for {net bit} $side {
        lappend lines "v[string tolower $net] $net 0 [expr {$bit ? $vdd : 0}]"
    }
    lappend lines "xdut [join $ports] $cell"
    foreach output $outputs {
        lappend lines "cload_$output $output 0 1f"
    }

    lappend lines "" .control
    set index 0
    foreach point $points {
        lassign $point slew load tstop(rise) tstop(fall) step
        foreach edge $edges {
            set toggles [arcs::edges $input $edge $side $functions]
            lappend lines {*}[edge $index $edge $input $slew $load $tstop($edge) $step $vdd $outputs $toggles]
        }
        incr index
    }
    lappend lines quit .endc .end
    join $lines \n
}

# result lines of one run: dict point edge key value
proc measure::results {text points {edges {rise fall}}} {
    set results {}
    set errors {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[failure $line]} {
            lappend errors $line
            continue
        }
        if {![string match result* $line]} continue
        if {![regexp {^result (\d+) (rise|fall) (\S+) (\S+)$} $line -> point edge key value]
                || ![string is double -strict $value]} {
            set reason [expr {[llength $errors] ? " after '[lindex $errors end]'" : ""}]
            error "garbled result line '$line'$reason"
        }
        if {$point >= $points} {
            error "result for point $point, past the last point [expr {$points - 1}]"
        }
        if {[dict exists $results $point $edge $key]} {
            error "second result $key for point $point $edge"
        }
        dict set results $point $edge $key $value
    }
    if {[llength $errors]} {
        error "ngspice: [lindex $errors 0]"
    }
    for {set point 0} {$point < $points} {incr point} {
        foreach edge $edges {
            if {![dict exists $results $point $edge]} {
                error "no results for point $point $edge"
            }
        }
    }
    return $results
}

# delays, slews and energy of one input edge; a number the edge needs but lacks is an error
proc measure::edge_figures {record edge toggles vdd load} {
    variable start
    set need [list in50 inend qvdd qin]
    dict for {output direction} $toggles {
        lappend need $output.50 $output.20 $output.80 $output.end
    }
    foreach key $need {
        if {![dict exists $record $key]} {
            lassign [split $key .] net level
            if {$level eq ""} {
                set what "no $key"
            } elseif {$level eq "end"} {
                set what "no final value of $net"
            } else {
                set what "$net never crosses $level%"
            }
            error "$edge: $what"
        }
    }

    set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
    set inend [dict get $record inend]
    if {abs($inend - $rail) > 1e-3} {
        error "$edge: input ramp ends at $inend V, not at the $rail V rail"
    }

    set figures {}
    set charged 0.0
    dict for {output direction} $toggles {
        set target [expr {$direction eq "rise" ? $vdd : 0.0}]
        set level [dict get $record $output.end]
        if {abs($level - $target) > 0.02 * $vdd} {
            error "$edge: $output ends at $level V, short of the $target V rail"
        }
        set t20 [dict get $record $output.20]
        set t50 [dict get $record $output.50]
        set t80 [dict get $record $output.80]
        set first [expr {$direction eq "rise" ? $t20 : $t80}]
        set last [expr {$direction eq "rise" ? $t80 : $t20}]
        if {!($first <= $t50 && $t50 <= $last)} {
            error "$edge: $output crosses 20, 50 and 80% out of order"
        }
        dict set figures $output [dict create direction $direction \
            delay [expr {$t50 - [dict get $record in50]}] slew [expr {$last - $first}]]
        if {$direction eq "rise"} {
            set charged [expr {$charged + $load * $vdd * $vdd}]
        }
    }
    return [dict create outputs $figures \
        supply [expr {-$vdd * [dict get $record qvdd]}] \
        charged $charged \
        pin [expr {abs([dict get $record qin]) / $vdd}]]
}

# the state of greatest delay; the first of equal ones
proc measure::slowest {candidates} {
    if {![llength $candidates]} {
        error "no side state to choose from"
    }
    set best {}
    foreach {state delay} $candidates {
        if {![string is double -strict $delay]} {
            error "delay '$delay' of state $state is not a number"
        }
        if {$best eq "" || $delay > $worst} {
            set best $state
            set worst $delay
        }
    }
    return $best
}

# side states to sweep for one table. At each of the table's corners that is the slowest, and
# any state within 2% or 0.5 ps of it in delay whose output slew differs from the slowest's by more
# than 2% and 0.5 ps, because a near tie leaves open which state signoff takes while the slews
# still differ. A candidate is a state and its delay, or its delay and slew; with no slew, every
# near tie is swept.
proc measure::chosen {corners} {
    set picked {}
    foreach candidates $corners {
        set delays {}
        foreach {state figures} $candidates {
            lappend delays $state [lindex $figures 0]
        }
        set best [slowest $delays]
        lassign [dict get $candidates $best] worst best_slew
        foreach {state figures} $candidates {
            lassign $figures delay slew
            if {$state in $picked} continue
            if {$state eq $best} {
                lappend picked $state
                continue
            }
            if {$worst - $delay > max(0.02 * abs($worst), 0.5e-12)} continue
            if {$slew ne "" && $best_slew ne "" && abs($slew - $best_slew) <= max(0.02 * abs($best_slew), 0.5e-12)} continue
            lappend picked $state
        }
    }
    return $picked
}

# print step, which also bounds ngspice's internal step: a tenth of the fastest output slew,
# because a fixed 20 ps read a 19 ps slew as 24 ps, from 1 to 40 ps
proc measure::step {slew} {
    variable coarsest
    variable finest
    expr {min($coarsest, max($finest, $slew / 10.0))}
}

# intervals of a table row where a straight line between the points misses the quadratic
# through their neighbours, at the interval's middle, by more than 2.5% and 1 ps
proc measure::bent {index values} {
    set intervals {}
    set last [expr {[llength $index] - 1}]
    for {set interval 0} {$interval < $last} {incr interval} {
        set x0 [lindex $index $interval]
        set x1 [lindex $index [expr {$interval + 1}]]
        set y0 [lindex $values $interval]
        set y1 [lindex $values [expr {$interval + 1}]]
        set middle [expr {($x0 + $x1) / 2.0}]
        set straight [expr {($y0 + $y1) / 2.0}]
        set miss 0.0
        foreach first [list [expr {$interval - 1}] $interval] {
            if {$first < 0 || $first + 2 > $last} continue
            set curve [quadratic [lrange $index $first [expr {$first + 2}]] [lrange $values $first [expr {$first + 2}]] $middle]
            set miss [expr {max($miss, abs($curve - $straight))}]
        }
        if {$miss > max(0.025 * abs($straight), 1e-12)} {
            lappend intervals $interval
        }
    }
    return $intervals
}

# value at x of the parabola through three points
proc measure::quadratic {xs ys x} {
    lassign $xs x0 x1 x2
    lassign $ys y0 y1 y2
    expr {$y0 * ($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2))
        + $y1 * ($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2))
        + $y2 * ($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}
}

# bilinear value inside the box of four corner values, in slew and load
proc measure::bilinear {slew load slews loads values} {
    lassign $slews s0 s1
    lassign $loads l0 l1
    lassign $values v00 v01 v10 v11
    set x [expr {($slew - $s0) / ($s1 - $s0)}]
    set y [expr {($load - $l0) / ($l1 - $l0)}]
    expr {(1 - $x) * (1 - $y) * $v00 + (1 - $x) * $y * $v01 + $x * (1 - $y) * $v10 + $x * $y * $v11}
}

# one ngspice deck: static supply power in every input state
proc measure::leakage_deck {job} {
    dict with job {}
    set vdd [dict get $corner vdd]
    set lines [list "* $cell leakage at [dict get $corner name], written by char/characterise.tcl"]
    lappend lines ".lib $models [dict get $corner model]" ".include $netlist" ".temp [dict get $corner temp]" ""
    lappend lines "vsupply VDD 0 $vdd" "vground VSS 0 0"
    foreach net $inputs {
        lappend lines "v[string tolower $net] $net 0 0"
    }
    lappend lines "xdut [join $ports] $cell" "" .control
    set index 0
    foreach state [arcs::states $inputs] {
        dict for {net bit} $state {
            lappend lines "alter @v[string tolower $net]\[dc\] = [expr {$bit ? $vdd : 0}]"
        }
        lappend lines op "let m_leak = -$vdd * i(vsupply)" "echo \"leakage $index \$&m_leak\""
        incr index
    }
    lappend lines quit .endc .end
    join $lines \n
}

# leakage lines of one run: a list of watts in state order
proc measure::leakages {text states} {
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[failure $line]} {
            error "ngspice: $line"
        }
        if {![string match leakage* $line]} continue
        if {![regexp {^leakage (\d+) (\S+)$} $line -> state value] || ![string is double -strict $value]} {
            error "garbled leakage line '$line'"
        }
        if {$state != [llength $values]} {
            error "leakage of state $state out of order"
        }
        if {$value <= 0} {
            error "leakage of state $state is $value W, not a positive power"
        }
        lappend values $value
    }
    if {[llength $values] != $states} {
        error "[llength $values] leakage states, expected $states"
    }
    return $values
}
