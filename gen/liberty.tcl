namespace eval libertyread {}

# tokens of liberty text: words, quoted strings and punctuation
proc libertyread::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    foreach {match string word punct} [regexp -all -inline {"([^"]*)"|([A-Za-z0-9_.!&|^+\-']+)|([(){}:;,])|\S} $text] {
        if {$string ne "" || [string index $match 0] eq "\""} {
            lappend tokens [list string $string]
        } elseif {$word ne ""} {
            lappend tokens [list word $word]
        } elseif {$punct ne ""} {
            lappend tokens [list punct $punct]
        } else {
            error "liberty: stray character '$match'"
        }
    }
    return $tokens
}

# groups as dicts: name, args, attributes (name -> values) and children
proc libertyread::parse {text} {
    set tokens [tokens $text]
    set position 0
    set groups {}
    while {$position < [llength $tokens]} {
        lappend groups [statement $tokens position]
    }
    return $groups
}

proc libertyread::expect {tokens positionName punct} {
    upvar $positionName position
    lassign [lindex $tokens $position] kind value
    if {$kind ne "punct" || $value ne $punct} {
        error "liberty: expected '$punct' at token $position, found '$value'"
    }
    incr position
}

proc libertyread::values {tokens positionName stops} {
    upvar $positionName position
    set values {}
    while {1} {
        if {$position >= [llength $tokens]} {
            error "liberty: text ends inside a statement"
        }
        lassign [lindex $tokens $position] kind value
        if {$kind eq "punct" && $value in $stops} break
        if {$kind eq "punct" && $value eq ","} {
            incr position
            continue
        }
        if {$kind eq "punct"} {
            error "liberty: unexpected '$value' at token $position"
        }
        lappend values $value
        incr position
    }
    return $values
}

proc libertyread::statement {tokens positionName} {
    upvar $positionName position
    lassign [lindex $tokens $position] kind name
    if {$kind ne "word"} {
        error "liberty: expected a name at token $position, found '$name'"
    }
    incr position
    lassign [lindex $tokens $position] kind punct
    if {$punct eq ":"} {
        incr position
        set values [values $tokens position {;}]
        expect $tokens position ";"
        return [dict create kind attribute name $name values $values]
    }
    expect $tokens position "("
    set arguments [values $tokens position {)}]
    expect $tokens position ")"
    lassign [lindex $tokens $position] kind punct
    if {$punct eq ";"} {
        incr position
        return [dict create kind attribute name $name values $arguments]
    }
    expect $tokens position "\{"
    set children {}
    while {1} {
        lassign [lindex $tokens $position] kind punct
        if {$kind eq "punct" && $punct eq "\}"} break
        if {$position >= [llength $tokens]} {
            error "liberty: group $name ([join $arguments]) is not closed"
        }
        lappend children [statement $tokens position]
    }
    expect $tokens position "\}"
    dict create kind group name $name args $arguments children $children
}

proc libertyread::children {group name} {
    lmap child [dict get $group children] {
        if {[dict get $child kind] ne "group" || [dict get $child name] ne $name} continue
        set child
    }
}

proc libertyread::attribute {group name {default ""}} {
    foreach child [dict get $group children] {
        if {[dict get $child kind] eq "attribute" && [dict get $child name] eq $name} {
            return [join [dict get $child values]]
        }
    }
    return $default
}

# table value by bilinear interpolation inside its index range
proc libertyread::lookup {table first second} {
    set index1 [split [string map {" " ""} [attribute $table index_1]] ,]
    set index2 [split [string map {" " ""} [attribute $table index_2]] ,]
    set rows {}
    foreach child [dict get $table children] {
        if {[dict get $child kind] eq "attribute" && [dict get $child name] eq "values"} {
            set rows [lmap row [dict get $child values] {split [string map {" " ""} $row] ,}]
        }
    }
    if {[llength $rows] != [llength $index1] || [llength [lindex $rows 0]] != [llength $index2]} {
        error "liberty: [dict get $table name] table is [llength $rows] by [llength [lindex $rows 0]], its index [llength $index1] by [llength $index2]"
    }
    lassign [bracket $index1 $first] i x
    lassign [bracket $index2 $second] j y
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i [expr {$j + 1}]]
    set v10 [lindex $rows [expr {$i + 1}] $j]
    set v11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    expr {(1 - $x) * (1 - $y) * $v00 + (1 - $x) * $y * $v01 + $x * (1 - $y) * $v10 + $x * $y * $v11}
}

# lower index of the interval holding a value, and the value's share of the interval
proc libertyread::bracket {index value} {
    set last [expr {[llength $index] - 1}]
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        error "liberty: $value lies outside the index [lindex $index 0] to [lindex $index end]"
    }
    for {set i 0} {$i < $last - 1} {incr i} {
        if {$value <= [lindex $index [expr {$i + 1}]]} break
    }
    set low [lindex $index $i]
    set high [lindex $index [expr {$i + 1}]]
    list $i [expr {($value - $low) / double($high - $low)}]
}
