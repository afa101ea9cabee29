# ==========================================================================
# libread.test  Reader of the written Liberty
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set library_text {
/* test library written for the reader */
library (test_lib) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (delay_3x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.1, 0.4, 1.0");
        index_2 ("0.002, 0.05");
    }
    cell (test_dff) {
        area : 10.5;
        pin (D) {
            direction : input;
            rise_capacitance : 0.0021;
        }
        pin (Q) {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay_3x2) {
                    values ("0.20, 0.55", \
                            "0.24, 0.61", \
                            "0.33, 0.78");
                }
            }
        }
    }
}
}

test libread-1 {an arc table takes its index from the template} -body {
    set library [::imarga::libread::parse $library_text]
    set table [::imarga::libread::arc_table $library test_dff Q CLK rising_edge cell_rise]
    list [dict get $table index_1] [dict get $table index_2] [lindex [dict get $table rows] 2 1]
} -result {{0.1 0.4 1.0} {0.002 0.05} 0.78}

test libread-2 {attributes are read} -body {
    set library [::imarga::libread::parse $library_text]
    ::imarga::libread::attribute [::imarga::libread::child [::imarga::libread::child $library cell test_dff] pin D] rise_capacitance
} -result 0.0021

test libread-3 {an unclosed group fails} -body {
    ::imarga::libread::parse [string range [string trimright $library_text] 0 end-1]
} -returnCodes error -match glob -result {*not closed*}

test libread-4 {a row of the wrong length fails} -body {
    set library [::imarga::libread::parse [string map {"0.24, 0.61" "0.24"} $library_text]]
    ::imarga::libread::arc_table $library test_dff Q CLK rising_edge cell_rise
} -returnCodes error -match glob -result {*row of 1*}

test libread-5 {a missing arc fails} -body {
    set library [::imarga::libread::parse $library_text]
    ::imarga::libread::arc_table $library test_dff Q RESET_B clear cell_fall
} -returnCodes error -match glob -result {*no clear arc from RESET_B*}

test libread-6 {a garbled number fails} -body {
    set library [::imarga::libread::parse [string map {"0.33, 0.78" "0.33, O.78"} $library_text]]
    ::imarga::libread::arc_table $library test_dff Q CLK rising_edge cell_rise
} -returnCodes error -match glob -result {*not a number*}

test libread-7 {an attribute without its semicolon fails} -body {
    ::imarga::libread::parse [string map {"area : 10.5;" "area : 10.5"} $library_text]
} -returnCodes error -match glob -result {*not ended by ';'*}

cleanupTests
