# ==========================================================================
# crosscheck.tcl  Second simulations of capacitance, leakage and constraints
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


    # Arc, table and the point the second deck reports it under
    variable constraint_cases {
        setup rise_constraint setup_rise
        setup fall_constraint setup_fall
        hold  rise_constraint hold_rise
        hold  fall_constraint hold_fall
    }
    variable constraint_criteria {push_out pass_fail}

    # Figures of the recovery and pulse deck. Each names its row, the
    # product's arc, table and criterion, the point the deck reports it
    # under and the deck's slews that locate it in the product's table.
    variable recovery_pulse_figures {
        {"recovery rise_constraint push_out"  recovery    rise_constraint push_out  recovery   {clock_slew clear_slew}}
        {"recovery rise_constraint pass_fail" recovery    rise_constraint pass_fail recovery   {clock_slew clear_slew}}
        {"removal rise_constraint pass_fail"  removal     rise_constraint pass_fail removal    {clock_slew clear_slew}}
        {"min_pulse_width CLK high"           pulse_clock rise_constraint pass_fail clock_high pulse_slew}
        {"min_pulse_width CLK low"            pulse_clock fall_constraint pass_fail clock_low  pulse_slew}
        {"min_pulse_width RESET_B low"        pulse_clear fall_constraint pass_fail clear_low  pulse_slew}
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
# Setup and hold
# ==========================================================================

# The second decks fix their thresholds and ramps, so a header that
# defines them otherwise stops the check rather than skewing it.
proc ::imarga::crosscheck::second_header {context header deck} {
    foreach name {input_threshold_pct_rise input_threshold_pct_fall
                  output_threshold_pct_rise output_threshold_pct_fall} {
        if {[dict get $header $name] != 50} {
            ::imarga::fail $context "the $deck deck takes $name 50, the header has\
                [dict get $header $name]"
        }
    }
    set ramp_per_slew [::imarga::header::ramp_per_slew $header]
    if {abs($ramp_per_slew - 1.0 / 0.6) > 1e-6} {
        ::imarga::fail $context "the $deck deck takes a ramp of slew / 0.6, the\
            header gives slew * $ramp_per_slew"
    }
}

# One second deck from tests/cases, run in its own folder. Returns the
# parsed results and the wall time in seconds.
proc ::imarga::crosscheck::second_deck {context header file folder} {
    set units [::imarga::header::units $header]
    set values [::imarga::measure::deck_values $context $header {clock data clear output}]
    dict set values load [::imarga::format_number \
        [expr {[lindex [::imarga::kit::loads $context] 0] * [dict get $units capacitance]}]]
    set deck [::imarga::within_job $context {
        ::imarga::deck::expand [::imarga::read_file \
            [file join $::imarga::root tests cases $file]] $values
    }]
    set start [clock milliseconds]
    set results [::imarga::ngspice::run $context \
        [file join [::imarga::measure::run_folder $context] $folder] $deck]
    return [list $results [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Slews the deck reports, in the library's time unit
proc ::imarga::crosscheck::deck_slews {context results names time} {
    set slews {}
    foreach name $names {
        if {![dict exists $results globals $name]} {
            ::imarga::fail $context "the second deck reported no $name"
        }
        dict set slews $name [expr {[dict get $results globals $name] / $time}]
    }
    return $slews
}

# Runs the setup and hold deck. Returns its slews and its offsets by arc,
# table and criterion in the library's time unit, its transients and its
# wall time in seconds.
proc ::imarga::crosscheck::setup_hold {context header} {
    variable constraint_cases
    variable constraint_criteria
    ::imarga::crosscheck::second_header $context $header "setup and hold"
    set time [dict get [::imarga::header::units $header] time]
    lassign [::imarga::crosscheck::second_deck $context $header setup_hold_second.sp setup_hold] \
        results seconds

    set second [dict merge [dict create seconds $seconds transients 0 values {}] \
        [::imarga::crosscheck::deck_slews $context $results {clock_slew data_slew} $time]]
    foreach {arc table point} $constraint_cases {
        foreach criterion $constraint_criteria {
            dict set second values $arc $table $criterion \
                [expr {[::imarga::ngspice::value $context $results $point $criterion] / $time}]
        }
        dict incr second transients [::imarga::ngspice::value $context $results $point runs]
    }
    return $second
}

# Runs the recovery, removal and pulse width deck, and returns as the
# setup and hold deck does.
proc ::imarga::crosscheck::recovery_pulse {context header} {
    variable recovery_pulse_figures
    ::imarga::crosscheck::second_header $context $header "recovery and pulse width"
    set time [dict get [::imarga::header::units $header] time]
    lassign [::imarga::crosscheck::second_deck $context $header recovery_pulse_second.sp \
        recovery_pulse] results seconds

    set second [dict merge [dict create seconds $seconds transients 0 values {}] \
        [::imarga::crosscheck::deck_slews $context $results {clock_slew clear_slew pulse_slew} $time]]
    foreach figure $recovery_pulse_figures {
        lassign $figure - arc table criterion point
        dict set second values $arc $table $criterion \
            [expr {[::imarga::ngspice::value $context $results $point $criterion] / $time}]
    }
    foreach point [lsort -unique [lmap figure $recovery_pulse_figures {lindex $figure 4}]] {
        dict incr second transients [::imarga::ngspice::value $context $results $point runs]
    }
    return $second
}

# Index of a slew on a results axis, matched to a part in a million
proc ::imarga::crosscheck::axis_index {axis slew} {
    set index 0
    foreach value $axis {
        if {[::imarga::is_number $value] && abs($value - $slew) <= 1e-6 * abs($slew)} {
            return $index
        }
        incr index
    }
    error "imarga: slew $slew is not on the axis {$axis}"
}

# One criterion's offset at one point of a constraint stage's results
proc ::imarga::crosscheck::product_constraint {results clock_slew data_slew table criterion} {
    if {[catch {dict size $results}]} {
        error "imarga: constraint results are not a dictionary"
    }
    foreach key {index_1 index_2} {
        if {![dict exists $results $key]} {
            error "imarga: constraint results have no $key"
        }
    }
    set row [::imarga::crosscheck::axis_index [dict get $results index_1] $clock_slew]
    set column [::imarga::crosscheck::axis_index [dict get $results index_2] $data_slew]
    if {![dict exists $results tables $table $criterion]} {
        error "imarga: constraint results have no $table $criterion"
    }
    set value [lindex [dict get $results tables $table $criterion] $row $column]
    if {![::imarga::is_number $value]} {
        error "imarga: $table $criterion at ($clock_slew, $data_slew) is '$value', not a number"
    }
    return $value
}

# One criterion's width at one slew of a pulse stage's results, whose
# tables are flat lists over index_1
proc ::imarga::crosscheck::product_pulse {results slew table criterion} {
    if {[catch {dict size $results}]} {
        error "imarga: pulse results are not a dictionary"
    }
    if {![dict exists $results index_1]} {
        error "imarga: pulse results have no index_1"
    }
    if {[dict exists $results index_2]} {
        error "imarga: pulse results have an index_2, so they are not a pulse width's"
    }
    set index [::imarga::crosscheck::axis_index [dict get $results index_1] $slew]
    if {![dict exists $results tables $table $criterion]} {
        error "imarga: pulse results have no $table $criterion"
    }
    set value [lindex [dict get $results tables $table $criterion] $index]
    if {![::imarga::is_number $value]} {
        error "imarga: $table $criterion at $slew is '$value', not a number"
    }
    return $value
}

# The product's value of one figure of the recovery and pulse deck, at
# the slews that deck reports
proc ::imarga::crosscheck::product_figure {results figure second} {
    lassign $figure - - table criterion - axes
    set slews [lmap axis $axes {dict get $second $axis}]
    if {[llength $slews] == 2} {
        return [::imarga::crosscheck::product_constraint $results {*}$slews $table $criterion]
    }
    return [::imarga::crosscheck::product_pulse $results [lindex $slews 0] $table $criterion]
}

# Figures of the setup and hold deck, labelled by arc, table and criterion
proc ::imarga::crosscheck::setup_hold_figures {} {
    variable constraint_cases
    variable constraint_criteria
    set figures {}
    foreach {arc table -} $constraint_cases {
        foreach criterion $constraint_criteria {
            lappend figures [list "$arc $table $criterion" $arc $table $criterion]
        }
    }
    return $figures
}

# Rows of label, product, second, error in ps and pass for every figure,
# those of setup and hold unless others are given. Both sides are
# dictionaries of arc, table and criterion, in ns, and must hold every
# value.
proc ::imarga::crosscheck::constraint_rows {product second {figures {}}} {
    if {[llength $figures] == 0} {
        set figures [::imarga::crosscheck::setup_hold_figures]
    }
    set rows {}
    foreach figure $figures {
        lassign $figure label arc table criterion
        foreach {side values} [list product $product second $second] {
            if {![dict exists $values $arc $table $criterion]} {
                error "imarga: the $side side has no $arc $table $criterion"
            }
        }
        lassign [::imarga::check::margin \
            [dict get $product $arc $table $criterion] \
            [dict get $second $arc $table $criterion]] error_ps allowed_ps ok
        lappend rows [list $label [dict get $product $arc $table $criterion] \
            [dict get $second $arc $table $criterion] $error_ps $ok]
    }
    return $rows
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
    set constraint_bound_pct $::imarga::check::bound_pct
    set constraint_bound_ps  $::imarga::check::bound_ps
    variable constraint_cases
    variable constraint_criteria
    variable recovery_pulse_figures
    if {![file exists $liberty_path]} {
        ::imarga::fail $context "Liberty $liberty_path is missing"
    }
    set arcs [concat [lmap {arc table point} $constraint_cases {set arc}] \
        [lmap figure $recovery_pulse_figures {lindex $figure 1}]]
    set product_results {}
    foreach arc [lsort -unique $arcs] {
        set path [file join [::imarga::measure::run_folder [dict replace $context stage $arc]] results.tcl]
        if {![file exists $path]} {
            ::imarga::fail $context "no $arc results at $path"
        }
        dict set product_results $arc [::imarga::read_file $path]
    }
    set header [::imarga::measure::header $context]
    set units [::imarga::header::units $header]
    set library [::imarga::libread::parse [::imarga::read_file $liberty_path] $liberty_path]
    set cell_group [::imarga::libread::child $library cell [dict get $context cell]]
    set cell [dict get $context cell_data]
    set pass 1
    set lines [list "second methods for [dict get $context cell] at [dict get $context corner]\
        (bound $bound_pct %, constraints $constraint_bound_pct % or $constraint_bound_ps ps)"]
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

    # setup and hold, the product's search against the second deck
    set search [::imarga::crosscheck::setup_hold $context $header]
    set product {}
    foreach {arc table -} $constraint_cases {
        foreach criterion $constraint_criteria {
            dict set product $arc $table $criterion [::imarga::within_job $context {
                ::imarga::crosscheck::product_constraint [dict get $product_results $arc] \
                    [dict get $search clock_slew] [dict get $search data_slew] $table $criterion
            }]
        }
    }
    set rows [::imarga::within_job $context {
        ::imarga::crosscheck::constraint_rows $product [dict get $search values]
    }]
    foreach row $rows {
        lassign $row label product_value second_value error_ps ok
        set pass [expr {$pass && $ok}]
        lappend lines [format "%-40s %12.6g %12.6g %6.2fps %s" "$label (ns)" \
            $product_value $second_value $error_ps [expr {$ok ? "pass" : "MISS"}]]
    }
    lappend lines [format "setup and hold at clock slew %g ns, data slew %g ns: %d transients, %.1f s" \
        [dict get $search clock_slew] [dict get $search data_slew] \
        [dict get $search transients] [dict get $search seconds]]

    # recovery, removal and pulse widths, the product's search against the second deck
    set pulses [::imarga::crosscheck::recovery_pulse $context $header]
    set product {}
    foreach figure $recovery_pulse_figures {
        lassign $figure - arc table criterion
        dict set product $arc $table $criterion [::imarga::within_job $context {
            ::imarga::crosscheck::product_figure [dict get $product_results $arc] $figure $pulses
        }]
    }
    set rows [::imarga::within_job $context {
        ::imarga::crosscheck::constraint_rows $product [dict get $pulses values] $recovery_pulse_figures
    }]
    foreach row $rows {
        lassign $row label product_value second_value error_ps ok
        set pass [expr {$pass && $ok}]
        lappend lines [format "%-40s %12.6g %12.6g %6.2fps %s" "$label (ns)" \
            $product_value $second_value $error_ps [expr {$ok ? "pass" : "MISS"}]]
    }
    lappend lines [format "recovery, removal and pulse width at clock slew %g ns, RESET_B slew %g ns,\
        pulse slew %g ns: %d transients, %.1f s" \
        [dict get $pulses clock_slew] [dict get $pulses clear_slew] [dict get $pulses pulse_slew] \
        [dict get $pulses transients] [dict get $pulses seconds]]
    lappend lines "result: [expr {$pass ? "pass" : "MISS"}]"
    return [dict create pass $pass text [join $lines \n]]
}
