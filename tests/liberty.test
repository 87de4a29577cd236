package require tcltest
namespace import ::tcltest::*

source gen/liberty.tcl

proc small {} {
    set channel [open tests/cases/liberty_small.lib]
    set text [read $channel]
    close $channel
    set library [lindex [libertyread::parse $text] 0]
    set cell [lindex [libertyread::children $library cell] 0]
    set pin [lindex [libertyread::children $cell pin] 0]
    set timing [lindex [libertyread::children $pin timing] 0]
    lindex [libertyread::children $timing cell_rise] 0
}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-9}
}

# groups and attributes
test liberty-1.1 {a cell's area and an arc's when are read} -body {
    set channel [open tests/cases/liberty_small.lib]
    set library [lindex [libertyread::parse [read $channel]] 0]
    close $channel
    set cell [lindex [libertyread::children $library cell] 0]
    set timing [lindex [libertyread::children [lindex [libertyread::children $cell pin] 0] timing] 0]
    list [dict get $cell args] [libertyread::attribute $cell area] [libertyread::attribute $timing when]
} -result {inv 5.4432 !B&C|B&!C}

# table lookup against hand values: a grid point, a midpoint in load, and the box centre
test liberty-2.1 {a grid point reads its own entry} -body {
    near [libertyread::lookup [small] 0.11 0.011] 0.40
} -result 1

test liberty-2.2 {halfway in load between 0.001 and 0.011 at the first slew} -body {
    near [libertyread::lookup [small] 0.01 0.006] 0.15
} -result 1

test liberty-2.3 {the centre of the second box is the mean of its corners} -body {
    near [libertyread::lookup [small] 0.06 0.021] [expr {(0.20 + 0.40 + 0.40 + 0.60) / 4}]
} -result 1

test liberty-2.4 {the last index value is inside the range} -body {
    near [libertyread::lookup [small] 0.11 0.031] 0.60
} -result 1

test liberty-2.5 {a load past the index is an error} -body {
    libertyread::lookup [small] 0.01 0.05
} -returnCodes error -match glob -result {*0.05 lies outside the index 0.001 to 0.031*}

test liberty-2.6 {a slew below the index is an error} -body {
    libertyread::lookup [small] 0.001 0.006
} -returnCodes error -match glob -result {*outside the index 0.01 to 0.11*}

# garbled input
test liberty-3.1 {an unclosed group is an error} -body {
    set channel [open tests/cases/liberty_unclosed.lib]
    set text [read $channel]
    close $channel
    libertyread::parse $text
} -returnCodes error -match glob -result {liberty: *}

test liberty-3.2 {an attribute without its semicolon is an error} -body {
    libertyread::parse "library (x) \{ area : 1 \}"
} -returnCodes error -match glob -result {liberty: *}

test liberty-3.3 {a table with fewer rows than its index is an error} -body {
    set table [lindex [libertyread::parse {cell_rise (t) { index_1 ("0.1, 0.2"); index_2 ("1, 2"); values ("1, 2"); }}] 0]
    libertyread::lookup $table 0.1 1
} -returnCodes error -match glob -result {*table is 1 by 2, its index 2 by 2*}

# the writer declares each table under a template of its own size (ABC asserts on any other)
proc read_library {file} {
    set channel [open $file]
    set library [lindex [libertyread::parse [read $channel]] 0]
    close $channel
    return $library
}

proc cell_of {library name} {
    foreach cell [libertyread::children $library cell] {
        if {[dict get $cell args] eq $name} {
            return $cell
        }
    }
    error "no cell $name"
}

# every table below a group, in order: path, template, index_1, index_2 and values
proc tables {group path} {
    set found {}
    foreach child [dict get $group children] {
        if {[dict get $child kind] ne "group"} continue
        set name [dict get $child name]
        set here [concat $path [list $name [libertyread::attribute $child related_pin] [libertyread::attribute $child when]]]
        if {$name in {cell_rise rise_transition cell_fall fall_transition rise_power fall_power}} {
            set values {}
            foreach item [dict get $child children] {
                if {[dict get $item kind] eq "attribute" && [dict get $item name] eq "values"} {
                    set values [dict get $item values]
                }
            }
            lappend found [list $here [dict get $child args] [libertyread::attribute $child index_1] \
                [libertyread::attribute $child index_2] $values]
        } else {
            lappend found {*}[tables $child [concat $path [list $name [dict get $child args]]]]
        }
    }
    return $found
}

test liberty-4.1 {hapra_maji_1 of the committed tt Liberty holds the old writer's tables value for value} -body {
    set old [tables [cell_of [read_library tests/cases/liberty_maji_7x7.lib] hapra_maji_1] {}]
    set new [tables [cell_of [read_library views/lib/hapra_tt.lib] hapra_maji_1] {}]
    set differ {}
    foreach before $old after $new {
        if {[lreplace $before 1 1] ne [lreplace $after 1 1]} {
            lappend differ [lindex $before 0]
        }
    }
    list [llength $old] [llength $new] [lsort -unique [lmap table $old {lindex $table 1}]] \
        [lsort -unique [lmap table $new {lindex $table 1}]] $differ
} -result {24 24 {delay_7x7 energy_7x7} {delay_10x8 delay_9x8 energy_7x7} {}}

test liberty-4.2 {every table of the committed files is under a template of its size, declared once} -body {
    set wrong {}
    foreach file {views/lib/hapra_tt.lib views/lib/hapra_ss.lib} {
        set library [read_library $file]
        set declared {}
        foreach kind {lu_table_template power_lut_template} {
            foreach template [libertyread::children $library $kind] {
                set name [dict get $template args]
                if {[dict exists $declared $name]} {
                    lappend wrong "$file: $name declared twice"
                }
                dict set declared $name [list [llength [split [libertyread::attribute $template index_1] ,]] \
                    [llength [split [libertyread::attribute $template index_2] ,]]]
            }
        }
        set used {}
        foreach table [tables $library {}] {
            lassign $table path template first second
            set size [list [llength [split $first ,]] [llength [split $second ,]]]
            if {![regexp {^(delay|energy)_([0-9]+)x([0-9]+)$} $template -> kind rows columns]
                    || $size ne [list $rows $columns]} {
                lappend wrong "$file: $template over a table of [join $size x]"
            } elseif {![dict exists $declared $template] || [dict get $declared $template] ne $size} {
                lappend wrong "$file: $template is not declared at its size"
            }
            dict set used $template 1
        }
        foreach name [dict keys $declared] {
            if {![dict exists $used $name]} {
                lappend wrong "$file: $name is declared and never used"
            }
        }
    }
    set wrong
} -result {}

test liberty-4.3 {each table's loads end at the kit's index of the cell's drive: 0.3 pF for drive 1, 0.6 pF for drive 2} -body {
    set found {}
    foreach file {views/lib/hapra_tt.lib views/lib/hapra_ss.lib} {
        set library [read_library $file]
        foreach cell [libertyread::children $library cell] {
            set name [dict get $cell args]
            set ends {}
            foreach table [tables $cell {}] {
                lassign $table path template first second
                if {[string match delay_* $template] || [string match energy_* $template]} {
                    dict set ends [lindex [split [string map {" " ""} $second] ,] end] 1
                }
            }
            lappend found [list [file tail $file] $name [lsort -real [dict keys $ends]]]
        }
    }
    lsort -unique [lmap item $found {
        lassign $item file name ends
        list [regexp -inline {_[0-9]+$} $name] $ends
    }]
} -result {{_1 0.3} {_2 0.6}}

cleanupTests
