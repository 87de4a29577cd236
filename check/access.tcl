#!/usr/bin/env tclsh
# usage: tclsh check/access.tcl [-dir DIR] LEF [LEF ...]
# places every macro in each offset that a row takes against the platform's tracks, in the
# orientations R0, MX, MY and R180, runs OpenROAD's pin_access there and judges what it keeps

namespace eval access {
    variable orientations {R0 N MX FS MY FN R180 S}
    variable least 2
    variable site 480
    variable height 3780
    variable gap 960
    variable here [file dirname [file normalize [info script]]]
}

proc access::contents {file} {
    if {![file isfile $file] || [catch {open $file} channel]} {
        error "cannot read $file"
    }
    set text [read $channel]
    close $channel
    return $text
}

# platform settings, read from the files the flow reads
proc access::tracks {platform} {
    set text [contents [file join $platform make_tracks.tcl]]
    set pitches {}
    foreach {layer option key} {Metal1 -y_pitch metal1 Metal2 -x_pitch metal2} {
        if {![regexp -line "^make_tracks $layer .*$option (\[0-9.\]+)" $text -> pitch]} {
            error "$platform/make_tracks.tcl: no $option for $layer"
        }
        dict set pitches $key [expr {int(round($pitch * 1000))}]
    }
    return $pitches
}

proc access::layers {platform} {
    set text [contents [file join $platform config.mk]]
    set layers {}
    foreach key {MIN_ROUTING_LAYER MAX_ROUTING_LAYER} {
        if {![regexp -line "^export $key\\s*\\??=\\s*(\\S+)" $text -> layer]} {
            error "$platform/config.mk: no $key"
        }
        lappend layers $layer
    }
    return $layers
}

# header lines and each macro's text, from a LEF
proc access::macros {file} {
    set header {}
    set macros {}
    set name {}
    set count 0
    foreach line [split [contents $file] \n] {
        incr count
        set trimmed [string trim $line]
        if {$name eq {}} {
            if {[regexp {^MACRO\s+(\S+)\s*$} $trimmed -> name]} {
                set body [list $line]
                set start $count
            } elseif {![regexp {^END\s+LIBRARY\M} $trimmed] && ![llength $macros]} {
                lappend header $line
            }
            continue
        }
        lappend body $line
        if {[regexp {^END\s+(\S+)\s*$} $trimmed -> closed] && $closed eq $name} {
            lappend macros $name [join $body \n]
            set name {}
        }
    }
    if {$name ne {}} {
        error "$file line $start: MACRO $name has no END"
    }
    if {![llength $macros]} {
        error "$file: no MACRO"
    }
    return [list [join $header \n] $macros]
}

# pins of a macro that are not supplies
proc access::signals {text} {
    set pins {}
    set pin {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^PIN\s+(\S+)} $line -> pin]} {
            set use SIGNAL
        } elseif {$pin ne {} && [regexp {^USE\s+(\S+)\s*;} $line -> use]} {
        } elseif {$pin ne {} && [regexp {^END\s+(\S+)} $line -> name] && $name eq $pin} {
            if {$use ni {POWER GROUND}} { lappend pins $pin }
            set pin {}
        }
    }
    return $pins
}

# every origin offset a cell takes against the tracks, as {orientation def_orientation x y column row}
proc access::placements {pitches} {
    variable orientations
    variable site
    variable height
    set xs {}
    for {set column 0} {[set x [expr {$column * $site % [dict get $pitches metal2]}]] ni $xs} {incr column} {
        lappend xs $x
    }
    set ys {}
    for {set row 0} {[set y [expr {$row * $height % [dict get $pitches metal1]}]] ni $ys} {incr row} {
        lappend ys $y
    }
    set placements {}
    foreach {orientation def} $orientations {
        for {set row 0} {$row < [llength $ys]} {incr row} {
            for {set column 0} {$column < [llength $xs]} {incr column} {
                lappend placements [list $orientation $def [lindex $xs $column] [lindex $ys $row] $column $row]
            }
        }
    }
    return $placements
}

proc access::label {placement} {
    lassign $placement orientation def x y
    format "%s x %.3f y %.3f" $orientation [expr {$x / 1000.0}] [expr {$y / 1000.0}]
}

proc access::lcm {a b} {
    set x $a
    set y $b
    while {$y} { lassign [list $y [expr {$x % $y}]] x y }
    expr {$a / $x * $b}
}

