set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {cells/topology.tcl cells/functions.tcl bench/truth.tcl char/arcs.tcl char/measure.tcl char/liberty.tcl} {
    source [file join $root $file]
}

namespace eval char {
    variable corners {
        tt {name tt model mos_tt vdd 1.20 temp 25}
        ss {name ss model mos_ss vdd 1.08 temp 125}
        ff {name ff model mos_ff vdd 1.32 temp -40}
    }
    # the kit's index values, in seconds and farads; drive 2 takes the kit's drive-2 loads
    variable slews {18.6e-12 96.6e-12 174e-12 329.4e-12 640.8e-12 1.263e-9 2.5074e-9}
    variable loads {
        1 {1e-15 23.4e-15 39e-15 64.8e-15 108e-15 180e-15 300e-15}
        2 {1e-15 46.8e-15 78e-15 129.6e-15 216e-15 360e-15 600e-15}
    }
    variable queue {}
    variable running 0
    variable workers 1
    variable failures {}
    variable seconds 0.0
    variable runs 0
    variable done 0
}

proc char::spiceinit {} {
    global env
    truth::spiceinit "" $env(PDK_ROOT)
}

proc char::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# run pool: a job is a dict with folder, deck text and a done callback taking the log text
proc char::submit {job} {
    variable queue
    lappend queue $job
    pump
}

proc char::pump {} {
    variable queue
    variable running
    variable workers
    variable done
    while {$running < $workers && [llength $queue]} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        start $job
    }
    if {!$running && ![llength $queue]} {
        set done 1
    }
}

proc char::start {job} {
    variable running
    variable failures
    set folder [dict get $job folder]
    if {[catch {
        file delete -force $folder
        file mkdir $folder
        write [file join $folder .spiceinit] [spiceinit]
        write [file join $folder deck.sp] [dict get $job deck]
        # the shell holds the pipe open until ngspice exits, so its end of file marks the run's end
        set pipe [open |[list sh -c {cd "$1" && ngspice -b deck.sp > deck.log 2>&1} sh $folder]]
    } message]} {
        lappend failures "$folder: $message"
        return
    }
    incr running
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list char::finished $pipe $job [clock milliseconds]]
}

proc char::finished {pipe job started} {
    variable running
    variable failures
    variable seconds
    variable runs
    read $pipe
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    incr running -1
    incr runs
    set seconds [expr {$seconds + ([clock milliseconds] - $started) / 1000.0}]

    set folder [dict get $job folder]
    set log [file join $folder deck.log]
    if {$failed} {
        lappend failures "$folder: ngspice failed ($message), see $log"
    } elseif {[catch {
        set channel [open $log]
        set text [read $channel]
        close $channel
        {*}[dict get $job callback] $text
    } message]} {
        lappend failures "$folder: $message"
    }
    pump
}

proc char::key {side} {
    join [lmap {net bit} $side {string cat $net $bit}] _
}

proc char::drive {cell} {
    if {![regexp {_(\d+)$} $cell -> drive]} {
        error "$cell: no drive in its name"
    }
    return $drive
}

proc char::family {cell} {
    regsub {_\d+$} $cell {}
}

proc char::area {cell} {
    global root
    set path [file join $root build lef $cell.lef]
    if {[catch {open $path} channel]} {
        error "$cell: no LEF $path"
    }
    set text [read $channel]
    close $channel
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "$cell: no SIZE in $path"
    }
    expr {$width * $height}
}

# side states that some arc of the input holds
proc char::sides {arcs input} {
    set sides {}
    foreach arc $arcs {
        if {[dict get $arc input] ne $input} continue
        foreach side [dict get $arc states] {
            if {$side ni $sides} {
                lappend sides $side
            }
        }
    }
    return $sides
}

# the input edge that gives an output edge under a sense
proc char::cause {sense direction} {
    if {$sense eq "positive_unate"} {
        return $direction
    }
    expr {$direction eq "rise" ? "fall" : "rise"}
}

# screen: the four corners of the table, with a window long enough for the slowest corner.
# The 1 ns after the ramp covers S of hapra_mafa_2 from A at ss, which settles 0.6 ns after a
# fast ramp at 1 fF because CON rises through the one-finger generate pair into the CO inverter
proc char::screen_points {slews loads} {
    set points {}
    foreach slew [list [lindex $slews 0] [lindex $slews end]] {
        foreach load [list [lindex $loads 0] [lindex $loads end]] {
            set tstop [expr {$::measure::start + [measure::ramp $slew] + 1e-9 + $load * 45e3}]
            set step [expr {$load == [lindex $loads 0] ? 4e-12 : $::measure::coarsest}]
            lappend points [list $slew $load $tstop $tstop $step]
        }
    }
    return $points
}

