set here [file dirname [file dirname [file normalize [info script]]]]
source [file join $here bench energy.tcl]
source [file join $here study bench.tcl]

namespace eval ripple {
    # four adders and a fifth as the load of the last CO, the third one measured
    variable length 5
    variable measured 3
    variable load 3e-15

    # CI of the first adder ramps from rail to rail in 50 ps, rising at the start and falling one
    # window later. The print step also bounds ngspice's internal step.
    variable ramp 50e-12
    variable start 0.1e-9
    variable window 2e-9
    variable step 1e-12

    # settled means within 1% of vdd of the rail at the end of each window
    variable settle 0.01

    # slews from 20% to 80%, as in the Liberty
    variable lower 0.2
    variable upper 0.8

    variable gates {
        sg13g2_xor2_1 {X {A ^ B}}
        sg13g2_and2_1 {X {A & B}}
        sg13g2_a21o_1 {X {(A1 & A2) | B1}}
    }
}

proc ripple::contents {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ripple::time {seconds} {
    energy::time $seconds
}

proc ripple::label {state} {
    join [lmap {net bit} $state {string cat $net = $bit}]
}

# ports of a master from its netlist file
proc ripple::ports {file master} {
    lindex [truth::subckt [contents $file] $master] 0
}

# one hapra cell as an adder of one instance
proc ripple::cell {name netlist functions} {
    foreach output {CO S} {
        if {![dict exists $functions $output]} {
            error "$name has no $output in its function"
        }
    }
    set ports [ports $netlist $name]
    set pins {}
    foreach port $ports {
        if {$port in {VDD VSS}} continue
        dict set pins $port $port
    }
    foreach port {A B CI CO S} {
        if {![dict exists $pins $port]} {
            error "$name has no port $port in $netlist"
        }
    }
    if {[dict size $pins] != 5} {
        error "$name has ports [join $ports], not A, B, CI, CO and S with the supplies"
    }
    dict create name $name instances [list [list {} $name $pins]] \
        netlists [dict create $name $netlist] ports [dict create $name $ports] \
        functions [dict create $name $functions]
}

# the kit-gate adder exactly as the block writer wires rca16_kit, its nets renamed to the cell's pins
proc ripple::kit {folder} {
    variable gates
    lassign [rca16::adder kit 0] wires lines
    set names [dict create a_q\[0\] A b_q\[0\] B carry\[0\] CI carry\[1\] CO sum\[0\] S]
    foreach wire $wires {
        dict set names $wire [string range $wire [string length adder0_] end]
    }
    set instances {}
    set netlists {}
    set ports {}
    set functions {}
    foreach line $lines {
        if {![regexp {^\s*(\S+)\s+adder0_(\S+)\s*\((.*)\);$} $line -> master name body]} {
            error "cannot read the block writer's line '$line'"
        }
        if {![dict exists $gates $master]} {
            error "the kit-gate adder holds $master, whose function the bench does not know"
        }
        set pins {}
        foreach {match pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
            if {![dict exists $names $net]} {
                error "the kit-gate adder's net $net is neither a pin nor a wire"
            }
            dict set pins $pin [dict get $names $net]
        }
        lappend instances [list $name $master $pins]
        if {![dict exists $netlists $master]} {
            set file [file join $folder $master.spice]
            dict set netlists $master $file
            dict set ports $master [ports $file $master]
            dict set functions $master [dict get $gates $master]
        }
    }
    dict create name kit-gate instances $instances netlists $netlists ports $ports functions $functions
}

# levels of every net of an adder from A, B and CI, gate by gate
proc ripple::levels {adder inputs} {
    set known $inputs
    set pending [dict get $adder instances]
    while {[llength $pending]} {
        set waiting {}
        foreach item $pending {
            lassign $item name master pins
            set functions [dict get $adder functions $master]
            set state {}
            set ready 1
            dict for {pin net} $pins {
                if {[dict exists $functions $pin]} continue
                if {![dict exists $known $net]} {
                    set ready 0
                    break
                }
                dict set state $pin [dict get $known $net]
            }
            if {!$ready} {
                lappend waiting $item
                continue
            }
            dict for {output expression} $functions {
                if {![dict exists $pins $output]} {
                    error "$master $name leaves output $output open"
                }
                dict set known [dict get $pins $output] [energy::value $expression $state]
            }
        }
        if {[llength $waiting] == [llength $pending]} {
            error "[dict get $adder name] adder: [join [lmap item $waiting {lindex $item 0}]] never get all their inputs"
        }
        set pending $waiting
    }
    return $known
}

# states of A and B in which CO equals CI for both values of CI
proc ripple::states {adder} {
    set found {}
    foreach state [switchlevel::vectors {A B}] {
        set low [dict get [levels $adder [dict merge $state {CI 0}]] CO]
        set high [dict get [levels $adder [dict merge $state {CI 1}]] CO]
        if {$low == 0 && $high == 1} {
            lappend found $state
        }
    }
    if {![llength $found]} {
        error "CO of the [dict get $adder name] adder follows CI in no state of A and B"
    }
    return $found
}

# levels of CO and S of every adder of the chain for a level of the first CI
proc ripple::chain {adder state carry} {
    variable length
    set result {}
    for {set index 1} {$index <= $length} {incr index} {
        set levels [levels $adder [dict merge $state [list CI $carry]]]
        set carry [dict get $levels CO]
        dict set result c$index $carry
        dict set result s$index [dict get $levels S]
    }
    return $result
}

# node of an adder's net in the chain: CI of the third and fourth pass through 0 V sources
proc ripple::node {net index} {
    variable measured
    switch -- $net {
        A - B {return $net}
        CI {
            if {$index == $measured || $index == $measured + 1} {
                return i$index
            }
            return c[expr {$index - 1}]
        }
        CO {return c$index}
        S {return s$index}
        VSS {return VSS}
        VDD {return [expr {$index == $measured ? "VDD3" : "VDD"}]}
    }
    return ${net}_$index
}

proc ripple::nets {} {
    variable length
    set nets {}
    for {set index 0} {$index <= $length} {incr index} {
        lappend nets v(c$index)
    }
    for {set index 1} {$index <= $length} {incr index} {
        lappend nets v(s$index)
    }
    concat $nets {i(vthird) i(vci3) i(vci4)}
}

# one chain under one propagate state, CI of the first rising at the start and falling a
# window later
proc ripple::deck {adder state header data} {
    variable length
    variable measured
    variable load
    variable ramp
    variable start
    variable window
    variable step
    set fall [expr {$start + $window}]
    set stop [expr {$start + 2 * $window}]

    set lines [list "* ripple bench, [dict get $adder name] chain under [label $state], written by bench/ripple.tcl"]
    lappend lines ".include $header"
    dict for {master file} [dict get $adder netlists] {
        lappend lines ".include $file"
    }
    lappend lines "" "vsupply VDD 0 {vdd}" "vthird VDD3 0 {vdd}" "vground VSS 0 0"
    dict for {net bit} $state {
        lappend lines "v[string tolower $net] $net 0 [expr {$bit ? "{vdd}" : 0}]"
    }
    lappend lines "vci c0 0 pwl(0 0 [time $start] 0 [time [expr {$start + $ramp}]] {vdd} [time $fall] {vdd} [time [expr {$fall + $ramp}]] 0)"
    lappend lines "vci$measured c[expr {$measured - 1}] i$measured 0" "vci[expr {$measured + 1}] c$measured i[expr {$measured + 1}] 0"

    for {set index 1} {$index <= $length} {incr index} {
        foreach item [dict get $adder instances] {
            lassign $item name master pins
            set nodes [lmap port [dict get $adder ports $master] {
                if {$port in {VDD VSS}} {
                    node $port $index
                } elseif {[dict exists $pins $port]} {
                    node [dict get $pins $port] $index
                } else {
                    error "port $port of $master $name is not connected"
                }
            }]
            lappend lines "x$index[expr {$name eq "" ? "" : "_$name"}] [join $nodes] $master"
        }
        lappend lines "cload_s$index s$index 0 [format %.6gf [expr {$load * 1e15}]]"
    }
    lappend lines "" .control "set wr_singlescale" "set wr_vecnames" \
        "tran [time $step] [time $stop]" "wrdata $data [join [nets]]" quit .endc .end
    join $lines \n
}

# times at which a sampled signal crosses a level between two times. A sample on the level counts
# once the signal goes on to the other side.
proc ripple::crossings {times values level from to} {
    set found {}
    foreach time [study::crossings $times $values $level] {
        if {$time >= $from && $time <= $to} {
            lappend found $time
        }
    }
    return $found
}

# last crossing of a level inside a window
proc ripple::crossing {wave net level from to what} {
    set found [crossings [dict get $wave time] [dict get $wave $net] $level $from $to]
    if {![llength $found]} {
        error "$what does not cross [format %.4g $level] V"
    }
    lindex $found end
}

# every net at its rail at one time
proc ripple::settled {wave expected moment vdd what} {
    variable settle
    set times [dict get $wave time]
    dict for {net bit} $expected {
        set level [energy::at $times [dict get $wave v($net)] $moment]
        set rail [expr {$bit ? $vdd : 0.0}]
        if {abs($level - $rail) > $settle * $vdd} {
            error "$what: $net is at [format %.4f $level] V at [time $moment], not settled at $rail V"
        }
    }
}

# the end of a run that reaches a time, which ngspice may print a rounding below it
proc ripple::covers_until {times until what} {
    variable start
    if {[lindex $times 0] > $start || [lindex $times end] < $until - 1e-15} {
        error "$what: the run covers [time [lindex $times 0]] to [time [lindex $times end]], not [time $start] to [time $until]"
    }
    expr {min([lindex $times end], $until)}
}

# figures of each CI edge of one chain from its waveform: delay of the third adder, CI slew and
# charge of the third, charge into CI of the fourth and supply energy of the third
proc ripple::edges {wave adder state vdd} {
    variable start
    variable window
    variable lower
    variable upper
    variable measured
    set what "[dict get $adder name] chain under [label $state]"
    set times [dict get $wave time]
    set last [covers_until $times [expr {$start + 2 * $window}] $what]
    set before [expr {$measured - 1}]
    set power [lmap value [dict get $wave i(vthird)] {expr {-$vdd * $value}}]
    set result {}
    foreach edge {rise fall} from [list $start [expr {$start + $window}]] {
        set to [expr {min($from + $window, $last)}]
        set label "$what, CI $edge"
        set in [crossing $wave v(c$before) [expr {$vdd / 2.0}] $from $to "$label: CO of adder $before"]
        set out [crossing $wave v(c$measured) [expr {$vdd / 2.0}] $from $to "$label: CO of adder $measured"]
        set low [crossing $wave v(c$before) [expr {$lower * $vdd}] $from $to "$label: CO of adder $before"]
        set high [crossing $wave v(c$before) [expr {$upper * $vdd}] $from $to "$label: CO of adder $before"]
        settled $wave [chain $adder $state [expr {$edge eq "fall"}]] $from $vdd $label
        settled $wave [chain $adder $state [expr {$edge eq "rise"}]] $to $vdd $label
        dict set result $edge [dict create delay [expr {$out - $in}] slew [expr {abs($high - $low)}] \
            charge [energy::integral $times [dict get $wave i(vci$measured)] $from $to] \
            load [energy::integral $times [dict get $wave i(vci[expr {$measured + 1}])] $from $to] \
            energy [energy::integral $times $power $from $to]]
    }
    return $result
}

# the state with the greatest delay on one edge; the first of equal ones
proc ripple::slower {records edge} {
    set best {}
    dict for {state record} $records {
        set delay [dict get $record $edge delay]
        if {![energy::finite $delay]} {
            error "delay '$delay' under [label $state] is not a number"
        }
        if {$best eq "" || $delay > $worst} {
            set best $state
            set worst $delay
        }
    }
    if {$best eq ""} {
        error "no propagate state was simulated"
    }
    return $best
}

# the decks of one adder, one a propagate state
proc ripple::decks {adder prefix header} {
    set decks {}
    set number 0
    foreach state [states $adder] {
        set name ${prefix}_$number
        lappend decks $name $state [deck $adder $state $header $name.dat]
        incr number
    }
    return $decks
}

# records of one adder, each state in its own run
proc ripple::simulate {directory adder prefix header vdd} {
    set records {}
    foreach {name state text} [decks $adder $prefix $header] {
        energy::write [file join $directory $name.sp] $text
        file delete [file join $directory $name.dat]
        energy::simulate $directory $name
        set wave [energy::waveform [file join $directory $name.dat] [nets]]
        dict set records $state [edges $wave $adder $state $vdd]
    }
    return $records
}

# per-edge figures from the slower state of each edge
proc ripple::worst {records} {
    set result {}
    foreach edge {rise fall} {
        set state [slower $records $edge]
        dict set result $edge [dict merge [dict get $records $state $edge] [list state $state]]
    }
    return $result
}

proc ripple::report {name records worst} {
    foreach edge {rise fall} {
        set chosen [dict get $worst $edge state]
        set others [lmap {state record} $records {
            if {$state eq $chosen} continue
            format "%.2f ps under %s" [expr {[dict get $record $edge delay] * 1e12}] [label $state]
        }]
        set line [format "%s: CI %s, %.2f ps under %s" $name $edge [expr {[dict get $worst $edge delay] * 1e12}] [label $chosen]]
        if {[llength $others]} {
            append line ", against [join $others {, }]"
        }
        puts stderr $line
    }
}

# second source of the per-bit delay: a signed percent of the other figure against the bench's on
# each edge, and whether fall less rise has the same sign in both
proc ripple::compare {bench other} {
    foreach edge {rise fall} {
        set value [dict get $bench $edge]
        if {![energy::finite $value] || $value <= 0} {
            error "bench delay '$value' on the $edge edge is not a positive number"
        }
        energy::number [dict get $other $edge] "second delay on the $edge edge"
    }
    set figures {}
    foreach edge {rise fall} {
        lappend figures [expr {100.0 * ([dict get $other $edge] - [dict get $bench $edge]) / [dict get $bench $edge]}]
    }
    set bench_sense [expr {[dict get $bench fall] - [dict get $bench rise]}]
    set other_sense [expr {[dict get $other fall] - [dict get $other rise]}]
    lappend figures [expr {$bench_sense * $other_sense > 0}]
}

# library and cell groups of a Liberty, after its units and thresholds
proc ripple::library {text cell} {
    set groups [libertyread::parse $text]
    if {[llength $groups] != 1 || [dict get [lindex $groups 0] name] ne "library"} {
        error "the Liberty holds no single library group"
    }
    set library [lindex $groups 0]
    if {[libertyread::attribute $library time_unit] ne "1ns"} {
        error "the Liberty's time_unit is not 1ns"
    }
    if {[string tolower [libertyread::attribute $library capacitive_load_unit]] ne "1 pf"} {
        error "the Liberty's capacitive_load_unit is not 1 pF"
    }
    foreach {name value} {input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80} {
        set found [libertyread::attribute $library $name]
        if {![energy::finite $found] || $found != $value} {
            error "the Liberty's $name is '$found', not $value"
        }
    }
    set found [lmap group [libertyread::children $library cell] {
        if {[dict get $group args] ne $cell} continue
        set group
    }]
    if {[llength $found] != 1} {
        error "the Liberty has [llength $found] cells named $cell"
    }
    lindex $found 0
}

proc ripple::pin {group name} {
    set found [lmap pin [libertyread::children $group pin] {
        if {[dict get $pin args] ne $name} continue
        set pin
    }]
    if {[llength $found] != 1} {
        error "[dict get $group args] has [llength $found] pins $name in the Liberty"
    }
    lindex $found 0
}

# whether a when of products over the side inputs covers a state; no when covers every state
proc ripple::covers {when state} {
    set when [string map {" " "" ( "" ) ""} $when]
    if {$when eq ""} {
        return 1
    }
    if {![regexp {^[A-Za-z0-9_!&|]+$} $when]} {
        error "when '$when' is not a sum of products"
    }
    foreach term [split $when |] {
        set match 1
        foreach literal [split $term &] {
            set net [string trimleft $literal !]
            if {![dict exists $state $net]} {
                error "when '$when' names $net, which is no side input"
            }
            if {[dict get $state $net] != ([string index $literal 0] ne "!")} {
                set match 0
            }
        }
        if {$match} {
            return 1
        }
    }
    return 0
}

# the positive-unate CI to CO timing group whose when covers a state
proc ripple::arc {cell state} {
    set found {}
    foreach timing [libertyread::children [pin $cell CO] timing] {
        if {[libertyread::attribute $timing related_pin] ne "CI"} continue
        if {[libertyread::attribute $timing timing_sense] ne "positive_unate"} continue
        if {[covers [libertyread::attribute $timing when] $state]} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "[dict get $cell args]: [llength $found] positive-unate CI to CO timing groups cover [label $state]"
    }
    lindex $found 0
}

proc ripple::table {group name} {
    set tables [libertyread::children $group $name]
    if {[llength $tables] != 1} {
        error "[llength $tables] $name tables where one is expected"
    }
    lindex $tables 0
}

# the Liberty's CI to CO delay of each edge at that edge's CI slew and CO load, in the state
# where the bench found the edge slower
proc ripple::liberty_delays {cell worst vdd} {
    set result {}
    foreach edge {rise fall} {
        set record [dict get $worst $edge]
        set table [table [arc $cell [dict get $record state]] cell_$edge]
        set value [libertyread::lookup $table [expr {[dict get $record slew] * 1e9}] [expr {abs([dict get $record load]) / $vdd * 1e12}]]
        dict set result $edge [expr {$value * 1e-9}]
    }
    return $result
}

# the Liberty's supply energy of each edge: internal energy of every group that the edge moves in
# its state, each at its output's load, and C V^2 of every output that rises
proc ripple::liberty_energy {cell functions worst vdd} {
    variable load
    set total 0.0
    foreach edge {rise fall} {
        set record [dict get $worst $edge]
        set state [dict get $record state]
        set loads [dict create CO [expr {abs([dict get $record load]) / $vdd}] S $load]
        set slew [expr {[dict get $record slew] * 1e9}]
        dict for {output direction} [energy::moves $functions CI $edge $state] {
            if {![dict exists $loads $output]} {
                error "[dict get $cell args]: the CI edge moves $output, which the chain does not load"
            }
            set found {}
            foreach power [libertyread::children [pin $cell $output] internal_power] {
                if {[libertyread::attribute $power related_pin] ne "CI"} continue
                if {[energy::state [libertyread::attribute $power when] [dict keys $state]] eq $state} {
                    lappend found $power
                }
            }
            if {[llength $found] != 1} {
                error "[dict get $cell args]: [llength $found] internal power groups of $output from CI when [energy::when $state]"
            }
            set energy [libertyread::lookup [table [lindex $found 0] ${direction}_power] $slew [expr {[dict get $loads $output] * 1e12}]]
            set total [expr {$total + $energy * 1e-12}]
            if {$direction eq "rise"} {
                set total [expr {$total + [dict get $loads $output] * $vdd * $vdd}]
            }
        }
    }
    expr {$total / 2.0}
}

proc ripple::capacitance {cell} {
    set pin [pin $cell CI]
    set value [libertyread::attribute $pin rise_capacitance [libertyread::attribute $pin capacitance]]
    expr {[energy::number $value "CI capacitance"] * 1e-12}
}

# the gate of an adder that drives CO straight from CI, with its pins
proc ripple::driver {adder} {
    foreach item [dict get $adder instances] {
        lassign $item name master pins
        set outputs [dict keys [dict get $adder functions $master]]
        if {[llength $outputs] != 1 || [dict get $pins [lindex $outputs 0]] ne "CO"} continue
        dict for {pin net} $pins {
            if {$net eq "CI"} {
                return [list $name $master $pin [lindex $outputs 0]]
            }
        }
    }
    error "no gate of the [dict get $adder name] adder drives CO from CI"
}

# the gate that drives CO, alone, one copy for each edge: its CI pin ramps at the edge's slew
# measured in the chain, the other pins sit at their levels in the edge's state, and its output
# carries the edge's load
proc ripple::gate_deck {adder worst vdd header data} {
    variable start
    variable window
    variable step
    variable lower
    variable upper
    lassign [driver $adder] name master input output
    set pins [lindex [lsearch -inline -index 0 [dict get $adder instances] $name] 2]

    set lines [list "* ripple bench, $master from $input to $output at the [dict get $adder name] chain's slew and load, written by bench/ripple.tcl"]
    lappend lines ".include $header" ".include [dict get $adder netlists $master]" "" \
        "vsupply VDD 0 {vdd}" "vground VSS 0 0"
    set expected {}
    foreach edge {rise fall} {
        set record [dict get $worst $edge]
        set state [dict get $record state]
        set low [levels $adder [dict merge $state {CI 0}]]
        set high [levels $adder [dict merge $state {CI 1}]]
        set ramp [expr {[dict get $record slew] / ($upper - $lower)}]
        set from [expr {$edge eq "rise" ? 0 : "{vdd}"}]
        set to [expr {$edge eq "rise" ? "{vdd}" : 0}]
        lappend lines "v${edge}_$input ${edge}_$input 0 pwl(0 $from [time $start] $from [time [expr {$start + $ramp}]] $to)"
        set nodes {}
        foreach port [dict get $adder ports $master] {
            if {$port in {VDD VSS}} {
                lappend nodes $port
                continue
            }
            if {![dict exists $pins $port]} {
                error "port $port of $master $name is not connected"
            }
            lappend nodes ${edge}_$port
            if {$port in [list $input $output]} continue
            set net [dict get $pins $port]
            if {[dict get $low $net] != [dict get $high $net]} {
                error "$master $name: $port moves with CI under [label $state]"
            }
            lappend lines "v${edge}_$port ${edge}_$port 0 [expr {[dict get $low $net] ? "{vdd}" : 0}]"
        }
        lappend lines "x$edge [join $nodes] $master" \
            "cload_$edge ${edge}_$output 0 [format %.6gf [expr {abs([dict get $record load]) / $vdd * 1e15}]]"
        dict set expected $edge [dict get [expr {$edge eq "rise" ? $high : $low}] CO]
    }
    set vectors [list v(rise_$input) v(rise_$output) v(fall_$input) v(fall_$output)]
    lappend lines "" .control "set wr_singlescale" "set wr_vecnames" \
        "tran [time $step] [time [expr {$start + $window}]]" "wrdata $data [join $vectors]" quit .endc .end
    list [join $lines \n] $vectors $expected
}

proc ripple::gate_delays {wave vectors expected vdd what} {
    variable start
    variable window
    lassign $vectors rise_in rise_out fall_in fall_out
    set to [covers_until [dict get $wave time] [expr {$start + $window}] $what]
    set result {}
    foreach edge {rise fall} in [list $rise_in $fall_in] out [list $rise_out $fall_out] {
        set from [crossing $wave $in [expr {$vdd / 2.0}] $start $to "$what, $edge: input"]
        set until [crossing $wave $out [expr {$vdd / 2.0}] $start $to "$what, $edge: output"]
        set level [energy::at [dict get $wave time] [dict get $wave $out] $to]
        set rail [expr {[dict get $expected $edge] ? $vdd : 0.0}]
        if {abs($level - $rail) > 0.01 * $vdd} {
            error "$what, $edge: the output is at [format %.4f $level] V at [time $to], not settled at $rail V"
        }
        dict set result $edge [expr {$until - $from}]
    }
    return $result
}

proc ripple::delays {worst} {
    dict create rise [dict get $worst rise delay] fall [dict get $worst fall delay]
}

proc ripple::run {cell options} {
    global env here
    variable load
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD $vdd is not a positive voltage"
    }
    # decks run in their own folder, so every path they name is made absolute
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set directory [file normalize $env(SIGNOFF_DIR)]
    file mkdir $directory
    set second [dict get $options second]
    set liberty [dict get $options liberty]
    if {$second && $liberty eq ""} {
        if {![info exists env(SIGNOFF_CORNER)] || $env(SIGNOFF_CORNER) eq ""} {
            error "SIGNOFF_CORNER is not set"
        }
        set liberty [file join $here views lib hapra_$env(SIGNOFF_CORNER).lib]
    }

    # adders
    source [file join $here cells functions.tcl]
    set named [dict get $options function]
    if {$named eq ""} {
        set named $cell
    }
    if {![info exists function($named)]} {
        error "$named has no function in cells/functions.tcl"
    }
    set functions $function($named)
    set adder [ripple::cell $cell $netlist $functions]
    set kit [kit [file normalize [dict get $options kit]]]
    set cell_library {}
    if {$second} {
        set cell_library [library [contents $liberty] $cell]
    }

    # chains
    energy::write [file join $directory .spiceinit] [truth::spiceinit [contents $header] $env(PDK_ROOT)]
    set records [simulate $directory $adder chain $header $vdd]
    set kit_records [simulate $directory $kit kit $header $vdd]
    set worst [worst $records]
    set kit_worst [worst $kit_records]
    report $cell $records $worst
    report kit-gate $kit_records $kit_worst

    set figures {}
    foreach edge {rise fall} {
        lappend figures delay_${edge}_ps [format %.3f [expr {[dict get $worst $edge delay] * 1e12}]]
    }
    foreach edge {rise fall} {
        lappend figures kit_delay_${edge}_ps [format %.3f [expr {[dict get $kit_worst $edge delay] * 1e12}]]
    }
    foreach edge {rise fall} {
        lappend figures ratio_$edge [format %.4f [expr {[dict get $worst $edge delay] / [dict get $kit_worst $edge delay]}]]
    }
    set capacitance [expr {[dict get $worst rise charge] / $vdd}]
    set energy [expr {([dict get $worst rise energy] + [dict get $worst fall energy]) / 2.0}]
    lappend figures ci_capacitance_ff [format %.3f [expr {$capacitance * 1e15}]] \
        carry_energy_fj [format %.3f [expr {$energy * 1e15}]]

    # second sources: the cell's own Liberty and the kit gate that drives CO, alone
    if {$second} {
        set delays [liberty_delays $cell_library $worst $vdd]
        lassign [compare [ripple::delays $worst] $delays] rise fall sense
        lappend figures liberty_rise_ps [format %.3f [expr {[dict get $delays rise] * 1e12}]] \
            liberty_fall_ps [format %.3f [expr {[dict get $delays fall] * 1e12}]] \
            liberty_rise_pct [format %.3f [expr {abs($rise)}]] liberty_fall_pct [format %.3f [expr {abs($fall)}]] \
            liberty_sense $sense

        lassign [gate_deck $kit $kit_worst $vdd $header gate.dat] text vectors expected
        energy::write [file join $directory gate.sp] $text
        file delete [file join $directory gate.dat]
        energy::simulate $directory gate
        set wave [energy::waveform [file join $directory gate.dat] $vectors]
        set gate [gate_delays $wave $vectors $expected $vdd "[lindex [driver $kit] 1] alone"]
        lassign [compare [ripple::delays $kit_worst] $gate] rise fall sense
        lappend figures kit_gate_rise_ps [format %.3f [expr {[dict get $gate rise] * 1e12}]] \
            kit_gate_fall_ps [format %.3f [expr {[dict get $gate fall] * 1e12}]] \
            kit_gate_rise_pct [format %.3f [expr {abs($rise)}]] kit_gate_fall_pct [format %.3f [expr {abs($fall)}]] \
            kit_gate_sense $sense

        set pin [capacitance $cell_library]
        set table [liberty_energy $cell_library $functions $worst $vdd]
        lappend figures liberty_ci_capacitance_ff [format %.3f [expr {$pin * 1e15}]] \
            ci_capacitance_pct [format %.3f [expr {abs([energy::deviation $capacitance $pin])}]] \
            liberty_carry_energy_fj [format %.3f [expr {$table * 1e15}]] \
            carry_energy_pct [format %.3f [expr {abs([energy::deviation $energy $table])}]]
    }
    return $figures
}

proc ripple::main {arguments} {
    global here
    set options [dict create second 0 liberty "" function "" kit [file join $here build extracted]]
    set cell ""
    set usage 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --second {dict set options second 1}
            --liberty - --function - --kit {
                if {![llength $arguments]} {
                    set usage 1
                    break
                }
                set arguments [lassign $arguments value]
                dict set options [string range $word 2 end] $value
            }
            default {
                if {$cell ne "" || [string match -* $word]} {
                    set usage 1
                    break
                }
                set cell $word
            }
        }
    }
    if {$usage || $cell eq ""} {
        puts stderr "usage: tclsh bench/ripple.tcl \[--second\] \[--liberty LIB\] \[--function CELL\] \[--kit DIR\] CELL"
        return 2
    }

    # figures are printed only after every step has passed
    if {[catch {run $cell $options} figures]} {
        puts stderr "ripple: $figures"
        return 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [ripple::main $argv]
}
