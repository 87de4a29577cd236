#!/usr/bin/env tclsh
# usage: tclsh check/rtl.tcl [--least N] REPORT.json ROUTED.v
# area, worst setup slack and hapra cells of a routed block from the flow's 6_report.json and its
# netlist; fails when it holds fewer than N hapra_mafa_1

source [file join [file dirname [file normalize [info script]]] cells.tcl]

namespace eval rtl {}

# one number of the flow's metrics, which must appear exactly once
proc rtl::metric {text name} {
    set pattern "\"[string map {: \\:} $name]\"\\s*:\\s*(\[^,\\n\}\]*)"
    set values [regexp -all -inline $pattern $text]
    if {[llength $values] != 2} {
        error "the report holds $name [expr {[llength $values] / 2}] times, once expected"
    }
    set value [string trim [lindex $values 1]]
    # NaN passes string is double and would stop format later
    if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
        error "the report's $name is not a number: $value"
    }
    return $value
}

# figures of a routed block: area in um^2, worst setup slack in ns and the count of each hapra cell
proc rtl::figures {report netlist} {
    set text [cells::contents $report]
    set area [metric $text finish__design__instance__area__stdcell]
    set slack [metric $text finish__timing__setup__ws]
    set counts [dict filter [cells::counts [cells::instances [cells::contents $netlist] $netlist]] key hapra_*]
    return [list $area $slack [lsort -stride 2 $counts]]
}

proc rtl::main {arguments} {
    set least 0
    if {[lindex $arguments 0] eq "--least"} {
        set least [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 2 || ![regexp {^[0-9]+$} $least]} {
        puts stderr "usage: tclsh check/rtl.tcl \[--least N\] REPORT.json ROUTED.v"
        return 2
    }
    lassign $arguments report netlist
    if {[catch {figures $report $netlist} outcome]} {
        puts stderr "rtl: $outcome"
        return 1
    }
    lassign $outcome area slack counts
    set total [tcl::mathop::+ 0 {*}[dict values $counts]]
    set list [join [lmap {cell count} $counts {string cat "$count $cell"}] {, }]
    puts [format "rtl: area %.1f um^2, worst setup slack %.3f ns, %d hapra cells%s" $area $slack $total \
        [expr {$total ? " ($list)" : ""}]]
    set found [expr {[dict exists $counts hapra_mafa_1] ? [dict get $counts hapra_mafa_1] : 0}]
    if {$found < [scan $least %d]} {
        puts stderr "rtl: $found hapra_mafa_1 routed, at least $least expected"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [rtl::main $argv]
}
