# ==========================================================================
# measure.tcl  Timing, power, capacitance and leakage stages
# ==========================================================================

namespace eval ::imarga::measure {
    # Share of vdd that a checked state may stray from its rail, and that
    # a settled output may stray before a quiet window.
    variable state_tolerance   0.1
    variable settled_tolerance 0.01
}

proc ::imarga::measure::run_folder {context} {
    return [file join $::imarga::root build run [dict get $context kit] \
        [dict get $context corner] [dict get $context cell] [dict get $context stage]]
}

# Output pins of a cell: Q, then Q_N where the cell has one.
proc ::imarga::measure::outputs {cell} {
    set outputs [list [dict get $cell output]]
    if {[dict exists $cell inverted_output]} {
        lappend outputs [dict get $cell inverted_output]
    }
    return $outputs
}

proc ::imarga::measure::header {context} {
    return [::imarga::within_job $context {
        ::imarga::header::read [::imarga::expand_path [dict get $context kit_data header]]
    }]
}

# ==========================================================================
# Timing deck
# ==========================================================================

# Values common to every deck of a cell at a corner, with the pins of the
# roles asked for (clock, data, clear, output).
proc ::imarga::measure::deck_values {context header {roles {}}} {
    set cell [dict get $context cell_data]
    set netlist [::imarga::kit::netlist $context]
    set ports [::imarga::netlist::ports $netlist [dict get $context cell]]
    set values {}
    foreach role $roles {
        dict set values $role [dict get $cell $role]
    }
    return [dict merge $values [dict create \
        cell           [dict get $context cell] \
        corner         [dict get $context corner] \
        model_library  [::imarga::kit::model_library $context] \
        section        [dict get $context section] \
        netlist        $netlist \
        temp           [dict get $context temp] \
        vdd            [dict get $context vdd] \
        supply_sources [::imarga::deck::supply_sources $context] \
        ports          $ports]]
}

# Measures of Q_N, which switches against Q at every event: clock to Q_N
# at events 3 (falls) and 6 (rises), the preset arc of the clear at events
# 13 (clock low) and 18 (clock high), and its level at every quiet window.
proc ::imarga::measure::inverted_lines {pin clock clear} {
    set measures {}
    set echoes {}
    for {set k 1} {$k <= 20} {incr k} {
        lappend measures "    meas tran qn_w$k find v($pin) at=\$&w$k"
        lappend echoes "    echo \"qn_w$k = \$&qn_w$k\""
    }
    # Measure names stay below 19 characters, because ngspice prints a
    # longer one as "name = value targ=...", which reads as a garbled value.
    foreach {name transition source trigger event edge} [list \
        qn_cell_fall   qn_fall_tran       $clock rise 3  fall \
        qn_cell_rise   qn_rise_tran       $clock rise 6  rise \
        qn_preset_rise qn_preset_tran     $clear fall 13 rise \
        qn_preset_ck1  qn_preset_tran_ck1 $clear fall 18 rise] {
        set level [expr {$edge eq "rise" ? "vout_r" : "vout_f"}]
        lappend measures "    meas tran $name trig v($source) val=\$&vin td=\$&t$event $trigger=1\
            targ v($pin) val=\$&$level td=\$&t$event $edge=1"
        if {$edge eq "rise"} {
            lappend measures "    meas tran $transition trig v($pin) val=\$&vlo_r td=\$&t$event rise=1\
                targ v($pin) val=\$&vhi_r td=\$&t$event rise=1"
        } else {
            lappend measures "    meas tran $transition trig v($pin) val=\$&vhi_f td=\$&t$event fall=1\
                targ v($pin) val=\$&vlo_f td=\$&t$event fall=1"
        }
        lappend echoes "    echo \"$name = \$&$name\"" "    echo \"$transition = \$&$transition\""
    }
    return [list [join $measures \n] [join $echoes \n]]
}

