package require tcltest
namespace import ::tcltest::*

source check/access.tcl

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hapra-access-[pid]]
file delete -force $scratch
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]

proc run {name args} {
    set pipe [open |[list [info nameofexecutable] check/access.tcl -dir [file join $::scratch $name] {*}$args 2>@1]]
    set output [read -nonewline $pipe]
    set code 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code [split $output \n]
}

proc case {name} {
    run $name tests/cases/access_$name.lef
}

# placements as the judge takes them, {orientation def x y}
set first {R0 N 0 0}
set second {MX FS 60 420}

proc verdict {records pins} {
    lassign [access::judge $records $pins 2] lines status
    list $status $lines
}

test access-1.1 {the platform's tracks give 7 x offsets, 8 row phases and four orientations} -body {
    set placements [access::placements [access::tracks $platform]]
    list [llength $placements] [llength [lsort -unique [lmap p $placements {lrange $p 0 3}]]] \
        [lsort -integer -unique [lmap p $placements {lindex $p 2}]] \
        [lsort -integer -unique [lmap p $placements {lindex $p 3}]] \
        [lsort -unique [lmap p $placements {lindex $p 0}]]
} -result {224 224 {0 60 120 180 240 300 360} {0 60 120 180 240 300 360 420} {MX MY R0 R180}}

test access-1.2 {routing layers come from the platform's config.mk} -body {
    access::layers $platform
} -result {Metal2 Metal5}

test access-1.3 {a platform folder without make_tracks.tcl fails} -body {
    access::tracks $scratch
} -returnCodes error -match glob -result {cannot read */make_tracks.tcl}

test access-2.1 {the fewest points are found whether they come first or last} -body {
    list [verdict [list [list c $first A 5 1] [list c $second A 3 1]] {c A}] \
        [verdict [list [list c $first A 3 1] [list c $second A 5 1]] {c A}]
} -result {{0 {{c A: fewest access points 3, at MX x 0.060 y 0.420; in the chosen pattern in 2 of 2 placements} {c: pass, 2 placements}}} {0 {{c A: fewest access points 3, at R0 x 0.000 y 0.000; in the chosen pattern in 2 of 2 placements} {c: pass, 2 placements}}}}

test access-2.2 {a pin with no point beside one with several fails in either order} -body {
    set one [verdict [list [list c $first A 0 0] [list c $first B 6 1] [list c $second A 4 1] [list c $second B 6 1]] {c {A B}}]
    set two [verdict [list [list c $first B 6 1] [list c $first A 0 0] [list c $second B 6 1] [list c $second A 4 1]] {c {B A}}]
    list [lindex $one 0] [lsearch -all -inline [lindex $one 1] {c A: f*}] [lindex $two 0] [lsearch -all -inline [lindex $two 1] {c A: f*}]
} -result {1 {{c A: fewest access points 0, at R0 x 0.000 y 0.000; in the chosen pattern in 1 of 2 placements} {c A: fewer than 2 access points in 1 placements, first at R0 x 0.000 y 0.000}} 1 {{c A: fewest access points 0, at R0 x 0.000 y 0.000; in the chosen pattern in 1 of 2 placements} {c A: fewer than 2 access points in 1 placements, first at R0 x 0.000 y 0.000}}}

test access-2.3 {two points pass and one fails} -body {
    list [lindex [verdict [list [list c $first A 2 1] [list c $second A 2 1]] {c A}] 0] \
        [lindex [verdict [list [list c $first A 2 1] [list c $second A 1 1]] {c A}] 1]
} -result {0 {{c A: fewest access points 1, at MX x 0.060 y 0.420; in the chosen pattern in 2 of 2 placements} {c A: fewer than 2 access points in 1 placements, first at MX x 0.060 y 0.420} {c: fail, 2 placements}}}

test access-2.4 {a pin left out of the chosen pattern fails} -body {
    verdict [list [list c $first A 3 1] [list c $second A 3 0]] {c A}
} -result {1 {{c A: fewest access points 3, at R0 x 0.000 y 0.000; in the chosen pattern in 1 of 2 placements} {c A: not in the chosen pattern in 1 placements, first at MX x 0.060 y 0.420} {c: fail, 2 placements}}}

test access-2.5 {a pin judged in fewer placements than were made fails} -body {
    verdict [list [list c $first A 3 1]] {c A}
} -result {1 {{c A: fewest access points 3, at R0 x 0.000 y 0.000; in the chosen pattern in 1 of 1 placements} {c A: judged in 1 placements, not 2} {c: fail, 2 placements}}}

test access-2.6 {a placement with no valid pattern fails, and a pin with no record fails} -body {
    verdict [list [list c $second {} 0 0]] {c A}
} -result {1 {{c: no valid access pattern in 1 placements, first at MX x 0.060 y 0.420} {c A: judged in no placement} {c: fail, 2 placements}}}

test access-2.7 {a record of a pin the cell has not is an error} -body {
    access::judge [list [list c $first Z 3 1]] {c A} 2
} -returnCodes error -result {a record names the pin Z, which c has not}

test access-3.1 {openroad's records, its no-point and no-pattern messages} -body {
    access::parse [join {
        {[ERROR DRT-0073] No access point for x__3/CI (x__3).}
        {[WARNING DRT-0087] No valid pattern for unique instance x__5, master is x__5.}
        {access pin x__0 A 4 1}
        {access stopped: DRT-0073}
    } \n]
} -result {{{x__3 CI 0 0} {x__5 {} 0 0} {x__0 A 4 1}} {} DRT-0073 {}}

