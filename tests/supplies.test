package require tcltest
namespace import ::tcltest::*

source check/supplies.tcl

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hapra-supplies-[pid]]
file delete -force $scratch
file mkdir $scratch
set flow [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]

set channel [open tests/cases/supplies_joined.def.txt]
set joined [read $channel]
close $channel

# exit code, standard output and standard error, each output as a list of lines
proc run {args} {
    set errors [file join $::scratch stderr]
    set pipe [open |[list [info nameofexecutable] check/supplies.tcl --dir [file join $::scratch runs] {*}$args 2> $errors]]
    set output [read -nonewline $pipe]
    set code 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set channel [open $errors]
    set error [read -nonewline $channel]
    close $channel
    list $code [split $output \n] [split $error \n]
}

# an OpenROAD database of the fixture's DEF after the string map
proc database {name map} {
    set lefs [list [file join $::flow platforms ihp-sg13g2 lef sg13g2_tech.lef] \
        [file join $::flow platforms ihp-sg13g2 lef sg13g2_stdcell.lef] [file normalize views/lef/hapra_mafa_1.lef]]
    set def [file join $::scratch $name.def]
    set odb [file join $::scratch $name.odb]
    set channel [open $def w]
    puts -nonewline $channel [string map $map $::joined]
    close $channel
    set script [file join $::scratch $name.tcl]
    set channel [open $script w]
    foreach lef $lefs {
        puts $channel [list read_lef $lef]
    }
    puts $channel [list read_def $def]
    puts $channel [list write_db $odb]
    close $channel
    exec openroad -no_init -no_splash -exit $script > [file join $::scratch $name.log] 2>@1
    return $odb
}

set good "supplies instance u0 hapra_mafa_1\nsupplies pin u0 VDD POWER VDD POWER\nsupplies pin u0 VSS GROUND VSS GROUND\n"
set second "supplies instance u1 hapra_mafa_1\nsupplies pin u1 VDD POWER VDD POWER\nsupplies pin u1 VSS GROUND VSS GROUND\n"

# routed blocks
test supplies-1.1 {both instances on VDD and VSS pass} -body {
    run [database joined {}]
} -result {0 {{supplies: every one of 2 hapra instances has VDD and VSS on the supply nets}} {}}

test supplies-1.2 {a VSS pin left off the ground net fails} -body {
    run [database open {{( u1 VSS ) } {}}]
} -result {1 {} {{supplies: u1 (hapra_mafa_1) VSS is on no net}}}

test supplies-1.3 {VDD and VSS swapped on one instance fail on both pins} -body {
    run [database swapped {{( u1 VDD )} {( u1 VSS )} {( u1 VSS )} {( u1 VDD )}}]
} -result {1 {} {{supplies: u1 (hapra_mafa_1) VDD is on VSS, a net of type GROUND} {supplies: u1 (hapra_mafa_1) VSS is on VDD, a net of type POWER}}}

test supplies-1.4 {a block of kit cells only fails} -body {
    run [database kit {hapra_mafa_1 sg13g2_inv_1}]
} -result {1 {} {{supplies: the block holds no hapra instance}}}

# input
test supplies-2.1 {a missing database fails} -body {
    run [file join $scratch none.odb]
} -result [list 1 {} [list "supplies: no database [file join $scratch none.odb]"]]

test supplies-2.2 {a file that is not a database stops openroad, and fails} -body {
    run tests/cases/supplies_joined.def.txt
} -match glob -result {1 {} {{supplies: openroad failed (*), see */openroad.log}}}

test supplies-2.3 {no database is a usage error} -body {
    run
} -result {2 {} {{usage: tclsh check/supplies.tcl [--dir DIR] ODB}}}

# openroad's records
test supplies-3.1 {good records give no problem and the count, and other lines are skipped} -body {
    supplies::judge "OpenROAD v2.0\n$good${second}supplies done\n"
} -result {{} 2}

test supplies-3.2 {a record with a field missing or of an unknown kind fails} -body {
    list [catch {supplies::judge "${good}supplies pin u1 VDD POWER VDD\nsupplies done\n"} message] $message \
        [catch {supplies::judge "${good}supplies net VDD POWER\nsupplies done\n"} message] $message
} -result {1 {unparsed line from openroad: supplies pin u1 VDD POWER VDD} 1 {unparsed line from openroad: supplies net VDD POWER}}

test supplies-3.3 {output without the closing record fails} -body {
    supplies::judge $good$second
} -returnCodes error -result {openroad stopped before the last instance}

test supplies-3.4 {problems of two instances are each reported, in either order} -body {
    set open [string map {{VSS GROUND VSS GROUND} {VSS GROUND - -}} $good]
    set swapped [string map {{VDD POWER VDD POWER} {VDD POWER VSS GROUND} {VSS GROUND VSS GROUND} {VSS GROUND VDD POWER}} $second]
    lassign [supplies::judge "$open${swapped}supplies done\n"] forward
    lassign [supplies::judge "$swapped${open}supplies done\n"] backward
    list [lsort $forward] [expr {[lsort $forward] eq [lsort $backward]}]
} -result {{{u0 (hapra_mafa_1) VSS is on no net} {u1 (hapra_mafa_1) VDD is on VSS, a net of type GROUND} {u1 (hapra_mafa_1) VSS is on VDD, a net of type POWER}} 1}

test supplies-3.5 {an instance without a ground pin fails} -body {
    supplies::judge "[string map {{supplies pin u0 VSS GROUND VSS GROUND} {}} $good]supplies done\n"
} -result {{{u0 (hapra_mafa_1) has no ground pin}} 1}

file delete -force $scratch
cleanupTests