# Thresholds, ramps, settle time and the grid of a timing deck, at the
# given slews (time unit) and loads (capacitance unit).
proc ::imarga::measure::timing_values {context header roles slews loads} {
    set units [::imarga::header::units $header]
    set values [::imarga::measure::deck_values $context $header $roles]
    dict set values input_threshold       [expr {[dict get $header input_threshold_pct_rise] / 100.0}]
    dict set values output_threshold_rise [expr {[dict get $header output_threshold_pct_rise] / 100.0}]
    dict set values output_threshold_fall [expr {[dict get $header output_threshold_pct_fall] / 100.0}]
    dict set values slew_lower_rise       [expr {[dict get $header slew_lower_threshold_pct_rise] / 100.0}]
    dict set values slew_upper_rise       [expr {[dict get $header slew_upper_threshold_pct_rise] / 100.0}]
    dict set values slew_lower_fall       [expr {[dict get $header slew_lower_threshold_pct_fall] / 100.0}]
    dict set values slew_upper_fall       [expr {[dict get $header slew_upper_threshold_pct_fall] / 100.0}]
    dict set values ramp_per_slew         [::imarga::header::ramp_per_slew $header]
    dict set values settle                [dict get $context corner_data settle]
    dict set values max_step              [dict get $context kit_data max_step]
    dict set values print_step            [dict get $context kit_data print_step]
    dict set values slews [join [lmap slew $slews {
        ::imarga::format_number [expr {$slew * [dict get $units time]}]}]]
    dict set values loads [join [lmap load $loads {
        ::imarga::format_number [expr {$load * [dict get $units capacitance]}]}]]
    return $values
}

# The timing deck of a flop with a clear, at the given slews (time unit)
# and loads (capacitance unit). A cell with Q_N sweeps the load of the
# output named by swept, Q or Q_N, and gives the other the side load.
proc ::imarga::measure::timing_deck {context header slews loads {swept ""} {side_load 0}} {
    set cell [dict get $context cell_data]
    set units [::imarga::header::units $header]
    set values [::imarga::measure::timing_values $context $header {clock data clear output} $slews $loads]
    set side [::imarga::format_number [expr {$side_load * [dict get $units capacitance]}]]
    if {[dict exists $cell inverted_output]} {
        set inverted [dict get $cell inverted_output]
        set sweeps_inverted [expr {$swept eq $inverted}]
        dict set values output_load   [expr {$sweeps_inverted ? $side : "1f"}]
        dict set values inverted_load "cload_n $inverted 0 [expr {$sweeps_inverted ? "1f" : $side}]"
        dict set values swept_load    [expr {$sweeps_inverted ? "cload_n" : "cload"}]
        lassign [::imarga::measure::inverted_lines $inverted [dict get $cell clock] \
            [dict get $cell clear]] measures echoes
        dict set values inverted_measures $measures
        dict set values inverted_echoes   $echoes
    } else {
        dict set values output_load       1f
        dict set values inverted_load     ""
        dict set values swept_load        cload
        dict set values inverted_measures ""
        dict set values inverted_echoes   ""
    }
    return [::imarga::within_job $context {
        ::imarga::deck::expand [::imarga::deck::template [dict get $cell template]] $values
    }]
}

# ==========================================================================
# Timing stage
# ==========================================================================

# Runs the cell's timing deck over a grid and returns tables in library
# units, indexed [slew][load]. Every point's states are checked first.
proc ::imarga::measure::timing {context slews loads} {
    switch -- [dict get $context cell_data template] {
        flop_clear { return [::imarga::measure::flop_timing $context $slews $loads] }
        latch      { return [::imarga::measure::latch_timing $context $slews $loads] }
        flop_scan  { return [::imarga::measure::scan_timing $context $slews $loads] }
        default {
            ::imarga::fail $context "no timing deck for template [dict get $context cell_data template]"
        }
    }
}

