namespace eval switchlevel {
    variable types {sg13_lv_nmos VSS sg13_lv_pmos VDD}
}

# table loading
proc switchlevel::load {file} {
    if {![file readable $file]} {
        error "cannot read table $file"
    }
    set child [interp create]
    try {
        $child eval [list source $file]
        set table [dict create cells {}]
        if {[$child eval {info exists cells}]} {
            dict set table cells [$child eval {set cells}]
        }
        foreach key {ports inputs devices} {
            if {[$child eval [list array exists $key]]} {
                dict set table $key [$child eval [list array get $key]]
            } else {
                dict set table $key {}
            }
        }
    } on error message {
        error "cannot read table $file: $message"
    } finally {
        interp delete $child
    }
    return $table
}

# rows are taken per line because concat may join two rows on one line
proc switchlevel::rows {cell text} {
    set rows {}
    foreach line [split $text \n] {
        if {[catch {llength $line} count]} {
            error "$cell: device list is not a list"
        }
        for {set first 0} {$first < $count} {incr first 8} {
            set row [lrange $line $first [expr {$first + 7}]]
            if {[llength $row] != 8} {
                error "$cell: row [lindex $row 0] has [llength $row] fields"
            }
            lappend rows $row
        }
    }
    return $rows
}

# netlist checks
proc switchlevel::validate {table cell} {
    variable types
    if {![dict exists $table devices $cell]} {
        error "$cell: not in table"
    }
    foreach key {ports inputs} {
        if {![dict exists $table $key $cell]} {
            error "$cell: no $key"
        }
    }
    set ports [dict get $table ports $cell]
    set inputs [dict get $table inputs $cell]
    set rows [rows $cell [dict get $table devices $cell]]
    if {![llength $rows]} {
        error "$cell: no devices"
    }

    set names {}
    set gates {}
    foreach row $rows {
        lassign $row name type drain gate source bulk width length
        if {$name in $names} {
            error "$cell: duplicate device $name"
        }
        lappend names $name
        if {![dict exists $types $type]} {
            error "$cell: $name has unknown type $type"
        }
        foreach {label value} [list W $width L $length] {
            if {![regexp {^(\d+\.?\d*|\.\d+)$} $value] || $value <= 0} {
                error "$cell: $name $label $value is not a positive number"
            }
        }
        if {$bulk ne [dict get $types $type]} {
            error "$cell: $name bulk $bulk, expected [dict get $types $type]"
        }
        lappend gates $gate
    }

    foreach net {VDD VSS} {
        if {$net ni $ports} {
            error "$cell: no $net port"
        }
    }
    foreach net $inputs {
        if {$net ni $ports} {
            error "$cell: input $net is not a port"
        }
        if {$net ni $gates} {
            error "$cell: input $net drives no gate"
        }
    }
    set stages [stages $rows]
    foreach net [outputs $table $cell] {
        if {$net ni $stages} {
            error "$cell: output $net not driven"
        }
    }
    return $rows
}

proc switchlevel::outputs {table cell} {
    lmap net [dict get $table ports $cell] {
        if {$net in [dict get $table inputs $cell] || $net in {VDD VSS}} continue
        set net
    }
}

# a stage output is a channel net shared by both device types
proc switchlevel::stages {rows} {
    set seen [dict create]
    foreach row $rows {
        lassign $row name type drain gate source
        foreach net [list $drain $source] {
            if {$net ni {VDD VSS}} {
                dict set seen $net $type 1
            }
        }
    }
    set stages {}
    dict for {net kinds} $seen {
        if {[dict size $kinds] == 2} {
            lappend stages $net
        }
    }
    return [lsort $stages]
}

# channel-connected devices of one net, stopping at the rails
proc switchlevel::group {rows net} {
    set nets [list $net]
    set members {}
    for {set index 0} {$index < [llength $nets]} {incr index} {
        set here [lindex $nets $index]
        foreach row $rows {
            lassign $row name type drain gate source
            if {$here ni [list $drain $source] || $name in $members} continue
            lappend members $name
            foreach next [list $drain $source] {
                if {$next ni $nets && $next ni {VDD VSS}} {
                    lappend nets $next
                }
            }
        }
    }
    lmap row $rows {
        if {[lindex $row 0] ni $members} continue
        set row
    }
}

# nets reached from a rail through devices of one type that are on
proc switchlevel::reach {rows values rail type conducting} {
    set reached [list $rail]
    set other [expr {$rail eq "VSS" ? "VDD" : "VSS"}]
    set grown 1
    while {$grown} {
        set grown 0
        foreach row $rows {
            lassign $row name kind drain gate source
            if {$kind ne $type || [dict get $values $gate] ni $conducting} continue
            foreach {from to} [list $drain $source $source $drain] {
                if {$from in $reached && $to ni $reached && $to ne $other} {
                    lappend reached $to
                    set grown 1
                }
            }
        }
    }
    return $reached
}

