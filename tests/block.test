package require tcltest
namespace import ::tcltest::*

source block/rca16.tcl
source check/cells.tcl

proc text {name} {
    set channel [open tests/cases/$name]
    set text [read $channel]
    close $channel
    return $text
}

set scratch [file join [pwd] build tests block]
file delete -force $scratch
file mkdir $scratch

proc written {block} {
    rca16::main [list -dir $::scratch $block]
    set channel [open [file join $::scratch $block $block.v]]
    set text [read $channel]
    close $channel
    return $text
}

proc masters {block} {
    cells::counts [cells::instances [written $block]]
}

# block writer

test block-1.1 {rca16_exact holds 16 hapra_mafa_1 and 50 registers} -body {
    masters rca16_exact
} -result {sg13g2_dfrbpq_1 50 hapra_mafa_1 16}

test block-1.2 {rca16_ama2_k8 puts approximation 2 in bits 0 to 7} -body {
    set instances [cells::instances [written rca16_ama2_k8]]
    list [dict get $instances adder7] [dict get $instances adder8] [dict get [cells::counts $instances] hapra_ama2_1]
} -result {hapra_ama2_1 hapra_mafa_1 8}

test block-1.3 {rca16_ama4_k4 puts approximation 4 in bits 0 to 3} -body {
    dict get [masters rca16_ama4_k4] hapra_ama4_1
} -result 4

test block-1.4 {rca16_kit takes the carry on A1 of the a21o and B of the sum's xor2 in every bit} -body {
    set text [written rca16_kit]
    set bits 0
    for {set bit 0} {$bit < 16} {incr bit} {
        incr bits [regexp "sg13g2_a21o_1 adder${bit}_carry \\(\\.A1\\(carry\\\[$bit\\\]\\)" $text]
        incr bits [regexp "sg13g2_xor2_1 adder${bit}_sum \\(\\.A\\(adder${bit}_p\\), \\.B\\(carry\\\[$bit\\\]\\)" $text]
    }
    list $bits [masters rca16_kit]
} -result {32 {sg13g2_dfrbpq_1 50 sg13g2_xor2_1 32 sg13g2_and2_1 16 sg13g2_a21o_1 16}}

