#!/usr/bin/env tclsh
# usage: tclsh gen/leaf.tcl [-out DIR] [LEAF ...]; paints DIR/LEAF.mag (default cells/leaf) from cells/leaf/stacks.tcl
# the leaf keeps its columns, gate pads and width as properties for gen/cell.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells/template.tcl]
source [file join $root cells/leaf/stacks.tcl]
source [file join $root gen/magic.tcl]

set leafdir [file join $root cells leaf]
set shown cells/leaf
if {[lindex $argv 0] eq "-out"} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh gen/leaf.tcl \[-out DIR\] \[LEAF ...\]"
        exit 2
    }
    set shown [lindex $argv 1]
    set leafdir [file normalize $shown]
    file mkdir $leafdir
    set argv [lrange $argv 2 end]
}
set leaves $argv
if {[llength $leaves] == 0} { set leaves [lsort [array names stack]] }

foreach leaf $leaves {
    if {![info exists stack($leaf)]} {
        puts stderr "gen/leaf.tcl: no stack $leaf in cells/leaf/stacks.tcl"
        exit 1
    }
    set child [interp create]
    $child eval [list set root $root]
    $child eval {
        source [file join $root cells/template.tcl]
        source [file join $root gen/paint.tcl]
        source [file join $root cells/leaf/stacks.tcl]
    }
    $child eval [list set leaf $leaf]
    if {[catch {
        $child eval {
            margin 0
            eval $stack($leaf)
            set width $segment_right
            eval $wires($leaf)
        }
    } message]} {
        puts stderr "gen/leaf.tcl: $leaf: $message"
        exit 1
    }
    set commands [$child eval paint_commands]
    set columns {}
    foreach name [lsort [$child eval {array names column}]] {
        lappend columns $name [format %.3f [$child eval [list set column($name)]]]
    }
    set pads {}
    foreach name [lsort [$child eval {array names gates}]] {
        lassign [$child eval [list set gates($name)]] signal row x
        lappend pads $name $signal $row [format %.3f $x]
    }
    set width [format %.3f [$child eval {set width}]]
    interp delete $child

    # magic would paint over an existing leaf of that name
    file delete [file join $leafdir $leaf.mag]
    set script [file join $leafdir $leaf.paint.tcl]
    set out [open $script w]
    puts $out "drc off"
    puts $out "snap internal"
    puts $out "cd [list $leafdir]"
    puts $out "load $leaf -silent"
    foreach command $commands { puts $out $command }
    puts $out "property hapra_columns [list $columns]"
    puts $out "property hapra_pads [list $pads]"
    puts $out "property hapra_width $width"
    puts $out "save $leaf"
    puts $out "quit -noprompt"
    close $out
    if {[catch {run_magic $script [file join $leafdir $leaf.log]} message]} {
        puts stderr "gen/leaf.tcl: $message"
        exit 1
    }
    if {![file exists [file join $leafdir $leaf.mag]]} {
        puts stderr "gen/leaf.tcl: magic wrote no [file join $shown $leaf.mag] (see [file join $shown $leaf.log])"
        exit 1
    }
    file delete $script [file join $leafdir $leaf.log]
    puts "[file join $shown $leaf.mag]: width $width um"
}
