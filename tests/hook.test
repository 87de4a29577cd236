package require tcltest
namespace import ::tcltest::*

source check/cells.tcl

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hapra-hook-[pid]]
file delete -force $scratch
file mkdir $scratch
set flow [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set prefix "-extra-map [file join $flow platforms common lcu_kogge_stone.v]"

proc save {name text} {
    set file [file join $::scratch $name]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

proc load {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# the adder steps of the flow's synthesis on a combinational design, then a proof that the mapped
# netlist, with the hapra Verilog models, equals the RTL; returns the mapped netlist's text
proc mapped {design top operations {map flow/adders.v}} {
    set netlist [file join $::scratch $top.mapped.v]
    file delete $netlist
    set script [save $top.ys [join [list \
        "read_verilog $design" \
        "hierarchy -top $top" \
        "synth -flatten -top $top $operations" \
        "opt -purge" \
        "extract_fa" \
        "techmap -map [file normalize $map]" \
        "techmap" \
        "opt -fast -purge" \
        "write_verilog -noattr $netlist" \
        "read_verilog -specify views/verilog/hapra.v" \
        "delete */t:\$specify2 */t:\$specify3" \
        "hierarchy -top $top" \
        "flatten" \
        "rename $top mapped" \
        "read_verilog $design" \
        "rename $top rtl" \
        "proc" \
        "miter -equiv -flatten -make_assert rtl mapped miter" \
        "hierarchy -top miter" \
        "sat -verify -prove-asserts miter" ""] \n]]
    set log [file join $::scratch $top.log]
    if {[catch {exec yosys -q -l $log -s $script >& [file join $::scratch $top.out]}]} {
        set text [load $log]
        if {[regexp -line {^.*(SAT proof finished - model found|ERROR:).*$} $text line]} {
            error "yosys: $line"
        }
        error "yosys failed, see $log"
    }
    if {![regexp {SAT proof finished - no model found: SUCCESS!} [load $log]]} {
        error "no proof in $log"
    }
    return [load $netlist]
}

# pins of every hapra_mafa_1 of a netlist, as instance -> {pin net}
proc adders {text} {
    set found {}
    foreach {statement name body} [regexp -all -inline {hapra_mafa_1\s+(\S+)\s*\(([^;]*)\);} $text] {
        dict set found $name [concat {*}[lmap {match pin net} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $body] {
            list $pin [string trim $net]
        }]]
    }
    return $found
}

# bit of every adder from its A pin, and whether each takes the carry of the bit below on CI
proc chain {text} {
    set adders [adders $text]
    set carries {}
    dict for {name pins} $adders {
        regexp {\[([0-9]+)\]} [dict get $pins A] -> bit
        dict set carries $bit [dict get $pins CO]
        dict set carry_in $bit [dict get $pins CI]
    }
    set wrong {}
    foreach bit [lsort -integer [dict keys $carries]] {
        set expected [expr {$bit ? [dict get $carries [expr {$bit - 1}]] : "ci"}]
        if {[dict get $carry_in $bit] ne $expected} {
            lappend wrong $bit
        }
    }
    list [dict size $adders] $wrong
}

# the adder of tests/cases/add16_rtl.v without its registers, because the proof is combinational
set adder [save adder.v [join {
    "module adder (a, b, ci, s, co);"
    "    input [15:0] a, b;"
    "    input ci;"
    "    output [15:0] s;"
    "    output co;"
    "    assign {co, s} = a + b + ci;"
    "endmodule" ""} \n]]

set constants [save constants.v [join {
    "module constants (a, b, ci, y, z);"
    "    input [7:0] a, b;"
    "    input ci;"
    "    output [8:0] y, z;"
    "    assign y = a + b;"
    "    assign z = a + 8'd37 + ci;"
    "endmodule" ""} \n]]

test hook-1.1 {with -booth every bit of a + b + ci is a hapra_mafa_1 on the carry of the bit below} -body {
    chain [mapped $adder adder -booth]
} -result {16 {}}

test hook-1.2 {with the flow's Kogge-Stone carry map 9 bits keep three live inputs} -body {
    dict size [adders [mapped $adder adder $prefix]]
} -result 9

test hook-1.3 {a bit with a constant input stays generic logic, and the netlist still equals the RTL} -body {
    set adders [adders [mapped $constants constants -booth]]
    set tied {}
    dict for {name pins} $adders {
        foreach pin {A B CI} {
            if {[regexp {^[0-9]+'[bh]} [dict get $pins $pin]]} {
                lappend tied $name.$pin
            }
        }
    }
    list [dict size $adders] $tied
} -result {7 {}}

# planted bugs in copies of the map
test hook-2.1 {a map that swaps CO and S fails the proof} -body {
    set copy [save swapped.v [string map {{.CO(X[i]), .S(Y[i])} {.CO(Y[i]), .S(X[i])}} [load flow/adders.v]]]
    mapped $adder adder -booth $copy
} -returnCodes error -match glob -result {yosys: *SAT proof finished - model found*}

test hook-2.2 {a map whose generic carry is wrong fails the proof on a design with constant inputs} -body {
    set copy [save generic.v [string map {{A[i] & B[i] | A[i]} {A[i]}} [load flow/adders.v]]]
    mapped $constants constants -booth $copy
} -returnCodes error -match glob -result {yosys: *SAT proof finished - model found*}

test hook-2.3 {a map without the guard ties constants to hapra_mafa_1} -body {
    set text [load flow/adders.v]
    if {![regexp {if \(_TECHMAP_CONSTVAL_A_\[i\] !== 1'bx[^)]*\)} $text guard]} {
        error "no guard in flow/adders.v"
    }
    set copy [save unguarded.v [string map [list $guard "if (0)"] $text]]
    set adders [adders [mapped $constants constants -booth $copy]]
    set tied 0
    dict for {name pins} $adders {
        foreach pin {A B CI} {
            incr tied [regexp {^[0-9]+'[bh]} [dict get $pins $pin]]
        }
    }
    expr {$tied > 0}
} -result 1

file delete -force $scratch
cleanupTests
