namespace eval statistics {
    variable resamples 1000
    variable seed 1
    variable state 1
}

# Tcl reads nan and inf as doubles, and both would pass through the sums unnoticed
proc statistics::number {value} {
    if {![string is double -strict $value]
            || [catch {expr {abs($value) <= 1.7976931348623157e308}} finite] || !$finite} {
        ::error "statistics: not a finite number: \"$value\""
    }
    return $value
}

proc statistics::numbers {values {least 1}} {
    if {[llength $values] < $least} {
        ::error "statistics: [llength $values] values where at least $least are needed"
    }
    foreach value $values { number $value }
    return $values
}

proc statistics::mean {values} {
    set sum 0.0
    foreach value [numbers $values] { set sum [expr {$sum + $value}] }
    expr {$sum / [llength $values]}
}

proc statistics::median {values} {
    set sorted [lsort -real [numbers $values]]
    set n [llength $sorted]
    set middle [expr {$n / 2}]
    if {$n % 2} {
        return [expr {double([lindex $sorted $middle])}]
    }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

proc statistics::deviation {values} {
    set average [mean [numbers $values 2]]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $average) ** 2}] }
    expr {sqrt($sum / ([llength $values] - 1))}
}

proc statistics::error {values} {
    expr {[deviation $values] / sqrt([llength $values])}
}

proc statistics::figures {values} {
    set kept [lsearch -all -inline -exact -not $values {}]
    if {[llength $kept] < 1} {
        ::error "statistics: no figures among [llength $values] entries"
    }
    dict create count [llength $kept] mean [mean $kept] median [median $kept] \
        missing [expr {[llength $values] - [llength $kept]}]
}

# Park-Miller minimal standard, kept apart from rand() so that the caller's sequence is left alone
proc statistics::draw {n} {
    variable state
    set state [expr {$state * 48271 % 2147483647}]
    expr {$state % $n}
}

proc statistics::paired {first second} {
    variable resamples
    variable seed
    variable state

    if {[llength $first] != [llength $second]} {
        ::error "statistics: [llength $first] entries against [llength $second]"
    }
    set kept {}
    set others {}
    set differences {}
    foreach a $first b $second {
        if {$a ne {}} { number $a }
        if {$b ne {}} { number $b }
        if {$a eq {} || $b eq {}} continue
        lappend kept $a
        lappend others $b
        lappend differences [expr {$a - $b}]
    }
    set n [llength $kept]
    if {$n < 2} {
        ::error "statistics: need at least 2 paired vectors, got $n"
    }

    # bootstrap of the median difference
    set state $seed
    set medians {}
    for {set r 0} {$r < $resamples} {incr r} {
        set one {}
        set two {}
        for {set i 0} {$i < $n} {incr i} {
            set j [draw $n]
            lappend one [lindex $kept $j]
            lappend two [lindex $others $j]
        }
        lappend medians [expr {[median $one] - [median $two]}]
    }

    dict create count $n mean [mean $differences] mean_error [error $differences] \
        median [expr {[median $kept] - [median $others]}] median_error [deviation $medians]
}

proc statistics::verdict {difference error} {
    number $difference
    if {[number $error] < 0} {
        ::error "statistics: negative error $error"
    }
    expr {$difference != 0 && abs($difference) >= 2 * $error ? "resolved" : "not resolved"}
}

proc statistics::edp {energy delay} {
    expr {[number $energy] * [number $delay] ** 2}
}
