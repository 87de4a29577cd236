namespace eval liberty {}

proc liberty::ns {seconds} {
    format %.6g [expr {$seconds * 1e9}]
}

proc liberty::pf {farads} {
    format %.6g [expr {$farads * 1e12}]
}

proc liberty::pj {joules} {
    format %.6g [expr {$joules * 1e12}]
}

proc liberty::pw {watts} {
    format %.6g [expr {$watts * 1e12}]
}

proc liberty::index {values convert} {
    join [lmap value $values {$convert $value}] ", "
}

# one 2-D table: rows by slew, columns by load
proc liberty::table {group template slews loads rows convert indent} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$group ($template) \{" \
        "$pad  index_1 (\"[index $slews ns]\");" \
        "$pad  index_2 (\"[index $loads pf]\");" \
        "$pad  values ( \\"]
    set last [expr {[llength $rows] - 1}]
    set number 0
    foreach row $rows {
        set text "$pad    \"[join [lmap value $row {$convert $value}] {, }]\""
        lappend lines [expr {$number < $last ? "$text, \\" : "$text \\"}]
        incr number
    }
    lappend lines "$pad  );" "$pad\}"
    return $lines
}

proc liberty::template {kind slews loads} {
    return ${kind}_[llength $slews]x[llength $loads]
}

# template name -> {slews loads} of the first table of each size, delay before energy, smallest first
proc liberty::templates {cells} {
    set found [dict create]
    foreach cell $cells {
        foreach {kind key} {delay arcs energy powers} {
            foreach table [dict get $cell $key] {
                set slews [dict get $table slews]
                set loads [dict get $table loads]
                set name [template $kind $slews $loads]
                if {![dict exists $found $name]} {
                    dict set found $name [list $kind [llength $slews] [llength $loads] $slews $loads]
                }
            }
        }
    }
    set order [lsort -index 0 [lsort -integer -index 1 [lsort -integer -index 2 [dict values $found]]]]
    set templates [dict create]
    foreach item $order {
        lassign $item kind rows columns slews loads
        dict set templates [template $kind $slews $loads] [list $slews $loads]
    }
    return $templates
}

proc liberty::header {name corner slews digest templates} {
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set lines [list "library ($name) \{" \
        "  comment : \"hapra cells at [dict get $corner model] $vdd V $temp C, written by char/characterise.tcl; digest $digest\";" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0.006;" \
        "  default_input_pin_cap : 0.006;" \
        "  default_leakage_power_density : 0;" \
        "  default_max_transition : [ns [lindex $slews end]];" \
        "  default_output_pin_cap : 0;" \
        "  in_place_swap_mode : match_footprint;"]
    foreach edge {rise fall} {
        lappend lines "  input_threshold_pct_$edge : 50;" "  output_threshold_pct_$edge : 50;" \
            "  slew_lower_threshold_pct_$edge : 20;" "  slew_upper_threshold_pct_$edge : 80;"
    }
    lappend lines "  slew_derate_from_library : 1;" \
        "  nom_process : 1;" "  nom_temperature : $temp;" "  nom_voltage : $vdd;" \
        "  operating_conditions ($name) \{" "    process : 1;" "    temperature : $temp;" "    voltage : $vdd;" "  \}" \
        "  default_operating_conditions : $name;"

    # ABC asserts that a table's own index has its template's size
    dict for {template index} $templates {
        lassign $index first second
        if {[string match delay_* $template]} {
            lappend lines "  lu_table_template ($template) \{" "    variable_1 : input_net_transition;"
        } else {
            lappend lines "  power_lut_template ($template) \{" "    variable_1 : input_transition_time;"
        }
        lappend lines "    variable_2 : total_output_net_capacitance;" \
            "    index_1 (\"[index $first ns]\");" "    index_2 (\"[index $second pf]\");" "  \}"
    }
    return $lines
}

# cell: dict of name area footprint leakage (list of {when watts}) inputs (pin -> {rise fall})
# outputs (pin -> function) max_load arcs (list of dicts with input output sense when slews loads tables)
# powers (list of dicts with input output when slews loads rise_power fall_power)
proc liberty::cell {cell} {
    dict with cell {}
    set values [lmap item $leakage {lindex $item 1}]
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set lines [list "  cell ($name) \{" "    area : [format %.4f $area];" "    cell_footprint : \"$footprint\";" \
        "    cell_leakage_power : [pw $mean];"]
    foreach item $leakage {
        lassign $item when watts
        lappend lines "    leakage_power () \{" "      value : [pw $watts];" "      when : \"$when\";" "    \}"
    }

    dict for {pin function} $outputs {
        lappend lines "    pin ($pin) \{" "      direction : output;" "      function : \"$function\";" \
            "      min_capacitance : [pf $min_load];" "      max_capacitance : [pf $max_load];"
        foreach arc $arcs {
            if {[dict get $arc output] ne $pin} continue
            set slews [dict get $arc slews]
            set loads [dict get $arc loads]
            lappend lines "      timing () \{" "        related_pin : \"[dict get $arc input]\";" \
                "        timing_sense : [dict get $arc sense];" "        timing_type : combinational;"
            if {[dict get $arc when] ne ""} {
                lappend lines "        when : \"[dict get $arc when]\";"
            }
            foreach group {cell_rise rise_transition cell_fall fall_transition} {
                lappend lines {*}[table $group [template delay $slews $loads] $slews $loads [dict get $arc $group] ns 8]
            }
            lappend lines "      \}"
        }
        foreach power $powers {
            if {[dict get $power output] ne $pin} continue
            lappend lines "      internal_power () \{" "        related_pin : \"[dict get $power input]\";" \
                "        when : \"[dict get $power when]\";"
            set slews [dict get $power slews]
            set loads [dict get $power loads]
            foreach group {rise_power fall_power} {
                lappend lines {*}[table $group [template energy $slews $loads] $slews $loads [dict get $power $group] pj 8]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }

    dict for {pin capacitance} $inputs {
        lassign $capacitance rise fall
        lappend lines "    pin ($pin) \{" "      direction : input;" \
            "      capacitance : [pf [expr {($rise + $fall) / 2}]];" \
            "      rise_capacitance : [pf $rise];" "      fall_capacitance : [pf $fall];" "    \}"
    }
    lappend lines "  \}"
    return $lines
}
