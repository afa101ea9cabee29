#!/usr/bin/env tclsh
# ==========================================================================
# calibrate.test  Calibration points, statistics and their checks
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}]
}

# ==========================================================================
# Points and brackets
# ==========================================================================

test calibrate-1.1 {first, middle and last slews of axes of 9, 10 and 11} -body {
    lmap count {9 10 11} {
        set axis [lrepeat $count 0.1]
        list [::imarga::calibrate::axis_index $axis first] [::imarga::calibrate::axis_index $axis middle] \
            [::imarga::calibrate::axis_index $axis last]
    }
} -result {{0 4 8} {0 4 9} {0 5 10}}

test calibrate-1.2 {an unknown position and an empty axis stop} -body {
    list [catch {::imarga::calibrate::axis_index {1 2 3} centre} first] \
         [catch {::imarga::calibrate::axis_index {} last} second] [string match "*without slews*" $second]
} -result {1 1 1}

test calibrate-1.3 {stage names of each set, and the set, edge and block of a name} -body {
    list [::imarga::calibrate::stage_names calibration rise] [::imarga::calibrate::stage_names heldout fall] \
        [::imarga::calibrate::stage_names point rise] \
        [::imarga::calibrate::parse_stage calibration_fall] [::imarga::calibrate::parse_stage heldout_rise_5] \
        [::imarga::calibrate::parse_stage calibration_point_rise] [::imarga::calibrate::block_samples heldout]
} -result {calibration_rise {heldout_fall_1 heldout_fall_2 heldout_fall_3 heldout_fall_4 heldout_fall_5} calibration_point_rise {calibration fall 1} {heldout rise 5} {point rise 1} 200}

test calibrate-1.4 {a block past the last, a block 0 and an unknown stage stop} -body {
    list [catch {::imarga::calibrate::parse_stage heldout_rise_6} first] [string match "*past the last*" $first] \
         [catch {::imarga::calibrate::parse_stage heldout_rise_0}] \
         [catch {::imarga::calibrate::parse_stage calibration_up}]
} -result {1 1 1 1}

test calibrate-1.5 {points are visited by rising sigma, each after a neighbour that shares a slew} -body {
    set points {
        {related 0.01 constrained 0.01 sigma 24.0}
        {related 0.01 constrained 1.5  sigma 108.0}
        {related 1.5  constrained 0.01 sigma 107.2}
        {related 1.5  constrained 1.5  sigma 150.3}
    }
    set swapped [lreplace $points 1 2 [lindex $points 2] [lindex $points 1]]
    list [::imarga::calibrate::visit_order $points] [::imarga::calibrate::visit_order $swapped]
} -result {{{0 -1} {2 0} {1 0} {3 1}} {{0 -1} {1 0} {2 0} {3 2}}}

test calibrate-1.6 {a point without a positive sigma stops the order} -body {
    ::imarga::calibrate::visit_order {{related 1 constrained 1 sigma 5} {related 1 constrained 2 sigma 0}}
} -returnCodes error -match glob -result {*path sigma '0'*}

test calibrate-1.7 {resolution is a quarter sigma, or 0.5 ps where that is wider} -body {
    lmap sigma {4e-12 2.1e-12 2e-12 1.9e-12} {format %.4f [expr {[::imarga::calibrate::resolution $sigma] / 1e-12}]}
} -result {1.0000 0.5250 0.5000 0.5000}

test calibrate-1.8 {a first bracket of six sigmas, a later one moved by the neighbour's deviation} -body {
    set first {nominal_seconds -100e-12 sigma_seconds 10e-12}
    set later {nominal_seconds -400e-12 sigma_seconds 30e-12}
    set small {nominal_seconds -400e-12 sigma_seconds 5e-12}
    lmap bracket [list [::imarga::calibrate::bracket $first] \
            [::imarga::calibrate::bracket $later $first -120e-12] \
            [::imarga::calibrate::bracket $first $later -430e-12] \
            [::imarga::calibrate::bracket $small $first -120e-12]] {
        lmap end $bracket {format %.1f [expr {$end / 1e-12}]}
    }
} -result {{-160.0 -40.0} {-480.0 -360.0} {-190.0 -70.0} {-440.0 -400.0}}

