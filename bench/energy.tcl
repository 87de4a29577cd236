set here [file dirname [file dirname [file normalize [info script]]]]
source [file join $here bench truth.tcl]
source [file join $here gen liberty.tcl]

namespace eval energy {
    # each edge runs from its operating point, starts after the settle time and is integrated
    # over the window; the step bounds ngspice's internal step
    variable settle 0.2e-9
    variable window 2e-9
    variable step 5e-12
    variable added 10e-15

    # an energy under 1 fJ is held to 10% of 1 fJ, because the supply current stays above the
    # leakage for nanoseconds after the outputs settle: in hapra_mafa_1 at tt the energy grew by
    # 0.006 to 0.093 fJ between a 1.07 ns and a 2 ns window (doc/probes/energy_window.tcl)
    variable floor 1e-15
}

# value of a verilog expression over 0/1 inputs
proc energy::value {expression state} {
    set text $expression
    foreach {net bit} $state {
        regsub -all "\\m$net\\M" $text $bit text
    }
    if {![regexp {^[01&|^~() ]+$} $text]} {
        error "'$expression' holds a net outside [join [dict keys $state]]"
    }
    expr "($text) & 1"
}

# outputs that one input edge moves under a side state, each with the way it goes
proc energy::moves {functions input edge state} {
    set before [expr {$edge eq "rise" ? 0 : 1}]
    set moved {}
    dict for {output expression} $functions {
        set old [value $expression [dict merge $state [list $input $before]]]
        set new [value $expression [dict merge $state [list $input [expr {!$before}]]]]
        if {$old != $new} {
            dict set moved $output [expr {$new ? "rise" : "fall"}]
        }
    }
    return $moved
}

# the internal power groups that the function asks for: output, input and side state
proc energy::expected {functions inputs} {
    set groups {}
    dict for {output expression} $functions {
        foreach input $inputs {
            set others [lsearch -all -inline -not -exact $inputs $input]
            foreach state [switchlevel::vectors $others] {
                if {[dict exists [moves $functions $input rise $state] $output]} {
                    lappend groups [list $output $input $state]
                }
            }
        }
    }
    return $groups
}

# a when that names one whole state of the given inputs, as a dict
proc energy::state {when inputs} {
    set state {}
    foreach literal [split [string map {" " ""} $when] &] {
        set bit [expr {[string index $literal 0] ne "!"}]
        set net [string trimleft $literal !]
        if {$net ni $inputs || [dict exists $state $net]} {
            error "when '$when' is not one state of [join $inputs]"
        }
        dict set state $net $bit
    }
    if {[dict size $state] != [llength $inputs]} {
        error "when '$when' is not one state of [join $inputs]"
    }
    set ordered {}
    foreach net $inputs {
        dict set ordered $net [dict get $state $net]
    }
    return $ordered
}

