# painting library shared by gen/leaf.tcl and gen/cell.tcl; coordinates in um

source [file join [file dirname [info script]] magic.tcl]

set shapes {}
set labels {}
array set column {}
array set gates {}
set cursor 0.0
set segment_start {}
set last {}
set p_gaps {}
set n_gaps {}

proc shape {layer x1 y1 x2 y2} {
    global shapes
    lappend shapes [list $layer [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}

proc x {name} {
    global column
    if {![info exists column($name)]} { error "no column named $name" }
    return $column($name)
}

proc pad {name} {
    global gates
    if {![info exists gates($name)]} { error "no gate named $name" }
    return [lindex $gates($name) 2]
}

proc pin {name layer x1 y1 x2 y2} {
    global labels
    lappend labels [list $name $layer $x1 $y1 $x2 $y2]
}

# placement of diffusion nodes and gates, left to right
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
    foreach {layer gaps bottom top} [list ndiff $::n_gaps $geometry(n_bottom) $geometry(n_top) \
            pdiff $::p_gaps $geometry(p_bottom) $geometry(p_top)] {
        set from $segment_start
        foreach gap [lsort -real -index 0 $gaps] {
            lassign $gap gap_left gap_right
            if {$gap_left > $from} { shape $layer $from $bottom $gap_left $top }
            set from $gap_right
        }
        if {$right > $from} { shape $layer $from $bottom $right $top }
    }
    set ::p_gaps {}
    set ::n_gaps {}
    set cursor [expr {$right + $::rule(activ_space)}]
    set last end
    set ::segment_right $right
    return $right
}

# node kinds per side: rail rail2 link pad via viat strip none (pad: nmos only)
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
            via { via_stack $center $::geometry($value) 0.105 0.15 }
            default { error "node $name: unknown option $key" }
        }
    }
    set cursor [expr {$cursor + $::rule(cont)}]
    set last node
}

