namespace eval timing {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable script [file join $here opensta.tcl]
    variable sta {sta -no_init -no_splash -exit}

    # limits against OpenSTA, as fractions of its figure
    variable edge_limit 0.15
    variable difference_limit 0.30

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# kit and project Liberty at the typical corner
proc timing::liberties {} {
    variable root
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [list \
        [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib] \
        [file join $root views lib hapra_tt.lib]]
}

# {rise X fall Y} in ps from the ci_rise and ci_fall lines of opensta.tcl's output
proc timing::read {file} {
    variable number
    if {[catch {open $file} channel]} {
        error "cannot read $file"
    }
    set lines [split [::read $channel] \n]
    close $channel

    set figures [dict create]
    set index 0
    foreach line $lines {
        incr index
        if {![regexp {^ci_(rise|fall)\M} $line -> edge]} {
            continue
        }
        if {![regexp {^ci_(rise|fall) = (\S+)$} $line -> edge value] || ![regexp $number $value]} {
            error "$file line $index: garbled line: $line"
        }
        if {[dict exists $figures $edge]} {
            error "$file line $index: ci_$edge given twice"
        }
        dict set figures $edge $value
    }
    foreach edge {rise fall} {
        if {![dict exists $figures $edge]} {
            error "$file: no ci_$edge line"
        }
    }
    return [dict create rise [dict get $figures rise] fall [dict get $figures fall]]
}

proc timing::delay {value} {
    variable number
    if {![regexp $number $value] || $value <= 0} {
        error "delay $value is not a positive number"
    }
    return [expr {double($value)}]
}

# failure messages of the study's delays against OpenSTA's, all in ps, empty when both edges
# and their difference pass
proc timing::compare {study_rise study_fall sta_rise sta_fall} {
    variable edge_limit
    variable difference_limit
    set study [dict create rise [delay $study_rise] fall [delay $study_fall]]
    set sta [dict create rise [delay $sta_rise] fall [delay $sta_fall]]

    set failures {}
    foreach edge {rise fall} {
        set ours [dict get $study $edge]
        set theirs [dict get $sta $edge]
        if {abs($ours - $theirs) > $edge_limit * $theirs} {
            lappend failures [format "ci %s: study %.2f ps is %.1f%% off OpenSTA's %.2f ps, beyond %.0f%%" \
                $edge $ours [expr {100 * ($ours - $theirs) / $theirs}] $theirs [expr {100 * $edge_limit}]]
        }
    }

    set ours [expr {[dict get $study fall] - [dict get $study rise]}]
    set theirs [expr {[dict get $sta fall] - [dict get $sta rise]}]
    set sign {{value} { expr {($value > 0) - ($value < 0)} }}
    if {[apply $sign $ours] != [apply $sign $theirs]} {
        lappend failures [format "fall less rise: study %.2f ps has the other sign from OpenSTA's %.2f ps" \
            $ours $theirs]
    } elseif {abs($ours - $theirs) > $difference_limit * abs($theirs)} {
        lappend failures [format "fall less rise: study %.2f ps is %.1f%% off OpenSTA's %.2f ps, beyond %.0f%%" \
            $ours [expr {100 * ($ours - $theirs) / abs($theirs)}] $theirs [expr {100 * $difference_limit}]]
    }
    return $failures
}

# runs opensta.tcl on a routed netlist and its SPEF, writes sta.log into folder and returns
# timing::read of it; liberties defaults to timing::liberties
proc timing::run {folder netlist spef {liberties {}}} {
    variable script
    variable sta
    if {![llength $liberties]} {
        set liberties [liberties]
    }
    file mkdir $folder
    set log [file join $folder sta.log]
    set settings [list \
        TIMING_LIBERTY=[join [lmap file $liberties { file normalize $file }]] \
        TIMING_NETLIST=[file normalize $netlist] \
        TIMING_SPEF=[file normalize $spef]]
    if {[catch {exec env {*}$settings {*}$sta $script > $log 2>@1}]} {
        set reason ""
        if {![catch {open $log} channel]} {
            set reason [lindex [split [string trim [::read $channel]] \n] end]
            close $channel
        }
        error "sta failed on $netlist, see $log: $reason"
    }
    return [read $log]
}
