package require tcltest
namespace import ::tcltest::*

source char/characterise.tcl

proc text {name} {
    set channel [open tests/cases/$name]
    set text [read $channel]
    close $channel
    return $text
}

# enough digits to compare hand figures without float noise
proc rounded {args} {
    lmap value $args {format %.5g $value}
}

proc figures {record edge toggles} {
    set figures [measure::edge_figures $record $edge $toggles 1.2 10e-15]
    set values {}
    dict for {output numbers} [dict get $figures outputs] {
        lappend values $output [dict get $numbers direction] {*}[rounded [dict get $numbers delay] [dict get $numbers slew]]
    }
    concat $values [rounded [dict get $figures supply] [dict get $figures charged] [dict get $figures pin]]
}

# at 1.2 V: a rising input that raises CO and drops S, and a falling one that does the reverse
set rise {
    in50 100e-12 inend 1.2 qvdd -20e-15 qin -6e-15
    CO.50 150e-12 CO.20 140e-12 CO.80 170e-12 CO.end 1.2
    S.50 180e-12 S.20 200e-12 S.80 165e-12 S.end 0.001
}
set fall {
    in50 100e-12 inend 0 qvdd -25e-15 qin 6e-15
    CO.50 140e-12 CO.20 150e-12 CO.80 130e-12 CO.end 0.002
    S.50 190e-12 S.20 175e-12 S.80 210e-12 S.end 1.199
}

# an output that never crosses 50%
test char-1.1 {an empty S.50 after the failed measure is a garbled line} -body {
    measure::results [text char_never_crosses.out] 1 rise
} -returnCodes error -match glob -result {garbled result line 'result 0 rise S.50' after '*failed!'}

test char-1.2 {a rise record without S.50 never crosses} -body {
    measure::edge_figures {in50 6.55e-11 inend 1.2 S.end -0.00124113 qvdd 1.50976e-15 qin -6.16171e-15} \
        rise {S rise} 1.2 300e-15
} -returnCodes error -match glob -result {rise: S never crosses 50%}

test char-1.3 {a record without CO.50 fails although S is complete} -body {
    measure::edge_figures [dict remove $rise CO.50] rise {CO rise S fall} 1.2 10e-15
} -returnCodes error -match glob -result {rise: CO never crosses 50%}

test char-1.4 {a record without the final value of S fails} -body {
    measure::edge_figures [dict remove $rise S.end] rise {CO rise S fall} 1.2 10e-15
} -returnCodes error -match glob -result {rise: no final value of S}

# choice of side states
test char-2.1 {the greater delay wins in either order} -body {
    list [measure::slowest {{B 0 CI 1} 20e-12 {B 1 CI 0} 30e-12}] \
        [measure::slowest {{B 1 CI 0} 30e-12 {B 0 CI 1} 20e-12}]
} -result {{B 1 CI 0} {B 1 CI 0}}

test char-2.2 {of equal delays the first wins} -body {
    list [measure::slowest {{B 0 CI 1} 20e-12 {B 1 CI 0} 2.0e-11}] \
        [measure::slowest {{B 1 CI 0} 2.0e-11 {B 0 CI 1} 20e-12}]
} -result {{B 0 CI 1} {B 1 CI 0}}

test char-2.3 {no candidates fail} -body {
    measure::slowest {}
} -returnCodes error -match glob -result {no side state to choose from}

test char-2.4 {a delay that is no number fails} -body {
    measure::slowest {{B 0 CI 1} 20e-12 {B 1 CI 0} 3O.1e-12}
} -returnCodes error -match glob -result {delay '3O.1e-12' of state B 1 CI 0 is not a number}

test char-2.5 {a state slowest at one corner only is swept} -body {
    list [lsort [measure::chosen {{a 100e-12 b 90e-12} {a 100e-12 b 90e-12} {a 50e-12 b 60e-12} {a 100e-12 b 90e-12}}]] \
        [lsort [measure::chosen {{b 90e-12 a 100e-12} {b 90e-12 a 100e-12} {b 60e-12 a 50e-12} {b 90e-12 a 100e-12}}]]
} -result {{a b} {a b}}