# gate NAME SIGNAL ROW ?PAD_OFFSET? ?m1 h|v|via|none|poly? ?jog {DX Y1 Y2}? ?only n|p?
proc gate {name signal row {dx 0.0} args} {
    global cursor last column gates geometry
    if {$last eq "node"} { set cursor [expr {$cursor + $::rule(cont_gate)}] }
    if {$last ni {node open}} { error "gate $name must follow a node" }
    set left $cursor
    set right [expr {$left + $::rule(gate_length)}]
    set center [expr {($left + $right)/2.0}]
    set column($name) $center
    set metal h
    set jog {}
    set only {}
    foreach {key value} $args {
        switch -- $key {
            m1 { set metal $value }
            jog { set jog $value }
            only { set only $value }
            default { error "gate $name: unknown option $key" }
        }
    }
    set pad [expr {$center + $dx}]
    set y $geometry($row)
    set half [expr {$::rule(cont)/2.0 + $::rule(poly_cont)}]
    set length $::rule(gate_length)

    # a device on one side alone: the poly stops at its pad and the other diffusion breaks under it
    set poly_top $geometry(poly_top)
    set poly_bottom $geometry(poly_bottom)
    set inset [expr {$::rule(cont_gate) - $::rule(cont_activ)}]
    if {$only ne "" && $jog ne ""} { error "gate $name: a device on one side takes no jog" }
    switch -- $only {
        "" {}
        n {
            set poly_top [expr {$y + $half}]
            if {$poly_top > $geometry(p_bottom) - $::rule(cont_activ) + 1e-6} {
                error "gate $name: pad on $row is too close to the pdiff for an nmos alone"
            }
            lappend ::p_gaps [list [expr {$left - $inset}] [expr {$right + $inset}]]
        }
        p {
            set poly_bottom [expr {$y - $half}]
            if {$poly_bottom < $geometry(n_top) + $::rule(cont_activ) - 1e-6} {
                error "gate $name: pad on $row is too close to the ndiff for a pmos alone"
            }
            lappend ::n_gaps [list [expr {$left - $inset}] [expr {$right + $inset}]]
        }
        default { error "gate $name: only takes n or p" }
    }

    # a jog moves the gate sideways by DX between Y1 and Y2, clear of a neighbour's pad
    if {$jog eq ""} {
        shape poly $left $poly_bottom $right $poly_top
        set reach_left $left
        set reach_right $right
    } else {
        lassign $jog shift y1 y2
        set moved_left [expr {$left + $shift}]
        set moved_right [expr {$right + $shift}]
        set inside [expr {$y > $y1 - $length && $y < $y2 + $length}]
        # the bends reach over a pad that straddles them, which leaves no notch
        set low [expr {$inside ? min($y1 - $length, $y - $half) : $y1 - $length}]
        set high [expr {$inside ? max($y2 + $length, $y + $half) : $y2 + $length}]
        shape poly $left $geometry(poly_bottom) $right $y1
        shape poly [expr {min($left, $moved_left)}] $low [expr {max($right, $moved_right)}] $y1
        shape poly $moved_left $low $moved_right $high
        shape poly [expr {min($left, $moved_left)}] $y2 [expr {max($right, $moved_right)}] $high
        shape poly $left $y2 $right $geometry(poly_top)
        set reach_left [expr {$inside ? $moved_left : $left}]
        set reach_right [expr {$inside ? $moved_right : $right}]
    }
    shape poly [expr {$pad - $half}] [expr {$y - $half}] [expr {$pad + $half}] [expr {$y + $half}]
    shape poly [expr {min($pad, $reach_left)}] [expr {$y - $half}] [expr {max($pad, $reach_right)}] [expr {$y + $half}]
    set c [expr {$::rule(cont)/2.0}]
    set gates($name) [list $signal $row $pad]

    # a gate fed by a poly bar from a neighbour of the same signal keeps its pad uncontacted
    if {$metal eq "poly"} {
        set cursor $right
        set last gate
        return
    }
    shape polycont [expr {$pad - $c}] [expr {$y - $c}] [expr {$pad + $c}] [expr {$y + $c}]

    # metal1 over the poly contact: endcaps across (h) or along the gate (v), or a via pad
    switch -- $metal {
        h { shape metal1 [expr {$pad - $c - 0.05}] [expr {$y - $c}] [expr {$pad + $c + 0.05}] [expr {$y + $c}] }
        v { shape metal1 [expr {$pad - $c}] [expr {$y - $c - 0.05}] [expr {$pad + $c}] [expr {$y + $c + 0.05}] }
        via { via_stack $pad $y 0.105 0.215 }
        none {}
        default { error "gate $name: unknown metal1 style $metal" }
    }
    set cursor $right
    set last gate
}

# a contact cut with its bottom edge at y
proc cut {layer center y} {
    set c [expr {$::rule(cont)/2.0}]
    shape $layer [expr {$center - $c}] $y [expr {$center + $c}] [expr {$y + 2*$c}]
}

# a contact at y on a link row, with its metal1 endcaps along the row
proc link_cut {layer center y} {
    set c [expr {$::rule(cont)/2.0}]
    cut $layer $center $y
    shape metal1 [expr {$center - $c - 0.05}] $y [expr {$center + $c + 0.05}] [expr {$y + 2*$c}]
}

proc contact_n {kind center} {
    global geometry
    set c [expr {$::rule(cont)/2.0}]
    switch -- $kind {
        rail - rail2 {
            foreach y $geometry(n_${kind}_conts) { cut ndiffc $center $y }
            # the top contact takes its endcaps sideways, to keep the stub clear of the r1 row
            set top [expr {[lindex $geometry(n_${kind}_conts) end] + 2*$c}]
            shape metal1 [expr {$center - $c}] -0.22 [expr {$center + $c}] $top
            shape metal1 [expr {$center - $c - 0.05}] [expr {$top - 2*$c}] [expr {$center + $c + 0.05}] $top
        }
        link { link_cut ndiffc $center $geometry(nt) }
        pad { link_cut ndiffc $center [lindex $geometry(n_rail_conts) 0] }
        via {
            cut ndiffc $center [lindex $geometry(n_rail_conts) 0]
            via_stack $center $geometry(nl_via) 0.16 0.15
        }
        strip { foreach y $geometry(n_strip_conts) { cut ndiffc $center $y } }
        none {}
        default { error "unknown contact kind $kind" }
    }
}