proc ::imarga::measure::flop_timing {context slews loads} {
    set header [::imarga::measure::header $context]
    set units [::imarga::header::units $header]
    set cell [dict get $context cell_data]
    set folder [::imarga::measure::run_folder $context]
    set inverted [dict exists $cell inverted_output]
    set side_load [lindex [::imarga::kit::loads $context] 0]
    set deck [::imarga::measure::timing_deck $context $header $slews $loads \
        [dict get $cell output] $side_load]
    set results [::imarga::ngspice::run $context \
        [expr {$inverted ? [file join $folder [dict get $cell output]] : $folder}] $deck]
    if {$inverted} {
        set deck [::imarga::measure::timing_deck $context $header $slews $loads \
            [dict get $cell inverted_output] $side_load]
        set inverted_results [::imarga::ngspice::run $context \
            [file join $folder [dict get $cell inverted_output]] $deck]
        set states [dict merge $::imarga::measure::flop_clear_states \
            [::imarga::measure::inverted_states $::imarga::measure::flop_clear_states]]
    } else {
        set states $::imarga::measure::flop_clear_states
    }
    set si_side [expr {$side_load * [dict get $units capacitance]}]
    set derate [dict get $header slew_derate_from_library]
    set vdd [dict get $context vdd]
    set time [dict get $units time]
    set energy [dict get $units energy]
    set capacitance [dict get $units capacitance]

    set tables {}
    set si_slews [lmap slew $slews {::imarga::format_number [expr {$slew * $time}]}]
    set si_loads [lmap load $loads {::imarga::format_number [expr {$load * $capacitance}]}]
    foreach slew $slews si_slew $si_slews {
        set rows {}
        foreach load $loads si_load $si_loads {
            set point "$si_slew $si_load"
            set get [list ::imarga::ngspice::value $context $results $point]
            if {![dict exists $results points $point]} {
                ::imarga::fail $context "ngspice reported no point $point"
            }
            ::imarga::measure::check_states $context "point $point" $vdd \
                [dict get $results points $point] $states \
                $::imarga::measure::settled_tolerance

            # delays and slews
            dict lappend rows cell_rise  [expr {[{*}$get cell_rise] / $time}]
            dict lappend rows cell_fall  [expr {[{*}$get cell_fall] / $time}]
            dict lappend rows rise_transition [expr {[{*}$get rise_tran] / $derate / $time}]
            dict lappend rows fall_transition [expr {[{*}$get fall_tran] / $derate / $time}]
            # The clear is timed with the clock low and high, and the
            # table takes the slower of the two.
            dict lappend rows clear_fall [expr {max([{*}$get clear_fall], [{*}$get clear_fall_ck1]) / $time}]
            dict lappend rows clear_fall_transition [expr {max([{*}$get clear_tran],
                [{*}$get clear_tran_ck1]) / $derate / $time}]

            # energies of the output events, less the energy of each load
            # that rises
            set load_energy [expr {$si_load * $vdd * $vdd}]
            set side_energy [expr {$inverted ? $si_side * $vdd * $vdd : 0.0}]
            foreach {name event rising} [list energy_clock_q_rise 3 $load_energy \
                    energy_clock_q_fall 6 $side_energy energy_clear_q_fall 13 $side_energy] {
                dict lappend rows $name [expr {([::imarga::measure::event_energy $context $results \
                    $point $event $vdd] - $rising) / $energy}]
            }

            # Q_N, from the session that sweeps its load
            if {$inverted} {
                if {![dict exists $inverted_results points $point]} {
                    ::imarga::fail $context "ngspice reported no point $point of [dict get $cell inverted_output]"
                }
                set get_n [list ::imarga::ngspice::value $context $inverted_results $point]
                ::imarga::measure::check_states $context "point $point of [dict get $cell inverted_output]" \
                    $vdd [dict get $inverted_results points $point] $states \
                    $::imarga::measure::settled_tolerance
                dict lappend rows inverted_cell_rise [expr {[{*}$get_n qn_cell_rise] / $time}]
                dict lappend rows inverted_cell_fall [expr {[{*}$get_n qn_cell_fall] / $time}]
                dict lappend rows inverted_rise_transition [expr {[{*}$get_n qn_rise_tran] / $derate / $time}]
                dict lappend rows inverted_fall_transition [expr {[{*}$get_n qn_fall_tran] / $derate / $time}]
                dict lappend rows preset_rise [expr {max([{*}$get_n qn_preset_rise],
                    [{*}$get_n qn_preset_ck1]) / $time}]
                dict lappend rows preset_rise_transition [expr {max([{*}$get_n qn_preset_tran],
                    [{*}$get_n qn_preset_tran_ck1]) / $derate / $time}]
                foreach {name event rising} [list energy_clock_qn_fall 3 [expr {$si_side * $vdd * $vdd}] \
                        energy_clock_qn_rise 6 $load_energy energy_clear_qn_rise 13 $load_energy] {
                    dict lappend rows $name [expr {([::imarga::measure::event_energy $context \
                        $inverted_results $point $event $vdd] - $rising) / $energy}]
                }
            }

            # input pins, with the output steady
            foreach {name event} {energy_clock_rise 8 energy_clock_fall 9 energy_data_rise 2
                                  energy_data_fall 5 energy_clear_rise 1 energy_clear_fall 15} {
                dict lappend rows $name [expr {[::imarga::measure::event_energy $context $results $point $event $vdd] / $energy}]
            }
            foreach {name sign} {qi_clock_rise -1 qi_clock_fall 1 qi_data_rise -1 qi_data_fall 1
                                 qi_clear_rise -1 qi_clear_fall 1} {
                set charge [expr {$sign * [{*}$get $name]}]
                if {$charge <= 0} {
                    ::imarga::fail $context "$name at point $point has the wrong sign ($charge C)"
                }
                dict lappend rows capacitance_[string range $name 3 end] [expr {$charge / $vdd / $capacitance}]
            }
        }
        dict for {name row} $rows {
            dict lappend tables $name $row
        }
    }
    set sessions [expr {$inverted ? 2 : 1}]
    return [dict create slews $slews loads $loads tables $tables sessions $sessions \
        transients [expr {$sessions * [llength $slews] * [llength $loads]}]]
}