# a finite number; Tcl takes nan and inf for doubles
proc energy::finite {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

proc energy::number {text what} {
    if {![finite $text]} {
        error "$what '$text' is not a number"
    }
    return $text
}

# figures of one cell from a Liberty text: the template's third slew and load, the slew
# thresholds, the energy of each group at that point and the leakage of each state
proc energy::library {text cell inputs} {
    set groups [libertyread::parse $text]
    if {[llength $groups] != 1 || [dict get [lindex $groups 0] name] ne "library"} {
        error "the Liberty holds no single library group"
    }
    set library [lindex $groups 0]
    foreach {name value} {time_unit 1ns voltage_unit 1V leakage_power_unit 1pW} {
        if {[libertyread::attribute $library $name] ne $value} {
            error "the Liberty's $name is '[libertyread::attribute $library $name]', not $value"
        }
    }
    if {[string tolower [libertyread::attribute $library capacitive_load_unit]] ne "1 pf"} {
        error "the Liberty's capacitive_load_unit is not 1 pF"
    }

    set lower [number [libertyread::attribute $library slew_lower_threshold_pct_rise] "lower slew threshold"]
    set upper [number [libertyread::attribute $library slew_upper_threshold_pct_rise] "upper slew threshold"]
    if {[libertyread::attribute $library slew_lower_threshold_pct_fall] != $lower
        || [libertyread::attribute $library slew_upper_threshold_pct_fall] != $upper} {
        error "the Liberty's slew thresholds differ between rise and fall"
    }
    set templates [libertyread::children $library power_lut_template]
    if {[llength $templates] != 1} {
        error "the Liberty has [llength $templates] power templates, not one"
    }
    set template [lindex $templates 0]
    set slews [split [string map {" " ""} [libertyread::attribute $template index_1]] ,]
    set loads [split [string map {" " ""} [libertyread::attribute $template index_2]] ,]
    if {[llength $slews] < 3 || [llength $loads] < 3} {
        error "the power template's index has fewer than three values"
    }
    set slew [number [lindex $slews 2] slew]
    set load [number [lindex $loads 2] load]

    set found {}
    foreach group [libertyread::children $library cell] {
        if {[dict get $group args] eq $cell} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "the Liberty has [llength $found] cells named $cell"
    }
    set group [lindex $found 0]

    set leakage {}
    foreach item [libertyread::children $group leakage_power] {
        set key [state [libertyread::attribute $item when] $inputs]
        if {[dict exists $leakage $key]} {
            error "$cell: two leakage groups for [libertyread::attribute $item when]"
        }
        dict set leakage $key [expr {[number [libertyread::attribute $item value] leakage] * 1e-12}]
    }

    set energies {}
    foreach pin [libertyread::children $group pin] {
        set output [dict get $pin args]
        foreach power [libertyread::children $pin internal_power] {
            set input [libertyread::attribute $power related_pin]
            if {$input ni $inputs} {
                error "$cell: internal power of $output from '$input', which is no input"
            }
            set others [lsearch -all -inline -not -exact $inputs $input]
            set side [state [libertyread::attribute $power when] $others]
            set key [list $output $input $side]
            if {[dict exists $energies $key]} {
                error "$cell: two internal power groups of $output from $input when [libertyread::attribute $power when]"
            }
            foreach direction {rise fall} {
                set tables [libertyread::children $power ${direction}_power]
                if {[llength $tables] != 1} {
                    error "$cell: $output from $input when [libertyread::attribute $power when] has [llength $tables] ${direction}_power tables"
                }
                set energy [libertyread::lookup [lindex $tables 0] $slew $load]
                dict set energies $key $direction [expr {$energy * 1e-12}]
            }
        }
    }
    dict create slew [expr {$slew * 1e-9}] load [expr {$load * 1e-12}] share [expr {($upper - $lower) / 100.0}] \
        leakage $leakage energies $energies
}

# a state in the spelling of a Liberty when
proc energy::when {state} {
    join [lmap {net bit} $state {expr {$bit ? $net : "!$net"}}] &
}

proc energy::label {group} {
    lassign $group output input state
    return "$output from $input when [when $state]"
}

# groups of the Liberty against the function's, and a leakage group for every input state
proc energy::match {library groups inputs cell} {
    foreach state [switchlevel::vectors $inputs] {
        if {![dict exists $library leakage $state]} {
            error "$cell: no leakage group for [when $state]"
        }
    }
    set energies [dict get $library energies]
    foreach key [dict keys $energies] {
        if {$key ni $groups} {
            error "$cell: internal power group of [label $key], which moves no output"
        }
    }
    foreach group $groups {
        if {![dict exists $energies $group]} {
            error "$cell: no internal power group of [label $group] in the Liberty"
        }
    }
}

# input edges to simulate: each input under each side state that moves some output
proc energy::pairs {groups} {
    set pairs {}
    foreach group $groups {
        lassign $group output input state
        set pair [list $input $state]
        if {$pair ni $pairs} {
            lappend pairs $pair
        }
    }
    return $pairs
}

proc energy::time {seconds} {
    format %.6gp [expr {$seconds * 1e12}]
}

# one transient of one input edge under one side state, from the operating point before it.
# Returns the deck and the start of the edge's window.
proc energy::deck {cell ports inputs outputs pair edge slew share loads header netlist data} {
    variable settle
    variable window
    variable step
    lassign $pair input state
    set ramp [expr {$slew / $share}]
    set stop [expr {$settle + $window + $settle}]
    set from [expr {$edge eq "rise" ? 0 : "{vdd}"}]
    set to [expr {$edge eq "rise" ? "{vdd}" : 0}]

    set lines [list "* energy bench of $cell, $input $edge under [join [lmap {net bit} $state {string cat $net = $bit}]], written by bench/energy.tcl"]
    lappend lines ".include $header" ".include $netlist" ""
    lappend lines "vsupply VDD 0 {vdd}" "vground VSS 0 0"
    foreach net $inputs {
        if {$net eq $input} {
            lappend lines "v[string tolower $net] $net 0 pwl(0 $from [time $settle] $from [time [expr {$settle + $ramp}]] $to)"
        } else {
            lappend lines "v[string tolower $net] $net 0 [expr {[dict get $state $net] ? "{vdd}" : 0}]"
        }
    }
    lappend lines "xdut [join $ports] $cell"
    foreach output $outputs {
        lappend lines "cload_$output $output 0 [format %.6gf [expr {[dict get $loads $output] * 1e15}]]"
    }
    set vectors [concat {i(vsupply)} [lmap output $outputs {string cat v( $output )}]]
    lappend lines "" .control "set wr_singlescale" "set wr_vecnames" \
        "tran [time $step] [time $stop]" "wrdata $data [join $vectors]" quit .endc .end
    list [join $lines \n] $settle
}

# operating points of every input state, echoed as leak CODE WATTS
proc energy::leakage_deck {cell ports inputs vdd header netlist} {
    set lines [list "* leakage of $cell, written by bench/energy.tcl"]
    lappend lines ".include $header" ".include $netlist" ""
    lappend lines "vsupply VDD 0 $vdd" "vground VSS 0 0"
    foreach net $inputs {
        lappend lines "v[string tolower $net] $net 0 0"
    }
    lappend lines "xdut [join $ports] $cell" "" .control
    set code 0
    foreach state [switchlevel::vectors $inputs] {
        dict for {net bit} $state {
            lappend lines "alter v[string tolower $net] dc = [expr {$bit ? $vdd : 0}]"
        }
        lappend lines op "let watts = -i(vsupply) * $vdd" "echo \"leak $code \$&watts\""
        incr code
    }
    lappend lines quit .endc .end
    join $lines \n
}

# columns of a wrdata file written with one time scale and vector names
proc energy::waveform {file names} {
    if {![file exists $file]} {
        error "no ngspice output $file"
    }
    set channel [open $file]
    set text [read -nonewline $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {![llength $lines] || [lindex $lines 0] eq ""} {
        error "ngspice output $file is empty"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected [concat time $names]
    if {[string tolower $header] ne [string tolower $expected]} {
        error "$file names columns '[join $header]', not '[join $expected]'"
    }
    set columns [lrepeat [llength $header] {}]
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $header]} {
            error "garbled line '$line' in $file"
        }
        foreach value $values {
            if {![finite $value]} {
                error "garbled line '$line' in $file"
            }
        }
        if {[lindex $values 0] < $previous} {
            error "time runs back at [lindex $values 0] s in $file"
        }
        set previous [lindex $values 0]
        set index 0
        foreach value $values {
            lset columns $index end+1 $value
            incr index
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "$file holds fewer than two time points"
    }
    set result {}
    foreach name $expected column $columns {
        dict set result $name $column
    }
    return $result
}

# linear value of a sampled signal at a time inside its span
proc energy::at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time [time $time] lies outside the run"
    }
    set last [expr {[llength $times] - 1}]
    for {set index 1} {$index < $last} {incr index} {
        if {[lindex $times $index] >= $time} break
    }
    set t0 [lindex $times [expr {$index - 1}]]
    set t1 [lindex $times $index]
    set v0 [lindex $values [expr {$index - 1}]]
    set v1 [lindex $values $index]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# trapezoidal integral of a sampled signal from one time to another
