#!/usr/bin/env tclsh
# usage: tclsh check/metal2.tcl [--tech TECHLEF] LEF [LEF ...]
# share of each cell's width that a vertical Metal2 wire of the tech LEF's width and spacing
# cannot cross, from the cell's Metal2 shapes

namespace eval metal2 {}

proc metal2::contents {file} {
    if {![file isfile $file] || [catch {open $file} channel]} {
        error "cannot read $file"
    }
    set text [read $channel]
    close $channel
    return $text
}

# the platform's copy is the default, because it is the tech LEF that the router reads
proc metal2::default_tech {} {
    set flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    file join $flow platforms ihp-sg13g2 lef sg13g2_tech.lef
}

# lengths are kept in half nanometres, so that half a wire width stays whole
proc metal2::length {text} {
    if {![string is double -strict $text]} {
        error "not a number: $text"
    }
    expr {2 * round($text * 1000)}
}

# Metal2 width and minimum spacing, in half nanometres
proc metal2::rule {file} {
    set text [contents $file]
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [regexp {^\s*LAYER\s+Metal2\s*$} $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\s*END\s+Metal2\s*$} $line]} {
            set inside 2
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$inside != 2} {
        error "$file: no LAYER Metal2"
    }
    set body [join $body \n]

    if {![regexp -line {^[ \t]*WIDTH[ \t]+(\S+)[ \t]*;[ \t]*$} $body -> width] || ![string is double -strict $width]} {
        error "$file: LAYER Metal2 has no WIDTH"
    }
    set spacings [regexp -all -inline -line {^[ \t]*SPACING[ \t]+\S+[ \t]*;[ \t]*$} $body]
    set spacings [lmap statement $spacings {lindex $statement 1}]

    # the least entry of a spacing table is the spacing of the narrowest shapes at the shortest run
    foreach {-> table} [regexp -all -inline {\mSPACINGTABLE\s+([^;]*);} $body] {
        set words [lassign $table kind]
        if {$kind ne "PARALLELRUNLENGTH"} {
            error "$file: LAYER Metal2 has a SPACINGTABLE $kind, which is not read"
        }
        set row 0
        foreach word $words {
            if {$word eq "WIDTH"} {
                set row 1
            } elseif {$row == 1} {
                set row 2
            } elseif {$row == 2} {
                lappend spacings $word
            }
        }
    }
    foreach spacing $spacings {
        if {![string is double -strict $spacing]} {
            error "$file: LAYER Metal2 has a spacing that is not a number: $spacing"
        }
    }
    if {![llength $spacings]} {
        error "$file: LAYER Metal2 has no SPACING"
    }
    list [length $width] [length [tcl::mathfunc::min {*}$spacings]]
}

