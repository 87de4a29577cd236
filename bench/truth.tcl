source [file join [file dirname [file dirname [file normalize [info script]]]] check switch.tcl]

namespace eval truth {
    variable period 2000
    variable ramp 100
    variable print 20
    variable load 5
    variable models {psp103 psp103_nqs r3_cmc mosvar}
    variable devices {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
}

# logic level of one sample; the 1 nV slack only absorbs rounding at the band edges
proc truth::level {value vdd} {
    if {![string is double -strict $value]} {
        error "sample $value is not a number"
    }
    if {$value <= 0.1 * $vdd + 1e-9} {
        return 0
    }
    if {$value >= 0.9 * $vdd - 1e-9} {
        return 1
    }
    return X
}

# netlist text with continuation lines joined and comments dropped
proc truth::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# ports and device lines of one subcircuit
proc truth::subckt {text cell} {
    set ports {}
    set body {}
    set inside 0
    set found 0
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                if {$found} {
                    error "$cell: two .subckt lines"
                }
                set ports [lmap word [lrange $words 2 end] {
                    if {[string match *=* $word]} break
                    set word
                }]
                set inside 1
                set found 1
            }
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {$keyword eq ".subckt"} {
            error "$cell: nested .subckt [lindex $words 1]"
        } else {
            lappend body $words
        }
    }
    if {!$found} {
        error "$cell: no .subckt in the netlist"
    }
    if {$inside} {
        error "$cell: no .ends in the netlist"
    }
    if {![llength $ports]} {
        error "$cell: .subckt line has no ports"
    }
    return [list $ports $body]
}

# transistors of one subcircuit, with m= counted as parallel devices
proc truth::transistors {text cell} {
    variable devices
    lassign [subckt $text $cell] ports body
    set count 0
    foreach words $body {
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind ni {x m}} continue
        set nodes [lmap word [lrange $words 1 end] {
            if {[string match *=* $word]} break
            set word
        }]
        set model [lindex $nodes end]
        if {$model ni $devices} {
            error "$cell: [lindex $words 0] is an instance of $model, not a transistor"
        }
        set multiplier 1
        foreach word $words {
            if {[regexp -nocase {^m=(\d+)$} $word -> multiplier]} break
            if {[string match -nocase m=* $word]} {
                error "$cell: [lindex $words 0] has multiplier [string range $word 2 end]"
            }
        }
        incr count $multiplier
    }
    if {!$count} {
        error "$cell: no transistors in the netlist"
    }
    return $count
}

# rows of one cell in the topology table
proc truth::planned {table cell} {
    if {![dict exists $table devices $cell]} {
        error "$cell: not in the topology table"
    }
    llength [switchlevel::rows $cell [dict get $table devices $cell]]
}

proc truth::mismatch {netlist planned} {
    expr {abs($netlist - $planned)}
}

# reference table: header of inputs then outputs, one row per input code
proc truth::reference {text inputs outputs} {
    set lines [lmap line [split [string trim $text] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set line
    }]
    if {![llength $lines]} {
        error "reference table is empty"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set count [llength $inputs]
    if {[lrange $header 0 [expr {$count - 1}]] ne $inputs
        || [lsort [lrange $header $count end]] ne [lsort $outputs]} {
        error "reference header '[join $header]' does not name inputs $inputs and outputs [lsort $outputs]"
    }

    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $header]} {
            error "reference row '$line' has [llength $values] fields, expected [llength $header]"
        }
        foreach value $values {
            if {$value ni {0 1}} {
                error "reference row '$line' holds $value"
            }
        }
        set code [expr "0b[join [lrange $values 0 [expr {$count - 1}]] {}]"]
        if {$code != [llength $rows]} {
            error "reference row '$line' is out of binary order"
        }
        set row {}
        foreach name [lrange $header $count end] value [lrange $values $count end] {
            dict set row $name $value
        }
        lappend rows $row
    }
    if {[llength $rows] != (1 << $count)} {
        error "reference table has [llength $rows] rows, expected [expr {1 << $count}]"
    }
    return $rows
}

# every ordered pair of rows as two consecutive steps, closed by the first row
proc truth::order {count} {
    set order {}
    for {set row 0} {$row < $count} {incr row} {
        lappend order $row
        for {set next [expr {$row + 1}]} {$next < $count} {incr next} {
            lappend order $row $next
        }
    }
    lappend order 0
}

