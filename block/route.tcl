#!/usr/bin/env tclsh
# usage: tclsh block/route.tcl BLOCK [BLOCK ...]
# places and routes each written block in build/flow/BLOCK with OpenROAD-flow-scripts, all at once,
# then holds each routed netlist to the written one, or a synthesised block to its hapra_mafa_1 count,
# and checks the supplies of every hapra instance

namespace eval route {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable platform ihp-sg13g2
}

source [file join $route::here rca16.tcl]

proc route::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "nproc gave no core count"
    }
    return $count
}

proc route::result {block} {
    variable root
    variable platform
    file join $root build flow $block results $platform $block base
}

proc route::main {blocks} {
    variable root
    variable platform
    global env
    if {![llength $blocks]} {
        error "usage: tclsh block/route.tcl BLOCK \[BLOCK ...\]"
    }
    if {![info exists env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    set makefile [file join $env(FLOW_HOME) Makefile]
    if {![file isfile $makefile]} {
        error "no $makefile"
    }

    # each flow takes an equal share of the cores, rounded up
    set cores [cores]
    set share [expr {max(1, ($cores + [llength $blocks] - 1) / [llength $blocks])}]

    set start [clock milliseconds]
    set running {}
    foreach block $blocks {
        set config [file join $root build block $block config.mk]
        if {![file isfile $config]} {
            error "$block: no $config; write it with block/rca16.tcl"
        }
        set folder [file join $root build flow $block]
        file delete -force $folder
        file mkdir $folder
        set log [file join $folder flow.log]
        set command [list make -C $folder -f $makefile DESIGN_CONFIG=$config WORK_HOME=$folder \
            NUM_CORES=$share PDK=ihp-sg13g2 finish]
        set times [file join $folder times]
        set script {TIMEFORMAT="%R %U %S"; { time "${@:3}" > "$2" 2>&1; } 2> "$1"; echo $?}
        dict set running $block [open |[list bash -c $script bash $times $log {*}$command] r]
        dict set logs $block $log
    }

    set failed {}
    set used 0.0
    dict for {block channel} $running {
        set status [string trim [read $channel]]
        if {[catch {close $channel} message]} {
            set status "error: $message"
        }
        set folder [file join $root build flow $block]
        if {$status ne "0"} {
            puts stderr "$block: the flow exited with $status; see [dict get $logs $block]"
            lappend failed $block
            continue
        }
        set channel [open [file join $folder times]]
        set times [string trim [read $channel]]
        close $channel
        if {![regexp {^([0-9.]+) ([0-9.]+) ([0-9.]+)$} [lindex [split $times \n] end] -> wall user system]} {
            puts stderr "$block: cannot read its time \"$times\""
            lappend failed $block
            continue
        }
        set minutes [expr {($user + $system) / 60.0}]
        set used [expr {$used + $minutes}]
        puts [format "route: %s in %.0f s, %.1f core-minutes on %d threads" $block $wall $minutes $share]

        # a synthesised block is held to its count of hapra_mafa_1, a written one to its adders
        set routed [file join [result $block] 6_final.v]
        if {[rca16::synthesised $block]} {
            set report [file join $folder logs $platform $block base 6_report.json]
            set check [list [file join $root check rtl.tcl] --least [rca16::least $block] $report $routed]
        } else {
            set check [list [file join $root check cells.tcl] [file join $root build block $block $block.v] $routed]
        }
        set commands [list $check]
        if {[rca16::hooked $block]} {
            lappend commands [list [file join $root check supplies.tcl] --dir [file join $folder supplies] \
                [file join [result $block] 6_final.odb]]
        }

        # check/cells.tcl names the block itself
        foreach command $commands {
            set failure [catch {exec tclsh {*}$command 2>@1} output]
            if {![string match "$block: *" $output]} {
                set output "$block: $output"
            }
            if {$failure} {
                puts stderr $output
                lappend failed $block
                break
            }
            puts $output
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "route: %d blocks, %.1f core-minutes in %.0f s on %d cores" \
        [llength $blocks] $used $seconds $cores]
    if {[llength $failed]} {
        error "[llength $failed] blocks failed: [join $failed]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {route::main $argv} message]} {
        puts stderr "route.tcl: $message"
        exit 1
    }
}
