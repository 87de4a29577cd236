package require tcltest
namespace import ::tcltest::*

source check/rtl.tcl

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hapra-rtl-[pid]]
file delete -force $scratch
file mkdir $scratch
set report tests/cases/rtl_report.json
set netlist tests/cases/rtl_routed.v

# exit code, standard output and standard error, each output as a list of lines
proc run {args} {
    set errors [file join $::scratch stderr]
    set pipe [open |[list [info nameofexecutable] check/rtl.tcl {*}$args 2> $errors]]
    set output [read -nonewline $pipe]
    set code 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set channel [open $errors]
    set error [read -nonewline $channel]
    close $channel
    list $code [split $output \n] [split $error \n]
}

# a copy of a fixture after the string map, in the scratch folder
proc derive {name fixture map} {
    set channel [open $fixture]
    set text [string map $map [read $channel]]
    close $channel
    set file [file join $::scratch $name[file extension $fixture]]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

set pass {rtl: area 128.4 um^2, worst setup slack 1.625 ns, 3 hapra cells (3 hapra_mafa_1)}

# figures
test rtl-1.1 {the fixtures pass with the stdcell area, the slack and the hapra count} -body {
    run $report $netlist
} -result [list 0 [list $pass] {}]

# the report holds area 128.4 and slack 1.625, and finish__design__instance__area twice
test rtl-1.2 {area and slack are printed as the report holds them} -body {
    lassign [run $report $netlist] code output
    regexp {area (\S+) um\^2, worst setup slack (\S+) ns} [lindex $output 0] -> area slack
    list $area $slack [rtl::figures $report $netlist]
} -result {128.4 1.625 {128.4 1.625 {hapra_mafa_1 3}}}

test rtl-1.3 {--least at the count passes, and one above it fails} -body {
    list [run --least 3 $report $netlist] [run --least 4 $report $netlist]
} -result [list [list 0 [list $pass] {}] [list 1 [list $pass] {{rtl: 3 hapra_mafa_1 routed, at least 4 expected}}]]

test rtl-1.4 {other hapra cells are listed, and do not count toward --least} -body {
    run --least 4 $report [derive maji $netlist {sg13g2_inv_1 hapra_maji_1}]
} -result {1 {{rtl: area 128.4 um^2, worst setup slack 1.625 ns, 4 hapra cells (3 hapra_mafa_1, 1 hapra_maji_1)}} {{rtl: 3 hapra_mafa_1 routed, at least 4 expected}}}

test rtl-1.5 {a netlist without hapra cells passes only without --least} -body {
    set kit [derive kit $netlist {hapra_mafa_1 sg13g2_inv_1}]
    list [run $report $kit] [lindex [run --least 1 $report $kit] 2]
} -result {{0 {{rtl: area 128.4 um^2, worst setup slack 1.625 ns, 0 hapra cells}} {}} {{rtl: 0 hapra_mafa_1 routed, at least 1 expected}}}

# report
test rtl-2.1 {a key missing from the report fails} -body {
    run [derive missing $report {finish__timing__setup__ws finish__timing__setup__wns}] $netlist
} -result {1 {} {{rtl: the report holds finish__timing__setup__ws 0 times, once expected}}}

test rtl-2.2 {a key that appears twice fails} -body {
    run [derive twice $report {finish__design__instance__utilization\" finish__design__instance__area__stdcell\"}] $netlist
} -result {1 {} {{rtl: the report holds finish__design__instance__area__stdcell 2 times, once expected}}}

test rtl-2.3 {a value that is not a number fails, NaN included} -body {
    list [run [derive quoted $report {1.625 {"1.625"}}] $netlist] [run [derive nan $report {128.4, NaN,}] $netlist]
} -result {{1 {} {{rtl: the report's finish__timing__setup__ws is not a number: "1.625"}}} {1 {} {{rtl: the report's finish__design__instance__area__stdcell is not a number: NaN}}}}

test rtl-2.4 {the last value of the object and a negative slack are read} -body {
    rtl::figures [derive last $report {1.625 -0.125 {"finish__flow__warnings__type_count": 3} {"finish__design__instance__area__stdcell": 64.0}
        {"finish__design__instance__area__stdcell": 128.4,} {}}] $netlist
} -result {64.0 -0.125 {hapra_mafa_1 3}}

# input
test rtl-3.1 {a missing report or netlist fails} -body {
    list [run [file join $scratch none.json] $netlist] [run $report [file join $scratch none.v]]
} -result [list [list 1 {} [list "rtl: cannot read [file join $scratch none.json]"]] [list 1 {} [list "rtl: cannot read [file join $scratch none.v]"]]]

test rtl-3.2 {a netlist without endmodule fails} -body {
    run $report [derive open $netlist {endmodule {}}]
} -result [list 1 {} [list "rtl: [file join $scratch open.v]: no endmodule after the last statement"]]

test rtl-3.3 {a negative, fractional or missing --least and a missing file are usage errors} -body {
    lmap arguments [list [list --least -1 $report $netlist] [list --least 2.5 $report $netlist] \
        [list --least $report $netlist] [list $report]] {
        run {*}$arguments
    }
} -result [lrepeat 4 {2 {} {{usage: tclsh check/rtl.tcl [--least N] REPORT.json ROUTED.v}}}]

file delete -force $scratch
cleanupTests