test block-1.5 {hapra_library uses every cell of the library} -body {
    set channel [open signoff/hapra.toml]
    regexp -line {^cells = \[(.*)\]} [read $channel] -> listed
    close $channel
    set missing {}
    set counts [masters hapra_library]
    foreach cell [string map {\" "" , ""} $listed] {
        if {![dict exists $counts $cell]} {
            lappend missing $cell
        }
    }
    list $missing [dict get $counts hapra_maji_1] [dict get $counts sg13g2_inv_1]
} -result {{} 6 4}

test block-1.11 {rca16_exact_2 holds 16 hapra_mafa_2 and 50 registers, each CO on CI of the bit above} -body {
    set text [written rca16_exact_2]
    set chained 0
    for {set bit 0} {$bit < 16} {incr bit} {
        set next [expr {$bit + 1}]
        incr chained [regexp "hapra_mafa_2 adder$bit \\(\[^;\]*\\.CI\\(carry\\\[$bit\\\]\\)\[^;\]*\\.CO\\(carry\\\[$next\\\]\\)\\);" $text]
    }
    list $chained [cells::counts [cells::instances $text]] [rca16::cells rca16_exact_2]
} -result {16 {sg13g2_dfrbpq_1 50 hapra_mafa_2 16} hapra_mafa_2}

test block-1.12 {hapra_library holds two hapra_mafa_2 beside four hapra_mafa_1, and its set-up names both} -body {
    set counts [masters hapra_library]
    set channel [open [file join $scratch hapra_library config.mk]]
    regexp -line {^export ADDITIONAL_LEFS = (.*)$} [read $channel] -> lefs
    close $channel
    list [dict get $counts hapra_mafa_1] [dict get $counts hapra_mafa_2] \
        [lsort [lmap file $lefs {file rootname [file tail $file]}]]
} -result {4 2 {hapra_ama1_1 hapra_ama2_1 hapra_ama3_1 hapra_ama4_1 hapra_mafa_1 hapra_mafa_2 hapra_maji_1}}

test block-1.6 {an unknown variant, a k past 16, k = 0 and an unknown drive fail} -body {
    lmap block {rca16_ama5_k4 rca16_ama2_k17 rca16_ama2_k0 rca16_nokit rca16_exact_3 rca16_exact_1} {
        catch {rca16::bits $block}
    }
} -result {1 1 1 1 1 1}

test block-1.7 {the flow set-up names both Liberty files and the two fill cells} -body {
    written rca16_exact
    set channel [open [file join $scratch rca16_exact config.mk]]
    set text [read $channel]
    close $channel
    list [regexp -line {^export ADDITIONAL_TYP_LIBS = \S+/build/lib/hapra_tt\.lib$} $text] \
        [regexp -line {^export ADDITIONAL_SLOW_LIBS = \S+/build/lib/hapra_ss\.lib$} $text] \
        [regexp -line {^export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2$} $text] \
        [regexp -line {^export PRE_FLOORPLAN_TCL = \S+/dont_touch\.tcl$} $text]
} -result {1 1 1 1}

test block-1.9 {the supplies are joined before the adders are marked dont_touch} -body {
    written hapra_library
    set channel [open [file join $scratch hapra_library dont_touch.tcl]]
    set lines [split [read $channel] \n]
    close $channel
    set connect [lsearch -exact $lines global_connect]
    set hold [lsearch -glob $lines {set_dont_touch \[get_cells *}]
    list [expr {$connect >= 0 && $connect < $hold}] \
        [llength [lsearch -all -glob $lines {add_global_connection -net V* -pin_pattern *}]]
} -result {1 2}

test block-1.10 {no wire takes the name of an instance} -body {
    set clashes {}
    foreach block {rca16_kit hapra_library rca16_ama4_k8} {
        set text [written $block]
        set names [dict keys [cells::instances $text]]
        foreach line [regexp -all -inline -line {^\s*wire [^;]*;} $text] {
            foreach wire [split [regsub -all {^\s*wire (\[[^]]*\] )?|[;,]} $line {}]] {
                if {$wire in $names} {
                    lappend clashes $block/$wire
                }
            }
        }
    }
    set clashes
} -result {}

test block-1.8 {a run with no block fails} -body {
    rca16::main {}
} -returnCodes error -match glob -result {usage:*}

# the flow's own LIB_FILES
test block-2.1 {the flow reads the hapra typical Liberty beside the kit's} -body {
    written rca16_exact
    set flow [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
    set output [exec make -s -f [file join $flow Makefile] \
        DESIGN_CONFIG=[file join $scratch rca16_exact config.mk] \
        WORK_HOME=[file join $scratch work] print-LIB_FILES 2>@1]
    if {![regexp -line {^LIB_FILES: (.*)$} $output -> files]} {
        error "no LIB_FILES line in: $output"
    }
    list [llength [lsearch -all -glob $files */build/lib/hapra_tt.lib]] \
        [llength [lsearch -all -glob $files */sg13g2_stdcell_typ_*.lib]]
} -result {1 1}

# routed netlist against the written one
test block-3.1 {a routed netlist with the same adders passes, whatever else the flow added} -body {
    cells::compare [cells::instances [text cells_written.v]] [cells::instances [text cells_routed.v]]
} -result {}

test block-3.2 {an adder of another master fails} -body {
    set routed [string map {{hapra_mafa_1 adder0} {hapra_ama2_1 adder0}} [text cells_routed.v]]
    cells::compare [cells::instances [text cells_written.v]] [cells::instances $routed]
} -result {{adder0 is hapra_ama2_1, not hapra_mafa_1} {1 hapra_ama2_1, 0 written} {0 hapra_mafa_1, 1 written}}

test block-3.12 {a kit gate of the adders' masters outside the adders is the flow's own and passes} -body {
    set routed [string map {endmodule "sg13g2_xor2_1 split12 (.A(net1), .B(net1), .X(net2));\nendmodule"} \
        [text cells_routed.v]]
    cells::compare [cells::instances [text cells_written.v]] [cells::instances $routed]
} -result {}

test block-3.3 {a missing adder fails} -body {
    set routed [regsub {sg13g2_and2_1 adder1_generate [^;]*;} [text cells_routed.v] {}]
    cells::compare [cells::instances [text cells_written.v]] [cells::instances $routed]
} -result {{adder1_generate (sg13g2_and2_1) is missing}}

test block-3.4 {a cloned hapra cell under another name fails} -body {
    set routed [string map {endmodule "hapra_mafa_1 clone12 (.A(net1), .B(net1), .CI(net1), .S(net2), .CO(net3));\nendmodule"} \
        [text cells_routed.v]]
    cells::compare [cells::instances [text cells_written.v]] [cells::instances $routed]
} -result {{2 hapra_mafa_1, 1 written}}

test block-3.5 {an added adder instance fails} -body {
    set routed [string map {endmodule "sg13g2_buf_1 adder1_buffer (.A(net1), .X(net2));\nendmodule"} \
        [text cells_routed.v]]
    cells::compare [cells::instances [text cells_written.v]] [cells::instances $routed]
} -result {{adder1_buffer (sg13g2_buf_1) is not in the written netlist}}

test block-3.6 {a statement that is no instance or declaration fails} -body {
    cells::instances [string map {{assign s[0] = net1;} {always @(posedge clk) q <= d;}} [text cells_routed.v]]
} -returnCodes error -match glob -result {netlist: cannot parse "always @(posedge clk) q <= d"}

test block-3.7 {a netlist cut short fails} -body {
    cells::instances [string range [text cells_routed.v] 0 500]
} -returnCodes error -result {netlist: no endmodule after the last statement}

test block-3.8 {an instance named twice fails} -body {
    cells::instances [string map {{hapra_mafa_1 adder0} {hapra_mafa_1 co_reg}} [text cells_routed.v]]
} -returnCodes error -result {netlist: instance co_reg appears twice}

test block-3.9 {a missing routed netlist fails} -body {
    cells::main [list tests/cases/cells_written.v [file join $scratch none.v]]
} -returnCodes error -match glob -result {cannot read *none.v}

test block-3.10 {a written netlist with no adder fails} -body {
    cells::compare {a_reg0 sg13g2_dfrbpq_1} {a_reg0 sg13g2_dfrbpq_1}
} -returnCodes error -result {the written netlist has no adder instance}

test block-3.11 {two modules fail} -body {
    cells::instances "[text cells_written.v]\n[text cells_written.v]"
} -returnCodes error -result {netlist: 2 modules, one expected}

# flow driver
source block/route.tcl

test block-4.1 {a block with no written set-up fails before any flow starts} -setup {
    set saved [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : ""}]
    file mkdir [file join $scratch flow]
    close [open [file join $scratch flow Makefile] w]
    set env(FLOW_HOME) [file join $scratch flow]
} -body {
    route::main {rca16_nokit}
} -cleanup {
    if {$saved eq ""} {
        unset env(FLOW_HOME)
    } else {
        set env(FLOW_HOME) $saved
    }
} -returnCodes error -match glob -result {rca16_nokit: no */build/block/rca16_nokit/config.mk; write it with block/rca16.tcl}

test block-4.2 {a run with no block fails} -body {
    route::main {}
} -returnCodes error -match glob -result {usage:*}

test block-4.3 {a FLOW_HOME with no flow Makefile fails} -setup {
    set saved [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : ""}]
    set env(FLOW_HOME) [file join $scratch noflow]
} -body {
    route::main {rca16_exact}
} -cleanup {
    if {$saved eq ""} {
        unset env(FLOW_HOME)
    } else {
        set env(FLOW_HOME) $saved
    }
} -returnCodes error -match glob -result {no */noflow/Makefile}

