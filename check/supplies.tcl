#!/usr/bin/env tclsh
# usage: tclsh check/supplies.tcl [--dir DIR] ODB
# fails unless every hapra instance of a routed block has its power pins on a power net and its
# ground pins on a ground net, as OpenROAD's database holds them

namespace eval supplies {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}

proc supplies::script {database} {
    variable here
    return [join [list [list set database $database] [list source [file join $here supplies_openroad.tcl]] ""] \n]
}

# problems of the instance and pin records, as lines, and the count of hapra instances
proc supplies::judge {output} {
    set instances {}
    set pins {}
    set done 0
    foreach line [split $output \n] {
        if {![string match "supplies *" $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 1] {
            instance {
                if {[llength $fields] != 4} {
                    error "unparsed line from openroad: $line"
                }
                dict set instances [lindex $fields 2] [lindex $fields 3]
            }
            pin {
                if {[llength $fields] != 7 || [lindex $fields 4] ni {POWER GROUND}} {
                    error "unparsed line from openroad: $line"
                }
                lassign [lrange $fields 2 end] instance pin type net kind
                dict lappend pins $instance [list $pin $type $net $kind]
            }
            done {
                if {[llength $fields] != 2} {
                    error "unparsed line from openroad: $line"
                }
                set done 1
            }
            default {
                error "unparsed line from openroad: $line"
            }
        }
    }
    if {!$done} {
        error "openroad stopped before the last instance"
    }
    if {![dict size $instances]} {
        error "the block holds no hapra instance"
    }
    set problems {}
    dict for {instance master} $instances {
        set records [expr {[dict exists $pins $instance] ? [dict get $pins $instance] : {}}]
        foreach type {POWER GROUND} {
            if {[lsearch -index 1 $records $type] < 0} {
                lappend problems "$instance ($master) has no [string tolower $type] pin"
            }
        }
        foreach record $records {
            lassign $record pin type net kind
            if {$net eq "-"} {
                lappend problems "$instance ($master) $pin is on no net"
            } elseif {$kind ne $type} {
                lappend problems "$instance ($master) $pin is on $net, a net of type $kind"
            }
        }
    }
    return [list $problems [dict size $instances]]
}

proc supplies::main {arguments} {
    variable root
    set folder [file join $root build supplies]
    if {[lindex $arguments 0] eq "--dir"} {
        set folder [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 1 || $folder eq ""} {
        puts stderr "usage: tclsh check/supplies.tcl \[--dir DIR\] ODB"
        return 2
    }
    set database [file normalize [lindex $arguments 0]]
    if {![file isfile $database]} {
        puts stderr "supplies: no database $database"
        return 1
    }
    file mkdir $folder
    set script [file join $folder run.tcl]
    set channel [open $script w]
    puts -nonewline $channel [script $database]
    close $channel
    set log [file join $folder openroad.log]
    if {[catch {exec openroad -no_init -no_splash -exit $script > $log 2>@1} message]} {
        puts stderr "supplies: openroad failed ($message), see $log"
        return 1
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    if {[catch {judge $output} outcome]} {
        puts stderr "supplies: $outcome"
        return 1
    }
    lassign $outcome problems count
    if {[llength $problems]} {
        foreach problem $problems {
            puts stderr "supplies: $problem"
        }
        return 1
    }
    puts "supplies: every one of $count hapra instances has VDD and VSS on the supply nets"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [supplies::main $argv]
}
