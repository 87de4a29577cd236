# writes tests/faults/ama2_1_liberty_delay_halved.patch against views/lib/hapra_tt.lib;
# run it after `make views` whenever the committed Liberty changes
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
set changed $lines
set related ""
set number [expr {$table + 1}]
while {![string match "*values (*" [lindex $lines $number]]} {
    incr number
}
for {incr number} {![string match "*);*" [lindex $lines $number]]} {incr number} {
    set line [lindex $lines $number]
    if {![regexp {^(\s*")([^"]*)(".*)$} $line -> head values tail]} {
        puts stderr "halve_delay: unread table line '$line'"
        exit 1
    }
    set halves [lmap value [split [string map {" " ""} $values] ,] {format %.6g [expr {$value / 2.0}]}]
    lset changed $number "$head[join $halves {, }]$tail"
}
set pin ""
for {set number $table} {$number > 0} {incr number -1} {
    set line [lindex $lines $number]
    if {$related eq ""} {
        regexp {related_pin : "(\S+)"} $line -> related
    }
    if {[regexp {^\s*pin \((\S+)\)} $line -> pin]} break
}

set copy [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] halve_delay-[pid].lib]
set channel [open $copy w]
puts -nonewline $channel [join $changed \n]
close $channel
# diff exits 1 when the files differ, which exec reports after the output
catch {exec diff -u --label a/$library --label b/$library $library $copy} diff
regsub {\nchild process exited abnormally$} $diff {} diff
file delete $copy
if {![string match "--- a/*" $diff]} {
    puts stderr "halve_delay: diff failed ($diff)"
    exit 1
}

set channel [open $output w]
puts $channel "Deliberate test bug: every entry of the first cell_rise table of $cell"
puts $channel "(the arc from $related to $pin) in the committed typical Liberty is halved, so the table"
puts $channel "no longer matches ngspice on the extracted cell."
puts $channel "Written by tests/faults/halve_delay.tcl from $library.\n"
puts $channel $diff
close $channel
puts $output
