# ==========================================================================
# liberty.test  Liberty writer on made-up tables
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

# Tables of 3 slews by 2 loads whose values encode their source, so that a
# swapped table, axis or subtraction shows in the written numbers.
proc made_up_timing {} {
    set slews {0.01 0.1 1.0}
    set loads {0.001 0.01}
    set tables {}
    set code 1
    foreach name {cell_rise cell_fall rise_transition fall_transition clear_fall
                  clear_fall_transition energy_clock_q_rise energy_clock_q_fall
                  energy_clear_q_fall energy_clock_rise energy_clock_fall
                  energy_data_rise energy_data_fall energy_clear_rise energy_clear_fall
                  capacitance_clock_rise capacitance_clock_fall capacitance_data_rise
                  capacitance_data_fall capacitance_clear_rise capacitance_clear_fall} {
        set rows {}
        foreach i {0 1 2} {
            lappend rows [lmap j {0 1} {expr {$code + 0.1 * $i + 0.01 * $j}}]
        }
        dict set tables $name $rows
        incr code
    }
    return [dict create slews $slews loads $loads tables $tables]
}

proc written_library {} {
    set context [::imarga::kit::context sky130A tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4 liberty]
    dict set context timing [made_up_timing]
    dict set context leakage {states {{{RESET_B 1 CLK 0 D 1 Q 0} 0.02} {{RESET_B 0 CLK 1 D 0 Q 0} 0.04}}}
    dict set context power [power_from_timing flop_clear [dict get $context timing]]
    return [::imarga::libread::parse [::imarga::liberty::library sky130A tt_025C_1v80 [list $context]]]
}

test liberty-1 {delay tables keep their index order and values} -body {
    set table [::imarga::libread::arc_table [written_library] sky130_fd_sc_hd__dfrtp_4 Q CLK rising_edge cell_fall]
    list [dict get $table index_1] [dict get $table index_2] [lindex [dict get $table rows] 2 1]
} -result {{0.01 0.1 1} {0.001 0.01} 2.21}

test liberty-2 {the clear arc is written from its own tables} -body {
    set table [::imarga::libread::arc_table [written_library] sky130_fd_sc_hd__dfrtp_4 Q RESET_B clear fall_transition]
    lindex [dict get $table rows] 1 0
} -result 6.1

test liberty-3 {output energy excludes the input pin's own energy} -body {
    # Q rise from CLK at (1.0, 0.01): 7.21 less CLK rise at slew 1.0, first load 10.2
    # Q fall from RESET_B at (0.1, 0.001): 9.1 less RESET_B fall at slew 0.1, first load 15.1
    set library [written_library]
    set q [::imarga::libread::child [::imarga::libread::child $library cell sky130_fd_sc_hd__dfrtp_4] pin Q]
    set result {}
    foreach group [::imarga::libread::children $q internal_power] {
        set related [::imarga::libread::attribute $group related_pin]
        if {$related eq "CLK"} {
            set rows [dict get [::imarga::libread::table $library [::imarga::libread::child $group rise_power]] rows]
            lappend result CLK [format %.4f [lindex $rows 2 1]]
        } else {
            set rows [dict get [::imarga::libread::table $library [::imarga::libread::child $group fall_power]] rows]
            lappend result $related [format %.4f [lindex $rows 1 0]]
        }
    }
    set result
} -result {CLK -2.9900 RESET_B -6.0000}

test liberty-3.1 {each output arc excludes the energy of the input's group that holds where it switches Q} -body {
    # CLK's six states each a group: rise 100 + 10 x state, fall 200 + 10 x
    # state at every slew. Q rises from RESET_B high, D high, Q low (state
    # 3) and falls from D low, Q high (state 4); RESET_B's groups fall 300
    # + 10 x state, and Q clears with CLK low and D high (state 0).
    set context [::imarga::kit::context sky130A tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4 liberty]
    dict set context timing [made_up_timing]
    dict set context leakage {states {{{RESET_B 1 CLK 0 D 1 Q 0} 0.02}}}
    set power [power_from_timing flop_clear [dict get $context timing]]
    foreach {role base} {clock 100 clear 200} {
        set whens [lmap state [dict get $::imarga::power::states flop_clear $role] {dict get $state when}]
        set index 0
        set groups [lmap when $whens {
            set group [list $when [lrepeat 3 [expr {$base + 10 * $index}]] \
                [lrepeat 3 [expr {$base + 100 + 10 * $index}]]]
            incr index
            set group
        }]
        dict set power pins $role groups $groups
    }
    dict set context power $power
    set library [::imarga::libread::parse [::imarga::liberty::library sky130A tt_025C_1v80 [list $context]]]
    set q [::imarga::libread::child [::imarga::libread::child $library cell sky130_fd_sc_hd__dfrtp_4] pin Q]
    set result {}
    foreach group [::imarga::libread::children $q internal_power] {
        foreach table {rise_power fall_power} {
            if {[::imarga::libread::children $group $table] ne ""} {
                set rows [dict get [::imarga::libread::table $library [::imarga::libread::child $group $table]] rows]
                lappend result [::imarga::libread::attribute $group related_pin] $table [format %.2f [lindex $rows 2 1]]
            }
        }
    }

    # no CLK group holding where Q rises stops
    dict set power pins clock groups [lreplace [dict get $power pins clock groups] 3 3]
    dict set context power $power
    list $result [catch {::imarga::liberty::library sky130A tt_025C_1v80 [list $context]} message] $message
} -match glob -result {{CLK rise_power -122.79 CLK fall_power -131.79 RESET_B fall_power -290.79} 1 {*0 energy groups of the CLK pin hold in the state {clear 1 data 1 output 0}, not one*}}