# ==========================================================================
# Latch timing
# ==========================================================================

# Q at the start of the quiet window before every event of the latch deck
variable ::imarga::measure::latch_states {
    q_w1 0 q_w2 1 q_w3 0 q_w4 0 q_w5 0 q_w6 1 q_w7 1 q_w8 1 q_w9 0 q_w10 0 q_w11 0
}

# D to Q through the open latch (events 1 and 2) and GATE to Q on the
# opening edge (events 5 and 8), with the energies of those events and of
# the input edges that leave Q steady.
variable ::imarga::measure::latch_figures {
    delays      {data_cell_rise data_cell_rise data_cell_fall data_cell_fall
                 cell_rise cell_rise cell_fall cell_fall}
    transitions {data_rise_transition data_rise_tran data_fall_transition data_fall_tran
                 rise_transition rise_tran fall_transition fall_tran}
    outputs     {energy_data_q_rise 1 1 energy_data_q_fall 2 0
                 energy_clock_q_rise 5 1 energy_clock_q_fall 8 0}
    inputs      {energy_clock_fall 3 energy_data_rise 4 energy_data_fall 7 energy_clock_rise 10}
    charges     {clock_rise qi_clock_rise -1 clock_fall qi_clock_fall 1
                 data_rise qi_data_rise -1 data_fall qi_data_fall 1}
}

proc ::imarga::measure::latch_timing {context slews loads} {
    return [::imarga::measure::deck_timing $context latch {clock data output} \
        $::imarga::measure::latch_states $::imarga::measure::latch_figures $slews $loads]
}

# ==========================================================================
# Scan flop timing
# ==========================================================================

# Q at the start of the quiet window before every event of the scan deck.
# Q is not known before the first capture, so the first window has no
# expected level.
variable ::imarga::measure::scan_states {
    q_w2 0  q_w3 0  q_w4 0  q_w5 1  q_w6 1  q_w7 1  q_w8 0  q_w9 0  q_w10 0
    q_w11 0 q_w12 1 q_w13 1 q_w14 1 q_w15 0 q_w16 0 q_w17 0 q_w18 0 q_w19 0
}

# Clock to Q through D (events 4 and 7) and through SCD (events 11 and
# 14), each table taking the slower path, with the energies of the D
# captures and of the input edges that leave Q steady. Measure names stay
# below 19 characters (see inverted_lines), so the scan pins' charges go
# by short names.
variable ::imarga::measure::scan_figures {
    delays      {cell_rise {cell_rise_d cell_rise_scd} cell_fall {cell_fall_d cell_fall_scd}}
    transitions {rise_transition {rise_tran_d rise_tran_scd} fall_transition {fall_tran_d fall_tran_scd}}
    outputs     {energy_clock_q_rise 4 1 energy_clock_q_fall 7 0}
    inputs      {energy_data_rise 3 energy_data_fall 6 energy_scan_enable_rise 9
                 energy_scan_data_rise 10 energy_scan_data_fall 13
                 energy_clock_rise 16 energy_clock_fall 17 energy_scan_enable_fall 18}
    charges     {clock_rise qi_clock_rise -1 clock_fall qi_clock_fall 1
                 data_rise qi_data_rise -1 data_fall qi_data_fall 1
                 scan_data_rise qi_scd_rise -1 scan_data_fall qi_scd_fall 1
                 scan_enable_rise qi_sce_rise -1 scan_enable_fall qi_sce_fall 1}
}

proc ::imarga::measure::scan_timing {context slews loads} {
    return [::imarga::measure::deck_timing $context flop_scan {clock data scan_data scan_enable output} \
        $::imarga::measure::scan_states $::imarga::measure::scan_figures $slews $loads]
}

# ==========================================================================
# Timing deck of one session
# ==========================================================================