# blocks that the flow synthesises through the adder hook
proc setup {block} {
    rca16::main [list -dir $::scratch $block]
    set channel [open [file join $::scratch $block config.mk]]
    set text [read $channel]
    close $channel
    set settings {}
    foreach {line name value} [regexp -all -inline -line {^export (\w+) = (.*)$} $text] {
        dict set settings $name $value
    }
    return $settings
}

proc flow_settings {config names} {
    set flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    set output [exec make -s -f [file join $flow Makefile] DESIGN_CONFIG=$config \
        WORK_HOME=[file join $::scratch work] {*}[lmap name $names {string cat print- $name}] 2>@1]
    set settings {}
    foreach name $names {
        if {![regexp -line "^$name: ?(.*)\$" $output -> value]} {
            error "no $name line in: $output"
        }
        dict set settings $name [string trim $value]
    }
    return $settings
}

test block-4.1 {add16_rtl is synthesised from the RTL through the hook, without dont_touch} -body {
    set settings [setup add16_rtl]
    set lefs [lsort [lmap file [dict get $settings ADDITIONAL_LEFS] {file tail $file}]]
    set views [lsort [glob -tails -directory views/lef hapra_*.lef]]
    list [dict get $settings DESIGN_NAME] [file tail [dict get $settings VERILOG_FILES]] \
        [file tail [dict get $settings ADDER_MAP_FILE]] [dict get $settings DONT_USE_CELLS] \
        [dict get $settings SYNTH_OPERATIONS_ARGS] [expr {$lefs eq $views}] \
        [lmap name {SYNTH_NETLIST_FILES PRE_FLOORPLAN_TCL SWAP_ARITH_OPERATORS} {dict exists $settings $name}] \
        [file exists [file join $scratch add16_rtl dont_touch.tcl]] [rca16::least add16_rtl]
} -result {add16_rtl add16_rtl.v adders.v {hapra_ama1_1 hapra_ama2_1 hapra_ama3_1 hapra_ama4_1 hapra_maji_1} -booth 1 {0 0 0} 0 14}

