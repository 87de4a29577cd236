namespace eval icarus {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable reference [file join $root model reference.py]
    variable width 16
    variable count 10000

    # review finding R3: the exact figure holds over the low-order cases, the sample only to a spread
    variable study_block rca16_ama2_k4
    variable study_bits 4
    variable standard_errors 4
}

proc icarus::python {arguments} {
    variable reference
    if {[catch {exec python3 $reference {*}$arguments} text]} {
        error "reference command python3 $reference [join $arguments] failed ($text)"
    }
    return $text
}

# decimal integers only, because expr reads a leading 0 as octal
proc icarus::integer {text} {
    regexp {^-?[0-9]+$} $text
}

# operand pairs, one 'a b ci' a line
proc icarus::pairs {text} {
    variable width
    set pairs {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^\s*([0-9]+)\s+([0-9]+)\s+([01])\s*$} $line -> a b ci]} {
            error "garbled pair line '[string trim $line]'"
        }
        set a [scan $a %lld]
        set b [scan $b %lld]
        if {$a >= (1 << $width) || $b >= (1 << $width)} {
            error "pair line '[string trim $line]' holds an operand outside $width bits"
        }
        lappend pairs [list $a $b $ci]
    }
    if {![llength $pairs]} {
        error "no operand pairs"
    }
    return $pairs
}

# reference histogram, one 'error count' a line, bins in any order
proc icarus::histogram {text} {
    set histogram {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![integer [lindex $fields 0]] || ![integer [lindex $fields 1]]} {
            error "garbled histogram line '[string trim $line]'"
        }
        set error [scan [lindex $fields 0] %lld]
        set count [scan [lindex $fields 1] %lld]
        if {$count < 1} {
            error "histogram line '[string trim $line]' holds a count below 1"
        }
        if {[dict exists $histogram $error]} {
            error "histogram holds error $error twice"
        }
        dict set histogram $error $count
    }
    if {![dict size $histogram]} {
        error "histogram is empty"
    }
    return $histogram
}

proc icarus::bins {errors} {
    set histogram {}
    foreach error $errors {
        dict incr histogram $error
    }
    return $histogram
}

proc icarus::total {histogram} {
    set total 0
    foreach count [dict values $histogram] {
        incr total $count
    }
    return $total
}

# bins whose counts differ, as {error simulated reference}, by error
proc icarus::compare {simulated reference} {
    set errors [lsort -integer -unique [concat [dict keys $simulated] [dict keys $reference]]]
    set differ {}
    foreach error $errors {
        set here [expr {[dict exists $simulated $error] ? [dict get $simulated $error] : 0}]
        set there [expr {[dict exists $reference $error] ? [dict get $reference $error] : 0}]
        if {$here != $there} {
            lappend differ [list $error $here $there]
        }
    }
    return $differ
}

# result line of one block and whether it passed
proc icarus::verdict {name simulated reference} {
    set bins [llength [lsort -integer -unique [concat [dict keys $simulated] [dict keys $reference]]]]
    set line "$name: [total $simulated] pairs, $bins [expr {$bins == 1 ? "bin" : "bins"}]"
    set differ [compare $simulated $reference]
    if {![llength $differ]} {
        return [list "$line, equal" 1]
    }
    set shown [lmap bin [lrange $differ 0 2] {
        lassign $bin error here there
        string cat "error $error (" $here " simulated, " $there " in the reference)"
    }]
    append line ", [llength $differ] differ: [join $shown {, }]"
    if {[llength $differ] > 3} {
        append line ", ..."
    }
    return [list $line 0]
}

# testbench output, one 'index a b ci s co' a line in hex and binary, checked against the pairs
proc icarus::outputs {file pairs} {
    variable width
    if {![file exists $file]} {
        error "no simulation output $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "simulation output $file is empty"
    }

    set digits [expr {$width / 4}]
    set errors {}
    set index 0
    foreach line [split [string trim $text] \n] {
        set line [string trim $line]
        if {![regexp "^(\\d+) (\[0-9a-f\]{$digits}) (\[0-9a-f\]{$digits}) (\[01\]) (\[0-9a-fA-FxXzZ\]{$digits}) (\[01xz\])\$" \
                $line -> number a b ci s co]} {
            error "garbled simulation line '$line'"
        }
        if {[regexp {[xXzZ]} $s$co]} {
            error "x or z in s or co of pair $number: '$line'"
        }
        if {$number ne $index} {
            error "simulation line [expr {$index + 1}] holds pair $number, expected pair $index"
        }
        if {$index >= [llength $pairs]} {
            error "more than [llength $pairs] pairs in $file"
        }
        set applied [list [scan $a %x] [scan $b %x] $ci]
        if {$applied ne [lindex $pairs $index]} {
            error "pair $index is '$applied' in the simulation and '[lindex $pairs $index]' in the reference"
        }
        lassign $applied a b ci
        lappend errors [expr {(($co << $width) | [scan $s %x]) - ($a + $b + $ci)}]
        incr index
    }
    if {$index != [llength $pairs]} {
        error "$index pairs in $file, expected [llength $pairs]"
    }
    return $errors
}

