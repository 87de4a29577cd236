#!/usr/bin/env tclsh
# usage: tclsh check/cells.tcl STRUCTURAL.v ROUTED.v
# fails unless the routed netlist holds every adder instance (adderN*) of the block writer's with its
# master, no other, and as many of each hapra cell

namespace eval cells {}

proc cells::contents {file} {
    if {![file isfile $file] || [catch {open $file} channel]} {
        error "cannot read $file"
    }
    set text [read $channel]
    close $channel
    return $text
}

# instance name and master of every cell of a flat netlist with one module
proc cells::instances {text {source netlist}} {
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    set statements [split $text ";"]
    if {[string trim [lindex $statements end]] ni {endmodule}} {
        error "$source: no endmodule after the last statement"
    }
    set modules [regexp -all {\mmodule\s} $text]
    if {$modules != 1} {
        error "$source: $modules modules, one expected"
    }
    set instances {}
    foreach statement [lrange $statements 0 end-1] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        regsub {^endmodule\s*} $statement {} statement
        if {$statement eq ""} {
            continue
        }
        if {[regexp {^module\s} $statement]} {
            continue
        }
        if {[regexp {^(input|output|inout|wire|assign)\M} $statement]} {
            continue
        }
        if {[regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(.*\)$} \
                $statement -> master name]} {
            set name [string trimleft $name \\]
            if {[dict exists $instances $name]} {
                error "$source: instance $name appears twice"
            }
            dict set instances $name $master
            continue
        }
        error "$source: cannot parse \"[string range $statement 0 79]\""
    }
    return $instances
}

proc cells::adders {instances} {
    dict filter $instances key adder*
}

proc cells::counts {instances} {
    set counts {}
    dict for {name master} $instances {
        dict incr counts $master
    }
    return $counts
}

# differences of the routed netlist from the written one, as lines; none when they agree
proc cells::compare {written routed} {
    set expected [adders $written]
    if {![dict size $expected]} {
        error "the written netlist has no adder instance"
    }
    set found [adders $routed]
    set problems {}
    dict for {name master} $expected {
        if {![dict exists $found $name]} {
            lappend problems "$name ($master) is missing"
        } elseif {[dict get $found $name] ne $master} {
            lappend problems "$name is [dict get $found $name], not $master"
        }
    }
    dict for {name master} $found {
        if {![dict exists $expected $name]} {
            lappend problems "$name ($master) is not in the written netlist"
        }
    }

    # a hapra cell under another name, such as a clone; the flow adds kit inverters and buffers of its own
    set want [counts $expected]
    set have [counts $routed]
    foreach master [lsort -unique [concat [dict keys $want] [dict keys $have]]] {
        if {![string match hapra_* $master]} {
            continue
        }
        set written [expr {[dict exists $want $master] ? [dict get $want $master] : 0}]
        set count [expr {[dict exists $have $master] ? [dict get $have $master] : 0}]
        if {$count != $written} {
            lappend problems "$count $master, $written written"
        }
    }
    return $problems
}

proc cells::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh check/cells.tcl STRUCTURAL.v ROUTED.v"
    }
    lassign $arguments structural routed
    set written [instances [contents $structural] $structural]
    set placed [instances [contents $routed] $routed]
    set problems [compare $written $placed]
    set block [file rootname [file tail $structural]]
    if {[llength $problems]} {
        foreach problem $problems {
            puts stderr "$block: $problem"
        }
        error "$block: [llength $problems] differences in the adder cells of $routed"
    }
    set summary [lmap {master count} [counts [adders $written]] {string cat $count " " $master}]
    puts "$block: [dict size [adders $written]] adder instances as written ([join $summary {, }])"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cells::main $argv} message]} {
        puts stderr "cells.tcl: $message"
        exit 1
    }
}
