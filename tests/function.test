package require tcltest
namespace import ::tcltest::*

source check/switch.tcl
source cells/functions.tcl
set table [switchlevel::load cells/topology.tcl]

# verilog expression on one vector, with ~ read as logical not on single bits
proc model {expression vector} {
    array set pin $vector
    expr [regsub -all {[A-Za-z_]\w*} [string map {~ !} $expression] {$pin(&)}]
}

test function-1.1 {every output of every cell has a function} -body {
    set missing {}
    foreach cell [dict get $table cells] {
        foreach net [switchlevel::outputs $table $cell] {
            if {![info exists function($cell)] || ![dict exists $function($cell) $net]} {
                lappend missing $cell/$net
            }
        }
    }
    set missing
} -result {}

test function-1.2 {model reads inversion and xor} -body {
    list [model {~(A & B)} {A 1 B 1}] [model {A ^ B ^ CI} {A 1 B 1 CI 1}] [model {~A | B} {A 1 B 0}]
} -result {0 1 0}

foreach cell [dict get $table cells] {
    test function-2.$cell "$cell model matches the switch network" -body {
        set rows [switchlevel::validate $table $cell]
        set mismatches {}
        foreach vector [switchlevel::vectors [dict get $table inputs $cell]] {
            lassign [switchlevel::evaluate $rows $vector] values errors
            foreach net [switchlevel::outputs $table $cell] {
                set expected [model [dict get $function($cell) $net] $vector]
                if {[dict get $values $net] ne $expected} {
                    lappend mismatches "[switchlevel::label $vector]: $net=[dict get $values $net], model $expected"
                }
            }
        }
        set mismatches
    } -result {}
}

cleanupTests
