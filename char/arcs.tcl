source [file join [file dirname [file dirname [file normalize [info script]]]] check switch.tcl]

namespace eval arcs {}

# value of a verilog expression over 0/1 inputs
proc arcs::value {expression state} {
    set text $expression
    dict for {net bit} $state {
        set text [regsub -all "\\m$net\\M" $text $bit]
    }
    if {[regexp {[A-Za-z_]} $text]} {
        error "'$expression' names a net that is not an input"
    }
    expr "($text) & 1"
}

# every assignment of the named inputs, first most significant
proc arcs::states {inputs} {
    switchlevel::vectors $inputs
}

# liberty and verilog spellings of a set of side states
proc arcs::when {states others} {
    if {[llength $states] == (1 << [llength $others])} {
        return {}
    }
    set terms [lmap state $states {
        join [lmap net $others {
            expr {[dict get $state $net] ? $net : "!$net"}
        }] &
    }]
    join $terms |
}

proc arcs::condition {states others} {
    verilog [when $states $others]
}

# verilog condition of a liberty when, a sum of products over pins
proc arcs::verilog {when} {
    if {$when eq ""} {
        return {}
    }
    set terms [lmap term [split [string map {" " ""} $when] |] {
        join [lmap literal [split $term &] {
            if {[string index $literal 0] eq "!"} {
                string cat [string range $literal 1 end] " == 1'b0"
            } else {
                string cat $literal " == 1'b1"
            }
        }] " && "
    }]
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    join [lmap term $terms {string cat ( $term )}] " || "
}

# arcs of one cell: for each input and output, the side states grouped by unate sense
proc arcs::derive {inputs functions} {
    set arcs {}
    foreach input $inputs {
        set others [lsearch -all -inline -not -exact $inputs $input]
        dict for {output expression} $functions {
            set groups {positive_unate {} negative_unate {}}
            foreach side [states $others] {
                set low [value $expression [dict merge $side [list $input 0]]]
                set high [value $expression [dict merge $side [list $input 1]]]
                if {$low == $high} continue
                dict lappend groups [expr {$high ? "positive_unate" : "negative_unate"}] $side
            }
            dict for {sense sides} $groups {
                if {![llength $sides]} continue
                lappend arcs [dict create input $input output $output sense $sense states $sides \
                    when [when $sides $others] condition [condition $sides $others]]
            }
        }
    }
    return $arcs
}

# output edges that one input edge makes under one side state
proc arcs::edges {input edge side functions} {
    set before [expr {$edge eq "rise" ? 0 : 1}]
    set edges {}
    dict for {output expression} $functions {
        set old [value $expression [dict merge $side [list $input $before]]]
        set new [value $expression [dict merge $side [list $input [expr {!$before}]]]]
        if {$old != $new} {
            dict set edges $output [expr {$new ? "rise" : "fall"}]
        }
    }
    return $edges
}

# liberty spelling of a verilog function
proc arcs::liberty {expression} {
    string map {~ ! " " ""} $expression
}
