#!/usr/bin/env tclsh
# usage: tclsh block/rca16.tcl [-dir DIR] BLOCK [BLOCK ...]
# writes DIR/BLOCK/BLOCK.v, BLOCK.sdc, config.mk and dont_touch.tcl (DIR defaults to build/block); a block
# that the flow synthesises from RTL gets only its constraints and config.mk

namespace eval rca16 {
    variable width 16
    variable flop sg13g2_dfrbpq_1
    variable period 5.0
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # the power ring needs a core of 100 um, 20 um inside the die
    variable die {0 0 140 140}
    variable core {20 20 120 120}

    # bit kinds of hapra_library from bit 0 up; a kind without a drive is drive 1
    variable library {ama4 ama4 ama3 ama3 ama2 ama2 ama1 ama1
        mafa mafa mafa mafa mafa_2 mafa_2 majority majority}

    # blocks synthesised by the flow from tests/cases/add16_rtl.v: the adder hook, SYNTH_OPERATIONS_ARGS
    # (empty for the flow's own Kogge-Stone carry map) and the least count of hapra_mafa_1 routed
    variable design add16_rtl
    variable rtl {
        add16_rtl {hook 1 operations -booth least 14}
        add16_rtl_prefix {hook 1 operations {} least 0}
        add16_rtl_plain {hook 0 operations {} least 0}
    }

    # the approximate cells are for the designer to place; ABC would take hapra_maji_1 for plain logic
    variable dont_use {hapra_ama1_1 hapra_ama2_1 hapra_ama3_1 hapra_ama4_1 hapra_maji_1}
}

proc rca16::synthesised {block} {
    variable rtl
    dict exists $rtl $block
}

# whether a block holds hapra cells: a written one that names any, and a synthesised one with the hook
proc rca16::hooked {block} {
    variable rtl
    if {[dict exists $rtl $block]} {
        return [dict get $rtl $block hook]
    }
    expr {[llength [cells $block]] > 0}
}

# least count of hapra_mafa_1 in the routed netlist of a synthesised block
proc rca16::least {block} {
    variable rtl
    dict get $rtl $block least
}

# bit kinds of a block from bit 0 up: a hapra variant with an optional drive (mafa_2), kit or majority
proc rca16::bits {block} {
    variable width
    variable library
    if {$block eq "hapra_library"} {
        return $library
    }
    if {$block eq "rca16_exact"} {
        return [lrepeat $width mafa]
    }
    if {$block eq "rca16_exact_2"} {
        return [lrepeat $width mafa_2]
    }
    if {$block eq "rca16_kit"} {
        return [lrepeat $width kit]
    }
    if {[regexp {^rca16_(ama[1-4])_k([1-9][0-9]?)$} $block -> variant k] && $k <= $width} {
        return [concat [lrepeat $k $variant] [lrepeat [expr {$width - $k}] mafa]]
    }
    error "unknown block $block"
}

proc rca16::master {kind} {
    if {[regexp {_[1-9]$} $kind]} {
        return hapra_$kind
    }
    return hapra_${kind}_1
}

proc rca16::instance {master name pins} {
    set connections [lmap {pin net} $pins {string cat . $pin ( $net )}]
    return "    $master $name ([join $connections {, }]);"
}