test char-2.6 {a state within 2% of the slowest at one corner is swept} -body {
    list [lsort [measure::chosen {{a 100e-12 b 90e-12} {a 100e-12 b 98.5e-12} {a 100e-12 b 90e-12} {a 100e-12 b 90e-12}}]] \
        [lsort [measure::chosen {{b 90e-12 a 100e-12} {b 98.5e-12 a 100e-12} {b 90e-12 a 100e-12} {b 90e-12 a 100e-12}}]]
} -result {{a b} {a b}}

test char-2.7 {a state 3% faster than the slowest at every corner is not swept} -body {
    list [measure::chosen {{a 100e-12 b 97e-12} {a 200e-12 b 194e-12} {a 400e-12 b 388e-12} {a 800e-12 b 776e-12}}] \
        [measure::chosen {{b 97e-12 a 100e-12} {b 194e-12 a 200e-12} {b 388e-12 a 400e-12} {b 776e-12 a 800e-12}}]
} -result {a a}

test char-2.8 {negative delays: 2% is taken of the magnitude} -body {
    list [lsort [measure::chosen {{a -100e-12 b -101e-12} {a -100e-12 b -101e-12} {a -100e-12 b -101e-12} {a -100e-12 b -101e-12}}]] \
        [lsort [measure::chosen {{b -101e-12 a -100e-12} {b -101e-12 a -100e-12} {b -101e-12 a -100e-12} {b -101e-12 a -100e-12}}]]
} -result {{a b} {a b}}

test char-2.9 {a near tie with the same slew is not swept, one whose slew is 5% off is} -body {
    list [measure::chosen {{a {100e-12 40e-12} b {99e-12 40.5e-12}}}] \
        [lsort [measure::chosen {{a {100e-12 40e-12} b {99e-12 42e-12}}}]] \
        [measure::chosen {{b {99e-12 40.5e-12} a {100e-12 40e-12}}}] \
        [lsort [measure::chosen {{b {99e-12 42e-12} a {100e-12 40e-12}}}]]
} -result {a {a b} a {a b}}

# ngspice output
test char-3.1 {a good run gives every number of point 0} -body {
    set results [measure::results [text char_point.out] 1]
    list [dict get $results 0 rise S.50] [dict get $results 0 fall S.end] [dict size [dict get $results 0 fall]]
} -result {1.32766E-10 9.05499E-07 8}

test char-3.2 {an empty output has no results for point 0} -body {
    measure::results [text char_empty.out] 1
} -returnCodes error -match glob -result {no results for point 0 rise}

test char-3.3 {a value that is no number fails} -body {
    measure::results [text char_garbled.out] 1
} -returnCodes error -match glob -result {garbled result line 'result 0 rise in50 abc'}

test char-3.4 {a second S.50 of the fall fails} -body {
    measure::results [text char_twice.out] 1
} -returnCodes error -match glob -result {second result S.50 for point 0 fall}

test char-3.5 {a result past the last point fails} -body {
    measure::results [text char_past.out] 1
} -returnCodes error -match glob -result {result for point 1, past the last point 0}

test char-3.6 {an error line fails although every result is there} -body {
    measure::results [text char_error.out] 1 rise
} -returnCodes error -match glob -result {ngspice: Error: no such device or model name cload_q}

test char-3.7 {a good leakage run gives eight positive powers} -body {
    set values [measure::leakages [text char_leakage.out] 8]
    list [llength $values] [lindex $values 0] [lindex $values 7]
} -result {8 2.45113E-10 2.47889E-10}

test char-3.8 {a run cut short after state 6 fails} -body {
    measure::leakages [text char_leakage_missing.out] 8
} -returnCodes error -match glob -result {7 leakage states, expected 8}

test char-3.9 {a garbled leakage value fails} -body {
    measure::leakages [text char_leakage_garbled.out] 8
} -returnCodes error -match glob -result {garbled leakage line 'leakage 3 2.32564E-1O'}

test char-3.10 {a zero leakage fails} -body {
    measure::leakages [text char_leakage_zero.out] 8
} -returnCodes error -match glob -result {leakage of state 2 is 0 W, not a positive power}

test char-3.11 {a negative leakage fails} -body {
    measure::leakages [text char_leakage_negative.out] 8
} -returnCodes error -match glob -result {leakage of state 4 is -2.28522E-10 W, not a positive power}

test char-3.12 {states 2 and 3 swapped fail} -body {
    measure::leakages [text char_leakage_order.out] 8
} -returnCodes error -match glob -result {leakage of state 3 out of order}

