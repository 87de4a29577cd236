package require tcltest
namespace import ::tcltest::*

source bench/truth.tcl
set table [switchlevel::load cells/topology.tcl]
set cases [file normalize tests/cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hapra-truth-[pid]]
file delete -force $scratch

# the interpreter itself, because python3 on PATH may be a shim that needs more of PATH
set python [exec python3 -c {import sys; print(sys.executable)}]

proc text {name} {
    set channel [open tests/cases/$name]
    set text [read $channel]
    close $channel
    return $text
}

proc reference {name inputs outputs} {
    truth::reference [text truth_table_$name.txt] $inputs $outputs
}

proc samples {name nets} {
    truth::samples tests/cases/$name $nets 65
}

# levels of a three-input cell over the whole visit order
proc rows {name nets vdd} {
    set samples [dict remove [samples $name [concat $nets VDD]] VDD]
    truth::rows $samples [truth::order 8] {A B CI} $vdd
}

# one output Y of a two-input cell, low in every step but those given
proc steps {high} {
    set values [lrepeat 17 0]
    dict for {step value} $high {
        lset values $step $value
    }
    dict create Y $values
}

# rows of levels from a compact form, one string of output bits per row
proc levels {nets rows} {
    lmap row $rows {
        set levels {}
        foreach net $nets bit [split $row {}] {
            dict set levels $net $bit
        }
        set levels
    }
}

# the bench as signoff runs it, with a stand-in ngspice in front of PATH unless log is empty
proc bench {name netlist log status cell {overrides {}}} {
    global cases scratch
    set directory [file join $scratch $name]
    file mkdir [file join $directory bin]
    if {$log ne ""} {
        file link -symbolic [file join $directory bin ngspice] [file join $cases truth_ngspice.sh]
    }
    file link -symbolic [file join $directory bin python3] $::python
    set path [file join $directory bin]
    if {$log ne ""} {
        append path : $::env(PATH)
    }
    set settings [dict merge [dict create PATH $path SIGNOFF_DIR $directory SIGNOFF_VDD 1.08 \
        SIGNOFF_HEADER [file join $cases truth_header.spice] \
        SIGNOFF_NETLIST [file join $cases $netlist] \
        TRUTH_LOG [file join $cases $log] TRUTH_STATUS $status \
        reference [file join $cases truth_reference.py]] $overrides]
    set environment [lmap {key value} [dict remove $settings reference] {string cat $key = $value}]
    set pipe [open |[list env {*}$environment [info nameofexecutable] bench/truth.tcl \
        --reference [dict get $settings reference] $cell 2>@1]]
    set output [read -nonewline $pipe]
    set code 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code [split $output \n]
}

# levels at the band edges, at both corners' supplies
test truth-1.1 {1.20 V: 11% is X, 10% and below are 0} -body {
    lmap value {0.132 0.120 0.06 0 -0.01} {truth::level $value 1.2}
} -result {X 0 0 0 0}

test truth-1.2 {1.20 V: 89% is X, 90% and above are 1} -body {
    lmap value {1.068 1.080 1.15 1.2 1.21} {truth::level $value 1.2}
} -result {X 1 1 1 1}

test truth-1.3 {1.08 V: 11% is X, 10% and below are 0} -body {
    lmap value {0.1188 0.108 0.05 0} {truth::level $value 1.08}
} -result {X 0 0 0}

test truth-1.4 {1.08 V: 89% is X, 90% and above are 1} -body {
    lmap value {0.9612 0.972 1.0 1.08} {truth::level $value 1.08}
} -result {X 1 1 1}

test truth-1.5 {a millivolt past either band edge is X} -body {
    list [truth::level 0.109 1.08] [truth::level 0.971 1.08] [truth::level 0.121 1.2] [truth::level 1.079 1.2]
} -result {X X X X}

test truth-1.6 {a sample that is no number fails} -body {
    truth::level 1.2x 1.2
} -returnCodes error -result {sample 1.2x is not a number}

# ngspice output
test truth-2.1 {every sample of a good run is read} -body {
    set samples [samples truth_mafa.out {S CO VDD}]
    list [lindex [dict get $samples S] 3] [lindex [dict get $samples CO] 64] [llength [dict get $samples VDD]]
} -result {2.04826E-07 5.19551E-08 65}

test truth-2.2 {a garbled sample line (O for 0 in S, step 3) fails} -body {
    samples truth_garbled.out {S CO VDD}
} -returnCodes error -result {garbled sample line 'sample S 3 2.04826E-O7'}

