set table cells/topology.tcl
source $table

# kit style: nanometres below one micron, microns above
proc size {value} {
    if {$value < 1} {
        return [format %.2fn [expr {$value * 1000}]]
    }
    # a third decimal is printed only when needed (1.155u), as in the kit
    set text [format %.3f $value]
    if {[string index $text end] eq "0"} {
        set text [string range $text 0 end-1]
    }
    return ${text}u
}

proc netlist {cell} {
    global ports inputs devices table
    set supplies {VDD VSS}
    set outputs [lmap net $ports($cell) {
        if {$net in $inputs($cell) || $net in $supplies} continue
        set net
    }]
    set pins [concat [lmap net $inputs($cell) {string cat $net :I}] \
        [lmap net $outputs {string cat $net :O}] \
        [lmap net $supplies {string cat $net :B}]]

    set lines [list "* written by gen/cdl.tcl from $table" ""]
    lappend lines ".SUBCKT $cell [join $ports($cell)]" "*.PININFO [join $pins]"
    foreach {name type drain gate source bulk width length} $devices($cell) {
        lappend lines [format "%s %s %s %s %s %s m=1 w=%s l=%s ng=1" \
            $name $drain $gate $source $bulk $type [size $width] [size $length]]
    }
    lappend lines .ENDS
    return [join $lines \n]\n
}

set selected $argv
if {![llength $selected]} {
    set selected $cells
}
foreach cell $selected {
    if {![info exists devices($cell)]} {
        puts stderr "$cell: not in $table"
        exit 1
    }
    if {[llength $devices($cell)] % 8} {
        puts stderr "$cell: device list is not a multiple of 8 fields"
        exit 1
    }
}

file mkdir build/cdl
foreach cell $selected {
    set path build/cdl/$cell.cdl
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [netlist $cell]
    close $channel
    puts $path
}