proc energy::integral {times values from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to < $from} {
        error "integral from [time $from] to [time $to] lies outside the run"
    }
    set sum 0.0
    set t0 $from
    set v0 [at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} continue
        if {$time >= $to} break
        set sum [expr {$sum + ($time - $t0) * ($value + $v0) / 2.0}]
        set t0 $time
        set v0 $value
    }
    expr {$sum + ($to - $t0) * ([at $times $values $to] + $v0) / 2.0}
}

# leak lines of one run, in state order
proc energy::leakages {file count} {
    if {![file exists $file]} {
        error "no ngspice output $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^error\M|simulation\(s\) aborted|^fatal} $line]} {
            error "ngspice: $line"
        }
        if {![string match leak* $line]} continue
        if {![regexp {^leak (\d+) (\S+)$} $line -> code value] || ![finite $value]} {
            error "garbled leakage line '$line'"
        }
        if {$code != [llength $values]} {
            error "leakage of state $code out of order"
        }
        if {$value <= 0} {
            error "leakage of state $code is $value W, not a positive power"
        }
        lappend values $value
    }
    if {[llength $values] != $count} {
        error "[llength $values] leakage states in $file, expected $count"
    }
    return $values
}

proc energy::code {inputs state} {
    set code 0
    foreach net $inputs {
        set code [expr {($code << 1) | [dict get $state $net]}]
    }
    return $code
}