# Runs a timing deck that sweeps its one output's load, checks every
# point's states and returns tables in library units, indexed
# [slew][load]. Figures name, in this order, the delays and transitions
# (each the largest of its measures), the output events (their event and
# whether the load rises), the input events and the input charges (their
# measure and sign).
proc ::imarga::measure::deck_timing {context template roles states figures slews loads} {
    set header [::imarga::measure::header $context]
    set units [::imarga::header::units $header]
    set values [::imarga::measure::timing_values $context $header $roles $slews $loads]
    set deck [::imarga::within_job $context {
        ::imarga::deck::expand [::imarga::deck::template $template] $values
    }]
    set results [::imarga::ngspice::run $context [::imarga::measure::run_folder $context] $deck]
    set derate [dict get $header slew_derate_from_library]
    set vdd [dict get $context vdd]
    set time [dict get $units time]
    set energy [dict get $units energy]
    set capacitance [dict get $units capacitance]

    set tables {}
    set si_slews [lmap slew $slews {::imarga::format_number [expr {$slew * $time}]}]
    set si_loads [lmap load $loads {::imarga::format_number [expr {$load * $capacitance}]}]
    foreach slew $slews si_slew $si_slews {
        set rows {}
        foreach load $loads si_load $si_loads {
            set point "$si_slew $si_load"
            if {![dict exists $results points $point]} {
                ::imarga::fail $context "ngspice reported no point $point"
            }
            set get [list ::imarga::ngspice::value $context $results $point]
            ::imarga::measure::check_states $context "point $point" $vdd \
                [dict get $results points $point] $states \
                $::imarga::measure::settled_tolerance

            # delays and slews
            foreach {name keys} [dict get $figures delays] {
                dict lappend rows $name [expr {[::tcl::mathfunc::max {*}[lmap key $keys {{*}$get $key}]] / $time}]
            }
            foreach {name keys} [dict get $figures transitions] {
                dict lappend rows $name [expr {[::tcl::mathfunc::max {*}[lmap key $keys {{*}$get $key}]] / $derate / $time}]
            }

            # output events, less the energy of the load where it rises
            foreach {name event rises} [dict get $figures outputs] {
                set load_energy [expr {$rises ? $si_load * $vdd * $vdd : 0.0}]
                dict lappend rows $name [expr {([::imarga::measure::event_energy $context $results \
                    $point $event $vdd] - $load_energy) / $energy}]
            }

            # input pins, with the output steady
            foreach {name event} [dict get $figures inputs] {
                dict lappend rows $name [expr {[::imarga::measure::event_energy $context $results \
                    $point $event $vdd] / $energy}]
            }
            foreach {key name sign} [dict get $figures charges] {
                set charge [expr {$sign * [{*}$get $name]}]
                if {$charge <= 0} {
                    ::imarga::fail $context "$name at point $point has the wrong sign ($charge C)"
                }
                dict lappend rows capacitance_$key [expr {$charge / $vdd / $capacitance}]
            }
        }
        dict for {name row} $rows {
            dict lappend tables $name $row
        }
    }
    return [dict create slews $slews loads $loads tables $tables sessions 1 \
        transients [expr {[llength $slews] * [llength $loads]}]]
}

# Supply energy of the period that starts at event k, less the leakage over
# the period. Leakage is the mean of the quiet currents before this event
# and before the next.
proc ::imarga::measure::event_energy {context results point k vdd} {
    set get [list ::imarga::ngspice::value $context $results $point]
    set next [expr {$k + 1}]
    set per [{*}$get per]
    set charge [expr {-[{*}$get qs_t$k]}]
    set leakage [expr {-([{*}$get il_t$k] + [{*}$get il_t$next]) / 2.0}]
    return [expr {$vdd * ($charge - $leakage * $per)}]
}

# Q at the start of the quiet window before every event, which must be on
# its rail within the settled tolerance: low after reset and before each
# rising capture, high before each falling capture and before each clear.
# A point whose output has not settled there would put the output's tail
# into the next period's leakage and energy, so it is void.
variable ::imarga::measure::flop_clear_states {
    q_w1 0  q_w2 0  q_w3 0  q_w4 1  q_w5 1  q_w6 1  q_w7 0  q_w8 0
    q_w9 0  q_w10 0 q_w11 0 q_w12 1 q_w13 1 q_w14 0 q_w15 0 q_w16 0
    q_w17 0 q_w18 1 q_w19 0 q_w20 0
}