# wires and instances of one full adder, named adderN*, so dont_touch.tcl can find them; a wire
# never takes an instance's name, which Verilog forbids
proc rca16::adder {kind bit} {
    set a a_q\[$bit\]
    set b b_q\[$bit\]
    set carry carry\[$bit\]
    set out carry\[[expr {$bit + 1}]\]
    set sum sum\[$bit\]
    set name adder$bit
    switch -- $kind {
        kit {
            # carry on A1 of the a21o and B of the second xor2, the faster pins
            set wires [list ${name}_p ${name}_g]
            set lines [list \
                [instance sg13g2_xor2_1 ${name}_half [list A $a B $b X ${name}_p]] \
                [instance sg13g2_xor2_1 ${name}_sum [list A ${name}_p B $carry X $sum]] \
                [instance sg13g2_and2_1 ${name}_generate [list A $a B $b X ${name}_g]] \
                [instance sg13g2_a21o_1 ${name}_carry \
                    [list A1 $carry A2 ${name}_p B1 ${name}_g X $out]]]
        }
        majority {
            # S = !maj(CO, !maj(A, B, !CI), !CI), a full adder of three inverting majorities
            set wires [list ${name}_carry_n ${name}_ci_n ${name}_half_n]
            set lines [list \
                [instance hapra_maji_1 ${name}_carry [list A $a B $b C $carry Y ${name}_carry_n]] \
                [instance sg13g2_inv_1 ${name}_carry_inv [list A ${name}_carry_n Y $out]] \
                [instance sg13g2_inv_1 ${name}_ci_inv [list A $carry Y ${name}_ci_n]] \
                [instance hapra_maji_1 ${name}_half [list A $a B $b C ${name}_ci_n Y ${name}_half_n]] \
                [instance hapra_maji_1 ${name}_sum \
                    [list A $out B ${name}_half_n C ${name}_ci_n Y $sum]]]
        }
        default {
            set wires {}
            set lines [list [instance [master $kind] $name [list A $a B $b CI $carry S $sum CO $out]]]
        }
    }
    return [list $wires $lines]
}

proc rca16::register {name d q} {
    variable flop
    return [instance $flop $name [list CLK clk RESET_B rst_n D $d Q $q]]
}

proc rca16::netlist {block} {
    variable width
    set top [expr {$width - 1}]
    set kinds [bits $block]

    set lines [list "// written by block/rca16.tcl" \
        "module $block (clk, rst_n, a, b, ci, s, co);" \
        "    input clk, rst_n, ci;" \
        "    input \[$top:0\] a, b;" \
        "    output \[$top:0\] s;" \
        "    output co;" "" \
        "    wire \[$top:0\] a_q, b_q, sum;" \
        "    wire \[$width:0\] carry;"]
    set wires {}
    set adders {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lassign [adder [lindex $kinds $bit] $bit] names instances
        lappend wires {*}$names
        lappend adders {*}$instances
    }
    if {[llength $wires]} {
        lappend lines "    wire [join $wires {, }];"
    }

    lappend lines "" "    // input registers"
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend lines [register a_reg$bit a\[$bit\] a_q\[$bit\]]
        lappend lines [register b_reg$bit b\[$bit\] b_q\[$bit\]]
    }
    lappend lines [register ci_reg ci carry\[0\]]

    lappend lines "" "    // adder"
    lappend lines {*}$adders

    lappend lines "" "    // output registers"
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend lines [register s_reg$bit sum\[$bit\] s\[$bit\]]
    }
    lappend lines [register co_reg carry\[$width\] co]
    lappend lines "endmodule" ""
    return [join $lines \n]
}

proc rca16::constraints {design} {
    variable period
    return [join [list "# written by block/rca16.tcl" \
        "current_design $design" \
        "create_clock -name clk -period $period \[get_ports clk\]" \
        "set_input_delay 0 -clock clk \[delete_from_list \[all_inputs\] \[get_ports clk\]\]" \
        "set_output_delay 0 -clock clk \[all_outputs\]" ""] \n]
}

# hapra cells of a block, sorted
proc rca16::cells {block} {
    set cells {}
    foreach kind [bits $block] {
        switch -- $kind {
            kit {}
            majority { lappend cells hapra_maji_1 }
            default { lappend cells [master $kind] }
        }
    }
    return [lsort -unique $cells]
}

# hapra LEF, GDS and Liberty of the given cells, as build/ holds them
proc rca16::hapra_lines {cells} {
    variable root
    set build [file join $root build]
    set lines [list \
        "export ADDITIONAL_LEFS = [join [lmap cell $cells {file join $build lef $cell.lef}]]" \
        "export ADDITIONAL_GDS = [join [lmap cell $cells {file join $build gds $cell.gds}]]"]

    # the platform builds LIB_FILES from the typical files alone and leaves ADDITIONAL_LIBS out
    lappend lines "export ADDITIONAL_TYP_LIBS = [file join $build lib hapra_tt.lib]" \
        "export ADDITIONAL_SLOW_LIBS = [file join $build lib hapra_ss.lib]"
    set fast [file join $build lib hapra_ff.lib]
    if {[file exists $fast]} {
        lappend lines "export ADDITIONAL_FAST_LIBS = $fast"
    }
    return $lines
}