test block-4.2 {the prefix block keeps the flow's carry map, the plain block has no hapra line, and neither it nor rca16_kit has its supplies checked} -body {
    set prefix [setup add16_rtl_prefix]
    set plain [setup add16_rtl_plain]
    list [dict exists $prefix SYNTH_OPERATIONS_ARGS] [dict exists $prefix ADDER_MAP_FILE] \
        [lsearch -all -inline -regexp [dict keys $plain] {ADDITIONAL|ADDER|DONT_USE|SYNTH_OPERATIONS}] \
        [lmap block {add16_rtl_prefix add16_rtl_plain rca16_exact rca16_kit} {rca16::hooked $block}] \
        [dict get $plain DESIGN_NAME] [dict get $plain DESIGN_NICKNAME]
} -result {0 1 {} {1 0 1 0} add16_rtl add16_rtl_plain}

test block-4.3 {the flow reads the README's lines as it reads add16_rtl's set-up} -body {
    set channel [open README.md]
    set text [read $channel]
    close $channel
    if {![regexp {\n    HAPRA = [^\n]*\n((?:    [^\n]*\n)+)} $text -> lines]} {
        error "no HAPRA block in README.md"
    }
    set config [file join $scratch readme.mk]
    set channel [open $config w]
    puts $channel "HAPRA = [pwd]"
    puts $channel [regsub -all -line {^    } $lines {}]
    puts $channel "export DESIGN_NAME = add16_rtl\nexport PLATFORM = ihp-sg13g2"
    close $channel
    setup add16_rtl
    set names {ADDITIONAL_LEFS ADDITIONAL_GDS LIB_FILES SLOW_LIB_FILES ADDER_MAP_FILE DONT_USE_CELLS
        SYNTH_OPERATIONS_ARGS SWAP_ARITH_OPERATORS FILL_CELLS SYNTH_NETLIST_FILES}
    set readme [flow_settings $config $names]
    set written [flow_settings [file join $scratch add16_rtl config.mk] $names]
    set differ {}
    foreach name $names {
        set left [lsort [lmap file [dict get $readme $name] {file tail $file}]]
        set right [lsort [lmap file [dict get $written $name] {file tail $file}]]
        if {$left ne $right} {
            lappend differ $name
        }
    }
    list $differ [llength [dict get $readme ADDITIONAL_LEFS]] [dict get $readme SWAP_ARITH_OPERATORS] \
        [lsearch -inline -all [dict get $readme DONT_USE_CELLS] hapra_*] [lsearch -all -inline [dict get $readme LIB_FILES] *hapra*]
} -match glob -result {{} 7 {} {hapra_ama1_1 hapra_ama2_1 hapra_ama3_1 hapra_ama4_1 hapra_maji_1} */views/lib/hapra_tt.lib}

cleanupTests
