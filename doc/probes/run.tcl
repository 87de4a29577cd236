#!/usr/bin/env tclsh
# usage: tclsh doc/probes/run.tcl DECK; runs one probe deck in a fresh folder with the ihp-sg13g2 models

set deck [file normalize [lindex $argv 0]]
if {![file readable $deck]} {
    puts stderr "usage: tclsh doc/probes/run.tcl DECK"
    exit 2
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set folder [file join build probes [file rootname [file tail $deck]]]
file delete -force $folder
file mkdir $folder

# the kit's own .spiceinit finds the models through $PDK, so the paths are spelled out here
set out [open [file join $folder .spiceinit] w]
puts $out "set num_threads=1"
puts $out "setcs sourcepath = ( \$sourcepath [file join $kit models] )"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $out "osdi '[file join $kit osdi $model.osdi]'"
}
close $out

cd $folder
set env(HOME) [pwd]
if {[catch {exec ngspice -b $deck 2>@1} log]} {
    puts stderr "ngspice failed on $deck"
    puts stderr $log
    exit 1
}
foreach line [split $log \n] {
    if {[regexp {^\s*(\w+)\s+=\s+(\S+)} $line -> name value]} { puts "$name = $value" }
}
