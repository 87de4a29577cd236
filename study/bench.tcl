set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {char/characterise.tcl bench/energy.tcl check/cells.tcl block/rca16.tcl} {
    source [file join $root $file]
}

namespace eval study {
    variable width 16

    # inputs are 50 ps from 20% to 80%, so the whole ramp is 50 / 0.6 ps
    variable slew 50e-12
    variable ramp [expr {50e-12 / 0.6}]

    # the print step also bounds ngspice's internal step
    variable step 10e-12

    # window of each corner: the longest ripple of any block there plus the margin, rounded up to
    # 0.1 ns (longest ripples in doc/study.rst)
    variable margin 0.4e-9
    variable windows {tt 3.1e-9 ss 4.7e-9 ff 2.2e-9}

    # settled means within 1% of vdd of a rail at the end of the window
    variable settle 0.01

    # kit Liberty of each corner, for the D pin of the output flip-flops
    variable kit_libraries {
        tt sg13g2_stdcell_typ_1p20V_25C.lib
        ss sg13g2_stdcell_slow_1p08V_125C.lib
        ff sg13g2_stdcell_fast_1p32V_m40C.lib
    }
    variable flop sg13g2_dfrbpq_1
    variable reused 0
}

# spice node of a verilog net: a[3] becomes a_3
proc study::node {net} {
    string map {[ _ ] {}} $net
}

# total capacitance of every net of a SPEF file, in farads; names as in the verilog netlist
proc study::spef {file} {
    set text [cells::contents $file]
    set units {F 1 PF 1e-12 FF 1e-15 NF 1e-9}
    set unit ""
    set names {}
    set totals {}
    set mapping 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\*C_UNIT\s+(\S+)\s+(\S+)$} $line -> scale name]} {
            set name [string toupper $name]
            if {![dict exists $units $name] || ![energy::finite $scale]} {
                error "$file: unknown capacitance unit '$scale $name'"
            }
            set unit [expr {$scale * [dict get $units $name]}]
            continue
        }
        if {$line eq "*NAME_MAP"} {
            set mapping 1
            continue
        }
        if {$mapping && [regexp {^(\*\d+)\s+(\S+)$} $line -> key name]} {
            dict set names $key [string map {\\ {}} $name]
            continue
        }
        if {[string match {\*D_NET*} $line]} {
            set mapping 0
            if {![regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $line -> key total] || ![energy::finite $total]} {
                error "$file: garbled line '$line'"
            }
            if {$unit eq ""} {
                error "$file: *D_NET before *C_UNIT"
            }
            if {[dict exists $names $key]} {
                set key [dict get $names $key]
            }
            set net [string map {\\ {}} $key]
            if {[dict exists $totals $net]} {
                error "$file: two *D_NET sections for $net"
            }
            dict set totals $net [expr {$total * $unit}]
        }
    }
    if {![dict size $totals]} {
        error "$file: no *D_NET section"
    }
    return $totals
}

# adder instances of a routed netlist: name -> master and pin connections
proc study::adders {text} {
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    set adders {}
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {![regexp {^(\S+)\s+\\?(adder[^\s(]*)\s*\((.*)\)$} $statement -> master name body]} continue
        set pins {}
        foreach {match pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $body] {
            if {$net eq ""} continue
            dict set pins $pin [string trimleft $net \\]
        }
        if {![dict size $pins]} {
            error "instance $name has no connections"
        }
        dict set adders $name [list $master $pins]
    }
    if {![dict size $adders]} {
        error "no adder instance in the netlist"
    }
    return $adders
}

# ports of a cell's extracted netlist
proc study::ports {file cell} {
    lindex [truth::subckt [cells::contents $file] $cell] 0
}