# input ramp
test char-4.1 {a rising input that ends at 1.15 V fails} -body {
    measure::edge_figures [dict replace $rise inend 1.15] rise {CO rise S fall} 1.2 10e-15
} -returnCodes error -match glob -result {rise: input ramp ends at 1.15 V, not at the 1.2 V rail}

test char-4.2 {a falling input that ends at 0.05 V fails} -body {
    measure::edge_figures [dict replace $fall inend 0.05] fall {CO fall S rise} 1.2 10e-15
} -returnCodes error -match glob -result {fall: input ramp ends at 0.05 V, not at the 0.0 V rail}

test char-4.3 {an input 0.5 mV short of the rail passes on either edge} -body {
    list [catch {measure::edge_figures [dict replace $rise inend 1.1995] rise {CO rise S fall} 1.2 10e-15}] \
        [catch {measure::edge_figures [dict replace $fall inend 0.0005] fall {CO fall S rise} 1.2 10e-15}]
} -result {0 0}

test char-4.4 {an input 1.5 mV short of the rail fails} -body {
    measure::edge_figures [dict replace $rise inend 1.1985] rise {CO rise S fall} 1.2 10e-15
} -returnCodes error -match glob -result {rise: input ramp ends at 1.1985 V, not at the 1.2 V rail}

# output levels and crossings
test char-5.1 {CO rising to 1.17 V, 2.5% short, fails} -body {
    measure::edge_figures [dict replace $rise CO.end 1.17] rise {CO rise S fall} 1.2 10e-15
} -returnCodes error -match glob -result {rise: CO ends at 1.17 V, short of the 1.2 V rail}

test char-5.2 {S falling to 30 mV, 2.5% short, fails} -body {
    measure::edge_figures [dict replace $rise S.end 0.03] rise {CO rise S fall} 1.2 10e-15
} -returnCodes error -match glob -result {rise: S ends at 0.03 V, short of the 0.0 V rail}

test char-5.3 {outputs 1.5% short of their rails pass} -body {
    catch {measure::edge_figures [dict replace $rise CO.end 1.182 S.end 0.018] rise {CO rise S fall} 1.2 10e-15}
} -result 0

test char-5.4 {a rising CO that crosses 20% after 50% fails} -body {
    measure::edge_figures [dict replace $rise CO.20 155e-12] rise {CO rise S fall} 1.2 10e-15
} -returnCodes error -match glob -result {rise: CO crosses 20, 50 and 80% out of order}

test char-5.5 {a falling S that crosses 80% after 50% fails} -body {
    measure::edge_figures [dict replace $rise S.80 185e-12] rise {CO rise S fall} 1.2 10e-15
} -returnCodes error -match glob -result {rise: S crosses 20, 50 and 80% out of order}

# figures by hand
test char-6.1 {rising input: CO 50 ps and 30 ps, S 80 ps and 35 ps, 24 fJ, 14.4 fJ, 5 fF} -body {
    figures $rise rise {CO rise S fall}
} -result {CO rise 5e-11 3e-11 S fall 8e-11 3.5e-11 2.4e-14 1.44e-14 5e-15}

test char-6.2 {falling input: CO 40 ps and 20 ps, S 90 ps and 35 ps, 30 fJ, 14.4 fJ, 5 fF} -body {
    figures $fall fall {CO fall S rise}
} -result {CO fall 4e-11 2e-11 S rise 9e-11 3.5e-11 3e-14 1.44e-14 5e-15}

test char-6.3 {the ngspice run of CI under A=0 B=0 at 1 fF} -body {
    set record [dict get [measure::results [text char_point.out] 1] 0 rise]
    set toggles [arcs::edges CI rise {A 0 B 0} $function(hapra_ama4_1)]
    set figures [measure::edge_figures $record rise $toggles 1.2 1e-15]
    concat $toggles [rounded [dict get $figures outputs S delay] [dict get $figures outputs S slew] \
        [dict get $figures supply] [dict get $figures charged] [dict get $figures pin]]
} -result {S rise 6.7266e-11 1.9124e-11 4.3857e-15 1.44e-15 5.5148e-15}

test char-6.4 {a 0.6 ns slew is a 1 ns ramp} -body {
    rounded [measure::ramp 0.6e-9]
} -result 1e-09

