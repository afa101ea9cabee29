# ==========================================================================
# path.test  Flop-to-flop arrival and setup slack, STA reading and lookups
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]
if {![namespace exists ::imarga::path]} {
    source [file join $::imarga::root tcl imarga path.tcl]
}

proc path_context {} {
    return [dict create kit sky130A corner tt_025C_1v80 cell sky130_fd_sc_hd__dfrtp_4 stage path]
}

proc row_passes {result edge} {
    foreach row [dict get $result rows] {
        if {[lindex $row 1] eq $edge} {
            return [lindex $row end]
        }
    }
    error "no row $edge"
}

# ==========================================================================
# Bound
# ==========================================================================

test path-1.1 {10.1 % over fails, 9.9 % over passes} -body {
    set result [::imarga::path::compare sky130_fd_sc_hd__dfrtp_4 {
        {tt_025C_1v80 rise 0.5505 0.5}
        {tt_025C_1v80 fall 0.5495 0.5}
    }]
    list [row_passes $result rise] [row_passes $result fall] [dict get $result pass]
} -result {0 1 0}

test path-1.2 {10.1 % under fails, 9.9 % under passes} -body {
    set result [::imarga::path::compare sky130_fd_sc_hd__dfrtp_4 {
        {ss_150C_1v40 rise 0.4495 0.5}
        {ss_150C_1v40 fall 0.4505 0.5}
    }]
    list [row_passes $result rise] [row_passes $result fall] [dict get $result pass]
} -result {0 1 0}

test path-1.3 {9.9 % either way passes the corner} -body {
    dict get [::imarga::path::compare sky130_fd_sc_hd__dfrtp_4 {
        {tt_025C_1v80 rise 1.099 1.0}
        {tt_025C_1v80 fall 0.901 1.0}
    }] pass
} -result 1

# ==========================================================================
# Worst row
# ==========================================================================

test path-2.1 {worst row in either order, larger error positive} -body {
    set first  {tt_025C_1v80 rise 1.05 1.0}
    set second {tt_025C_1v80 fall 0.97 1.0}
    list [lindex [dict get [::imarga::path::compare sky130_fd_sc_hd__dfrtp_4 [list $first $second]] worst] 1] \
         [lindex [dict get [::imarga::path::compare sky130_fd_sc_hd__dfrtp_4 [list $second $first]] worst] 1]
} -result {rise rise}

test path-2.2 {worst row in either order, larger error negative} -body {
    set first  {tt_025C_1v80 rise 1.02 1.0}
    set second {tt_025C_1v80 fall 0.94 1.0}
    list [lindex [dict get [::imarga::path::compare sky130_fd_sc_hd__dfrtp_4 [list $first $second]] worst] 1] \
         [lindex [dict get [::imarga::path::compare sky130_fd_sc_hd__dfrtp_4 [list $second $first]] worst] 1]
} -result {fall fall}

# ==========================================================================
# Void ngspice values
# ==========================================================================

test path-3.1 {zero ngspice arrival fails} -body {
    ::imarga::path::compare sky130_fd_sc_hd__dfrtp_4 {{tt_025C_1v80 rise 0.41 0}}
} -returnCodes error -match glob -result {*tt_025C_1v80 path*zero*}

test path-3.2 {missing ngspice arrival fails} -body {
    ::imarga::path::compare sky130_fd_sc_hd__dfrtp_4 {{tt_025C_1v80 rise 0.41}}
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__dfrtp_4 tt_025C_1v80 path*}

test path-3.3 {garbled ngspice arrival fails} -body {
    ::imarga::path::compare sky130_fd_sc_hd__dfrtp_4 {{tt_025C_1v80 fall 0.41 4.1e-1x}}
} -returnCodes error -match glob -result {*not a number*}

test path-3.4 {empty ngspice arrival fails} -body {
    ::imarga::path::compare sky130_fd_sc_hd__dfrtp_4 {{tt_025C_1v80 fall 0.41 {}}}
} -returnCodes error -match glob -result {*not a number*}

# ==========================================================================
# STA output
# ==========================================================================