# energy of one edge: supply energy over the window, less the leakage of the state before the
# input's 50% crossing and after it, less C V^2 of every output that rises
proc energy::edge {wave pair edge from functions inputs loads leakage vdd ramp} {
    variable window
    set times [dict get $wave time]
    set power [lmap value [dict get $wave i(vsupply)] {expr {-$vdd * $value}}]
    lassign $pair input state
    set before [dict merge $state [list $input [expr {$edge eq "fall"}]]]
    set after [dict merge $state [list $input [expr {$edge eq "rise"}]]]
    set to [expr {$from + $window}]
    foreach {moment levels} [list $from $before $to $after] {
        dict for {output expression} $functions {
            set rail [expr {[value $expression $levels] ? $vdd : 0.0}]
            set level [at $times [dict get $wave v($output)] $moment]
            if {abs($level - $rail) > 0.01 * $vdd} {
                error "$output is at $level V at [time $moment], not settled at $rail V"
            }
        }
    }

    set supply [integral $times $power $from $to]
    set half [expr {$ramp / 2.0}]
    set static [expr {[lindex $leakage [code $inputs $before]] * $half
        + [lindex $leakage [code $inputs $after]] * ($window - $half)}]
    set moved [moves $functions $input $edge $state]
    set charged 0.0
    dict for {output direction} $moved {
        if {$direction eq "rise"} {
            set charged [expr {$charged + [dict get $loads $output] * $vdd * $vdd}]
        }
    }
    dict create supply $supply internal [expr {$supply - $static - $charged}] moved $moved
}

# bench energy of each group and way of its output, the edge's internal energy shared by the
# outputs that it moves
proc energy::shares {edges groups} {
    set shares {}
    foreach group $groups {
        lassign $group output input state
        foreach edge {rise fall} {
            set record [dict get $edges [list $input $state] $edge]
            set moved [dict get $record moved]
            if {![dict exists $moved $output]} continue
            dict set shares $group [dict get $moved $output] \
                [expr {[dict get $record internal] / [dict size $moved]}]
        }
    }
    return $shares
}

# signed percent of a bench value against the Liberty's
proc energy::deviation {bench liberty} {
    if {$liberty == 0} {
        error "the Liberty value is zero"
    }
    expr {100.0 * ($bench - $liberty) / abs($liberty)}
}

# signed percent of a bench energy against the Liberty's, of the floor where the Liberty's is smaller
proc energy::energy_deviation {bench liberty} {
    variable floor
    if {abs($liberty) >= $floor} {
        return [deviation $bench $liberty]
    }
    expr {100.0 * ($bench - $liberty) / $floor}
}

