namespace eval report {}

# a simple reStructuredText table; the first row is the header
proc report::table {rows} {
    set widths {}
    foreach row $rows {
        set index 0
        foreach cell $row {
            set length [string length $cell]
            if {$index >= [llength $widths]} {
                lappend widths $length
            } elseif {$length > [lindex $widths $index]} {
                lset widths $index $length
            }
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    set number 0
    foreach row $rows {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
        if {!$number} {
            lappend lines $rule
        }
        incr number
    }
    lappend lines $rule
    join $lines \n
}

proc report::number {value format} {
    expr {$value eq "" ? "none" : [format $format $value]}
}

# one row of a block's figures
proc report::row {block item} {
    list $block [dict get $item count] [dict get $item missing] \
        [number [dict get $item mean_delay] %.1f] [number [dict get $item median_delay] %.1f] \
        [number [dict get $item mean_energy] %.1f] [number [dict get $item median_energy] %.1f] \
        [number [dict get $item mean_input] %.1f] [number [dict get $item mean_settled] %.1f] \
        [number [dict get $item ripple_rise] %.0f] [number [dict get $item ripple_fall] %.0f] \
        [format %.4f [dict get $item error mean]] [format %.0f [dict get $item edp]] [dict get $item sites]
}

proc report::header {} {
    list block vectors "no crossing" "mean delay (ps)" "median delay (ps)" "mean energy (fJ)" \
        "median energy (fJ)" "input energy (fJ)" "settled energy (fJ)" "ripple, ci rising (ps)" \
        "ripple, ci falling (ps)" "mean absolute error" "energy x delay^2 (fJ ns^2)" sites
}

proc report::text {summary corners blocks} {
    set parts {}
    foreach corner $corners {
        set rows [list [header]]
        foreach block $blocks {
            lappend rows [row $block [dict get $summary $corner $block]]
        }
        lappend parts "study at $corner" [table $rows]
    }
    join $parts \n
}

# paired difference of one figure, first less second, over the vectors both have
proc report::difference {summary corner first second figure} {
    set one [dict get $summary $corner $first $figure]
    set other [dict get $summary $corner $second $figure]
    set count [expr {min([llength $one], [llength $other])}]
    set paired [statistics::paired [lrange $one 0 $count-1] [lrange $other 0 $count-1]]
    set cells {}
    foreach statistic {mean median} {
        set value [dict get $paired $statistic]
        set error [dict get $paired ${statistic}_error]
        lappend cells [format "%+.1f ± %.1f, %s" $value $error [statistics::verdict $value $error]]
    }
    list [dict get $paired count] {*}$cells
}

proc report::differences {summary corner pairs} {
    set rows [list [list block against pairs "mean delay (ps)" "median delay (ps)" "mean energy (fJ)" "median energy (fJ)"]]
    foreach {first second} $pairs {
        lassign [difference $summary $corner $first $second delay] count mean median
        lassign [difference $summary $corner $first $second energy] - energy_mean energy_median
        lappend rows [list $first $second $count $mean $median $energy_mean $energy_median]
    }
    table $rows
}

# pairs of blocks to compare: each against the baselines, and variants at the same k
proc report::pairs {blocks} {
    set pairs {}
    foreach baseline {rca16_exact rca16_kit} {
        if {$baseline ni $blocks} continue
        foreach block $blocks {
            if {$block ne $baseline && !($block in {rca16_exact rca16_kit} && [lsearch -exact $pairs $block] >= 0)} {
                lappend pairs $block $baseline
            }
        }
    }
    foreach first $blocks {
        if {![regexp {^rca16_(ama\d)_k(\d+)$} $first -> variant k]} continue
        foreach second $blocks {
            if {[regexp {^rca16_(ama\d)_k(\d+)$} $second -> other k2] && $k2 == $k && $other > $variant} {
                lappend pairs $first $second
            }
        }
    }
    return $pairs
}

proc report::fine {summary corner} {
    set lines {}
    set largest 0.0
    foreach block [dict keys [dict get $summary $corner]] {
        foreach item [dict get $summary $corner $block fine] {
            lassign $item vector coarse close
            if {$coarse eq "" || $close eq ""} {
                if {$coarse ne $close} {
                    lappend lines "$block $vector crosses 50% at one step and not at the other"
                }
                continue
            }
            set largest [expr {max($largest, abs($coarse - $close))}]
            if {abs($coarse - $close) > 1.0} {
                lappend lines [format "%s %s: %.1f ps at the step and %.1f ps at a fifth of it" $block $vector $coarse $close]
            }
        }
    }
    list $largest $lines
}

proc report::write {file summary corners blocks command cost} {
    global root
    set commit [exec git -C $root rev-parse --short HEAD]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set lines [list ".. written by study/run.tcl (study/report.tcl); rerun make study to change it" "" \
        "Study of the 16-bit adders" "==========================" ""]
    set simulated [format "It simulated %d runs in %.1f core-minutes (%.0f s on %d workers)" \
        [dict get $cost runs] [dict get $cost minutes] [dict get $cost wall] [dict get $cost workers]]
    if {[dict get $cost reused]} {
        append simulated [format " and read %d runs from the waves that an earlier run had left from the same decks" [dict get $cost reused]]
    }
    lappend lines "The figures below come from \`\`$command\`\` at commit $commit on $date. $simulated." \
        "Each block was simulated on the same vectors, from each pair of \`\`model/reference.py pairs N 1\`\` to the next, and each difference is paired over the vectors that both blocks have." \
        "A difference under two standard errors is marked not resolved." ""
    foreach corner $corners {
        set data [dict get $char::corners $corner]
        set title [format "Corner %s (%s, %.2f V, %s C)" $corner [dict get $data model] [dict get $data vdd] [dict get $data temp]]
        lappend lines $title [string repeat - [string length $title]] ""
        lappend lines [format "The window is %.1f ns, the longest ripple of any block with a full carry chain plus %.1f ns, and the step %.0f ps." \
            [expr {[dict get $study::windows $corner] * 1e9}] [expr {$study::margin * 1e9}] [expr {$study::step * 1e12}]] ""
        set rows [list [report::header]]
        foreach block $blocks {
            lappend rows [row $block [dict get $summary $corner $block]]
        }
        lappend lines [table $rows] "" "Paired differences, first block less second:" "" \
            [differences $summary $corner [pairs $blocks]] ""
        lassign [fine $summary $corner] largest differing
        if {[llength [dict get $summary $corner rca16_exact fine]]} {
            if {[llength $differing]} {
                lappend lines "At a fifth of the step these vectors of rca16_exact differ by more than 1 ps:" ""
                foreach line $differing {
                    lappend lines "- $line"
                }
                lappend lines ""
            } else {
                lappend lines [format "The first %d vectors of rca16_exact, rerun at a fifth of the step, gave the same delays within %.2f ps." \
                    [llength [dict get $summary $corner rca16_exact fine]] $largest] ""
            }
        }
    }
    lappend lines "Mean absolute error" "-------------------" "" \
        "The error of each approximate block over the 10,000 seeded pairs is held within four standard errors of its exact figure, counted over every case of its approximate low-order bits by \`\`model/reference.py mae\`\`." ""
    set rows [list [list block "10,000 pairs" "standard error" "exact" "distance"]]
    foreach block $blocks {
        set error [dict get $summary [lindex $corners 0] $block error]
        if {[dict get $error exact] == 0 && [dict get $error mean] == 0} continue
        lappend rows [list $block [format %.4f [dict get $error mean]] [format %.4f [dict get $error error]] \
            [format %.4f [dict get $error exact]] [format %.4f [expr {abs([dict get $error mean] - [dict get $error exact])}]]]
    }
    lappend lines [table $rows] ""
    if {[llength $second::rows]} {
        lappend lines "Second sources" "--------------" "" "These runs of rca16_exact at tt are compared with a second source." ""
        lappend lines [table [concat [list {comparison study "second source" limit}] $second::rows]] ""
    }
    set channel [open $file w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}
