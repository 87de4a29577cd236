namespace eval second {
    variable site 0.48
    variable height 3.78
    variable samples 10000
    variable seed 1

    # 0x0000 + 0xFFFF ripples through every bit; the probe nets rise and fall with ci rising
    variable chain_rise {{0 65535 0} {0 65535 1}}
    variable chain_fall {{0 65535 1} {0 65535 0}}
    variable probe 10e-15
    variable probe_rising carry\[8\]
    variable probe_falling sum\[8\]
    variable tolerances {opensta 0.15 liberty 0.30 probe 0.10}
    variable rows {}
}

# one comparison for the report: what is compared, the study's figure, the second source's, the limit
proc second::record {what figure source limit} {
    variable rows
    lappend rows [list $what $figure $source $limit]
    puts "second: $what: study $figure, second source $source ($limit)"
}

# extra runs of rca16_exact: name, operands before and after, and added capacitance
proc second::vectors {} {
    variable chain_rise
    variable chain_fall
    variable probe
    variable probe_rising
    variable probe_falling
    list chain_rise {*}$chain_rise {} \
        chain_fall {*}$chain_fall {} \
        probe_rising {*}$chain_rise [list $probe_rising $probe] \
        probe_falling {*}$chain_rise [list $probe_falling $probe] \
        pulse {32768 0 0} {32767 1 0} {}
}

proc second::reference {arguments} {
    global root
    set script [file join $root model reference.py]
    if {[catch {exec -ignorestderr python3 $script {*}$arguments} text]} {
        error "python3 $script [join $arguments] failed ($text)"
    }
    return $text
}

# mean absolute error over the seeded pairs with its standard error, from a histogram of
# "error count" lines
proc second::histogram_error {text} {
    set total 0
    set sum 0.0
    set squares 0.0
    foreach line [split [string trim $text] \n] {
        if {![regexp {^\s*(-?\d+)\s+(\d+)\s*$} $line -> value count] || $count < 1} {
            error "garbled histogram line '$line'"
        }
        set size [expr {abs($value)}]
        incr total $count
        set sum [expr {$sum + $size * $count}]
        set squares [expr {$squares + $size * $size * $count}]
    }
    if {$total < 2} {
        error "the histogram holds $total pairs"
    }
    set mean [expr {$sum / $total}]
    set variance [expr {max(0.0, ($squares - $total * $mean * $mean) / ($total - 1))}]
    list $mean [expr {sqrt($variance / $total)}] $total
}

# the exact figure over every low-order case, "total/cases value"
proc second::exact_error {text} {
    if {![regexp {^(\d+)/(\d+)\s+\S+$} [string trim $text] -> total cases] || $cases < 1} {
        error "garbled exact error '[string trim $text]'"
    }
    expr {double($total) / $cases}
}

proc second::mean_absolute_error {block} {
    variable samples
    variable seed
    lassign [histogram_error [reference [list histogram $block $samples $seed]]] mean error count
    if {$count != $samples} {
        error "$block: the histogram holds $count pairs, not $samples"
    }
    set exact [exact_error [reference [list mae $block]]]
    dict create mean $mean error $error exact $exact
}

# the sample must lie within four standard errors of the exact figure
proc second::error_problems {block figures} {
    dict with figures {}
    if {abs($mean - $exact) > 4 * $error + 1e-12} {
        return [list [format "%s: mean absolute error %.4f over the seeded pairs is %.4f from the exact %.4f, past four standard errors (%.4f)" \
            $block $mean [expr {abs($mean - $exact)}] $exact [expr {4 * $error}]]]
    }
    return {}
}

