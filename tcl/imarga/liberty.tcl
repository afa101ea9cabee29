# ==========================================================================
# liberty.tcl  Liberty writer
# ==========================================================================

namespace eval ::imarga::liberty {}

# Liberty names are identifiers, so a hyphen of the kit's name becomes an
# underscore.
proc ::imarga::liberty::name {kit corner} {
    return imarga_[string map {- _} $kit]_$corner
}

proc ::imarga::liberty::path {kit corner} {
    return [file join $::imarga::root build liberty $kit $corner [::imarga::liberty::name $kit $corner].lib]
}

proc ::imarga::liberty::values {list} {
    return [join [lmap value $list {::imarga::format_number $value}] ", "]
}

proc ::imarga::liberty::table {indent group template axis1 axis2 rows} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$group ($template) \{"]
    lappend lines "$pad    index_1 (\"[::imarga::liberty::values $axis1]\");"
    if {$axis2 ne ""} {
        lappend lines "$pad    index_2 (\"[::imarga::liberty::values $axis2]\");"
        set quoted [lmap row $rows {format {"%s"} [::imarga::liberty::values $row]}]
        lappend lines "$pad    values ([join $quoted ", \\\n$pad            "]);"
    } else {
        lappend lines "$pad    values (\"[::imarga::liberty::values $rows]\");"
    }
    lappend lines "$pad\}"
    return [join $lines \n]
}

# Rows of an output energy table, each less the input pin's energy at the
# row's slew.
proc ::imarga::liberty::less_pin {rows pin_energy} {
    if {[llength $rows] != [llength $pin_energy]} {
        error "imarga: [llength $rows] energy rows for [llength $pin_energy] pin energies"
    }
    return [lmap row $rows pin $pin_energy {lmap value $row {expr {$value - $pin}}}]
}

# Energies over the slews of the group of one input pin that holds in a
# state of the cell (roles and levels), its rise_power or fall_power.
# Exactly one group must hold there.
proc ::imarga::liberty::held_energy {context key state direction} {
    if {![dict exists $context power pins $key groups]} {
        ::imarga::fail $context "the pin energy results have no groups of the [dict get $context cell_data $key] pin"
    }
    if {![dict exists $context power slews]
            || [dict get $context power slews] ne [dict get $context timing slews]} {
        ::imarga::fail $context "the pin energy results were not taken at the timing slews"
    }
    set groups [dict get $context power pins $key groups]
    set indexes [lindex [::imarga::within_job $context {::imarga::power::holding $groups [list $state]}] 0 1]
    if {[llength $indexes] != 1} {
        ::imarga::fail $context "[llength $indexes] energy groups of the [dict get $context cell_data $key]\
            pin hold in the state {$state}, not one"
    }
    return [lindex $groups [lindex $indexes 0] [expr {$direction eq "rise" ? 1 : 2}]]
}

# Rows of an output energy table for a cell with two outputs that switch
# together. Each output's session sweeps its own load while the other
# carries the first load of the grid, so the energy at that first load is
# common to both and each table carries half of it. The sum of the two
# tables at their own loads is then the energy of the event.
proc ::imarga::liberty::shared {rows} {
    foreach row $rows {
        foreach value $row {
            if {![::imarga::is_number $value]} {
                error "imarga: energy '$value' is not a number"
            }
        }
    }
    return [lmap row $rows {
        set common [expr {[lindex $row 0] / 2.0}]
        lmap value $row {expr {$value - $common}}
    }]
}

# ==========================================================================
# Library
# ==========================================================================

