# ==========================================================================
# header.test  Kit Liberty header reader and kit names
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set good_header {library ("kit_tt") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    operating_conditions ("kit_tt") {
        voltage : 1.8000000000;
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
}
}

# The reader sees the text before the first cell, so the library group is
# still open where it ends.
set good_header [string range [string trimright $good_header] 0 end-1]

test header-1 {a complete header gives thresholds and units} -body {
    set header [::imarga::header::parse $good_header test]
    list [dict get $header slew_lower_threshold_pct_rise] [dict get $header capacitive_load_unit] \
        [dict get [::imarga::header::units $header] energy] [::imarga::header::ramp_per_slew $header]
} -result {20.000000000 {1.0000000000 pf} 1e-12 1.6666666666666667}

test header-2 {a header without an input threshold fails} -body {
    ::imarga::header::parse [regsub -all {\n\s*input_threshold_pct_rise[^\n]*} $good_header ""] test
} -returnCodes error -match glob -result {*header has no input_threshold_pct_rise*}

test header-3 {a garbled threshold fails} -body {
    ::imarga::header::parse [string map {"output_threshold_pct_fall : 50.000000000" "output_threshold_pct_fall : fifty"} $good_header] test
} -returnCodes error -match glob -result {*output_threshold_pct_fall is not a number*}

test header-4 {unbalanced braces fail} -body {
    ::imarga::header::parse [regsub {(voltage : 1.8000000000;)\s*\}} $good_header {\1}] test
} -returnCodes error -match glob -result {*unbalanced braces*}

test header-5 {a file without a library group fails} -body {
    ::imarga::header::parse "time_unit : \"1ns\";\n" test
} -returnCodes error -match glob -result {*no library group*}

test header-6 {a missing header file fails} -body {
    ::imarga::header::read /nonexistent/kit.lib
} -returnCodes error -match glob -result {*is missing*}

test header-7 {slew thresholds out of order fail} -body {
    ::imarga::header::parse [string map {"slew_upper_threshold_pct_rise :  80.00000000" "slew_upper_threshold_pct_rise :  10.0"} $good_header] test
} -returnCodes error -match glob -result {*not ordered*}

test header-8 {the made-up kit nokit is unknown} -body {
    ::imarga::kit::load nokit
} -returnCodes error -result {imarga: unknown kit 'nokit' (no kits/nokit.tcl)}

test header-9 {the sky130A header is read from the kit Liberty} -constraints {} -body {
    set kit [::imarga::kit::load sky130A]
    set header [::imarga::header::read [::imarga::expand_path [dict get $kit header]]]
    list [dict get $header input_threshold_pct_rise] [dict get $header slew_derate_from_library] \
        [dict get $header default_max_transition] [lindex [dict get $kit grid slews] end]
} -result {50.000000000 1.0000000000 1.5000000000 1.5}

test header-10 {unit scales} -body {
    lmap unit {1ns 1ps 1V 1mA 1kohm 1nW 1pW} {::imarga::header::scale $unit}
} -result {1e-9 1e-12 1 0.001 1000.0 1e-9 1e-12}

test header-11 {an unreadable unit fails} -body {
    ::imarga::header::scale "one ns"
} -returnCodes error -match glob -result {*cannot be read*}

# ==========================================================================
# Unit systems of the two kits
# ==========================================================================

set sky130_header {library ("sky130_style") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
}
}

# Unquoted scale and unit, and a block comment above the library group.
set ihp_header {/*******************************

 Licence text

*******************************/

library (ihp_style) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : 2.5;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
}
}

# Both are cut before the first cell, as good_header is.
set sky130_header [string range [string trimright $sky130_header] 0 end-1]
set ihp_header [string range [string trimright $ihp_header] 0 end-1]

# SI factors of a header and of its pulling resistance unit
proc unit_factors {header} {
    list [dict get $header library] [::imarga::header::units $header] \
        [::imarga::header::scale [dict get $header pulling_resistance_unit]]
}

test header-12 {sky130 units: mA, nW, pf and ns} -body {
    unit_factors [::imarga::header::parse $sky130_header test]
} -result {sky130_style {time 1e-9 voltage 1 current 0.001 power 1e-9 capacitance 1e-12 energy 1e-12} 1000.0}

test header-13 {IHP units: uA, pW, pf and kohm} -body {
    unit_factors [::imarga::header::parse $ihp_header test]
} -result {ihp_style {time 1e-9 voltage 1 current 1e-6 power 1e-12 capacitance 1e-12 energy 1e-12} 1000.0}

# Both fail, never skip, where $PDK_ROOT lacks the file.
test header-14 {the sky130A kit Liberty gives mA and nW} -body {
    set kit [::imarga::kit::load sky130A]
    unit_factors [::imarga::header::read [::imarga::expand_path [dict get $kit header]]]
} -result {sky130_fd_sc_hd__tt_025C_1v80 {time 1e-9 voltage 1 current 0.001 power 1e-9 capacitance 1e-12 energy 1e-12} 1000.0}

test header-15 {the ihp-sg13g2 kit Liberty gives uA and pW below its licence comment} -body {
    set kit [::imarga::kit::load ihp-sg13g2]
    unit_factors [::imarga::header::read [::imarga::expand_path [dict get $kit header]]]
} -result {sg13g2_stdcell_typ_1p20V_25C {time 1e-9 voltage 1 current 1e-6 power 1e-12 capacitance 1e-12 energy 1e-12} 1000.0}

# ==========================================================================
# Garbled units
# ==========================================================================

# Outcome of units on the sky130 header with one entry replaced
proc units_with {key value} {
    set header [::imarga::header::parse $::sky130_header test]
    dict set header $key $value
    if {[catch {::imarga::header::units $header} message]} {
        return $message
    }
    return "accepted: [dict get $message [dict get {
        current_unit current leakage_power_unit power
        capacitive_load_unit capacitance time_unit time} $key]]"
}

test header-16 {a garbled current or power unit fails} -body {
    lmap {key value} {current_unit "1 uAmp" current_unit uA current_unit 1xA
                      leakage_power_unit 1pWatt} {units_with $key $value}
} -result {{imarga: unit '1 uAmp' cannot be read} {imarga: unit 'uA' cannot be read} {imarga: unit '1xA' cannot be read} {imarga: unit '1pWatt' cannot be read}}

test header-17 {a garbled capacitive load unit fails} -body {
    lmap unit {pfarad pizza} {units_with capacitive_load_unit [list 1 $unit]}
} -match glob -result {{imarga: *} {imarga: *}}

test header-18 {a unit of another quantity fails} -body {
    list [units_with current_unit 1nW] [units_with leakage_power_unit 1mA] \
        [units_with time_unit 1pf]
} -match glob -result {{imarga: *} {imarga: *} {imarga: *}}

cleanupTests
