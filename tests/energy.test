package require tcltest
namespace import ::tcltest::*

source bench/energy.tcl
source cells/functions.tcl

proc text {name} {
    set channel [open tests/cases/$name]
    set text [read $channel]
    close $channel
    return $text
}

proc rounded {args} {
    lmap value $args {format %.5g $value}
}

set scratch [file join [pwd] build tests energy]
file delete -force $scratch
file mkdir $scratch

proc scratch {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set and2 {Y {A & B}}

# liberty
test energy-1.1 {the template's third slew and load, though one table has a point added} -body {
    set library [energy::library [text energy_and2.lib] and2 {A B}]
    concat [rounded [dict get $library slew] [dict get $library load] [dict get $library share]] \
        [rounded {*}[dict values [dict get $library energies {Y A {B 1}}]]] \
        [rounded {*}[dict values [dict get $library energies {Y B {A 1}}]]] \
        [rounded {*}[dict values [dict get $library leakage]]]
} -result {2e-10 4e-14 0.6 5e-15 1.2e-14 7e-15 1.1e-14 1e-11 2e-11 3e-11 4e-11}

test energy-1.2 {both groups of the and gate match its function} -body {
    set library [energy::library [text energy_and2.lib] and2 {A B}]
    energy::match $library [energy::expected $and2 {A B}] {A B} and2
} -result {}

test energy-1.3 {a group missing from the Liberty fails} -body {
    regsub {internal_power (\(\) \{\s+related_pin : "B";)} [text energy_and2.lib] {other_group \1} text
    set library [energy::library $text and2 {A B}]
    energy::match $library [energy::expected $and2 {A B}] {A B} and2
} -returnCodes error -result {and2: no internal power group of Y from B when A in the Liberty}

test energy-1.4 {a group under a state that moves no output fails} -body {
    set text [string map {{when : "B";} {when : "!B";}} [text energy_and2.lib]]
    set library [energy::library $text and2 {A B}]
    energy::match $library [energy::expected $and2 {A B}] {A B} and2
} -returnCodes error -result {and2: internal power group of Y from A when !B, which moves no output}

test energy-1.5 {two groups for one state fail} -body {
    set text [string map {{when : "A";} {when : "B";} {related_pin : "B";} {related_pin : "A";}} [text energy_and2.lib]]
    energy::library $text and2 {A B}
} -returnCodes error -result {and2: two internal power groups of Y from A when B}

test energy-1.6 {a when that names less than a whole state fails} -body {
    set text [string map {{when : "A&B";} {when : "A";}} [text energy_and2.lib]]
    energy::library $text and2 {A B}
} -returnCodes error -result {when 'A' is not one state of A B}

test energy-1.7 {two leakage groups for one state fail} -body {
    set text [string map {{when : "A&B";} {when : "A&!B";}} [text energy_and2.lib]]
    energy::library $text and2 {A B}
} -returnCodes error -result {and2: two leakage groups for A&!B}

test energy-1.8 {a leakage group left out fails the match} -body {
    regsub {leakage_power \(\) \{\s+value : 40;\s+when : "A&B";\s+\}} [text energy_and2.lib] {} text
    set library [energy::library $text and2 {A B}]
    energy::match $library [energy::expected $and2 {A B}] {A B} and2
} -returnCodes error -result {and2: no leakage group for A&B}

test energy-1.9 {a load unit of fF fails} -body {
    energy::library [string map {(1,pf) (1,ff)} [text energy_and2.lib]] and2 {A B}
} -returnCodes error -result {the Liberty's capacitive_load_unit is not 1 pF}

test energy-1.10 {an unclosed Liberty fails} -body {
    energy::library [string range [text energy_and2.lib] 0 end-3] and2 {A B}
} -returnCodes error -match glob -result {liberty: *}

test energy-1.11 {a cell that is not in the Liberty fails} -body {
    energy::library [text energy_and2.lib] or2 {A B}
} -returnCodes error -result {the Liberty has 0 cells named or2}

# function
test energy-2.1 {a rising A under B=0 CI=1 makes S fall and CO rise in the exact adder} -body {
    energy::moves $function(hapra_mafa_1) A rise {B 0 CI 1}
} -result {CO rise S fall}

test energy-2.2 {a falling A under B=1 CI=0 makes S rise and CO fall} -body {
    energy::moves $function(hapra_mafa_1) A fall {B 1 CI 0}
} -result {CO fall S rise}

test energy-2.3 {a rising A under B=0 CI=1 moves both outputs of approximation 4} -body {
    energy::moves $function(hapra_ama4_1) A rise {B 0 CI 1}
} -result {CO rise S fall}

test energy-2.4 {groups: 18 in the exact adder, 9 in approximation 4, 6 in the majority gate} -body {
    list [llength [energy::expected $function(hapra_mafa_1) {A B CI}]] \
        [llength [energy::expected $function(hapra_ama4_1) {A B CI}]] \
        [llength [energy::expected $function(hapra_maji_1) {A B C}]]
} -result {18 9 6}

test energy-2.5 {an expression naming an unknown net fails} -body {
    energy::value {A & D} {A 1 B 0}
} -returnCodes error -result {'A & D' holds a net outside A B}

# waveform
set wave "time i(vsupply) v(Y)\n0 -1e-9 0\n1e-10 -2e-6 0.6\n2e-10 -1e-9 1.2\n"

test energy-3.1 {a good wrdata file} -body {
    energy::waveform [scratch good.dat $wave] {i(vsupply) v(Y)}
} -result {time {0 1e-10 2e-10} i(vsupply) {-1e-9 -2e-6 -1e-9} v(Y) {0 0.6 1.2}}

test energy-3.2 {a missing file fails} -body {
    energy::waveform [file join $scratch none.dat] {i(vsupply) v(Y)}
} -returnCodes error -match glob -result {no ngspice output */none.dat}

test energy-3.3 {an empty file fails} -body {
    energy::waveform [scratch empty.dat ""] {i(vsupply) v(Y)}
} -returnCodes error -match glob -result {ngspice output * is empty}

test energy-3.4 {a value that is no number fails} -body {
    energy::waveform [scratch garbled.dat [string map {0.6 nan(0)} $wave]] {i(vsupply) v(Y)}
} -returnCodes error -match glob -result {garbled line '1e-10 -2e-6 nan(0)' in *}

test energy-3.5 {a row cut short fails} -body {
    energy::waveform [scratch short.dat "${wave}3e-10 -1e-9\n"] {i(vsupply) v(Y)}
} -returnCodes error -match glob -result {garbled line '3e-10 -1e-9' in *}

test energy-3.6 {columns other than those asked for fail} -body {
    energy::waveform [scratch named.dat $wave] {i(vsupply) v(S)}
} -returnCodes error -match glob -result {* names columns 'time i(vsupply) v(Y)', not 'time i(vsupply) v(S)'}

test energy-3.7 {time that runs back fails} -body {
    energy::waveform [scratch back.dat [string map {2e-10 0.5e-10} $wave]] {i(vsupply) v(Y)}
} -returnCodes error -match glob -result {time runs back at 0.5e-10 s in *}

# integral
test energy-4.1 {a triangle of height 2 over 0 to 2: 2 in all, 1.5 from 0.5 to 1.5} -body {
    rounded [energy::integral {0 1 2} {0 2 0} 0 2] [energy::integral {0 1 2} {0 2 0} 0.5 1.5]
} -result {2 1.5}

test energy-4.2 {an integral past the run fails} -body {
    energy::integral {0 1 2} {0 2 0} 0 2.5
} -returnCodes error -result {integral from 0p to 2.5e+12p lies outside the run}

# edge energy by hand: 16.667 uA for 1.2 ns at 1.2 V is 24 fJ from the supply; Y rises into
# 10 fF, 14.4 fJ; leakage 20 pW for the first 0.1 ns and 40 pW for the rest, 0.038 aJ
proc edge_wave {end} {
    dict create time {0 0.1e-9 1.3e-9 1.4e-9} i(vsupply) {0 -16.6667e-6 -16.6667e-6 0} v(Y) [list 0 0 $end $end]
}

test energy-5.1 {a rising A under B=1: 24 fJ less 14.4 fJ less 0.038 aJ} -body {
    set energy::window 1.2e-9
    set record [energy::edge [edge_wave 1.2] {A {B 1}} rise 0.1e-9 $and2 {A B} {Y 10e-15} \
        {10e-12 20e-12 30e-12 40e-12} 1.2 0.2e-9]
    rounded [dict get $record supply] [dict get $record internal]
} -result {2.4e-14 9.6e-15}

test energy-5.2 {a falling A under B=1 charges no load} -body {
    set energy::window 1.2e-9
    set wave [dict create time {0 0.1e-9 1.3e-9 1.4e-9} i(vsupply) {0 -16.6667e-6 -16.6667e-6 0} v(Y) {1.2 1.2 0 0}]
    set record [energy::edge $wave {A {B 1}} fall 0.1e-9 $and2 {A B} {Y 10e-15} \
        {10e-12 20e-12 30e-12 40e-12} 1.2 0.2e-9]
    list [rounded [dict get $record internal]] [dict get $record moved]
} -result {2.4e-14 {Y fall}}

test energy-5.3 {an output 2% short of its rail at the window's end fails} -body {
    set energy::window 1.2e-9
    energy::edge [edge_wave 1.176] {A {B 1}} rise 0.1e-9 $and2 {A B} {Y 10e-15} \
        {10e-12 20e-12 30e-12 40e-12} 1.2 0.2e-9
} -returnCodes error -result {Y is at 1.176 V at 1300p, not settled at 1.2 V}

test energy-5.4 {a group's energy is its edge's, halved where the edge moves two outputs} -body {
    set edges {
        {A {B 0 CI 1}} {rise {internal 10e-15 moved {CO rise S fall}} fall {internal 6e-15 moved {CO fall S rise}}}
    }
    set shares [energy::shares $edges {{CO A {B 0 CI 1}} {S A {B 0 CI 1}}}]
    lmap {group ways} $shares {
        list [lindex $group 0] [lmap {way value} $ways {list $way [rounded $value]}]
    }
} -result {{CO {{rise 5e-15} {fall 3e-15}}} {S {{fall 5e-15} {rise 3e-15}}}}

# deviations
test energy-6.1 {10.1% over and under the Liberty, and 9.9% over} -body {
    rounded [energy::deviation 1.101e-15 1e-15] [energy::deviation 0.899e-15 1e-15] [energy::deviation 1.099e-15 1e-15]
} -result {10.1 -10.1 9.9}

test energy-6.2 {a negative Liberty value is taken by its magnitude} -body {
    rounded [energy::deviation -0.9e-15 -1e-15]
} -result 10

test energy-6.8 {under 1 fJ the floor holds: 0.06 fJ against 0.161 fJ and -0.041 fJ is 10.1%} -body {
    rounded [energy::energy_deviation 0.161e-15 0.06e-15] [energy::energy_deviation -0.041e-15 0.06e-15] \
        [energy::energy_deviation 0.159e-15 0.06e-15]
} -result {10.1 -10.1 9.9}

test energy-6.9 {at 1 fJ and above, and below -1 fJ, the Liberty value itself is the base} -body {
    rounded [energy::energy_deviation 1.101e-15 1e-15] [energy::energy_deviation -1.101e-15 -1e-15] \
        [energy::energy_deviation -1.5e-15 -2e-15]
} -result {10.1 -10.1 25}

test energy-6.3 {the largest magnitude wins in either order} -body {
    list [energy::largest {a 3 b -5}] [energy::largest {b -5 a 3}]
} -result {{b -5} {b -5}}

test energy-6.4 {of equal magnitudes the first wins} -body {
    list [energy::largest {a 4 b -4}] [energy::largest {b -4 a 4}]
} -result {{a 4} {b -4}}

test energy-6.5 {a zero Liberty value fails} -body {
    energy::deviation 1e-15 0
} -returnCodes error -result {the Liberty value is zero}

test energy-6.6 {a value that is no number fails} -body {
    energy::largest {a 3 b nan}
} -returnCodes error -result {b: 'nan' is not a number}

test energy-6.7 {nothing to compare fails} -body {
    energy::largest {}
} -returnCodes error -result {nothing to compare}

# second source
proc probe {rises falls} {
    set base {}
    set probed {}
    set number 0
    foreach rise $rises fall $falls {
        set pair [list A [list B $number CI [expr {1 - $number}]]]
        dict set base $pair rise {supply 20e-15 internal 5e-15}
        dict set base $pair fall {supply 40e-15 internal 6e-15}
        dict set probed $pair rise [list supply [expr {20e-15 + $fall}] internal 5.5e-15 direction fall]
        dict set probed $pair fall [list supply [expr {40e-15 + $rise}] internal [expr {6e-15 - 1e-15 * $number}] direction rise]
        incr number
    }
    rounded {*}[energy::probe_figures $base $probed 10e-15 1.2]
}

test energy-7.1 {rises of 14.0 and 15.5 fJ: the farther from 14.4 fJ is reported in either order} -body {
    list [probe {14.0e-15 15.5e-15} {0.2e-15 -0.9e-15}] [probe {15.5e-15 14.0e-15} {-0.9e-15 0.2e-15}]
} -result {{1.55e-14 9e-16 1e-15} {1.55e-14 9e-16 1e-15}}

test energy-7.2 {a probe with no rising edge of its output fails} -body {
    energy::probe_figures {p {rise {supply 1 internal 1}}} {p {rise {supply 1 internal 1 direction fall}}} 10e-15 1.2
} -returnCodes error -result {the probe has no rising or no falling edge of its output}

# leakage runs
test energy-8.1 {a good leakage run} -body {
    rounded {*}[energy::leakages [scratch leak.log "leak 0 1e-10\nleak 1 2.5e-10\nngspice-45 done\n"] 2]
} -result {1e-10 2.5e-10}

test energy-8.2 {a garbled value fails} -body {
    energy::leakages [scratch leak.log "leak 0 1e-10\nleak 1 \n"] 2
} -returnCodes error -result {garbled leakage line 'leak 1'}

test energy-8.3 {a run cut short fails} -body {
    energy::leakages [scratch leak.log "leak 0 1e-10\n"] 2
} -returnCodes error -match glob -result {1 leakage states in *, expected 2}

test energy-8.4 {states out of order fail} -body {
    energy::leakages [scratch leak.log "leak 1 1e-10\nleak 0 1e-10\n"] 2
} -returnCodes error -result {leakage of state 1 out of order}

test energy-8.5 {an error line fails} -body {
    energy::leakages [scratch leak.log "Error: no such vector vsupply\nleak 0 1e-10\n"] 1
} -returnCodes error -result {ngspice: Error: no such vector vsupply}

test energy-8.6 {a missing run fails} -body {
    energy::leakages [file join $scratch none.log] 1
} -returnCodes error -match glob -result {no ngspice output *}

# command line
test energy-9.1 {no cell} -body {
    energy::main {--probe A S}
} -returnCodes ok -result 2 -errorOutput {usage: tclsh bench/energy.tcl [--liberty LIB] [--probe INPUT OUTPUT] CELL
}

test energy-9.2 {no SIGNOFF_DIR fails before any run} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    set code [energy::main {hapra_mafa_1}]
    array set env $saved
    set code
} -result 1 -errorOutput "energy: SIGNOFF_DIR is not set\n"

file delete -force $scratch
cleanupTests