# sum of abs(error) and of its square, and the number of pairs
proc icarus::moments {histogram} {
    set total 0
    set squares 0
    set count 0
    dict for {error number} $histogram {
        incr total [expr {abs($error) * $number}]
        incr squares [expr {$error * $error * $number}]
        incr count $number
    }
    return [list $total $squares $count]
}

proc icarus::fraction {text} {
    if {![regexp {^([0-9]+)/([0-9]+)$} $text -> numerator denominator]
            || ![scan $denominator %lld denominator] || !$denominator} {
        error "'$text' is not a fraction"
    }
    list [scan $numerator %lld] $denominator
}

# exact mean absolute error of the low-order cases, and its line
proc icarus::exact_mean {name histogram expected} {
    lassign [moments $histogram] total squares count
    lassign [fraction $expected] numerator denominator
    set line "$name: $count low-order cases, mean absolute error $total/$count, reference $expected"
    if {$total * $denominator != $numerator * $count} {
        error "$line, unequal"
    }
    return "$line, equal"
}

# mean absolute error of a sample within the allowed standard errors of the exact figure
proc icarus::spread {name histogram expected} {
    variable standard_errors
    lassign [moments $histogram] total squares count
    lassign [fraction $expected] numerator denominator
    if {$count < 2} {
        error "$name: $count pairs give no standard deviation"
    }

    # compared in integers: (mean - exact)^2 <= k^2 var / n, with var = (n sum(e^2) - sum(e)^2) / (n (n - 1))
    set distance [expr {$total * $denominator - $numerator * $count}]
    set variance [expr {$count * $squares - $total * $total}]
    set within [expr {$distance * $distance * ($count - 1)
        <= $standard_errors ** 2 * $variance * $denominator * $denominator}]

    set mean [expr {double($total) / $count}]
    set exact [expr {double($numerator) / $denominator}]
    set error [expr {sqrt(double($variance) / ($count * ($count - 1)) / $count)}]
    set line [format "%s: %d pairs, mean absolute error %.4f, %.4f from %s (%.4f), standard error %.4f, limit %.4f" \
        $name $count $mean [expr {abs($mean - $exact)}] $expected $exact $error [expr {$standard_errors * $error}]]
    if {!$within} {
        error "$line, outside"
    }
    return "$line, within"
}

proc icarus::testbench {block count} {
    variable width
    set top [expr {$width - 1}]
    set word [expr {2 * $width}]
    return [join [list "// written by bench/icarus.tcl" \
        "`timescale 1ns/1ps" "" \
        "module testbench;" \
        "    reg clk = 1'b0;" \
        "    reg rst_n = 1'b0;" \
        "    reg \[$top:0\] a = 0;" \
        "    reg \[$top:0\] b = 0;" \
        "    reg ci = 1'b0;" \
        "    wire \[$top:0\] s;" \
        "    wire co;" \
        "    reg \[$word:0\] pairs \[0:[expr {$count - 1}]\];" \
        "    integer index;" \
        "    integer output_file;" "" \
        "    $block block (.clk(clk), .rst_n(rst_n), .a(a), .b(b), .ci(ci), .s(s), .co(co));" "" \
        "    always #5 clk = ~clk;" "" \
        "    initial begin" \
        "        \$readmemh(\"pairs.hex\", pairs);" \
        "        output_file = \$fopen(\"output.txt\", \"w\");" "" \
        "        // operands and reset change on the falling edge, away from the flip-flops' sampling edge" \
        "        repeat (2) @(negedge clk);" \
        "        rst_n = 1'b1;" \
        "        for (index = 0; index < $count + 2; index = index + 1) begin" \
        "            if (index >= 2)" \
        "                \$fdisplay(output_file, \"%0d %h %h %b %h %b\", index - 2," \
        "                    pairs\[index - 2\]\[$word:[expr {$width + 1}]\], pairs\[index - 2\]\[$width:1\], pairs\[index - 2\]\[0\], s, co);" \
        "            if (index < $count)" \
        "                {a, b, ci} = pairs\[index\];" \
        "            @(negedge clk);" \
        "        end" \
        "        \$fclose(output_file);" \
        "        \$finish;" \
        "    end" \
        "endmodule" ""] \n]
}

proc icarus::memory {pairs} {
    variable width
    set lines [lmap pair $pairs {
        lassign $pair a b ci
        format %09x [expr {($a << ($width + 1)) | ($b << 1) | $ci}]
    }]
    return "[join $lines \n]\n"
}

# Icarus 12 leaves the delayed nets of the kit's $setuphold undriven, so every flip-flop reads x
proc icarus::version {tool line} {
    if {![regexp {^Icarus Verilog (?:runtime )?version ([0-9]+)\.[0-9]+} $line -> major]} {
        error "$tool gave no version line, but '$line'"
    }
    if {$major < 13} {
        error "$tool is Icarus Verilog $major, which cannot simulate the kit's flip-flops; 13 or later is needed"
    }
    return $major
}

