#!/usr/bin/env tclsh
# usage: tclsh gen/lef.tcl CELL [CELL ...]; reads build/mag/CELL.mag, writes build/lef/CELL.lef

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh gen/lef.tcl CELL \[CELL ...\]"
    exit 2
}
source [file join [file dirname [info script]] magic.tcl]
set magdir [file normalize build/mag]
set lefdir [file normalize build/lef]
file mkdir $lefdir

foreach cell $argv {
    if {![file exists $magdir/$cell.mag]} {
        puts stderr "gen/lef.tcl: no layout $magdir/$cell.mag"
        exit 1
    }
    set raw $lefdir/$cell.magic.lef
    set script $lefdir/$cell.tcl
    set out [open $script w]
    puts $out "cd $magdir"
    puts $out "load $cell -silent"
    puts $out "lef write $raw"
    puts $out "quit -noprompt"
    close $out
    file delete $raw
    if {[catch {run_magic $script $lefdir/$cell.magic.log} message]} {
        puts stderr "gen/lef.tcl: $cell: $message"
        exit 1
    }
    if {![file exists $raw]} {
        puts stderr "gen/lef.tcl: magic wrote no LEF for $cell"
        exit 1
    }

    # keep routing metal only: magic adds the gate poly of input nets to their pins
    set in [open $raw]
    set lines [split [read $in] \n]
    close $in
    set keep 1
    set text [list "# written by gen/lef.tcl from build/mag/$cell.mag"]
    foreach line $lines {
        # drop the header's NOWIREEXTENSIONATPIN, which LEF 5.6 made obsolete and OpenROAD warns on
        if {[regexp {^\s*NOWIREEXTENSIONATPIN\M} $line]} continue
        if {[regexp {^\s*LAYER\s+(\S+)\s*;} $line -> layer]} {
            set keep [expr {$layer in {Metal1 Metal2 Via1}}]
        } elseif {[regexp {^\s*(END|PORT|OBS|PIN)\M} $line]} {
            set keep 1
        }
        if {$keep} { lappend text $line }
    }
    set out [open $lefdir/$cell.lef w]
    puts -nonewline $out [join $text \n]
    close $out
    file delete $raw $script $lefdir/$cell.magic.log
    puts "$lefdir/$cell.lef"
}
