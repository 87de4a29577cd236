#!/usr/bin/env tclsh
# usage: tclsh study/run.tcl [--corners tt,ss,ff] [--vectors tt=20,...] [--baseline N] [--fine N]
#        [--second] [--report FILE] [--command TEXT] BLOCK ...

foreach file {bench.tcl statistics.tcl timing.tcl second.tcl report.tcl} {
    source [file join [file dirname [file normalize [info script]]] $file]
}

namespace eval study {
    variable seed 1
    variable baselines {rca16_exact rca16_kit}
    variable results
    array set results {}
}

# the two edges of the longest ripple: a = 0xFFFF, b = 0, ci toggling
proc study::ripple_vectors {} {
    list ripple_rise {65535 0 0} {65535 0 1} ripple_fall {65535 0 1} {65535 0 0}
}

# a block whose carry chain is cut in some bit has no full ripple (CO = A in approximation 4)
proc study::cut {block} {
    expr {"ama4" in [rca16::bits $block]}
}

proc study::option {arguments name default} {
    set index [lsearch -exact $arguments $name]
    if {$index < 0} {
        return [list $default $arguments]
    }
    list [lindex $arguments $index+1] [lreplace $arguments $index $index+1]
}

proc study::flag {arguments name} {
    set index [lsearch -exact $arguments $name]
    if {$index < 0} {
        return [list 0 $arguments]
    }
    list 1 [lreplace $arguments $index $index]
}

# vector counts of each corner, as corner=count pairs
proc study::counts {text corners} {
    set counts {}
    foreach item [split $text ,] {
        if {![regexp {^(\w+)=([1-9]\d*)$} $item -> corner count] || $count < 2} {
            error "vector count '$item' is not CORNER=N with N of 2 or more"
        }
        dict set counts $corner $count
    }
    foreach corner $corners {
        if {![dict exists $counts $corner]} {
            error "no vector count for corner $corner"
        }
    }
    return $counts
}