# figures of every point and edge of one run
proc char::figures {job text} {
    set points [dict get $job points]
    set edges [dict get $job edges]
    set results [measure::results $text [llength $points] $edges]
    set vdd [dict get $job corner vdd]
    set figures {}
    set index 0
    foreach point $points {
        lassign $point slew load rise fall step
        set windows [list rise $rise fall $fall]
        foreach edge $edges {
            set toggles [arcs::edges [dict get $job input] $edge [dict get $job side] [dict get $job functions]]
            if {[catch {measure::edge_figures [dict get $results $index $edge] $edge $toggles $vdd $load} edge_figures]} {
                error "point $index ([liberty::ns $slew] ns, [liberty::pf $load] pF): $edge_figures"
            }
            dict set edge_figures window [expr {[dict get $windows $edge] - $::measure::start}]
            dict set figures $index $edge $edge_figures
        }
        incr index
    }
    return $figures
}

# time after the ramp starts by which every toggled output has settled
proc char::settle {figures edge} {
    set latest 0.0
    dict for {output values} [dict get $figures outputs] {
        set time [expr {[dict get $values delay] + 2.6 * [dict get $values slew]}]
        set latest [expr {max($latest, $time)}]
    }
    return $latest
}

proc char::grid_points {pairs corners ends screen} {
    set points {}
    foreach pair $pairs {
        lassign $pair slew load
        set point [list $slew $load]
        set fastest {}
        foreach edge {rise fall} {
            set values [lmap index {0 1 2 3} {settle [dict get $screen $index $edge] $edge}]
            set ramp [measure::ramp $slew]
            set half [expr {$ramp / 2.0}]
            set need [expr {$half + [measure::bilinear $slew $load $corners $ends $values]}]
            lappend point [expr {$::measure::start + max($ramp + 50e-12, 1.2 * $need + 0.1e-9)}]
            foreach output [dict keys [dict get $screen 0 $edge outputs]] {
                set values [lmap index {0 1 2 3} {dict get $screen $index $edge outputs $output slew}]
                lappend fastest [measure::bilinear $slew $load $corners $ends $values]
            }
        }
        lappend point [measure::step [tcl::mathfunc::min {*}$fastest]]
        lappend points $point
    }
    return $points
}

proc char::pairs {slews loads} {
    set pairs {}
    foreach slew $slews {
        foreach load $loads {
            lappend pairs [list $slew $load]
        }
    }
    return $pairs
}

# runs of the given states of one input, each on its edges, over the given points
proc char::sweep {cell corner input states pairs kind} {
    set name [dict get $corner name]
    set prefix $name,$cell,$input
    set corners [list [lindex $char::slews 0] [lindex $char::slews end]]
    set grid [dict get $char::loads [drive $cell]]
    set ends [list [lindex $grid 0] [lindex $grid end]]
    dict for {state edges} $states {
        set points [grid_points $pairs $corners $ends $::data($prefix,[key $state],screen)]
        set job [job $cell $corner $input $state $points $kind [lsort $edges]]
        dict set job callback [list char::swept $job]
        incr ::data($prefix,running)
        submit $job
    }
}

proc char::job {cell corner input side points kind {edges {rise fall}}} {
    global root env
    set folder [file join $root build char [dict get $corner name] $cell $input.[key $side].$kind]
    set job [dict create cell $cell corner $corner input $input side $side points $points \
        functions $::function($cell) ports $::ports($cell) \
        netlist [file join $root build extracted $cell.spice] \
        models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] \
        folder $folder edges $edges]
    dict set job deck [measure::deck $job]
    return $job
}

