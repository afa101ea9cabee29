# ==========================================================================
# crosscheck.test  Second methods checked against the written Liberty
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
    lmap product {0.1049 0.1051 0.0951 0.0949} {lindex [::imarga::check::margin $product 0.1 1e-9] 2}
} -result {1 0 1 0}

test crosscheck-8 {just past 2 ps fails in both signs near zero} -body {
    lmap product {-0.0081 -0.0079 -0.0119 -0.0121} {lindex [::imarga::check::margin $product -0.01 1e-9] 2}
} -result {1 0 1 0}

test crosscheck-9 {equal sides pass every row} -body {
    row_results [::imarga::crosscheck::constraint_rows [constraint_values $realistic] [constraint_values $realistic] 1e-9]
} -result {1 1 1 1 1 1 1 1}

test crosscheck-10 {setup rise and fall swapped fail in both orders} -body {
    set swapped [lreplace $realistic 0 3 0.075 0.062 0.036 0.018]
    list [row_results [::imarga::crosscheck::constraint_rows [constraint_values $realistic] [constraint_values $swapped] 1e-9]] \
         [row_results [::imarga::crosscheck::constraint_rows [constraint_values $swapped] [constraint_values $realistic] 1e-9]]
} -result {{0 0 0 0 1 1 1 1} {0 0 0 0 1 1 1 1}}

test crosscheck-11 {a hold of the wrong sense fails} -body {
    set flipped [lreplace $realistic 4 5 0.048 0.050]
    row_results [::imarga::crosscheck::constraint_rows [constraint_values $realistic] [constraint_values $flipped] 1e-9]
} -result {1 1 1 1 0 0 1 1}

test crosscheck-12 {a missing product value fails} -body {
    set product [constraint_values $realistic]
    dict unset product setup fall_constraint pass_fail
    ::imarga::crosscheck::constraint_rows $product [constraint_values $realistic] 1e-9
} -returnCodes error -match glob -result {*product side has no setup fall_constraint pass_fail*}

test crosscheck-13 {a missing second value fails} -body {
    set second [constraint_values $realistic]
    dict unset second hold rise_constraint push_out
    ::imarga::crosscheck::constraint_rows [constraint_values $realistic] $second 1e-9
} -returnCodes error -match glob -result {*second side has no hold rise_constraint push_out*}

