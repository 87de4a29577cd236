package require tcltest
namespace import ::tcltest::*

source check/abc.tcl

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hapra-abc-[pid]]
file delete -force $scratch
file mkdir $scratch

# exit code, standard output and standard error, each output as a list of lines
proc run {args} {
    set errors [file join $::scratch stderr]
    set pipe [open |[list [info nameofexecutable] check/abc.tcl --dir [file join $::scratch runs] {*}$args 2> $errors]]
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

proc derive {name from to} {
    set channel [open tests/cases/abc_sized.lib]
    set text [string map [list $from $to] [read $channel]]
    close $channel
    set file [file join $::scratch $name.lib]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

set pass "ABC: + read_scl merged.scl\nABC RESULTS:   hapra_maji_1 cells:   5\nABC RESULTS:   sg13g2_inv_1 cells:   2\n"
set abc "6. Executing ABC pass (technology mapping using ABC).\n"

# the committed Liberty files and the fixtures
test abc-1.1 {the committed Liberty files map, and ABC takes a hapra cell from each} -body {
    run views/lib/hapra_tt.lib views/lib/hapra_ss.lib
} -match regexp -result {^0 \{\{abc: views/lib/hapra_tt.lib mapped with the kit's typical Liberty \([0-9]+ hapra_[a-z0-9_]+.*\)\} \{abc: views/lib/hapra_ss.lib mapped .*\}\} \{\}$}

test abc-1.2 {a table with more points than its template stops ABC on its assertion, and fails} -body {
    run tests/cases/abc_oversize.lib
} -match glob -result {1 {} {{abc: tests/cases/abc_oversize.lib: ABC or Yosys: *sclLiberty.c:*Scl_LibertyScanTable*Assertion `!vIndex1 || Vec_FltSize(vIndex1) == Vec_FltSize(vInd1)' failed.}}}

test abc-1.3 {the same table under a template of its own size maps} -body {
    run tests/cases/abc_sized.lib
} -result {0 {{abc: tests/cases/abc_sized.lib mapped with the kit's typical Liberty (5 abc_case_maji)}} {}}

test abc-1.4 {one bad file fails the run, and the good one is still reported} -body {
    run tests/cases/abc_oversize.lib tests/cases/abc_sized.lib
} -match glob -result {1 {{abc: tests/cases/abc_sized.lib mapped *}} {{abc: tests/cases/abc_oversize.lib: *Assertion*}}}

test abc-1.5 {a Liberty whose cells ABC leaves unused fails} -body {
    run [derive costly "area : 1;" "area : 1000;"]
} -match glob -result {1 {} {{abc: */costly.lib: ABC mapped no cell of */costly.lib}}}

# missing and garbled input
test abc-2.1 {a missing Liberty fails} -body {
    run [file join $scratch none.lib]
} -match glob -result {1 {} {{abc: */none.lib: cannot read */none.lib}}}

test abc-2.2 {a Liberty that Yosys cannot parse fails} -body {
    run tests/cases/liberty_unclosed.lib
} -match glob -result {1 {} {{abc: tests/cases/liberty_unclosed.lib: ABC or Yosys: ERROR: *}}}

test abc-2.3 {a Liberty without a cell fails} -body {
    run [derive empty "cell (abc_case_maji)" "group (abc_case_maji)"]
} -match glob -result {1 {} {{abc: */empty.lib: */empty.lib holds no cell}}}

test abc-2.4 {no Liberty at all is a usage error} -body {
    lindex [run] 0
} -result 2

test abc-2.5 {without PDK_ROOT the check fails} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    run tests/cases/abc_sized.lib
} -cleanup {
    set env(PDK_ROOT) $saved
} -match glob -result {1 {} {{abc: *: PDK_ROOT is not set}}}

test abc-2.6 {a flow without its ABC script fails} -setup {
    set saved $env(FLOW_HOME)
    set env(FLOW_HOME) $scratch
} -body {
    run tests/cases/abc_sized.lib
} -cleanup {
    set env(FLOW_HOME) $saved
} -match glob -result {1 {} {{abc: *: no ABC script */scripts/abc_speed.script}}}

# the log
test abc-3.1 {cell counts of the last ABC pass} -body {
    abc::verdict "$abc[string map {5 9} $pass]$abc$pass" 0
} -result {hapra_maji_1 5 sg13g2_inv_1 2}

test abc-3.2 {an ERROR line fails, even at status 0} -body {
    abc::verdict "$abc${pass}ERROR: ABC failed with status 6\n" 0
} -returnCodes error -result {ABC or Yosys: ERROR: ABC failed with status 6}

test abc-3.3 {a merged SCL conversion that falls back to the Liberty fails} -body {
    abc::verdict "Warning: ABC: merged SCL conversion failed, falling back to liberty format\n$abc$pass" 0
} -returnCodes error -result {ABC or Yosys: Warning: ABC: merged SCL conversion failed, falling back to liberty format}

test abc-3.4 {a template that ABC cannot find fails} -body {
    abc::verdict "${abc}ABC: Template cannot be found in the template library\n$pass" 0
} -returnCodes error -match glob -result {*Template cannot be found*}

test abc-3.5 {a nonzero status fails without a message} -body {
    abc::verdict $abc$pass 1
} -returnCodes error -result {Yosys exited with 1}

test abc-3.6 {a log without an ABC pass fails} -body {
    abc::verdict $pass 0
} -returnCodes error -result {the log holds no ABC pass}

test abc-3.7 {an ABC pass that read no library fails} -body {
    abc::verdict "$abc[string map {read_scl write_blif} $pass]" 0
} -returnCodes error -result {ABC read no library}

test abc-3.8 {a result line with a count that is not a number fails} -body {
    abc::verdict "$abc[string map {{cells:   5} {cells:   five}} $pass]" 0
} -returnCodes error -result {garbled ABC result line 'ABC RESULTS:   hapra_maji_1 cells:   five'}

test abc-3.9 {an ABC pass that mapped nothing fails} -body {
    abc::verdict "${abc}ABC: + read_scl merged.scl\n" 0
} -returnCodes error -result {ABC reported no mapped cell}

file delete -force $scratch
cleanupTests