# The header's thresholds and units are the kit's, read from its Liberty.
# Operating conditions, index values and every table are this project's.
proc ::imarga::liberty::library {kit corner cells} {
    set first [lindex $cells 0]
    set header [::imarga::header::read [::imarga::expand_path [dict get $first kit_data header]]]
    set vdd [dict get $first vdd]
    set temp [dict get $first temp]
    set name [::imarga::liberty::name $kit $corner]

    set comment "imarga characterisation of kit $kit at $corner ($vdd V, $temp C) with ngspice."
    if {[dict get $first extrapolated]} {
        append comment " $corner lies above [dict get $first kit_data model_max_temp] C,\
            outside the temperature range over which the device models were fitted,\
            so every value at this corner is extrapolated."
    }

    # constraint arcs written, and those of the cells' templates left out
    set written {}
    set types {}
    set left_out 0
    foreach context $cells {
        set template [dict get $context cell_data template]
        foreach arc [::imarga::constraint::arcs $template] {
            if {[dict exists $context constraints $arc]} {
                lappend written $arc
                lappend types [dict get [::imarga::constraint::arc $template $arc] timing_type]
            } else {
                incr left_out
            }
        }
    }
    set written [lsort -unique $written]
    if {$left_out} {
        append comment [expr {[llength $written] == 0
            ? " It holds no constraint tables."
            : " Of the constraints of its cells it holds [join [lsort -unique $types] {, }] only."}]
    }

    set lines {}
    lappend lines "/* Generated by imarga: bin/imarga liberty -arcs \"$written\" $kit $corner [join [lmap c $cells {dict get $c cell}]]. */"
    lappend lines "library ($name) \{"
    lappend lines "    comment : \"$comment\";"
    lappend lines "    technology (cmos);"
    lappend lines "    delay_model : table_lookup;"
    foreach key {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit} {
        lappend lines "    $key : \"[dict get $header $key]\";"
    }
    lappend lines "    capacitive_load_unit ([join [dict get $header capacitive_load_unit] ", "]);"
    foreach key {input_threshold_pct_rise input_threshold_pct_fall
                 output_threshold_pct_rise output_threshold_pct_fall
                 slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                 slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
                 slew_derate_from_library default_max_transition} {
        lappend lines "    $key : [dict get $header $key];"
    }
    lappend lines "    nom_process : 1;"
    lappend lines "    nom_voltage : $vdd;"
    lappend lines "    nom_temperature : $temp;"
    lappend lines "    operating_conditions ($corner) \{"
    lappend lines "        process : 1;"
    lappend lines "        voltage : $vdd;"
    lappend lines "        temperature : $temp;"
    lappend lines "    \}"
    lappend lines "    default_operating_conditions : $corner;"
    dict for {port level} [dict get $first kit_data supplies] {
        lappend lines "    voltage_map ($port, [expr {$level eq "vdd" ? $vdd : 0}]);"
    }

    # templates, one set per cell grid
    foreach context $cells {
        set cell [dict get $context cell]
        set timing [dict get $context timing]
        lappend lines "    lu_table_template (delay_$cell) \{"
        lappend lines "        variable_1 : input_net_transition;"
        lappend lines "        variable_2 : total_output_net_capacitance;"
        lappend lines "        index_1 (\"[::imarga::liberty::values [dict get $timing slews]]\");"
        lappend lines "        index_2 (\"[::imarga::liberty::values [dict get $timing loads]]\");"
        lappend lines "    \}"
        lappend lines "    power_lut_template (energy_$cell) \{"
        lappend lines "        variable_1 : input_transition_time;"
        lappend lines "        variable_2 : total_output_net_capacitance;"
        lappend lines "        index_1 (\"[::imarga::liberty::values [dict get $timing slews]]\");"
        lappend lines "        index_2 (\"[::imarga::liberty::values [dict get $timing loads]]\");"
        lappend lines "    \}"
        lappend lines "    power_lut_template (pin_energy_$cell) \{"
        lappend lines "        variable_1 : input_transition_time;"
        lappend lines "        index_1 (\"[::imarga::liberty::values [dict get $timing slews]]\");"
        lappend lines "    \}"
        if {[dict exists $context constraints]} {
            dict for {arc results} [dict get $context constraints] {
                lappend lines "    lu_table_template (${arc}_$cell) \{"
                lappend lines "        variable_1 : related_pin_transition;"
                if {[dict exists $results index_2]} {
                    lappend lines "        variable_2 : constrained_pin_transition;"
                }
                lappend lines "        index_1 (\"[::imarga::liberty::values [dict get $results index_1]]\");"
                if {[dict exists $results index_2]} {
                    lappend lines "        index_2 (\"[::imarga::liberty::values [dict get $results index_2]]\");"
                }
                lappend lines "    \}"
            }
        }
    }
    foreach context $cells {
        switch -- [dict get $context cell_data template] {
            flop_clear { lappend lines [::imarga::liberty::flop_clear $context $header] }
            latch      { lappend lines [::imarga::liberty::latch $context $header] }
            flop_scan  { lappend lines [::imarga::liberty::flop_scan $context $header] }
            default {
                ::imarga::fail $context "no Liberty writer for template [dict get $context cell_data template]"
            }
        }
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# ==========================================================================
# Constraints
# ==========================================================================

# Timing groups of the constraint arcs whose constrained pin has the role
# given. Each table holds the value of the governing criterion.
proc ::imarga::liberty::constraint_groups {context role} {
    set name [dict get $context cell]
    set lines {}
    dict for {arc results} [dict get $context constraints] {
        set template [dict get $context cell_data template]
        set definition [::imarga::constraint::arc $template $arc]
        if {[dict get $definition pin] ne $role} {
            continue
        }
        set slews [dict get $results index_1]
        lappend lines "            timing () \{"
        lappend lines "                related_pin : \"[dict get $context cell_data [dict get $definition related]]\";"
        lappend lines "                timing_type : [dict get $definition timing_type];"
        set when [::imarga::within_job $context {::imarga::constraint::when $template $arc}]
        if {[dict size $when] > 0} {
            lappend lines "                when : \"[::imarga::liberty::condition $context $when]\";"
        }
        foreach table [dict get $definition tables] {
            if {![dict exists $results tables $table value]} {
                ::imarga::fail $context "the $arc results have no $table"
            }
            set values [dict get $results tables $table value]
            if {[::imarga::constraint::is_pulse $template $arc]} {
                lappend lines [::imarga::liberty::table 16 $table ${arc}_$name $slews "" $values]
            } else {
                lappend lines [::imarga::liberty::table 16 $table ${arc}_$name $slews \
                    [dict get $results index_2] $values]
            }
        }
        lappend lines "            \}"
    }
    return $lines
}

# A when condition of pin roles and levels, written with the cell's pin
# names
proc ::imarga::liberty::condition {context levels} {
    return [join [lmap {role level} $levels {
        set pin [dict get $context cell_data $role]
        expr {$level ? $pin : "!$pin"}
    }] &]
}

# ==========================================================================
# Groups common to every cell
# ==========================================================================

# One leakage_power group per state, and their mean as the cell's leakage
proc ::imarga::liberty::leakage {context} {
    set lines {}
    set total 0.0
    set states [dict get $context leakage states]
    foreach entry $states {
        lassign $entry state power
        set terms [lmap {pin level} $state {expr {$level ? $pin : "!$pin"}}]
        lappend lines "        leakage_power () \{"
        lappend lines "            when : \"[join $terms &]\";"
        lappend lines "            value : [::imarga::format_number $power];"
        lappend lines "        \}"
        set total [expr {$total + $power}]
    }
    lappend lines "        cell_leakage_power : [::imarga::format_number [expr {$total / [llength $states]}]];"
    return $lines
}

proc ::imarga::liberty::pg_pins {context} {
    set power_pin [dict get $context kit_data power_pin]
    set ground_pin [dict get $context kit_data ground_pin]
    set lines {}
    dict for {port level} [dict get $context kit_data supplies] {
        set type [expr {$level eq "vdd" ? ($port eq $power_pin ? "primary_power" : "nwell")
                                        : ($port eq $ground_pin ? "primary_ground" : "pwell")}]
        lappend lines "        pg_pin ($port) \{"
        lappend lines "            pg_type : $type;"
        lappend lines "            voltage_name : $port;"
        lappend lines "        \}"
    }
    return $lines
}

# Opening lines of a cell group: its area and its leakage states
proc ::imarga::liberty::cell_head {context} {
    set lines [list "    cell ([dict get $context cell]) \{"]
    lappend lines "        area : [::imarga::format_number [::imarga::kit::area $context]];"
    lappend lines {*}[::imarga::liberty::leakage $context]
    return $lines
}

# Opening lines of an output pin group, whose largest load is the last of
# its grid
proc ::imarga::liberty::output_head {context pin function} {
    set lines [list "        pin ($pin) \{"]
    lappend lines "            direction : output;"
    lappend lines "            function : \"$function\";"
    lappend lines "            related_power_pin : [dict get $context kit_data power_pin];"
    lappend lines "            related_ground_pin : [dict get $context kit_data ground_pin];"
    lappend lines "            max_capacitance : [::imarga::format_number [lindex [dict get $context timing loads] end]];"
    return $lines
}

# One input pin with its capacitance at the middle slew, its constraint
# groups and its internal power. Key names the pin's role in the tables.
proc ::imarga::liberty::input_pin {context pin key is_clock} {
    ::imarga::liberty::cell_values $context
    set middle [expr {[llength $slews] / 2}]
    set rise [lindex [dict get $tables capacitance_${key}_rise] $middle 0]
    set fall [lindex [dict get $tables capacitance_${key}_fall] $middle 0]
    set lines {}
    lappend lines "        pin ($pin) \{"
    lappend lines "            direction : input;"
    if {$is_clock} {
        lappend lines "            clock : true;"
    }
    lappend lines "            related_power_pin : $power_pin;"
    lappend lines "            related_ground_pin : $ground_pin;"
    lappend lines "            capacitance : [::imarga::format_number [expr {max($rise, $fall)}]];"
    lappend lines "            rise_capacitance : [::imarga::format_number $rise];"
    lappend lines "            fall_capacitance : [::imarga::format_number $fall];"
    lappend lines "            max_transition : [::imarga::format_number [lindex $slews end]];"
    if {[dict exists $context constraints]} {
        lappend lines {*}[::imarga::liberty::constraint_groups $context $key]
    }
    lappend lines {*}[::imarga::liberty::pin_power $context $key]
    lappend lines "        \}"
    return $lines
}

# The internal_power groups of one input pin from the pin energy stage,
# one per state with its when condition where the states differ
proc ::imarga::liberty::pin_power {context key} {
    ::imarga::liberty::cell_values $context
    if {![dict exists $context power pins $key groups]} {
        ::imarga::fail $context "the pin energy results have no groups of the [dict get $cell $key] pin"
    }
    if {![dict exists $context power slews] || [dict get $context power slews] ne $slews} {
        ::imarga::fail $context "the pin energy results were not taken at the timing slews {$slews}"
    }
    set lines {}
    foreach group [dict get $context power pins $key groups] {
        lassign $group when rise fall
        lappend lines "            internal_power () \{"
        if {[dict size $when] > 0} {
            lappend lines "                when : \"[::imarga::liberty::condition $context $when]\";"
        }
        lappend lines [::imarga::liberty::table 16 rise_power pin_energy_$name $slews "" $rise]
        lappend lines [::imarga::liberty::table 16 fall_power pin_energy_$name $slews "" $fall]
        lappend lines "            \}"
    }
    return $lines
}

# ==========================================================================
# Flop with clear
# ==========================================================================

# Sets the values that every group of a cell needs in the caller.
proc ::imarga::liberty::cell_values {context} {
    foreach variable {cell name timing slews loads tables clock clear power_pin ground_pin} {
        upvar 1 $variable $variable
    }
    set cell [dict get $context cell_data]
    set name [dict get $context cell]
    set timing [dict get $context timing]
    set slews [dict get $timing slews]
    set loads [dict get $timing loads]
    set tables [dict get $timing tables]
    set clock [dict get $cell clock]
    set clear [expr {[dict exists $cell clear] ? [dict get $cell clear] : ""}]
    set power_pin [dict get $context kit_data power_pin]
    set ground_pin [dict get $context kit_data ground_pin]
}

proc ::imarga::liberty::flop_clear {context header} {
    ::imarga::liberty::cell_values $context
    set data [dict get $cell data]
    lassign [dict get $cell ff] ff_state ff_state_n

    set lines {}
    lappend lines {*}[::imarga::liberty::cell_head $context]
    lappend lines "        ff ($ff_state, $ff_state_n) \{"
    lappend lines "            clocked_on : \"$clock\";"
    lappend lines "            next_state : \"$data\";"
    lappend lines "            clear : \"!$clear\";"
    lappend lines "        \}"
    lappend lines {*}[::imarga::liberty::pg_pins $context]

    # inputs
    foreach {pin key is_clock} [list $clock clock 1 $data data 0 $clear clear 0] {
        lappend lines {*}[::imarga::liberty::input_pin $context $pin $key $is_clock]
    }

    # outputs
    lappend lines {*}[::imarga::liberty::output_pin $context Q]
    if {[dict exists $cell inverted_output]} {
        lappend lines {*}[::imarga::liberty::output_pin $context Q_N]
    }
    lappend lines "    \}"
    return [join $lines \n]
}

# ==========================================================================
# Scan flop
# ==========================================================================

# A rising-edge flop whose scan mux takes SCD while SCE is high. The pins
# carry their nextstate_type, and the test_cell group gives the flop seen
# without its mux, as scan insertion reads it.
proc ::imarga::liberty::flop_scan {context header} {
    ::imarga::liberty::cell_values $context
    set data [dict get $cell data]
    set scan_data [dict get $cell scan_data]
    set scan_enable [dict get $cell scan_enable]
    set output [dict get $cell output]
    lassign [dict get $cell ff] ff_state ff_state_n

    set lines {}
    lappend lines {*}[::imarga::liberty::cell_head $context]
    lappend lines "        ff ($ff_state, $ff_state_n) \{"
    lappend lines "            clocked_on : \"$clock\";"
    lappend lines "            next_state : \"($data&!$scan_enable) | ($scan_data&$scan_enable)\";"
    lappend lines "        \}"
    lappend lines {*}[::imarga::liberty::pg_pins $context]

    # inputs, each with its role in the scan mux
    foreach {pin key is_clock type} [list $clock clock 1 "" $data data 0 data \
            $scan_data scan_data 0 scan_in $scan_enable scan_enable 0 scan_enable] {
        set pin_lines [::imarga::liberty::input_pin $context $pin $key $is_clock]
        if {$type ne ""} {
            set pin_lines [linsert $pin_lines 2 "            nextstate_type : $type;"]
        }
        lappend lines {*}$pin_lines
    }

    lappend lines {*}[::imarga::liberty::output_head $context $output $ff_state]
    lappend lines "            timing () \{"
    lappend lines "                related_pin : \"$clock\";"
    lappend lines "                timing_type : rising_edge;"
    lappend lines "                timing_sense : non_unate;"
    foreach group {cell_rise rise_transition cell_fall fall_transition} {
        lappend lines [::imarga::liberty::table 16 $group delay_$name $slews $loads [dict get $tables $group]]
    }
    lappend lines "            \}"

    # Output energy excludes CLK's energy in the state of the capture
    # through D that it was measured in, as for the flop with clear.
    lappend lines "            internal_power () \{"
    lappend lines "                related_pin : \"$clock\";"
    foreach {group key state} {
            rise_power energy_clock_q_rise {scan_enable 0 data 1 scan_data 0 output 0}
            fall_power energy_clock_q_fall {scan_enable 0 data 0 scan_data 0 output 1}} {
        set rows [::imarga::liberty::less_pin [dict get $tables $key] \
            [::imarga::liberty::held_energy $context clock $state rise]]
        lappend lines [::imarga::liberty::table 16 $group energy_$name $slews $loads $rows]
    }
    lappend lines "            \}"
    lappend lines "        \}"

    lappend lines "        test_cell () \{"
    lappend lines "            ff ($ff_state, $ff_state_n) \{"
    lappend lines "                clocked_on : \"$clock\";"
    lappend lines "                next_state : \"$data\";"
    lappend lines "            \}"
    foreach pin [list $clock $data] {
        lappend lines "            pin ($pin) \{" "                direction : input;" "            \}"
    }
    foreach {pin type} [list $scan_data test_scan_in $scan_enable test_scan_enable] {
        lappend lines "            pin ($pin) \{" "                direction : input;" \
            "                signal_type : $type;" "            \}"
    }
    lappend lines "            pin ($output) \{"
    lappend lines "                direction : output;"
    lappend lines "                function : \"$ff_state\";"
    lappend lines "                signal_type : test_scan_out;"
    lappend lines "            \}"
    lappend lines "        \}"
    lappend lines "    \}"
    return [join $lines \n]
}

# One output pin of a flop with clear. Q rises on a clock edge that
# captures a one and falls at the clear; Q_N does the opposite, so its
# clear arc is a preset.
proc ::imarga::liberty::output_pin {context role} {
    ::imarga::liberty::cell_values $context
    set two [dict exists $cell inverted_output]
    set rising  {clear 1 data 1 output 0}
    set falling {clear 1 data 0 output 1}
    set clearing {clock 0 data 1 output 1}
    if {$role eq "Q"} {
        set output [dict get $cell output]
        set function [lindex [dict get $cell ff] 0]
        set delays {cell_rise cell_rise rise_transition rise_transition
                    cell_fall cell_fall fall_transition fall_transition}
        set clear_arc [list clear positive_unate cell_fall clear_fall \
            fall_transition clear_fall_transition]
        set clock_energy [list rise_power energy_clock_q_rise $rising fall_power energy_clock_q_fall $falling]
        set clear_energy [list fall_power energy_clear_q_fall $clearing]
    } else {
        set output [dict get $cell inverted_output]
        set function [lindex [dict get $cell ff] 1]
        set delays {cell_rise inverted_cell_rise rise_transition inverted_rise_transition
                    cell_fall inverted_cell_fall fall_transition inverted_fall_transition}
        set clear_arc [list preset negative_unate cell_rise preset_rise \
            rise_transition preset_rise_transition]
        set clock_energy [list rise_power energy_clock_qn_rise $falling fall_power energy_clock_qn_fall $rising]
        set clear_energy [list rise_power energy_clear_qn_rise $clearing]
    }

    set lines {}
    lappend lines {*}[::imarga::liberty::output_head $context $output $function]
    lappend lines "            timing () \{"
    lappend lines "                related_pin : \"$clock\";"
    lappend lines "                timing_type : rising_edge;"
    lappend lines "                timing_sense : non_unate;"
    foreach {group key} $delays {
        lappend lines [::imarga::liberty::table 16 $group delay_$name $slews $loads [dict get $tables $key]]
    }
    lappend lines "            \}"
    lassign $clear_arc type sense delay_group delay_key transition_group transition_key
    lappend lines "            timing () \{"
    lappend lines "                related_pin : \"$clear\";"
    lappend lines "                timing_type : $type;"
    lappend lines "                timing_sense : $sense;"
    lappend lines [::imarga::liberty::table 16 $delay_group delay_$name $slews $loads [dict get $tables $delay_key]]
    lappend lines [::imarga::liberty::table 16 $transition_group delay_$name $slews $loads [dict get $tables $transition_key]]
    lappend lines "            \}"

    # Each output arc excludes the energy of the input pin's group that
    # holds in the state where the arc switches the output, the state of
    # the timing deck's event (CLK low for the clear), so that the group
    # and the arc add up to the edge's energy.
    foreach {related input direction energies} [list $clock clock rise $clock_energy $clear clear fall $clear_energy] {
        lappend lines "            internal_power () \{"
        lappend lines "                related_pin : \"$related\";"
        foreach {group key state} $energies {
            set rows [::imarga::liberty::less_pin [dict get $tables $key] \
                [::imarga::liberty::held_energy $context $input $state $direction]]
            if {$two} {
                set rows [::imarga::liberty::shared $rows]
            }
            lappend lines [::imarga::liberty::table 16 $group energy_$name $slews $loads $rows]
        }
        lappend lines "            \}"
    }
    lappend lines "        \}"
    return $lines
}

# ==========================================================================
# Latch
# ==========================================================================

# A high-transparent latch: D to Q while GATE is high (combinational), and
# GATE to Q on the opening edge. Its constraints belong to the closing
# edge, so they are setup_falling and hold_falling.
proc ::imarga::liberty::latch {context header} {
    ::imarga::liberty::cell_values $context
    set data [dict get $cell data]
    set output [dict get $cell output]
    lassign [dict get $cell latch] state state_n
    set column [list apply {{rows} {lmap row $rows {lindex $row 0}}}]

    set lines {}
    lappend lines {*}[::imarga::liberty::cell_head $context]
    lappend lines "        latch ($state, $state_n) \{"
    lappend lines "            enable : \"$clock\";"
    lappend lines "            data_in : \"$data\";"
    lappend lines "        \}"
    lappend lines {*}[::imarga::liberty::pg_pins $context]
    foreach {pin key is_clock} [list $clock clock 1 $data data 0] {
        lappend lines {*}[::imarga::liberty::input_pin $context $pin $key $is_clock]
    }

    lappend lines {*}[::imarga::liberty::output_head $context $output $state]
    foreach {related type sense prefix} [list $data combinational positive_unate data_ \
                                              $clock rising_edge non_unate ""] {
        lappend lines "            timing () \{"
        lappend lines "                related_pin : \"$related\";"
        lappend lines "                timing_type : $type;"
        lappend lines "                timing_sense : $sense;"
        foreach {group key} [list cell_rise ${prefix}cell_rise rise_transition ${prefix}rise_transition \
                                  cell_fall ${prefix}cell_fall fall_transition ${prefix}fall_transition] {
            lappend lines [::imarga::liberty::table 16 $group delay_$name $slews $loads [dict get $tables $key]]
        }
        lappend lines "            \}"
    }

    # Output energy excludes the input pin's own energy at that slew and
    # edge (pin energy is load-independent, so its first load column is
    # taken): D's edge of the same direction, and GATE's rising edge.
    set data_rise [{*}$column [dict get $tables energy_data_rise]]
    set data_fall [{*}$column [dict get $tables energy_data_fall]]
    set clock_rise [{*}$column [dict get $tables energy_clock_rise]]
    foreach {related energies} [list \
            $data  [list rise_power energy_data_q_rise $data_rise fall_power energy_data_q_fall $data_fall] \
            $clock [list rise_power energy_clock_q_rise $clock_rise fall_power energy_clock_q_fall $clock_rise]] {
        lappend lines "            internal_power () \{"
        lappend lines "                related_pin : \"$related\";"
        foreach {group key pin_energy} $energies {
            set rows [::imarga::liberty::less_pin [dict get $tables $key] $pin_energy]
            lappend lines [::imarga::liberty::table 16 $group energy_$name $slews $loads $rows]
        }
        lappend lines "            \}"
    }
    lappend lines "        \}"
    lappend lines "    \}"
    return [join $lines \n]
}

# ==========================================================================
# Arcs of one cell rebuilt into a committed library
# ==========================================================================

# Start and end index (of its closing brace) of the first group that
# opens with the pattern at or after start and before limit, or {} where
# there is none
proc ::imarga::liberty::group_span {text pattern start limit} {
    if {![regexp -indices -start $start -- $pattern $text found]} {
        return {}
    }
    set open [lindex $found 1]
    if {$open >= $limit || [string index $text $open] ne "\{"} {
        return {}
    }
    set depth 0
    for {set index $open} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [list [lindex $found 0] $index]
                }
            }
        }
    }
    error "imarga: a group that opens with '$pattern' is not closed"
}