# the D pin capacitance of the output flip-flop from the kit's Liberty, in farads
proc study::flop_load {file} {
    variable flop
    set text [cells::contents $file]
    set start [string first "cell (\"$flop\")" $text]
    if {$start < 0} {
        set start [string first "cell ($flop)" $text]
    }
    if {$start < 0} {
        error "$file: no cell $flop"
    }
    set depth 0
    set end -1
    for {set index [string first "\{" $text $start]} {$index < [string length $text]} {incr index} {
        set character [string index $text $index]
        if {$character eq "\{"} {
            incr depth
        } elseif {$character eq "\}"} {
            incr depth -1
            if {!$depth} {
                set end $index
                break
            }
        }
    }
    if {$end < 0} {
        error "$file: cell $flop is not closed"
    }
    set library [lindex [libertyread::parse "library (x) \{ [string range $text $start $end] \}"] 0]
    set cell [lindex [libertyread::children $library cell] 0]
    foreach pin [libertyread::children $cell pin] {
        if {[dict get $pin args] eq "D"} {
            return [expr {[energy::number [libertyread::attribute $pin capacitance] "D capacitance"] * 1e-12}]
        }
    }
    error "$file: $flop has no pin D"
}

# everything a deck of one block needs, from its routed netlist and parasitics
proc study::block {name routed spef corner} {
    variable width
    variable kit_libraries
    global root env
    set adders [adders [cells::contents $routed]]
    set capacitance [spef $spef]
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib [dict get $kit_libraries $corner]]
    set load [flop_load $kit]

    # the block writer's nets: inputs driven by the flip-flops, outputs read by them
    set inputs [list carry\[0\]]
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend inputs a_q\[$bit\] b_q\[$bit\]
    }
    set outputs [list carry\[$width\]]
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend outputs sum\[$bit\]
    }

    set masters {}
    set nets {}
    dict for {instance item} $adders {
        lassign $item master pins
        if {$master ni $masters} {
            lappend masters $master
        }
        dict for {pin net} $pins {
            if {$net in {VDD VSS}} continue
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    foreach net [concat $inputs $outputs] {
        if {$net ni $nets} {
            error "$name: no adder pin on $net"
        }
    }

    # every net of the adders carries its wire; flip-flop pins stay out
    set wires {}
    foreach net $nets {
        if {![dict exists $capacitance $net]} {
            error "$name: $net is not in the parasitics"
        }
        dict set wires $net [dict get $capacitance $net]
    }
    set cells {}
    foreach master $masters {
        set file [file join $root build extracted $master.spice]
        dict set cells $master [list $file [ports $file $master]]
    }
    set between [lmap net $nets {
        if {$net in $inputs} continue
        set net
    }]
    dict create name $name adders $adders cells $cells inputs $inputs outputs $outputs \
        between $between wires $wires load $load
}

# digest of the kit's model and OSDI files and of the ngspice version, taken once
proc study::models {} {
    variable models
    global env
    if {![info exists models]} {
        set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
        set files [concat [lsort [glob -directory [file join $kit models] *.lib]] \
            [lsort [glob -directory [file join $kit osdi] *.osdi]]]
        set lines [lmap line [split [exec sha256sum {*}$files] \n] {lindex $line 0}]
        lappend lines [lindex [split [exec ngspice -v] \n] 1]
        set models [lindex [exec sha256sum << [join $lines \n]] 0]
    }
    return $models
}

# operand bits of a vector side: a, b and ci
proc study::levels {operands} {
    variable width
    lassign $operands a b ci
    set levels [list carry\[0\] $ci]
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend levels a_q\[$bit\] [expr {($a >> $bit) & 1}] b_q\[$bit\] [expr {($b >> $bit) & 1}]
    }
    return $levels
}

proc study::time {seconds} {
    format %.6gp [expr {$seconds * 1e12}]
}

proc study::farads {value} {
    format %.6gf [expr {$value * 1e15}]
}

