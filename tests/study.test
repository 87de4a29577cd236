package require tcltest
namespace import ::tcltest::*

source study/run.tcl

proc text {name} {
    set channel [open tests/cases/$name]
    set text [read $channel]
    close $channel
    return $text
}

proc rounded {args} {
    lmap value $args {expr {$value eq "" ? "" : [format %.5g $value]}}
}

# crossing time rounded, and its output
proc latest {wave outputs} {
    lassign [study::latest $wave $outputs 1.2] time output
    list [format %.5g $time] $output
}

set scratch [file join [pwd] build tests study]
file delete -force $scratch
file mkdir $scratch

# a wave file of study::deck's columns, one row a time point
proc wave {name columns rows} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [join [concat time {i(vsupply)} irise [lmap column $columns {string cat v( $column )}]]]
    foreach row $rows {
        puts $channel [join $row]
    }
    close $channel
    energy::waveform $path [concat {i(vsupply)} irise [lmap column $columns {string cat v( $column )}]]
}

# time, supply current, rising inputs' current, then sum_0 and carry_16
set quiet {{0 -1e-4 -5e-5 0 0} {0.5e-9 -1e-4 -5e-5 0 0} {1e-9 -1e-4 -5e-5 0 0}}
set settled {sum_0 0 carry_16 1.2}

# crossings
test study-1.1 {an output that crosses 50% three times counts at its last crossing} -body {
    rounded {*}[study::crossings {0 1 2 3 4} {0 1.2 0 1.2 1.2} 0.6]
} -result {0.5 1.5 2.5}

test study-1.4 {a sample that touches 50% and turns back is no crossing, and one that goes on crosses at its touch} -body {
    list [study::crossings {0 1 2} {0 0.6 0} 0.6] [study::crossings {0 1 2 3} {0 0.6 0.6 0} 0.6] \
        [study::crossings {0 1 2 3} {0 0.6 0.6 1.2} 0.6] [study::crossings {0 1 2} {1.2 0.6 0} 0.6]
} -result {{} {} 1 1}

test study-1.2 {the later of two outputs is taken whichever column comes first in the file} -body {
    set rows {{0 0 0 0 1.2} {1e-10 0 0 1.2 1.2} {2e-10 0 0 1.2 0} {3e-10 0 0 1.2 0}}
    set swapped [lmap row $rows {lreplace $row 3 4 [lindex $row 4] [lindex $row 3]}]
    list [latest [wave late.dat {sum_0 carry_16} $rows] {sum_0 carry_16}] \
        [latest [wave late2.dat {carry_16 sum_0} $swapped] {sum_0 carry_16}]
} -result {{1.5e-10 carry_16} {1.5e-10 carry_16}}

test study-1.3 {unequal crossings give the later output whichever is listed first} -body {
    set rows {{0 0 0 0 0} {1e-10 0 0 1.2 0} {2e-10 0 0 1.2 1.2} {3e-10 0 0 1.2 1.2}}
    set wave [wave order.dat {sum_0 carry_16} $rows]
    list [latest $wave {sum_0 carry_16}] [latest $wave {carry_16 sum_0}]
} -result {{1.5e-10 carry_16} {1.5e-10 carry_16}}

# figures of a vector
test study-2.1 {a vector with no crossing has no delay and keeps its settled energy} -body {
    set figures [study::figures [wave none.dat {sum_0 carry_16} $quiet] $settled {sum_0 carry_16} 1.2 1e-9]
    list [dict get $figures delay] [dict get $figures energy] [rounded [dict get $figures settled]]
} -result {{} {} 1.8e-13}

test study-2.2 {a pulse that returns keeps the delay of its return} -body {
    set rows {{0 -1e-4 0 1.2 0} {2e-10 -1e-4 0 0 0} {6e-10 -1e-4 0 0 0} {8e-10 -1e-4 0 1.2 0} {1e-9 -1e-4 0 1.2 0}}
    set figures [study::figures [wave pulse.dat {sum_0 carry_16} $rows] {sum_0 1.2 carry_16 0} {sum_0 carry_16} 1.2 1e-9]
    rounded [dict get $figures delay] [expr {$study::ramp / 2}]
} -result {6.5833e-10 4.1667e-11}

