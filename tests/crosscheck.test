# ==========================================================================
# crosscheck.test  Second methods of capacitance, leakage and constraints
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

test crosscheck-1 {charge over swing against a hand integral} -body {
    # C(v) = 2 fF + 1 fF * v on 0 to 2 V, linear so the trapezoid is exact:
    # charge 2*2 + 0.5*4 = 6 fC, over 2 V is 3 fF
    set biases {0 0.5 1.0 1.5 2.0}
    format %.6e [::imarga::crosscheck::charge_over_swing $biases [lmap v $biases {expr {2e-15 + 1e-15 * $v}}]]
} -result 3.000000e-15

test crosscheck-2 {unequal sweeps fail} -body {
    ::imarga::crosscheck::charge_over_swing {0 1 2} {1e-15 1e-15}
} -returnCodes error -match glob -result {*matching biases*}

test crosscheck-3 {biases that do not increase fail} -body {
    ::imarga::crosscheck::charge_over_swing {0 1 1} {1e-15 1e-15 1e-15}
} -returnCodes error -match glob -result {*do not increase*}

test crosscheck-4 {just past 10 % fails in both signs} -body {
    lmap liberty {1.099 1.101 0.901 0.899} {lindex [::imarga::crosscheck::agree $liberty 1.0] 1}
} -result {1 0 1 0}

test crosscheck-5 {a second method that gives zero fails} -body {
    ::imarga::crosscheck::agree 1.0 0
} -returnCodes error -match glob -result {*gave zero*}

test crosscheck-6 {when strings follow the Liberty form} -body {
    ::imarga::crosscheck::when {RESET_B 0 CLK 1 D 1 Q 0}
} -result {!RESET_B&CLK&D&!Q}

# ==========================================================================
# Setup and hold
# ==========================================================================

# Offsets in ns, push-out and pass-fail of setup rise, setup fall, hold
# rise and hold fall in turn
proc constraint_values {values} {
    set result {}
    foreach {arc table} {setup rise_constraint setup fall_constraint hold rise_constraint hold fall_constraint} \
            {push_out pass_fail} $values {
        dict set result $arc $table push_out $push_out
        dict set result $arc $table pass_fail $pass_fail
    }
    return $result
}

proc row_results {rows} {
    return [lmap row $rows {lindex $row 4}]
}

set realistic {0.036 0.018 0.075 0.062 -0.048 -0.050 0.005 -0.025}

test crosscheck-7 {just past 5 % fails in both signs} -body {
    lmap product {0.1049 0.1051 0.0951 0.0949} {lindex [::imarga::check::margin $product 0.1] 2}
} -result {1 0 1 0}

test crosscheck-8 {just past 2 ps fails in both signs near zero} -body {
    lmap product {-0.0081 -0.0079 -0.0119 -0.0121} {lindex [::imarga::check::margin $product -0.01] 2}
} -result {1 0 1 0}

test crosscheck-9 {equal sides pass every row} -body {
    row_results [::imarga::crosscheck::constraint_rows [constraint_values $realistic] [constraint_values $realistic]]
} -result {1 1 1 1 1 1 1 1}

test crosscheck-10 {setup rise and fall swapped fail in both orders} -body {
    set swapped [lreplace $realistic 0 3 0.075 0.062 0.036 0.018]
    list [row_results [::imarga::crosscheck::constraint_rows [constraint_values $realistic] [constraint_values $swapped]]] \
         [row_results [::imarga::crosscheck::constraint_rows [constraint_values $swapped] [constraint_values $realistic]]]
} -result {{0 0 0 0 1 1 1 1} {0 0 0 0 1 1 1 1}}

test crosscheck-11 {a hold of the wrong sense fails} -body {
    set flipped [lreplace $realistic 4 5 0.048 0.050]
    row_results [::imarga::crosscheck::constraint_rows [constraint_values $realistic] [constraint_values $flipped]]
} -result {1 1 1 1 0 0 1 1}

test crosscheck-12 {a missing product value fails} -body {
    set product [constraint_values $realistic]
    dict unset product setup fall_constraint pass_fail
    ::imarga::crosscheck::constraint_rows $product [constraint_values $realistic]
} -returnCodes error -match glob -result {*product side has no setup fall_constraint pass_fail*}

test crosscheck-13 {a missing second value fails} -body {
    set second [constraint_values $realistic]
    dict unset second hold rise_constraint push_out
    ::imarga::crosscheck::constraint_rows [constraint_values $realistic] $second
} -returnCodes error -match glob -result {*second side has no hold rise_constraint push_out*}

test crosscheck-14 {a garbled value fails} -body {
    ::imarga::crosscheck::constraint_rows [constraint_values [lreplace $realistic 2 2 0.07S]] \
        [constraint_values $realistic]
} -returnCodes error -match glob -result {*'0.07S' is not a number*}

# A setup results file as the stage writes it, cut to its used keys
set stage_results {index_1 {0.01 0.1225 1.5} index_2 {0.01 0.1225 1.5} tables {
    rise_constraint {push_out {{0.07 0.10 0.26} {0.035 0.073 0.21} {-0.005 0.028 0.15}}
                     pass_fail {{0.04 0.08 0.21} {0.017 0.055 0.17} {-0.02 0.013 0.12}}}}}