# one vector: from the operating point of the first operands, every changing input ramps at
# time zero to the second; extra is a list of net and added capacitance
proc study::deck {block corner from to window step {extra {}}} {
    variable ramp
    global env
    set vdd [dict get $corner vdd]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set before [levels $from]
    set after [levels $to]

    set lines [list "* [dict get $block name] from [join $from] to [join $to] at [dict get $corner name], written by study/bench.tcl"]
    lappend lines ".lib $models [dict get $corner model]"
    # the digests make a cached run stale when a netlist, the kit's models or ngspice change
    # under the same paths
    lappend lines "* models [models]"
    dict for {master item} [dict get $block cells] {
        lappend lines "* [lindex [exec sha256sum [lindex $item 0]] 0]" ".include [lindex $item 0]"
    }
    lappend lines ".temp [dict get $corner temp]" "" "vsupply VDD 0 $vdd" "vground VSS 0 0"

    set rising {}
    foreach net [dict get $block inputs] {
        set old [expr {[dict get $before $net] * $vdd}]
        set new [expr {[dict get $after $net] * $vdd}]
        set source v[node $net]
        lappend lines "$source [node $net] 0 pwl(0 $old [time $ramp] $new)"
        if {$new > $old} {
            lappend rising "i($source)"
        }
    }

    dict for {instance item} [dict get $block adders] {
        lassign $item master pins
        set ports [lindex [dict get $block cells $master] 1]
        set nodes [lmap port $ports {
            if {![dict exists $pins $port]} {
                if {$port in {VDD VSS}} {
                    set port
                } else {
                    error "$instance: port $port of $master is not connected"
                }
            } else {
                node [dict get $pins $port]
            }
        }]
        lappend lines "x$instance [join $nodes] $master"
    }
    dict for {net value} [dict get $block wires] {
        lappend lines "cwire_[node $net] [node $net] 0 [farads $value]"
    }
    foreach net [dict get $block outputs] {
        lappend lines "cload_[node $net] [node $net] 0 [farads [dict get $block load]]"
    }
    foreach {net value} $extra {
        lappend lines "cextra_[node $net] [node $net] 0 [farads $value]"
    }

    # the rising inputs' currents are summed, so the file keeps one column for them
    set vectors [concat {i(vsupply)} irise [lmap net [dict get $block outputs] {string cat v( [node $net] )}]]
    lappend lines "" .control "set wr_singlescale" "set wr_vecnames" \
        "tran [time $step] [time $window]" \
        "let irise = [join [concat {0*time} $rising] { + }]" \
        "wrdata wave.dat [join $vectors]"
    foreach net [dict get $block between] {
        lappend lines "meas tran end_[node $net] find v([node $net]) at=[time $window]" \
            "echo \"end [node $net] \$&end_[node $net]\""
    }
    lappend lines quit .endc .end
    join $lines \n
}

