package require tcltest
namespace import ::tcltest::*

source bench/ripple.tcl
source cells/functions.tcl

set cases [file normalize tests/cases]
set scratch [file join [pwd] build tests ripple]
file delete -force $scratch
file mkdir $scratch

proc text {name} {
    set channel [open tests/cases/$name]
    set text [read $channel]
    close $channel
    return $text
}

proc rounded {args} {
    lmap value $args {format %.5g $value}
}

proc adder {cell} {
    global function
    ripple::cell $cell tests/cases/ripple_cell.spice $function($cell)
}

set kit [ripple::kit tests/cases/ripple_kit]

# a bound of one spec row of signoff/hapra.toml
proc limit {row bound} {
    set channel [open signoff/hapra.toml]
    set lines [split [read $channel] \n]
    close $channel
    set blocks {}
    set block {}
    foreach line $lines {
        if {[string match {\[\[*} $line]} {
            lappend blocks $block
            set block {}
        }
        lappend block $line
    }
    lappend blocks $block
    foreach block $blocks {
        if {[lindex $block 0] ne {[[spec]]} || "name = \"$row\"" ni $block} continue
        foreach line $block {
            if {[regexp "^$bound = (\\S+)$" $line -> value]} {
                return $value
            }
        }
    }
    error "spec row $row has no $bound"
}

# whether a figure meets its spec row
proc holds {row value} {
    set bounds 0
    foreach bound {min max} {
        if {[catch {limit $row $bound} edge]} continue
        incr bounds
        if {($bound eq "min" && $value < $edge) || ($bound eq "max" && $value > $edge)} {
            return 0
        }
    }
    if {!$bounds} {
        error "spec row $row has no bound"
    }
    return 1
}

# whether a second source meets the rows of its rise, fall and sense figures
proc agrees {rows bench other} {
    lassign [ripple::compare $bench $other] rise fall sense
    lassign $rows rise_row fall_row sense_row
    expr {[holds $rise_row [expr {abs($rise)}]] && [holds $fall_row [expr {abs($fall)}]] && [holds $sense_row $sense]}
}

proc edges {rise fall} {
    dict create rise [expr {$rise * 1e-12}] fall [expr {$fall * 1e-12}]
}

set liberty_rows {mafa_1_ripple_liberty_rise mafa_1_ripple_liberty_fall mafa_1_ripple_liberty_sense}
set gate_rows {kit_ripple_gate_rise kit_ripple_gate_fall kit_ripple_gate_sense}

# synthetic waves: every net a 50 ps ramp from one level to the next, net k of the chain starting
# k delays after CI of the first. The third adder draws a triangle of 1 fC from its supply on the
# rising edge and 2 fC on the falling one, CI of the third takes 10 fC in and out, CI of the fourth
# 8 fC. Nets named in stuck keep their first level.
proc ramp {time from} {
    set share [expr {($time - $from) / 50e-12}]
    expr {$share <= 0 ? 0.0 : $share >= 1 ? 1.0 : $share}
}

proc hat {time from charge} {
    set distance [expr {abs($time - $from - 0.5e-9)}]
    expr {$distance >= 0.5e-9 ? 0.0 : 2.0 * $charge / 1e-9 * (1 - $distance / 0.5e-9)}
}

proc chain_wave {adder state rise fall {stuck {}}} {
    set vdd 1.2
    set start $ripple::start
    set second [expr {$start + $ripple::window}]
    set phases [list [ripple::chain $adder $state 0] [ripple::chain $adder $state 1] [ripple::chain $adder $state 0]]
    set times {}
    for {set index 0} {$index <= 820} {incr index} {
        lappend times [expr {$index * 5e-12}]
    }
    set wave [dict create time $times]
    foreach net {c0 c1 c2 c3 c4 c5 s1 s2 s3 s4 s5} {
        set position [string index $net 1]
        if {$net eq "c0"} {
            set levels {0 1 0}
        } else {
            set levels [lmap phase $phases {dict get $phase $net}]
        }
        if {$net in $stuck} {
            set levels [lrepeat 3 [lindex $levels 0]]
        }
        lassign $levels first middle last
        dict set wave v($net) [lmap time $times {
            if {$time < $second} {
                expr {$vdd * ($first + ($middle - $first) * [ramp $time [expr {$start + $position * $rise}]])}
            } else {
                expr {$vdd * ($middle + ($last - $middle) * [ramp $time [expr {$second + $position * $fall}]])}
            }
        }]
    }
    dict set wave i(vthird) [lmap time $times {expr {-[hat $time $start 1e-15] - [hat $time $second 2e-15]}}]
    dict set wave i(vci3) [lmap time $times {expr {[hat $time $start 10e-15] - [hat $time $second 10e-15]}}]
    dict set wave i(vci4) [lmap time $times {expr {[hat $time $start 8e-15] - [hat $time $second 8e-15]}}]
    return $wave
}

# the driving gate alone: inputs ramp at the start, outputs a delay later
proc gate_wave {vectors rise fall} {
    lassign $vectors rise_in rise_out fall_in fall_out
    set start $ripple::start
    set times {}
    for {set index 0} {$index <= 420} {incr index} {
        lappend times [expr {$index * 5e-12}]
    }
    dict create time $times \
        $rise_in [lmap time $times {expr {1.2 * [ramp $time $start]}}] \
        $rise_out [lmap time $times {expr {1.2 * [ramp $time [expr {$start + $rise}]]}}] \
        $fall_in [lmap time $times {expr {1.2 * (1 - [ramp $time $start])}}] \
        $fall_out [lmap time $times {expr {1.2 * (1 - [ramp $time [expr {$start + $fall}]])}}]
}

proc write_wave {path wave} {
    set names [dict keys $wave]
    set lines [list [join $names]]
    set columns [dict values $wave]
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        lappend lines [join [lmap column $columns {format %.9e [lindex $column $index]}]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# stand-in for ngspice inside the bench: each deck gets the wave of its adder and state from the
# delays given below, and its title is kept
rename energy::simulate energy::simulate_with_ngspice
proc energy::simulate {directory deck} {
    global titles delays gate kit
    set channel [open [file join $directory $deck.sp]]
    set text [read $channel]
    close $channel
    set title [lindex [split $text \n] 0]
    lappend titles $title
    if {![regexp -line {^wrdata (\S+) (.*)$} $text -> data vectors]} {
        error "no wrdata line in $deck.sp"
    }
    if {[regexp {^\* ripple bench, (\S+) chain under (.*), written} $title -> name label]} {
        set state {}
        foreach pair $label {
            lassign [split $pair =] net bit
            dict set state $net $bit
        }
        set adder [expr {$name eq "kit-gate" ? $kit : [adder $name]}]
        set wave [chain_wave $adder $state {*}[dict get $delays "$name $label"]]
    } else {
        set wave [gate_wave $vectors {*}$gate]
    }
    write_wave [file join $directory $data] $wave
}

proc run {cell second {liberty ripple_mafa.lib}} {
    global env scratch cases titles
    set titles {}
    set saved [array get env SIGNOFF_*]
    set directory [file join $scratch run]
    file delete -force $directory
    file mkdir $directory
    array set env [list SIGNOFF_DIR $directory SIGNOFF_HEADER [file join $cases ripple_header.spice] \
        SIGNOFF_NETLIST [file join $cases ripple_cell.spice] SIGNOFF_VDD 1.2 SIGNOFF_CORNER tt]
    set failed [catch {ripple::run $cell [dict create second $second liberty [file join $cases $liberty] \
        function "" kit [file join $cases ripple_kit]]} result]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
    if {$failed} {
        error $result
    }
    return $result
}

set kit_delays {{kit-gate A=0 B=1} {45e-12 47e-12} {kit-gate A=1 B=0} {45e-12 47e-12}}
set gate {46e-12 48e-12}

# propagate states
test ripple-1.1 {the exact carry propagates under A=0 B=1 and A=1 B=0, approximations 1 and 3 only under A=1 B=0} -body {
    lmap cell {hapra_mafa_1 hapra_ama2_1 hapra_ama1_1 hapra_ama3_1} {
        lmap state [ripple::states [adder $cell]] {ripple::label $state}
    }
} -result {{{A=0 B=1} {A=1 B=0}} {{A=0 B=1} {A=1 B=0}} {{A=1 B=0}} {{A=1 B=0}}}

test ripple-1.2 {the kit-gate adder's states come from its gates as the block writer wires them} -body {
    lmap state [ripple::states $kit] {ripple::label $state}
} -result {{A=0 B=1} {A=1 B=0}}

test ripple-1.3 {the carry of the kit-gate adder is on A1 of the a21o and B of the sum's xor2} -body {
    lmap item [dict get $kit instances] {
        lassign $item name master pins
        list $name $master [lmap {pin net} $pins {if {$net ne "CI"} continue; set pin}]
    }
} -result {{half sg13g2_xor2_1 {}} {sum sg13g2_xor2_1 B} {generate sg13g2_and2_1 {}} {carry sg13g2_a21o_1 A1}}

test ripple-1.4 {a cell whose CO never follows CI fails} -body {
    ripple::states [adder hapra_ama4_1]
} -returnCodes error -result {CO of the hapra_ama4_1 adder follows CI in no state of A and B}

test ripple-1.5 {a cell without CO fails} -body {
    adder hapra_maji_1
} -returnCodes error -result {hapra_maji_1 has no CO in its function}

# decks
proc deck_states {cell} {
    lmap {name state text} [ripple::decks [adder $cell] chain header.spice] {
        regexp -line {^va A 0 (\S+)$} $text -> a
        regexp -line {^vb B 0 (\S+)$} $text -> b
        list $name [expr {$a eq "{vdd}"}] [expr {$b eq "{vdd}"}]
    }
}

test ripple-2.1 {approximations 1 and 3 are simulated under A=1 B=0 alone} -body {
    list [deck_states hapra_ama1_1] [deck_states hapra_ama3_1]
} -result {{{chain_0 1 0}} {{chain_0 1 0}}}

test ripple-2.2 {the exact adder is simulated under both of its states} -body {
    deck_states hapra_mafa_1
} -result {{chain_0 0 1} {chain_1 1 0}}

test ripple-2.3 {CI of the third and fourth adder pass through 0 V sources, the third has its own supply} -body {
    set text [lindex [ripple::decks [adder hapra_mafa_1] chain header.spice] 2]
    lsearch -all -inline -regexp [split $text \n] {^(x[0-9]|vci|vthird)}
} -result {{vthird VDD3 0 {vdd}} {vci c0 0 pwl(0 0 100p 0 150p {vdd} 2100p {vdd} 2150p 0)} {vci3 c2 i3 0} {vci4 c3 i4 0} {x1 c1 s1 A B c0 VDD VSS hapra_mafa_1} {x2 c2 s2 A B c1 VDD VSS hapra_mafa_1} {x3 c3 s3 A B i3 VDD3 VSS hapra_mafa_1} {x4 c4 s4 A B i4 VDD VSS hapra_mafa_1} {x5 c5 s5 A B c4 VDD VSS hapra_mafa_1}}

test ripple-2.4 {the run simulates approximation 1 under A=1 B=0 alone, beside both states of the kit-gate adder} -body {
    set delays [dict merge $kit_delays {{hapra_ama1_1 A=1 B=0} {50e-12 55e-12}}]
    run hapra_ama1_1 0
    set titles
} -result {{* ripple bench, hapra_ama1_1 chain under A=1 B=0, written by bench/ripple.tcl} {* ripple bench, kit-gate chain under A=0 B=1, written by bench/ripple.tcl} {* ripple bench, kit-gate chain under A=1 B=0, written by bench/ripple.tcl}} -errorOutput {hapra_ama1_1: CI rise, 50.00 ps under A=1 B=0
hapra_ama1_1: CI fall, 55.00 ps under A=1 B=0
kit-gate: CI rise, 45.00 ps under A=0 B=1, against 45.00 ps under A=1 B=0
kit-gate: CI fall, 47.00 ps under A=0 B=1, against 47.00 ps under A=1 B=0
}

# edges
test ripple-3.1 {delay, CI slew, charges and supply energy of each edge, by hand} -body {
    set record [ripple::edges [chain_wave [adder hapra_mafa_1] {A 1 B 0} 40e-12 60e-12] [adder hapra_mafa_1] {A 1 B 0} 1.2]
    lmap edge {rise fall} {
        rounded {*}[lmap name {delay slew charge load energy} {dict get $record $edge $name}]
    }
} -result {{4e-11 3e-11 1e-14 8e-15 1.2e-15} {6e-11 3e-11 -1e-14 -8e-15 2.4e-15}}

test ripple-3.2 {a chain whose CO of the third adder never crosses 50% fails} -body {
    ripple::edges [chain_wave [adder hapra_mafa_1] {A 1 B 0} 40e-12 60e-12 c3] [adder hapra_mafa_1] {A 1 B 0} 1.2
} -returnCodes error -result {hapra_mafa_1 chain under A=1 B=0, CI rise: CO of adder 3 does not cross 0.6 V}

test ripple-3.3 {a chain whose CO of the second adder never crosses 50% fails} -body {
    ripple::edges [chain_wave $kit {A 0 B 1} 40e-12 60e-12 {c2 c3 c4 c5}] $kit {A 0 B 1} 1.2
} -returnCodes error -result {kit-gate chain under A=0 B=1, CI rise: CO of adder 2 does not cross 0.6 V}

test ripple-3.4 {an S 2% of vdd short of its rail at the end of a window fails} -body {
    set wave [chain_wave [adder hapra_mafa_1] {A 1 B 0} 40e-12 60e-12]
    dict set wave v(s4) [lmap value [dict get $wave v(s4)] {expr {$value < 0.6 ? $value + 0.024 : $value}}]
    ripple::edges $wave [adder hapra_mafa_1] {A 1 B 0} 1.2
} -returnCodes error -result {hapra_mafa_1 chain under A=1 B=0, CI rise: s4 is at 0.0240 V at 2100p, not settled at 0.0 V}

test ripple-3.5 {a run that ends before the second window closes fails} -body {
    set wave [chain_wave [adder hapra_mafa_1] {A 1 B 0} 40e-12 60e-12]
    set wave [dict map {name values} $wave {lrange $values 0 700}]
    ripple::edges $wave [adder hapra_mafa_1] {A 1 B 0} 1.2
} -returnCodes error -result {hapra_mafa_1 chain under A=1 B=0: the run covers 0p to 3500p, not 100p to 4100p}

test ripple-3.6 {a touch of 50% that turns back is no crossing} -body {
    list [ripple::crossings {0 1 2 3 4} {0 0.6 0.2 0.6 1.2} 0.6 0 4] [ripple::crossings {0 1 2 3 4} {0 0.6 0.2 0.6 1.2} 0.6 0 2]
} -result {3 {}}

test ripple-3.7 {of several crossings in a window the last is taken} -body {
    set wave [dict create time {0 1 2 3 4 5} v(c3) {0 1.2 0 1.2 0 1.2}]
    ripple::crossing $wave v(c3) 0.6 0 5 {CO of adder 3}
} -result 4.5

# the slower state
proc records {first second} {
    dict create {A 0 B 1} [dict create rise [dict create delay [lindex $first 0]] fall [dict create delay [lindex $first 1]]] \
        {A 1 B 0} [dict create rise [dict create delay [lindex $second 0]] fall [dict create delay [lindex $second 1]]]
}

test ripple-4.1 {each edge takes its slower state, in either order of the states} -body {
    list [lmap edge {rise fall} {ripple::slower [records {40 60} {50 55}] $edge}] \
        [lmap edge {rise fall} {ripple::slower [records {50 55} {40 60}] $edge}]
} -result {{{A 1 B 0} {A 0 B 1}} {{A 0 B 1} {A 1 B 0}}}

test ripple-4.2 {of equal delays the first state wins} -body {
    ripple::slower [records {40 60} {40 60}] rise
} -result {A 0 B 1}

test ripple-4.3 {a delay that is no number fails} -body {
    ripple::slower [records {40 60} {nan 60}] rise
} -returnCodes error -result {delay 'nan' under A=1 B=0 is not a number}

test ripple-4.4 {the run reports each edge from its slower state, in either order} -body {
    set results {}
    foreach pair {{{40e-12 60e-12} {50e-12 55e-12}} {{50e-12 55e-12} {40e-12 60e-12}}} {
        set delays [dict merge $kit_delays [list {hapra_mafa_1 A=0 B=1} [lindex $pair 0] {hapra_mafa_1 A=1 B=0} [lindex $pair 1]]]
        set figures [run hapra_mafa_1 0]
        lappend results [lmap name {delay_rise_ps delay_fall_ps} {dict get $figures $name}]
    }
    set results
} -result {{50.000 60.000} {50.000 60.000}} -errorOutput {hapra_mafa_1: CI rise, 50.00 ps under A=1 B=0, against 40.00 ps under A=0 B=1
hapra_mafa_1: CI fall, 60.00 ps under A=0 B=1, against 55.00 ps under A=1 B=0
kit-gate: CI rise, 45.00 ps under A=0 B=1, against 45.00 ps under A=1 B=0
kit-gate: CI fall, 47.00 ps under A=0 B=1, against 47.00 ps under A=1 B=0
hapra_mafa_1: CI rise, 50.00 ps under A=0 B=1, against 40.00 ps under A=1 B=0
hapra_mafa_1: CI fall, 60.00 ps under A=1 B=0, against 55.00 ps under A=0 B=1
kit-gate: CI rise, 45.00 ps under A=0 B=1, against 45.00 ps under A=1 B=0
kit-gate: CI fall, 47.00 ps under A=0 B=1, against 47.00 ps under A=1 B=0
}

test ripple-4.5 {a chain that never crosses in one propagate state fails the run} -body {
    set delays [dict merge $kit_delays {{hapra_mafa_1 A=0 B=1} {40e-12 60e-12} {hapra_mafa_1 A=1 B=0} {50e-12 55e-12 c3}}]
    run hapra_mafa_1 0
} -returnCodes error -result {hapra_mafa_1 chain under A=1 B=0, CI rise: CO of adder 3 does not cross 0.6 V}

# every figure of a run, with the second sources, by hand: Liberty delays of 0.029 ns + 0.030 ns
# + 6.667 fF at 1 ns/pF; Liberty energy of (5 + 2 + 9.6) fJ on the rise under A=1 B=0 and
# (5 + 3 + 4.32) fJ on the fall under A=0 B=1
test ripple-5.1 {figures of a run} -body {
    set delays [dict merge $kit_delays {{hapra_mafa_1 A=0 B=1} {40e-12 60e-12} {hapra_mafa_1 A=1 B=0} {50e-12 55e-12}}]
    run hapra_mafa_1 1
} -result {delay_rise_ps 50.000 delay_fall_ps 60.000 kit_delay_rise_ps 45.000 kit_delay_fall_ps 47.000 ratio_rise 1.1111 ratio_fall 1.2766 ci_capacitance_ff 8.333 carry_energy_fj 1.800 liberty_rise_ps 65.667 liberty_fall_ps 75.667 liberty_rise_pct 31.333 liberty_fall_pct 26.111 liberty_sense 1 kit_gate_rise_ps 46.000 kit_gate_fall_ps 48.000 kit_gate_rise_pct 2.222 kit_gate_fall_pct 2.128 kit_gate_sense 1 liberty_ci_capacitance_ff 8.500 ci_capacitance_pct 1.961 liberty_carry_energy_fj 14.460 carry_energy_pct 87.552} -match glob -errorOutput *

test ripple-5.2 {the gate that drives CO alone: A1 ramps, A2 at vdd, B1 at 0, each edge with its own load} -body {
    set worst [dict create rise {delay 45e-12 slew 30e-12 load 8e-15 state {A 1 B 0}} \
        fall {delay 47e-12 slew 36e-12 load -9.6e-15 state {A 0 B 1}}]
    lassign [ripple::gate_deck $kit $worst 1.2 header.spice gate.dat] text vectors expected
    list [lsearch -all -inline -regexp [split $text \n] {^(v(rise|fall)_|x|cload)}] $vectors $expected
} -result {{{vrise_A1 rise_A1 0 pwl(0 0 100p 0 150p {vdd})} {vrise_A2 rise_A2 0 {vdd}} {vrise_B1 rise_B1 0 0} {xrise rise_X rise_A1 rise_A2 rise_B1 VDD VSS sg13g2_a21o_1} {cload_rise rise_X 0 6.66667f} {vfall_A1 fall_A1 0 pwl(0 {vdd} 100p {vdd} 160p 0)} {vfall_A2 fall_A2 0 {vdd}} {vfall_B1 fall_B1 0 0} {xfall fall_X fall_A1 fall_A2 fall_B1 VDD VSS sg13g2_a21o_1} {cload_fall fall_X 0 8f}} {v(rise_A1) v(rise_X) v(fall_A1) v(fall_X)} {rise 1 fall 0}}

test ripple-5.3 {a gate output that never crosses fails} -body {
    set vectors {v(rise_A1) v(rise_X) v(fall_A1) v(fall_X)}
    set wave [gate_wave $vectors 46e-12 48e-12]
    dict set wave v(fall_X) [lrepeat [llength [dict get $wave time]] 1.2]
    ripple::gate_delays $wave $vectors {rise 1 fall 0} 1.2 {sg13g2_a21o_1 alone}
} -returnCodes error -result {sg13g2_a21o_1 alone, fall: output does not cross 0.6 V}

# second sources against their spec rows; bench and second figures of hapra_mafa_1 and of the
# kit-gate chain from signoff sim signoff/hapra.toml ripple_mafa_1 --corner tt
test ripple-6.1 {the Liberty arc as the run found it holds} -body {
    agrees $liberty_rows [edges 138.156 158.139] [edges 129.303 151.626]
} -result 1

test ripple-6.2 {the Liberty arc fails against the CI-falling delay fed in place of the rising one} -body {
    agrees $liberty_rows [edges 158.139 158.139] [edges 129.303 151.626]
} -result 0

test ripple-6.3 {the Liberty arc fails against swapped edges} -body {
    agrees $liberty_rows [edges 158.139 138.156] [edges 129.303 151.626]
} -result 0

test ripple-6.4 {the Liberty arc fails against twice the delay and half of it} -body {
    list [agrees $liberty_rows [edges 276.312 316.278] [edges 129.303 151.626]] \
        [agrees $liberty_rows [edges 69.078 79.0695] [edges 129.303 151.626]]
} -result {0 0}

test ripple-6.5 {15.1% over or under on either edge fails, 14.9% holds} -body {
    lmap other {{115.1 200} {84.9 200} {100 230.2} {100 169.8} {114.9 200} {85.1 200} {100 229.8} {100 170.2}} {
        agrees $liberty_rows [edges 100 200] [edges {*}$other]
    }
} -result {0 0 0 0 1 1 1 1}

test ripple-6.6 {the gate alone as the run found it holds} -body {
    agrees $gate_rows [edges 105.340 110.887] [edges 103.738 113.911]
} -result 1

test ripple-6.7 {the gate alone fails against the CI-falling delay fed in place of the rising one} -body {
    agrees $gate_rows [edges 110.887 110.887] [edges 103.738 113.911]
} -result 0

test ripple-6.8 {the gate alone fails against swapped edges, which only its sense catches} -body {
    lassign [ripple::compare [edges 110.887 105.340] [edges 103.738 113.911]] rise fall sense
    list [agrees $gate_rows [edges 110.887 105.340] [edges 103.738 113.911]] [expr {abs($rise) < 10 && abs($fall) < 10}] $sense
} -result {0 1 0}

test ripple-6.9 {10.1% over or under on either edge fails for the gate, 9.9% holds} -body {
    lmap other {{110.1 200} {89.9 200} {100 220.2} {100 179.8} {109.9 200} {90.1 200} {100 219.8} {100 180.2}} {
        agrees $gate_rows [edges 100 200] [edges {*}$other]
    }
} -result {0 0 0 0 1 1 1 1}

test ripple-6.10 {the gate alone fails against twice the delay} -body {
    agrees $gate_rows [edges 210.680 221.774] [edges 103.738 113.911]
} -result 0

test ripple-6.11 {equal edges in the bench fail the sense} -body {
    lindex [ripple::compare [edges 100 100] [edges 100 101]] 2
} -result 0

test ripple-6.12 {a bench delay that is not positive fails} -body {
    ripple::compare [edges 0 100] [edges 100 101]
} -returnCodes error -result {bench delay '0.0' on the rise edge is not a positive number}

proc percent {row bench other} {
    holds $row [expr {abs([energy::deviation $bench $other])}]
}

test ripple-6.13 {CI capacitance: twice, half, 10.1% over and under fail, 9.9% holds} -body {
    lmap bench {17.0 4.25 9.3585 7.6415 9.3415 7.6585} {
        percent mafa_1_ripple_ci_capacitance $bench 8.5
    }
} -result {0 0 0 0 1 1}

test ripple-6.14 {carry energy: twice, half, 10.1% over and under fail, 9.9% holds} -body {
    lmap bench {40 10 22.02 17.98 21.98 18.02} {
        percent mafa_1_ripple_carry_energy $bench 20
    }
} -result {0 0 0 0 1 1}

# Liberty
proc library {{text {}}} {
    if {$text eq ""} {
        set text [text ripple_mafa.lib]
    }
    ripple::library $text hapra_mafa_1
}

test ripple-7.1 {a when covers the states of its products, no when covers all} -body {
    list [lmap state {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} {ripple::covers {!A&B|A&!B} $state}] \
        [ripple::covers {} {A 1 B 1}]
} -result {{0 1 1 0} 1}

test ripple-7.2 {a when over CI fails} -body {
    ripple::covers {A&CI} {A 1 B 0}
} -returnCodes error -result {when 'A&CI' names CI, which is no side input}

test ripple-7.3 {the arc at the chain's slew and load, by hand: 0.029 + 0.030 + 0.006667 ns} -body {
    set worst [dict create rise {slew 30e-12 load 8e-15 state {A 1 B 0}} fall {slew 30e-12 load -8e-15 state {A 0 B 1}}]
    rounded {*}[dict values [ripple::liberty_delays [library] $worst 1.2]]
} -result {6.5667e-11 7.5667e-11}

test ripple-7.4 {no arc that covers the state fails} -body {
    ripple::arc [library] {A 1 B 1}
} -returnCodes error -result {hapra_mafa_1: 0 positive-unate CI to CO timing groups cover A=1 B=1}

test ripple-7.5 {two arcs that cover the state fail} -body {
    set text [text ripple_mafa.lib]
    set from [string first "      timing () \{" $text]
    set to [string first "      internal_power () \{" $text]
    set group [string range $text $from [expr {$to - 1}]]
    ripple::arc [library [string replace $text $from [expr {$to - 1}] $group$group]] {A 1 B 0}
} -returnCodes error -result {hapra_mafa_1: 2 positive-unate CI to CO timing groups cover A=1 B=0}

test ripple-7.6 {the energy of each edge's groups with C V^2 of the rising outputs, by hand} -body {
    set worst [dict create rise {slew 30e-12 load 8e-15 state {A 1 B 0}} fall {slew 30e-12 load -8e-15 state {A 0 B 1}}]
    rounded [ripple::liberty_energy [library] $function(hapra_mafa_1) $worst 1.2]
} -result 1.446e-14

test ripple-7.7 {a missing internal power group fails} -body {
    set text [text ripple_mafa.lib]
    set from [string last "      internal_power () \{" $text]
    set to [string first "    pin (CI)" $text]
    set text [string replace $text $from [expr {$to - 1}] "    \}\n"]
    set worst [dict create rise {slew 30e-12 load 8e-15 state {A 1 B 0}} fall {slew 30e-12 load -8e-15 state {A 1 B 0}}]
    ripple::liberty_energy [library $text] $function(hapra_mafa_1) $worst 1.2
} -returnCodes error -result {hapra_mafa_1: 0 internal power groups of S from CI when A&!B}

test ripple-7.8 {the CI rise capacitance} -body {
    rounded [ripple::capacitance [library]]
} -result 8.5e-15

test ripple-7.9 {delays in ps fail} -body {
    library [string map {"1ns" "1ps"} [text ripple_mafa.lib]]
} -returnCodes error -result {the Liberty's time_unit is not 1ns}

test ripple-7.10 {slews from 10% to 90% fail} -body {
    library [string map {"lower_threshold_pct_fall : 20" "lower_threshold_pct_fall : 10"} [text ripple_mafa.lib]]
} -returnCodes error -result {the Liberty's slew_lower_threshold_pct_fall is '10', not 20}

test ripple-7.11 {an unclosed Liberty fails} -body {
    library [string range [text ripple_mafa.lib] 0 end-3]
} -returnCodes error -match glob -result {liberty: *}

test ripple-7.12 {a cell that is not in the Liberty fails} -body {
    ripple::library [text ripple_mafa.lib] hapra_ama1_1
} -returnCodes error -result {the Liberty has 0 cells named hapra_ama1_1}

test ripple-7.13 {a missing Liberty fails before any run} -body {
    set delays $kit_delays
    run hapra_mafa_1 1 ripple_none.lib
} -returnCodes error -match glob -result {cannot read */ripple_none.lib}

test ripple-7.14 {a missing kit netlist fails} -body {
    ripple::kit [file join $scratch none]
} -returnCodes error -match glob -result {cannot read */none/sg13g2_xor2_1.spice}

# the bench as signoff runs it, with a stand-in ngspice first on PATH
proc bench {name status wave {arguments {--second hapra_mafa_1}}} {
    global cases scratch
    set directory [file join $scratch $name]
    file mkdir [file join $directory bin]
    file link -symbolic [file join $directory bin ngspice] [file join $cases ripple_ngspice.sh]
    set settings [list PATH [file join $directory bin]:$::env(PATH) SIGNOFF_DIR $directory \
        SIGNOFF_HEADER [file join $cases ripple_header.spice] SIGNOFF_NETLIST [file join $cases ripple_cell.spice] \
        SIGNOFF_VDD 1.2 SIGNOFF_CORNER tt PDK_ROOT $cases RIPPLE_STATUS $status RIPPLE_WAVE $wave]
    set environment [lmap {key value} $settings {string cat $key = $value}]
    set pipe [open |[list env {*}$environment [info nameofexecutable] bench/ripple.tcl \
        --liberty [file join $cases ripple_mafa.lib] --kit [file join $cases ripple_kit] {*}$arguments 2>@1]]
    set output [read -nonewline $pipe]
    set code 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code $output
}

test ripple-8.1 {a failed ngspice run fails the bench with no figure} -body {
    bench failed 1 ""
} -match glob -result {1 {ripple: ngspice failed on chain_0.sp (*), see */chain_0.log}}

test ripple-8.2 {a run that writes no output fails} -body {
    bench missing 0 ""
} -match glob -result {1 {ripple: no ngspice output */chain_0.dat}}

test ripple-8.3 {a garbled output fails} -body {
    bench garbled 0 [file join $cases ripple_garbled.dat]
} -match glob -result {1 {ripple: garbled line '*-nan*' in */chain_0.dat}}

test ripple-8.4 {an output cut after its header fails} -body {
    set path [file join $scratch header.dat]
    set channel [open $path w]
    puts $channel [lindex [split [text ripple_garbled.dat] \n] 0]
    close $channel
    bench header 0 $path
} -match glob -result {1 {ripple: * holds fewer than two time points}}

test ripple-8.5 {no cell} -body {
    ripple::main {--second}
} -result 2 -errorOutput {usage: tclsh bench/ripple.tcl [--second] [--liberty LIB] [--function CELL] [--kit DIR] CELL
}

test ripple-8.6 {no SIGNOFF_DIR fails before any run} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set code [ripple::main {hapra_mafa_1}]
    array set env $saved
    set code
} -result 1 -errorOutput "ripple: SIGNOFF_DIR is not set\n"

test ripple-8.7 {a function borrowed from another cell must exist} -body {
    bench borrowed 0 "" {--function hapra_nocell_1 hapra_mafa_1}
} -result {1 {ripple: hapra_nocell_1 has no function in cells/functions.tcl}}

file delete -force $scratch
cleanupTests