test crosscheck-15 {the product value is read at [clock][data]} -body {
    list [::imarga::crosscheck::product_constraint $stage_results 0.1225 0.01 rise_constraint push_out] \
         [::imarga::crosscheck::product_constraint $stage_results 0.01 0.1225 rise_constraint push_out] \
         [::imarga::crosscheck::product_constraint $stage_results 0.1225 0.1225 rise_constraint pass_fail]
} -result {0.035 0.10 0.055}

test crosscheck-16 {a slew off the axis fails} -body {
    ::imarga::crosscheck::product_constraint $stage_results 0.1226 0.1225 rise_constraint push_out
} -returnCodes error -match glob -result {*0.1226 is not on the axis*}

test crosscheck-17 {a table missing from the results fails} -body {
    ::imarga::crosscheck::product_constraint $stage_results 0.1225 0.1225 fall_constraint push_out
} -returnCodes error -match glob -result {*no fall_constraint push_out*}

test crosscheck-18 {a short row fails} -body {
    set short [dict replace $stage_results tables {rise_constraint {push_out {{0.07} {0.035} {-0.005}}}}]
    ::imarga::crosscheck::product_constraint $short 0.1225 0.1225 rise_constraint push_out
} -returnCodes error -match glob -result {*is '', not a number*}

test crosscheck-19 {a garbled results file fails} -body {
    ::imarga::crosscheck::product_constraint "index_1 \{0.01 0.1225" 0.1225 0.1225 rise_constraint push_out
} -returnCodes error -match glob -result {*not a dictionary*}

test crosscheck-20 {missing constraint results stop the check before ngspice} -setup {
    close [file tempfile liberty crosscheck.lib]
} -body {
    ::imarga::crosscheck::run [dict replace [test_context] corner no_such_corner] $liberty
} -cleanup {
    file delete $liberty
} -returnCodes error -match glob -result {*no hold results at*no_such_corner*}

# ==========================================================================
# Recovery, removal and pulse width
# ==========================================================================

# Recovery push-out and pass-fail, removal, CLK high, CLK low and RESET_B
# low in turn, in ns
proc pulse_values {values} {
    set result {}
    foreach figure $::imarga::crosscheck::recovery_pulse_figures value $values {
        lassign $figure - arc table criterion
        dict set result $arc $table $criterion $value
    }
    return $result
}

proc pulse_rows {product second} {
    row_results [::imarga::crosscheck::constraint_rows [pulse_values $product] [pulse_values $second] \
        $::imarga::crosscheck::recovery_pulse_figures]
}

set pulse_realistic {-0.233 -0.460 0.460 0.257 0.396 0.608}

test crosscheck-21 {recovery and pulse rows just inside 5 % pass in both signs} -body {
    list [pulse_rows [lmap value $pulse_realistic {expr {$value * 1.0499}}] $pulse_realistic] \
         [pulse_rows [lmap value $pulse_realistic {expr {$value * 0.9501}}] $pulse_realistic]
} -result {{1 1 1 1 1 1} {1 1 1 1 1 1}}

test crosscheck-22 {recovery and pulse rows just past 5 % fail in both signs} -body {
    list [pulse_rows [lmap value $pulse_realistic {expr {$value * 1.0501}}] $pulse_realistic] \
         [pulse_rows [lmap value $pulse_realistic {expr {$value * 0.9499}}] $pulse_realistic]
} -result {{0 0 0 0 0 0} {0 0 0 0 0 0}}

test crosscheck-23 {recovery rows near zero take 2 ps in both signs} -body {
    set second [lreplace $pulse_realistic 0 1 -0.004 0.003]
    list [pulse_rows [lreplace $second 0 1 -0.0059 0.0049] $second] \
         [pulse_rows [lreplace $second 0 1 -0.0061 0.0051] $second] \
         [pulse_rows [lreplace $second 0 1 -0.0021 0.0011] $second] \
         [pulse_rows [lreplace $second 0 1 -0.0019 0.0009] $second]
} -result {{1 1 1 1 1 1} {0 0 1 1 1 1} {1 1 1 1 1 1} {0 0 1 1 1 1}}

test crosscheck-24 {CLK high read from the CLK low table fails in both orders} -body {
    set second [lreplace $pulse_realistic 3 4 0.23 0.29]
    set swapped [lreplace $pulse_realistic 3 4 0.29 0.23]
    list [pulse_rows $swapped $second] [pulse_rows $second $swapped]
} -result {{1 1 1 0 0 1} {1 1 1 0 0 1}}

test crosscheck-25 {a missing product pulse value fails} -body {
    set product [pulse_values $pulse_realistic]
    dict unset product pulse_clear fall_constraint pass_fail
    ::imarga::crosscheck::constraint_rows $product [pulse_values $pulse_realistic] \
        $::imarga::crosscheck::recovery_pulse_figures
} -returnCodes error -match glob -result {*product side has no pulse_clear fall_constraint pass_fail*}

