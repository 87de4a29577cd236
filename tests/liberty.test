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

cleanupTests
