# ==========================================================================
# crosscheck.tcl  Second simulations of capacitance and leakage
# ==========================================================================

namespace eval ::imarga::crosscheck {
    # Agreement asked of a second method. Both methods integrate the same
    # charge or current, so 10 % is loose enough for their differences in
    # slew and settling and tight enough to catch a factor of 2.
    variable bound_pct 10.0
    variable bias_steps 180
    variable frequency 1e6
    variable hold 500e-6

    # States the leakage transient visits, in order.
    variable transient_states {
        {RESET_B 0 CLK 0 D 1 Q 0}
        {RESET_B 1 CLK 1 D 1 Q 1}
        {RESET_B 1 CLK 0 D 0 Q 1}
    }
}

# ==========================================================================
# Capacitance
# ==========================================================================

# Trapezoidal integral of capacitance over bias, divided by the swing.
proc ::imarga::crosscheck::charge_over_swing {biases capacitances} {
    if {[llength $biases] < 2 || [llength $biases] != [llength $capacitances]} {
        error "imarga: capacitance sweep needs matching biases and values, has\
            [llength $biases] and [llength $capacitances]"
    }
    set charge 0.0
    foreach low [lrange $biases 0 end-1] high [lrange $biases 1 end] \
            c_low [lrange $capacitances 0 end-1] c_high [lrange $capacitances 1 end] {
        if {$high <= $low} {
            error "imarga: capacitance sweep biases do not increase"
        }
        set charge [expr {$charge + ($high - $low) * ($c_low + $c_high) / 2.0}]
    }
    return [expr {$charge / ([lindex $biases end] - [lindex $biases 0])}]
}

proc ::imarga::crosscheck::capacitance {context header} {
    variable bias_steps
    variable frequency
    set vdd [dict get $context vdd]
    set values [::imarga::measure::deck_values $context $header {clock clear data}]
    dict set values frequency $frequency
    set biases {}
    for {set step 0} {$step <= $bias_steps} {incr step} {
        lappend biases [::imarga::format_number [expr {$vdd * $step / double($bias_steps)}]]
    }
    dict set values biases [join $biases]
    set deck [::imarga::deck::expand [::imarga::deck::template capacitance_ac] $values]
    set folder [file join [::imarga::measure::run_folder $context] capacitance]
    set results [::imarga::ngspice::run $context $folder $deck]
    set capacitances [lmap bias $biases {::imarga::ngspice::value $context $results $bias capacitance}]
    return [::imarga::crosscheck::charge_over_swing $biases $capacitances]
}

# ==========================================================================
# Leakage
# ==========================================================================

proc ::imarga::crosscheck::leakage {context header} {
    variable hold
    variable transient_states
    set vdd [dict get $context vdd]
    set values [::imarga::measure::deck_values $context $header {clock clear data output}]
    dict set values hold $hold
    set deck [::imarga::deck::expand [::imarga::deck::template leakage_transient] $values]
    set folder [file join [::imarga::measure::run_folder $context] leakage]
    set results [::imarga::ngspice::run $context $folder $deck]
    set powers {}
    set index 0
    foreach state $transient_states {
        incr index
        set q [::imarga::ngspice::value $context $results $index q]
        if {abs($q - [dict get $state Q] * $vdd) > $::imarga::measure::state_tolerance * $vdd} {
            ::imarga::fail $context "leakage transient state $index ($state) holds Q at $q V"
        }
        set current [expr {-[::imarga::ngspice::value $context $results $index supply_current]}]
        lappend powers [list $state [expr {$current * $vdd}]]
    }
    return $powers
}

# ==========================================================================
# Comparison with the written Liberty
# ==========================================================================

proc ::imarga::crosscheck::agree {liberty second} {
    variable bound_pct
    if {$second == 0} {
        error "imarga: the second method gave zero"
    }
    set percent [expr {100.0 * ($liberty - $second) / abs($second)}]
    return [list $percent [expr {abs($percent) <= $bound_pct}]]
}

proc ::imarga::crosscheck::when {state} {
    return [join [lmap {pin level} $state {expr {$level ? $pin : "!$pin"}}] &]
}

proc ::imarga::crosscheck::run {context liberty_path} {
    variable bound_pct
    variable bias_steps
    if {![file exists $liberty_path]} {
        ::imarga::fail $context "Liberty $liberty_path is missing"
    }
    set header [::imarga::measure::header $context]
    set units [::imarga::header::units $header]
    set library [::imarga::libread::parse [::imarga::read_file $liberty_path] $liberty_path]
    set cell_group [::imarga::libread::child $library cell [dict get $context cell]]
    set cell [dict get $context cell_data]
    set pass 1
    set lines [list "second methods for [dict get $context cell] at [dict get $context corner]\
        (bound $bound_pct %)"]
    lappend lines [format "%-40s %12s %12s %8s %s" figure Liberty second error result]

    # data pin capacitance, charge over swing against small signal
    set pin_group [::imarga::libread::child $cell_group pin [dict get $cell data]]
    set liberty_capacitance [expr {([::imarga::libread::attribute $pin_group rise_capacitance]
        + [::imarga::libread::attribute $pin_group fall_capacitance]) / 2.0}]
    set second [expr {[::imarga::crosscheck::capacitance $context $header] / [dict get $units capacitance]}]
    lassign [::imarga::crosscheck::agree $liberty_capacitance $second] percent ok
    set pass [expr {$pass && $ok}]
    lappend lines [format "%-40s %12.6g %12.6g %7.2f%% %s" "[dict get $cell data] capacitance (pF), AC over $bias_steps biases" \
        $liberty_capacitance $second $percent [expr {$ok ? "pass" : "MISS"}]]

    # leakage, operating point against transient average
    set states {}
    foreach group [::imarga::libread::children $cell_group leakage_power] {
        dict set states [::imarga::libread::attribute $group when] [::imarga::libread::attribute $group value]
    }
    foreach entry [::imarga::crosscheck::leakage $context $header] {
        lassign $entry state watts
        set when [::imarga::crosscheck::when $state]
        if {![dict exists $states $when]} {
            ::imarga::fail $context "Liberty has no leakage_power when \"$when\""
        }
        set second [expr {$watts / [dict get $units power]}]
        lassign [::imarga::crosscheck::agree [dict get $states $when] $second] percent ok
        set pass [expr {$pass && $ok}]
        lappend lines [format "%-40s %12.6g %12.6g %7.2f%% %s" "leakage $when (nW), transient" \
            [dict get $states $when] $second $percent [expr {$ok ? "pass" : "MISS"}]]
    }
    lappend lines "result: [expr {$pass ? "pass" : "MISS"}]"
    return [dict create pass $pass text [join $lines \n]]
}