test access-3.2 {a finished run gives its count, and an error line is kept as the stop} -body {
    access::parse [join {
        {[ERROR ODB-0292] LEF data from x.lef is discarded due to errors}
        {access done 6}
    } \n]
} -result {{} 6 {[ERROR ODB-0292] LEF data from x.lef is discarded due to errors} {}}

test access-3.3 {a record that does not parse is an error} -body {
    access::parse "access pin x__0 A four 1"
} -returnCodes error -result {unparsed line from openroad: access pin x__0 A four 1}

test access-3.4 {the first message of the LEF parser is kept, wrapped by openroad or bare} -body {
    list [lindex [access::parse [join {
        {[WARNING ODB-0220] WARNING (LEFPARS-2008): NOWIREEXTENSIONATPIN statement is obsolete in version 5.6 or later.}
        {The NOWIREEXTENSIONATPIN statement will be ignored. See file x.lef at line 3.}
        {[WARNING ODB-0219] Error: ERROR (LEFPARS-1): Lef parser has encountered an error in file x.lef at line 17, on token 1.6O0.}
        {access done 6}
    } \n]] 3] [lindex [access::parse "\[WARNING LEFPARS-2008\] NOWIREEXTENSIONATPIN is obsolete in 5.6 or later\naccess done 6"] 3]
} -result {{[WARNING ODB-0220] WARNING (LEFPARS-2008): NOWIREEXTENSIONATPIN statement is obsolete in version 5.6 or later.} {[WARNING LEFPARS-2008] NOWIREEXTENSIONATPIN is obsolete in 5.6 or later}}

test access-4.1 {the old input rows of hapra_mafa_1 leave CI with no access point} -body {
    lassign [case old_ci] code lines
    list $code [lsearch -all -inline $lines {hapra_case_1 CI: *}] [lindex $lines end]
} -match glob -result {1 {{hapra_case_1 CI: fewest access points 0, at R0 x 0.000 y 0.000; in the chosen pattern in 0 of 224 placements} {hapra_case_1 CI: fewer than 2 access points in 224 placements, first at R0 x 0.000 y 0.000} {hapra_case_1 CI: not in the chosen pattern in 224 placements, first at R0 x 0.000 y 0.000}} {access: openroad stopped with DRT-0073, *}}

test access-4.2 {two pins reachable only in one window 0.30 um wide have no common pattern} -body {
    lassign [case window] code lines
    list $code [lsearch -all -inline $lines {hapra_case_1: *}]
} -match glob -result {1 {{hapra_case_1: no valid access pattern in * placements, first at *} {hapra_case_1: fail, 224 placements}}}

test access-4.3 {one access point fails, two pass, and a one-point pin fails beside a wide one in either order} -body {
    lassign [case counts] code lines
    list $code [lsearch -all -inline $lines {hapra_case_?: *}] [lsearch -all -inline $lines {hapra_case_? A: fewest *}]
} -result {1 {{hapra_case_1: fail, 224 placements} {hapra_case_2: pass, 224 placements} {hapra_case_3: fail, 224 placements} {hapra_case_4: fail, 224 placements}} {{hapra_case_1 A: fewest access points 1, at R0 x 0.000 y 0.000; in the chosen pattern in 224 of 224 placements} {hapra_case_2 A: fewest access points 2, at R0 x 0.000 y 0.000; in the chosen pattern in 224 of 224 placements} {hapra_case_3 A: fewest access points 1, at R0 x 0.000 y 0.000; in the chosen pattern in 224 of 224 placements} {hapra_case_4 A: fewest access points 1, at R0 x 0.000 y 0.000; in the chosen pattern in 224 of 224 placements}}}

test access-5.1 {a LEF that openroad cannot read fails} -body {
    lassign [case garbled] code lines
    list $code [lindex $lines end]
} -match glob -result {1 {access: openroad stopped with *LEF data from * is discarded due to errors*}}

test access-5.2 {a macro with no END fails} -body {
    case unclosed
} -result {1 {{access: tests/cases/access_unclosed.lef line 5: MACRO hapra_case_1 has no END}}}

test access-5.3 {a LEF with no macro fails} -body {
    case no_macro
} -result {1 {{access: tests/cases/access_no_macro.lef: no MACRO}}}

test access-5.4 {a missing LEF fails} -body {
    case absent
} -result {1 {{access: cannot read tests/cases/access_absent.lef}}}

test access-5.5 {no arguments} -body {
    run usage
} -result {2 {{usage: tclsh check/access.tcl [-dir DIR] LEF [LEF ...]}}}

test access-5.6 {no FLOW_HOME} -body {
    set saved $env(FLOW_HOME)
    unset env(FLOW_HOME)
    try {
        case counts
    } finally {
        set env(FLOW_HOME) $saved
    }
} -result {1 {{access: FLOW_HOME is not set}}}

test access-5.7 {a header with NOWIREEXTENSIONATPIN fails on the LEF parser's warning, though its cell passes} -body {
    lassign [case nowire] code lines
    list $code [lsearch -all -inline $lines {hapra_case_2: *}] [lindex $lines end]
} -match glob -result {1 {{hapra_case_2: pass, 224 placements}} {access: the LEF parser reported *LEFPARS-2008*NOWIREEXTENSIONATPIN*}}

file delete -force $scratch
cleanupTests
