# writes tests/faults/ama2_1_liberty_delay_halved.patch against views/lib/hapra_tt.lib;
# run it after `make views` whenever the committed Liberty changes
source [file join [file dirname [info script]] liberty_patch.tcl]
set library views/lib/hapra_tt.lib
set cell hapra_ama2_1
set output tests/faults/ama2_1_liberty_delay_halved.patch

set channel [open $library]
set lines [split [read $channel] \n]
close $channel

# first cell_rise table of the cell
set inside 0
set table -1
set number 0
foreach line $lines {
    if {[regexp {^\s*cell \((\S+)\)} $line -> name]} {
        set inside [expr {$name eq $cell}]
    }
    if {$inside && [string match "*cell_rise (*" $line]} {
        set table $number
        break
    }
    incr number
}
if {$table < 0} {
    puts stderr "halve_delay: no cell_rise table of $cell in $library"
    exit 1
}

# every value row of that table, halved
if {[catch {fault::rows $lines $table {::tcl::mathop::* 0.5}} changed]} {
    puts stderr "halve_delay: $changed"
    exit 1
}
set related ""
set pin ""
for {set number $table} {$number > 0} {incr number -1} {
    set line [lindex $lines $number]
    if {$related eq ""} {
        regexp {related_pin : "(\S+)"} $line -> related
    }
    if {[regexp {^\s*pin \((\S+)\)} $line -> pin]} break
}

set header "Deliberate test bug: every entry of the first cell_rise table of $cell
(the arc from $related to $pin) in the committed typical Liberty is halved, so the table
no longer matches ngspice on the extracted cell.
Written by tests/faults/halve_delay.tcl from $library."
if {[catch {fault::write $library $changed $output $header} message]} {
    puts stderr "halve_delay: $message"
    exit 1
}
puts $output