# width of a cell from the area of its Liberty cell, in sites
proc second::liberty_sites {text cell} {
    variable site
    variable height
    set pattern [string map [list CELL $cell] {cell\s*\(\s*"?CELL"?\s*\)\s*\{[^{}]*?\marea\s*:\s*([0-9.eE+-]+)\s*;}]
    if {![regexp $pattern $text -> area]} {
        error "no area of $cell in the Liberty"
    }
    set sites [expr {$area / ($site * $height)}]
    if {abs($sites - round($sites)) > 1e-3} {
        error "$cell: area $area is not a whole number of sites"
    }
    expr {round($sites)}
}

# width of a cell from the SIZE of its LEF macro, in sites
proc second::lef_sites {text cell} {
    variable site
    set start [string first "MACRO $cell\n" $text]
    set end [string first "END $cell" $text $start]
    if {$start < 0 || $end < 0
            || ![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [string range $text $start $end] -> width]} {
        error "no SIZE of $cell in the LEF"
    }
    set sites [expr {$width / $site}]
    if {abs($sites - round($sites)) > 1e-3} {
        error "$cell: width $width is not a whole number of sites"
    }
    expr {round($sites)}
}

proc second::masters {block} {
    set masters {}
    dict for {name item} [study::adders [cells::contents [study::routed $block v]]] {
        lappend masters [lindex $item 0]
    }
    return $masters
}

proc second::files {master} {
    global root env
    if {[string match hapra_* $master]} {
        return [list [file join $root views lib hapra_tt.lib] [file join $root views lef $master.lef]]
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
    list [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib] [file join $kit lef sg13g2_stdcell.lef]
}

# the adder cells of a routed block in sites, from the Liberty and from the LEF
proc second::areas {block} {
    set liberty 0
    set lef 0
    set texts {}
    foreach master [masters $block] {
        foreach kind {liberty lef} file [files $master] {
            if {![dict exists $texts $file]} {
                dict set texts $file [cells::contents $file]
            }
            incr $kind [${kind}_sites [dict get $texts $file] $master]
        }
    }
    list $liberty $lef
}

proc second::sites {block} {
    lassign [areas $block] liberty lef
    if {$liberty != $lef} {
        error "$block: $liberty sites from the Liberty areas but $lef from the LEF sizes"
    }
    return $liberty
}

# the Liberty's estimate of the ci-rising ripple of 0x0000 + 0xFFFF in rca16_exact: internal
# energy of every bit from its own slew and loads, and C V^2 of every carry net, which rises
proc second::liberty_energy {liberty wires load vdd slew} {
    variable chain_rise
    set library [lindex [libertyread::parse $liberty] 0]
    set cell {}
    foreach group [libertyread::children $library cell] {
        if {[dict get $group args] eq "hapra_mafa_1"} {
            set cell $group
        }
    }
    if {$cell eq ""} {
        error "no hapra_mafa_1 in the Liberty"
    }
    set pins {}
    foreach pin [libertyread::children $cell pin] {
        dict set pins [dict get $pin args] $pin
    }
    set input [expr {[libertyread::attribute [dict get $pins CI] capacitance] * 1e-12}]
    set arc {}
    foreach timing [libertyread::children [dict get $pins CO] timing] {
        if {[libertyread::attribute $timing related_pin] eq "CI"} {
            set arc $timing
        }
    }
    set powers {}
    foreach output {CO S} {
        foreach power [libertyread::children [dict get $pins $output] internal_power] {
            if {[libertyread::attribute $power related_pin] eq "CI"
                    && [string map {" " ""} [libertyread::attribute $power when]] eq "!A&B"} {
                dict set powers $output $power
            }
        }
    }
    if {$arc eq "" || [dict size $powers] != 2} {
        error "hapra_mafa_1 lacks the CI to CO arc or the internal power of CI when !A&B"
    }

    set internal 0.0
    set charged 0.0
    for {set bit 0} {$bit < 16} {incr bit} {
        set carry [dict get $wires carry\[[expr {$bit + 1}]\]]
        set carry_load [expr {$carry + ($bit < 15 ? $input : $load)}]
        set sum_load [expr {[dict get $wires sum\[$bit\]] + $load}]
        set rise [lindex [libertyread::children [dict get $powers CO] rise_power] 0]
        set fall [lindex [libertyread::children [dict get $powers S] fall_power] 0]
        set internal [expr {$internal + 1e-12 * ([libertyread::lookup $rise [expr {$slew * 1e9}] [expr {$carry_load * 1e12}]]
            + [libertyread::lookup $fall [expr {$slew * 1e9}] [expr {$sum_load * 1e12}]])}]
        set charged [expr {$charged + $carry_load}]
        set transition [lindex [libertyread::children $arc rise_transition] 0]
        set slew [expr {1e-9 * [libertyread::lookup $transition [expr {$slew * 1e9}] [expr {$carry_load * 1e12}]]}]
    }
    set first [expr {[dict get $wires carry\[0\]] + $input}]
    set charged [expr {$charged + $first}]
    list $internal [expr {$charged * $vdd * $vdd}] [expr {$first * $vdd * $vdd}]
}

# a figure against its estimate, within a share of the estimate
proc second::within {what figure estimate share} {
    if {abs($figure - $estimate) > $share * $estimate} {
        return [list [format "%s %.1f fJ is more than %.0f%% from the estimate of %.1f fJ" \
            $what [expr {$figure * 1e15}] [expr {$share * 100}] [expr {$estimate * 1e15}]]]
    }
    return {}
}

proc second::delay {figures vector} {
    set value [dict get $figures $vector delay]
    if {$value eq ""} {
        error "no output crosses 50% in $vector"
    }
    return $value
}

# every second source of the study at tt; prints each comparison and returns the failures
proc second::run {data results summary} {
    variable probe
    variable tolerances
    global root env
    set figures {}
    foreach {key value} $results {
        dict set figures [lindex [split $key ,] end] $value
    }
    set vdd [dict get $char::corners tt vdd]
    set problems {}

    # OpenSTA, rise and fall apart
    set rise [expr {[delay $figures chain_rise] * 1e12}]
    set fall [expr {[delay $figures chain_fall] * 1e12}]
    set folder [file join $root build study tt opensta]
    set sta [timing::run $folder [study::routed rca16_exact v] [study::routed rca16_exact spef]]
    record "delay of 0x0000 + 0xFFFF, ci rising, against OpenSTA" [format "%.1f ps" $rise] [format "%.1f ps" [dict get $sta rise]] "within 15%"
    record "the same, ci falling" [format "%.1f ps" $fall] [format "%.1f ps" [dict get $sta fall]] "within 15%"
    record "fall less rise" [format "%.1f ps" [expr {$fall - $rise}]] [format "%.1f ps" [expr {[dict get $sta fall] - [dict get $sta rise]}]] \
        "same sign, within 30%"
    lappend problems {*}[timing::compare $rise $fall [dict get $sta rise] [dict get $sta fall]]

    # Liberty energy and C V^2 of the rising nets
    set energy [dict get $figures chain_rise energy]
    lassign [liberty_energy [cells::contents [file join $root views lib hapra_tt.lib]] \
        [dict get $data wires] [dict get $data load] $vdd $study::slew] internal charged first
    record "energy of 0x0000 + 0xFFFF, ci rising, against the Liberty's internal energy and C V^2 of the carry nets" \
        [format "%.1f fJ" [expr {$energy * 1e15}]] \
        [format "%.1f fJ (%.1f + %.1f)" [expr {($internal + $charged) * 1e15}] [expr {$internal * 1e15}] [expr {$charged * 1e15}]] "within 30%"
    lappend problems {*}[within energy $energy [expr {$internal + $charged}] [dict get $tolerances liberty]]

    # the input energy is the charge of carry[0], its wire and the CI pin of adder0
    set drawn [dict get $figures chain_rise input]
    record "input energy of the same vector, against C V^2 of carry\[0\]" [format "%.2f fJ" [expr {$drawn * 1e15}]] \
        [format "%.2f fJ" [expr {$first * 1e15}]] "within 30%"
    lappend problems {*}[within "input energy" $drawn $first [dict get $tolerances liberty]]

    # 10 fF on a rising and on a falling net
    set expected [expr {$probe * $vdd * $vdd}]
    set base [dict get $figures chain_rise settled]
    set rising [expr {[dict get $figures probe_rising settled] - $base}]
    set falling [expr {[dict get $figures probe_falling settled] - $base}]
    lappend problems {*}[probe_problems $rising $falling $expected]
    record "settled energy added by 10 fF on carry\[8\], which rises" [format "%.2f fJ" [expr {$rising * 1e15}]] \
        [format "%.2f fJ" [expr {$expected * 1e15}]] "within 10%"
    record "settled energy added by 10 fF on sum\[8\], which falls" [format "%.2f fJ" [expr {$falling * 1e15}]] \
        [format "%.2f fJ" [expr {$expected * 1e15}]] "under a tenth"

    # the pulse that returns keeps its delay
    set pulse [dict get $figures pulse]
    if {[dict get $pulse delay] eq ""} {
        lappend problems "0x8000 + 0 to 0x7FFF + 1 has no delay"
    } else {
        record "delay of 0x8000 + 0 to 0x7FFF + 1, whose s\[15\] falls and returns" \
            [format "%.1f ps to %s" [expr {[dict get $pulse delay] * 1e12}] [dict get $pulse last]] \
            [format "%.1f ps, the full ripple" $rise] "a delay"
    }
    return $problems
}

proc second::probe_problems {rising falling expected} {
    variable tolerances
    set problems {}
    if {abs($rising - $expected) > [dict get $tolerances probe] * $expected} {
        lappend problems [format "10 fF on a rising net moved the settled energy by %.2f fJ, not %.2f fJ within 10%%" \
            [expr {$rising * 1e15}] [expr {$expected * 1e15}]]
    }
    if {abs($falling) >= 0.1 * $expected} {
        lappend problems [format "10 fF on a falling net moved the settled energy by %.2f fJ, a tenth of C V^2 or more" \
            [expr {$falling * 1e15}]]
    }
    return $problems
}