test truth-2.3 {a missing step sample (S in step 5) fails} -body {
    samples truth_missing.out {S CO VDD}
} -returnCodes error -result {no sample of S in step 5}

test truth-2.4 {a failed measure fails on the error line that ngspice prints for it} -body {
    samples truth_meas_failed.out {S CO VDD}
} -returnCodes error -result {ngspice: Error: measure  v_co_64  find(AT) : out of interval}

test truth-2.5 {an ngspice error line fails} -body {
    samples truth_error.out {S CO VDD}
} -returnCodes error -result {ngspice: Error: no such vector v(q)}

test truth-2.6 {an empty output file fails} -body {
    samples truth_empty.out {S CO VDD}
} -returnCodes error -result {ngspice output tests/cases/truth_empty.out is empty}

test truth-2.7 {a missing output file fails} -body {
    samples truth_absent.out {S CO VDD}
} -returnCodes error -result {no ngspice output tests/cases/truth_absent.out}

test truth-2.8 {a sample of a net that is not an output fails} -body {
    samples truth_mafa.out {S VDD}
} -returnCodes error -result {garbled sample line 'sample CO 0 5.22704E-08'}

test truth-2.9 {a sample line without a value (CO, step 64) fails} -body {
    samples truth_novalue.out {S CO VDD}
} -returnCodes error -result {garbled sample line 'sample CO 64'}

test truth-2.10 {a second sample of a step (S, step 3) fails} -body {
    samples truth_twice.out {S CO VDD}
} -returnCodes error -result {second sample of S in step 3}

test truth-2.11 {a sample past the last step fails} -body {
    truth::samples tests/cases/truth_mafa.out {S CO VDD} 64
} -returnCodes error -result {sample of CO in step 64, past the last step 63}

test truth-2.12 {a supply within 1 mV of the corner's passes on either side} -body {
    truth::supply {1.08 1.0809 1.0791} 1.08
} -result {}