# {name width shapes} for every macro of a LEF, with the Metal2 shapes of its OBS and pins as
# {x1 y1 x2 y2}, all in half nanometres from the cell's lower left corner
proc metal2::macros {file} {
    set macros {}
    set name {}
    set count 0
    foreach line [split [contents $file] \n] {
        incr count
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {$name eq {}} {
            if {[regexp {^MACRO\s+(\S+)$} $line -> name]} {
                set start $count
                set size {}
                set origin {0 0}
                set shapes {}
                set geometry 0
                set layer {}
            }
            continue
        }
        set where "$file line $count"

        # shapes of a PORT or the OBS
        if {$geometry} {
            if {$line eq "END"} {
                set geometry 0
                set layer {}
            } elseif {[regexp {^LAYER\s} $line]} {
                if {![regexp {^LAYER\s+(\S+)(\s[^;]*)?;$} $line -> layer]} {
                    error "$where: unparsed line: $line"
                }
            } elseif {[regexp {^VIA\M} $line]} {
                error "$where: a VIA statement is not read: $line"
            } elseif {$layer eq "Metal2"} {
                if {![regexp {^RECT\s+(?:MASK\s+\d+\s+)?(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;$} $line -> x1 y1 x2 y2]
                        || [catch {lmap value [list $x1 $y1 $x2 $y2] {length $value}} corners]} {
                    error "$where: unparsed line in the Metal2 shapes: $line"
                }
                lassign $corners x1 y1 x2 y2
                lassign $origin x y
                lappend shapes [list [expr {min($x1, $x2) + $x}] [expr {min($y1, $y2) + $y}] \
                    [expr {max($x1, $x2) + $x}] [expr {max($y1, $y2) + $y}]]
            }
            continue
        }

        if {$line in {PORT OBS}} {
            set geometry 1
        } elseif {[regexp {^SIZE\s} $line]} {
            if {![regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $line -> width] || [catch {length $width} size]} {
                error "$where: unparsed line: $line"
            }
            if {$size <= 0} {
                error "$where: MACRO $name is $width wide"
            }
        } elseif {[regexp {^ORIGIN\s} $line]} {
            if {![regexp {^ORIGIN\s+(\S+)\s+(\S+)\s*;$} $line -> x y] || [catch {list [length $x] [length $y]} origin]} {
                error "$where: unparsed line: $line"
            }
        } elseif {[regexp {^END\s+(\S+)$} $line -> closed] && $closed eq $name} {
            if {$size eq {}} {
                error "$file: MACRO $name has no SIZE"
            }
            lappend macros [list $name $size $shapes]
            set name {}
        }
    }
    if {$name ne {}} {
        error "$file line $start: MACRO $name has no END"
    }
    if {![llength $macros]} {
        error "$file: no MACRO"
    }
    return $macros
}

# wire centres that come closer than the spacing to a shape, merged, as {from to}
proc metal2::blocked {shapes width rule} {
    lassign $rule wire spacing
    set reach [expr {$spacing + $wire / 2}]

    # a wire centred outside the cell belongs to the neighbour, so the centres are clipped to the cell
    set intervals {}
    foreach shape $shapes {
        lassign $shape x1 - x2
        set from [expr {max($x1 - $reach, 0)}]
        set to [expr {min($x2 + $reach, $width)}]
        if {$from < $to} {
            lappend intervals [list $from $to]
        }
    }

    # a centre exactly at the spacing from both neighbours is free, so touching intervals stay apart
    set merged {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval from to
        if {[llength $merged] && $from < [lindex $merged end 1]} {
            lset merged end 1 [expr {max($to, [lindex $merged end 1])}]
        } else {
            lappend merged $interval
        }
    }
    return $merged
}

# groups of shapes that overlap or touch
proc metal2::straps {shapes} {
    set groups {}
    foreach shape $shapes {
        lassign $shape x1 y1 x2 y2
        set joined [list $shape]
        set kept {}
        foreach group $groups {
            set touches 0
            foreach other $group {
                lassign $other u1 v1 u2 v2
                if {$x1 <= $u2 && $u1 <= $x2 && $y1 <= $v2 && $v1 <= $y2} {
                    set touches 1
                    break
                }
            }
            if {$touches} {
                lappend joined {*}$group
            } else {
                lappend kept $group
            }
        }
        set groups [linsert $kept end $joined]
    }
    llength $groups
}

proc metal2::report {macro rule} {
    lassign $macro name width shapes
    set blocked 0
    foreach interval [blocked $shapes $width $rule] {
        lassign $interval from to
        incr blocked [expr {$to - $from}]
    }
    set straps [straps $shapes]
    format "%s: Metal2 blockage %.1f%% of %.3f um (%d %s)" $name [expr {100.0 * $blocked / $width}] \
        [expr {$width / 2000.0}] $straps [expr {$straps == 1 ? "strap" : "straps"}]
}

proc metal2::main {arguments} {
    set tech [default_tech]
    if {[lindex $arguments 0] eq "--tech"} {
        set tech [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {![llength $arguments] || $tech eq {}} {
        puts stderr "usage: tclsh check/metal2.tcl \[--tech TECHLEF\] LEF \[LEF ...\]"
        return 2
    }
    if {[catch {rule $tech} rule]} {
        puts stderr "metal2: $rule"
        return 1
    }
    lassign $rule wire spacing
    puts [format "metal2: wire %.3f um wide at %.3f um spacing, from %s" \
        [expr {$wire / 2000.0}] [expr {$spacing / 2000.0}] $tech]

    set status 0
    foreach lef $arguments {
        if {[catch {macros $lef} macros]} {
            puts stderr "metal2: $macros"
            set status 1
            continue
        }
        foreach macro $macros {
            puts [report $macro $rule]
        }
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [metal2::main $argv]
}
