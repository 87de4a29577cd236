if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tests/cases/truth_logs.tcl TT_HEADER SS_HEADER"
    exit 2
}
lassign $argv tt ss
set headers [dict create tt [file normalize $tt] ss [file normalize $ss]]
set cases [file normalize tests/cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hapra-truth-logs-[pid]]
file delete -force $scratch

# the bench with the real ngspice; its figures go to the terminal
foreach {log cell corner vdd netlist} {
    truth_mafa.out hapra_mafa_1 tt 1.2 build/extracted/hapra_mafa_1.spice
    truth_maji.out hapra_maji_1 ss 1.08 tests/cases/truth_maji.spice
    truth_maji_pullup.out hapra_maji_1 ss 1.08 tests/cases/truth_maji_pullup.spice
} {
    if {![file readable $netlist]} {
        puts stderr "no netlist $netlist"
        exit 1
    }
    set directory [file join $scratch [file rootname $log]]
    file mkdir $directory
    puts "$log: $cell at $corner on $netlist"
    exec env SIGNOFF_DIR=$directory SIGNOFF_HEADER=[dict get $headers $corner] \
        SIGNOFF_NETLIST=[file normalize $netlist] SIGNOFF_VDD=$vdd \
        [info nameofexecutable] bench/truth.tcl $cell >@ stdout 2>@ stderr

    set channel [open [file join $directory truth.log]]
    set text [read $channel]
    close $channel
    set channel [open [file join $cases $log] w]
    puts $channel "* written by tests/cases/truth_logs.tcl: ngspice log of bench/truth.tcl, $cell at $corner on $netlist"
    puts -nonewline $channel $text
    close $channel
}
file delete -force $scratch