test liberty-4 {pin capacitance is taken at the middle slew, first load} -body {
    set library [written_library]
    set pin [::imarga::libread::child [::imarga::libread::child $library cell sky130_fd_sc_hd__dfrtp_4] pin D]
    lmap key {rise_capacitance fall_capacitance capacitance} {::imarga::libread::attribute $pin $key}
} -result {18.1 19.1 19.1}

test liberty-5 {leakage states and their mean} -body {
    set cell [::imarga::libread::child [written_library] cell sky130_fd_sc_hd__dfrtp_4]
    list [lmap group [::imarga::libread::children $cell leakage_power] {::imarga::libread::attribute $group when}] \
        [::imarga::libread::attribute $cell cell_leakage_power]
} -result {{RESET_B&!CLK&D&!Q !RESET_B&CLK&!D&!Q} 0.03}

test liberty-6 {an extrapolated corner says so in the library comment} -body {
    set context [::imarga::kit::context sky130A ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4 liberty]
    dict set context timing [made_up_timing]
    dict set context leakage {states {{{RESET_B 1 CLK 0 D 1 Q 0} 0.02}}}
    dict set context power [power_from_timing flop_clear [dict get $context timing]]
    set library [::imarga::libread::parse [::imarga::liberty::library sky130A ss_150C_1v40 [list $context]]]
    string match "*above 125 C*extrapolated*" [::imarga::libread::attribute $library comment]
} -result 1

# ==========================================================================
# Constraints
# ==========================================================================

# Constraint results whose values encode arc, table, row and column: the
# arc's number, then 0.1 for a fall table, 0.01 per related slew and
# 0.001 per constrained slew.
proc made_up_constraints {{slews {0.01 0.1 1.0}} {template flop_clear}} {
    set constraints {}
    set code 1
    foreach arc [::imarga::constraint::arcs $template] {
        set definition [::imarga::constraint::arc $template $arc]
        set pulse [::imarga::constraint::is_pulse $template $arc]
        set tables {}
        foreach table [dict get $definition tables] {
            set base [expr {$code + ($table eq "fall_constraint" ? 0.1 : 0)}]
            if {$pulse} {
                set values [lmap i {0 1 2} {expr {$base + 0.01 * $i}}]
            } else {
                set values [lmap i {0 1 2} {lmap j {0 1 2} {expr {$base + 0.01 * $i + 0.001 * $j}}}]
            }
            dict set tables $table [dict create value $values]
        }
        set results [dict create timing_type [dict get $definition timing_type] index_1 $slews tables $tables]
        if {!$pulse} {
            dict set results index_2 $slews
        }
        dict set constraints $arc $results
        incr code
    }
    return $constraints
}

proc constrained_library {{slews {0.01 0.1 1.0}}} {
    set context [::imarga::kit::context sky130A tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4 liberty]
    dict set context timing [made_up_timing]
    dict set context leakage {states {{{RESET_B 1 CLK 0 D 1 Q 0} 0.02}}}
    dict set context power [power_from_timing flop_clear [dict get $context timing]]
    dict set context constraints [made_up_constraints $slews]
    return [::imarga::libread::parse [::imarga::liberty::library sky130A tt_025C_1v80 [list $context]]]
}

