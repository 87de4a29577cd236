package require tcltest
namespace import ::tcltest::*

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hapra-leaf-[pid]]
file delete -force $scratch

proc generate {args} {
    set pipe [open |[list [info nameofexecutable] gen/leaf.tcl -out $::scratch {*}$args 2>@1]]
    set output [read -nonewline $pipe]
    set code 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code [split $output \n]
}

proc contents {file} {
    set channel [open $file]
    set text [read -nonewline $channel]
    close $channel
    return $text
}

proc write {file text} {
    set channel [open $file w]
    puts $channel $text
    close $channel
}

# magic stamps every save, so that line is masked and the rest must match
proc layout {file} {
    split [regsub -line {^timestamp \d+$} [contents $file] timestamp] \n
}

proc compare {leaf committed regenerated} {
    if {![file exists $regenerated]} {
        return "$leaf: not regenerated"
    }
    set old [layout $committed]
    set new [layout $regenerated]
    set count [expr {max([llength $old], [llength $new])}]
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $old $index] ne [lindex $new $index]} {
            return "$leaf: line [expr {$index + 1}] is {[lindex $old $index]} in cells/leaf, {[lindex $new $index]} regenerated"
        }
    }
    return {}
}

proc leaves {directory} {
    lsort [lmap file [glob -nocomplain -directory $directory *.mag] {file rootname [file tail $file]}]
}

test leaf-1.1 {every leaf regenerates} -body {
    lindex [generate] 0
} -result 0

test leaf-1.2 {the stacks and the committed leaves name the same cells} -body {
    expr {[leaves $scratch] eq [leaves cells/leaf] ? {} : "regenerated [leaves $scratch], committed [leaves cells/leaf]"}
} -result {}

foreach leaf [leaves cells/leaf] {
    test leaf-2.$leaf "$leaf matches cells/leaf/$leaf.mag" -body {
        compare $leaf cells/leaf/$leaf.mag [file join $scratch $leaf.mag]
    } -result {}
}

test leaf-3.1 {a stamp on its own is no difference} -body {
    set copy [file join $scratch stamp.mag]
    write $copy [regsub -line {^timestamp \d+$} [contents cells/leaf/inv_1.mag] {timestamp 1}]
    compare inv_1 cells/leaf/inv_1.mag $copy
} -result {}

test leaf-3.2 {a moved rectangle is reported with the leaf name} -body {
    set copy [file join $scratch moved.mag]
    set lines [layout cells/leaf/inv_1.mag]
    set index [lsearch -regexp $lines {^rect }]
    write $copy [join [lreplace $lines $index $index "rect 1 2 3 4"] \n]
    string match "inv_1: line [expr {$index + 1}] is {rect *} in cells/leaf, {rect 1 2 3 4} regenerated" [compare inv_1 cells/leaf/inv_1.mag $copy]
} -result 1

test leaf-4.1 {unknown stack} -body {
    generate noleaf
} -result {1 {{gen/leaf.tcl: no stack noleaf in cells/leaf/stacks.tcl}}}

file delete -force $scratch
cleanupTests
