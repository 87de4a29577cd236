#!/usr/bin/env tclsh
# usage: tclsh doc/probes/energy_window.tcl CELL CORNER WINDOW_NS WINDOW_NS; runs the energy bench on
# build/extracted/CELL.spice against views/lib with each window and prints, for every group and way,
# the bench energy at both windows and their difference

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh doc/probes/energy_window.tcl CELL CORNER WINDOW_NS WINDOW_NS"
    exit 2
}
lassign $argv cell corner first second
set corners {tt {mos_tt 1.2 25} ss {mos_ss 1.08 125}}
if {![dict exists $corners $corner]} {
    puts stderr "energy_window: no corner $corner"
    exit 1
}
lassign [dict get $corners $corner] model vdd temp

set energies {}
foreach window [list $first $second] {
    set folder [file join $root build probes energy_window $cell.$corner.$window]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder header.spice] w]
    puts $channel ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib $model"
    puts $channel ".temp $temp\n.param vdd=$vdd"
    close $channel
    set script "set argv0 probe; source [file join $root bench energy.tcl]; set energy::window ${window}e-9; exit \[energy::main $cell\]"
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $root build extracted $cell.spice]
    set env(SIGNOFF_VDD) $vdd
    set env(SIGNOFF_CORNER) $corner
    set here [pwd]
    cd $root
    set failed [catch {exec tclsh << $script 2> [file join $folder bench.err]} message]
    cd $here
    if {$failed} {
        puts stderr "energy_window: the bench failed at $window ns ($message), see [file join $folder bench.err]"
        exit 1
    }
    set channel [open [file join $folder bench.err]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\S+: (.+), Liberty \S+ fJ, bench (\S+) fJ} $line -> group energy]} {
            dict lappend energies $group $energy
        }
    }
    close $channel
}

set spread {}
dict for {group values} $energies {
    lassign $values early late
    set difference [expr {$late - $early}]
    lappend spread $difference
    puts [format "%-32s %8.3f %8.3f %+7.3f fJ" $group $early $late $difference]
}
puts [format "differences from %.3f to %.3f fJ over %d tables" [tcl::mathfunc::min {*}$spread] [tcl::mathfunc::max {*}$spread] [llength $spread]]