test liberty-7 {each constraint table sits on its pin, related pin and timing type} -body {
    set library [constrained_library]
    set cell sky130_fd_sc_hd__dfrtp_4
    set result {}
    foreach {pin related type table i j} {
        D       CLK     setup_rising    rise_constraint 2 1
        D       CLK     hold_rising     fall_constraint 0 2
        RESET_B CLK     recovery_rising rise_constraint 1 0
        RESET_B CLK     removal_rising  rise_constraint 2 2
    } {
        set rows [dict get [::imarga::libread::arc_table $library $cell $pin $related $type $table] rows]
        lappend result [format %.3f [lindex $rows $i $j]]
    }
    foreach {pin type table i} {CLK min_pulse_width rise_constraint 1 CLK min_pulse_width fall_constraint 2
                                RESET_B min_pulse_width fall_constraint 0} {
        set rows [dict get [::imarga::libread::arc_table $library $cell $pin $pin $type $table] rows]
        lappend result [format %.3f [lindex $rows $i]]
    }
    set result
} -result {1.021 2.102 3.010 4.022 5.010 5.120 6.100}

test liberty-8 {constraint tables take related slew as index_1 from their template} -body {
    set library [constrained_library]
    set table [::imarga::libread::arc_table $library sky130_fd_sc_hd__dfrtp_4 D CLK setup_rising fall_constraint]
    set template [::imarga::libread::child $library lu_table_template setup_sky130_fd_sc_hd__dfrtp_4]
    list [::imarga::libread::attribute $template variable_1] [::imarga::libread::attribute $template variable_2] \
         [dict get $table index_1]
} -result {related_pin_transition constrained_pin_transition {0.01 0.1 1}}

test liberty-9 {each arc keeps the axes of its own grid, in its own template} -body {
    set context [::imarga::kit::context sky130A tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4 liberty]
    dict set context timing [made_up_timing]
    dict set context leakage {states {{{RESET_B 1 CLK 0 D 1 Q 0} 0.02}}}
    dict set context power [power_from_timing flop_clear [dict get $context timing]]
    set constraints [made_up_constraints]
    dict set constraints removal index_2 {0.02 0.3 1.2}
    dict set constraints recovery index_1 {0.01 0.2 1.5}
    dict set context constraints $constraints
    set library [::imarga::libread::parse [::imarga::liberty::library sky130A tt_025C_1v80 [list $context]]]
    set cell sky130_fd_sc_hd__dfrtp_4
    set removal [::imarga::libread::arc_table $library $cell RESET_B CLK removal_rising rise_constraint]
    set recovery [::imarga::libread::arc_table $library $cell RESET_B CLK recovery_rising rise_constraint]
    set hold [::imarga::libread::arc_table $library $cell D CLK hold_rising rise_constraint]
    set template [::imarga::libread::child $library lu_table_template removal_$cell]
    list [dict get $removal index_2] [dict get $recovery index_1] [dict get $hold index_2] \
         [::imarga::libread::attribute $template index_2]
} -result {{0.02 0.3 1.2} {0.01 0.2 1.5} {0.01 0.1 1} {{0.02, 0.3, 1.2}}}

test liberty-10 {a pulse-width template has one axis} -body {
    set library [constrained_library]
    set template [::imarga::libread::child $library lu_table_template pulse_clock_sky130_fd_sc_hd__dfrtp_4]
    list [::imarga::libread::attribute $template variable_1] \
         [catch {::imarga::libread::attribute $template variable_2}] \
         [catch {::imarga::libread::attribute $template index_2}]
} -result {related_pin_transition 1 1}

# ==========================================================================
# Names and shared energy
# ==========================================================================

test liberty-11 {a hyphen of the kit name becomes an underscore} -body {
    list [::imarga::liberty::name ihp-sg13g2 typ_1p20V_25C] [::imarga::liberty::name sky130A tt_025C_1v80]
} -result {imarga_ihp_sg13g2_typ_1p20V_25C imarga_sky130A_tt_025C_1v80}

test liberty-12 {each row loses half of its own first value} -body {
    ::imarga::liberty::shared {{2 3 5} {7 11 13} {17 19 23}}
} -result {{1.0 2.0 4.0} {3.5 7.5 9.5} {8.5 10.5 14.5}}