# times at which a sampled signal crosses a level, in order. A sample that lands on the level
# counts only when the signal goes on to the other side, at the first time it touched the level.
proc study::crossings {times values level} {
    set found {}
    set side 0
    set touched {}
    set t0 {}
    set v0 {}
    foreach t1 $times v1 $values {
        if {$v1 == $level} {
            if {$touched eq ""} {
                set touched $t1
            }
        } else {
            set now [expr {$v1 > $level ? 1 : -1}]
            if {$side && $now != $side} {
                if {$touched ne ""} {
                    lappend found $touched
                } else {
                    lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
                }
            }
            set side $now
            set touched {}
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# latest 50% crossing of any output, and its output; empty where none crosses
proc study::latest {wave outputs vdd} {
    set times [dict get $wave time]
    set best {}
    foreach output $outputs {
        set last [lindex [crossings $times [dict get $wave v($output)] [expr {$vdd / 2.0}]] end]
        if {$last ne "" && ($best eq "" || $last > [lindex $best 0])} {
            set best [list $last $output]
        }
    }
    return $best
}

# end lines of a run's log, one value a net
proc study::ends {text nets} {
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[measure::failure $line]} {
            error "ngspice: $line"
        }
        if {![string match {end *} $line]} continue
        if {![regexp {^end (\S+) (\S+)$} $line -> net value] || ![energy::finite $value] || $net ni $nets} {
            error "garbled line '$line'"
        }
        if {[dict exists $values $net]} {
            error "second end value of $net"
        }
        dict set values $net $value
    }
    foreach net $nets {
        if {![dict exists $values $net]} {
            error "no end value of $net"
        }
    }
    return $values
}

# nets further than the settle fraction of vdd from both rails
proc study::unsettled {values vdd} {
    variable settle
    set found {}
    dict for {net value} $values {
        if {abs($value) > $settle * $vdd && abs($value - $vdd) > $settle * $vdd} {
            lappend found "$net at [format %.4f $value] V"
        }
    }
    return $found
}

# figures of one vector in seconds and joules: delay, energy to the delay, its input part,
# settled energy over the window, and the output that crossed last
proc study::figures {wave ends outputs vdd window} {
    variable ramp
    set late [unsettled $ends $vdd]
    if {[llength $late]} {
        error "not settled at the end of the window: [join $late {, }]"
    }
    set times [dict get $wave time]
    if {abs([lindex $times end] - $window) > 1e-13} {
        error "the run ends at [time [lindex $times end]], not at the window's [time $window]"
    }
    set supply [lmap value [dict get $wave i(vsupply)] {expr {-$value}}]
    set input [lmap value [dict get $wave irise] {expr {-$value}}]
    set settled [expr {$vdd * ([energy::integral $times $supply 0 $window] + [energy::integral $times $input 0 $window])}]

    set latest [latest $wave $outputs $vdd]
    if {$latest eq ""} {
        return [dict create delay {} energy {} input {} settled $settled last {}]
    }
    lassign $latest crossing output
    set drawn [expr {$vdd * [energy::integral $times $input 0 $crossing]}]
    set energy [expr {$vdd * [energy::integral $times $supply 0 $crossing] + $drawn}]
    dict create delay [expr {$crossing - $ramp / 2.0}] energy $energy input $drawn settled $settled last $output
}

proc study::routed {block extension} {
    global root
    file join $root build flow $block results ihp-sg13g2 $block base 6_final.$extension
}

# a run folder keeps its deck, log and waves; a deck equal to the one there reuses them
proc study::cached {folder deck} {
    foreach name {deck.sp deck.log wave.dat} {
        if {![file isfile [file join $folder $name]]} {
            return 0
        }
    }
    expr {[cells::contents [file join $folder deck.sp]] eq "$deck\n"
        && [regexp {\nngspice-\S+ done\s*$} [cells::contents [file join $folder deck.log]]]}
}

# figures of a finished run, from its folder
proc study::collect {folder log block vdd window} {
    set outputs [lmap net [dict get $block outputs] {node $net}]
    set between [lmap net [dict get $block between] {node $net}]
    set wave [energy::waveform [file join $folder wave.dat] [concat {i(vsupply)} irise [lmap net $outputs {string cat v( $net )}]]]
    figures $wave [ends $log $between] $outputs $vdd $window
}

# queue one vector of a block; its figures land in study::results(KEY)
proc study::submit {key block corner from to window step folder {extra {}}} {
    variable results
    set deck [deck $block $corner $from $to $window $step $extra]
    set callback [list apply {{key folder block vdd window text} {
        set study::results($key) [study::collect $folder $text $block $vdd $window]
    }} $key $folder $block [dict get $corner vdd] $window]
    # a kept run that cannot be read is simulated again
    if {[cached $folder $deck] && ![catch {{*}$callback [cells::contents [file join $folder deck.log]]}]} {
        incr study::reused
        return
    }
    char::submit [dict create folder $folder deck $deck callback $callback]
}

# seeded operand pairs of the reference model, a vector from each pair to the next
proc study::pairs {count seed} {
    global root
    set script [file join $root model reference.py]
    if {[catch {exec -ignorestderr python3 $script pairs $count $seed} text]} {
        error "python3 $script pairs $count $seed failed ($text)"
    }
    set pairs {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\d+) (\d+) ([01])$} [string trim $line] -> a b ci] || $a > 65535 || $b > 65535} {
            error "garbled pair '$line'"
        }
        lappend pairs [list $a $b $ci]
    }
    if {[llength $pairs] != $count} {
        error "[llength $pairs] pairs from the reference, not $count"
    }
    return $pairs
}