proc truth::label {row inputs} {
    set code [format %0*b [llength $inputs] $row]
    set bits [lmap name $inputs bit [split $code {}] {string cat $name = $bit}]
    return "row $row ([join $bits])"
}

# sample lines that the deck echoes: sample NET STEP VOLTS
proc truth::samples {file nets steps} {
    if {![file exists $file]} {
        error "no ngspice output $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "ngspice output $file is empty"
    }

    set samples {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^error\M|simulation\(s\) aborted|^fatal} $line]} {
            error "ngspice: $line"
        }
        if {![string match sample* $line]} continue
        if {![regexp {^sample (\S+) (\d+) (\S+)$} $line -> net step value]
            || ![string is double -strict $value] || $net ni $nets} {
            error "garbled sample line '$line'"
        }
        scan $step %lld step
        if {$step >= $steps} {
            error "sample of $net in step $step, past the last step [expr {$steps - 1}]"
        }
        if {[dict exists $samples $net $step]} {
            error "second sample of $net in step $step"
        }
        dict set samples $net $step $value
    }

    # one list of values a net, in step order
    set result {}
    foreach net $nets {
        set values {}
        for {set step 0} {$step < $steps} {incr step} {
            if {![dict exists $samples $net $step]} {
                error "no sample of $net in step $step"
            }
            lappend values [dict get $samples $net $step]
        }
        dict set result $net $values
    }
    return $result
}

proc truth::supply {values vdd} {
    set step 0
    foreach value $values {
        if {abs($value - $vdd) > 1e-3} {
            error "supply at $value V in step $step, not the corner's $vdd V"
        }
        incr step
    }
}

# an output that no device drives keeps the level of the row before, so a row reads X
# unless every step that lands on it reads the same 0 or 1
proc truth::rows {samples order inputs vdd} {
    set visits {}
    set previous -1
    set step 0
    foreach row $order {
        dict lappend visits $row [list $step $previous]
        set previous $row
        incr step
    }

    set levels {}
    set lines {}
    for {set row 0} {$row < (1 << [llength $inputs])} {incr row} {
        if {![dict exists $visits $row]} {
            error "[label $row $inputs] is visited by no step"
        }
        set measured {}
        dict for {net values} $samples {
            set readings {}
            foreach visit [lsort -integer -index 1 [dict get $visits $row]] {
                lassign $visit step previous
                set value [lindex $values $step]
                set source [expr {$previous < 0 ? "the start" : "row $previous"}]
                dict lappend readings [level $value $vdd] "$source ($value V)"
            }
            set found [lsort [dict keys $readings]]
            if {$found in {0 1}} {
                dict set measured $net $found
                continue
            }
            dict set measured $net X
            set groups [lmap level $found {
                string cat $level " after " [join [dict get $readings $level] ", "]
            }]
            lappend lines "[label $row $inputs]: $net reads [join $groups { and }]"
        }
        lappend levels $measured
    }
    list $levels $lines
}

# rows where any of the named nets differs; X differs from every value
proc truth::differ {levels reference nets} {
    set count 0
    foreach measured $levels expected $reference {
        foreach net $nets {
            if {[dict get $measured $net] ne [dict get $expected $net]} {
                incr count
                break
            }
        }
    }
    return $count
}

# .spiceinit: one thread, and the kit's models by full path unless the header loads them
proc truth::spiceinit {header root} {
    variable models
    set lines [list "* one thread, and the ihp-sg13g2 OSDI models by full path" "set num_threads=1"]
    foreach model $models {
        set path [file join $root ihp-sg13g2 libs.tech ngspice osdi $model.osdi]
        if {[regexp "osdi\\s+\\S*\\m$model\\.osdi" $header]} continue
        if {![file readable $path]} {
            error "no OSDI model $path"
        }
        lappend lines "osdi $path"
    }
    join $lines \n
}

