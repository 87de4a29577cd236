namespace eval pins {
    variable pitch_x 0.48
    variable pitch_y 0.42
    variable tolerance 1e-6
}

# pins of every macro as {cell pin use rects}, Metal1 rectangles only
proc pins::read_lef {file} {
    if {![file isfile $file] || [catch {open $file} channel]} {
        error "cannot read $file"
    }
    set lines [split [read $channel] \n]
    close $channel

    set pins {}
    set macros 0
    set count 0
    set cell {}
    set pin {}
    set layer {}
    set number {-?(?:\d+\.?\d*|\.\d+)}
    foreach line $lines {
        incr count
        set line [string trim $line]
        regexp {^LAYER\s+(\S+)} $line -> layer
        if {[regexp {^MACRO\s+(\S+)} $line -> cell]} {
            incr macros
        } elseif {[regexp {^PIN\s+(\S+)} $line -> pin]} {
            set use {}
            set rects {}
            set layer {}
        } elseif {$line eq "OBS"} {
            set layer {}
        } elseif {[regexp {^USE\s+(\S+)\s*;} $line -> word]} {
            if {$pin ne {}} { set use $word }
        } elseif {[regexp {^RECT\M} $line]} {
            if {![regexp "^RECT\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s*;\$" $line -> x1 y1 x2 y2]} {
                error "$file line $count: RECT does not parse as four numbers"
            }
            if {$pin ne {} && $layer eq "Metal1"} { lappend rects [list $x1 $y1 $x2 $y2] }
        } elseif {$pin ne {} && [regexp {^END\s+(\S+)} $line -> name] && $name eq $pin} {
            lappend pins [list $cell $pin $use $rects]
            set pin {}
        }
    }
    if {!$macros} {
        error "$file: no MACRO"
    }
    if {$pin ne {}} {
        error "$file: PIN $pin has no END"
    }
    return $pins
}

# lowest track crossing inside any rectangle, edges included
proc pins::crossing {rects} {
    variable pitch_x
    variable pitch_y
    variable tolerance
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set x [expr {$pitch_x * ceil((min($x1, $x2) - $tolerance) / $pitch_x)}]
        set y [expr {$pitch_y * ceil((min($y1, $y2) - $tolerance) / $pitch_y)}]
        if {$x <= max($x1, $x2) + $tolerance && $y <= max($y1, $y2) + $tolerance} {
            return [list [format %.3f $x] [format %.3f $y]]
        }
    }
    return {}
}

proc pins::main {files} {
    if {![llength $files]} {
        puts stderr "usage: tclsh check/pins.tcl LEF \[LEF ...\]"
        return 2
    }

    set status 0
    foreach file $files {
        if {[catch {read_lef $file} pins]} {
            puts stderr $pins
            set status 1
            continue
        }
        foreach entry $pins {
            lassign $entry cell pin use rects
            if {$use eq {}} {
                puts "$cell $pin: no USE"
                set status 1
            } elseif {$use ne "SIGNAL"} {
                puts "$cell $pin: USE $use, exempt"
            } elseif {![llength $rects]} {
                puts "$cell $pin: no Metal1 rectangle"
                set status 1
            } elseif {[llength [set point [crossing $rects]]]} {
                puts "$cell $pin: crossing at [join $point]"
            } else {
                puts "$cell $pin: no crossing of the 0.48 x 0.42 um tracks"
                set status 1
            }
        }
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [pins::main $argv]
}