proc icarus::tools {} {
    foreach tool {iverilog vvp} {
        if {[catch {exec $tool -V 2>@1} text]} {
            error "$tool -V failed ($text)"
        }
        version $tool [lindex [split [string trim $text] \n] 0]
    }
}

proc icarus::sources {netlist} {
    variable root
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set files [list $netlist [file join $root views verilog hapra.v] \
        [file join $kit sg13g2_stdcell.v] [file join $kit sg13g2_udp.v]]
    foreach file $files {
        if {![file exists $file]} {
            error "no Verilog file $file"
        }
    }
    return $files
}

# the one module of a netlist, which a routed block of the flow names after its design
proc icarus::module {netlist} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set names [regexp -all -inline -line {^\s*module\s+([A-Za-z_][A-Za-z0-9_$]*)} $text]
    if {[llength $names] != 2} {
        error "$netlist holds [expr {[llength $names] / 2}] modules, one expected"
    }
    return [lindex $names 1]
}

# one simulation of the pairs in its own folder; signed errors in pair order
proc icarus::simulate {folder block netlist pairs} {
    set sources [sources [file normalize $netlist]]
    set block [module [lindex $sources 0]]
    file mkdir $folder
    set names {testbench.v pairs.hex simulation.vvp compile.log simulation.log output.txt}
    foreach name $names {
        file delete [file join $folder $name]
    }
    foreach {name text} [list testbench.v [testbench $block [llength $pairs]] pairs.hex [memory $pairs]] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }

    set here [pwd]
    cd $folder
    try {
        # the kit's Verilog draws "sorry" notes on its edge-sensitive specify paths, so stderr goes to a log
        if {[catch {exec iverilog -g2005 -s testbench -o simulation.vvp testbench.v {*}$sources >& compile.log} message]} {
            if {[file exists compile.log]} {
                set channel [open compile.log]
                set log [read $channel]
                close $channel
                if {[regexp -line {^.*error:.*$} $log first]} {
                    set message $first
                }
            }
            error "iverilog failed ($message), see [file join $folder compile.log]"
        }
        if {[catch {exec vvp -n simulation.vvp >& simulation.log} message]} {
            error "vvp failed ($message), see [file join $folder simulation.log]"
        }
    } finally {
        cd $here
    }
    return [outputs [file join $folder output.txt] $pairs]
}

# result lines of one block; the first error stops it
proc icarus::run {block netlist folder seed} {
    variable count
    variable study_block
    variable study_bits
    variable root
    set name $block
    if {$netlist ne ""} {
        append name " ($netlist)"
    } else {
        set netlist [file join $root build block $block $block.v]
    }

    set pairs [pairs [python [list pairs $count $seed]]]
    if {[llength $pairs] != $count} {
        error "the reference gave [llength $pairs] pairs, expected $count"
    }
    set reference [histogram [python [list histogram $block $count $seed]]]
    if {[total $reference] != $count} {
        error "the reference histogram holds [total $reference] pairs, expected $count"
    }
    set simulated [bins [simulate $folder $block $netlist $pairs]]
    lassign [verdict $name $simulated $reference] line passed
    set lines [list $line]
    if {!$passed} {
        return [list $lines 0]
    }

    if {$block eq $study_block} {
        set expected [lindex [python [list mae $block]] 0]
        set cases [pairs [python [list cases $study_bits]]]
        set low [bins [simulate [file join $folder cases] $block $netlist $cases]]
        lappend lines [exact_mean $name $low $expected] [spread $name $simulated $expected]
    }
    return [list $lines 1]
}

proc icarus::main {arguments} {
    variable root
    set seed 1
    set netlist ""
    set directory [file join $root build icarus]
    set blocks {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -glob -- $word {
            --seed {set arguments [lassign $arguments seed]}
            --netlist {set arguments [lassign $arguments netlist]}
            --dir {set arguments [lassign $arguments directory]}
            -* {set blocks {}; break}
            default {lappend blocks $word}
        }
    }
    if {![llength $blocks] || ![integer $seed] || $directory eq ""
            || ($netlist ne "" && [llength $blocks] != 1)} {
        puts stderr "usage: tclsh bench/icarus.tcl \[--seed N\] \[--dir DIR\] \[--netlist NETLIST BLOCK | BLOCK ...\]"
        return 2
    }
    set seed [scan $seed %lld]

    set start [clock milliseconds]
    if {[catch tools message]} {
        puts stderr "icarus: $message"
        return 1
    }
    set failed 0
    foreach block $blocks {
        if {[catch {run $block $netlist [file join $directory $block] $seed} outcome]} {
            puts "$block[expr {$netlist eq "" ? "" : " ($netlist)"}]: failed, $outcome"
            set failed 1
            continue
        }
        lassign $outcome lines passed
        foreach line $lines {
            puts $line
        }
        if {!$passed} {
            set failed 1
        }
    }
    set count [llength $blocks]
    puts [format "icarus: %d %s, seed %d, %.1f s" $count [expr {$count == 1 ? "block" : "blocks"}] $seed \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [icarus::main $argv]
}