# Event energy E(Q load, Q_N load) = row + 3 Q load + 5 Q_N load over a
# 3 by 3 grid. Q's sweep holds Q_N at the first load and Q_N's sweep holds
# Q there, so both sweeps share E(first, first) in their first column.
test liberty-13 {Q at one load plus Q_N at another is the event energy less the shared point} -body {
    set loads {0.5 2 8}
    set rows {10 20 40}
    set q_sweep [lmap row $rows {lmap load $loads {expr {$row + 3 * $load + 5 * 0.5}}}]
    set qn_sweep [lmap row $rows {lmap load $loads {expr {$row + 3 * 0.5 + 5 * $load}}}]
    set q_table [::imarga::liberty::shared $q_sweep]
    set qn_table [::imarga::liberty::shared $qn_sweep]
    set misses {}
    foreach row $rows q_row $q_table qn_row $qn_table q_energy $q_sweep qn_energy $qn_sweep {
        set common [lindex $q_energy 0]
        if {$common != [lindex $qn_energy 0]} {
            lappend misses "row $row: sweeps differ at the first load"
        }
        foreach i {0 1 2} {
            foreach j {0 1 2} {
                set sum [expr {[lindex $q_row $i] + [lindex $qn_row $j]}]
                set expected [expr {[lindex $q_energy $i] + [lindex $qn_energy $j] - $common}]
                if {$sum != $expected} {
                    lappend misses "row $row, Q load $i, Q_N load $j: $sum against $expected"
                }
            }
        }
    }
    list [llength $q_table] $misses
} -result {3 {}}

test liberty-14 {a row with a non-number fails} -body {
    list [catch {::imarga::liberty::shared {{1 2 3} {4 five 6}}}] \
         [catch {::imarga::liberty::shared {{1 2 3} {four 5 6}}}]
} -result {1 1}

# ==========================================================================
# Latch
# ==========================================================================

# Latch tables of 3 slews by 2 loads, each value its table's number plus
# 0.1 per slew and 0.01 per load
proc made_up_latch_timing {} {
    set tables {}
    set code 1
    foreach name {data_cell_rise data_cell_fall data_rise_transition data_fall_transition
                  cell_rise cell_fall rise_transition fall_transition
                  energy_data_q_rise energy_data_q_fall energy_clock_q_rise energy_clock_q_fall
                  energy_clock_rise energy_clock_fall energy_data_rise energy_data_fall
                  capacitance_clock_rise capacitance_clock_fall
                  capacitance_data_rise capacitance_data_fall} {
        dict set tables $name [lmap i {0 1 2} {lmap j {0 1} {expr {$code + 0.1 * $i + 0.01 * $j}}}]
        incr code
    }
    return [dict create slews {0.01 0.1 1.0} loads {0.001 0.01} tables $tables]
}

proc latch_library {kit corner cell} {
    set context [::imarga::kit::context $kit $corner $cell liberty]
    dict set context timing [made_up_latch_timing]
    dict set context leakage {states {{{GATE 1 D 0 Q 0} 0.01} {{GATE 0 D 1 Q 0} 0.02}}}
    dict set context power [power_from_timing latch [dict get $context timing]]
    dict set context constraints [made_up_constraints {0.01 0.1 1.0} latch]
    return [::imarga::libread::parse [::imarga::liberty::library $kit $corner [list $context]]]
}

# Each timing group of a cell as its pin, related pin, timing type, timing
# sense where it has one, and table groups
proc timing_groups {library cell} {
    set found {}
    foreach pin [::imarga::libread::children [::imarga::libread::child $library cell $cell] pin] {
        foreach timing [::imarga::libread::children $pin timing] {
            set sense -
            if {![catch {::imarga::libread::attribute $timing timing_sense} value]} {
                set sense $value
            }
            lappend found [list [dict get $pin name] \
                [::imarga::libread::attribute $timing related_pin] \
                [::imarga::libread::attribute $timing timing_type] $sense \
                [lmap group [dict get $timing groups] {dict get $group type}]]
        }
    }
    return $found
}

set one_latch [file join $::imarga::root tests cases one_latch.lib]

test liberty-15 {the closing edge of a high-transparent latch is named falling in one_latch.lib} -body {
    set library [::imarga::libread::parse [::imarga::read_file $one_latch] $one_latch]
    lsearch -all -inline -index 0 [timing_groups $library sky130_fd_sc_hd__dlxtp_1] D
} -result {{D GATE setup_falling - {rise_constraint fall_constraint}} {D GATE hold_falling - {rise_constraint fall_constraint}}}

test liberty-16 {the GATE pulse width of one_latch.lib has a rise constraint only} -body {
    set library [::imarga::libread::parse [::imarga::read_file $one_latch] $one_latch]
    lsearch -all -inline -index 0 [timing_groups $library sky130_fd_sc_hd__dlxtp_1] GATE
} -result {{GATE GATE min_pulse_width - rise_constraint}}

test liberty-17 {the latch group of one_latch.lib has enable GATE and data_in D} -body {
    set library [::imarga::libread::parse [::imarga::read_file $one_latch] $one_latch]
    set latch [::imarga::libread::child [::imarga::libread::child $library cell sky130_fd_sc_hd__dlxtp_1] latch]
    list [dict get $latch arguments] [dict get $latch attributes]
} -result {{IQ IQ_N} {enable GATE data_in D}}

