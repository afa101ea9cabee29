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

cleanupTests