proc rca16::floor_lines {} {
    variable die
    variable core

    # decap cells break M1.b
    list "" "export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2" \
        "export DIE_AREA = $die" \
        "export CORE_AREA = $core"
}

proc rca16::config {block folder} {
    set lines [list "# written by block/rca16.tcl" \
        "export DESIGN_NAME = $block" \
        "export DESIGN_NICKNAME = $block" \
        "export PLATFORM = ihp-sg13g2" "" \
        "export SYNTH_NETLIST_FILES = [file join $folder $block.v]" \
        "export SDC_FILE = [file join $folder $block.sdc]" ""]
    lappend lines {*}[hapra_lines [cells $block]] {*}[floor_lines] \
        "export PRE_FLOORPLAN_TCL = [file join $folder dont_touch.tcl]" ""
    return [join $lines \n]
}

# flow set-up of a block that the flow synthesises, with the lines that the README gives a user
proc rca16::rtl_config {block folder} {
    variable root
    variable design
    variable rtl
    variable dont_use
    set lines [list "# written by block/rca16.tcl" \
        "export DESIGN_NAME = $design" \
        "export DESIGN_NICKNAME = $block" \
        "export PLATFORM = ihp-sg13g2" "" \
        "export VERILOG_FILES = [file join $root tests cases $design.v]" \
        "export SDC_FILE = [file join $folder $design.sdc]"]
    if {[dict get $rtl $block hook]} {
        # every cell with committed views, in the files that make writes under build
        set cells [lsort [glob -nocomplain -tails -directory [file join $root views lef] hapra_*.lef]]
        if {![llength $cells]} {
            error "$block: no hapra LEF in views/lef"
        }
        lappend lines "" {*}[hapra_lines [lmap cell $cells {file rootname $cell}]] \
            "export ADDER_MAP_FILE = [file join $root flow adders.v]" \
            "export DONT_USE_CELLS = [join $dont_use]"
        set operations [dict get $rtl $block operations]
        if {$operations ne ""} {
            lappend lines "export SYNTH_OPERATIONS_ARGS = $operations"
        }
    }
    lappend lines {*}[floor_lines] ""
    return [join $lines \n]
}

proc rca16::hold {block} {
    set nets {carry[*] sum[*]}
    if {[lsearch -regexp [bits $block] {^(kit|majority)$}] >= 0} {
        lappend nets adder*
    }
    return [join [list "# written by block/rca16.tcl" \
        "# the flow's global_connect skips dont_touch instances (ODB-0383), so the supplies are joined first" \
        "add_global_connection -net VDD -pin_pattern {^VDD\$} -power" \
        "add_global_connection -net VSS -pin_pattern {^VSS\$} -ground" \
        "global_connect" "" \
        "# the resizer would swap footprints, clone gates and buffer the chain" \
        "set_dont_touch \[get_cells adder*\]" \
        "set_dont_touch \[get_nets {[join $nets]}\]" ""] \n]
}

proc rca16::write {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc rca16::main {arguments} {
    variable root
    set dir [file join $root build block]
    if {[lindex $arguments 0] eq "-dir"} {
        set dir [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {![llength $arguments]} {
        error "usage: tclsh block/rca16.tcl \[-dir DIR\] BLOCK \[BLOCK ...\]"
    }
    variable design
    foreach block $arguments {
        set folder [file join [file normalize $dir] $block]
        if {[synthesised $block]} {
            file mkdir $folder
            write [file join $folder $design.sdc] [constraints $design]
            write [file join $folder config.mk] [rtl_config $block $folder]
            continue
        }
        bits $block
        file mkdir $folder
        write [file join $folder $block.v] [netlist $block]
        write [file join $folder $block.sdc] [constraints $block]
        write [file join $folder config.mk] [config $block $folder]
        write [file join $folder dont_touch.tcl] [hold $block]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rca16::main $argv} message]} {
        puts stderr "rca16.tcl: $message"
        exit 1
    }
}
