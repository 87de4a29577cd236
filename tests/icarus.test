package require tcltest
namespace import ::tcltest::*

source bench/icarus.tcl

proc text {name} {
    set channel [open tests/cases/$name]
    set text [read $channel]
    close $channel
    return $text
}

set scratch [file join [pwd] build tests icarus]
file delete -force $scratch
file mkdir $scratch

proc scratch {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the four pairs of tests/cases/icarus_output.txt, through rca16_ama2_k4
set pairs {{4664 4 0} {247 263 1} {0 0 0} {65535 65535 1}}
set reference [icarus::histogram [text icarus_histogram.txt]]

proc simulated {text} {
    icarus::bins [icarus::outputs [scratch output.txt $text] $::pairs]
}

# histograms
test icarus-1.1 {the hand-worked output gives the reference histogram} -body {
    icarus::verdict rca16_ama2_k4 [simulated [text icarus_output.txt]] $reference
} -result {{rca16_ama2_k4: 4 pairs, 4 bins, equal} 1}

test icarus-1.2 {bins given in both orders compare equal} -body {
    set reversed [join [lreverse [split [string trim [text icarus_histogram.txt]] \n]] \n]
    list [icarus::compare $reference [icarus::histogram $reversed]] \
        [icarus::compare [icarus::histogram $reversed] $reference]
} -result {{} {}}

test icarus-1.3 {one count off by one fails} -body {
    icarus::verdict rca16_ama2_k4 {-15 1 -7 2 3 1 15 1} $reference
} -result {{rca16_ama2_k4: 5 pairs, 4 bins, 1 differ: error -7 (2 simulated, 1 in the reference)} 0}

test icarus-1.4 {a bin missing from the simulation fails} -body {
    icarus::verdict rca16_ama2_k4 {-15 1 3 1 15 1} $reference
} -result {{rca16_ama2_k4: 3 pairs, 4 bins, 1 differ: error -7 (0 simulated, 1 in the reference)} 0}

test icarus-1.5 {an extra bin in the simulation fails} -body {
    icarus::verdict rca16_ama2_k4 {-15 1 -7 1 0 1 3 1 15 1} $reference
} -result {{rca16_ama2_k4: 5 pairs, 5 bins, 1 differ: error 0 (1 simulated, 0 in the reference)} 0}

test icarus-1.6 {the first three differing bins are named, by error} -body {
    icarus::verdict b {-1 1 4 1 5 1 6 1} {3 4}
} -result {{b: 4 pairs, 5 bins, 5 differ: error -1 (1 simulated, 0 in the reference), error 3 (0 simulated, 4 in the reference), error 4 (1 simulated, 0 in the reference), ...} 0}

test icarus-1.7 {a garbled reference line fails} -body {
    icarus::histogram "-7 1\n3 one\n"
} -returnCodes error -result {garbled histogram line '3 one'}

test icarus-1.8 {a bin given twice in the reference fails} -body {
    icarus::histogram "3 1\n-7 1\n3 2\n"
} -returnCodes error -result {histogram holds error 3 twice}

test icarus-1.9 {an empty reference fails} -body {
    icarus::histogram "\n"
} -returnCodes error -result {histogram is empty}

test icarus-1.10 {a leading zero is read as decimal} -body {
    icarus::histogram "010 1\n-08 09\n"
} -result {10 1 -8 9}

# simulation output
test icarus-2.1 {signed errors of the hand-worked output, co included} -body {
    icarus::outputs [scratch output.txt [text icarus_output.txt]] $pairs
} -result {3 -7 15 -15}

test icarus-2.2 {a garbled line fails} -body {
    simulated [string map {{2 0000 0000 0 000f 0} {2 0000 0000 0 000f}} [text icarus_output.txt]]
} -returnCodes error -result {garbled simulation line '2 0000 0000 0 000f'}

test icarus-2.3 {a missing output file fails} -body {
    icarus::outputs [file join $scratch none.txt] $pairs
} -returnCodes error -match glob -result {no simulation output */none.txt}

test icarus-2.4 {an empty output file fails} -body {
    simulated ""
} -returnCodes error -match glob -result {simulation output */output.txt is empty}

test icarus-2.5 {an x in s fails} -body {
    simulated [string map {01f8 01X8} [text icarus_output.txt]]
} -returnCodes error -result {x or z in s or co of pair 1: '1 00f7 0107 1 01X8 0'}

test icarus-2.6 {a z in co fails} -body {
    simulated [string map {{fff0 1} {fff0 z}} [text icarus_output.txt]]
} -returnCodes error -result {x or z in s or co of pair 3: '3 ffff ffff 1 fff0 z'}

test icarus-2.7 {too few pairs fail} -body {
    simulated [join [lrange [split [text icarus_output.txt] \n] 0 2] \n]
} -returnCodes error -match glob -result {3 pairs in */output.txt, expected 4}

test icarus-2.8 {too many pairs fail} -body {
    simulated "[text icarus_output.txt]4 0000 0000 0 000f 0\n"
} -returnCodes error -match glob -result {more than 4 pairs in */output.txt}

test icarus-2.9 {two pairs swapped fail} -body {
    set lines [split [text icarus_output.txt] \n]
    simulated [join [list [lindex $lines 0] [lindex $lines 2] [lindex $lines 1] [lindex $lines 3]] \n]
} -returnCodes error -result {simulation line 2 holds pair 2, expected pair 1}

test icarus-2.10 {operands other than the reference's fail} -body {
    simulated [string map {{0 1238 0004} {0 1238 0005}} [text icarus_output.txt]]
} -returnCodes error -result {pair 0 is '4664 5 0' in the simulation and '4664 4 0' in the reference}

test icarus-2.11 {an x in an operand is garbled} -body {
    simulated [string map {{2 0000 0000 0} {2 0000 xxxx 0}} [text icarus_output.txt]]
} -returnCodes error -result {garbled simulation line '2 0000 xxxx 0 000f 0'}

# operand pairs
test icarus-3.1 {pairs and their memory words} -body {
    set read [icarus::pairs "4664 4 0\n65535 65535 1\n"]
    list $read [icarus::memory $read]
} -result {{{4664 4 0} {65535 65535 1}} {024700008
1ffffffff
}}

test icarus-3.2 {an operand past 16 bits fails} -body {
    icarus::pairs "4664 4 0\n65536 0 1\n"
} -returnCodes error -result {pair line '65536 0 1' holds an operand outside 16 bits}

test icarus-3.3 {a carry of 2 fails} -body {
    icarus::pairs "4664 4 2\n"
} -returnCodes error -result {garbled pair line '4664 4 2'}

test icarus-3.4 {no pairs fail} -body {
    icarus::pairs ""
} -returnCodes error -result {no operand pairs}

test icarus-3.5 {a reference that cannot run fails} -body {
    set saved $icarus::reference
    set icarus::reference [file join $scratch none.py]
    set code [catch {icarus::python {pairs 3 1}} message]
    set icarus::reference $saved
    list $code $message
} -match glob -result {1 {reference command python3 */none.py pairs 3 1 failed (*)}}

test icarus-3.6 {the testbench names its generator and block} -body {
    lrange [split [icarus::testbench rca16_exact 3] \n] 0 0
} -result {{// written by bench/icarus.tcl}}

# review finding R3
test icarus-4.1 {1852 over 512 low-order cases equals 1852/512} -body {
    icarus::exact_mean b {4 463 0 49} 1852/512
} -result {b: 512 low-order cases, mean absolute error 1852/512, reference 1852/512, equal}

test icarus-4.2 {1851 over 512 fails} -body {
    icarus::exact_mean b {4 462 3 1 0 49} 1852/512
} -returnCodes error -result {b: 512 low-order cases, mean absolute error 1851/512, reference 1852/512, unequal}

test icarus-4.3 {the same figure in lowest terms is equal} -body {
    icarus::exact_mean b {4 463 0 49} 463/128
} -result {b: 512 low-order cases, mean absolute error 1852/512, reference 463/128, equal}

# 50 errors of 0 and 50 of 2: mean 1, standard error sqrt(100/99)/10 = 0.100504, four of them 0.402015
test icarus-4.4 {0.402 above the mean is just inside four standard errors} -body {
    icarus::spread b {0 50 2 50} 1402/1000
} -result {b: 100 pairs, mean absolute error 1.0000, 0.4020 from 1402/1000 (1.4020), standard error 0.1005, limit 0.4020, within}

test icarus-4.5 {0.4021 above the mean is just past four standard errors} -body {
    icarus::spread b {0 50 2 50} 14021/10000
} -returnCodes error -result {b: 100 pairs, mean absolute error 1.0000, 0.4021 from 14021/10000 (1.4021), standard error 0.1005, limit 0.4020, outside}

test icarus-4.6 {below the mean: 0.402 inside, 0.4021 past} -body {
    list [lindex [icarus::spread b {-2 50 0 50} 598/1000] end] \
        [catch {icarus::spread b {-2 50 0 50} 5979/10000} message] [lindex $message end]
} -result {within 1 outside}

test icarus-4.7 {a figure that is no fraction fails} -body {
    icarus::spread b {0 50 2 50} 3.6171875
} -returnCodes error -result {'3.6171875' is not a fraction}

test icarus-4.8 {one pair gives no spread} -body {
    icarus::spread b {3 1} 1852/512
} -returnCodes error -result {b: 1 pairs give no standard deviation}

# tools
test icarus-5.1 {Icarus 13 passes, compiler and runtime} -body {
    list [icarus::version iverilog {Icarus Verilog version 13.0 (stable) (v13_0)}] \
        [icarus::version vvp {Icarus Verilog runtime version 13.0 (stable) (v13_0)}]
} -result {13 13}

test icarus-5.2 {Icarus 12 fails} -body {
    icarus::version iverilog {Icarus Verilog version 12.0 (stable) ()}
} -returnCodes error -result {iverilog is Icarus Verilog 12, which cannot simulate the kit's flip-flops; 13 or later is needed}

test icarus-5.3 {a line that names no version fails} -body {
    icarus::version vvp {vvp: command not found}
} -returnCodes error -result {vvp gave no version line, but 'vvp: command not found'}

# command line
test icarus-6.1 {no block} -body {
    icarus::main {--seed 1}
} -result 2 -errorOutput "usage: tclsh bench/icarus.tcl \[--seed N\] \[--dir DIR\] \[--netlist NETLIST BLOCK | BLOCK ...\]\n"

test icarus-6.2 {a netlist for two blocks} -body {
    icarus::main {--netlist x.v rca16_exact rca16_kit}
} -result 2 -match glob -errorOutput *

test icarus-6.3 {a seed that is no number} -body {
    icarus::main {--seed one rca16_exact}
} -result 2 -match glob -errorOutput *

# whole bench, about 4 s: the writer's rca16_ama2_k4 with a kit buffer, an antenna diode and
# fillers added as placement and routing add them
test icarus-7.1 {the bench on rca16_ama2_k4 with kit cells of a routed netlist} -body {
    exec tclsh block/rca16.tcl -dir [file join $scratch block] rca16_ama2_k4
    set netlist [file join $scratch block rca16_ama2_k4 rca16_ama2_k4.v]
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set text [string map [list \
        "    wire \[16:0\] carry;\n" "    wire \[16:0\] carry;\n    wire sum_buffered;\n" \
        ".D(sum\[0\])" ".D(sum_buffered)" \
        "endmodule" [join {
            "    sg13g2_buf_1 rebuffer0 (.A(sum[0]), .X(sum_buffered));"
            "    sg13g2_antennanp antenna0 (.A(carry[4]));"
            "    sg13g2_fill_1 filler0 ();"
            "    sg13g2_fill_2 filler1 ();"
            "endmodule"} \n]] $text]
    if {[regexp -all {sum_buffered} $text] != 3} {
        error "the writer's netlist no longer holds the nets that the test rewires"
    }
    set routed [scratch routed.v $text]
    icarus::main [list --dir [file join $scratch runs] --netlist $routed rca16_ama2_k4]
} -result 0 -match glob -output [join {
    "rca16_ama2_k4 (*/routed.v): 10000 pairs, 31 bins, equal"
    "rca16_ama2_k4 (*/routed.v): 512 low-order cases, mean absolute error 1852/512, reference 1852/512, equal"
    "rca16_ama2_k4 (*/routed.v): 10000 pairs, mean absolute error 3.5989, 0.0183 from 1852/512 (3.6172), *, within"
    "icarus: 1 block, seed 1, * s"
    ""} \n]

test icarus-7.2 {the bench on the writer's rca16_exact_2 gives one bin of error 0} -body {
    exec tclsh block/rca16.tcl -dir [file join $scratch block] rca16_exact_2
    icarus::main [list --dir [file join $scratch runs] \
        --netlist [file join $scratch block rca16_exact_2 rca16_exact_2.v] rca16_exact_2]
} -result 0 -match glob -output "rca16_exact_2 (*/rca16_exact_2.v): 10000 pairs, 1 bin, equal\nicarus: 1 block, seed 1, * s\n"

test icarus-7.3 {rca16_exact_2 with S and CO of adder8 swapped differs} -body {
    exec tclsh block/rca16.tcl -dir [file join $scratch block] rca16_exact_2
    set channel [open [file join $scratch block rca16_exact_2 rca16_exact_2.v]]
    set text [read $channel]
    close $channel
    set swapped [string map {".S(sum\[8\]), .CO(carry\[9\])" ".S(carry\[9\]), .CO(sum\[8\])"} $text]
    if {$swapped eq $text} {
        error "the writer's netlist no longer holds the pins that the test swaps"
    }
    icarus::main [list --dir [file join $scratch runs] --netlist [scratch swapped.v $swapped] rca16_exact_2]
} -result 1 -match glob -output "rca16_exact_2 (*/swapped.v): 10000 pairs, * bins, * differ: *\nicarus: 1 block, seed 1, * s\n"

# the module that the testbench instantiates
test icarus-8.1 {the one module of a netlist names the design, whatever the block} -body {
    icarus::module [scratch one.v "// routed\nmodule add16_rtl (clk);\n  input clk;\nendmodule\n"]
} -result add16_rtl

test icarus-8.2 {a netlist of two modules or of none fails} -body {
    list [catch {icarus::module [scratch two.v "module a (x);\nendmodule\nmodule b (y);\nendmodule\n"]} first] $first \
        [catch {icarus::module [scratch none.v "// empty\n"]} second] $second
} -match glob -result {1 {*/two.v holds 2 modules, one expected} 1 {*/none.v holds 0 modules, one expected}}

file delete -force $scratch
cleanupTests
