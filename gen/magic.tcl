# batch magic with the kit's tech file

proc run_magic {script log} {
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    # no standard input, so that a failed script ends magic instead of leaving it at its prompt
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null > $log 2>@1} message]} {
        error "magic failed on $script (see $log): $message"
    }

    # magic goes on past a subcell it cannot read and stops a script at its first error, both with status 0
    set in [open $log]
    set text [read $in]
    close $in
    foreach pattern {{couldn't be read} {Error parsing}} {
        if {[string first $pattern $text] >= 0} {
            error "magic reported {$pattern} on $script (see $log)"
        }
    }
}