test study-2.3 {energy to the delay and settled energy by hand: 0.1 mA and 0.05 mA at 1.2 V} -body {
    set rows {{0 -1e-4 -5e-5 0 0} {0.5e-9 -1e-4 -5e-5 1.2 0} {1e-9 -1e-4 -5e-5 1.2 0}}
    set figures [study::figures [wave energy.dat {sum_0 carry_16} $rows] {sum_0 1.2 carry_16 0} {sum_0 carry_16} 1.2 1e-9]
    rounded [dict get $figures energy] [dict get $figures input] [dict get $figures settled]
} -result {4.5e-14 1.5e-14 1.8e-13}

test study-2.4 {a net 1.5% from its rail at the end of the window fails} -body {
    study::figures [wave late_net.dat {sum_0 carry_16} $quiet] {sum_0 0.018 carry_16 1.2} {sum_0 carry_16} 1.2 1e-9
} -returnCodes error -result {not settled at the end of the window: sum_0 at 0.0180 V}

test study-2.5 {a net 0.5% from its rail passes, near either rail} -body {
    set figures [study::figures [wave near.dat {sum_0 carry_16} $quiet] {sum_0 0.006 carry_16 1.194} {sum_0 carry_16} 1.2 1e-9]
    dict get $figures delay
} -result {}

test study-2.6 {a net 1.5% below vdd fails} -body {
    study::figures [wave high.dat {sum_0 carry_16} $quiet] {sum_0 0 carry_16 1.182} {sum_0 carry_16} 1.2 1e-9
} -returnCodes error -result {not settled at the end of the window: carry_16 at 1.1820 V}