test calibrate-1.9 {a neighbour's hold that is no number stops the bracket} -body {
    ::imarga::calibrate::bracket {nominal_seconds 0 sigma_seconds 1e-12} {nominal_seconds 0 sigma_seconds 1e-12} na
} -returnCodes error -match glob -result {*not a number*}

# ==========================================================================
# Statistics
# ==========================================================================

test calibrate-2.1 {moments against a hand calculation} -body {
    set moments [::imarga::calibrate::moments {1 2 3 4 10} {0.6 0.6 0.6 0.6 0.6}]
    # variance 50/4 - 0.36/12 = 12.47; m2 = 10, m3 = 36, G1 = sqrt(20)/3 * 36/10^1.5
    list [near [dict get $moments mean] 4.0] [near [dict get $moments std] [expr {sqrt(12.47)}]] \
        [near [dict get $moments raw_std] [expr {sqrt(12.5)}]] \
        [near [dict get $moments skewness] [expr {sqrt(20.0) / 3.0 * 36.0 / pow(10, 1.5)}]] \
        [near [dict get $moments skewness_error] [expr {sqrt(120.0 / 144.0)}]]
} -result {1 1 1 1 1}

test calibrate-2.2 {a negative skew has the opposite sign} -body {
    set moments [::imarga::calibrate::moments {-1 -2 -3 -4 -10} {0.6 0.6 0.6 0.6 0.6}]
    near [dict get $moments skewness] [expr {-sqrt(20.0) / 3.0 * 36.0 / pow(10, 1.5)}]
} -result 1

test calibrate-2.3 {two samples, unequal counts, a garbled value and rounding past the spread stop} -body {
    list [catch {::imarga::calibrate::moments {1 2} {0.1 0.1}}] \
         [catch {::imarga::calibrate::moments {1 2 3} {0.1 0.1}}] \
         [catch {::imarga::calibrate::moments {1 x 3} {0.1 0.1 0.1}}] \
         [catch {::imarga::calibrate::moments {1 2 3} {0.1 0 0.1}}] \
         [catch {::imarga::calibrate::moments {1 1.001 1.002} {4 4 4}} message] [string match "*rounding*" $message]
} -result {1 1 1 1 1 1}

test calibrate-2.4 {the true margin and its standard error against a hand calculation} -body {
    lassign [::imarga::calibrate::margin {samples 200 mean -300.0 std 100.0} -250.0] margin error
    list [near $margin 250.0] [near $error [expr {100.0 * sqrt(1.0 / 200 + 9.0 / 398)}]]
} -result {1 1}

test calibrate-2.5 {the held-out gate's chance of a miss: 16 points at 3.33 percent and a bound of 10 percent} -body {
    lassign [::imarga::calibrate::false_misses [lrepeat 16 0.0333]] exact off
    list [format %.3f $exact] [format %.2f $off]
} -result {0.042 0.67}

test calibrate-2.6 {one noisier point raises the chance in either order} -body {
    set first [lindex [::imarga::calibrate::false_misses {0.025 0.05}] 0]
    set second [lindex [::imarga::calibrate::false_misses {0.05 0.025}] 0]
    set lone [lindex [::imarga::calibrate::false_misses {0.025}] 0]
    list [near $first $second] [expr {$first > $lone}]
} -result {1 1}

test calibrate-2.7 {no point and a standard error that is no positive number stop} -body {
    list [catch {::imarga::calibrate::false_misses {}}] [catch {::imarga::calibrate::false_misses {0.03 0}}] \
         [catch {::imarga::calibrate::false_misses {0.03 big}}]
} -result {1 1 1}

# ==========================================================================
# Second simulation of the bisection
# ==========================================================================

# Outcomes on the replay's offsets around a final bracket [0, 1] that
# change between two offsets
proc replay_outcomes {offsets change} {
    lmap offset $offsets {expr {$offset >= $change ? 1 : 0}}
}

test calibrate-3.1 {replay offsets run from two brackets below the failing end to two above the passing end} -body {
    set offsets [::imarga::calibrate::replay_offsets 0.0 1.0]
    list [llength $offsets] [lindex $offsets 0] [lindex $offsets end] [lindex $offsets 9]
} -result {21 -2.0 3.0 0.25}

