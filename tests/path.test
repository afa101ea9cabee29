# ==========================================================================
# path.test  Flop-to-flop path comparison, STA reading and hand lookup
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
            return [lindex $row 5]
        }
    }
    error "no row $edge"
}

# ==========================================================================
# Bound
# ==========================================================================

test path-1.1 {10.1 % over fails, 9.9 % over passes} -body {
    set result [::imarga::path::compare {
        {tt_025C_1v80 rise 0.5505 0.5}
        {tt_025C_1v80 fall 0.5495 0.5}
    }]
    list [row_passes $result rise] [row_passes $result fall] [dict get $result pass]
} -result {0 1 0}

test path-1.2 {10.1 % under fails, 9.9 % under passes} -body {
    set result [::imarga::path::compare {
        {ss_150C_1v40 rise 0.4495 0.5}
        {ss_150C_1v40 fall 0.4505 0.5}
    }]
    list [row_passes $result rise] [row_passes $result fall] [dict get $result pass]
} -result {0 1 0}

test path-1.3 {9.9 % either way passes the corner} -body {
    dict get [::imarga::path::compare {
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
    list [lindex [dict get [::imarga::path::compare [list $first $second]] worst] 1] \
         [lindex [dict get [::imarga::path::compare [list $second $first]] worst] 1]
} -result {rise rise}

test path-2.2 {worst row in either order, larger error negative} -body {
    set first  {tt_025C_1v80 rise 1.02 1.0}
    set second {tt_025C_1v80 fall 0.94 1.0}
    list [lindex [dict get [::imarga::path::compare [list $first $second]] worst] 1] \
         [lindex [dict get [::imarga::path::compare [list $second $first]] worst] 1]
} -result {fall fall}

# ==========================================================================
# Void ngspice values
# ==========================================================================

test path-3.1 {zero ngspice arrival fails} -body {
    ::imarga::path::compare {{tt_025C_1v80 rise 0.41 0}}
} -returnCodes error -match glob -result {*tt_025C_1v80 path*zero*}

test path-3.2 {missing ngspice arrival fails} -body {
    ::imarga::path::compare {{tt_025C_1v80 rise 0.41}}
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__dfrtp_4 tt_025C_1v80 path*}

test path-3.3 {garbled ngspice arrival fails} -body {
    ::imarga::path::compare {{tt_025C_1v80 fall 0.41 4.1e-1x}}
} -returnCodes error -match glob -result {*not a number*}

test path-3.4 {empty ngspice arrival fails} -body {
    ::imarga::path::compare {{tt_025C_1v80 fall 0.41 {}}}
} -returnCodes error -match glob -result {*not a number*}

# ==========================================================================
# STA output
# ==========================================================================

set sta_good {OpenSTA 3.1.0
This program comes with ABSOLUTELY NO WARRANTY; for details type `show_warranty'.
clock_slew_rise = 0.100000
arrival_rise = 0.411447
arrival_fall = 0.505315
}

test path-4.1 {STA output read} -body {
    ::imarga::path::parse_sta [path_context] $sta_good
} -result {clock_slew 0.100000 rise 0.411447 fall 0.505315}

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

test path-5.1 {hand arrival, rise, off both grids} -body {
    set library [::imarga::libread::parse $made_up_liberty]
    set value [::imarga::path::hand_arrival $library sky130_fd_sc_hd__dfrtp_4 0.25 rise]

    # slew 0.25 is a quarter of the way from 0.2 to 0.4, and D rise
    # capacitance 0.004 a sixth of the way from 0.003 to 0.009
    set low  [expr {0.39 + (0.56 - 0.39) / 6.0}]
    set high [expr {0.47 + (0.66 - 0.47) / 6.0}]
    set expected [expr {$low + 0.25 * ($high - $low)}]
    list [expr {abs($value - $expected) < 1e-9}] [format %.9f $expected]
} -result {1 0.439166667}

test path-5.2 {hand arrival, fall, takes the fall capacitance} -body {
    set library [::imarga::libread::parse $made_up_liberty]
    set value [::imarga::path::hand_arrival $library sky130_fd_sc_hd__dfrtp_4 0.15 fall]

    # slew 0.15 is halfway from 0.1 to 0.2, and D fall capacitance 0.002
    # halfway from 0.001 to 0.003
    set low  [expr {(0.20 + 0.28) / 2.0}]
    set high [expr {(0.24 + 0.31) / 2.0}]
    set expected [expr {($low + $high) / 2.0}]
    list [expr {abs($value - $expected) < 1e-9}] [format %.9f $expected]
} -result {1 0.257500000}

test path-5.3 {hand arrival of an unknown edge fails} -body {
    ::imarga::path::hand_arrival [::imarga::libread::parse $made_up_liberty] \
        sky130_fd_sc_hd__dfrtp_4 0.25 both
} -returnCodes error -match glob -result {*neither rise nor fall*}

# ==========================================================================
# Kit
# ==========================================================================

test path-6.1 {check of an unknown kit fails} -body {
    ::imarga::path::check nokit tt_025C_1v80
} -returnCodes error -match glob -result {*unknown kit 'nokit'*}

cleanupTests
