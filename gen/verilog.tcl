set sources {cells/topology.tcl cells/functions.tcl}
foreach file $sources {
    source $file
}

proc module {cell} {
    global ports inputs function
    set pins [lmap net $ports($cell) {
        if {$net in {VDD VSS}} continue
        set net
    }]
    set outputs [lmap net $pins {
        if {$net in $inputs($cell)} continue
        set net
    }]
    if {![info exists function($cell)]} {
        error "$cell: no function"
    }

    set lines [list "`celldefine" "module $cell ([join $pins {, }]);"]
    lappend lines "    output [join $outputs {, }];" "    input [join $inputs($cell) {, }];" ""
    foreach net $outputs {
        if {![dict exists $function($cell) $net]} {
            error "$cell: no function for $net"
        }
        lappend lines "    assign $net = [dict get $function($cell) $net];"
    }
    lappend lines endmodule "`endcelldefine" ""
    return [join $lines \n]
}

if {[catch {lmap cell $cells {module $cell}} modules]} {
    puts stderr $modules
    exit 1
}

file mkdir build/verilog
set path build/verilog/hapra.v
set channel [open $path w]
fconfigure $channel -translation lf
puts $channel "// written by gen/verilog.tcl from [join $sources { and }]"
puts $channel "`timescale 1ns/1ps\n"
puts -nonewline $channel [join $modules \n]
close $channel
puts $path
