#!/usr/bin/env tclsh
# usage: tclsh check/abc.tcl [--dir DIR] LIBERTY [LIBERTY ...]
# maps a small design with Yosys and ABC on the kit's typical Liberty and each given one, as the
# flow's synthesis does, and fails on any error of either

namespace eval abc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable design [file join $root tests cases abc_design.v]
    variable top abc_design
    variable period 5000
}

proc abc::contents {file} {
    if {![file isfile $file] || [catch {open $file} channel]} {
        error "cannot read $file"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc abc::kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set file [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    if {![file isfile $file]} {
        error "no kit Liberty $file"
    }
    return $file
}

# the flow's ABC script, and the driver and load that the platform gives it
proc abc::flow {} {
    global env
    if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
        error "FLOW_HOME is not set"
    }
    set script [file join $env(FLOW_HOME) scripts abc_speed.script]
    if {![file isfile $script]} {
        error "no ABC script $script"
    }
    set config [contents [file join $env(FLOW_HOME) platforms ihp-sg13g2 config.mk]]
    foreach name {ABC_DRIVER_CELL ABC_LOAD_IN_FF} {
        if {![regexp -line "^export $name\\s*\\??=\\s*(\\S+)\\s*\$" $config -> value]} {
            error "the platform's config.mk sets no $name"
        }
        dict set settings $name $value
    }
    dict set settings script $script
    return $settings
}

# cell names of a Liberty file
proc abc::cells {file} {
    set names [regexp -all -inline {\n\s*cell\s*\(\s*"?([A-Za-z_][A-Za-z0-9_]*)"?\s*\)} [contents $file]]
    set cells [lmap {match name} $names {set name}]
    if {![llength $cells]} {
        error "$file holds no cell"
    }
    return $cells
}

proc abc::script {kit liberty settings folder} {
    variable design
    variable top
    variable period
    set constraints [file join $folder abc.constr]
    set channel [open $constraints w]
    puts $channel "set_driving_cell [dict get $settings ABC_DRIVER_CELL]"
    puts $channel "set_load [dict get $settings ABC_LOAD_IN_FF]"
    close $channel

    # a merged SCL of an earlier run would hide a Liberty that no longer converts
    return [join [list \
        "libcache -scl -dir [file join $folder scl]" \
        "read_liberty -lib $kit" \
        "read_liberty -lib $liberty" \
        "read_verilog $design" \
        "synth -flatten -top $top" \
        "dfflibmap -liberty $kit" \
        "abc -script [dict get $settings script] -liberty $kit -liberty $liberty -constr $constraints -D $period" \
        "opt_clean -purge" \
        "check -assert -mapped" \
        "write_verilog -noattr [file join $folder mapped.v]" ""] \n]
}

# cell counts that ABC reports after mapping with the Liberty files, or an error from the log
proc abc::verdict {log status} {
    foreach pattern {
        {Assertion .* failed}
        {^ERROR:}
        {merged SCL conversion failed}
        {Template cannot be found}
        {Incomplete table specification}
    } {
        if {[regexp -line -nocase "^.*(?:$pattern).*\$" $log line]} {
            error "ABC or Yosys: [string trim $line]"
        }
    }
    if {$status ne "0"} {
        error "Yosys exited with $status"
    }

    # only the last ABC pass is the one with the Liberty files
    set start [string last {Executing ABC pass} $log]
    if {$start < 0} {
        error "the log holds no ABC pass"
    }
    set pass [string range $log $start end]
    if {![regexp -line {^ABC: \+ read_(scl|lib)\M.*$} $pass]} {
        error "ABC read no library"
    }
    set counts {}
    foreach {line cell count} [regexp -all -line -inline {^ABC RESULTS:\s+(\S+) cells:\s+(\S+)\s*$} $pass] {
        if {![string is integer -strict $count]} {
            error "garbled ABC result line '$line'"
        }
        dict incr counts $cell $count
    }
    if {![dict size $counts]} {
        error "ABC reported no mapped cell"
    }
    return $counts
}

proc abc::run {liberty folder} {
    set kit [kit]
    set settings [flow]
    set names [cells $liberty]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder abc.ys]
    set channel [open $path w]
    puts -nonewline $channel [script $kit [file normalize $liberty] $settings $folder]
    close $channel

    set log [file join $folder yosys.log]
    set status 0
    if {[catch {exec yosys -q -l $log -s $path >& [file join $folder yosys.out]} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "cannot run Yosys ($message)"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    if {![file exists $log]} {
        error "Yosys wrote no log"
    }
    set counts [verdict [contents $log] $status]

    # the mapped netlist must hold cells of the file, so that ABC is known to have taken it
    set used [dict filter $counts script {cell count} {expr {$cell in $names}}]
    if {![dict size $used]} {
        error "ABC mapped no cell of $liberty"
    }
    return $used
}

proc abc::main {arguments} {
    variable root
    set folder [file join $root build abc]
    if {[lindex $arguments 0] eq "--dir"} {
        set folder [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {![llength $arguments] || $folder eq ""} {
        puts stderr "usage: tclsh check/abc.tcl \[--dir DIR\] LIBERTY \[LIBERTY ...\]"
        return 2
    }
    set failed 0
    foreach liberty $arguments {
        set name [file rootname [file tail $liberty]]
        if {[catch {run $liberty [file join $folder $name]} outcome]} {
            puts stderr "abc: $liberty: $outcome"
            set failed 1
            continue
        }
        set list [join [lmap {cell count} $outcome {string cat "$count $cell"}] {, }]
        puts "abc: $liberty mapped with the kit's typical Liberty ($list)"
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [abc::main $argv]
}