test crosscheck-26 {a garbled product recovery value fails} -body {
    pulse_rows [lreplace $pulse_realistic 0 0 -0.23B] $pulse_realistic
} -returnCodes error -match glob -result {*'-0.23B' is not a number*}

test crosscheck-27 {a missing second removal value fails} -body {
    set second [pulse_values $pulse_realistic]
    dict unset second removal rise_constraint pass_fail
    ::imarga::crosscheck::constraint_rows [pulse_values $pulse_realistic] $second \
        $::imarga::crosscheck::recovery_pulse_figures
} -returnCodes error -match glob -result {*second side has no removal rise_constraint pass_fail*}

# A pulse_clock results file as the stage writes it, cut to its used keys
set pulse_results {index_1 {0.01 0.2021 0.3336 0.5506} tables {
    rise_constraint {pass_fail {0.186 0.220 0.23 0.299} push_out {na na na na}}
    fall_constraint {pass_fail {0.176 0.305 0.29 0.517} push_out {na na na na}}}}

test crosscheck-28 {the product width is read at its slew and table} -body {
    list [::imarga::crosscheck::product_pulse $pulse_results 0.3336 rise_constraint pass_fail] \
         [::imarga::crosscheck::product_pulse $pulse_results 0.3336 fall_constraint pass_fail] \
         [::imarga::crosscheck::product_pulse $pulse_results 0.2021 rise_constraint pass_fail]
} -result {0.23 0.29 0.220}

test crosscheck-29 {each figure reads its own table} -body {
    set slews {clock_slew 0.3336 clear_slew 0.3336 pulse_slew 0.3336}
    lmap figure [lrange $::imarga::crosscheck::recovery_pulse_figures 3 4] {
        ::imarga::crosscheck::product_figure $pulse_results $figure $slews
    }
} -result {0.23 0.29}

test crosscheck-30 {a recovery figure reads [clock][RESET_B]} -body {
    set slews {clock_slew 0.1225 clear_slew 0.01 pulse_slew 0.3336}
    ::imarga::crosscheck::product_figure [dict replace $stage_results tables \
        [dict create rise_constraint [dict get $stage_results tables rise_constraint]]] \
        [lindex $::imarga::crosscheck::recovery_pulse_figures 0] $slews
} -result 0.035

test crosscheck-31 {a width of na or garbled fails} -body {
    set results [dict replace $pulse_results tables {rise_constraint {pass_fail {0.186 0.220 na 0.299}}
                                                     fall_constraint {pass_fail {0.176 0.305 0.2g 0.517}}}]
    list [catch {::imarga::crosscheck::product_pulse $results 0.3336 rise_constraint pass_fail} message] $message \
         [catch {::imarga::crosscheck::product_pulse $results 0.3336 fall_constraint pass_fail} message] $message
} -match glob -result {1 {*rise_constraint pass_fail at 0.3336 is 'na', not a number} 1 {*is '0.2g', not a number}}

test crosscheck-32 {two-axis results read as a pulse width fail} -body {
    ::imarga::crosscheck::product_pulse $stage_results 0.1225 rise_constraint push_out
} -returnCodes error -match glob -result {*have an index_2*}

test crosscheck-33 {a pulse slew off the axis or a missing table fails} -body {
    list [catch {::imarga::crosscheck::product_pulse $pulse_results 0.3337 rise_constraint pass_fail} message] $message \
         [catch {::imarga::crosscheck::product_pulse $pulse_results 0.3336 fall_constraint value} message] $message \
         [catch {::imarga::crosscheck::product_pulse "index_1 \{0.01" 0.01 rise_constraint pass_fail} message] $message
} -match glob -result {1 {*0.3337 is not on the axis*} 1 {*no fall_constraint value*} 1 {*not a dictionary*}}

# The check reads every results file before it runs ngspice, so here
# ngspice is replaced by a command that stops the test if reached.
test crosscheck-34 {a missing recovery results file stops the check before ngspice} -setup {
    close [file tempfile liberty crosscheck.lib]
    set saved_root $::imarga::root
    set ::imarga::root [file join [file dirname $liberty] crosscheck_root_[pid]]
    foreach arc {setup hold removal pulse_clock pulse_clear} {
        set folder [file join $::imarga::root build run sky130A tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4 $arc]
        file mkdir $folder
        ::imarga::write_atomic [file join $folder results.tcl] $stage_results
    }
    rename ::imarga::ngspice::run ::imarga::ngspice::saved_run
    proc ::imarga::ngspice::run {args} {
        error "ngspice reached"
    }
} -body {
    ::imarga::crosscheck::run [test_context] $liberty
} -cleanup {
    rename ::imarga::ngspice::run {}
    rename ::imarga::ngspice::saved_run ::imarga::ngspice::run
    file delete -force $::imarga::root $liberty
    set ::imarga::root $saved_root
} -returnCodes error -match glob -result {*no recovery results at*crosscheck_root*recovery*}

cleanupTests