set sta_good {OpenSTA 3.1.0
This program comes with ABSOLUTELY NO WARRANTY; for details type `show_warranty'.
clock_period = 3.000000
clock_slew_rise = 0.100000
arrival_rise = 0.411447
arrival_fall = 0.505315
d_slew_rise = 0.046034
setup_time_rise = 0.098406
setup_required_rise = 2.901594
setup_slack_rise = 2.490147
d_slew_fall = 0.057565
setup_time_fall = 0.200456
setup_required_fall = 2.799544
setup_slack_fall = 2.294229
}

test path-4.1 {STA output read} -body {
    set timing [::imarga::path::parse_sta [path_context] $sta_good]
    list [dict get $timing clock_slew] [dict get $timing period] [dict get $timing arrival] \
        [dict get $timing d_slew fall] [dict get $timing setup rise] \
        [dict get $timing required fall] [dict get $timing slack]
} -result {0.100000 3.000000 {rise 0.411447 fall 0.505315} 0.057565 0.098406 2.799544 {rise 2.490147 fall 2.294229}}

test path-4.2 {garbled STA arrival fails} -body {
    ::imarga::path::parse_sta [path_context] [string map {0.505315 0.50x315} $sta_good]
} -returnCodes error -match glob -result {*tt_025C_1v80 path*arrival_fall has no value*}

test path-4.3 {missing STA arrival fails} -body {
    ::imarga::path::parse_sta [path_context] [string map {"arrival_rise = 0.411447\n" ""} $sta_good]
} -returnCodes error -match glob -result {*gives no arrival_rise*}

test path-4.4 {STA warning fails} -body {
    ::imarga::path::parse_sta [path_context] "Warning: flop_to_flop.v line 12, module not found\n$sta_good"
} -returnCodes error -match glob -result {*line 1: Warning*}

test path-4.5 {STA arrival given twice fails} -body {
    ::imarga::path::parse_sta [path_context] "$sta_good\narrival_fall = 0.5\n"
} -returnCodes error -match glob -result {*arrival_fall twice*}

test path-4.6 {missing STA setup slack fails} -body {
    ::imarga::path::parse_sta [path_context] [string map {"setup_slack_fall = 2.294229\n" ""} $sta_good]
} -returnCodes error -match glob -result {*gives no setup_slack_fall*}

test path-4.7 {garbled STA setup time fails} -body {
    ::imarga::path::parse_sta [path_context] [string map {0.098406 0.0984o6} $sta_good]
} -returnCodes error -match glob -result {*line 8: setup_time_rise has no value ('0.0984o6')*}

test path-4.8 {STA warning among the setup lines fails} -body {
    ::imarga::path::parse_sta [path_context] [string map \
        {"d_slew_fall" "Warning: liberty line 210, setup_rising table has no index_2.\nd_slew_fall"} $sta_good]
} -returnCodes error -match glob -result {*line 11: Warning: liberty line 210*}

test path-4.9 {empty STA clock period fails} -body {
    ::imarga::path::parse_sta [path_context] [string map {"clock_period = 3.000000" "clock_period = "} $sta_good]
} -returnCodes error -match glob -result {*clock_period has no value ('')*}

# ==========================================================================
# STA consistency
# ==========================================================================

test path-5.1 {consistent STA run passes} -body {
    ::imarga::path::check_sta [path_context] [::imarga::path::parse_sta [path_context] $sta_good] 0.1 3
} -result {}

test path-5.2 {STA clock period other than asked fails} -body {
    ::imarga::path::check_sta [path_context] [::imarga::path::parse_sta [path_context] $sta_good] 0.1 2.5
} -returnCodes error -match glob -result {*clock period is 3.000000, not 2.5*}

test path-5.3 {required time 3 units off the period less the setup fails} -body {
    ::imarga::path::check_sta [path_context] [::imarga::path::parse_sta [path_context] \
        [string map {"setup_required_fall = 2.799544" "setup_required_fall = 2.799541"} $sta_good]] 0.1 3
} -returnCodes error -match glob -result {*required time 2.799541 of the fall edge*}

test path-5.4 {slack 3 units off the required time less the arrival fails} -body {
    ::imarga::path::check_sta [path_context] [::imarga::path::parse_sta [path_context] \
        [string map {"setup_slack_rise = 2.490147" "setup_slack_rise = 2.490150"} $sta_good]] 0.1 3
} -returnCodes error -match glob -result {*slack 2.490150 of the rise edge*}

test path-5.5 {slack 1 unit off, rounding of printed values, passes} -body {
    ::imarga::path::check_sta [path_context] [::imarga::path::parse_sta [path_context] \
        [string map {"setup_slack_rise = 2.490147" "setup_slack_rise = 2.490148"} $sta_good]] 0.1 3
} -result {}

# ==========================================================================
# Hand lookup
# ==========================================================================

set made_up_liberty {
library (made_up) {
    time_unit : "1ns";
    cell (sky130_fd_sc_hd__dfrtp_4) {
        pin (D) {
            direction : input;
            rise_capacitance : 0.004;
            fall_capacitance : 0.002;
        }
        pin (Q) {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay_made_up) {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.001, 0.003, 0.009");
                    values ("0.30, 0.35, 0.50", \
                            "0.33, 0.39, 0.56", \
                            "0.40, 0.47, 0.66");
                }
                cell_fall (delay_made_up) {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.001, 0.003, 0.009");
                    values ("0.20, 0.28, 0.45", \
                            "0.24, 0.31, 0.52", \
                            "0.29, 0.38, 0.61");
                }
            }
        }
    }
}
}

test path-6.1 {hand arrival, rise, off both grids} -body {
    set library [::imarga::libread::parse $made_up_liberty]
    set value [::imarga::path::hand_arrival $library sky130_fd_sc_hd__dfrtp_4 0.25 rise]

    # slew 0.25 is a quarter of the way from 0.2 to 0.4, and D rise
    # capacitance 0.004 a sixth of the way from 0.003 to 0.009
    set low  [expr {0.39 + (0.56 - 0.39) / 6.0}]
    set high [expr {0.47 + (0.66 - 0.47) / 6.0}]
    set expected [expr {$low + 0.25 * ($high - $low)}]
    list [expr {abs($value - $expected) < 1e-9}] [format %.9f $expected]
} -result {1 0.439166667}

test path-6.2 {hand arrival, fall, takes the fall capacitance} -body {
    set library [::imarga::libread::parse $made_up_liberty]
    set value [::imarga::path::hand_arrival $library sky130_fd_sc_hd__dfrtp_4 0.15 fall]

    # slew 0.15 is halfway from 0.1 to 0.2, and D fall capacitance 0.002
    # halfway from 0.001 to 0.003
    set low  [expr {(0.20 + 0.28) / 2.0}]
    set high [expr {(0.24 + 0.31) / 2.0}]
    set expected [expr {($low + $high) / 2.0}]
    list [expr {abs($value - $expected) < 1e-9}] [format %.9f $expected]
} -result {1 0.257500000}

test path-6.3 {hand arrival of an unknown edge fails} -body {
    ::imarga::path::hand_arrival [::imarga::libread::parse $made_up_liberty] \
        sky130_fd_sc_hd__dfrtp_4 0.25 both
} -returnCodes error -match glob -result {*neither rise nor fall*}

# ==========================================================================
# Setup bound
# ==========================================================================

# Every row has a least period of 1.0 and a period of 3.0, so ngspice's
# slack is 2.0 and 0.1 of error is 10 % of the path.

test path-7.1 {setup slack 10.1 % over fails, 9.9 % over passes} -body {
    set result [::imarga::path::compare_setup sky130_fd_sc_hd__dfrtp_4 {
        {tt_025C_1v80 rise 3.0 2.101 1.0}
        {tt_025C_1v80 fall 3.0 2.099 1.0}
    }]
    list [row_passes $result rise] [row_passes $result fall] [dict get $result pass]
} -result {0 1 0}

test path-7.2 {setup slack 10.1 % under fails, 9.9 % under passes} -body {
    set result [::imarga::path::compare_setup sky130_fd_sc_hd__dfrtp_4 {
        {ss_150C_1v40 rise 3.0 1.899 1.0}
        {ss_150C_1v40 fall 3.0 1.901 1.0}
    }]
    list [row_passes $result rise] [row_passes $result fall] [dict get $result pass]
} -result {0 1 0}

test path-7.3 {setup slack 9.9 % either way passes the corner} -body {
    dict get [::imarga::path::compare_setup sky130_fd_sc_hd__dfrtp_4 {
        {tt_025C_1v80 rise 3.0 2.099 1.0}
        {tt_025C_1v80 fall 3.0 1.901 1.0}
    }] pass
} -result 1

test path-7.4 {share of the path, not of the slack} -body {
    # 0.15 of error is 5 % of a 3.0 path but 150 % of ngspice's 0.1 slack
    set row [lindex [dict get [::imarga::path::compare_setup sky130_fd_sc_hd__dfrtp_4 {
        {ss_150C_1v40 fall 3.1 0.25 3.0}
    }] rows] 0]
    list [format %.6f [lindex $row 5]] [format %.6f [lindex $row 6]] [format %.3f [lindex $row 7]] [lindex $row 8]
} -result {0.100000 0.150000 5.000 1}

test path-7.5 {zero ngspice least period fails} -body {
    ::imarga::path::compare_setup sky130_fd_sc_hd__dfrtp_4 {{tt_025C_1v80 rise 3.0 2.5 0}}
} -returnCodes error -match glob -result {*least period of the rise edge is 0*}

test path-7.6 {garbled STA slack fails} -body {
    ::imarga::path::compare_setup sky130_fd_sc_hd__dfrtp_4 {{tt_025C_1v80 fall 3.0 2.5x 0.5}}
} -returnCodes error -match glob -result {*sta slack of the fall edge is not a number*}

test path-7.7 {missing ngspice least period fails} -body {
    ::imarga::path::compare_setup sky130_fd_sc_hd__dfrtp_4 {{tt_025C_1v80 fall 3.0 2.5}}
} -returnCodes error -match glob -result {*tt_025C_1v80 path*is not corner, edge, period*}

# ==========================================================================
# Worst setup row and governing criterion
# ==========================================================================

test path-8.1 {worst setup row in either order, larger error positive} -body {
    set first  {tt_025C_1v80 rise 3.0 2.06 1.0}
    set second {tt_025C_1v80 fall 3.0 1.97 1.0}
    list [lindex [dict get [::imarga::path::compare_setup sky130_fd_sc_hd__dfrtp_4 [list $first $second]] worst] 1] \
         [lindex [dict get [::imarga::path::compare_setup sky130_fd_sc_hd__dfrtp_4 [list $second $first]] worst] 1]
} -result {rise rise}

test path-8.2 {worst setup row in either order, larger error negative} -body {
    set first  {tt_025C_1v80 rise 3.0 2.02 1.0}
    set second {tt_025C_1v80 fall 3.0 1.93 1.0}
    list [lindex [dict get [::imarga::path::compare_setup sky130_fd_sc_hd__dfrtp_4 [list $first $second]] worst] 1] \
         [lindex [dict get [::imarga::path::compare_setup sky130_fd_sc_hd__dfrtp_4 [list $second $first]] worst] 1]
} -result {fall fall}

test path-8.3 {worst setup row by share of its own path} -body {
    # 20 ps is 4 % of a 0.5 path, 30 ps is 2 % of a 1.5 path
    set first  {ss_150C_1v40 rise 3.0 2.52 0.5}
    set second {ss_150C_1v40 fall 3.0 1.53 1.5}
    list [lindex [dict get [::imarga::path::compare_setup sky130_fd_sc_hd__dfrtp_4 [list $first $second]] worst] 1] \
         [lindex [dict get [::imarga::path::compare_setup sky130_fd_sc_hd__dfrtp_4 [list $second $first]] worst] 1]
} -result {rise rise}

test path-8.4 {least period is the larger criterion, in either order} -body {
    set push_out  {push_out  {pass 4.6e-10 fail 4.595e-10}}
    set pass_fail {pass_fail {pass 4.4e-10 fail 4.395e-10}}
    list [::imarga::path::least_period [concat $push_out $pass_fail]] \
         [::imarga::path::least_period [concat $pass_fail $push_out]]
} -result {{push_out 4.6e-10} {push_out 4.6e-10}}

test path-8.5 {least period when pass-fail governs, in either order} -body {
    set push_out  {push_out  {pass 5.1e-10 fail 5.095e-10}}
    set pass_fail {pass_fail {pass 5.3e-10 fail 5.295e-10}}
    list [::imarga::path::least_period [concat $push_out $pass_fail]] \
         [::imarga::path::least_period [concat $pass_fail $push_out]]
} -result {{pass_fail 5.3e-10} {pass_fail 5.3e-10}}

# ==========================================================================
# Hand setup lookup
# ==========================================================================

# Every corner of both setup tables differs, and the hold tables, which
# must not be read, hold negative values. The rise table takes its index
# from the template.
set made_up_setup {
library (made_up) {
    time_unit : "1ns";
    lu_table_template (constraint_made_up) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 0.1, 1.0");
        index_2 ("0.01, 0.1, 1.0");
    }
    cell (sky130_fd_sc_hd__dfrtp_4) {
        pin (D) {
            direction : input;
            rise_capacitance : 0.004;
            fall_capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_made_up) {
                    values ("-0.1, -0.1, -0.1", "-0.1, -0.1, -0.1", "-0.1, -0.1, -0.1");
                }
                fall_constraint (constraint_made_up) {
                    values ("-0.1, -0.1, -0.1", "-0.1, -0.1, -0.1", "-0.1, -0.1, -0.1");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_made_up) {
                    values ("0.11, 0.13, 0.31", \
                            "0.17, 0.23, 0.43", \
                            "0.29, 0.37, 0.61");
                }
                fall_constraint (constraint_made_up) {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.01, 0.1, 1.0");
                    values ("0.21, 0.26, 0.47", \
                            "0.24, 0.33, 0.58", \
                            "0.35, 0.48, 0.79");
                }
            }
        }
        pin (Q) {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                rise_transition (delay_made_up) {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.001, 0.003, 0.009");
                    values ("0.030, 0.050, 0.110", \
                            "0.034, 0.056, 0.118", \
                            "0.042, 0.066, 0.130");
                }
                fall_transition (delay_made_up) {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.001, 0.003, 0.009");
                    values ("0.020, 0.040, 0.090", \
                            "0.026, 0.047, 0.099", \
                            "0.033, 0.058, 0.112");
                }
            }
        }
    }
}
}

test path-9.1 {hand setup, rise, off both grids} -body {
    set library [::imarga::libread::parse $made_up_setup]
    set value [::imarga::path::hand_setup $library sky130_fd_sc_hd__dfrtp_4 0.055 0.0325 rise]

    # clock slew 0.055 is halfway from 0.01 to 0.1, D slew 0.0325 a
    # quarter of the way; read the other way round it would be 0.14
    set low  [expr {0.11 + 0.25 * (0.13 - 0.11)}]
    set high [expr {0.17 + 0.25 * (0.23 - 0.17)}]
    set expected [expr {($low + $high) / 2.0}]
    list [expr {abs($value - $expected) < 1e-9}] [format %.9f $expected]
} -result {1 0.150000000}

test path-9.2 {hand setup, fall, in the last interval of both axes} -body {
    set library [::imarga::libread::parse $made_up_setup]
    set value [::imarga::path::hand_setup $library sky130_fd_sc_hd__dfrtp_4 0.55 0.325 fall]

    # clock slew 0.55 is halfway from 0.1 to 1.0, D slew 0.325 a quarter
    # of the way; read the other way round it would be 0.5
    set low  [expr {0.33 + 0.25 * (0.58 - 0.33)}]
    set high [expr {0.48 + 0.25 * (0.79 - 0.48)}]
    set expected [expr {($low + $high) / 2.0}]
    list [expr {abs($value - $expected) < 1e-9}] [format %.9f $expected]
} -result {1 0.475000000}

test path-9.3 {hand setup follows a template that names D first} -body {
    set swapped [string map {
        "variable_1 : related_pin_transition;" "variable_1 : constrained_pin_transition;"
        "variable_2 : constrained_pin_transition;" "variable_2 : related_pin_transition;"
    } $made_up_setup]
    set value [::imarga::path::hand_setup [::imarga::libread::parse $swapped] \
        sky130_fd_sc_hd__dfrtp_4 0.055 0.0325 rise]

    # D slew 0.0325 a quarter of the way along index_1, clock slew 0.055
    # halfway along index_2
    set low  [expr {(0.11 + 0.13) / 2.0}]
    set high [expr {(0.17 + 0.23) / 2.0}]
    set expected [expr {$low + 0.25 * ($high - $low)}]
    list [expr {abs($value - $expected) < 1e-9}] [format %.9f $expected]
} -result {1 0.140000000}

test path-9.4 {hand setup without a setup arc fails} -body {
    set hold_only [string map {"timing_type : setup_rising;" "timing_type : hold_falling;"} $made_up_setup]
    ::imarga::path::hand_setup [::imarga::libread::parse $hold_only] \
        sky130_fd_sc_hd__dfrtp_4 0.055 0.0325 rise
} -returnCodes error -match glob -result {*no setup_rising arc from CLK to D*}

test path-9.5 {hand setup on a template of other variables fails} -body {
    set other [string map {"variable_2 : constrained_pin_transition;" "variable_2 : total_output_net_capacitance;"} \
        $made_up_setup]
    ::imarga::path::hand_setup [::imarga::libread::parse $other] \
        sky130_fd_sc_hd__dfrtp_4 0.055 0.0325 rise
} -returnCodes error -match glob -result {*has variables related_pin_transition total_output_net_capacitance*}

test path-9.6 {hand D slew, fall, takes the fall capacitance} -body {
    set library [::imarga::libread::parse $made_up_setup]
    set value [::imarga::path::hand_data_slew $library sky130_fd_sc_hd__dfrtp_4 0.3 fall]

    # clock slew 0.3 is halfway from 0.2 to 0.4, and D fall capacitance
    # 0.002 halfway from 0.001 to 0.003
    set low  [expr {(0.026 + 0.047) / 2.0}]
    set high [expr {(0.033 + 0.058) / 2.0}]
    set expected [expr {($low + $high) / 2.0}]
    list [expr {abs($value - $expected) < 1e-9}] [format %.9f $expected]
} -result {1 0.041000000}

# ==========================================================================
# Setup criteria of one transient
# ==========================================================================

proc rise_values {args} {
    return [dict merge {q1_launch 0.01 q_launch 0.0 q_capture 0.0 q1_end 1.8 q_end 1.8
        arrival 4.1e-10 delay 4.3e-10} $args]
}

set rise_scenario {before 0 after 1}
set fall_scenario {before 1 after 0}

test path-10.1 {delay 10.1 % over the reference fails push-out only} -body {
    ::imarga::path::setup_outcomes [path_context] here $rise_scenario [rise_values delay 4.404e-10] 1.8 4e-10
} -result {pass_fail 1 push_out 0 arrival 4.1e-10 delay 4.404e-10}

test path-10.2 {delay 9.9 % over the reference passes both} -body {
    ::imarga::path::setup_outcomes [path_context] here $rise_scenario [rise_values delay 4.396e-10] 1.8 4e-10
} -result {pass_fail 1 push_out 1 arrival 4.1e-10 delay 4.396e-10}

test path-10.3 {q just outside 10 % of vdd at the end fails both} -body {
    ::imarga::path::setup_outcomes [path_context] here $rise_scenario \
        [dict remove [rise_values q_end 1.61] delay] 1.8 4e-10
} -result {pass_fail 0 push_out 0}

test path-10.4 {q just inside 10 % of vdd at the end passes} -body {
    dict get [::imarga::path::setup_outcomes [path_context] here $rise_scenario \
        [rise_values q_end 1.63] 1.8 4e-10] pass_fail
} -result 1

test path-10.5 {q already high before the capture edge stops the job} -body {
    ::imarga::path::setup_outcomes [path_context] "rise at 500 ps" $rise_scenario \
        [rise_values q_capture 1.79] 1.8 4e-10
} -returnCodes error -match glob -result {*rise at 500 ps: q_capture is 1.79 V, expected 0.0 V*}

test path-10.6 {q1 that does not follow the launch stops the job} -body {
    ::imarga::path::setup_outcomes [path_context] here $fall_scenario \
        {q1_launch 1.8 q_launch 1.8 q_capture 1.8 q1_end 1.8 q_end 1.8} 1.8 4e-10
} -returnCodes error -match glob -result {*q1_end is 1.8 V, expected 0.0 V*}

test path-10.7 {captured q without its delay stops the job} -body {
    ::imarga::path::setup_outcomes [path_context] here $rise_scenario \
        [dict remove [rise_values] delay] 1.8 4e-10
} -returnCodes error -match glob -result {*here: no delay*}

test path-10.8 {garbled state stops the job} -body {
    ::imarga::path::setup_outcomes [path_context] here $rise_scenario \
        [dict remove [rise_values] q_launch] 1.8 4e-10
} -returnCodes error -match glob -result {*here: no q_launch*}

# ==========================================================================
# Setup stimulus and grid
# ==========================================================================

set setup_job {vdd 1.8 ramp 1e-10 input_rise 0.5 input_fall 0.5 settle 2e-9}

test path-11.1 {capture edge one period after the launch edge} -body {
    set scenario [::imarga::path::setup_scenario $setup_job fall 6e-10]
    set capture [lindex [dict get $scenario edges clk2] end 0]
    set launch [lindex [dict get $scenario edges clk1] end 0]
    list [format %.3e [expr {$capture - $launch}]] [llength [dict get $scenario edges clk2]] \
        [dict get $scenario before] [dict get $scenario after] \
        [expr {[dict get $scenario check] < $launch - 0.5e-10}]
} -result {6.000e-10 5 1 0 1}

test path-11.2 {capture edge ahead of the launch starts after the check} -body {
    set scenario [::imarga::path::setup_scenario $setup_job rise -3e-10]
    list [expr {[dict get $scenario capture_start] > [dict get $scenario check]}] \
        [format %.3e [expr {[dict get $scenario capture] - [dict get $scenario launch]}]]
} -result {1 -3.000e-10}

test path-11.3 {unknown edge fails} -body {
    ::imarga::path::setup_scenario $setup_job both 6e-10
} -returnCodes error -match glob -result {*neither rise nor fall*}

test path-11.4 {slew on a grid point, below it or above it fails, between passes} -body {
    set axis {0.01 0.1225 1.5}
    list [catch {::imarga::path::off_grid [path_context] "clock slew" 0.1225 $axis}] \
         [catch {::imarga::path::off_grid [path_context] "clock slew" 0.005 $axis}] \
         [catch {::imarga::path::off_grid [path_context] "clock slew" 1.6 $axis}] \
         [catch {::imarga::path::off_grid [path_context] "clock slew" 0.1 $axis}]
} -result {1 1 1 0}

# ==========================================================================
# Kit
# ==========================================================================

test path-12.1 {check of an unknown kit fails} -body {
    ::imarga::path::check nokit tt_025C_1v80
} -returnCodes error -match glob -result {*unknown kit 'nokit'*}

test path-9.1 {ff1/Q drives ff2/D, and each CLK pin takes its own clock net} -body {
    set context [dict create kit sky130A corner tt cell x stage test \
        cell_data {clock CLK data D clear RESET_B output Q} \
        kit_data {supplies {VPWR vdd VGND 0}}]
    ::imarga::path::two_flops $context {CLK D RESET_B VGND VPWR Q} clk1 clk2
} -result {first_ports {clk1 d rst_n VGND VPWR q1} second_ports {clk2 q1 rst_n VGND VPWR q}}

test path-9.2 {without constraint tables sta gives arrivals only, and they are enough} -body {
    set text "clock_period = 3\nclock_slew_rise = 0.1\narrival_rise = 0.41\narrival_fall = 0.50\n"
    set timing [::imarga::path::parse_sta [path_context] $text stub 0]
    ::imarga::path::check_sta [path_context] $timing 0.1 3 0
    list [dict get $timing arrival rise] [dict exists $timing slack]
} -result {0.41 0}

test path-9.3 {the same output fails where the setup check is asked for} -body {
    set text "clock_period = 3\nclock_slew_rise = 0.1\narrival_rise = 0.41\narrival_fall = 0.50\n"
    ::imarga::path::parse_sta [path_context] $text stub 1
} -returnCodes error -match glob -result {*gives no d_slew_rise*}

cleanupTests
