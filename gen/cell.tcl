#!/usr/bin/env tclsh
# usage: tclsh gen/cell.tcl VARIANT DRIVE [OUTDIR]
# writes OUTDIR/mag/hapra_VARIANT_DRIVE.mag and OUTDIR/gds/hapra_VARIANT_DRIVE.gds (OUTDIR defaults to build)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells/template.tcl]
source [file join $root gen/paint.tcl]
source [file join $root cells/floorplan.tcl]
source [file join $root cells/topology.tcl]

lassign $argv variant drive outdir
if {$variant eq "" || $drive eq ""} {
    puts stderr "usage: tclsh gen/cell.tcl VARIANT DRIVE \[OUTDIR\]"
    exit 2
}
if {$outdir eq ""} { set outdir build }
set cell hapra_${variant}_$drive
if {![info exists recipe($variant,$drive)]} {
    puts stderr "gen/cell.tcl: no recipe for $variant drive $drive in cells/floorplan.tcl"
    exit 1
}
set leafdir [file join $root cells leaf]
set placements {}
set extent 0.0

proc leaf_properties {name} {
    set file [file join $::leafdir $name.mag]
    if {![file readable $file]} { error "no leaf $file" }
    set in [open $file]
    set text [read $in]
    close $in
    set found {}
    foreach key {hapra_columns hapra_pads hapra_width} {
        if {![regexp -line "^string $key (.*)\$" $text -> value]} {
            error "leaf $name has no property $key"
        }
        dict set found $key $value
    }
    return $found
}

# leaf NAME X ?-flip? ?-as PREFIX? ?-signals {FROM TO ...}?
proc leaf {name x args} {
    global column gates placements extent
    set flip 0
    set prefix $name
    set signals {}
    while {[llength $args]} {
        set args [lassign $args option]
        switch -- $option {
            -flip { set flip 1 }
            -as { set args [lassign $args prefix] }
            -signals { set args [lassign $args signals] }
            default { error "leaf $name: unknown option $option" }
        }
    }
    set properties [leaf_properties $name]
    set width [dict get $properties hapra_width]
    foreach {local position} [dict get $properties hapra_columns] {
        set column($prefix.$local) [expr {$flip ? $x + $width - $position : $x + $position}]
    }
    foreach {local signal row position} [dict get $properties hapra_pads] {
        if {[dict exists $signals $signal]} { set signal [dict get $signals $signal] }
        set gates($prefix.$local) [list $signal $row [expr {$flip ? $x + $width - $position : $x + $position}]]
    }
    lappend placements [list $name $x $flip $width]
    set ::right($prefix) [expr {$x + $width}]
    set extent [expr {max($extent, $x + $width)}]
}

proc right {prefix} { return $::right($prefix) }

proc x_local {name local} {
    set columns [dict get [leaf_properties $name] hapra_columns]
    if {![dict exists $columns $local]} { error "leaf $name has no column $local" }
    return [dict get $columns $local]
}

# place the leaves, size the cell, then wire it
if {[catch {eval $recipe($variant,$drive)} message]} {
    puts stderr "gen/cell.tcl: $cell: $message"
    exit 1
}
set used [expr {$extent + $margin}]
set sites [expr {int(ceil($used / $site - 1e-6))}]
set cell_width [expr {$sites * $site}]
if {[catch {eval $wiring($variant,$drive)} message]} {
    puts stderr "gen/cell.tcl: $cell: $message"
    exit 1
}
template $cell_width

# labels in the schematic's port order, which the LEF and LVS take from the port index
set ordered {}
foreach port $ports($cell) {
    set found 0
    foreach item $labels {
        if {[lindex $item 0] eq $port} { lappend ordered $item; set found 1 }
    }
    if {!$found} {
        puts stderr "gen/cell.tcl: recipe for $cell has no pin $port"
        exit 1
    }
}
if {[llength $ordered] != [llength $labels]} {
    puts stderr "gen/cell.tcl: recipe for $cell labels a pin that is no port"
    exit 1
}

# magic script: leaves and wiring in a parts cell, flattened into the cell
file mkdir [file join $outdir mag] [file join $outdir gds]
set magdir [file normalize [file join $outdir mag]]
set gds [file normalize [file join $outdir gds $cell.gds]]
file delete [file join $magdir $cell.mag] [file join $magdir ${cell}_parts.mag] $gds
set script [file join $magdir $cell.tcl]
set out [open $script w]
puts $out "drc off"
puts $out "snap internal"
puts $out "addpath [list $leafdir]"
puts $out "load ${cell}_parts -silent"
foreach placement $placements {
    lassign $placement name x flip width
    if {$flip} {
        puts $out [format "getcell %s h child %.3fum 0 parent %.3fum 0" $name $width $x]
    } else {
        puts $out [format "getcell %s child 0 0 parent %.3fum 0" $name $x]
    }
}
foreach command [paint_commands] { puts $out $command }
puts $out "select top cell"
puts $out "flatten $cell"
puts $out "load $cell"
set index 1
foreach item $ordered {
    lassign $item name layer x1 y1 x2 y2
    puts $out [format "box %.3fum %.3fum %.3fum %.3fum" $x1 $y1 $x2 $y2]
    puts $out "label $name c $layer"
    puts $out "port make $index"
    switch -- $name {
        VDD { puts $out "port use power; port class bidirectional; port shape abutment" }
        VSS { puts $out "port use ground; port class bidirectional; port shape abutment" }
        default {
            set direction [expr {$name in $outputs($variant) ? "output" : "input"}]
            puts $out "port use signal; port class $direction"
        }
    }
    incr index
}
puts $out [format "property FIXED_BBOX \"0 0 %.3f %.3f\"" $cell_width $height]
puts $out "property LEFclass CORE"
puts $out "property LEFsite CoreSite"
puts $out "property LEFsymmetry \"X Y\""
puts $out [format "property MASKHINTS_PSD \"-0.07 -0.18 %.3f 0.18 -0.07 1.76 %.3f 3.60\"" [expr {$cell_width + 0.07}] [expr {$cell_width + 0.07}]]
puts $out "cd [list $magdir]"
puts $out "save $cell"
puts $out "gds write [list $gds]"
puts $out "quit -noprompt"
close $out

if {[catch {run_magic $script [file join $magdir $cell.log]} message]} {
    puts stderr "gen/cell.tcl: $message"
    exit 1
}
foreach file [list [file join $magdir $cell.mag] $gds] {
    if {![file exists $file]} {
        puts stderr "gen/cell.tcl: magic wrote no $file (see [file join $magdir $cell.log])"
        exit 1
    }
}
puts "$cell: $sites sites, [format %.2f $cell_width] um"
if {[info exists env(HAPRA_DEBUG)]} {
    foreach name [lsort [array names column]] { puts [format "  %-12s %.3f" $name $column($name)] }
    foreach name [lsort [array names gates]] { puts "  $name $gates($name)" }
}