# the item of greatest magnitude; the first of equal ones
proc energy::largest {items} {
    if {![llength $items]} {
        error "nothing to compare"
    }
    set best {}
    foreach {label value} $items {
        if {![finite $value]} {
            error "$label: '$value' is not a number"
        }
        if {$best eq "" || abs($value) > abs($worst)} {
            set best $label
            set worst $value
        }
    }
    list $best $worst
}

# second source: a load added to one output shifts the supply energy by C V^2 where that output
# rises and by little where it falls, and the internal energy by little on both edges
proc energy::probe_figures {base probed added vdd} {
    set rises {}
    set falls {}
    set internals {}
    dict for {pair records} $probed {
        dict for {edge record} $records {
            set before [dict get $base $pair $edge]
            set label "[lindex $pair 0] $edge under [join [dict values [lindex $pair 1]] {}]"
            set supply [expr {[dict get $record supply] - [dict get $before supply]}]
            if {[dict get $record direction] eq "rise"} {
                lappend rises $label [expr {$supply - $added * $vdd * $vdd}]
            } else {
                lappend falls $label $supply
            }
            lappend internals $label [expr {[dict get $record internal] - [dict get $before internal]}]
        }
    }
    if {![llength $rises] || ![llength $falls]} {
        error "the probe has no rising or no falling edge of its output"
    }
    set rise [expr {[lindex [largest $rises] 1] + $added * $vdd * $vdd}]
    set fall [expr {abs([lindex [largest $falls] 1])}]
    set internal [expr {abs([lindex [largest $internals] 1])}]
    list $rise $fall $internal
}

