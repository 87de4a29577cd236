set sources {cells/topology.tcl cells/functions.tcl}
foreach file $sources {
    source $file
}
source gen/liberty.tcl
source char/arcs.tcl

# specify delays come from the typical Liberty at the first slew of its index and this load
set library build/lib/hapra_tt.lib
set specify_slew 0.0186
set specify_load 0.006

# specify lines of one cell from its liberty group
proc specify {group} {
    global specify_slew specify_load
    set lines {}
    foreach pin [libertyread::children $group pin] {
        set output [lindex [dict get $pin args] 0]
        foreach timing [libertyread::children $pin timing] {
            set input [libertyread::attribute $timing related_pin]
            set when [libertyread::attribute $timing when]
            set delays {}
            foreach name {cell_rise cell_fall} {
                set tables [libertyread::children $timing $name]
                if {[llength $tables] != 1} {
                    error "[lindex [dict get $group args] 0]: $input to $output has [llength $tables] $name tables"
                }
                lappend delays [format %.3f [libertyread::lookup [lindex $tables 0] $specify_slew $specify_load]]
            }
            set path "($input => $output) = ([join $delays {, }]);"
            if {$when ne ""} {
                set path "if ([arcs::verilog $when]) $path"
            }
            lappend lines "        $path"
        }
    }
    if {![llength $lines]} {
        error "[lindex [dict get $group args] 0]: no timing arcs in the Liberty"
    }
    return [concat [list "    specify"] $lines [list "    endspecify"]]
}

proc module {cell groups} {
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
    if {![dict exists $groups $cell]} {
        error "$cell: not in the Liberty"
    }
    lappend lines "" {*}[specify [dict get $groups $cell]]
    lappend lines endmodule "`endcelldefine" ""
    return [join $lines \n]
}

if {[catch {
    set channel [open $library]
    set text [read $channel]
    close $channel
    set groups {}
    foreach top [libertyread::parse $text] {
        foreach group [libertyread::children $top cell] {
            dict set groups [lindex [dict get $group args] 0] $group
        }
    }
    lmap cell $cells {module $cell $groups}
} modules]} {
    puts stderr "verilog: $modules"
    exit 1
}

file mkdir build/verilog
set path build/verilog/hapra.v
set channel [open $path w]
fconfigure $channel -translation lf
puts $channel "// written by gen/verilog.tcl from [join $sources {, }] and the specify delays of $library"
puts $channel "`timescale 1ns/1ps\n"
puts -nonewline $channel [join $modules \n]
close $channel
puts $path