proc truth::deck {cell ports inputs outputs header netlist} {
    variable period
    variable ramp
    variable print
    variable load
    set order [order [expr {1 << [llength $inputs]}]]

    set lines [list "* truth bench of $cell, written by bench/truth.tcl"]
    lappend lines ".include $header" ".include $netlist" ""
    lappend lines "vsupply VDD 0 {vdd}" "vground VSS 0 0"

    # first input most significant
    set position [llength $inputs]
    foreach net $inputs {
        incr position -1
        set previous [expr {([lindex $order 0] >> $position) & 1}]
        set points [list 0 [expr {$previous ? "{vdd}" : 0}]]
        for {set step 1} {$step < [llength $order]} {incr step} {
            set bit [expr {([lindex $order $step] >> $position) & 1}]
            if {$bit != $previous} {
                set start [expr {$step * $period}]
                lappend points ${start}p [expr {$previous ? "{vdd}" : 0}]
                lappend points [expr {$start + $ramp}]p [expr {$bit ? "{vdd}" : 0}]
                set previous $bit
            }
        }
        lappend lines "v$net $net 0 pwl([join $points])"
    }

    lappend lines "xdut [join $ports] $cell"
    foreach net $outputs {
        lappend lines "cload$net $net 0 ${load}f"
    }

    # the supply is sampled too, to hold the header's vdd to the corner's
    lappend lines "" .control "tran ${print}p [expr {[llength $order] * $period}]p"
    for {set step 0} {$step < [llength $order]} {incr step} {
        set time [expr {($step + 1) * $period - $ramp}]p
        foreach net [concat $outputs VDD] {
            lappend lines "meas tran v_${net}_$step find v($net) at=$time"
            lappend lines "echo \"sample $net $step \$&v_${net}_$step\""
        }
    }
    lappend lines quit .endc .end
    join $lines \n
}

proc truth::table {script cell} {
    if {[catch {exec -ignorestderr python3 $script table $cell} text]} {
        error "reference command python3 $script table $cell failed ($text)"
    }
    return $text
}

proc truth::run {cell script} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD $vdd is not a positive voltage"
    }

    # topology and netlist
    set topology [switchlevel::load cells/topology.tcl]
    set planned [planned $topology $cell]
    set inputs [dict get $topology inputs $cell]
    set outputs [switchlevel::outputs $topology $cell]
    set channel [open $env(SIGNOFF_NETLIST)]
    set netlist [::read $channel]
    close $channel
    set ports [lindex [subckt $netlist $cell] 0]
    if {[lsort $ports] ne [lsort [dict get $topology ports $cell]]} {
        error "$cell: netlist ports [join $ports] differ from the table's [join [dict get $topology ports $cell]]"
    }
    set transistors [transistors $netlist $cell]

    # references
    set reference [reference [table $script $cell] $inputs $outputs]
    set exact {}
    set adder [expr {"S" in $outputs && "CO" in $outputs}]
    if {$adder} {
        set exact [reference [table $script full_adder] $inputs {S CO}]
    }

    # simulation
    set channel [open $env(SIGNOFF_HEADER)]
    set header [::read $channel]
    close $channel
    set directory $env(SIGNOFF_DIR)
    foreach {name text} [list .spiceinit [spiceinit $header $env(PDK_ROOT)] \
            truth.sp [deck $cell $ports $inputs $outputs $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]] {
        set channel [open [file join $directory $name] w]
        puts $channel $text
        close $channel
    }
    set log [file join $directory truth.log]
    file delete $log
    set here [pwd]
    cd $directory
    set failed [catch {exec ngspice -b truth.sp >& truth.log} message]
    cd $here
    if {$failed} {
        error "ngspice failed ($message), see $log"
    }

    set order [order [llength $reference]]
    set samples [samples $log [concat $outputs VDD] [llength $order]]
    supply [dict get $samples VDD] $vdd
    lassign [rows [dict remove $samples VDD] $order $inputs $vdd] levels lines
    foreach line $lines {
        puts stderr "$cell $line"
    }

    set figures [list mismatch_rows [differ $levels $reference $outputs]]
    if {$adder} {
        lappend figures s_errors [differ $levels $exact S] co_errors [differ $levels $exact CO]
    }
    lappend figures transistors $transistors transistor_mismatch [mismatch $transistors $planned]
    return $figures
}

proc truth::main {arguments} {
    set script model/reference.py
    if {[lindex $arguments 0] eq "--reference"} {
        set script [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 1 || $script eq ""} {
        puts stderr "usage: tclsh bench/truth.tcl \[--reference SCRIPT\] CELL"
        return 2
    }

    # figures are printed only after every step has passed
    if {[catch {run [lindex $arguments 0] $script} figures]} {
        puts stderr "truth: $figures"
        return 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [truth::main $argv]
}
