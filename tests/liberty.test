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
    set library [::imarga::libread::parse [::imarga::liberty::library sky130A ss_150C_1v40 [list $context]]]
    string match "*above 125 C*extrapolated*" [::imarga::libread::attribute $library comment]
} -result 1

cleanupTests