# Span of the timing group of one timing type inside the group of one
# pin of the cell, which must hold exactly one
proc ::imarga::liberty::timing_span {text source cell pin timing_type} {
    set cell_span [::imarga::liberty::group_span $text "cell \\($cell\\) \\\{" 0 [string length $text]]
    if {$cell_span eq ""} {
        error "imarga: $source has no cell $cell"
    }
    set pin_span [::imarga::liberty::group_span $text "pin \\($pin\\) \\\{" {*}$cell_span]
    if {$pin_span eq ""} {
        error "imarga: $source has no pin $pin in cell $cell"
    }
    lassign $pin_span pin_start pin_end
    set spans {}
    set start $pin_start
    while {[set span [::imarga::liberty::group_span $text {timing \(\) \{} $start $pin_end]] ne ""} {
        set body [string range $text {*}$span]
        if {[regexp "\\ntiming_type : $timing_type;" [regsub -all {\n\s+} $body "\n"]]} {
            lappend spans $span
        }
        set start [expr {[lindex $span 1] + 1}]
    }
    if {[llength $spans] != 1} {
        error "imarga: $source holds [llength $spans] $timing_type groups of $cell pin $pin, not one"
    }
    return [lindex $spans 0]
}

# The text of a committed library with the timing groups of one cell,
# each a pin and its timing type, taken from a library just written. Both
# must describe the tables with the same templates. The note replaces an
# earlier note of the same cell and groups in the opening comments.
proc ::imarga::liberty::replace_timing {committed committed_source built built_source cell groups note} {
    foreach group $groups {
        lassign $group pin timing_type
        set template [lindex [regexp -inline -- "\\((\\w+_$cell)\\)" \
            [string range $built {*}[::imarga::liberty::timing_span $built $built_source $cell $pin $timing_type]]] 1]
        if {$template eq ""} {
            error "imarga: the $timing_type group of $cell pin $pin in $built_source names no table template"
        }
        set pattern "lu_table_template \\($template\\) \\\{"
        set spans [lmap text [list $committed $built] {
            ::imarga::liberty::group_span $text $pattern 0 [string length $text]
        }]
        if {"" in $spans || [string range $committed {*}[lindex $spans 0]] ne [string range $built {*}[lindex $spans 1]]} {
            error "imarga: the template $template of $committed_source and $built_source differ"
        }
        set old [::imarga::liberty::timing_span $committed $committed_source $cell $pin $timing_type]
        set new [::imarga::liberty::timing_span $built $built_source $cell $pin $timing_type]
        set committed [string replace $committed {*}$old [string range $built {*}$new]]
    }
    set timing_types [lmap group $groups {join $group " "}]
    set tag "/* Timing groups [join $timing_types {, }] of $cell "
    set lines [lmap line [split $committed \n] {
        if {[string first $tag $line] == 0} {
            continue
        }
        set line
    }]
    return [join [linsert $lines 1 "$tag$note */"] \n]
}
