namespace eval fault {}
# shared by the writers of the Liberty faults

# value rows of the table whose group line is at index start, each value through a command
proc fault::rows {lines start command} {
    set number $start
    while {![string match "*values (*" [lindex $lines $number]]} {
        incr number
    }
    for {incr number} {![string match "*);*" [lindex $lines $number]]} {incr number} {
        set line [lindex $lines $number]
        if {![regexp {^(\s*")([^"]*)(".*)$} $line -> head values tail]} {
            error "unread table line '$line'"
        }
        set changed [lmap value [split [string map {" " ""} $values] ,] {format %.6g [{*}$command $value]}]
        lset lines $number "$head[join $changed {, }]$tail"
    }
    return $lines
}

# the unified diff of the library against the changed lines, under a header
proc fault::write {library changed output header} {
    global env
    set copy [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] liberty_patch-[pid].lib]
    set channel [open $copy w]
    puts -nonewline $channel [join $changed \n]
    close $channel
    # diff exits 1 when the files differ, which exec reports after the output
    catch {exec diff -u --label a/$library --label b/$library $library $copy} diff
    regsub {\nchild process exited abnormally$} $diff {} diff
    file delete $copy
    if {![string match "--- a/*" $diff]} {
        error "diff failed ($diff)"
    }
    set channel [open $output w]
    puts $channel $header\n
    puts $channel $diff
    close $channel
}