# placement LEF, DEF and the openroad script; returns the instances {name {cell placement index}}
# and each cell's signal pins
proc access::prepare {dir platform lefs} {
    variable orientations
    variable site
    variable height
    variable gap
    set pitches [tracks $platform]
    set layers [layers $platform]
    set placements [placements $pitches]
    set x_period [lcm $site [dict get $pitches metal2]]
    set y_period [lcm $height [dict get $pitches metal1]]

    file mkdir $dir
    set lef_lines {}
    set components {}
    set nets {}
    set map {}
    set signals {}
    set top 0
    set right 0
    set cells {}
    foreach lef $lefs {
        lassign [macros $lef] header macros
        if {![llength $lef_lines]} { lappend lef_lines $header }
        foreach {cell text} $macros {
            if {$cell in $cells} { error "$lef: MACRO $cell is given twice" }
            lappend cells $cell
            if {![regexp -line {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width]} {
                error "$lef: MACRO $cell has no SIZE"
            }
            set pins [signals $text]
            dict set signals $cell $pins

            # steps of whole periods plus one site or one row keep each placement on its offset
            set size [expr {int(round($width * 1000))}]
            set x_step [expr {$x_period * int(ceil(double($size + $gap) / $x_period)) + $site}]
            set y_step [expr {$y_period + $height}]
            set columns [expr {$x_period / $site}]
            set rows [expr {$y_period / $height}]
            set index 0
            foreach placement $placements {
                lassign $placement orientation def x_offset y_offset column row
                set instance ${cell}__$index
                set turn [lsearch [dict keys $orientations] $orientation]
                set x [expr {($turn * $columns + $column) * $x_step}]
                set y [expr {($top + $row) * $y_step}]
                if {$x % [dict get $pitches metal2] != $x_offset || $y % [dict get $pitches metal1] != $y_offset} {
                    error "placement $instance lies off its offset"
                }
                lappend lef_lines [regsub -all -line "^(\\s*(?:MACRO|END|FOREIGN)\\s+)$cell\\M" $text "\\1$instance"]
                lappend components "- $instance $instance + PLACED ( $x $y ) $def ;"
                foreach pin $pins {
                    lappend nets "- ${instance}_$pin ( $instance $pin ) ;"
                }
                dict set map $instance [list $cell [lrange $placement 0 3] $index]
                set right [expr {max($right, $x + $size)}]
                incr index
            }
            incr top $rows
        }
    }
    lappend lef_lines "END LIBRARY"
    set out [open [file join $dir placements.lef] w]
    puts $out [join $lef_lines \n]
    close $out

    set out [open [file join $dir placements.def] w]
    puts $out "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\nDESIGN access ;"
    puts $out "UNITS DISTANCE MICRONS 1000 ;"
    puts $out "DIEAREA ( 0 0 ) ( [expr {$right + $gap}] [expr {($top + 1) * ($y_period + $height)}] ) ;"
    puts $out "COMPONENTS [llength $components] ;\n[join $components \n]\nEND COMPONENTS"
    puts $out "NETS [llength $nets] ;\n[join $nets \n]\nEND NETS\nEND DESIGN"
    close $out

    set out [open [file join $dir run.tcl] w]
    puts $out [list set platform $platform]
    puts $out [list set lefs [list [file normalize [file join $dir placements.lef]]]]
    puts $out [list set def [file normalize [file join $dir placements.def]]]
    puts $out [list set layers $layers]
    puts $out [list set threads [threads]]
    puts $out [list source [file join $::access::here access_openroad.tcl]]
    close $out
    return [list $map $signals]
}

proc access::threads {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

# records {instance pin points chosen}, the run's end and the first message of the LEF
# parser, from openroad's output; a placement with no valid pattern gives a record with no pin
proc access::parse {text} {
    set records {}
    set done {}
    set stopped {}
    set lef {}
    foreach line [split $text \n] {
        # the code is looked for anywhere in the line, because openroad 26Q2 wraps the
        # parser's messages (as in [WARNING ODB-0220] WARNING (LEFPARS-2008): ...)
        if {$lef eq {} && [regexp {^\[(?:WARNING|ERROR) .*\mLEFPARS-\d+} $line]} {
            set lef $line
        }
        if {[regexp {^\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \(} $line -> instance pin]} {
            lappend records [list $instance $pin 0 0]
        } elseif {[regexp {^\[WARNING DRT-0087\] No valid pattern for unique instance ([^,\s]+),} $line -> instance]} {
            lappend records [list $instance {} 0 0]
        } elseif {[string match "access *" $line]} {
            if {[regexp {^access pin (\S+) (\S+) (\d+) (\d+)$} $line -> instance pin points chosen]} {
                lappend records [list $instance $pin $points $chosen]
            } elseif {[regexp {^access done (\d+)$} $line -> done]} {
            } elseif {[regexp {^access stopped: (.*)$} $line -> stopped]} {
            } else {
                error "unparsed line from openroad: $line"
            }
        } elseif {[regexp {^\[ERROR } $line] || [regexp {^Error: } $line]} {
            if {$stopped eq {}} { set stopped $line }
        }
    }
    return [list $records $done $stopped $lef]
}

proc access::note {table key placement} {
    upvar $table counts
    if {![dict exists $counts $key]} {
        dict set counts $key [list 0 $placement]
    }
    dict set counts $key [list [expr {[lindex [dict get $counts $key] 0] + 1}] [lindex [dict get $counts $key] 1]]
}

# report lines and the verdict for records {cell placement pin points chosen} in placement
# order, against each cell's signal pins {cell {pin ...}}
proc access::judge {records pins expected} {
    variable least
    foreach name {seen lowest few unchosen unpatterned} {
        set $name [dict create]
    }
    foreach record $records {
        lassign $record cell placement pin points chosen
        if {![dict exists $pins $cell]} {
            error "a record names the cell $cell, which was not placed"
        }
        if {$pin eq {}} {
            note unpatterned $cell $placement
            continue
        }
        set key [list $cell $pin]
        if {$pin ni [dict get $pins $cell]} {
            error "a record names the pin $pin, which $cell has not"
        }
        dict incr seen $key
        if {![dict exists $lowest $key] || $points < [lindex [dict get $lowest $key] 0]} {
            dict set lowest $key [list $points $placement]
        }
        if {$points < $least} { note few $key $placement }
        if {!$chosen} { note unchosen $key $placement }
    }

    set lines {}
    set status 0
    dict for {cell names} $pins {
        set failed 0
        if {[dict exists $unpatterned $cell]} {
            lassign [dict get $unpatterned $cell] count placement
            lappend lines "$cell: no valid access pattern in $count placements, first at [label $placement]"
            set failed 1
        }
        foreach pin $names {
            set key [list $cell $pin]
            if {![dict exists $seen $key]} {
                lappend lines "$cell $pin: judged in no placement"
                set failed 1
                continue
            }
            lassign [dict get $lowest $key] points placement
            set placements [dict get $seen $key]
            set missing [expr {[dict exists $unchosen $key] ? [lindex [dict get $unchosen $key] 0] : 0}]
            lappend lines "$cell $pin: fewest access points $points, at [label $placement]; in the chosen pattern in [expr {$placements - $missing}] of $placements placements"
            if {[dict exists $few $key]} {
                lassign [dict get $few $key] count placement
                lappend lines "$cell $pin: fewer than $least access points in $count placements, first at [label $placement]"
                set failed 1
            }
            if {$missing} {
                lappend lines "$cell $pin: not in the chosen pattern in $missing placements, first at [label [lindex [dict get $unchosen $key] 1]]"
                set failed 1
            }
            if {$placements != $expected} {
                lappend lines "$cell $pin: judged in $placements placements, not $expected"
                set failed 1
            }
        }
        lappend lines "$cell: [expr {$failed ? "fail" : "pass"}], $expected placements"
        set status [expr {$status || $failed}]
    }
    return [list $lines $status]
}

proc access::main {arguments} {
    set dir build/access
    if {[lindex $arguments 0] eq "-dir"} {
        set dir [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {![llength $arguments] || $dir eq {}} {
        puts stderr "usage: tclsh check/access.tcl \[-dir DIR\] LEF \[LEF ...\]"
        return 2
    }
    if {![info exists ::env(FLOW_HOME)]} {
        puts stderr "access: FLOW_HOME is not set"
        return 1
    }
    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]

    set start [clock milliseconds]
    foreach file {placements.lef placements.def run.tcl openroad.log} {
        file delete [file join $dir $file]
    }
    if {[catch {prepare $dir $platform $arguments} prepared]} {
        puts stderr "access: $prepared"
        return 1
    }
    lassign $prepared map pins
    set log [file join $dir openroad.log]
    set failed [catch {exec openroad -no_init -exit [file join $dir run.tcl] > $log 2>@1} message]
    if {[catch {parse [contents $log]} parsed]} {
        puts stderr "access: $parsed"
        return 1
    }
    lassign $parsed records done stopped lef

    set judged {}
    foreach record $records {
        lassign $record instance pin points chosen
        if {![dict exists $map $instance]} {
            puts stderr "access: openroad reported an instance it was not given: $instance"
            return 1
        }
        lassign [dict get $map $instance] cell placement index
        lappend judged [list $index $cell $placement $pin $points $chosen]
    }
    set judged [lmap record [lsort -integer -index 0 $judged] {lrange $record 1 end}]
    set expected [llength [placements [tracks $platform]]]
    if {[catch {judge $judged $pins $expected} verdict]} {
        puts stderr "access: $verdict"
        return 1
    }
    lassign $verdict lines status
    if {[llength $lines]} { puts [join $lines \n] }

    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$lef ne {}} {
        puts "access: the LEF parser reported $lef (see $log)"
    }
    if {$stopped ne {}} {
        puts "access: openroad stopped with $stopped, so only what it named is judged (see $log)"
        return 1
    }
    if {$failed || $done ne [dict size $map]} {
        puts "access: openroad ended before judging every placement (see $log): $message"
        return 1
    }
    if {$lef ne {}} {
        return 1
    }
    puts [format "access: %d instances judged in %.0f s on %d threads" $done $seconds [threads]]
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [access::main $argv]
}