test char-6.5 {bilinear gives each corner and the mean at the centre} -body {
    set slews {10e-12 30e-12}
    set loads {1e-15 5e-15}
    set values {1.0 2.0 3.0 4.0}
    rounded {*}[lmap {slew load} {10e-12 1e-15 10e-12 5e-15 30e-12 1e-15 30e-12 5e-15 20e-12 3e-15} {
        measure::bilinear $slew $load $slews $loads $values
    }]
} -result {1 2 3 4 2.5}

test char-6.6 {print step at 60, 390, 410 and 3 ps slew} -body {
    rounded [measure::step 60e-12] [measure::step 390e-12] [measure::step 410e-12] [measure::step 3e-12]
} -result {6e-12 3.9e-11 4e-11 1e-12}

test char-6.7 {the screen's window holds 1 ns after a fast ramp at 1 fF, past the 0.6 ns that S of hapra_mafa_2 from A takes at ss} -body {
    lassign [lindex [char::screen_points {18.6e-12 2.51e-9} {1e-15 600e-15}] 0] slew load rise fall step
    rounded [expr {$rise - $::measure::start - [measure::ramp $slew]}] [expr {$fall - $rise}] $step
} -result {1.045e-09 0 4e-12}

# bends
test char-8.1 {parabola through (0, 0), (1, 1) and (2, 4) at 1.5} -body {
    measure::quadratic {0 1 2} {0 1 4} 1.5
} -result 2.25

test char-8.2 {a straight row has no bend} -body {
    measure::bent {0 1 2 3} {1e-9 2e-9 3e-9 4e-9}
} -result {}

test char-8.3 {a miss of 2.6% at the first middle adds it, 2.4% does not} -body {
    list [measure::bent {0 1 2} {0 1e-9 2.104e-9}] [measure::bent {0 1 2} {0 1e-9 2.096e-9}]
} -result {0 {}}

test char-8.4 {a miss of 0.5 ps, 10% of the straight value, is under the 1 ps floor} -body {
    measure::bent {0 1 2} {0 10e-12 24e-12}
} -result {}

# arcs
test char-7.1 {the exact adder has nine arcs, A to CO under B != CI} -body {
    set arcs [arcs::derive $inputs(hapra_mafa_1) $function(hapra_mafa_1)]
    set arc [lindex $arcs 0]
    list [llength $arcs] [dict get $arc input] [dict get $arc output] [dict get $arc sense] [dict get $arc when] [dict get $arc condition]
} -result {9 A CO positive_unate !B&CI|B&!CI {(B == 1'b0 && CI == 1'b1) || (B == 1'b1 && CI == 1'b0)}}

test char-7.2 {approximation 4 has four arcs, A to S inverting under B=0 CI=1} -body {
    set arcs [arcs::derive $inputs(hapra_ama4_1) $function(hapra_ama4_1)]
    set arc [lindex $arcs 1]
    list [llength $arcs] [dict get [lindex $arcs 0] when] [dict get $arc input] [dict get $arc output] \
        [dict get $arc sense] [dict get $arc when] [dict get $arc condition]
} -result {4 {} A S negative_unate !B&CI {B == 1'b0 && CI == 1'b1}}

test char-7.3 {a rising A under B=0 CI=1 raises CO and drops S} -body {
    arcs::edges A rise {B 0 CI 1} $function(hapra_mafa_1)
} -result {CO rise S fall}

test char-7.4 {a falling B under A=0 CI=0 toggles nothing in approximation 4} -body {
    arcs::edges B fall {A 0 CI 0} $function(hapra_ama4_1)
} -result {}

test char-7.5 {an expression naming an unknown net fails} -body {
    arcs::value {A & D} {A 1 B 0 CI 1}
} -returnCodes error -match glob -result {'A & D' names a net that is not an input}