proc study::main {arguments} {
    variable windows
    variable step
    variable seed
    variable baselines
    variable results
    global root env

    lassign [option $arguments --corners tt] corners arguments
    lassign [option $arguments --vectors tt=20] vector_text arguments
    lassign [option $arguments --baseline 0] baseline arguments
    lassign [option $arguments --fine 0] fine arguments
    lassign [option $arguments --report ""] report arguments
    lassign [option $arguments --command ""] command arguments
    lassign [flag $arguments --second] second arguments
    set blocks $arguments
    set corners [split $corners ,]
    set counts [counts $vector_text $corners]
    if {![llength $blocks] || [lsearch -glob $blocks -*] >= 0} {
        error "usage: tclsh study/run.tcl \[--corners tt,ss,ff\] \[--vectors tt=20,...\] \[--baseline N\] \[--fine N\] \[--second\] \[--report FILE\] BLOCK ..."
    }
    if {![regexp {^(0|[1-9]\d*)$} $baseline] || ![regexp {^(0|[1-9]\d*)$} $fine]} {
        error "--baseline and --fine take a count"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    foreach corner $corners {
        if {![dict exists $char::corners $corner] || ![dict exists $windows $corner]} {
            error "no corner $corner"
        }
    }
    if {($second || $fine) && "rca16_exact" ni $blocks} {
        error "the second sources and the fine rerun need rca16_exact"
    }
    foreach block $blocks {
        rca16::bits $block
        foreach extension {v spef} {
            if {![file isfile [routed $block $extension]]} {
                error "$block is not routed: no [routed $block $extension]"
            }
        }
    }

    # vectors of each corner, the baselines with their own count
    set largest [tcl::mathfunc::max $baseline {*}[dict values $counts]]
    set pairs [pairs [expr {$largest + 1}] $seed]
    set char::workers [exec nproc]
    set started [clock milliseconds]
    set plan {}
    foreach name $corners {
        set corner [dict get $char::corners $name]
        set window [dict get $windows $name]
        foreach block $blocks {
            set data [block $block [routed $block v] [routed $block spef] $name]
            dict set plan $name $block $data
            set folder [file join $root build study $name $block]
            set count [dict get $counts $name]
            if {$block in $baselines && $baseline > $count} {
                set count $baseline
            }
            dict set plan $name $block count $count
            foreach {vector from to} [ripple_vectors] {
                submit $name,$block,$vector $data $corner $from $to $window $step [file join $folder $vector]
            }
            for {set index 0} {$index < $count} {incr index} {
                set vector [format v%03d $index]
                submit $name,$block,$vector $data $corner [lindex $pairs $index] [lindex $pairs $index+1] \
                    $window $step [file join $folder $vector]
            }
            if {$block eq "rca16_exact"} {
                for {set index 0} {$index < $fine} {incr index} {
                    set vector [format fine%03d $index]
                    submit $name,$block,$vector $data $corner [lindex $pairs $index] [lindex $pairs $index+1] \
                        $window [expr {$step / 5.0}] [file join $folder $vector]
                }
                if {$second && $name eq "tt"} {
                    foreach {vector from to extra} [second::vectors] {
                        submit $name,$block,$vector $data $corner $from $to $window $step [file join $folder $vector] $extra
                    }
                }
            }
        }
    }
    # every run may have come from the cache, which leaves the pool idle
    char::pump
    if {!$char::done} {
        vwait char::done
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    if {[llength $char::failures]} {
        foreach failure $char::failures {
            puts stderr "study: $failure"
        }
        error "[llength $char::failures] runs failed"
    }
    set cost [dict create runs $char::runs minutes [expr {$char::seconds / 60.0}] wall $wall \
        workers $char::workers reused $study::reused]
    puts [format "study: %d runs, %.1f core-minutes in %.0f s on %d workers, %d runs read from the waves of an earlier run" \
        $char::runs [expr {$char::seconds / 60.0}] $wall $char::workers $study::reused]

    # figures, the window rule and the second sources
    set summary [summarise $plan $corners $blocks]
    set problems [check_windows $summary $corners $blocks]
    foreach block $blocks {
        set error [dict get $summary [lindex $corners 0] $block error]
        lappend problems {*}[second::error_problems $block $error]
    }
    if {$second && "tt" in $corners} {
        lappend problems {*}[second::run [dict get $plan tt rca16_exact] [array get results tt,rca16_exact,*] $summary]
    }
    puts [report::text $summary $corners $blocks]
    if {[llength $problems]} {
        foreach problem $problems {
            puts stderr "study: $problem"
        }
        error "[llength $problems] checks failed"
    }

    # the report is written only for a study that passed
    if {$report ne ""} {
        report::write $report $summary $corners $blocks $command $cost
    }
    return 0
}

# per corner and block: the vectors' figures in ps and fJ, their statistics, the longest ripples,
# the error and the area
proc study::summarise {plan corners blocks} {
    variable results
    set summary {}
    set errors {}
    set areas {}
    foreach block $blocks {
        dict set errors $block [second::mean_absolute_error $block]
        dict set areas $block [second::sites $block]
    }
    foreach corner $corners {
        foreach block $blocks {
            set count [dict get $plan $corner $block count]
            set item [dict create count $count]
            foreach figure {delay energy input settled} {
                dict set item $figure {}
            }
            for {set index 0} {$index < $count} {incr index} {
                set figures $results($corner,$block,[format v%03d $index])
                foreach figure {delay energy input settled} scale {1e12 1e15 1e15 1e15} {
                    set value [dict get $figures $figure]
                    dict lappend item $figure [expr {$value eq "" ? "" : $value * $scale}]
                }
            }
            foreach edge {rise fall} {
                set value [dict get $results($corner,$block,ripple_$edge) delay]
                dict set item ripple_$edge [expr {$value eq "" ? "" : $value * 1e12}]
            }
            set delays [statistics::figures [dict get $item delay]]
            set energies [statistics::figures [dict get $item energy]]
            dict set item missing [dict get $delays missing]
            dict set item mean_delay [dict get $delays mean]
            dict set item median_delay [dict get $delays median]
            dict set item mean_energy [dict get $energies mean]
            dict set item median_energy [dict get $energies median]
            dict set item mean_input [dict get [statistics::figures [dict get $item input]] mean]
            dict set item mean_settled [statistics::mean [dict get $item settled]]
            dict set item edp [statistics::edp [dict get $item mean_energy] [expr {[dict get $item mean_delay] / 1000.0}]]
            dict set item error [dict get $errors $block]
            dict set item sites [dict get $areas $block]

            # the same vectors at a fifth of the step
            set fine {}
            for {set index 0} {[info exists results($corner,$block,[format fine%03d $index])]} {incr index} {
                set coarse [dict get $results($corner,$block,[format v%03d $index]) delay]
                set close [dict get $results($corner,$block,[format fine%03d $index]) delay]
                lappend fine [list [format v%03d $index]                     [expr {$coarse eq "" ? "" : $coarse * 1e12}] [expr {$close eq "" ? "" : $close * 1e12}]]
            }
            dict set item fine $fine
            dict set summary $corner $block $item
        }
    }
    return $summary
}

# the window of a corner must hold the longest ripple of every block with a full chain and the margin
proc study::check_windows {summary corners blocks} {
    variable windows
    variable margin
    set problems {}
    foreach corner $corners {
        set window [expr {[dict get $windows $corner] * 1e12}]
        foreach block $blocks {
            if {[cut $block]} continue
            foreach edge {rise fall} {
                set ripple [dict get $summary $corner $block ripple_$edge]
                if {$ripple eq ""} {
                    lappend problems "$block at $corner: no output crosses 50% in the longest ripple with ci [expr {$edge eq "rise" ? "rising" : "falling"}]"
                } elseif {$ripple + $margin * 1e12 > $window} {
                    lappend problems [format "%s at %s: longest ripple %.0f ps and the %.0f ps margin exceed the %.0f ps window" \
                        $block $corner $ripple [expr {$margin * 1e12}] $window]
                }
            }
        }
    }
    return $problems
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} message]} {
        puts stderr "study: $message"
        exit 1
    }
}