test truth-2.13 {a supply just over 1 mV above the corner's fails} -body {
    truth::supply {1.08 1.0811} 1.08
} -returnCodes error -result {supply at 1.0811 V in step 1, not the corner's 1.08 V}

test truth-2.14 {a supply just over 1 mV below the corner's fails} -body {
    truth::supply {1.0789 1.08} 1.08
} -returnCodes error -result {supply at 1.0789 V in step 0, not the corner's 1.08 V}

# reference tables
test truth-3.1 {a good table gives one row per input code} -body {
    set rows [reference hapra_mafa_1 {A B CI} {CO S}]
    list [llength $rows] [lindex $rows 3] [lindex $rows 7]
} -result {8 {S 0 CO 1} {S 1 CO 1}}

test truth-3.2 {outputs may come in any order} -body {
    expr {[reference swapped {A B CI} {CO S}] eq [lmap row [reference hapra_mafa_1 {A B CI} {CO S}] {
        dict create CO [dict get $row CO] S [dict get $row S]
    }]}
} -result 1

test truth-3.3 {a row with the wrong number of fields fails} -body {
    reference fields {A B CI} {CO S}
} -returnCodes error -result {reference row '0 1 1 0' has 4 fields, expected 5}

test truth-3.4 {a value other than 0 or 1 fails} -body {
    reference value {A B CI} {CO S}
} -returnCodes error -result {reference row '1 0 1 0 2' holds 2}

test truth-3.5 {a header with another input name fails} -body {
    reference header {A B CI} {CO S}
} -returnCodes error -result {reference header 'A B C S CO' does not name inputs A B CI and outputs CO S}

test truth-3.6 {the majority cell's table for the full adder fails} -body {
    reference hapra_maji_1 {A B CI} {CO S}
} -returnCodes error -result {reference header 'A B C Y' does not name inputs A B CI and outputs CO S}

test truth-3.7 {rows out of binary order fail} -body {
    reference order {A B CI} {CO S}
} -returnCodes error -result {reference row '0 1 1 0 1' is out of binary order}

test truth-3.8 {a table with seven rows fails} -body {
    reference short {A B CI} {CO S}
} -returnCodes error -result {reference table has 7 rows, expected 8}

test truth-3.9 {an empty table fails} -body {
    reference empty {A B CI} {CO S}
} -returnCodes error -result {reference table is empty}

# counting
set exact [reference full_adder {A B CI} {CO S}]

test truth-4.1 {the simulated adder matches its table in every step} -body {
    lassign [rows truth_mafa.out {S CO} 1.2] levels lines
    list [truth::differ $levels $exact {S CO}] [truth::differ $levels $exact S] [truth::differ $levels $exact CO] $lines
} -result {0 0 0 {}}

test truth-4.2 {one row wrong in S only} -body {
    set levels [levels {S CO} {00 10 10 01 10 01 11 11}]
    list [truth::differ $levels $exact {S CO}] [truth::differ $levels $exact S] [truth::differ $levels $exact CO]
} -result {1 1 0}

test truth-4.3 {one row wrong in both outputs} -body {
    set levels [levels {S CO} {00 10 10 01 01 01 01 11}]
    list [truth::differ $levels $exact {S CO}] [truth::differ $levels $exact S] [truth::differ $levels $exact CO]
} -result {1 1 1}

test truth-4.4 {one row wrong in S and another in CO} -body {
    set levels [levels {S CO} {01 10 10 01 00 01 01 11}]
    list [truth::differ $levels $exact {S CO}] [truth::differ $levels $exact S] [truth::differ $levels $exact CO]
} -result {2 1 1}

test truth-4.5 {an X never equals a reference value} -body {
    set levels [levels {S CO} {X0 10 10 01 10 0X 01 11}]
    list [truth::differ $levels $exact {S CO}] [truth::differ $levels $exact S] [truth::differ $levels $exact CO]
} -result {2 1 1}

test truth-4.6 {approximation 2 matches its own table and has two S errors} -body {
    set levels [levels {S CO} {10 10 10 01 10 01 01 01}]
    set own [reference ama2 {A B CI} {CO S}]
    list [truth::differ $levels $own {S CO}] [truth::differ $levels $exact S] [truth::differ $levels $exact CO]
} -result {0 2 0}

test truth-4.7 {samples between the bands (S in step 4, CO in step 57) are X, counted and named} -body {
    lassign [rows truth_mid.out {S CO} 1.2] levels lines
    list [truth::differ $levels $exact {S CO}] $lines
} -result {2 {{row 2 (A=0 B=1 CI=0): S reads 1 after row 1 (1.2 V), row 2 (1.2 V), row 3 (1.2 V), row 4 (1.2 V), row 5 (1.2 V), row 6 (1.2 V), row 7 (1.2 V) and X after row 0 (0.132 V)} {row 6 (A=1 B=1 CI=0): CO reads 1 after row 0 (1.2 V), row 1 (1.2 V), row 2 (1.2 V), row 3 (1.2 V), row 4 (1.2 V), row 6 (1.2 V), row 7 (1.2 V) and X after row 5 (0.662 V)}}}

# transistor counts
test truth-5.1 {the hand-written netlist holds the table's count} -body {
    set count [truth::transistors [text truth_maji.spice] hapra_maji_1]
    list $count [truth::planned $table hapra_maji_1] [truth::mismatch $count [truth::planned $table hapra_maji_1]]
} -result {10 10 0}

test truth-5.2 {a device more and a device less give the same mismatch} -body {
    set planned [truth::planned $table hapra_maji_1]
    lmap name {truth_maji_extra truth_maji_short} {
        truth::mismatch [truth::transistors [text $name.spice] hapra_maji_1] $planned
    }
} -result {1 1}

test truth-5.3 {the mismatch is the same in both orders} -body {
    list [truth::mismatch 11 10] [truth::mismatch 10 11] [truth::mismatch 9 10] [truth::mismatch 10 9]
} -result {1 1 1 1}

test truth-5.4 {m=2 counts as two devices} -body {
    truth::transistors [text truth_maji_multiplier.spice] hapra_maji_1
} -result 10

test truth-5.5 {an instance of another cell fails} -body {
    truth::transistors [text truth_maji_instance.spice] hapra_maji_1
} -returnCodes error -result {hapra_maji_1: X6 is an instance of other_inv_1, not a transistor}

test truth-5.6 {a netlist without the cell's .subckt fails} -body {
    truth::transistors [text truth_maji_none.spice] hapra_maji_1
} -returnCodes error -result {hapra_maji_1: no .subckt in the netlist}

test truth-5.7 {a .subckt without .ends fails} -body {
    truth::transistors [text truth_maji_unclosed.spice] hapra_maji_1
} -returnCodes error -result {hapra_maji_1: no .ends in the netlist}

test truth-5.8 {a cell with no transistors fails} -body {
    truth::transistors [text truth_maji_empty.spice] hapra_maji_1
} -returnCodes error -result {hapra_maji_1: no transistors in the netlist}

test truth-5.9 {a cell missing from the topology table fails} -body {
    truth::planned $table hapra_nocell_1
} -returnCodes error -result {hapra_nocell_1: not in the topology table}

test truth-5.10 {every built cell has its planned count in the topology table} -body {
    # hapra_mafa_2 holds three fingers where the plan's count of 38 took two, for the 0.9 ripple aim
    set planned {hapra_mafa_1 28 hapra_maji_1 10 hapra_ama2_1 16 hapra_ama4_1 15 hapra_ama1_1 20 hapra_ama3_1 13 hapra_mafa_2 46}
    lmap cell [dict get $table cells] {
        if {![dict exists $planned $cell]} {
            list $cell unplanned
        } elseif {[truth::planned $table $cell] != [dict get $planned $cell]} {
            list $cell [truth::planned $table $cell]
        } else continue
    }
} -result {}

# deck and init file
test truth-6.1 {the cell is placed with the ports in the netlist's order} -body {
    set ports [lindex [truth::subckt [text truth_maji_order.spice] hapra_maji_1] 0]
    set deck [split [truth::deck hapra_maji_1 $ports {A B C} Y header.spice cells.spice] \n]
    lsearch -inline $deck xdut*
} -result {xdut A B C Y VDD VSS hapra_maji_1}

test truth-6.2 {two inputs follow the visit order, first input most significant} -body {
    set deck [split [truth::deck hapra_ha_1 {S C A B VDD VSS} {A B} {S C} header.spice cells.spice] \n]
    list [lsearch -inline $deck "vA *"] [lsearch -inline $deck "vB *"] [lsearch -inline $deck "tran *"]
} -result {{vA A 0 pwl(0 0 8000p 0 8100p {vdd} 10000p {vdd} 10100p 0 12000p 0 12100p {vdd} 14000p {vdd} 14100p 0 18000p 0 18100p {vdd} 20000p {vdd} 20100p 0 22000p 0 22100p {vdd} 32000p {vdd} 32100p 0)} {vB B 0 pwl(0 0 4000p 0 4100p {vdd} 6000p {vdd} 6100p 0 12000p 0 12100p {vdd} 18000p {vdd} 18100p 0 20000p 0 20100p {vdd} 24000p {vdd} 24100p 0 28000p 0 28100p {vdd} 32000p {vdd} 32100p 0)} {tran 20p 34000p}}

test truth-6.3 {every output and the supply are sampled at the end of every step} -body {
    set deck [split [truth::deck hapra_maji_1 {Y A B C VDD VSS} {A B C} Y header.spice cells.spice] \n]
    list [llength [lsearch -all $deck "meas tran *"]] [lsearch -inline $deck "meas tran v_Y_64 *"] \
        [lsearch -inline $deck "echo *sample VDD 64 *"] [lsearch -inline $deck "tran *"] [lindex $deck 0]
} -result {130 {meas tran v_Y_64 find v(Y) at=129900p} {echo "sample VDD 64 $&v_VDD_64"} {tran 20p 130000p} {* truth bench of hapra_maji_1, written by bench/truth.tcl}}

test truth-6.7 {three inputs read at the end of each step give the visit order} -body {
    set deck [split [truth::deck hapra_maji_1 {Y A B C VDD VSS} {A B C} Y header.spice cells.spice] \n]
    set sources [lmap net {A B C} {
        regexp {pwl\((.*)\)} [lsearch -inline $deck "v$net *"] -> points
        string map {p {}} $points
    }]
    set codes {}
    for {set step 0} {$step < 65} {incr step} {
        set time [expr {($step + 1) * 2000 - 100}]
        set code 0
        foreach points $sources {
            foreach {start value} $points {
                if {$start > $time} break
                set level [expr {$value eq "vdd"}]
            }
            set code [expr {2 * $code + $level}]
        }
        lappend codes $code
    }
    expr {$codes eq [truth::order 8]}
} -result 1

test truth-6.4 {the init file runs one thread and loads the four models by full path} -body {
    set lines [split [truth::spiceinit [text truth_header.spice] $env(PDK_ROOT)] \n]
    list [lindex $lines 1] [llength [lsearch -all $lines "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi"]]
} -result {{set num_threads=1} 4}

test truth-6.5 {a model that the header loads is not loaded again} -body {
    set text [truth::spiceinit [text truth_header_osdi.spice] $env(PDK_ROOT)]
    list [regexp {psp103\.osdi} $text] [regexp {psp103_nqs\.osdi} $text]
} -result {0 1}

test truth-6.6 {a kit root without the models fails} -body {
    truth::spiceinit "" /nonexistent
} -returnCodes error -result {no OSDI model /nonexistent/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi}

# whole runs with a stand-in ngspice; a failure prints no figure
test truth-7.1 {a good run prints both figures of the majority cell} -body {
    bench good truth_maji.spice truth_maji.out 0 hapra_maji_1
} -result {0 {{mismatch_rows = 0} {transistors = 10} {transistor_mismatch = 0}}}

test truth-7.2 {an output between the bands (Y in step 23) is named and counted} -body {
    bench mid truth_maji.spice truth_maji_mid.out 0 hapra_maji_1
} -result {0 {{hapra_maji_1 row 5 (A=1 B=0 C=1): Y reads 0 after row 0 (7.69513E-05 V), row 2 (7.63109E-05 V), row 3 (7.37687E-05 V), row 4 (7.64537E-05 V), row 5 (3.48999E-05 V), row 6 (2.38918E-05 V), row 7 (7.351E-05 V) and X after row 1 (0.54 V)} {mismatch_rows = 1} {transistors = 10} {transistor_mismatch = 0}}}

test truth-7.3 {a device more is counted against the table} -body {
    bench extra truth_maji_extra.spice truth_maji.out 0 hapra_maji_1
} -result {0 {{mismatch_rows = 0} {transistors = 11} {transistor_mismatch = 1}}}

test truth-7.4 {ngspice exiting non-zero fails} -body {
    lassign [bench crash truth_maji.spice truth_maji.out 1 hapra_maji_1] code lines
    list $code [string match "truth: ngspice failed*" [lindex $lines 0]] [llength $lines]
} -result {1 1 1}

test truth-7.5 {ngspice missing from PATH fails} -body {
    lassign [bench absent truth_maji.spice "" 0 hapra_maji_1] code lines
    list $code [string match "truth: ngspice failed*" [lindex $lines 0]] [llength $lines]
} -result {1 1 1}

test truth-7.6 {a garbled ngspice output (O for 0 in Y, step 6) fails} -body {
    bench garbled truth_maji.spice truth_maji_garbled.out 0 hapra_maji_1
} -result {1 {{truth: garbled sample line 'sample Y 6 2.50144E-O6'}}}

test truth-7.7 {a supply off the corner's voltage (1.2 V in step 4) fails} -body {
    bench supply truth_maji.spice truth_maji_supply.out 0 hapra_maji_1
} -result {1 {{truth: supply at 1.2 V in step 4, not the corner's 1.08 V}}}

test truth-7.8 {a failing reference command fails} -body {
    lassign [bench failing truth_maji.spice truth_maji.out 0 hapra_maji_1 \
        [list reference [file join $cases truth_absent.py]]] code lines
    list $code [lindex $lines end]
} -result [list 1 "truth: reference command python3 $cases/truth_absent.py table hapra_maji_1 failed (child process exited abnormally)"]

test truth-7.9 {an unparsable reference table fails} -body {
    bench unparsable truth_maji.spice truth_maji.out 0 hapra_maji_1 \
        [list reference [file join $cases truth_reference_garbled.py]]
} -result {1 {{truth: reference row '0 1 1 x' holds x}}}

test truth-7.10 {a cell missing from the topology table fails} -body {
    bench nocell truth_maji.spice truth_maji.out 0 hapra_nocell_1
} -result {1 {{truth: hapra_nocell_1: not in the topology table}}}

test truth-7.11 {a netlist without the cell fails} -body {
    bench none truth_maji_none.spice truth_maji.out 0 hapra_maji_1
} -result {1 {{truth: hapra_maji_1: no .subckt in the netlist}}}

test truth-7.12 {a netlist port missing from the table fails} -body {
    bench port truth_maji_port.spice truth_maji.out 0 hapra_maji_1
} -result {1 {{truth: hapra_maji_1: netlist ports Z A B C VDD VSS differ from the table's Y A B C VDD VSS}}}

test truth-7.13 {an unset supply variable fails} -body {
    bench unset truth_maji.spice truth_maji.out 0 hapra_maji_1 {SIGNOFF_VDD {}}
} -result {1 {{truth: SIGNOFF_VDD is not set}}}

test truth-7.14 {an output that floats in one row and keeps its charge is named and counted} -body {
    bench pullup truth_maji_pullup.spice truth_maji_pullup.out 0 hapra_maji_1
} -result {0 {{hapra_maji_1 row 1 (A=0 B=0 C=1): Y reads 0 after row 1 (-0.109792 V), row 3 (-0.0928206 V), row 5 (-0.0362258 V), row 6 (-0.0108085 V), row 7 (-0.108803 V) and 1 after row 0 (1.06788 V), row 4 (0.996264 V) and X after row 2 (0.959275 V)} {mismatch_rows = 1} {transistors = 9} {transistor_mismatch = 1}}}

test truth-7.15 {a run without the last step's sample (Y, step 64) fails} -body {
    bench missing truth_maji.spice truth_maji_missing.out 0 hapra_maji_1
} -result {1 {{truth: no sample of Y in step 64}}}

# visit order and rows read over several steps
test truth-8.1 {every ordered pair of rows follows once, for two and three inputs} -body {
    lmap count {4 8} {
        set order [truth::order $count]
        set pairs {}
        foreach from [lrange $order 0 end-1] to [lrange $order 1 end] {
            dict incr pairs $from,$to
        }
        set missing 0
        for {set from 0} {$from < $count} {incr from} {
            for {set to 0} {$to < $count} {incr to} {
                if {![dict exists $pairs $from,$to]} {
                    incr missing
                }
            }
        }
        list [llength $order] [dict size $pairs] $missing [lindex $order end]
    }
} -result {{17 16 0 0} {65 64 0 0}}

test truth-8.2 {the two-input order} -body {
    truth::order 4
} -result {0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0}

# two-input AND; row 1 is visited in steps 2, 7, 8 and 10, after rows 0, 3, 1 and 2
set and [list {Y 0} {Y 0} {Y 0} {Y 1}]
set high {6 1.2 11 1.2 14 1.2 15 1.2}

test truth-8.3 {a row read 0 after one row and 1 after another is X, counted and named} -body {
    lassign [truth::rows [steps [dict merge $high {7 1.2}]] [truth::order 4] {A B} 1.2] levels lines
    list [lindex $levels 1] [truth::differ $levels $and Y] $lines
} -result {{Y X} 1 {{row 1 (A=0 B=1): Y reads 0 after row 0 (0 V), row 1 (0 V), row 2 (0 V) and 1 after row 3 (1.2 V)}}}

test truth-8.4 {the same row read 1 in its first step and 0 later is X too} -body {
    lassign [truth::rows [steps [dict merge $high {2 1.2}]] [truth::order 4] {A B} 1.2] levels lines
    list [lindex $levels 1] [truth::differ $levels $and Y] $lines
} -result {{Y X} 1 {{row 1 (A=0 B=1): Y reads 0 after row 1 (0 V), row 2 (0 V), row 3 (0 V) and 1 after row 0 (1.2 V)}}}

test truth-8.5 {rows read alike in every step give their level and no line} -body {
    lassign [truth::rows [steps $high] [truth::order 4] {A B} 1.2] levels lines
    list $levels [truth::differ $levels $and Y] $lines
} -result {{{Y 0} {Y 0} {Y 0} {Y 1}} 0 {}}

test truth-8.6 {the first step is read after the start} -body {
    lassign [truth::rows [steps [dict merge $high {0 0.6}]] [truth::order 4] {A B} 1.2] levels lines
    list [lindex $levels 0] $lines
} -result {{Y X} {{row 0 (A=0 B=0): Y reads 0 after row 0 (0 V), row 1 (0 V), row 2 (0 V), row 3 (0 V) and X after the start (0.6 V)}}}

test truth-8.7 {a row that no step visits fails} -body {
    truth::rows [dict create Y {0 0 0 0}] {0 1 0 2} {A B} 1.2
} -returnCodes error -result {row 3 (A=1 B=1) is visited by no step}

test truth-8.8 {the first row unvisited fails too} -body {
    truth::rows [dict create Y {0 0 0 0}] {1 2 3 1} {A B} 1.2
} -returnCodes error -result {row 0 (A=0 B=0) is visited by no step}

file delete -force $scratch
cleanupTests
