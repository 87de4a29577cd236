cd [file dirname [file dirname [file normalize [info script]]]]

set totals {passed 0 failed 0 skipped 0}
foreach file [lsort [glob -nocomplain tests/*.test]] {
    set pipe [open |[list [info nameofexecutable] $file 2>@1]]
    set output [read -nonewline $pipe]
    catch {close $pipe}
    puts $output

    # a file that dies before cleanupTests prints no summary and counts as one failure
    if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> passed skipped failed]} {
        dict incr totals passed $passed
        dict incr totals skipped $skipped
        dict incr totals failed $failed
    } else {
        puts "$file: no summary"
        dict incr totals failed
    }
}

set summary "[dict get $totals passed] passed, [dict get $totals failed] failed"
if {[dict get $totals skipped]} {
    append summary ", [dict get $totals skipped] skipped"
}
puts $summary
exit [expr {[dict get $totals failed] || ![dict get $totals passed]}]