# every run of one cell at one corner; results land in the array data
proc char::cell {cell corner} {
    variable slews
    variable loads
    global env root
    set name [dict get $corner name]
    set grid [dict get $loads [drive $cell]]
    set arcs [arcs::derive $::inputs($cell) $::function($cell)]
    set ::data($name,$cell,arcs) $arcs

    set job [dict create cell $cell corner $corner inputs $::inputs($cell) ports $::ports($cell) \
        netlist [file join $root build extracted $cell.spice] \
        models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] \
        folder [file join $root build char $name $cell leakage]]
    dict set job deck [measure::leakage_deck $job]
    set states [llength [arcs::states $::inputs($cell)]]
    dict set job callback [list apply {{key states text} {
        set ::data($key) [measure::leakages $text $states]
    }} $name,$cell,leakage $states]
    submit $job

    foreach input $::inputs($cell) {
        set sides [sides $arcs $input]
        set ::data($name,$cell,$input,waiting) [llength $sides]
        foreach side $sides {
            set job [job $cell $corner $input $side [screen_points $slews $grid] screen]
            dict set job callback [list char::screened $job]
            submit $job
        }
    }
}

proc char::screened {job text} {
    variable slews
    variable loads
    set cell [dict get $job cell]
    set corner [dict get $job corner]
    set name [dict get $corner name]
    set input [dict get $job input]
    set side [dict get $job side]
    set ::data($name,$cell,$input,[key $side],screen) [figures $job $text]
    if {[incr ::data($name,$cell,$input,waiting) -1]} return

    # side states of each arc and output edge, chosen at the corners of the table
    set timed {}
    set number 0
    foreach arc $::data($name,$cell,arcs) {
        if {[dict get $arc input] eq $input} {
            set output [dict get $arc output]
            foreach direction {rise fall} {
                set edge [cause [dict get $arc sense] $direction]
                set corners [lmap index {0 1 2 3} {
                    set candidates {}
                    foreach state [dict get $arc states] {
                        set values [dict get $::data($name,$cell,$input,[key $state],screen) $index $edge outputs $output]
                        lappend candidates $state [list [dict get $values delay] [dict get $values slew]]
                    }
                    set candidates
                }]
                set picked [measure::chosen $corners]
                set ::data($name,$cell,$number,$direction) $picked
                foreach state $picked {
                    if {![dict exists $timed $state] || $edge ni [dict get $timed $state]} {
                        dict lappend timed $state $edge
                    }
                }
            }
        }
        incr number
    }

    # every side state is swept over the grid on both edges, because each has its own energy
    # tables, and only the timing states on their edges at the points added for bends
    set swept {}
    foreach state [sides $::data($name,$cell,arcs) $input] {
        dict set swept $state {fall rise}
    }

    set grid [dict get $loads [drive $cell]]
    set ::data($name,$cell,$input,timed) $timed
    set ::data($name,$cell,$input,slews) $slews
    set ::data($name,$cell,$input,loads) $grid
    set ::data($name,$cell,$input,running) 0
    set ::data($name,$cell,$input,bent) 0
    sweep $cell $corner $input $swept [pairs $slews $grid] grid
}

proc char::swept {job text} {
    set corner [dict get $job corner]
    set cell [dict get $job cell]
    set input [dict get $job input]
    set prefix [dict get $corner name],$cell,$input
    set key $prefix,[key [dict get $job side]],grid
    dict for {index edges} [figures $job $text] {
        dict set ::data($key) [lrange [lindex [dict get $job points] $index] 0 1] $edges
    }
    if {[incr ::data($prefix,running) -1] || $::data($prefix,bent)} return

    # points halfway into every interval where a table of the input bends sharply
    set ::data($prefix,bent) 1
    set slews $::data($prefix,slews)
    set loads $::data($prefix,loads)
    set added {slews {} loads {}}
    set number 0
    foreach arc $::data([dict get $corner name],$cell,arcs) {
        if {[dict get $arc input] eq $input} {
            set tables [tables $cell $corner $number $arc $slews $loads]
            foreach group {cell_rise rise_transition cell_fall fall_transition} {
                set rows [dict get $tables $group]
                foreach row $rows {
                    foreach interval [measure::bent $loads $row] {
                        dict lappend added loads $interval
                    }
                }
                for {set column 0} {$column < [llength $loads]} {incr column} {
                    foreach interval [measure::bent $slews [lmap row $rows {lindex $row $column}]] {
                        dict lappend added slews $interval
                    }
                }
            }
        }
        incr number
    }
    set new {}
    foreach dimension {slews loads} {
        set index [set $dimension]
        dict set new $dimension [lmap interval [lsort -integer -unique [dict get $added $dimension]] {
            expr {([lindex $index $interval] + [lindex $index [expr {$interval + 1}]]) / 2.0}
        }]
    }
    set pairs [concat [pairs [dict get $new slews] [concat $loads [dict get $new loads]]] \
        [pairs $slews [dict get $new loads]]]
    set ::data($prefix,slews) [lsort -real [concat $slews [dict get $new slews]]]
    set ::data($prefix,loads) [lsort -real [concat $loads [dict get $new loads]]]
    if {[llength $pairs]} {
        sweep $cell $corner $input $::data($prefix,timed) $pairs bends
    }
}