proc contact_p {kind center} {
    global geometry
    set c [expr {$::rule(cont)/2.0}]
    switch -- $kind {
        rail - rail2 {
            foreach y $geometry(p_${kind}_conts) { cut pdiffc $center $y }
            shape metal1 [expr {$center - $c}] [expr {[lindex $geometry(p_${kind}_conts) 0] - 0.05}] [expr {$center + $c}] 4.00
        }
        link { link_cut pdiffc $center $geometry(pt) }
        via {
            cut pdiffc $center [lindex $geometry(p_rail_conts) end]
            via_stack $center $geometry(pu_via) 0.16 0.15
        }
        viat {
            cut pdiffc $center $geometry(pt)
            via_stack $center $geometry(pt_via) 0.16 0.145
        }
        strip { foreach y $geometry(p_strip_conts) { cut pdiffc $center $y } }
        none {}
        default { error "unknown contact kind $kind" }
    }
}

# output strip from the lowest n contact to the highest p contact
proc strip {center nkind pkind} {
    shape metal1 {*}[strip_box $center $nkind $pkind]
}

proc strip_box {center {nkind strip} {pkind strip}} {
    global geometry
    set c [expr {$::rule(cont)/2.0}]
    set bottom [expr {$nkind eq "strip" ? [lindex $geometry(n_strip_conts) 0] - 0.05 : $geometry(nl_via) - 0.15}]
    set top [expr {$pkind eq "strip" ? [lindex $geometry(p_strip_conts) end] + 2*$c + 0.05 : $geometry(pt) + 2*$c}]
    return [list [expr {$center - $c}] $bottom [expr {$center + $c}] $top]
}

# via1 with metal1 and metal2 around it; half sizes of the metal1 pad
proc via_stack {xc yc mx my} {
    shape metal1 [expr {$xc - $mx}] [expr {$yc - $my}] [expr {$xc + $mx}] [expr {$yc + $my}]
    shape via1 [expr {$xc - 0.10}] [expr {$yc - 0.10}] [expr {$xc + 0.10}] [expr {$yc + 0.10}]
    shape metal2 [expr {$xc - 0.10}] [expr {$yc - 0.145}] [expr {$xc + 0.10}] [expr {$yc + 0.145}]
}

# access bar of an input, which must meet the template's least size
proc bar {x1 y1 x2 y2} {
    set width [expr {abs($x2 - $x1)}]
    set height [expr {abs($y2 - $y1)}]
    if {$width < $::access(bar_length) - 1e-6 || $height < $::access(bar_height) - 1e-6} {
        error [format "access bar %.3f by %.3f um is under %.2f by %.2f um" $width $height $::access(bar_length) $::access(bar_height)]
    }
    shape metal1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# metal1 row line over every pad of a signal on that row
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

# metal1 link over the nt (n) or pt (p) contacts of the named columns
proc link {side args} {
    global geometry
    set xs {}
    foreach name $args { lappend xs [x $name] }
    set c [expr {$::rule(cont)/2.0}]
    set y [expr {$side eq "n" ? $geometry(nt) : $geometry(pt)}]
    shape metal1 [expr {[tcl::mathfunc::min {*}$xs] - $c - 0.05}] $y [expr {[tcl::mathfunc::max {*}$xs] + $c + 0.05}] [expr {$y + 2*$c}]
}

# metal2 wire of minimum width between two via centres
proc metal2 {x1 y1 x2 y2} {
    shape metal2 [expr {$x1 - 0.10}] [expr {$y1 - 0.10}] [expr {$x2 + 0.10}] [expr {$y2 + 0.10}]
}

# paint commands for magic, in mask order
proc paint_commands {} {
    global shapes
    set commands {}
    foreach layer {nwell psd nsd ndiff pdiff poly ndiffc pdiffc psc nsc polycont metal1 via1 metal2} {
        foreach item $shapes {
            lassign $item l x1 y1 x2 y2
            if {$l ne $layer} continue
            lappend commands [format "box %.3fum %.3fum %.3fum %.3fum; paint %s" $x1 $y1 $x2 $y2 $l]
        }
    }
    foreach item $shapes {
        if {[lindex $item 0] ni {nwell psd nsd ndiff pdiff poly ndiffc pdiffc psc nsc polycont metal1 via1 metal2}} {
            error "unknown layer [lindex $item 0]"
        }
    }
    return $commands
}
