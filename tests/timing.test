package require tcltest
namespace import ::tcltest::*

source study/timing.tcl

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hapra-timing-[pid]]
file delete -force $scratch
file mkdir $scratch
set netlist tests/cases/timing_rca.v
set spef tests/cases/timing_rca.spef.txt

# exit code and output of opensta.tcl as a list of lines (sta prints its errors on standard output)
proc sta {netlist spef {liberties {}}} {
    if {![llength $liberties]} {
        set liberties [timing::liberties]
    }
    set settings [list TIMING_LIBERTY=$liberties TIMING_NETLIST=$netlist TIMING_SPEF=$spef]
    set pipe [open |[list env {*}$settings {*}$timing::sta $timing::script 2>@1]]
    set output [read -nonewline $pipe]
    set code 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code [split $output \n]
}

# the project's Liberty with text replaced, in the scratch folder, beside the kit's
proc liberty {name replacements} {
    lassign [timing::liberties] kit project
    set channel [open $project]
    set text [read $channel]
    close $channel
    set file [file join $::scratch $name.lib]
    set channel [open $file w]
    puts -nonewline $channel [string map $replacements $text]
    close $channel
    list $kit $file
}

# the three-bit netlist with text replaced, in the scratch folder
proc variant {name replacements} {
    set channel [open $::netlist]
    set text [read $channel]
    close $channel
    set file [file join $::scratch $name.v]
    set channel [open $file w]
    puts -nonewline $channel [string map $replacements $text]
    close $channel
    return $file
}

# a CI timing group's head as the characteriser writes it
proc arc {sense {when ""}} {
    set text "related_pin : \"CI\";\n        timing_sense : $sense;\n        timing_type : combinational;"
    if {$when ne ""} {
        append text "\n        when : \"$when\";"
    }
    return $text
}

# comparison

test timing-1.1 {a pair near OpenSTA's passes} -body {
    timing::compare 2400 2750 2460 2800
} -result {}

test timing-1.2 {the rising edge just past 15% above and below fails} -body {
    list [timing::compare 1150.1 3000 1000 3000] [timing::compare 849.9 3000 1000 3000]
} -result {{{ci rise: study 1150.10 ps is 15.0% off OpenSTA's 1000.00 ps, beyond 15%}} {{ci rise: study 849.90 ps is -15.0% off OpenSTA's 1000.00 ps, beyond 15%}}}

test timing-1.3 {the rising edge just inside 15% above and below passes} -body {
    list [timing::compare 1149.9 3000 1000 3000] [timing::compare 850.1 3000 1000 3000]
} -result {{} {}}

test timing-1.4 {the falling edge just past 15% above and below fails} -body {
    list [timing::compare 1000 3450.3 1000 3000] [timing::compare 1000 2549.7 1000 3000]
} -result {{{ci fall: study 3450.30 ps is 15.0% off OpenSTA's 3000.00 ps, beyond 15%}} {{ci fall: study 2549.70 ps is -15.0% off OpenSTA's 3000.00 ps, beyond 15%}}}

test timing-1.5 {the falling edge just inside 15% above and below passes} -body {
    list [timing::compare 1000 3449.7 1000 3000] [timing::compare 1000 2550.3 1000 3000]
} -result {{} {}}

