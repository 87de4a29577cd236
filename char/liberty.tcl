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

proc liberty::header {name corner slews loads digest} {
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
        "  default_operating_conditions : $name;" \
        "  lu_table_template (delay_7x7) \{" "    variable_1 : input_net_transition;" "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[index $slews ns]\");" "    index_2 (\"[index $loads pf]\");" "  \}" \
        "  power_lut_template (energy_7x7) \{" "    variable_1 : input_transition_time;" "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[index $slews ns]\");" "    index_2 (\"[index $loads pf]\");" "  \}"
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
                lappend lines {*}[table $group delay_7x7 $slews $loads [dict get $arc $group] ns 8]
            }
            lappend lines "      \}"
        }
        foreach power $powers {
            if {[dict get $power output] ne $pin} continue
            lappend lines "      internal_power () \{" "        related_pin : \"[dict get $power input]\";" \
                "        when : \"[dict get $power when]\";"
            foreach group {rise_power fall_power} {
                lappend lines {*}[table $group energy_7x7 [dict get $power slews] [dict get $power loads] [dict get $power $group] pj 8]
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