# Q_N's levels at the same windows, opposite to Q's.
proc ::imarga::measure::inverted_states {states} {
    set result {}
    dict for {name level} $states {
        dict set result [regsub {^q_} $name qn_] [expr {1 - $level}]
    }
    return $result
}

proc ::imarga::measure::check_states {context where vdd values expected {tolerance {}}} {
    variable state_tolerance
    if {$tolerance eq ""} {
        set tolerance $state_tolerance
    }
    dict for {name level} $expected {
        if {![dict exists $values $name]} {
            ::imarga::fail $context "no state $name at $where"
        }
        set value [dict get $values $name]
        set target [expr {$level * $vdd}]
        if {abs($value - $target) > $tolerance * $vdd} {
            ::imarga::fail $context "state $name at $where is $value V, expected $target V"
        }
    }
}

# ==========================================================================
# Leakage stage
# ==========================================================================

# One operating point holds a copy of the cell per state, each with its own
# supply, inputs and nodesets on the storage nodes.
proc ::imarga::measure::leakage_deck {context header} {
    set cell [dict get $context cell_data]
    set vdd [dict get $context vdd]
    set values [::imarga::measure::deck_values $context $header]
    set ports [dict get $values ports]
    set supplies [dict get $context kit_data supplies]
    set lines {}
    set echoes {}
    set index 0
    foreach state [dict get $cell leakage_states] {
        incr index
        set nets {}
        foreach port $ports {
            if {[dict exists $supplies $port]} {
                if {[dict get $supplies $port] eq "vdd"} {
                    lappend nets supply_$index
                } else {
                    lappend nets 0
                }
            } elseif {$port in [::imarga::measure::outputs $cell]} {
                lappend nets s${index}_$port
            } elseif {[dict exists $state $port]} {
                lappend nets s${index}_$port
                lappend lines "v${index}_$port s${index}_$port 0 [expr {[dict get $state $port] * $vdd}]"
            } else {
                ::imarga::fail $context "leakage state $index sets no level on $port"
            }
        }
        lappend lines "vsupply_$index supply_$index 0 $vdd"
        lappend lines "x$index $nets [dict get $context cell]"
        set nodesets {}
        dict for {node level} [dict get $cell storage] {
            set q [dict get $state Q]
            set bit [expr {[string index $level 0] eq "!" ? !$q : $q}]
            lappend nodesets "v(x$index.$node)=[expr {$bit * $vdd}]"
        }
        foreach output [::imarga::measure::outputs $cell] {
            lappend nodesets "v(s${index}_$output)=[expr {[dict get $state $output] * $vdd}]"
        }
        lappend lines ".nodeset [join $nodesets { }]"
        lappend echoes "echo \"point $index\"" \
            "let i_$index = -i(vsupply_$index)" \
            "echo \"supply_current = \$&i_$index\""
        foreach output [::imarga::measure::outputs $cell] {
            set name [string tolower $output]
            lappend echoes "let ${name}_$index = v(s${index}_$output)" \
                "echo \"$name = \$&${name}_$index\""
        }
    }
    dict unset values ports
    dict unset values supply_sources
    dict set values states [join $lines \n]
    dict set values report [join $echoes \n]
    return [::imarga::deck::expand [::imarga::deck::template leakage] $values]
}

# Leakage power per state, in the library's unit, with each state's
# output checked against its rail.
proc ::imarga::measure::leakage {context} {
    variable state_tolerance
    set header [::imarga::measure::header $context]
    set units [::imarga::header::units $header]
    set vdd [dict get $context vdd]
    set deck [::imarga::measure::leakage_deck $context $header]
    set results [::imarga::ngspice::run $context [::imarga::measure::run_folder $context] $deck]
    set powers {}
    set index 0
    foreach state [dict get $context cell_data leakage_states] {
        incr index
        foreach output [::imarga::measure::outputs [dict get $context cell_data]] {
            if {![dict exists $state $output]} {
                ::imarga::fail $context "leakage state $index ($state) gives no level of $output"
            }
            set level [::imarga::ngspice::value $context $results $index [string tolower $output]]
            if {abs($level - [dict get $state $output] * $vdd) > $state_tolerance * $vdd} {
                ::imarga::fail $context "leakage state $index ($state) settled with $output at $level V"
            }
        }
        set current [::imarga::ngspice::value $context $results $index supply_current]
        if {$current <= 0} {
            ::imarga::fail $context "leakage state $index draws no supply current ($current A)"
        }
        lappend powers [list $state [expr {$current * $vdd / [dict get $units power]}]]
    }
    return [dict create states $powers]
}