test calibrate-3.2 {a midpoint passes wherever the change lies inside its bracket} -body {
    set offsets [::imarga::calibrate::replay_offsets 0.0 1.0]
    lmap change {0.1 0.4 0.6 0.9 1.0} {
        dict get [::imarga::calibrate::replay_judge $offsets [replay_outcomes $offsets $change] 0.5 1.0] pass
    }
} -result {1 1 1 1 1}

test calibrate-3.3 {a value at the failing end misses where the change lies in the bracket's upper half} -body {
    set offsets [::imarga::calibrate::replay_offsets 0.0 1.0]
    lmap change {0.1 0.4 0.6 0.9} {
        dict get [::imarga::calibrate::replay_judge $offsets [replay_outcomes $offsets $change] 0.0 1.0] pass
    }
} -result {1 1 0 0}

test calibrate-3.4 {a value at the passing end misses where the change lies in the lower half} -body {
    set offsets [::imarga::calibrate::replay_offsets 0.0 1.0]
    lmap change {0.1 0.4 0.6 0.9} {
        dict get [::imarga::calibrate::replay_judge $offsets [replay_outcomes $offsets $change] 1.0 1.0] pass
    }
} -result {0 0 1 1}

test calibrate-3.5 {two changes, a fall from pass to fail and no change miss} -body {
    set offsets {0 1 2 3 4}
    list [dict get [::imarga::calibrate::replay_judge $offsets {0 1 0 1 1} 1.5 1.0] reason] \
         [dict get [::imarga::calibrate::replay_judge $offsets {1 1 0 0 0} 1.5 1.0] reason] \
         [dict get [::imarga::calibrate::replay_judge $offsets {0 0 0 0 0} 1.5 1.0] reason]
} -result {{the outcome changes 3 times} {the outcome falls from pass to fail} {the outcome changes 0 times}}

test calibrate-3.6 {a change just past half the bracket misses} -body {
    set offsets {0.0 0.25 0.5 0.75 1.0 1.25}
    list [dict get [::imarga::calibrate::replay_judge $offsets {0 0 0 1 1 1} 0.25 1.0] pass] \
         [dict get [::imarga::calibrate::replay_judge $offsets {0 0 0 1 1 1} 0.2499 1.0] pass]
} -result {1 0}

test calibrate-3.7 {outcomes that are not 0 or 1, or fewer than the offsets, stop} -body {
    list [catch {::imarga::calibrate::replay_judge {0 1} {0 yes} 0.5 1.0}] \
         [catch {::imarga::calibrate::replay_judge {0 1 2} {0 1} 0.5 1.0}] \
         [catch {::imarga::calibrate::replay_offsets 1.0 1.0}]
} -result {1 1 1}

test calibrate-3.8 {the plain section's nominal hold within 1 ps of the table passes, just past it misses} -body {
    list [::imarga::calibrate::nominal_judge -277.99e-12 -277.0e-12 push_out push_out] \
         [::imarga::calibrate::nominal_judge -278.01e-12 -277.0e-12 push_out push_out] \
         [::imarga::calibrate::nominal_judge -275.99e-12 -277.0e-12 push_out push_out] \
         [::imarga::calibrate::nominal_judge -277.0e-12 -277.0e-12 push_out pass_fail] \
         [catch {::imarga::calibrate::nominal_judge na -277.0e-12 push_out push_out}]
} -result {1 0 0 0 1}

# ==========================================================================
# Agreement with the committed row
# ==========================================================================

test calibrate-4.1 {mean and sigma within three combined standard errors pass, just past them miss} -body {
    # N = 8 and N = 200, sigma 100: the mean's combined error is
    # 100 * sqrt(1/8 + 1/200) = 36.06, the sigma's 100 * sqrt(1/14 + 1/398) = 27.19
    set row {samples 200 mean -300.0 std 100.0}
    set inside [dict create samples 8 mean [expr {-300.0 + 3 * 36.05}] std 100.0]
    set past [dict create samples 8 mean [expr {-300.0 + 3 * 36.07}] std 100.0]
    set below [dict create samples 8 mean [expr {-300.0 - 3 * 36.07}] std 100.0]
    list [dict get [::imarga::calibrate::agreement $inside $row] pass] \
         [dict get [::imarga::calibrate::agreement $past $row] pass] \
         [dict get [::imarga::calibrate::agreement $below $row] pass]
} -result {1 0 0}