test crosscheck-14 {a garbled value fails} -body {
    ::imarga::crosscheck::constraint_rows [constraint_values [lreplace $realistic 2 2 0.07S]] \
        [constraint_values $realistic] 1e-9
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

# The check chooses its figures by the cell's template
proc flop_context {} {
    return [dict replace [test_context] cell_data {template flop_clear}]
}

test crosscheck-20 {missing constraint results stop the check before ngspice} -setup {
    close [file tempfile liberty crosscheck.lib]
} -body {
    ::imarga::crosscheck::run [dict replace [flop_context] corner no_such_corner] $liberty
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
    row_results [::imarga::crosscheck::constraint_rows [pulse_values $product] [pulse_values $second] 1e-9 \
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
    ::imarga::crosscheck::constraint_rows $product [pulse_values $pulse_realistic] 1e-9 \
        $::imarga::crosscheck::recovery_pulse_figures
} -returnCodes error -match glob -result {*product side has no pulse_clear fall_constraint pass_fail*}

test crosscheck-26 {a garbled product recovery value fails} -body {
    pulse_rows [lreplace $pulse_realistic 0 0 -0.23B] $pulse_realistic
} -returnCodes error -match glob -result {*'-0.23B' is not a number*}

test crosscheck-27 {a missing second removal value fails} -body {
    set second [pulse_values $pulse_realistic]
    dict unset second removal rise_constraint pass_fail
    ::imarga::crosscheck::constraint_rows [pulse_values $pulse_realistic] $second 1e-9 \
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
    ::imarga::crosscheck::run [flop_context] $liberty
} -cleanup {
    rename ::imarga::ngspice::run {}
    rename ::imarga::ngspice::saved_run ::imarga::ngspice::run
    file delete -force $::imarga::root $liberty
    set ::imarga::root $saved_root
} -returnCodes error -match glob -result {*no recovery results at*crosscheck_root*recovery*}

# ==========================================================================
# Inverted output
# ==========================================================================

# Values of Q_N's arcs, keyed as the rows are, from a list in the order
# cell_fall, fall_transition, cell_rise, rise_transition, preset cell_rise
# and preset rise_transition
proc inverted_values {values} {
    set result {}
    foreach figure $::imarga::crosscheck::inverted_figures value $values {
        dict set result "[lindex $figure 1] [lindex $figure 2]" $value
    }
    return $result
}

proc inverted_results {liberty second} {
    row_results [::imarga::crosscheck::inverted_rows [inverted_values $liberty] [inverted_values $second]]
}

# Q_N, and Q at the same tables (its clear arc for the preset arc), at
# 0.02511 ns and 0.005872 pF from a Liberty written from a timing stage of
# sg13g2_dfrbp_2 at slow_1p08V_125C
set inverted_realistic {0.253408 0.0685742 0.222561 0.0551837 0.361814 0.0794664}
set output_realistic   {0.313511 0.0377054 0.362505 0.0431983 0.4782 0.0427111}

test crosscheck-35 {Q_N rows just inside 2 % pass and just past fail, in both signs} -body {
    lmap scale {1.0199 0.9801 1.0201 0.9799} {
        inverted_results [lmap value $inverted_realistic {expr {$value * $scale}}] $inverted_realistic
    }
} -result {{1 1 1 1 1 1} {1 1 1 1 1 1} {0 0 0 0 0 0} {0 0 0 0 0 0}}

test crosscheck-36 {Q's values in place of Q_N's fail in both orders} -body {
    list [inverted_results $output_realistic $inverted_realistic] \
         [inverted_results $inverted_realistic $output_realistic]
} -result {{0 0 0 0 0 0} {0 0 0 0 0 0}}

test crosscheck-37 {a missing or garbled Q_N value fails on either side} -body {
    set short [inverted_values $inverted_realistic]
    dict unset short {preset rise_transition}
    list [catch {::imarga::crosscheck::inverted_rows $short [inverted_values $inverted_realistic]} message] $message \
         [catch {::imarga::crosscheck::inverted_rows [inverted_values $inverted_realistic] $short} message] $message \
         [catch {inverted_results [lreplace $inverted_realistic 2 2 0.22O] $inverted_realistic} message] $message
} -match glob -result {1 {*Liberty side has no preset rise_transition} 1 {*second side has no preset rise_transition} 1 {*rising_edge cell_rise on the Liberty side is '0.22O', not a number}}

# The Q_N deck's report lines from its session at slow_1p08V_125C
set inverted_log {slew = 2.511e-11
load = 5.872e-15
side_load = 5e-16
qn_level_1 = 1.08
qn_level_2 = 7.0207E-07
qn_level_3 = 1.08
qn_level_4 = 1.31281E-06
qn_level_5 = 1.08
qn_level_6 = 1.08
qn_level_7 = 6.63141E-07
qn_level_8 = 1.08
q_level_1 = 6.54897E-07
q_level_2 = 1.08
q_level_3 = 6.54825E-07
q_level_4 = 1.08
q_level_5 = 6.6056E-07
q_level_6 = 6.54955E-07
q_level_7 = 1.08
q_level_8 = 6.52577E-07
qn_cell_fall = 2.53808E-10
qn_fall_tran = 6.8495E-11
qn_cell_rise = 2.22793E-10
qn_rise_tran = 5.5066E-11
qn_preset_low = 3.6034E-10
qn_preset_tran_low = 7.895E-11
qn_preset_high = 3.3418E-10
qn_preset_tran_high = 5.395E-11
done = 1
}

proc inverted_deck {log} {
    set results [::imarga::ngspice::parse [test_context] $log]
    dict map {key value} [::imarga::crosscheck::inverted_second [test_context] $results 1.08 1 1e-9] {
        format %.6g $value
    }
}

test crosscheck-38 {the Q_N deck's values are read in the library's unit} -body {
    inverted_deck $inverted_log
} -result {{rising_edge cell_fall} 0.253808 {rising_edge fall_transition} 0.068495 {rising_edge cell_rise} 0.222793 {rising_edge rise_transition} 0.055066 {preset cell_rise} 0.36034 {preset rise_transition} 0.07895}

test crosscheck-39 {the preset takes the slower of its two clock states} -body {
    set slower_high [string map {"qn_preset_high = 3.3418E-10" "qn_preset_high = 3.7E-10"
                                  "qn_preset_tran_high = 5.395E-11" "qn_preset_tran_high = 8.1E-11"} $inverted_log]
    dict filter [inverted_deck $slower_high] key preset*
} -result {{preset cell_rise} 0.37 {preset rise_transition} 0.081}

test crosscheck-40 {a missing, garbled or failed Q_N deck value fails} -body {
    lmap edit {
        {"qn_preset_tran_high = 5.395E-11\n" ""}
        {"qn_cell_rise = 2.22793E-10" "qn_cell_rise = 2.22793E-1O"}
        {"qn_fall_tran = 6.8495E-11" "qn_fall_tran = "}
        {"qn_cell_fall = 2.53808E-10" "qn_cell_fall = -2.53808E-10"}
        {"done = 1\n" ""}
    } {
        catch {inverted_deck [string map $edit $inverted_log]} message
        set message
    }
} -match glob -result {{*reported no qn_preset_tran_high} {*qn_cell_rise has no value ('2.22793E-1O')} {*qn_fall_tran has no value ('')} {*qn_cell_fall '-2.53808E-10', not a positive time} {*ended without 'done = 1'}}

test crosscheck-41 {Q_N off its rail before an event fails} -body {
    list [catch {inverted_deck [string map {"qn_level_2 = 7.0207E-07" "qn_level_2 = 1.08"} $inverted_log]} message] $message \
         [catch {inverted_deck [string map {"q_level_4 = 1.08" "q_level_4 = 0.9"} $inverted_log]} message] $message \
         [catch {inverted_deck [string map {"qn_level_5 = 1.08\n" ""} $inverted_log]} message] $message
} -match glob -result {1 {*state qn_level_2 at the Q_N deck is 1.08 V, expected 0.0 V} 1 {*state q_level_4 at the Q_N deck is 0.9 V, expected 1.08 V} 1 {*no state qn_level_5 at the Q_N deck}}

# A Liberty of Q_N's two timing groups on a grid of two slews and three
# loads, whose every value names its table, row and column
proc inverted_library {} {
    set groups {}
    foreach {related type tables} {CLK rising_edge {cell_fall fall_transition cell_rise rise_transition}
                                   RESET_B preset {cell_rise rise_transition}} {
        set body {}
        set base [expr {$type eq "preset" ? 5 : 1}]
        foreach table $tables {
            set rows [lmap row {0 1} {format {"%s"} [join [lmap column {0 1 2} {
                format %.2f [expr {$base + $row * 0.1 + $column * 0.01}]}] ", "]}]
            append body "$table (delay) { index_1 (\"0.01, 0.02511\"); index_2 (\"0.0005, 0.001714, 0.005872\");\
                values ([join $rows ", "]); }\n"
            incr base
        }
        append groups "timing () { related_pin : \"$related\"; timing_type : $type; $body }\n"
    }
    return [::imarga::libread::parse "library (test) { cell (test_dfrbp) { pin (Q_N) { $groups } } }"]
}

test crosscheck-42 {the Liberty's Q_N values are read at [slew][load] without interpolation} -body {
    set pins {clock CLK clear RESET_B inverted_output Q_N}
    dict values [::imarga::crosscheck::liberty_inverted [inverted_library] test_dfrbp $pins 0.02511 0.005872]
} -result {1.12 2.12 3.12 4.12 5.12 6.12}

test crosscheck-43 {a Q_N point off the Liberty's grid or a missing preset fails} -body {
    set pins {clock CLK clear RESET_B inverted_output Q_N}
    list [catch {::imarga::crosscheck::liberty_inverted [inverted_library] test_dfrbp $pins 0.02511 0.003} message] $message \
         [catch {::imarga::crosscheck::liberty_inverted [inverted_library] test_dfrbp \
             [dict replace $pins clear CLK] 0.02511 0.005872} message] $message
} -match glob -result {1 {*0.003 is not on the axis*} 1 {*no preset arc from CLK to Q_N}}

# The product's timing stage and the Q_N deck at the deck's grid point.
# The run folders go to a scratch directory, so no result of a real stage
# is touched, and a machine without ngspice or the kit fails the test.
test crosscheck-44 {the product's Q_N tables and the second deck agree at one point} -setup {
    close [file tempfile marker crosscheck_qn]
    set scratch [file join [file dirname $marker] crosscheck_qn_[pid]]
    file delete $marker
    rename ::imarga::measure::run_folder ::imarga::measure::saved_run_folder
    proc ::imarga::measure::run_folder {context} {
        file join $::scratch [dict get $context stage]
    }
} -body {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {
        error "the ihp-sg13g2 kit is not under \$PDK_ROOT"
    }
    set context [::imarga::kit::context ihp-sg13g2 slow_1p08V_125C sg13g2_dfrbp_2 test_inverted_output]
    lassign [::imarga::crosscheck::inverted_grid_point $context] slew load
    set tables [dict get [::imarga::measure::timing $context [list $slew] [list $load]] tables]
    set product [inverted_values [lmap name {inverted_cell_fall inverted_fall_transition inverted_cell_rise
                                             inverted_rise_transition preset_rise preset_rise_transition} {
        lindex [dict get $tables $name] 0 0
    }]]
    set second [::imarga::crosscheck::inverted_output $context [::imarga::measure::header $context]]
    list $slew $load [row_results [::imarga::crosscheck::inverted_rows $product [dict get $second values]]]
} -cleanup {
    rename ::imarga::measure::run_folder {}
    rename ::imarga::measure::saved_run_folder ::imarga::measure::run_folder
    file delete -force $scratch
} -result {0.02511 0.005872 {1 1 1 1 1 1}}

# ==========================================================================
# Latch
# ==========================================================================

test crosscheck-45 {the latch's transient states are leakage states of both latches, in their order} -body {
    set whens [lmap state [dict get $::imarga::crosscheck::transient_states latch] {
        ::imarga::crosscheck::when $state
    }]
    set found {}
    foreach cell {sky130_fd_sc_hd__dlxtp_1 sg13g2_dlhq_1} {
        set cell_whens [lmap state [dict get [::imarga::kit::load_cell $cell] leakage_states] {
            ::imarga::crosscheck::when $state
        }]
        lappend found [lmap when $whens {expr {$when in $cell_whens}}]
    }
    list $whens $found
} -result {{GATE&D&Q !GATE&!D&Q !GATE&D&!Q} {{1 1 1} {1 1 1}}}

test crosscheck-46 {the latch's capacitance deck steers its storage nodes to Q low} -body {
    ::imarga::crosscheck::latch_nodesets {vdd 1.80 cell_data {storage {a_560_47 Q a_713_21 !Q}}}
} -result {.nodeset v(xdut.a_560_47)=0.0 v(xdut.a_713_21)=1.8}

test crosscheck-47 {a template without second methods fails} -body {
    set context [dict replace [test_context] cell_data {template latch_low}]
    list [catch {::imarga::crosscheck::static_deck $context leakage} message] $message \
         [catch {::imarga::crosscheck::run $context [info script]} message] $message
} -match glob -result {1 {*no second methods for template 'latch_low'*} 1 {*no second methods for template 'latch_low'}}

# ngspice is replaced by a command that returns the given results, so the
# latch's levels are judged without a simulation. The decks are expanded
# for the real cell, so its netlist must be present.
proc latch_static {command results} {
    rename ::imarga::ngspice::run ::imarga::ngspice::saved_run
    proc ::imarga::ngspice::run {context folder deck {init {}}} [list return $results]
    try {
        set context [::imarga::kit::context ihp-sg13g2 typ_1p20V_25C sg13g2_dlhq_1 test_latch]
        return [::imarga::crosscheck::$command $context {}]
    } finally {
        rename ::imarga::ngspice::run {}
        rename ::imarga::ngspice::saved_run ::imarga::ngspice::run
    }
}

test crosscheck-48 {a latch not held low in the capacitance deck fails, as does a missing level} -setup {
    set saved_steps $::imarga::crosscheck::bias_steps
    set ::imarga::crosscheck::bias_steps 1
} -body {
    set points {0 {capacitance 2e-15} 1.2 {capacitance 2e-15}}
    list [format %.3g [latch_static capacitance [dict create globals {q 0.02} points $points]]] \
         [catch {latch_static capacitance [dict create globals {q 0.9} points $points]} message] $message \
         [catch {latch_static capacitance [dict create globals {} points $points]} message] $message
} -cleanup {
    set ::imarga::crosscheck::bias_steps $saved_steps
} -match glob -result {2e-15 1 {*holds Q at 0.9 V, not low} 1 {*reported no level of Q}}

test crosscheck-49 {a latch state whose Q is off its rail fails} -body {
    set points {1 {supply_current -8e-12 q 1.2} 2 {supply_current -6e-12 q 1.2} 3 {supply_current -12e-12 q 0}}
    set good [latch_static leakage [dict create globals {} points $points]]
    list [lmap entry $good {format "%s %.3g" [::imarga::crosscheck::when [lindex $entry 0]] [lindex $entry 1]}] \
         [catch {latch_static leakage [dict create globals {} points [dict replace $points 2 {supply_current -6e-12 q 0}]]} message] $message
} -match glob -result {{{GATE&D&Q 9.6e-12} {!GATE&!D&Q 7.2e-12} {!GATE&D&!Q 1.44e-11}} 1 {*state 2 (GATE 0 D 0 Q 1) holds Q at 0 V}}

# The latch deck's report lines from its run at sky130A tt_025C_1v80
set latch_log {gate_slew = 3.336E-10
data_slew = 3.336E-10
pulse_slew = 3.336E-10
point data_q
data_cell_rise = 3.73566E-10
data_cell_fall = 3.39798E-10
runs = 1
point setup_rise
reference = 3.73495E-10
push_out = 1.79688E-10
push_out_fails = 1.79199E-10
pass_fail = 1.66992E-10
pass_fail_fails = 1.66504E-10
runs = 21
point setup_fall
reference = 3.4112E-10
push_out = 2.34375E-11
push_out_fails = 2.29492E-11
pass_fail = 1.70898E-11
pass_fail_fails = 1.66016E-11
runs = 19
point hold_rise
pass_fail = -1.64063E-10
pass_fail_fails = -1.64551E-10
runs = 14
point hold_fall
pass_fail = -1.66016E-11
pass_fail_fails = -1.70898E-11
runs = 14
point gate_high
pass_fail = 2.17031E-10
pass_fail_fails = 2.16543E-10
runs = 14
done = 1
}

proc latch_deck {log} {
    set second [::imarga::crosscheck::latch_second [test_context] [::imarga::ngspice::parse [test_context] $log] 1e-9]
    dict for {key value} [dict get $second values] {
        dict set second values $key [dict map {table criteria} $value {
            dict map {criterion offset} $criteria {format %.6g $offset}
        }]
    }
    dict set second delays [dict map {table delay} [dict get $second delays] {format %.6g $delay}]
    return $second
}

test crosscheck-50 {the latch deck's values are read in the library's unit} -body {
    set second [latch_deck $latch_log]
    list [dict get $second delays] [dict get $second values] [dict get $second transients] \
         [dict get $second gate_slew] [dict get $second pulse_slew]
} -result {{cell_rise 0.373566 cell_fall 0.339798} {setup {rise_constraint {push_out 0.179688 pass_fail 0.166992} fall_constraint {push_out 0.0234375 pass_fail 0.0170898}} hold {rise_constraint {pass_fail -0.164063} fall_constraint {pass_fail -0.0166016}} pulse_clock {rise_constraint {pass_fail 0.217031}}} 83 0.3336 0.3336}

test crosscheck-51 {a missing point, value or slew of the latch deck fails} -body {
    lmap edit {
        {"point hold_fall\npass_fail = -1.66016E-11\npass_fail_fails = -1.70898E-11\nruns = 14\n" ""}
        {"point data_q\ndata_cell_rise = 3.73566E-10\ndata_cell_fall = 3.39798E-10\nruns = 1\n" ""}
        {"push_out = 2.34375E-11\n" ""}
        {"pulse_slew = 3.336E-10\n" ""}
        {"data_cell_fall = 3.39798E-10" "data_cell_fall = -3.39798E-10"}
        {"pass_fail = 2.17031E-10" "pass_fail = 2.17O31E-10"}
    } {
        catch {latch_deck [string map $edit $latch_log]} message
        set message
    }
} -match glob -result {{*no value of pass_fail at point hold_fall} {*no value of data_cell_rise at point data_q} {*no value of push_out at point setup_fall} {*reported no pulse_slew} {*gave data_cell_fall -3.39798E-10 s, not a positive time} {*pass_fail has no value ('2.17O31E-10')}}

# D to Q rise and fall, keyed as the rows are
proc latch_delays {rise fall} {
    return [dict create cell_rise $rise cell_fall $fall]
}

proc latch_delay_results {liberty second} {
    row_results [::imarga::crosscheck::latch_delay_rows $liberty $second]
}

test crosscheck-52 {D->Q rows just inside 2 % pass and just past fail, in both signs} -body {
    lmap scale {1.0199 0.9801 1.0201 0.9799} {
        latch_delay_results [latch_delays [expr {0.373566 * $scale}] [expr {0.339798 * $scale}]] \
            [latch_delays 0.373566 0.339798]
    }
} -result {{1 1} {1 1} {0 0} {0 0}}

test crosscheck-53 {a missing or garbled D->Q value fails on either side} -body {
    set short [dict remove [latch_delays 0.373566 0.339798] cell_fall]
    list [catch {::imarga::crosscheck::latch_delay_rows $short [latch_delays 0.373566 0.339798]} message] $message \
         [catch {::imarga::crosscheck::latch_delay_rows [latch_delays 0.373566 0.339798] $short} message] $message \
         [catch {latch_delay_results [latch_delays 0.37356b 0.339798] [latch_delays 0.373566 0.339798]} message] $message
} -match glob -result {1 {*Liberty side has no cell_fall} 1 {*second side has no cell_fall} 1 {*cell_rise on the Liberty side is '0.37356b', not a number}}

# Setup rise and fall push-out and pass-fail, hold rise and fall and GATE
# high in turn, in ns, from the latch deck's run at sky130A tt_025C_1v80
proc latch_values {values} {
    set result {}
    foreach figure $::imarga::crosscheck::latch_figures value $values {
        lassign $figure - arc table criterion
        dict set result $arc $table $criterion $value
    }
    return $result
}

proc latch_rows {product second} {
    row_results [::imarga::crosscheck::constraint_rows [latch_values $product] [latch_values $second] 1e-9 \
        $::imarga::crosscheck::latch_figures]
}

set latch_realistic {0.179688 0.166992 0.0234375 0.0170898 -0.164063 -0.0166016 0.217031}

test crosscheck-54 {latch rows above 40 ps take 5 %, just inside and past in both signs} -body {
    lmap scale {1.0499 0.9501 1.0501 0.9499} {
        latch_rows [lmap value $latch_realistic index {0 1 2 3 4 5 6} {
            expr {$index in {0 1 4 6} ? $value * $scale : $value}
        }] $latch_realistic
    }
} -result {{1 1 1 1 1 1 1} {1 1 1 1 1 1 1} {0 0 1 1 0 1 0} {0 0 1 1 0 1 0}}

test crosscheck-55 {latch rows near zero take 2 ps, just inside and past in both signs} -body {
    lmap shift {0.00199 -0.00199 0.00201 -0.00201} {
        latch_rows [lmap value $latch_realistic index {0 1 2 3 4 5 6} {
            expr {$index in {2 3 5} ? $value + $shift : $value}
        }] $latch_realistic
    }
} -result {{1 1 1 1 1 1 1} {1 1 1 1 1 1 1} {1 1 0 0 1 0 1} {1 1 0 0 1 0 1}}

test crosscheck-56 {setup rise and fall of the latch swapped fail in both orders} -body {
    set swapped [lreplace $latch_realistic 0 3 0.0234375 0.0170898 0.179688 0.166992]
    list [latch_rows $swapped $latch_realistic] [latch_rows $latch_realistic $swapped]
} -result {{0 0 0 0 1 1 1} {0 0 0 0 1 1 1}}

test crosscheck-57 {a latch's rows with a missing figure or a garbled value fail} -body {
    set product [latch_values $latch_realistic]
    dict unset product hold fall_constraint pass_fail
    set second [latch_values $latch_realistic]
    dict unset second pulse_clock
    list [catch {::imarga::crosscheck::constraint_rows $product [latch_values $latch_realistic] 1e-9 \
             $::imarga::crosscheck::latch_figures} message] $message \
         [catch {::imarga::crosscheck::constraint_rows [latch_values $latch_realistic] $second 1e-9 \
             $::imarga::crosscheck::latch_figures} message] $message \
         [catch {latch_rows [lreplace $latch_realistic 6 6 0.2l7031] $latch_realistic} message] $message \
         [catch {latch_rows $latch_realistic [lreplace $latch_realistic 4 4 -0.164O63]} message] $message
} -match glob -result {1 {*product side has no hold fall_constraint pass_fail} 1 {*second side has no pulse_clock rise_constraint pass_fail} 1 {*'0.2l7031' is not a number} 1 {*'-0.164O63' is not a number}}

# Point stage results of the latch as the stages write them, cut to their
# used keys
set latch_point_results {
    setup       {index_1 0.3336 index_2 0.3336 tables {rise_constraint {push_out 0.1796875 pass_fail 0.1669921875}
                                                      fall_constraint {push_out 0.0234375 pass_fail 0.01708984375}}}
    hold        {index_1 0.3336 index_2 0.3336 tables {rise_constraint {push_out na pass_fail -0.1640625}
                                                      fall_constraint {push_out na pass_fail -0.0166015625}}}
    pulse_clock {index_1 0.3336 tables {rise_constraint {push_out na pass_fail 0.217580078125}}}
}

test crosscheck-58 {each latch figure reads its own point stage and table} -body {
    set slews {gate_slew 0.3336 data_slew 0.3336 pulse_slew 0.3336}
    lmap figure $::imarga::crosscheck::latch_figures {
        ::imarga::crosscheck::product_figure [dict get $latch_point_results [lindex $figure 1]] $figure $slews
    }
} -result {0.1796875 0.1669921875 0.0234375 0.01708984375 -0.1640625 -0.0166015625 0.217580078125}

test crosscheck-59 {a latch figure off the stage's point or read as na fails} -body {
    set figures $::imarga::crosscheck::latch_figures
    list [catch {::imarga::crosscheck::product_figure [dict get $latch_point_results hold] [lindex $figures 4] \
             {gate_slew 0.3336 data_slew 0.2291 pulse_slew 0.3336}} message] $message \
         [catch {::imarga::crosscheck::product_figure [dict get $latch_point_results hold] \
             [lreplace [lindex $figures 4] 3 3 push_out] {gate_slew 0.3336 data_slew 0.3336 pulse_slew 0.3336}} message] $message
} -match glob -result {1 {*0.2291 is not on the axis*} 1 {*is 'na', not a number}}

# A Liberty of D to Q of one latch on a grid of two slews and two loads,
# whose rise values lie near 0.3 ns and fall values near 0.2 ns
proc latch_library {} {
    set body {}
    foreach {table base} {cell_rise 0.3 cell_fall 0.2} {
        append body "$table (delay) { index_1 (\"0.2828, 0.6522\"); index_2 (\"0.0005, 0.001175\");\
            values (\"$base, [expr {$base + 0.01}]\", \"[expr {$base + 0.1}], [expr {$base + 0.11}]\"); }\n"
    }
    set timing "timing () { related_pin : \"D\"; timing_type : combinational; $body }"
    return [::imarga::libread::parse "library (test) { cell (test_dlxtp) { pin (Q) { $timing } } }"]
}

test crosscheck-60 {the Liberty's D->Q is read by bilinear lookup, each edge from its table} -body {
    set pins {data D output Q}
    set values [::imarga::crosscheck::liberty_latch_delays [latch_library] test_dlxtp $pins 0.3336 0.0005]
    dict map {table value} $values {format %.6f $value}
} -result {cell_rise 0.313752 cell_fall 0.213752}

test crosscheck-61 {a D->Q point beyond the Liberty's grid or a missing arc fails} -body {
    list [catch {::imarga::crosscheck::liberty_latch_delays [latch_library] test_dlxtp {data D output Q} 0.2 0.0005} message] $message \
         [catch {::imarga::crosscheck::liberty_latch_delays [latch_library] test_dlxtp {data D output Q} 0.3336 0.002} message] $message \
         [catch {::imarga::crosscheck::liberty_latch_delays [latch_library] test_dlxtp {data GATE output Q} 0.3336 0.0005} message] $message
} -match glob -result {1 {*0.2 lies outside the cell_rise index_1*} 1 {*0.002 lies outside the cell_rise index_2*} 1 {*no combinational arc from GATE to Q}}

test crosscheck-62 {a missing pulse_clock results file stops the latch check before ngspice} -setup {
    close [file tempfile liberty crosscheck.lib]
    set saved_root $::imarga::root
    set ::imarga::root [file join [file dirname $liberty] crosscheck_latch_root_[pid]]
    foreach arc {setup hold} {
        set folder [file join $::imarga::root build run sky130A tt_025C_1v80 sky130_fd_sc_hd__dlxtp_1 point_$arc]
        file mkdir $folder
        ::imarga::write_atomic [file join $folder results.tcl] [dict get $latch_point_results $arc]
    }
    rename ::imarga::ngspice::run ::imarga::ngspice::saved_run
    proc ::imarga::ngspice::run {args} {
        error "ngspice reached"
    }
} -body {
    set context [dict replace [test_context] cell sky130_fd_sc_hd__dlxtp_1 cell_data {template latch}]
    ::imarga::crosscheck::run $context $liberty point_
} -cleanup {
    rename ::imarga::ngspice::run {}
    rename ::imarga::ngspice::saved_run ::imarga::ngspice::run
    file delete -force $::imarga::root $liberty
    set ::imarga::root $saved_root
} -returnCodes error -match glob -result {*no pulse_clock results at*crosscheck_latch_root*point_pulse_clock*}

# The product's timing deck and the latch deck at the deck's point, run
# as crosscheck-44 runs its stages, on sg13g2_dlhq_1 at slow_1p08V_125C,
# whose netlist is the kit's own. D->Q rise and fall lie about 10 % apart
# there, so either edge read for the other misses the 2 % bound.
test crosscheck-63 {the product's D->Q and the latch deck agree at one point, and a swapped edge misses in both orders} -setup {
    close [file tempfile marker crosscheck_latch]
    set scratch [file join [file dirname $marker] crosscheck_latch_[pid]]
    file delete $marker
    rename ::imarga::measure::run_folder ::imarga::measure::saved_run_folder
    proc ::imarga::measure::run_folder {context} {
        file join $::scratch [dict get $context stage]
    }
} -body {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {
        error "the ihp-sg13g2 kit is not under \$PDK_ROOT"
    }
    set context [::imarga::kit::context ihp-sg13g2 slow_1p08V_125C sg13g2_dlhq_1 test_latch]
    set slew $::imarga::crosscheck::point_slew
    set load [lindex [::imarga::kit::loads $context] 0]
    set tables [dict get [::imarga::measure::timing $context [list $slew] [list $load]] tables]
    set rise [lindex [dict get $tables data_cell_rise] 0 0]
    set fall [lindex [dict get $tables data_cell_fall] 0 0]
    set second [dict get [::imarga::crosscheck::latch $context [::imarga::measure::header $context]] delays]
    set swapped [latch_delays [dict get $second cell_fall] [dict get $second cell_rise]]
    list [latch_delay_results [latch_delays $rise $fall] $second] \
         [latch_delay_results [latch_delays $fall $rise] $second] \
         [latch_delay_results [latch_delays $rise $fall] $swapped]
} -cleanup {
    rename ::imarga::measure::run_folder {}
    rename ::imarga::measure::saved_run_folder ::imarga::measure::run_folder
    file delete -force $scratch
} -result {{1 1} {0 0} {0 0}}

cleanupTests