test liberty-18 {one_latch.lib names its generator and is what the generator writes now} -body {
    set folder [file join $::imarga::root build test liberty]
    file delete -force [file join $folder one_latch.lib]
    exec [info nameofexecutable] [file join $::imarga::root tests cases one_latch.tcl] $folder
    set committed [::imarga::read_file $one_latch]
    list [lindex [split $committed \n] 0] \
        [expr {$committed eq [::imarga::read_file [file join $folder one_latch.lib]]}]
} -result {{/* Generated by 'tclsh tests/cases/one_latch.tcl', which runs ::imarga::liberty::library on made-up tables. */} 1}

test liberty-19 {the writer gives a latch exactly its timing types, in both kits} -body {
    lmap {kit corner cell} {sky130A tt_025C_1v80 sky130_fd_sc_hd__dlxtp_1
                            ihp-sg13g2 typ_1p20V_25C sg13g2_dlhq_1} {
        timing_groups [latch_library $kit $corner $cell] $cell
    }
} -result [lrepeat 2 [list \
    {GATE GATE min_pulse_width - rise_constraint} \
    {D GATE setup_falling - {rise_constraint fall_constraint}} \
    {D GATE hold_falling - {rise_constraint fall_constraint}} \
    {Q D combinational positive_unate {cell_rise rise_transition cell_fall fall_transition}} \
    {Q GATE rising_edge non_unate {cell_rise rise_transition cell_fall fall_transition}}]]

# D to Q comes from the data tables and GATE to Q from the others. Setup
# is the first constraint arc (1), hold the second (2) and the pulse width
# the third (3).
test liberty-20 {each latch table sits on its own arc} -body {
    set library [latch_library sky130A tt_025C_1v80 sky130_fd_sc_hd__dlxtp_1]
    set cell sky130_fd_sc_hd__dlxtp_1
    set result {}
    foreach {pin related type table i j} {
        Q D    combinational cell_rise       2 1
        Q D    combinational fall_transition 1 0
        Q GATE rising_edge   cell_fall       0 1
        Q GATE rising_edge   rise_transition 2 0
        D GATE setup_falling rise_constraint 2 1
        D GATE setup_falling fall_constraint 0 2
        D GATE hold_falling  rise_constraint 1 1
        D GATE hold_falling  fall_constraint 2 0
    } {
        set rows [dict get [::imarga::libread::arc_table $library $cell $pin $related $type $table] rows]
        lappend result [format %.3f [lindex $rows $i $j]]
    }
    set rows [dict get [::imarga::libread::arc_table $library $cell GATE GATE min_pulse_width rise_constraint] rows]
    lappend result [format %.3f [lindex $rows 2]]
} -result {1.210 4.100 6.010 7.200 1.021 1.102 2.011 2.120 3.020}

test liberty-21 {a latch without the pulse-width results stops the writer} -body {
    set context [::imarga::kit::context sky130A tt_025C_1v80 sky130_fd_sc_hd__dlxtp_1 liberty]
    dict set context timing [made_up_latch_timing]
    dict set context leakage {states {{{GATE 1 D 0 Q 0} 0.01}}}
    dict set context power [power_from_timing latch [dict get $context timing]]
    dict set context constraints [made_up_constraints {0.01 0.1 1.0} latch]
    dict unset context constraints pulse_clock tables rise_constraint
    ::imarga::liberty::library sky130A tt_025C_1v80 [list $context]
} -returnCodes error -match glob -result {imarga: sky130_fd_sc_hd__dlxtp_1 tt_025C_1v80 liberty: the pulse_clock results have no rise_constraint}