test char-7.6 {a liberty when with spaces and an empty one in verilog} -body {
    list [arcs::verilog "!A & B | A & !B"] [arcs::verilog "CI"] [arcs::verilog ""]
} -result {{(A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)} {CI == 1'b1} {}}

# energy tables of one side state

proc energy_case {} {
    set ::data(tt,hapra_ama4_1,leakage) {0 100e-9 0 0 0 200e-9 0 0}
    set ::data(tt,hapra_ama4_1,A,B0_CI1,grid) {
        {1e-10 1e-14} {
            rise {supply 40e-15 window 1e-9 charged 14.4e-15 outputs {CO {} S {}}}
            fall {supply 30e-15 window 1e-9 charged 14.4e-15 outputs {CO {} S {}}}
        }
    }
}

test char-9.1 {A of approximation 4 under B=0 CI=1: each edge's energy halved, tables by the output's edge} -body {
    energy_case
    set corner {name tt}
    set co [char::energies hapra_ama4_1 $corner A CO {B 0 CI 1} 1e-10 1e-14]
    set s [char::energies hapra_ama4_1 $corner A S {B 0 CI 1} 1e-10 1e-14]
    list [rounded [lindex [dict get $co rise_power] 0 0] [lindex [dict get $co fall_power] 0 0]] \
        [rounded [lindex [dict get $s rise_power] 0 0] [lindex [dict get $s fall_power] 0 0]]
} -result {{1.27e-14 7.75e-15} {7.75e-15 1.27e-14}}

test char-9.2 {a state under which the input does not move the output fails} -body {
    energy_case
    char::energies hapra_ama4_1 {name tt} A S {B 1 CI 1} 1e-10 1e-14
} -returnCodes error -result {hapra_ama4_1: no edge of A moves S to rise under B1_CI1}

test char-9.3 {one group for each input, output and side state that moves it} -body {
    set text [join [liberty::cell [dict create name x area 1 footprint x leakage {{A 1e-12} {!A 2e-12}} inputs {} \
        outputs {Y A} min_load 1e-15 max_load 3e-13 arcs {} \
        powers [list [dict create input A output Y when !B slews 1e-10 loads 1e-14 rise_power {{1e-15}} fall_power {{2e-15}}] \
            [dict create input A output Y when B slews 1e-10 loads 1e-14 rise_power {{3e-15}} fall_power {{4e-15}}]]]] \n]
    list [regexp -all {internal_power} $text] [regexp -all -inline {when : "[^"]*"} $text]
} -result {2 {{when : "A"} {when : "!A"} {when : "!B"} {when : "B"}}}

test char-9.4 {each table size gets one template, delay before energy and smallest first} -body {
    set kit {1e-11 2e-11 3e-11 4e-11 5e-11 6e-11 7e-11}
    set wide {1e-11 1.5e-11 2e-11 3e-11 4e-11 5e-11 6e-11 6.5e-11 7e-11}
    set loads {1e-15 2e-15 3e-15 4e-15 5e-15 6e-15 7e-15}
    set more {1e-15 1.5e-15 2e-15 3e-15 4e-15 5e-15 6e-15 7e-15}
    set first [dict create arcs [list [dict create slews $wide loads $more] [dict create slews $kit loads $loads]] \
        powers [list [dict create slews $kit loads $loads]]]
    set second [dict create arcs [list [dict create slews $wide loads $more] [dict create slews $kit loads $more]] powers {}]
    set templates [liberty::templates [list $first $second]]
    list [dict keys $templates] [llength [lindex [dict get $templates delay_9x8] 0]] \
        [llength [lindex [dict get $templates delay_9x8] 1]]
} -result {{delay_7x7 delay_7x8 delay_9x8 energy_7x7} 9 8}

test char-9.5 {a table is written under its own template, and the header declares it with its index} -body {
    set slews {1e-11 2e-11 3e-11}
    set loads {1e-15 2e-15}
    set rows {{1e-11 2e-11} {3e-11 4e-11} {5e-11 6e-11}}
    set arc [dict create input A output Y sense negative_unate when "" slews $slews loads $loads \
        cell_rise $rows rise_transition $rows cell_fall $rows fall_transition $rows]
    set cell [dict create name x area 1 footprint x leakage {{A 1e-12}} inputs {} outputs {Y !A} \
        min_load 1e-15 max_load 3e-13 arcs [list $arc] powers {}]
    set header [join [liberty::header x {vdd 1.2 temp 25 model mos_tt} $slews 0 [liberty::templates [list $cell]]] \n]
    set body [join [liberty::cell $cell] \n]
    list [regexp -all -inline {lu_table_template \([^)]*\)} $header] [regexp -all {power_lut_template} $header] \
        [regexp -all {\(delay_3x2\) \{} $body] [regexp {delay_3x2\) \{\s+variable_1 : input_net_transition;\s+variable_2 : total_output_net_capacitance;\s+index_1 \("0.01, 0.02, 0.03"\);\s+index_2 \("0.001, 0.002"\);} $header]
} -result {{{lu_table_template (delay_3x2)}} 0 4 1}

cleanupTests
