# usage: TIMING_LIBERTY="KIT.lib hapra_tt.lib" TIMING_NETLIST=6_final.v TIMING_SPEF=6_final.spef sta -no_init -no_splash -exit study/opensta.tcl

namespace eval study {
    variable top rca16_exact
    variable adder hapra_mafa_1
    variable transition 0.05
}

# sta sends stderr to standard output, its own errors included
proc study::fail {message} {
    puts "opensta.tcl: $message"
    exit 1
}

proc study::setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        fail "$name is not set"
    }
    set files [string trim $::env($name)]
    foreach file $files {
        if {![file readable $file]} {
            fail "cannot read $file"
        }
    }
    return $files
}

proc study::name {object} {
    return [get_full_name $object]
}

proc study::adders {} {
    variable adder
    set found [get_cells -quiet -filter "ref_name == $adder" adder*]
    if {![llength $found]} {
        fail "no $adder instance named adder*"
    }
    return [lsort -dictionary [lmap cell $found { name $cell }]]
}

# value of a when condition as OpenSTA prints it, (!A*B)+(A*!B), for the given pin values
proc study::holds {condition values} {
    set text [string map {* && + ||} $condition]
    foreach {pin value} $values {
        regsub -all "\\m$pin\\M" $text $value text
    }
    if {![regexp {^[01!&|() ]+$} $text]} {
        fail "cannot evaluate when $condition"
    }
    return [expr $text]
}

# a CI arc must be on exactly when its when holds at A = 0, B = 1. OpenSTA also turns off the
# positive-unate CI to S arc from the function alone, so the kept senses are checked as well.
proc study::check_arcs {adders} {
    foreach adder $adders {
        set live {}
        foreach output {S CO} {
            foreach edge [get_timing_edges -from [get_pins $adder/CI] -to [get_pins $adder/$output]] {
                set arc "$adder CI to $output [$edge sense]"
                set condition [$edge cond]
                if {$condition eq ""} {
                    fail "$arc has no when"
                }
                set on [expr {![$edge is_disabled_constant]}]
                if {$on != [holds $condition {A 0 B 1}]} {
                    fail "$arc is [expr {$on ? "on" : "off"}] under when $condition at A = 0, B = 1"
                }
                if {$on} {
                    lappend live "$output [$edge sense]"
                }
            }
        }
        if {[lsort $live] ne {{CO positive_unate} {S negative_unate}}} {
            fail "$adder has CI arcs [join [lsort $live] {, }] on at A = 0, B = 1"
        }
    }
}

# a chain net left out of the SPEF would be timed with no wire at all
proc study::check_parasitics {} {
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    set report [sta::redirect_string_end]
    set missing [lmap line [split $report \n] { string trim $line }]
    set nets [get_nets {carry[*] sum[*]}]
    if {[llength $nets] != 2 * [llength [adders]] + 1} {
        fail "[llength $nets] carry and sum nets, not [expr {2 * [llength [adders]] + 1}]"
    }
    foreach net $nets {
        foreach pin [get_pins -of_objects $net -filter "direction == output"] {
            if {[name $pin] in $missing} {
                fail "net [name $net] has no parasitics"
            }
        }
    }
}

# delay in ps from adder0/CI to the latest endpoint, CI moving by edge (rise or fall)
proc study::delay {edge adders} {
    set ends [find_timing_paths -${edge}_through [get_pins adder0/CI] \
        -to [get_pins {s_reg*/D co_reg/D}] -path_delay max \
        -group_path_count 1000 -endpoint_path_count 2]
    set start [expr {$edge eq "rise" ? "^" : "v"}]
    set opposite [expr {$edge eq "rise" ? "v" : "^"}]

    set latest {}
    set endpoints {}
    foreach end $ends {
        set endpoint [name [$end pin]]
        set expected [expr {$endpoint eq "co_reg/D" ? $start : $opposite}]
        if {[$end end_transition] ne $expected} {
            fail "ci $edge reaches $endpoint with [$end end_transition]"
        }
        set origin {}
        foreach point [get_property $end points] {
            if {[name [$point pin]] eq "adder0/CI" && [$point edge] eq $start} {
                set origin [$point arrival]
            }
        }
        if {$origin eq ""} {
            fail "path to $endpoint does not pass adder0/CI with ci $edge"
        }
        set delay [expr {([$end data_arrival_time] - $origin) * 1e12}]
        if {$latest eq "" || $delay > $latest} {
            set latest $delay
        }
        lappend endpoints $endpoint
    }

    if {$latest eq ""} {
        fail "no path through adder0/CI with ci $edge"
    }
    set expected [expr {[llength $adders] + 1}]
    if {[llength [lsort -unique $endpoints]] != $expected || [llength $endpoints] != $expected} {
        fail "ci $edge reaches [llength $endpoints] endpoints ([join [lsort $endpoints] {, }]), not $expected"
    }
    return $latest
}

proc study::main {} {
    variable top
    variable transition
    set liberties [setting TIMING_LIBERTY]
    set netlist [setting TIMING_NETLIST]
    set spef [setting TIMING_SPEF]

    # load
    foreach liberty $liberties {
        if {[catch {read_liberty $liberty} message]} {
            fail "cannot read $liberty: $message"
        }
    }
    if {[catch {read_verilog $netlist} message]} {
        fail "cannot read $netlist: $message"
    }
    if {[catch {link_design -no_black_boxes $top} linked] || !$linked} {
        fail "cannot link $top"
    }
    if {[catch {read_spef $spef} message] || !$message} {
        fail "cannot read $spef"
    }
    set_cmd_units -time ns -capacitance pF

    # constraints
    create_clock -name clk -period 5 [get_ports clk]
    set adders [adders]
    foreach adder $adders {
        set_case_analysis 0 [get_pins $adder/A]
        set_case_analysis 1 [get_pins $adder/B]
    }
    check_arcs $adders
    check_parasitics

    # set_input_transition takes ports only, but set_assigned_transition annotates the slew of
    # any pin, so adder0/CI sees the study's 50 ps ramp in place of the slew of ci_reg and its wire
    set_assigned_transition -rise -fall $transition [get_pins adder0/CI]

    set rise [delay rise $adders]
    set fall [delay fall $adders]
    foreach edge {rise fall} {
        set slew [get_property [get_pins adder0/CI] slew_max_$edge]
        if {abs($slew - $transition) > 1e-6} {
            fail "adder0/CI has a $edge slew of $slew ns, not $transition"
        }
    }
    puts [format "ci_rise = %.2f" $rise]
    puts [format "ci_fall = %.2f" $fall]
}

study::main