proc char::code {inputs state} {
    set code 0
    foreach net $inputs {
        set code [expr {($code << 1) | [dict get $state $net]}]
    }
    return $code
}

# tables of one arc over the given index: at each point, the slowest of its swept states
proc char::tables {cell corner number arc slews loads} {
    set name [dict get $corner name]
    set input [dict get $arc input]
    set output [dict get $arc output]
    set tables {}
    foreach direction {rise fall} {
        set states $::data($name,$cell,$number,$direction)
        set edge [cause [dict get $arc sense] $direction]
        set delays {}
        set transitions {}
        foreach slew $slews {
            set delay_row {}
            set slew_row {}
            foreach load $loads {
                set point [list $slew $load]
                set candidates {}
                foreach state $states {
                    set values [dict get $::data($name,$cell,$input,[key $state],grid) $point $edge]
                    lappend candidates $state [dict get $values outputs $output delay]
                }
                set state [measure::slowest $candidates]
                set values [dict get $::data($name,$cell,$input,[key $state],grid) $point $edge]
                lappend delay_row [dict get $values outputs $output delay]
                lappend slew_row [dict get $values outputs $output slew]
            }
            lappend delays $delay_row
            lappend transitions $slew_row
        }
        dict set tables cell_$direction $delays
        dict set tables ${direction}_transition $transitions
    }
    return $tables
}

# internal energy tables of one input and output under one side state. An edge's energy is
# the supply energy less the leakage over the run and the load's C V^2 where an output
# rises, shared equally by the outputs that the edge moves.
proc char::energies {cell corner input output state slews loads} {
    set name [dict get $corner name]
    set inputs $::inputs($cell)
    set leakage $::data($name,$cell,leakage)
    set tables {}
    foreach direction {rise fall} {
        set edge {}
        foreach candidate {rise fall} {
            set toggles [arcs::edges $input $candidate $state $::function($cell)]
            if {[dict exists $toggles $output] && [dict get $toggles $output] eq $direction} {
                set edge $candidate
            }
        }
        if {$edge eq ""} {
            error "$cell: no edge of $input moves $output to $direction under [key $state]"
        }
        set after [dict merge $state [list $input [expr {$edge eq "rise"}]]]
        set static [lindex $leakage [code $inputs $after]]
        set grid $::data($name,$cell,$input,[key $state],grid)
        set rows {}
        foreach slew $slews {
            set row {}
            foreach load $loads {
                set values [dict get $grid [list $slew $load] $edge]
                set internal [expr {[dict get $values supply] - $static * [dict get $values window] - [dict get $values charged]}]
                lappend row [expr {$internal / [dict size [dict get $values outputs]]}]
            }
            lappend rows $row
        }
        dict set tables ${direction}_power $rows
    }
    return $tables
}

# liberty view of one cell at one corner from the runs' figures
proc char::assemble {cell corner} {
    variable slews
    variable loads
    set name [dict get $corner name]
    set inputs $::inputs($cell)
    set grid [dict get $loads [drive $cell]]
    set leakage $::data($name,$cell,leakage)

    set arcs {}
    set number 0
    foreach arc $::data($name,$cell,arcs) {
        set input [dict get $arc input]
        set input_slews $::data($name,$cell,$input,slews)
        set input_loads $::data($name,$cell,$input,loads)
        set arc [dict merge $arc [tables $cell $corner $number $arc $input_slews $input_loads]]
        dict set arc slews $input_slews
        dict set arc loads $input_loads
        lappend arcs $arc
        incr number
    }

    # one internal power group for each input, output and side state that moves the output,
    # on the kit's grid
    set powers {}
    dict for {output expression} $::function($cell) {
        foreach input $inputs {
            set others [lsearch -all -inline -not -exact $inputs $input]
            foreach state [arcs::states $others] {
                if {![dict exists [arcs::edges $input rise $state $::function($cell)] $output]} continue
                lappend powers [dict merge [dict create input $input output $output \
                    when [arcs::when [list $state] $others] slews $slews loads $grid] \
                    [energies $cell $corner $input $output $state $slews $grid]]
            }
        }
    }

    # pin capacitance at the fastest slew and least load, over the input's side states
    set pins {}
    foreach input $inputs {
        set sides [sides $::data($name,$cell,arcs) $input]
        set rise 0.0
        set fall 0.0
        foreach side $sides {
            set screen $::data($name,$cell,$input,[key $side],screen)
            set rise [expr {$rise + [dict get $screen 0 rise pin]}]
            set fall [expr {$fall + [dict get $screen 0 fall pin]}]
        }
        dict set pins $input [list [expr {$rise / [llength $sides]}] [expr {$fall / [llength $sides]}]]
    }

    set outputs {}
    dict for {pin expression} $::function($cell) {
        dict set outputs $pin [arcs::liberty $expression]
    }
    set states [arcs::states $inputs]
    dict create name $cell area [area $cell] footprint [family $cell] \
        leakage [lmap state $states watts $leakage {list [arcs::when [list $state] [dict keys $state]] $watts}] \
        inputs $pins outputs $outputs min_load [lindex $grid 0] max_load [lindex $grid end] arcs $arcs powers $powers
}

