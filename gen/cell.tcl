#!/usr/bin/env tclsh
# usage: tclsh gen/cell.tcl VARIANT DRIVE [OUTDIR]
# writes OUTDIR/mag/hapra_VARIANT_DRIVE.mag and OUTDIR/gds/hapra_VARIANT_DRIVE.gds (OUTDIR defaults to build)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells/template.tcl]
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

# geometry collected as {layer x1 y1 x2 y2} in um
set shapes {}
set labels {}
array set column {}
array set gates {}

proc shape {layer x1 y1 x2 y2} {
    global shapes
    lappend shapes [list $layer [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}

proc x {name} {
    global column
    if {![info exists column($name)]} { error "no column named $name" }
    return $column($name)
}

# placement state
set cursor 0.0
set segment_start {}
set last {}
set cell_width 0.0

proc margin {value} { global cursor; set cursor $value }
proc space {value} { global cursor; set cursor [expr {$cursor + $value}] }

proc start_segment {} {
    global cursor segment_start last
    set segment_start $cursor
    set cursor [expr {$cursor + $::rule(cont_activ)}]
    set last start
}

proc end_segment {} {
    global cursor segment_start last geometry
    if {$last eq "gate"} { error "a segment must end on a contacted node" }
    set right [expr {$cursor + $::rule(cont_activ)}]
    shape ndiff $segment_start $geometry(n_bottom) $right $geometry(n_top)
    shape pdiff $segment_start $geometry(p_bottom) $right $geometry(p_top)
    set cursor [expr {$right + $::rule(activ_space)}]
    set last end
}

# a diffusion node between gates: kinds per side are rail, link, via, viat, strip, none
proc node {name nkind pkind args} {
    global cursor last column
    if {$last eq "end" || $last eq ""} { start_segment }
    if {$nkind eq "none" && $pkind eq "none"} {
        if {$last ne "gate"} { error "node $name: an open node must sit between gates" }
        set column($name) [expr {$cursor + $::rule(gate_space)/2.0}]
        set cursor [expr {$cursor + $::rule(gate_space)}]
        set last open
        return
    }
    if {$last eq "gate"} { set cursor [expr {$cursor + $::rule(cont_gate)}] }
    set center [expr {$cursor + $::rule(cont)/2.0}]
    set column($name) $center
    contact_n $nkind $center
    contact_p $pkind $center
    if {"strip" in [list $nkind $pkind]} { strip $center $nkind $pkind }
    foreach {key value} $args {
        switch -- $key {
            via { via_pad_at $center $value }
            default { error "node $name: unknown option $key" }
        }
    }
    set cursor [expr {$cursor + $::rule(cont)}]
    set last node
}

proc gate {name signal row {dx 0.0} args} {
    global cursor last column gates geometry
    if {$last eq "node"} { set cursor [expr {$cursor + $::rule(cont_gate)}] }
    if {$last ni {node open}} { error "gate $name must follow a node" }
    set left $cursor
    set right [expr {$left + $::rule(gate_length)}]
    set center [expr {($left + $right)/2.0}]
    set column($name) $center
    shape poly $left $geometry(poly_bottom) $right $geometry(poly_top)
    set pad [expr {$center + $dx}]
    set y $geometry($row)
    set half [expr {$::rule(cont)/2.0 + $::rule(poly_cont)}]
    shape poly [expr {$pad - $half}] [expr {$y - $half}] [expr {$pad + $half}] [expr {$y + $half}]
    shape poly [expr {min($pad, $left)}] [expr {$y - $half}] [expr {max($pad, $right)}] [expr {$y + $half}]
    set c [expr {$::rule(cont)/2.0}]
    shape polycont [expr {$pad - $c}] [expr {$y - $c}] [expr {$pad + $c}] [expr {$y + $c}]
    set gates($name) [list $signal $row $pad]
    set metal h
    foreach {key value} $args {
        switch -- $key {
            m1 { set metal $value }
            default { error "gate $name: unknown option $key" }
        }
    }
    # metal1 over the poly contact: endcaps across (h) or along the gate (v), or a via pad
    switch -- $metal {
        h { shape metal1 [expr {$pad - $c - 0.05}] [expr {$y - $c}] [expr {$pad + $c + 0.05}] [expr {$y + $c}] }
        v { shape metal1 [expr {$pad - $c}] [expr {$y - $c - 0.05}] [expr {$pad + $c}] [expr {$y + $c + 0.05}] }
        via { via_stack $pad $y 0.105 0.215 }
        default { error "gate $name: unknown metal1 style $metal" }
    }
    set cursor $right
    set last gate
}

# contacts on each side
proc contact_n {kind center} {
    global geometry
    set c [expr {$::rule(cont)/2.0}]
    set x1 [expr {$center - $c}]
    set x2 [expr {$center + $c}]
    switch -- $kind {
        rail - rail2 {
            foreach y $geometry(n_${kind}_conts) { shape ndiffc $x1 $y $x2 [expr {$y + 2*$c}] }
            # the top contact takes its endcaps sideways, to keep the stub clear of the r1 row
            set top [expr {[lindex $geometry(n_${kind}_conts) end] + 2*$c}]
            shape metal1 $x1 -0.22 $x2 $top
            shape metal1 [expr {$x1 - 0.05}] [expr {$top - 2*$c}] [expr {$x2 + 0.05}] $top
        }
        link {
            shape ndiffc $x1 $geometry(nt) $x2 [expr {$geometry(nt) + 2*$c}]
            shape metal1 [expr {$x1 - 0.05}] $geometry(nt) [expr {$x2 + 0.05}] [expr {$geometry(nt) + 2*$c}]
        }
        via {
            set y [lindex $geometry(n_rail_conts) 0]
            shape ndiffc $x1 $y $x2 [expr {$y + 2*$c}]
            via_stack $center $geometry(nl_via) 0.16 0.15
        }
        strip {
            foreach y $geometry(n_strip_conts) { shape ndiffc $x1 $y $x2 [expr {$y + 2*$c}] }
        }
        none {}
        default { error "unknown contact kind $kind" }
    }
}

proc contact_p {kind center} {
    global geometry
    set c [expr {$::rule(cont)/2.0}]
    set x1 [expr {$center - $c}]
    set x2 [expr {$center + $c}]
    switch -- $kind {
        rail - rail2 {
            foreach y $geometry(p_${kind}_conts) { shape pdiffc $x1 $y $x2 [expr {$y + 2*$c}] }
            shape metal1 $x1 [expr {[lindex $geometry(p_${kind}_conts) 0] - 0.05}] $x2 4.00
        }
        link {
            shape pdiffc $x1 $geometry(pt) $x2 [expr {$geometry(pt) + 2*$c}]
            shape metal1 [expr {$x1 - 0.05}] $geometry(pt) [expr {$x2 + 0.05}] [expr {$geometry(pt) + 2*$c}]
        }
        via {
            set y [lindex $geometry(p_rail_conts) end]
            shape pdiffc $x1 $y $x2 [expr {$y + 2*$c}]
            via_stack $center $geometry(pu_via) 0.16 0.15
        }
        viat {
            shape pdiffc $x1 $geometry(pt) $x2 [expr {$geometry(pt) + 2*$c}]
            via_stack $center $geometry(pt_via) 0.16 0.145
        }
        strip {
            foreach y $geometry(p_strip_conts) { shape pdiffc $x1 $y $x2 [expr {$y + 2*$c}] }
        }
        none {}
        default { error "unknown contact kind $kind" }
    }
}

# output strip from the lowest n contact to the highest p contact
proc strip {center nkind pkind} {
    global geometry
    set c [expr {$::rule(cont)/2.0}]
    set bottom [expr {$nkind eq "strip" ? [lindex $geometry(n_strip_conts) 0] - 0.05 : $geometry(nl_via) - 0.15}]
    set top [expr {$pkind eq "strip" ? [lindex $geometry(p_strip_conts) end] + 2*$c + 0.05 : $geometry(pt) + 2*$c}]
    shape metal1 [expr {$center - $c}] $bottom [expr {$center + $c}] $top
}

# via1 with metal1 and metal2 around it; half sizes of the metal1 pad
proc via_stack {xc yc mx my} {
    shape metal1 [expr {$xc - $mx}] [expr {$yc - $my}] [expr {$xc + $mx}] [expr {$yc + $my}]
    shape via1 [expr {$xc - 0.10}] [expr {$yc - 0.10}] [expr {$xc + 0.10}] [expr {$yc + 0.10}]
    shape metal2 [expr {$xc - 0.10}] [expr {$yc - 0.145}] [expr {$xc + 0.10}] [expr {$yc + 0.145}]
}

proc via_pad_at {center level} {
    global geometry
    via_stack $center $geometry($level) 0.105 0.15
}

# wiring helpers for the recipes
proc pad {name} {
    global gates
    if {![info exists gates($name)]} { error "no gate named $name" }
    return [lindex $gates($name) 2]
}

proc line {row signal {left {}} {right {}}} {
    global gates geometry
    set xs {}
    foreach name [array names gates] {
        lassign $gates($name) s r pad
        if {$s eq $signal && $r eq $row} { lappend xs $pad }
    }
    if {[llength $xs] == 0} { error "no gate of $signal on $row" }
    set c [expr {$::rule(cont)/2.0}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $c - 0.05}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $c + 0.05}]
    if {$left ne ""} { set x1 $left }
    if {$right ne ""} { set x2 $right }
    lassign $geometry(${row}_line) y1 y2
    shape metal1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

proc link {side args} {
    global geometry
    set xs {}
    foreach name $args { lappend xs [x $name] }
    set c [expr {$::rule(cont)/2.0}]
    set y [expr {$side eq "n" ? $geometry(nt) : $geometry(pt)}]
    shape metal1 [expr {[tcl::mathfunc::min {*}$xs] - $c - 0.05}] $y [expr {[tcl::mathfunc::max {*}$xs] + $c + 0.05}] [expr {$y + 2*$c}]
}

proc metal2 {x1 y1 x2 y2} {
    shape metal2 [expr {$x1 - 0.10}] [expr {$y1 - 0.10}] [expr {$x2 + 0.10}] [expr {$y2 + 0.10}]
}

proc pin {name layer x1 y1 x2 y2} {
    global labels
    lappend labels [list $name $layer $x1 $y1 $x2 $y2]
}

# build the cell
eval $recipe($variant,$drive)
set sites [expr {int(ceil(($cursor - $rule(activ_space) + $margin_right) / $site - 1e-6))}]
if {[info exists fixed_sites($variant,$drive)]} { set sites $fixed_sites($variant,$drive) }
set cell_width [expr {$sites * $site}]
set used [expr {$cursor - $rule(activ_space) + $margin_right}]
if {$used > $cell_width + 1e-6} {
    puts stderr "gen/cell.tcl: $cell needs [format %.3f $used] um, more than $sites sites"
    exit 1
}
eval $wiring($variant,$drive)
template $cell_width

# magic script
file mkdir $outdir/mag $outdir/gds
set script [file join $outdir mag $cell.paint.tcl]
set out [open $script w]
puts $out "drc off"
puts $out "snap internal"
puts $out "cellname rename (UNNAMED) $cell"
puts $out "load $cell -silent"
foreach layer {nwell psd nsd ndiff pdiff poly ndiffc pdiffc psc nsc polycont metal1 via1 metal2} {
    foreach item $shapes {
        lassign $item l x1 y1 x2 y2
        if {$l ne $layer} continue
        puts $out [format "box %.3fum %.3fum %.3fum %.3fum; paint %s" $x1 $y1 $x2 $y2 $l]
    }
}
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
puts $out [format "property FIXED_BBOX \"0 0 %.3f 3.78\"" $cell_width]
puts $out "property LEFclass CORE"
puts $out "property LEFsite CoreSite"
puts $out "property LEFsymmetry \"X Y\""
puts $out [format "property MASKHINTS_PSD \"-0.07 -0.18 %.3f 0.18 -0.07 1.76 %.3f 3.60\"" [expr {$cell_width + 0.07}] [expr {$cell_width + 0.07}]]
puts $out "select top cell"
puts $out "cd [file normalize [file join $outdir mag]]"
puts $out "save $cell"
puts $out "gds write [file normalize [file join $outdir gds $cell.gds]]"
puts $out "quit -noprompt"
close $out

set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
if {[catch {exec magic -dnull -noconsole -rcfile $rc $script >@ stdout 2>@ stderr} message]} {
    puts stderr "gen/cell.tcl: magic failed: $message"
    exit 1
}
puts "$cell: $sites sites, [format %.2f $cell_width] um"
if {[info exists env(HAPRA_DEBUG)]} { foreach n [lsort [array names column]] { puts [format "%-5s %.3f" $n $column($n)] } ; parray gates }