test liberty-22 {a library with some constraint arcs names them in its comment and generator line} -body {
    set result {}
    foreach arcs {{hold} {} {setup hold recovery removal pulse_clock pulse_clear}} {
        set context [::imarga::kit::context sky130A ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4 liberty]
        dict set context timing [made_up_timing]
        dict set context leakage {states {{{RESET_B 1 CLK 0 D 1 Q 0} 0.02}}}
        dict set context power [power_from_timing flop_clear [dict get $context timing]]
        dict set context constraints [dict filter [made_up_constraints] script {arc results} {
            expr {$arc in $arcs}
        }]
        set text [::imarga::liberty::library sky130A ss_150C_1v40 [list $context]]
        set library [::imarga::libread::parse $text]
        set comment [::imarga::libread::attribute $library comment]
        lappend result [lindex [regexp -inline {(It holds no constraint tables\.|Of the constraints[^.]*\.)?$} $comment] 0] \
            [regexp -inline {liberty -arcs "[^"]*"} [lindex [split $text \n] 0]]
    }
    set result
} -result {{Of the constraints of its cells it holds hold_rising only.} {{liberty -arcs "hold"}} {It holds no constraint tables.} {{liberty -arcs ""}} {} {{liberty -arcs "hold pulse_clear pulse_clock recovery removal setup"}}}

# ==========================================================================
# Scan flop
# ==========================================================================

proc made_up_scan_timing {} {
    set tables {}
    set code 1
    foreach name {cell_rise cell_fall rise_transition fall_transition
                  energy_clock_q_rise energy_clock_q_fall energy_clock_rise energy_clock_fall
                  energy_data_rise energy_data_fall energy_scan_data_rise energy_scan_data_fall
                  energy_scan_enable_rise energy_scan_enable_fall
                  capacitance_clock_rise capacitance_clock_fall capacitance_data_rise capacitance_data_fall
                  capacitance_scan_data_rise capacitance_scan_data_fall
                  capacitance_scan_enable_rise capacitance_scan_enable_fall} {
        dict set tables $name [lmap i {0 1 2} {lmap j {0 1} {expr {$code + 0.1 * $i + 0.01 * $j}}}]
        incr code
    }
    return [dict create slews {0.01 0.1 1.0} loads {0.001 0.01} tables $tables]
}

proc scan_library {} {
    set context [::imarga::kit::context sky130A tt_025C_1v80 sky130_fd_sc_hd__sdfxtp_1 liberty]
    dict set context timing [made_up_scan_timing]
    dict set context leakage {states {{{CLK 0 D 1 SCD 0 SCE 1 Q 0} 0.02}}}
    dict set context power [power_from_timing flop_scan [dict get $context timing]]
    dict set context constraints [made_up_constraints {0.01 0.1 1.0} flop_scan]
    return [::imarga::libread::parse [::imarga::liberty::library sky130A tt_025C_1v80 [list $context]]]
}

test liberty-23 {each scan constraint sits on its own pin with the when condition it was measured under, SCE's with none} -body {
    set library [scan_library]
    set cell [::imarga::libread::child $library cell sky130_fd_sc_hd__sdfxtp_1]
    set result {}
    foreach pin {D SCD SCE CLK} {
        foreach timing [::imarga::libread::children [::imarga::libread::child $cell pin $pin] timing] {
            set when -
            catch {set when [::imarga::libread::attribute $timing when]}
            set rows [dict get [::imarga::libread::table $library [::imarga::libread::child $timing rise_constraint]] rows]
            lappend result [list $pin [::imarga::libread::attribute $timing timing_type] $when \
                [format %.3f [lindex [concat {*}$rows] 0]]]
        }
    }
    join $result \n
} -result [join {
    {D setup_rising !SCE 1.000}
    {D hold_rising !SCE 2.000}
    {SCD setup_rising SCE 3.000}
    {SCD hold_rising SCE 4.000}
    {SCE setup_rising - 5.000}
    {SCE hold_rising - 6.000}
    {CLK min_pulse_width - 7.000}
} \n]

test liberty-24 {the scan mux, each pin's role in it and the test cell} -body {
    set cell [::imarga::libread::child [scan_library] cell sky130_fd_sc_hd__sdfxtp_1]
    set test_cell [::imarga::libread::child $cell test_cell]
    list [::imarga::libread::attribute [::imarga::libread::child $cell ff] next_state] \
        [lmap pin {D SCD SCE} {::imarga::libread::attribute [::imarga::libread::child $cell pin $pin] nextstate_type}] \
        [::imarga::libread::attribute [::imarga::libread::child $test_cell ff] next_state] \
        [lmap pin {SCD SCE Q} {::imarga::libread::attribute [::imarga::libread::child $test_cell pin $pin] signal_type}]
} -result {{(D&!SCE) | (SCD&SCE)} {data scan_in scan_enable} D {test_scan_in test_scan_enable test_scan_out}}

test liberty-25 {Q's energy is the capture's less the clock pin's, and each scan pin keeps its own tables} -body {
    set library [scan_library]
    set cell [::imarga::libread::child $library cell sky130_fd_sc_hd__sdfxtp_1]
    set power [::imarga::libread::child [::imarga::libread::child $cell pin Q] internal_power]
    set rise [dict get [::imarga::libread::table $library [::imarga::libread::child $power rise_power]] rows]
    set sce [::imarga::libread::child $cell pin SCE]
    list [format %.3f [lindex $rise 1 1]] \
        [::imarga::libread::attribute $sce rise_capacitance] \
        [dict get [::imarga::libread::table $library [::imarga::libread::child \
            [::imarga::libread::child $sce internal_power] fall_power]] rows]
} -result {-1.990 21.1 {14 14.1 14.2}}

test liberty-26 {a pin whose states differ takes one internal_power group per state, each with its when} -body {
    set context [::imarga::kit::context sky130A tt_025C_1v80 sky130_fd_sc_hd__sdfxtp_1 liberty]
    dict set context timing [made_up_scan_timing]
    dict set context leakage {states {{{CLK 0 D 1 SCD 0 SCE 1 Q 0} 0.02}}}
    set power [power_from_timing flop_scan [dict get $context timing]]
    set whens {{clock 0 scan_enable 0} {clock 0 scan_enable 1} {clock 1}}
    dict set power pins data groups [::imarga::power::groups $whens \
        {{0.30 0.31 0.32} {0.01 0.01 0.01} {0.08 0.08 0.09}} {{0.40 0.41 0.42} {0.02 0.02 0.02} {0.10 0.11 0.11}}]
    dict set context power $power
    set library [::imarga::libread::parse [::imarga::liberty::library sky130A tt_025C_1v80 [list $context]]]
    set pin [::imarga::libread::child [::imarga::libread::child $library cell sky130_fd_sc_hd__sdfxtp_1] pin D]
    lmap group [::imarga::libread::children $pin internal_power] {
        list [::imarga::libread::attribute $group when] \
            [lindex [dict get [::imarga::libread::table $library [::imarga::libread::child $group fall_power]] rows] 2]
    }
} -result {{!CLK&!SCE 0.42} {!CLK&SCE 0.02} {CLK 0.11}}

test liberty-27 {pin energies taken at other slews than the timing tables stop the writer} -body {
    set context [::imarga::kit::context sky130A tt_025C_1v80 sky130_fd_sc_hd__sdfxtp_1 liberty]
    dict set context timing [made_up_scan_timing]
    dict set context leakage {states {{{CLK 0 D 1 SCD 0 SCE 1 Q 0} 0.02}}}
    dict set context power [dict replace [power_from_timing flop_scan [dict get $context timing]] slews {0.01 0.1 1.5}]
    ::imarga::liberty::library sky130A tt_025C_1v80 [list $context]
} -returnCodes error -match glob -result {*pin energy results were not taken at the timing slews*}


# ==========================================================================
# Arcs of one cell rebuilt into a committed library
# ==========================================================================

# A library of two latches, each with a setup and a hold group on D whose
# values carry the given tag, and a template of the given slews
proc two_latch_library {first_note tag slews} {
    set cells {}
    foreach cell {one_latch two_latch} {
        set groups {}
        foreach type {setup_falling hold_falling} {
            append groups "            timing () {\n                related_pin : \"GATE\";\n\
                timing_type : $type;\n                rise_constraint (hold_$cell) {\n\
                    values (\"$tag.$cell.$type\");\n                }\n            }\n"
        }
        append cells "    cell ($cell) {\n        pin (D) {\n            direction : input;\n$groups        }\n    }\n"
    }
    set templates [join [lmap cell {one_latch two_latch} {
        string cat "    lu_table_template (hold_$cell) \{\n        index_1 (\"$slews\");\n    \}\n"
    }] ""]
    return "/* $first_note */\n/* Input kits/x.tcl sha1 00 */\nlibrary (x) {\n$templates$cells}\n"
}

test liberty-28 {the named groups of one cell are taken from the built library, with a note after the first line} -body {
    set committed [two_latch_library old old "0.01, 1.5"]
    set built [two_latch_library new new "0.01, 1.5"]
    set text [::imarga::liberty::replace_timing $committed committed $built built two_latch \
        {{D setup_falling} {D hold_falling}} "from built at commit abc"]
    list [regexp -all -inline {values \("[^"]*"\)} $text] [lrange [split $text \n] 0 2]
} -result {{{values ("old.one_latch.setup_falling")} {values ("old.one_latch.hold_falling")} {values ("new.two_latch.setup_falling")} {values ("new.two_latch.hold_falling")}} {{/* old */} {/* Timing groups D setup_falling, D hold_falling of two_latch from built at commit abc */} {/* Input kits/x.tcl sha1 00 */}}}

test liberty-29 {a second rebuild of the same groups replaces the earlier note, and one group alone leaves the other} -body {
    set committed [two_latch_library old old "0.01, 1.5"]
    set once [::imarga::liberty::replace_timing $committed committed [two_latch_library new new "0.01, 1.5"] built \
        one_latch {{D setup_falling} {D hold_falling}} "first"]
    set twice [::imarga::liberty::replace_timing $once committed [two_latch_library again again "0.01, 1.5"] built \
        one_latch {{D setup_falling} {D hold_falling}} "second"]
    set hold [::imarga::liberty::replace_timing $committed committed [two_latch_library new new "0.01, 1.5"] built \
        one_latch {{D hold_falling}} "hold alone"]
    list [lsearch -all -inline [split $twice \n] "/\\* Timing groups*"] \
         [regexp -all -inline {values \("[^"]*one_latch[^"]*"\)} $hold]
} -result {{{/* Timing groups D setup_falling, D hold_falling of one_latch second */}} {{values ("old.one_latch.setup_falling")} {values ("new.one_latch.hold_falling")}}}

test liberty-30 {another template, a missing cell or group, or a cell with the group twice stops} -body {
    set committed [two_latch_library old old "0.01, 1.5"]
    set twice [string map {"timing_type : setup_falling;" "timing_type : hold_falling;"} $committed]
    lmap case [list \
        [list $committed [two_latch_library new new "0.01, 2.0"] two_latch hold_falling] \
        [list $committed [two_latch_library new new "0.01, 1.5"] three_latch hold_falling] \
        [list $committed [two_latch_library new new "0.01, 1.5"] two_latch recovery_rising] \
        [list $twice [two_latch_library new new "0.01, 1.5"] one_latch hold_falling]] {
        lassign $case old new cell type
        catch {::imarga::liberty::replace_timing $old committed $new built $cell [list [list D $type]] note} message
        regsub {^imarga: } $message ""
    }
} -result {{the template hold_two_latch of committed and built differ} {built has no cell three_latch} {built holds 0 recovery_rising groups of two_latch pin D, not one} {committed holds 2 hold_falling groups of one_latch pin D, not one}}

# The scan flop's library text, SCE's setup and hold values raised by
# the given amount
proc scan_library_text {raise} {
    set context [::imarga::kit::context sky130A tt_025C_1v80 sky130_fd_sc_hd__sdfxtp_1 liberty]
    dict set context timing [made_up_scan_timing]
    dict set context leakage {states {{{CLK 0 D 1 SCD 0 SCE 1 Q 0} 0.02}}}
    dict set context power [power_from_timing flop_scan [dict get $context timing]]
    set constraints [made_up_constraints {0.01 0.1 1.0} flop_scan]
    foreach arc {enable_setup enable_hold} {
        foreach table {rise_constraint fall_constraint} {
            dict set constraints $arc tables $table value [lmap row [dict get $constraints $arc tables $table value] {
                lmap value $row {expr {$value + $raise}}
            }]
        }
    }
    dict set context constraints $constraints
    return [::imarga::liberty::library sky130A tt_025C_1v80 [list $context]]
}

test liberty-31 {SCE's setup and hold of a scan flop are replaced on SCE alone, where D and SCD carry the same timing types} -body {
    set text [::imarga::liberty::replace_timing [scan_library_text 0] committed [scan_library_text 10] built \
        sky130_fd_sc_hd__sdfxtp_1 {{SCE setup_rising} {SCE hold_rising}} "rebuilt"]
    set cell [::imarga::libread::child [::imarga::libread::parse $text] cell sky130_fd_sc_hd__sdfxtp_1]
    set library [::imarga::libread::parse $text]
    set result {}
    foreach pin {D SCD SCE} {
        foreach timing [::imarga::libread::children [::imarga::libread::child $cell pin $pin] timing] {
            set rows [dict get [::imarga::libread::table $library [::imarga::libread::child $timing rise_constraint]] rows]
            lappend result [list $pin [::imarga::libread::attribute $timing timing_type] [format %.3f [lindex $rows 0 0]]]
        }
    }
    list $result [lindex [split $text \n] 1] \
         [catch {::imarga::liberty::replace_timing [scan_library_text 0] committed [scan_library_text 10] built \
             sky130_fd_sc_hd__sdfxtp_1 {{SCE setup_falling}} "x"} message] $message \
         [catch {::imarga::liberty::replace_timing [scan_library_text 0] committed [scan_library_text 10] built \
             sky130_fd_sc_hd__sdfxtp_1 {{SCX setup_rising}} "x"} message] $message
} -result {{{D setup_rising 1.000} {D hold_rising 2.000} {SCD setup_rising 3.000} {SCD hold_rising 4.000} {SCE setup_rising 15.000} {SCE hold_rising 16.000}} {/* Timing groups SCE setup_rising, SCE hold_rising of sky130_fd_sc_hd__sdfxtp_1 rebuilt */} 1 {imarga: built holds 0 setup_falling groups of sky130_fd_sc_hd__sdfxtp_1 pin SCE, not one} 1 {imarga: built has no pin SCX in cell sky130_fd_sc_hd__sdfxtp_1}}

cleanupTests