test calibrate-4.2 {at the CI point's 64 samples a sigma twice the row's misses, and half of it} -body {
    set row {samples 200 mean -300.0 std 100.0}
    list [dict get [::imarga::calibrate::agreement {samples 64 mean -300.0 std 200.0} $row] pass] \
         [dict get [::imarga::calibrate::agreement {samples 64 mean -300.0 std 50.0} $row] pass] \
         [dict get [::imarga::calibrate::agreement {samples 64 mean -300.0 std 100.0} $row] pass]
} -result {0 0 1}

test calibrate-4.3 {at 8 samples a sigma twice the row's passes, which is why the CI point draws 64} -body {
    # 100 / sqrt((200/sqrt(14))^2 + (100/sqrt(398))^2) = 1.86 combined errors
    set figures [::imarga::calibrate::agreement {samples 8 mean -300.0 std 200.0} {samples 200 mean -300.0 std 100.0}]
    list [dict get $figures pass] [format %.2f [dict get $figures figures std ratio]] \
        [dict get [::imarga::calibrate::set_definition point] samples]
} -result {1 1.86 64}

test calibrate-4.4 {by simulation the bound catches a doubled sigma at 64 samples, not at 8} -body {
    set eight [::imarga::calibrate::agreement_power 8 200 2.0 1000]
    set many [::imarga::calibrate::agreement_power 64 200 2.0 1000]
    set correct [::imarga::calibrate::agreement_power 64 200 1.0 1000]
    list [expr {$eight < 0.1}] [expr {$many > 0.97}] [expr {$correct < 0.03}] \
        [expr {[::imarga::calibrate::agreement_power 64 200 1.0 200] == [::imarga::calibrate::agreement_power 64 200 1.0 200]}]
} -result {1 1 1 1}

# ==========================================================================
# Committed tables
# ==========================================================================

set columns [join [::imarga::calibrate::columns] ,]
set good_row "ss_150C_1v40,sky130_fd_sc_hd__dfrtp_4,hold,rise_constraint,1.5,1.5,push_out,-,-0.27702,0.106614,0.105917,200,-0.32,0.14,0.1,0.17,0.3,0.02,0.03,7.1,0"

set tables [file join $::imarga::root build test_tables]
file delete -force $tables
file mkdir $tables