# digest of what the tables depend on: netlists, these sources, the models and ngspice
proc char::digest {cells} {
    global root env
    set files [lmap cell $cells {file join $root build extracted $cell.spice}]
    foreach file {cells/functions.tcl check/switch.tcl bench/truth.tcl char/arcs.tcl char/measure.tcl char/liberty.tcl char/characterise.tcl} {
        lappend files [file join $root $file]
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    lappend files {*}[lsort [glob -directory [file join $kit models] *.lib]]
    lappend files {*}[lsort [glob -directory [file join $kit osdi] *.osdi]]
    set lines [lmap line [split [exec sha256sum {*}$files] \n] {lindex $line 0}]
    lappend lines [lindex [split [exec ngspice -v] \n] 1]
    lindex [exec sha256sum << [join $lines \n]] 0
}

proc char::main {arguments} {
    variable corners
    variable workers
    variable failures
    variable seconds
    variable runs
    global root env

    if {[lindex $arguments 0] eq "--workers"} {
        set workers [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    } else {
        set workers [exec nproc]
    }
    set names [split [lindex $arguments 0] ,]
    set cells [lrange $arguments 1 end]
    if {![llength $names] || ![llength $cells] || ![string is integer -strict $workers] || $workers < 1} {
        puts stderr "usage: tclsh char/characterise.tcl \[--workers N\] CORNER\[,CORNER\] CELL ..."
        return 2
    }
    foreach variable {PDK_ROOT} {
        if {![info exists env($variable)] || $env($variable) eq ""} {
            puts stderr "characterise: $variable is not set"
            return 1
        }
    }
    foreach name $names {
        if {![dict exists $corners $name]} {
            puts stderr "characterise: no corner $name"
            return 1
        }
    }
    foreach cell $cells {
        if {![info exists ::function($cell)]} {
            puts stderr "characterise: $cell has no function"
            return 1
        }
        if {![file readable [file join $root build extracted $cell.spice]]} {
            puts stderr "characterise: no netlist build/extracted/$cell.spice (run signoff extract first)"
            return 1
        }
    }

    set started [clock milliseconds]
    foreach name $names {
        foreach cell $cells {
            cell $cell [dict get $corners $name]
        }
    }
    if {!$char::done} {
        vwait char::done
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    if {[llength $failures]} {
        foreach failure $failures {
            puts stderr "characterise: $failure"
        }
        return 1
    }

    if {[catch {
        set digest [digest $cells]
        file mkdir [file join $root build lib]
        foreach name $names {
            set corner [dict get $corners $name]
            set assembled [lmap cell $cells {assemble $cell $corner}]
            set lines [liberty::header hapra_$name $corner $char::slews $digest [liberty::templates $assembled]]
            foreach cell $assembled {
                lappend lines {*}[liberty::cell $cell]
            }
            lappend lines "\}"
            set path [file join $root build lib hapra_$name.lib]
            write $path [join $lines \n]
            puts "characterise: wrote build/lib/hapra_$name.lib"
        }
    } message]} {
        puts stderr "characterise: $message"
        return 1
    }
    puts [format "characterise: %d runs, %.1f core-minutes in %.0f s on %d workers" $runs [expr {$seconds / 60.0}] $wall $workers]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [char::main $argv]
}