test study-2.7 {a run that stops short of the window fails} -body {
    study::figures [wave short.dat {sum_0 carry_16} $quiet] $settled {sum_0 carry_16} 1.2 2e-9
} -returnCodes error -result {the run ends at 1000p, not at the window's 2000p}

# ngspice output
test study-3.1 {end values of a log} -body {
    study::ends [text study_ends.txt] {carry_1 sum_0}
} -result {carry_1 1.2 sum_0 9.76322E-08}

test study-3.2 {a garbled end value fails} -body {
    study::ends [text study_ends_garbled.txt] {carry_1 sum_0}
} -returnCodes error -result {garbled line 'end sum_0 9.7x'}

test study-3.3 {a missing end value fails} -body {
    study::ends [text study_ends.txt] {carry_1 sum_0 carry_2}
} -returnCodes error -result {no end value of carry_2}

test study-3.4 {an ngspice error fails} -body {
    study::ends [text study_ends_error.txt] {carry_1 sum_0}
} -returnCodes error -result {ngspice: Error: no such vector v(sum_0)}

test study-3.5 {a garbled wave file fails} -body {
    energy::waveform tests/cases/study_wave_garbled.dat {i(vsupply) irise v(sum_0)}
} -returnCodes error -match glob -result {garbled line '1e-10 0 0 0.x' in *}

test study-3.6 {a wave file without the rising inputs' column fails} -body {
    energy::waveform tests/cases/study_wave_columns.dat {i(vsupply) irise v(sum_0)}
} -returnCodes error -match glob -result {*names columns 'time i(vsupply) v(sum_0)'*}

test study-3.7 {a missing wave file fails} -body {
    energy::waveform [file join $scratch missing.dat] {i(vsupply) irise}
} -returnCodes error -match glob -result {no ngspice output *}

# parasitics and routed netlist
test study-4.1 {net totals of a SPEF through its name map, in farads} -body {
    set totals [study::spef tests/cases/study_small.spef.txt]
    lmap net {carry[1] sum[0] adder0_p a_q[0]} {rounded [dict get $totals $net]}
} -result {3.12e-15 1.5e-15 2.1e-15 4e-15}

test study-4.2 {the SPEF's capacitance unit is applied} -body {
    rounded [dict get [study::spef tests/cases/study_femto.spef.txt] carry\[1\]]
} -result {3.12e-18}

test study-4.3 {a SPEF without a capacitance unit fails} -body {
    study::spef tests/cases/study_no_unit.spef.txt
} -returnCodes error -result {tests/cases/study_no_unit.spef.txt: *D_NET before *C_UNIT}

test study-4.4 {a garbled total fails} -body {
    study::spef tests/cases/study_garbled.spef.txt
} -returnCodes error -result {tests/cases/study_garbled.spef.txt: garbled line '*D_NET *2 0.00x5'}

test study-4.5 {a net given twice fails} -body {
    study::spef tests/cases/study_twice.spef.txt
} -returnCodes error -result {tests/cases/study_twice.spef.txt: two *D_NET sections for carry[1]}

test study-4.6 {adder instances and their nets, escaped names included} -body {
    study::adders [text study_routed.v]
} -result {adder0 {hapra_mafa_1 {A {a_q[0]} B {b_q[0]} CI {carry[0]} CO {carry[1]} S {sum[0]}}} adder1_half {sg13g2_xor2_1 {A {a_q[1]} B {b_q[1]} X adder1_p}}}

test study-4.8 {an instance name written against its parenthesis} -body {
    dict keys [study::adders "module x (a);\n  hapra_mafa_1 adder0(.A(a), .B(b));\nendmodule\n"]
} -result adder0

test study-4.9 {a kept run is reused only with the same deck and a log that ngspice finished} -body {
    set folder [file join $::scratch kept]
    file mkdir $folder
    foreach {name text} {deck.sp "deck\n" wave.dat "time\n" deck.log "end sum_0 0\nngspice-45 done\n"} {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set finished [study::cached $folder deck]
    set other [study::cached $folder other]
    set channel [open [file join $folder deck.log] w]
    puts -nonewline $channel "end sum_0 0\n"
    close $channel
    list $finished $other [study::cached $folder deck]
} -result {1 0 0}

test study-4.7 {a netlist without adders fails} -body {
    study::adders "module x (a);\n  sg13g2_inv_1 u1 (.A(a), .Y(b));\nendmodule\n"
} -returnCodes error -result {no adder instance in the netlist}

# deck
test study-5.1 {only the inputs that rise are summed, and each source starts at its old level} -body {
    set block [dict create name small adders {} cells {} inputs {carry[0] a_q[0] b_q[0]} outputs {sum[0]} \
        between {sum[0]} wires {} load 2.5e-15]
    set study::width 1
    set deck [study::deck $block [dict get $char::corners tt] {1 0 0} {0 1 1} 1e-9 1e-11]
    set study::width 16
    list [regexp -all -inline {v\S+ \S+ 0 pwl\([^)]*\)} $deck] [regexp -inline {let irise = [^\n]*} $deck]
} -result {{{vcarry_0 carry_0 0 pwl(0 0.0 83.3333p 1.2)} {va_q_0 a_q_0 0 pwl(0 1.2 83.3333p 0.0)} {vb_q_0 b_q_0 0 pwl(0 0.0 83.3333p 1.2)}} {{let irise = 0*time + i(vcarry_0) + i(vb_q_0)}}}

test study-5.2 {a deck names the digests of the kit's models and of every netlist it includes} -body {
    set block [dict create name small adders {} cells [dict create hapra_mafa_1 [list [file normalize tests/cases/truth_maji.spice] {}]] \
        inputs {} outputs {} between {} wires {} load 2.5e-15]
    set deck [study::deck $block [dict get $char::corners tt] {0 0 0} {0 0 0} 1e-9 1e-11]
    list [regexp -all {\n\* models [0-9a-f]{64}\n} $deck] [regexp -all {\n\* [0-9a-f]{64}\n\.include } $deck]
} -result {1 1}

# window rule
test study-6.1 {a ripple just past the window less the margin fails, and one just inside passes} -body {
    set limit [expr {([dict get $study::windows tt] - $study::margin) * 1e12}]
    set summary [dict create tt [dict create rca16_exact [list ripple_rise [expr {$limit + 0.5}] ripple_fall [expr {$limit - 0.5}]] \
        rca16_ama4_k8 {ripple_rise 9000 ripple_fall {}}]]
    string map [list [format %.0f $limit] LIMIT [format %.0f [expr {$limit + 400}]] WINDOW] \
        [study::check_windows $summary tt {rca16_exact rca16_ama4_k8}]
} -result {{rca16_exact at tt: longest ripple LIMIT ps and the 400 ps margin exceed the WINDOW ps window}}

test study-6.2 {a full chain without a crossing in its ripple fails} -body {
    study::check_windows [dict create tt [dict create rca16_kit {ripple_rise {} ripple_fall 100}]] tt rca16_kit
} -result {{rca16_kit at tt: no output crosses 50% in the longest ripple with ci rising}}

# second sources
test study-7.1 {mean absolute error and its standard error by hand} -body {
    rounded {*}[second::histogram_error [text study_histogram.txt]]
} -result {2 1.2247 4}

test study-7.2 {a garbled histogram fails} -body {
    second::histogram_error [text study_histogram_garbled.txt]
} -returnCodes error -result {garbled histogram line '0 two'}

test study-7.3 {the sample just past four standard errors of the exact figure fails, on either side} -body {
    list [second::error_problems b {mean 3.7 error 0.02 exact 3.619}] \
        [second::error_problems b {mean 3.538 error 0.02 exact 3.619}] \
        [second::error_problems b {mean 3.68 error 0.02 exact 3.619}]
} -result {{{b: mean absolute error 3.7000 over the seeded pairs is 0.0810 from the exact 3.6190, past four standard errors (0.0800)}} {{b: mean absolute error 3.5380 over the seeded pairs is 0.0810 from the exact 3.6190, past four standard errors (0.0800)}} {}}

test study-7.4 {the exact figure of rca16_ama2_k4 is 1852/512} -body {
    second::exact_error [second::reference {mae rca16_ama2_k4}]
} -result 3.6171875

test study-7.5 {10 fF moves the settled energy: within 10% on the rising net, under a tenth on the falling} -body {
    list [second::probe_problems 15.7e-15 1.3e-15 14.4e-15] [second::probe_problems 13.1e-15 -1.3e-15 14.4e-15] \
        [second::probe_problems 15.9e-15 0 14.4e-15] [second::probe_problems 12.9e-15 0 14.4e-15] \
        [second::probe_problems 14.4e-15 1.45e-15 14.4e-15]
} -result {{} {} {{10 fF on a rising net moved the settled energy by 15.90 fJ, not 14.40 fJ within 10%}} {{10 fF on a rising net moved the settled energy by 12.90 fJ, not 14.40 fJ within 10%}} {{10 fF on a falling net moved the settled energy by 1.45 fJ, a tenth of C V^2 or more}}}

test study-7.6 {a probe that swaps the rising and falling nets fails} -body {
    llength [second::probe_problems 0.2e-15 14.4e-15 14.4e-15]
} -result 2

test study-7.7 {sites from the Liberty area and from the LEF size} -body {
    list [second::liberty_sites [text study_cells.lib] hapra_small] [second::liberty_sites [text study_cells.lib] sg13g2_small] \
        [second::lef_sites [text study_cells.lef] hapra_small] [second::lef_sites [text study_cells.lef] sg13g2_small]
} -result {10 3 10 3}

test study-7.8 {an area that is no whole number of sites fails} -body {
    second::liberty_sites [text study_cells.lib] sg13g2_odd
} -returnCodes error -result {sg13g2_odd: area 5.0 is not a whole number of sites}

test study-7.9 {a cell missing from the LEF fails} -body {
    second::lef_sites [text study_cells.lef] hapra_other
} -returnCodes error -result {no SIZE of hapra_other in the LEF}

test study-7.10 {a figure just past 30% of its estimate fails on either side, and one just inside passes} -body {
    list [second::within energy 131e-15 100e-15 0.3] [second::within energy 69e-15 100e-15 0.3] \
        [second::within energy 129e-15 100e-15 0.3]
} -result {{{energy 131.0 fJ is more than 30% from the estimate of 100.0 fJ}} {{energy 69.0 fJ is more than 30% from the estimate of 100.0 fJ}} {}}

test study-7.11 {an energy at half or twice the estimate fails} -body {
    list [llength [second::within energy 50e-15 100e-15 0.3]] [llength [second::within energy 200e-15 100e-15 0.3]]
} -result {1 1}

# options
test study-9.1 {vector counts of each corner} -body {
    study::counts tt=200,ss=100 {tt ss}
} -result {tt 200 ss 100}

test study-9.2 {a corner without a count fails} -body {
    study::counts tt=20 {tt ff}
} -returnCodes error -result {no vector count for corner ff}

test study-9.5 {a count with a leading zero fails, since Tcl would read it as octal} -body {
    study::counts tt=010 tt
} -returnCodes error -result {vector count 'tt=010' is not CORNER=N with N of 2 or more}

test study-9.3 {a garbled count and a count under two fail} -body {
    list [catch {study::counts tt=2x tt} one] $one [catch {study::counts tt=1 tt} other] $other
} -result {1 {vector count 'tt=2x' is not CORNER=N with N of 2 or more} 1 {vector count 'tt=1' is not CORNER=N with N of 2 or more}}

test study-9.4 {the seeded pairs are those of the reference, and 20 of them are the first of 200} -body {
    set few [study::pairs 21 1]
    set many [study::pairs 201 1]
    list [llength $few] [expr {$few eq [lrange $many 0 20]}] [lindex $few 0]
} -result [list 21 1 [string trim [exec python3 model/reference.py pairs 1 1]]]

# rca16_exact_2 beside the baselines
test study-10.1 {rca16_exact_2 is set against both baselines and never against a variant} -body {
    report::pairs {rca16_exact rca16_exact_2 rca16_kit rca16_ama2_k8 rca16_ama3_k8}
} -result {rca16_exact_2 rca16_exact rca16_kit rca16_exact rca16_ama2_k8 rca16_exact rca16_ama3_k8 rca16_exact rca16_exact_2 rca16_kit rca16_ama2_k8 rca16_kit rca16_ama3_k8 rca16_kit rca16_ama2_k8 rca16_ama3_k8}

test study-10.2 {rca16_exact_2 has a full carry chain and an error of exactly 0} -body {
    set error [second::mean_absolute_error rca16_exact_2]
    list [study::cut rca16_exact_2] [study::cut rca16_ama4_k4] [dict get $error mean] [dict get $error error] \
        [dict get $error exact] [second::error_problems rca16_exact_2 $error]
} -result {0 1 0.0 0.0 0.0 {}}

test study-10.3 {rca16_exact_2 has its own row at every corner} -body {
    set item [dict create count 2 missing 0 mean_delay 500.0 median_delay 500.0 mean_energy 100.0 \
        median_energy 100.0 mean_input 10.0 mean_settled 120.0 ripple_rise 900.0 ripple_fall 950.0 \
        error {mean 0.0 error 0.0 exact 0.0} edp 25.0 sites 432]
    set summary {}
    foreach corner {tt ss} {
        foreach block {rca16_exact rca16_exact_2 rca16_kit} {
            dict set summary $corner $block $item
        }
    }
    llength [regexp -all -inline -line {^rca16_exact_2 .* 0\.0000 +25 +432$} [report::text $summary {tt ss} {rca16_exact rca16_exact_2 rca16_kit}]]
} -result 2

# statistics of the report
test study-8.1 {energy times delay squared of one mean pair by hand: 150 fJ and 2.5 ns give 937.5 fJ ns^2} -body {
    statistics::edp 150 [expr {2500 / 1000.0}]
} -result 937.5

test study-8.2 {a paired difference against the baseline, in the report's words} -body {
    set summary [dict create tt [dict create one {delay {10 12 14 13} energy {1 2 3 4}} two {delay {11 12 15 13} energy {1 2 3 4}}]]
    lrange [report::difference $summary tt one two delay] 0 1
} -result {4 {-0.5 ± 0.3, not resolved}}

test study-8.3 {a paired difference past two standard errors is resolved} -body {
    set summary [dict create tt [dict create one {delay {10 12 14 13} energy {1 2 3 4}} two {delay {11 12 15 15} energy {1 2 3 4}}]]
    lrange [report::difference $summary tt one two delay] 0 1
} -result {4 {-1.0 ± 0.4, resolved}}

cleanupTests