# 2.46 and 2.80 ns lie 13.8% and 12.1% apart, so each edge passes when the two are swapped
test timing-1.6 {the study's edges swapped against the preview fail on the sign alone} -body {
    timing::compare 2800 2460 2460 2800
} -result {{fall less rise: study -340.00 ps has the other sign from OpenSTA's 340.00 ps}}

test timing-1.7 {the preview's edges swapped against OpenSTA's swapped the other way fail on the sign alone} -body {
    timing::compare 2460 2800 2800 2460
} -result {{fall less rise: study 340.00 ps has the other sign from OpenSTA's -340.00 ps}}

test timing-1.8 {a difference just past 30% above and below fails} -body {
    list [timing::compare 2000 2520.1 2000 2400] [timing::compare 2000 2279.9 2000 2400] \
        [timing::compare 2400 1879.9 2400 2000]
} -result {{{fall less rise: study 520.10 ps is 30.0% off OpenSTA's 400.00 ps, beyond 30%}} {{fall less rise: study 279.90 ps is -30.0% off OpenSTA's 400.00 ps, beyond 30%}} {{fall less rise: study -520.10 ps is -30.0% off OpenSTA's -400.00 ps, beyond 30%}}}

test timing-1.9 {a difference just inside 30% above and below passes} -body {
    list [timing::compare 2000 2519.9 2000 2400] [timing::compare 2000 2280.1 2000 2400]
} -result {{} {}}

test timing-1.10 {no difference passes only against no difference} -body {
    list [timing::compare 2500 2500 2500 2500] [timing::compare 2500 2500.1 2500 2500]
} -result {{} {{fall less rise: study 0.10 ps has the other sign from OpenSTA's 0.00 ps}}}

test timing-1.11 {a non-numeric delay fails} -body {
    list [catch {timing::compare 2.46ns 2800 2460 2800} message] $message \
        [catch {timing::compare 2460 2800 2460 NaN} message] $message
} -result {1 {delay 2.46ns is not a positive number} 1 {delay NaN is not a positive number}}

test timing-1.12 {a zero or negative delay fails} -body {
    list [catch {timing::compare 2460 2800 0 2800} message] $message \
        [catch {timing::compare 2460 -2800 2460 2800} message] $message
} -result {1 {delay 0 is not a positive number} 1 {delay -2800 is not a positive number}}

# sta output

test timing-2.1 {the two lines are read in either order, other lines skipped} -body {
    list [timing::read tests/cases/timing_output.txt] [timing::read tests/cases/timing_order.txt]
} -result {{rise 473.26 fall 534.02} {rise 473.26 fall 534.02}}

test timing-2.2 {a garbled value or line fails} -body {
    list [catch {timing::read tests/cases/timing_garbled.txt} message] $message \
        [catch {timing::read tests/cases/timing_garbled_form.txt} message] $message
} -result {1 {tests/cases/timing_garbled.txt line 1: garbled line: ci_rise = 47O.26} 1 {tests/cases/timing_garbled_form.txt line 2: garbled line: ci_fall: 534.02}}

test timing-2.3 {a missing line fails} -body {
    list [catch {timing::read tests/cases/timing_missing.txt} message] $message
} -result {1 {tests/cases/timing_missing.txt: no ci_fall line}}

test timing-2.4 {a repeated line fails} -body {
    list [catch {timing::read tests/cases/timing_repeated.txt} message] $message
} -result {1 {tests/cases/timing_repeated.txt line 3: ci_rise given twice}}

test timing-2.5 {a missing file fails} -body {
    list [catch {timing::read tests/cases/timing_absent.txt} message] $message
} -result {1 {cannot read tests/cases/timing_absent.txt}}

# opensta.tcl on three bits of rca16_exact, which takes well under a second

test timing-3.1 {three bits print exactly the two lines, the falling carry slower} -body {
    lassign [sta $netlist $spef] code output
    lassign $output rise fall
    list $code $output [expr {[lindex $fall 2] > [lindex $rise 2]}]
} -result {0 {{ci_rise = 473.28} {ci_fall = 534.02}} 1}

test timing-3.2 {timing::run writes sta.log into the run folder and reads it} -body {
    set folder [file join $scratch run]
    list [timing::run $folder $netlist $spef] [file exists [file join $folder sta.log]]
} -result {{rise 473.28 fall 534.02} 1}

test timing-3.3 {a missing SPEF or an unset variable fails} -body {
    list [sta $netlist tests/cases/timing_absent.spef] [sta $netlist ""]
} -result {{1 {{opensta.tcl: cannot read tests/cases/timing_absent.spef}}} {1 {{opensta.tcl: TIMING_SPEF is not set}}}}

test timing-3.4 {a cell that no Liberty holds fails the link} -body {
    set file [variant unlinked {"sg13g2_dfrbpq_1 co_reg" "hapra_nocell_1 co_reg"}]
    string map [list $file NETLIST] [sta $file $spef]
} -result {1 {{Warning 199: NETLIST line 29, module hapra_nocell_1 not found for instance co_reg.} {opensta.tcl: cannot link rca16_exact}}}

test timing-3.5 {no path through adder0/CI fails} -body {
    # ci_reg on a clock that is never defined
    sta [variant no_path {"(clk, rst_n," "(clk, ci_clk, rst_n," "input clk, rst_n," "input clk, ci_clk, rst_n,"
        "ci_reg (.CLK(clk)" "ci_reg (.CLK(ci_clk)"}] $spef
} -result {1 {{opensta.tcl: no path through adder0/CI with ci rise}}}

test timing-3.6 {a chain net missing from the SPEF fails} -body {
    sta $netlist tests/cases/timing_no_sum.spef.txt
} -result {1 {{opensta.tcl: net sum[1] has no parasitics}}}

test timing-3.7 {CI arcs without when fail} -body {
    sta $netlist $spef [liberty no_when [list \
        [arc negative_unate !A&B|A&!B] [arc negative_unate] \
        [arc positive_unate !A&!B|A&B] [arc positive_unate]]]
} -result {1 {{opensta.tcl: adder0 CI to S negative_unate has no when}}}

test timing-3.8 {CI to S arcs with their when swapped fail, as OpenSTA honours the when} -body {
    sta $netlist $spef [liberty swapped [list \
        [arc negative_unate !A&B|A&!B] [arc negative_unate !A&!B|A&B] \
        [arc positive_unate !A&!B|A&B] [arc positive_unate !A&B|A&!B]]]
} -result {1 {{opensta.tcl: adder0 CI to S positive_unate is off under when (!A*B)+(A*!B) at A = 0, B = 1}}}

test timing-3.9 {a failed run is an error that names the log} -body {
    set folder [file join $scratch failed]
    list [catch {timing::run $folder $netlist tests/cases/timing_no_sum.spef.txt} message] \
        [string map [list $folder FOLDER] $message]
} -result {1 {sta failed on tests/cases/timing_rca.v, see FOLDER/sta.log: opensta.tcl: net sum[1] has no parasitics}}

file delete -force $scratch
cleanupTests
