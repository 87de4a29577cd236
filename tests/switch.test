package require tcltest
namespace import ::tcltest::*

# exit code and every line except the per-vector values
proc check {args} {
    set pipe [open |[list [info nameofexecutable] check/switch.tcl {*}$args 2>@1]]
    set output [read -nonewline $pipe]
    set code 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set lines [lmap line [split $output \n] {
        if {[regexp {^\S+ [^ :]+=[01]} $line]} continue
        set line
    }]
    list $code $lines
}

proc case {name args} {
    check --table tests/cases/$name.tcl {*}$args
}

source cells/topology.tcl

test switch-1.1 {every cell of the table passes} -body {
    lassign [check] code lines
    list $code [llength [lsearch -all $lines "*: pass, *"]] [lsearch -all $lines "*FAIL*"]
} -result [list 0 [llength $cells] {}]

test switch-1.2 {a cell can be picked by name} -body {
    check hapra_maji_1
} -result {0 {{hapra_maji_1: pass, 8 vectors, stages Y}}}

test switch-2.1 {missing pull-up leaves the carry node floating} -body {
    case mafa_no_pullup
} -result {1 {{hapra_mafa_1 vector A=0 B=1 CI=0: CON floating} {hapra_mafa_1: FAIL, 1 error}}}

test switch-2.2 {parallel pull-down on another input fights the pull-up} -body {
    case maji_short
} -result {1 {{hapra_maji_1 vector A=1 B=0 C=0: Y fighting} {hapra_maji_1: FAIL, 1 error}}}

test switch-2.3 {a device from p1 to n1 makes p1 a fighting stage} -body {
    case maji_rail_short
} -result {1 {{hapra_maji_1 vector A=1 B=0 C=0: p1 fighting} {hapra_maji_1 vector A=1 B=0 C=1: p1 fighting} {hapra_maji_1: FAIL, 2 errors}}}

test switch-2.4 {a device straight across the rails shorts them on every vector with A high} -body {
    case maji_rail_direct
} -result {1 {{hapra_maji_1 vector A=1 B=0 C=0: VDD shorted to VSS} {hapra_maji_1 vector A=1 B=0 C=1: VDD shorted to VSS} {hapra_maji_1 vector A=1 B=1 C=0: VDD shorted to VSS} {hapra_maji_1 vector A=1 B=1 C=1: VDD shorted to VSS} {hapra_maji_1: FAIL, 4 errors}}}

test switch-2.3 {undriven gate net} -body {
    lassign [case maji_undriven_gate] code lines
    list $code [lindex $lines 0] [lindex $lines end]
} -result {1 {hapra_maji_1 vector A=0 B=0 C=0: gate D unknown} {hapra_maji_1: FAIL, 8 errors}}

test switch-3.1 {row with seven fields} -body {
    case maji_row_fields
} -result {1 {{hapra_maji_1: row MN3 has 7 fields} {hapra_maji_1: FAIL}}}

test switch-3.2 {non-numeric width} -body {
    case maji_bad_width
} -result {1 {{hapra_maji_1: MP2 W 1.l2 is not a positive number} {hapra_maji_1: FAIL}}}

test switch-3.3 {zero length} -body {
    case maji_zero_length
} -result {1 {{hapra_maji_1: MN4 L 0 is not a positive number} {hapra_maji_1: FAIL}}}

test switch-3.4 {pmos bulk on VSS} -body {
    case maji_wrong_bulk
} -result {1 {{hapra_maji_1: MP4 bulk VSS, expected VDD} {hapra_maji_1: FAIL}}}

test switch-3.5 {device type outside the low-voltage pair} -body {
    case maji_wrong_type
} -result {1 {{hapra_maji_1: MN1 has unknown type sg13_hv_nmos} {hapra_maji_1: FAIL}}}

test switch-3.6 {input that drives no gate} -body {
    case maji_unused_input
} -result {1 {{hapra_maji_1: input C drives no gate} {hapra_maji_1: FAIL}}}

test switch-3.7 {output port that no stage drives} -body {
    case maji_undriven_output
} -result {1 {{hapra_maji_1: output Z not driven} {hapra_maji_1: FAIL}}}

test switch-3.8 {empty device list} -body {
    case maji_empty
} -result {1 {{hapra_maji_1: no devices} {hapra_maji_1: FAIL}}}

test switch-4.1 {cell missing from the table} -body {
    check hapra_maji_1 hapra_nocell_1
} -result {1 {{hapra_maji_1: pass, 8 vectors, stages Y} {hapra_nocell_1: not in table} {hapra_nocell_1: FAIL}}}

test switch-4.2 {missing table file} -body {
    case absent
} -result {1 {{cannot read table tests/cases/absent.tcl}}}

test switch-4.3 {table with an unbalanced brace} -body {
    case maji_unclosed
} -result {1 {{cannot read table tests/cases/maji_unclosed.tcl: missing close-brace}}}

test switch-4.4 {table option without a file} -body {
    check --table
} -result {2 {{usage: tclsh check/switch.tcl [--table FILE] [CELL ...]}}}

cleanupTests
