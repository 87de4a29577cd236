package require tcltest
namespace import ::tcltest::*

proc check {args} {
    set pipe [open |[list [info nameofexecutable] check/pins.tcl {*}$args 2>@1]]
    set output [read -nonewline $pipe]
    set code 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code [split $output \n]
}

proc case {name} {
    check tests/cases/pins_$name.lef
}

test pins-1.1 {every signal pin of the committed views covers a crossing} -body {
    set files [lsort [glob views/lef/*.lef]]
    lassign [check {*}$files] code lines
    set cells [lsort -unique [lmap line $lines {lindex $line 0}]]
    set failing [lsearch -all -inline -not -regexp $lines {: (crossing at \S+ \S+|USE (POWER|GROUND), exempt)$}]
    list $code $failing [expr {$cells eq [lmap file $files {file rootname [file tail $file]}]}]
} -result {0 {} 1}

test pins-2.1 {rectangles ending 5 nm short of x = 0.48 or starting 5 nm past it} -body {
    case x_short
} -result {1 {{hapra_case_1 A: no crossing of the 0.48 x 0.42 um tracks} {hapra_case_1 B: no crossing of the 0.48 x 0.42 um tracks}}}

test pins-2.2 {the same rectangles reaching x = 0.48 exactly} -body {
    case x_exact
} -result {0 {{hapra_case_1 A: crossing at 0.480 0.420} {hapra_case_1 B: crossing at 0.480 0.420}}}

test pins-2.3 {rectangles ending 5 nm short of y = 0.42 or starting 5 nm past it} -body {
    case y_short
} -result {1 {{hapra_case_1 A: no crossing of the 0.48 x 0.42 um tracks} {hapra_case_1 B: no crossing of the 0.48 x 0.42 um tracks}}}

test pins-2.4 {the same rectangles reaching y = 0.42 exactly} -body {
    case y_exact
} -result {0 {{hapra_case_1 A: crossing at 0.480 0.420} {hapra_case_1 B: crossing at 0.480 0.420}}}

test pins-2.5 {supply pins off the tracks are exempt} -body {
    case power
} -result {0 {{hapra_case_1 A: crossing at 0.480 0.420} {hapra_case_1 VDD: USE POWER, exempt} {hapra_case_1 VSS: USE GROUND, exempt}}}

test pins-2.6 {one failing file fails the run but the others are still listed} -body {
    lassign [check views/lef/hapra_maji_1.lef tests/cases/pins_x_short.lef] code lines
    list $code [llength [lsearch -all $lines "hapra_maji_1 *"]] [lsearch -all -inline $lines "hapra_case_1 *"]
} -result {1 6 {{hapra_case_1 A: no crossing of the 0.48 x 0.42 um tracks} {hapra_case_1 B: no crossing of the 0.48 x 0.42 um tracks}}}

test pins-3.1 {missing file} -body {
    case absent
} -result {1 {{cannot read tests/cases/pins_absent.lef}}}

test pins-3.2 {directory given as a file} -body {
    check tests/cases
} -result {1 {{cannot read tests/cases}}}

test pins-3.3 {file without a macro} -body {
    case no_macro
} -result {1 {{tests/cases/pins_no_macro.lef: no MACRO}}}

test pins-3.4 {RECT with a letter in a coordinate} -body {
    case garbled
} -result {1 {{tests/cases/pins_garbled.lef line 17: RECT does not parse as four numbers}}}

test pins-3.5 {pin drawn in GatPoly only} -body {
    case gatpoly
} -result {1 {{hapra_case_1 A: no Metal1 rectangle}}}

test pins-3.6 {pin without USE} -body {
    case no_use
} -result {1 {{hapra_case_1 A: no USE}}}

test pins-3.7 {no arguments} -body {
    check
} -result {2 {{usage: tclsh check/pins.tcl LEF [LEF ...]}}}

cleanupTests
