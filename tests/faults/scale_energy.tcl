# writes tests/faults/ama4_1_energy_scaled.patch against views/lib/hapra_tt.lib;
# run it after `make views` whenever the committed Liberty changes
source [file join [file dirname [info script]] liberty_patch.tcl]
set library views/lib/hapra_tt.lib
set cell hapra_ama4_1
set pin CO
set related A
set factor 1.25
set output tests/faults/ama4_1_energy_scaled.patch

set channel [open $library]
set lines [split [read $channel] \n]
close $channel

# every rise_power table of the pin's internal power groups from the related pin
set changed $lines
set inside 0
set current ""
set group ""
set tables 0
set number -1
foreach line $lines {
    incr number
    if {[regexp {^\s*cell \((\S+)\)} $line -> name]} {
        set inside [expr {$name eq $cell}]
    }
    if {!$inside} continue
    if {[regexp {^\s*pin \((\S+)\)} $line -> current]} continue
    if {[string match "*internal_power ()*" $line]} {
        set group ""
    }
    regexp {related_pin : "(\S+)"} $line -> group
    if {$current ne $pin || $group ne $related || ![string match "*rise_power (*" $line]} continue
    if {[catch {fault::rows $changed $number [list ::tcl::mathop::* $factor]} changed]} {
        puts stderr "scale_energy: $changed"
        exit 1
    }
    incr tables
}
if {!$tables} {
    puts stderr "scale_energy: no rise_power table of $cell $pin from $related in $library"
    exit 1
}

set header "Deliberate test bug: every entry of the $tables rise_power tables of $cell $pin from $related
(one for each side state) in the committed typical Liberty is scaled by $factor, so the
energy no longer matches ngspice on the extracted cell.
Written by tests/faults/scale_energy.tcl from $library."
if {[catch {fault::write $library $changed $output $header} message]} {
    puts stderr "scale_energy: $message"
    exit 1
}
puts $output