proc energy::simulate {directory deck} {
    set here [pwd]
    cd $directory
    set failed [catch {exec ngspice -b $deck.sp >& $deck.log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck.sp ($message), see [file join $directory $deck.log]"
    }
}

proc energy::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# every edge of every pair in its own run, from the operating point of its state
proc energy::transients {directory prefix cell ports inputs functions pairs slew share loads netlist leakage vdd} {
    lassign $netlist header cells
    set outputs [dict keys $functions]
    set names [concat {i(vsupply)} [lmap output $outputs {string cat v( $output )}]]
    set edges {}
    set number 0
    foreach pair $pairs {
        foreach edge {rise fall} {
            set name ${prefix}_${number}_$edge
            lassign [deck $cell $ports $inputs $outputs $pair $edge $slew $share $loads $header $cells $name.dat] text from
            write [file join $directory $name.sp] $text
            file delete [file join $directory $name.dat]
            simulate $directory $name
            set wave [waveform [file join $directory $name.dat] $names]
            dict set edges $pair $edge [edge $wave $pair $edge $from $functions $inputs $loads $leakage $vdd [expr {$slew / $share}]]
        }
        incr number
    }
    return $edges
}

proc energy::run {cell liberty probe} {
    global env here
    variable added
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD $vdd is not a positive voltage"
    }
    if {$liberty eq ""} {
        set liberty [file join $here views lib hapra_$env(SIGNOFF_CORNER).lib]
    }

    # function, ports and the Liberty's figures
    source [file join $here cells functions.tcl]
    if {![info exists function($cell)]} {
        error "$cell has no function"
    }
    set functions $function($cell)
    set topology [switchlevel::load [file join $here cells topology.tcl]]
    set inputs [dict get $topology inputs $cell]
    set outputs [dict keys $functions]
    set channel [open $env(SIGNOFF_NETLIST)]
    set ports [lindex [truth::subckt [read $channel] $cell] 0]
    close $channel
    if {![file readable $liberty]} {
        error "no Liberty $liberty"
    }
    set channel [open $liberty]
    set library [library [read $channel] $cell $inputs]
    close $channel
    set groups [expected $functions $inputs]
    match $library $groups $inputs $cell
    set states [switchlevel::vectors $inputs]

    # runs
    set directory $env(SIGNOFF_DIR)
    set header [open $env(SIGNOFF_HEADER)]
    write [file join $directory .spiceinit] [truth::spiceinit [read $header] $env(PDK_ROOT)]
    close $header
    write [file join $directory leakage.sp] \
        [leakage_deck $cell $ports $inputs $vdd $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    simulate $directory leakage
    set leakage [leakages [file join $directory leakage.log] [llength $states]]

    set slew [dict get $library slew]
    set share [dict get $library share]
    set ramp [expr {$slew / $share}]
    set loads {}
    foreach output $outputs {
        dict set loads $output [dict get $library load]
    }
    set pairs [pairs $groups]
    set netlist [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    set edges [transients $directory energy $cell $ports $inputs $functions $pairs $slew $share $loads $netlist $leakage $vdd]
    set shares [shares $edges $groups]

    # bench against Liberty
    set energy_items {}
    foreach group $groups {
        foreach direction {rise fall} {
            set table [dict get $library energies $group $direction]
            set value [dict get $shares $group $direction]
            set percent [energy_deviation $value $table]
            lappend energy_items "[label $group] $direction" $percent
            puts stderr [format "%s: %s %s, Liberty %.3f fJ, bench %.3f fJ, %+.1f%%" \
                $cell [label $group] $direction [expr {$table * 1e15}] [expr {$value * 1e15}] $percent]
        }
    }
    set leakage_items {}
    foreach state $states watts $leakage {
        set table [dict get $library leakage $state]
        set percent [deviation $watts $table]
        set name "leakage [join [dict values $state] {}]"
        lappend leakage_items $name $percent
        puts stderr [format "%s: %s, Liberty %.2f pW, bench %.2f pW, %+.1f%%" \
            $cell $name [expr {$table * 1e12}] [expr {$watts * 1e12}] $percent]
    }
    lassign [largest $energy_items] worst_energy energy_percent
    lassign [largest $leakage_items] worst_leakage leakage_percent
    puts stderr "$cell: largest energy deviation at $worst_energy, largest leakage deviation at $worst_leakage"
    set figures [list energy_groups [llength $groups] energy_tables [expr {[llength $energy_items] / 2}] \
        energy_deviation_pct [format %.3f [expr {abs($energy_percent)}]] \
        leakage_states [llength $states] \
        leakage_deviation_pct [format %.3f [expr {abs($leakage_percent)}]]]

    # second source on every side state in which the input moves the output, negative-unate
    # ones among them, where a rise of the input makes the output fall
    if {$probe ne ""} {
        lassign $probe input output
        set probe_pairs {}
        foreach pair $pairs {
            lassign $pair pair_input state
            if {$pair_input eq $input && [dict exists [moves $functions $input rise $state] $output]} {
                lappend probe_pairs $pair
            }
        }
        if {![llength $probe_pairs]} {
            error "$cell: $input moves $output under no side state"
        }
        set probe_loads [dict replace $loads $output [expr {[dict get $loads $output] + $added}]]
        set probed [transients $directory probe $cell $ports $inputs $functions $probe_pairs $slew $share $probe_loads $netlist $leakage $vdd]
        dict for {pair records} $probed {
            dict for {edge record} $records {
                dict set probed $pair $edge direction [dict get $record moved $output]
            }
        }
        lassign [probe_figures $edges $probed $added $vdd] rise fall internal
        lappend figures cv2_rise_fj [format %.3f [expr {$rise * 1e15}]] \
            cv2_fall_fj [format %.3f [expr {$fall * 1e15}]] \
            cv2_internal_fj [format %.3f [expr {$internal * 1e15}]]
    }
    return $figures
}

proc energy::main {arguments} {
    set liberty ""
    set probe ""
    set cell ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --liberty {set arguments [lassign $arguments liberty]}
            --probe {set arguments [lassign $arguments input output]; set probe [list $input $output]}
            default {
                if {$cell ne ""} {
                    set cell ""
                    break
                }
                set cell $word
            }
        }
    }
    if {$cell eq "" || ($probe ne "" && [llength [lindex $probe 1]] != 1)} {
        puts stderr "usage: tclsh bench/energy.tcl \[--liberty LIB\] \[--probe INPUT OUTPUT\] CELL"
        return 2
    }

    # figures are printed only after every step has passed
    if {[catch {run $cell $liberty $probe} figures]} {
        puts stderr "energy: $figures"
        return 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [energy::main $argv]
}