# three-valued evaluation of one vector; an x gate is taken as maybe on
proc switchlevel::evaluate {rows vector} {
    set values [dict merge {VDD 1 VSS 0} $vector]
    set errors {}
    set pending [stages $rows]
    set groups [dict create]
    foreach net $pending {
        dict set groups $net [group $rows $net]
    }

    set progress 1
    while {$progress && [llength $pending]} {
        set progress 0
        foreach net $pending {
            set group [dict get $groups $net]
            set ready 1
            foreach row $group {
                if {![dict exists $values [lindex $row 3]]} {
                    set ready 0
                    break
                }
            }
            if {!$ready} continue

            set down [expr {$net in [reach $group $values VSS sg13_lv_nmos 1]}]
            set up [expr {$net in [reach $group $values VDD sg13_lv_pmos 0]}]
            set maybeDown [expr {$net in [reach $group $values VSS sg13_lv_nmos {1 x}]}]
            set maybeUp [expr {$net in [reach $group $values VDD sg13_lv_pmos {0 x}]}]
            if {$down && $up} {
                lappend errors "$net fighting"
                dict set values $net x
            } elseif {!$maybeDown && !$maybeUp} {
                lappend errors "$net floating"
                dict set values $net x
            } elseif {$down && !$maybeUp} {
                dict set values $net 0
            } elseif {$up && !$maybeDown} {
                dict set values $net 1
            } else {
                dict set values $net x
            }
            set pending [lsearch -exact -all -inline -not $pending $net]
            set progress 1
        }
    }

    set unknown {}
    foreach net $pending {
        foreach row [dict get $groups $net] {
            set gate [lindex $row 3]
            if {![dict exists $values $gate] && $gate ni $unknown} {
                lappend unknown $gate
            }
        }
    }
    foreach gate [lsort $unknown] {
        lappend errors "gate $gate unknown"
    }
    foreach net $pending {
        dict set values $net x
    }

    # a path between the rails that passes no stage output
    if {![llength $errors] && [shorted $rows $values]} {
        lappend errors "VDD shorted to VSS"
    }
    return [list $values $errors]
}

proc switchlevel::shorted {rows values} {
    set reached {VDD}
    set grown 1
    while {$grown} {
        set grown 0
        foreach row $rows {
            lassign $row name type drain gate source
            set on [expr {$type eq "sg13_lv_nmos" ? 1 : 0}]
            if {[dict get $values $gate] ne $on} continue
            foreach {from to} [list $drain $source $source $drain] {
                if {$from in $reached && $to ni $reached} {
                    lappend reached $to
                    set grown 1
                }
            }
        }
    }
    expr {"VSS" in $reached}
}

proc switchlevel::vectors {inputs} {
    set count [llength $inputs]
    set vectors {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector {}
        set position $count
        foreach net $inputs {
            incr position -1
            dict set vector $net [expr {($code >> $position) & 1}]
        }
        lappend vectors $vector
    }
    return $vectors
}

proc switchlevel::label {vector} {
    join [lmap {net value} $vector {string cat $net = $value}]
}

# one cell: value lines, failure lines and a summary line
proc switchlevel::check {table cell} {
    if {[catch {validate $table $cell} rows]} {
        return [list 0 [list $rows "$cell: FAIL"]]
    }
    set stages [stages $rows]
    set lines {}
    set failures 0
    set vectors [vectors [dict get $table inputs $cell]]
    foreach vector $vectors {
        lassign [evaluate $rows $vector] values errors
        set label [label $vector]
        lappend lines "$cell $label: [join [lmap net $stages {string cat $net = [dict get $values $net]}]]"
        foreach error $errors {
            lappend lines "$cell vector $label: $error"
            incr failures
        }
    }
    if {$failures} {
        lappend lines "$cell: FAIL, $failures [expr {$failures == 1 ? "error" : "errors"}]"
    } else {
        lappend lines "$cell: pass, [llength $vectors] vectors, stages [join $stages]"
    }
    return [list [expr {!$failures}] $lines]
}

proc switchlevel::main {arguments} {
    set file cells/topology.tcl
    if {[lindex $arguments 0] eq "--table"} {
        if {[llength $arguments] < 2} {
            puts stderr "usage: tclsh check/switch.tcl \[--table FILE\] \[CELL ...\]"
            return 2
        }
        set file [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[catch {load $file} table]} {
        puts stderr $table
        return 1
    }
    set cells $arguments
    if {![llength $cells]} {
        set cells [dict get $table cells]
    }
    if {![llength $cells]} {
        puts stderr "$file: no cells"
        return 1
    }

    set status 0
    foreach cell $cells {
        lassign [check $table $cell] passed lines
        puts [join $lines \n]
        if {!$passed} {
            set status 1
        }
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [switchlevel::main $argv]
}
