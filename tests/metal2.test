package require tcltest
namespace import ::tcltest::*

source check/metal2.tcl

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hapra-metal2-[pid]]
file delete -force $scratch
file mkdir $scratch
set tech tests/cases/metal2_tech.lef

# exit code, standard output and standard error, each output as a list of lines
proc run {args} {
    set errors [file join $::scratch stderr]
    set pipe [open |[list [info nameofexecutable] check/metal2.tcl {*}$args 2> $errors]]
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

# the cell lines of a case against the fixture's tech LEF
proc case {name} {
    lassign [run --tech $::tech tests/cases/metal2_$name.lef] code output error
    list $code [lrange $output 1 end] $error
}

# blocked centres of every macro of a case, in um
proc spans {file rule} {
    lmap macro [metal2::macros $file] {
        lassign $macro name width shapes
        lmap interval [metal2::blocked $shapes $width $rule] {
            lmap value $interval { format %.3f [expr {$value / 2000.0}] }
        }
    }
}

# tech LEF

test metal2-1.1 {Metal2 width and the least entry of the spacing table, in half nanometres} -body {
    list [metal2::rule $tech] [metal2::rule [metal2::default_tech]]
} -result {{400 420} {400 420}}

test metal2-1.2 {a plain SPACING statement is read, and the wire is as wide as WIDTH} -body {
    lassign [run --tech tests/cases/metal2_tech_plain.lef tests/cases/metal2_pin.lef] code output
    list $code $output
} -result {0 {{metal2: wire 0.300 um wide at 0.250 um spacing, from tests/cases/metal2_tech_plain.lef} {hapra_case_1: Metal2 blockage 40.0% of 2.500 um (1 strap)}}}

test metal2-1.3 {a tech LEF without Metal2 spacing or width fails, and Metal1's are not taken} -body {
    list [run --tech tests/cases/metal2_tech_no_spacing.lef tests/cases/metal2_overlap.lef] \
        [run --tech tests/cases/metal2_tech_no_width.lef tests/cases/metal2_overlap.lef]
} -result {{1 {} {{metal2: tests/cases/metal2_tech_no_spacing.lef: LAYER Metal2 has no SPACING}}} {1 {} {{metal2: tests/cases/metal2_tech_no_width.lef: LAYER Metal2 has no WIDTH}}}}

test metal2-1.4 {a platform without its tech LEF fails} -body {
    set saved $env(FLOW_HOME)
    set env(FLOW_HOME) $scratch
    try {
        run tests/cases/metal2_overlap.lef
    } finally {
        set env(FLOW_HOME) $saved
    }
} -result [list 1 {} [list "metal2: cannot read $scratch/platforms/ihp-sg13g2/lef/sg13g2_tech.lef"]]

# figures

test metal2-2.1 {a cell with no Metal2 gives 0} -body {
    case none
} -result {0 {{hapra_case_1: Metal2 blockage 0.0% of 2.400 um (0 straps)}} {}}

test metal2-2.2 {two overlapping straps count once, 0.69 to 2.81 um of 4.80} -body {
    list [case overlap] [spans tests/cases/metal2_overlap.lef [metal2::rule $tech]]
} -result {{0 {{hapra_case_1: Metal2 blockage 44.2% of 4.800 um (1 strap)}} {}} {{{0.690 2.810}}}}

test metal2-2.3 {the same straps in both orders give the same figure} -body {
    case order
} -result {0 {{hapra_case_1: Metal2 blockage 69.2% of 4.800 um (2 straps)} {hapra_case_2: Metal2 blockage 69.2% of 4.800 um (2 straps)}} {}}

test metal2-2.4 {straps 0.615 um apart leave no wire between them, 0.620 and 0.625 um apart leave one} -body {
    list [case spacing] [spans tests/cases/metal2_spacing.lef [metal2::rule $tech]]
} -result {{0 {{hapra_case_under: Metal2 blockage 65.4% of 2.500 um (2 straps)} {hapra_case_exact: Metal2 blockage 65.6% of 2.500 um (2 straps)} {hapra_case_over: Metal2 blockage 65.6% of 2.500 um (2 straps)}} {}} {{{0.690 2.325}} {{0.690 1.510} {1.510 2.330}} {{0.690 1.510} {1.515 2.335}}}}

test metal2-2.5 {straps on both edges are clipped to the cell, 0.51 um each of 3.00} -body {
    list [case edge] [spans tests/cases/metal2_edge.lef [metal2::rule $tech]]
} -result {{0 {{hapra_case_1: Metal2 blockage 34.0% of 3.000 um (2 straps)}} {}} {{{0.000 0.510} {2.490 3.000}}}}

test metal2-2.6 {a Metal2 pin blocks as an obstruction does} -body {
    case pin
} -result {0 {{hapra_case_1: Metal2 blockage 32.8% of 2.500 um (1 strap)}} {}}

# hapra_mafa_1 by hand: CON x 0.525 to 6.130 um and SN x 3.525 to 6.915 um, the other
# eight rectangles inside them, grown by 0.21 + 0.20 / 2 = 0.31 um to 0.215 to 6.440
# and 3.215 to 7.225 um, merged to 0.215 to 7.225 um, 7.010 of 8.160 um = 85.9%
test metal2-3.1 {hapra_mafa_1 as committed, against the count by hand} -body {
    lassign [run views/lef/hapra_mafa_1.lef] code output error
    list $code [lindex $output end] $error [spans views/lef/hapra_mafa_1.lef [metal2::rule [metal2::default_tech]]] \
        [format %.1f [expr {100 * 7.010 / 8.160}]]
} -result {0 {hapra_mafa_1: Metal2 blockage 85.9% of 8.160 um (2 straps)} {} {{{0.215 7.225}}} 85.9}

# failures

test metal2-4.1 {a garbled Metal2 rectangle fails and gives no figure} -body {
    case garbled
} -result {1 {} {{metal2: tests/cases/metal2_garbled.lef line 34: unparsed line in the Metal2 shapes: RECT 1.000 1.000 2.O00 1.200 ;}}}

test metal2-4.2 {a missing LEF fails, and the LEF after it is still reported} -body {
    lassign [run --tech $tech tests/cases/metal2_absent.lef tests/cases/metal2_overlap.lef] code output error
    list $code [lrange $output 1 end] $error
} -result {1 {{hapra_case_1: Metal2 blockage 44.2% of 4.800 um (1 strap)}} {{metal2: cannot read tests/cases/metal2_absent.lef}}}

test metal2-4.3 {a macro without SIZE fails} -body {
    case no_size
} -result {1 {} {{metal2: tests/cases/metal2_no_size.lef: MACRO hapra_case_1 has no SIZE}}}

test metal2-4.4 {a LEF with no macro fails} -body {
    case no_macro
} -result {1 {} {{metal2: tests/cases/metal2_no_macro.lef: no MACRO}}}

test metal2-4.5 {no LEF} -body {
    run --tech $tech
} -result {2 {} {{usage: tclsh check/metal2.tcl [--tech TECHLEF] LEF [LEF ...]}}}

file delete -force $scratch
cleanupTests