proc table_file {name text} {
    set path [file join $::tables $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test calibrate-5.1 {a table is read by column and a row found by its point} -body {
    set path [table_file good.csv "# head\n$columns\n$good_row\n"]
    set row [::imarga::calibrate::find_row [::imarga::calibrate::read_table $path] ss_150C_1v40 \
        sky130_fd_sc_hd__dfrtp_4 hold rise_constraint 1.5 1.5]
    list [dict get $row mean] [dict get $row criterion] [catch {::imarga::calibrate::find_row \
        [::imarga::calibrate::read_table $path] ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4 hold fall_constraint 1.5 1.5}]
} -result {-0.32 push_out 1}

test calibrate-5.2 {a missing table, a missing column line, a short row and a garbled number stop} -body {
    list [catch {::imarga::calibrate::read_table [file join $::tables none.csv]}] \
         [catch {::imarga::calibrate::read_table [table_file bare.csv "$good_row\n"]}] \
         [catch {::imarga::calibrate::read_table [table_file short.csv "$columns\nss_150C_1v40,x,hold\n"]}] \
         [catch {::imarga::calibrate::read_table [table_file garbled.csv \
            "$columns\n[string map {-0.32 minus} $good_row]\n"]} message] [string match "*'minus'*" $message]
} -result {1 1 1 1 1}

test calibrate-5.3 {text written and read back gives the same numbers} -body {
    set row {ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4 hold rise_constraint 1.5 1.5 push_out - -0.27702 0.106614
        0.105917 200 -0.3201234567 0.14 0.1 0.17 0.3 0.02 0.03 7.1 0}
    set path [table_file written.csv [::imarga::calibrate::table_text sky130A calibration [list $row] {"# head"}]]
    set read [lindex [::imarga::calibrate::read_table $path] 0]
    list [dict get $read mean] [dict get $read samples]
} -result {-0.320123 200}

test calibrate-5.4 {blocks are joined sample by sample, and blocks that share a seed or differ in a point stop} -body {
    set point {related 1.5 constrained 1.5 criterion pass_fail history written nominal -0.277 clock_sigma 0.1
        data_sigma 0.1 value {1 2} pass {1.1 2.1} fail {0.9 1.9} reference {0.5 0.5} widenings {0 0} transients {9 7}}
    set first [dict create points [list $point] seed 11 time 1e-9 arc hold table rise_constraint]
    set second [dict replace $first seed 12]
    set joined [::imarga::calibrate::joined [list $first $second] test]
    set moved [dict replace $second points [list [dict replace $point nominal -0.3]]]
    set held [dict replace $second points [list [dict replace $point history held]]]
    list [dict get [lindex [dict get $joined points] 0] value] [dict get $joined seeds] \
         [catch {::imarga::calibrate::joined [list $first $first] test}] \
         [catch {::imarga::calibrate::joined [list $first $moved] test} message] [string match "*nominal*" $message] \
         [catch {::imarga::calibrate::joined [list $first $held] test} message] [string match "*history*" $message]
} -result {{1 2 1 2} {11 12} 1 1 1 1 1}

# A scratch root with the kit and cell files, whose build/run holds the
# latch's calibration stages with one point each
proc latch_stage_root {name} {
    set root [file join $::tables $name]
    file delete -force $root
    foreach folder {kits cells} {
        file mkdir [file join $root $folder]
        foreach path [glob -directory [file join $::imarga::root $folder] *.tcl] {
            file copy $path [file join $root $folder]
        }
    }
    set point {related 1.5 constrained 1.5 criterion pass_fail history written nominal -0.044 clock_sigma 0.04
        data_sigma 0.03 value {-0.05 -0.04 -0.06 -0.03} pass {-0.049 -0.039 -0.059 -0.029}
        fail {-0.051 -0.041 -0.061 -0.031} reference {na na na na} widenings {0 0 0 0} transients {8 6 6 6}}
    foreach corner {tt_025C_1v80 ss_150C_1v40} {
        foreach edge {rise fall} {
            set results [dict create points [list $point] seed 7 time 1e-9 arc hold table ${edge}_constraint]
            ::imarga::write_atomic [file join $root build run sky130A $corner sky130_fd_sc_hd__dlxtp_1 \
                calibration_$edge results.tcl] $results
        }
    }
    return $root
}

test calibrate-5.4.1 {a table of one cell takes its rows from its stages and keeps the committed rows of the others} -body {
    set root [latch_stage_root rows_kept]
    set kept {}
    foreach corner {tt_025C_1v80 ss_150C_1v40} {
        foreach table {rise_constraint fall_constraint} {
            set row {}
            foreach column [::imarga::calibrate::columns] field [split $good_row ,] {
                dict set row $column $field
            }
            lappend kept [dict replace $row corner $corner table $table]
        }
    }
    set saved $::imarga::root
    set ::imarga::root $root
    try {
        set rows [::imarga::calibrate::rows sky130A calibration sky130_fd_sc_hd__dlxtp_1 $kept]
        set short [catch {::imarga::calibrate::rows sky130A calibration sky130_fd_sc_hd__dlxtp_1 \
            [lrange $kept 0 2]} message]
    } finally {
        set ::imarga::root $saved
    }
    list [lmap row $rows {list [lindex $row 0] [lindex $row 1] [lindex $row 3] [lindex $row 7] [lindex $row 11]}] \
         $short [string match "*no row of sky130_fd_sc_hd__dfrtp_4 fall_constraint at ss_150C_1v40 to keep" $message]
} -result {{{tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4 rise_constraint - 200} {tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4 fall_constraint - 200} {tt_025C_1v80 sky130_fd_sc_hd__dlxtp_1 rise_constraint written 4} {tt_025C_1v80 sky130_fd_sc_hd__dlxtp_1 fall_constraint written 4} {ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4 rise_constraint - 200} {ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4 fall_constraint - 200} {ss_150C_1v40 sky130_fd_sc_hd__dlxtp_1 rise_constraint written 4} {ss_150C_1v40 sky130_fd_sc_hd__dlxtp_1 fall_constraint written 4}} 1 1}

test calibrate-5.4.2 {the commit of a committed table is read from its Generated by line, and a table without one stops} -body {
    list [::imarga::calibrate::generated_commit [table_file named.csv \
             "# head\n# Generated by bin/imarga report calibration sky130A from x, at commit 514f7bf.\n$columns\n"]] \
         [catch {::imarga::calibrate::generated_commit [table_file unnamed.csv "# head\n$columns\n"]} message] \
         [string match "*names no commit*" $message]
} -result {{generated at commit 514f7bf} 1 1}

test calibrate-5.5 {committed path spreads: a slew that is missing and a garbled line stop} -body {
    set path [table_file spreads.txt "# head\nss_150C_1v40 cell montecarlo_clock CLK rise a 1.5 200 0.3 0.1\n"]
    set spreads [::imarga::calibrate::read_spreads $path ss_150C_1v40 cell]
    list [::imarga::calibrate::spread_at $spreads montecarlo_clock 1.5] \
         [catch {::imarga::calibrate::spread_at $spreads montecarlo_clock 1.2}] \
         [catch {::imarga::calibrate::read_spreads [table_file bad.txt "ss_150C_1v40 cell run\n"] ss_150C_1v40 cell}] \
         [catch {::imarga::calibrate::read_spreads $path tt_025C_1v80 cell}]
} -result {0.1 1 1 1}

# ==========================================================================
# Points of the committed inputs
# ==========================================================================

test calibrate-6.1 {the calibration points of the sky130A flop come from the committed product Liberty and spreads} -body {
    set context [::imarga::kit::context sky130A ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4 calibration_rise]
    set plan [::imarga::calibrate::plan $context calibration rise 1e-9]
    lmap point [dict get $plan points] {
        list [dict get $point related] [dict get $point constrained] [dict get $point criterion] \
            [dict get $point nominal] [format %.4f [dict get $point sigma]]
    }
} -result {{0.01 0.01 push_out -0.113281 0.0240} {0.01 1.5 push_out -0.581481 0.1080} {1.5 0.01 push_out 0.179325 0.1072} {1.5 1.5 push_out -0.27702 0.1503}}

test calibrate-6.2 {the held-out points of the sky130A latch lie at the middle GATE slew, after the history that governs} -body {
    set context [::imarga::kit::context sky130A ss_150C_1v40 sky130_fd_sc_hd__dlxtp_1 heldout_fall_1]
    set plan [::imarga::calibrate::plan $context heldout fall 1e-9]
    lmap point [dict get $plan points] {
        list [dict get $point related] [dict get $point constrained] [dict get $point criterion] [dict get $point history]
    }
} -result {{0.44 0.3336 pass_fail written} {0.44 1.5 pass_fail written}}

test calibrate-6.3 {a cell whose template is not calibrated stops} -body {
    set context [::imarga::kit::context sky130A ss_150C_1v40 sky130_fd_sc_hd__sdfxtp_1 calibration_rise]
    ::imarga::calibrate::plan $context calibration rise 1e-9
} -returnCodes error -match glob -result {*flop_scan cell is not calibrated*}

test calibrate-6.4 {arc-corners of each set: flop and latch, both edges, at the reference and hottest corners} -body {
    list [llength [::imarga::calibrate::arc_corners sky130A calibration]] \
         [lsort -unique [lmap entry [::imarga::calibrate::arc_corners ihp-sg13g2 calibration] {lindex $entry 0}]] \
         [::imarga::calibrate::arc_corners sky130A heldout] [catch {::imarga::calibrate::arc_corners sky130A point}]
} -result {8 {slow_1p08V_150C typ_1p20V_25C} {{ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4 rise} {ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4 fall} {ss_150C_1v40 sky130_fd_sc_hd__dlxtp_1 rise} {ss_150C_1v40 sky130_fd_sc_hd__dlxtp_1 fall}} 1}

test calibrate-6.6 {the committed governing table names the criterion of a hold point, on the same slews only} -body {
    set slews_1 {0.01 0.0953 0.2021 0.3336 0.5506 0.7074 0.9088 1.2 1.5}
    set slews_2 {0.01 0.05 0.1225 0.2291 0.3336 0.5 0.7074 0.95 1.1676 1.5}
    set latch_1 {0.01 0.05 0.1 0.15 0.2 0.27 0.3336 0.44 0.55 0.8 1.1 1.5 2 2.5074}
    set latch_2 {0.01 0.05 0.1 0.2 0.3336 0.55 0.8 1.1 1.5 2 2.5074}
    list [::imarga::calibrate::committed_criterion sky130A ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4 hold \
            rise_constraint $slews_1 $slews_2 8 9] \
        [::imarga::calibrate::committed_criterion ihp-sg13g2 slow_1p08V_150C sg13g2_dlhq_1 hold \
            rise_constraint $latch_1 $latch_2 13 10] \
        [catch {::imarga::calibrate::committed_criterion sky130A ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4 hold \
            rise_constraint [lrange $slews_1 0 end-1] $slews_2 7 9} other] [string match "*on other slews*" $other] \
        [catch {::imarga::calibrate::committed_criterion sky130A ss_150C_1v40 no_cell hold \
            rise_constraint $slews_1 $slews_2 8 9} none] [string match "*has no line of no_cell*" $none]
} -result {{push_out {}} {pass_fail written} 1 1 1 1}

test calibrate-6.6.1 {a latch line names each point's history, and a garbled history letter stops} -body {
    set gate {0.01 0.0953 0.2021 0.27 0.3336 0.44 0.5506 0.7074 0.9088 1.2 1.5}
    set data {0.01 0.05 0.1225 0.2291 0.3336 0.5 0.7074 0.95 1.1676 1.5}
    set root [file join $::tables governing_root]
    file delete -force $root
    set words [lrepeat 11 [string repeat F 10]]
    set histories [lreplace [lrepeat 11 [string repeat W 10]] 0 0 HWWWWWWWWW]
    set line [list ss_150C_1v40 cell hold fall_constraint $gate $data $words $histories]
    ::imarga::write_atomic [file join $root liberty sky130A imarga_sky130A_hold_governing.txt] "# head\n$line\n"
    set saved $::imarga::root
    set ::imarga::root $root
    try {
        set found [lmap {i j} {0 0 0 1 10 9} {
            ::imarga::calibrate::committed_criterion sky130A ss_150C_1v40 cell hold fall_constraint $gate $data $i $j
        }]
        ::imarga::write_atomic [file join $root liberty sky130A imarga_sky130A_hold_governing.txt] \
            "# head\n[lreplace $line 7 7 [lreplace $histories 0 0 XWWWWWWWWW]]\n"
        set garbled [catch {::imarga::calibrate::committed_criterion sky130A ss_150C_1v40 cell hold \
            fall_constraint $gate $data 0 0} message]
    } finally {
        set ::imarga::root $saved
    }
    list $found $garbled [string match "*no history or state of cell hold fall_constraint at (0, 0)" $message] \
        [::imarga::calibrate::committed_criterion sky130A ss_150C_1v40 sky130_fd_sc_hd__dlxtp_1 hold \
            fall_constraint $gate $data 10 9]
} -result {{{pass_fail held} {pass_fail written} {pass_fail written}} 1 1 {pass_fail written}}

test calibrate-6.7 {the Makefile calibrates at each kit's reference and hottest corners} -body {
    set makefile [::imarga::read_file [file join $::imarga::root Makefile]]
    set differ {}
    foreach kit {sky130A ihp-sg13g2} {
        lassign [::imarga::kit::reference_and_hottest [::imarga::kit::load $kit]] reference hottest
        if {![regexp -line "^REFERENCE_$kit\\s+:=\\s+(\\S+)$" $makefile -> made_reference]
                || ![regexp -line "^HOTTEST_$kit\\s+:=\\s+(\\S+)$" $makefile -> made_hottest]} {
            lappend differ "$kit: no corner lines in the Makefile"
        } elseif {[list $made_reference $made_hottest] ne [list $reference $hottest]} {
            lappend differ "$kit: $made_reference and $made_hottest"
        }
    }
    set differ
} -result {}

test calibrate-6.5 {axes are compared as numbers} -body {
    list [::imarga::calibrate::same_axis {0.01 2 2.5074} {0.01 2.0 2.5074}] \
         [::imarga::calibrate::same_axis {0.01 2} {0.01 2.1}] [::imarga::calibrate::same_axis {0.01} {0.01 2}]
} -result {1 0 0}

file delete -force $tables
cleanupTests
