#!/usr/bin/env tclsh
# usage: tclsh doc/probes/liberty_point.tcl LIB SLEW_NS LOAD_PF; prints, for each cell and output, the
# slowest cell_rise and cell_fall over its arcs at one point, and the capacitance of each input

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] gen liberty.tcl]

lassign $argv path slew load
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh doc/probes/liberty_point.tcl LIB SLEW_NS LOAD_PF"
    exit 2
}
set channel [open $path]
set library [lindex [libertyread::parse [read $channel]] 0]
close $channel

foreach cell [libertyread::children $library cell] {
    set name [lindex [dict get $cell args] 0]
    foreach pin [libertyread::children $cell pin] {
        set pinname [lindex [dict get $pin args] 0]
        if {[libertyread::attribute $pin direction] eq "input"} {
            puts [format "%s %s capacitance %.2f fF" $name $pinname [expr {1000 * [libertyread::attribute $pin capacitance]}]]
            continue
        }
        foreach group {cell_rise cell_fall} {
            set worst -1
            foreach timing [libertyread::children $pin timing] {
                set value [libertyread::lookup [lindex [libertyread::children $timing $group] 0] $slew $load]
                if {$value > $worst} {
                    set worst $value
                    set from [libertyread::attribute $timing related_pin]
                }
            }
            puts [format "%s %s %s %.1f ps from %s" $name $pinname $group [expr {1000 * $worst}] $from]
        }
    }
}
