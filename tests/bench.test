# ==========================================================================
# bench.test  Job file, unit costs, budget and CI estimate of make bench
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

# ==========================================================================
# Job file
# ==========================================================================

set good_jobs "12.50 11.00 0.50 unit
721.60 700.00 10.00 build/run/sky130A/ss_150C_1v40/sky130_fd_sc_hd__dfrtp_4/hold/results.tcl
100.00 150.00 20.00 signoff-ci_sky130
"

test bench-1.1 {a job line gives wall, user, system and core-seconds} -body {
    set jobs [::imarga::bench::parse_jobs $good_jobs test]
    list [llength $jobs] [dict get [lindex $jobs 1] target] [dict get [lindex $jobs 1] core] \
        [dict get [lindex $jobs 2] wall] [lsort -unique [lmap job $jobs {dict get $job failed}]]
} -result {3 build/run/sky130A/ss_150C_1v40/sky130_fd_sc_hd__dfrtp_4/hold/results.tcl 710.0 100.00 0}

test bench-1.2 {a status line marks the next job failed, and only that one} -body {
    set jobs [::imarga::bench::parse_jobs "1.0 0.5 0.1 first\nCommand exited with non-zero status 2\n2.0 1.5 0.2 second\nCommand terminated by signal 9\n3.0 2.5 0.3 third\n4.0 3.0 0.4 fourth\n" test]
    lmap job $jobs {list [dict get $job target] [dict get $job failed] [dict get $job status]}
} -result {{first 0 {}} {second 1 {exit status 2}} {third 1 {signal 9}} {fourth 0 {}}}

test bench-1.3 {a garbled job line stops the report} -body {
    ::imarga::bench::parse_jobs "1.0 0.5 0.1 first\n1:02.5 0.5 0.1 second\n" test
} -returnCodes error -match glob -result {*test line 2: garbled job line '1:02.5 0.5 0.1 second'*}

test bench-1.4 {a line of other text, a status without figures and an empty file stop the report} -body {
    list [catch {::imarga::bench::parse_jobs "1.0 0.5 0.1 first\nCommand being timed: x\n" test} first] \
         [string match "*line 2: garbled*" $first] \
         [catch {::imarga::bench::parse_jobs "1.0 0.5 0.1 first\nCommand exited with non-zero status 1\n" test} second] \
         [string match "*status line (exit status 1) without the job's figures*" $second] \
         [catch {::imarga::bench::parse_jobs "\n" test} third] [string match "*holds no job*" $third]
} -result {1 1 1 1 1 1}

test bench-1.5 {a missing job file stops the report} -body {
    ::imarga::bench::read_jobs [file join [temporaryDirectory] no_such_jobs.txt]
} -returnCodes error -match glob -result {*job file*no_such_jobs.txt is missing*}

test bench-1.6 {jobs that are no stages are told apart by their targets} -body {
    lmap target {build/run/sky130A/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4/timing/results.tcl unit
            build/extracted/sky130_fd_sc_hd__dfrtp_4.spice build/liberty/sky130A/tt_025C_1v80/x.lib
            signoff-ci_sky130 build/reports/sky130A/tt_025C_1v80/misses.txt build/reports/sky130A/probe.pass
            build/reports/sky130A/ss_150C_1v40/sky130_fd_sc_hd__dfrtp_4/spread.pass
            build/reports/sky130A/tt_025C_1v80/path.pass fresh_clone stale report something} {
        ::imarga::bench::job_kind $target
    }
} -result {stage {unit tests} extraction Liberty signoff {miss lists} {mismatch probes} {spread checks} checks {reports, dry runs and stale rows} {reports, dry runs and stale rows} {reports, dry runs and stale rows} other}

# ==========================================================================
# Stage figures
# ==========================================================================

test bench-2.1 {leakage runs no transient in one session, a constraint stage one session} -body {
    list [::imarga::bench::stage_figures timing leakage {states {}} test] \
         [::imarga::bench::stage_figures tables hold {transients 40 seconds 12.5} test]
} -result {{transients 0 sessions 1 seconds {}} {transients 40 sessions 1 seconds 12.5}}

test bench-2.2 {results without transients, or a path run without sessions, stop the report} -body {
    list [catch {::imarga::bench::stage_figures timing timing {sessions 1} test} first] \
         [string match "*no count of transients*" $first] \
         [catch {::imarga::bench::stage_figures paths montecarlo_clock {transients 9} test} second] \
         [string match "*no count of sessions*" $second]
} -result {1 1 1 1}

test bench-2.3 {stage groups by name, and none for a check's folder} -body {
    lmap stage {timing unseen_last hold unseen_hold unseen_last_setup point_removal montecarlo_clock
            spread bench_hold latch_path unseen_nothing} {
        ::imarga::bench::stage_group flop_clear $stage
    }
} -result {timing timing tables unseen unseen points paths spread bench_hold {} {}}

# ==========================================================================
# Unit costs
# ==========================================================================

# Two path runs: 10 samples of 3 slews and 30 samples of 2 slews. By hand:
# mc_source (1.0 + 2.0) / 40 = 0.075 s, a path transient (6.0 + 12.0) /
# (30 + 60) = 0.2 s, a run's start (2 + 1 + 4 + 3) / 2 = 5 s.
set path_runs {
    run_a {samples 10 slews {0.01 0.1 1.0} draw_seconds 1.0 transient_seconds 6.0 open_seconds 2 levels_seconds 1}
    run_b {samples 30 slews {0.01 1.0} draw_seconds 2.0 transient_seconds 12.0 open_seconds 4 levels_seconds 3}
}

test bench-3.1 {path unit costs against a hand calculation} -body {
    set costs [::imarga::bench::path_costs $path_runs]
    list [format %.4f [dict get $costs draw]] [format %.4f [dict get $costs transient]] \
        [format %.4f [dict get $costs overhead]] [dict get $costs samples] [dict get $costs runs]
} -result {0.0750 0.2000 5.0000 40 {run_a run_b}}

test bench-3.2 {spread and hold unit costs against a hand calculation} -body {
    set spread [::imarga::bench::spread_costs {run {samples 20 transients 20 draw_seconds 2.0
        transient_seconds 4.0 open_seconds 5}}]
    set hold [::imarga::bench::hold_costs {one {samples 4 transients 60 draw_seconds 0.6
        transient_seconds 16.8 reference_seconds 1.6 open_seconds 3} two {samples 6 transients 90
        draw_seconds 0.9 transient_seconds 25.2 reference_seconds 2.4 open_seconds 5}}]
    list [format %.3f [dict get $spread draw]] [format %.3f [dict get $spread transient]] \
        [format %.3f [dict get $hold draw]] [format %.3f [dict get $hold point]] \
        [format %.3f [dict get $hold reference]] [format %.1f [dict get $hold transients]] \
        [format %.3f [dict get $hold transient]] [format %.1f [dict get $hold open]]
} -result {0.100 0.200 0.150 4.200 0.400 15.0 0.280 4.0}

test bench-3.3 {a run without a unit cost's figure stops the report} -body {
    ::imarga::bench::path_costs {run_a {samples 10 slews {0.01} transient_seconds 6.0 open_seconds 2 levels_seconds 1}}
} -returnCodes error -match glob -result {*run_a has no draw_seconds*}

test bench-3.4 {a spread run of more transients than samples is no flop transient a sample} -body {
    ::imarga::bench::spread_costs {run {samples 20 transients 40 draw_seconds 2.0 transient_seconds 4.0 open_seconds 5}}
} -returnCodes error -match glob -result {*ran 40 transients for 20 samples*}

test bench-3.5 {a kit without path runs and without the bench report's figures has no unit costs} -body {
    ::imarga::bench::unit_costs [makeDirectory empty_root] nokit
} -returnCodes error -result {imarga: no montecarlo_* results of nokit under build/run/nokit, and the bench report at 2cadea7 (design review, section 12.2) gives no path unit costs of nokit (bin/imarga stage montecarlo_clock nokit CORNER CELL)}

# ==========================================================================
# Budget
# ==========================================================================

set stand_in_counts [dict merge $::imarga::bench::counts {path_runs 2 playback_decks 2
    calibration_arc_corners 8 held_out_arc_corners 4}]
set stand_in_kit {path_slews {10 9} decks 2 push_out 10 calibration 8 held_out 4
    calibration_templates {flop_clear 4 latch 4} held_out_templates {flop_clear 2 latch 2}}
set stand_in_costs {
    path   {overhead 5  draw 0.05  transient 0.03  measured 1}
    spread {open 5      draw 0.1   transient 0.12  measured 1}
    hold   {open 2      draw 0.1   transient 0.3   measured 1  point 4.0}
}
set stand_in_groups {tables {seconds 3600 measured 1 stages 6 lacking 0}
    timing {seconds 1800 measured 0 stages 3 lacking 3}}

proc stand_in_budget {{costs ""}} {
    if {$costs eq ""} {
        set costs $::stand_in_costs
    }
    ::imarga::bench::budget $::stand_in_counts [dict create sky130A $::stand_in_kit] \
        [dict create sky130A $costs] [dict create sky130A $::stand_in_groups]
}

# By hand, without calibration stages: characterise 3600 + 1800 s; path
# runs 5 + 200 * (0.05 + 10 * 0.03) = 75 and 5 + 200 * (0.05 + 9 * 0.03)
# = 69; calibration 8 * (2 + 200 * (0.1 + (9 + 3 * 7) * 0.3)) = 14576;
# held-out 4 * (5 * 2 + 1000 * (0.1 + (9 + 7) * 0.3)) = 19640; playback
# 2 * 5 + 200 * (2 * 9 * (0.1 + 2.5 * 0.3) + 10 * 0.3) = 3670; prior art
# 2 * 5 + 200 * (2 * 9 * (0.1 + 0.3) + 10 * 0.1 * 0.3) = 1510.
test bench-4.1 {the budget from stand-in unit costs against a hand calculation} -body {
    lmap row [stand_in_budget] {
        list [dict get $row target] [dict get $row stage] [format %.1f [dict get $row seconds]]
    }
} -result {{characterise {sky130A, every cell at every corner} 5400.0} {calibrate {path Monte Carlo} 144.0} {calibrate calibration 14576.0} {calibrate {held-out margin points} 19640.0} {verify {playback, path method, fractions 0, 1/2 and 1} 3670.0} {compare {playback, prior art, fraction 1} 1510.0}}

test bench-4.1.1 {a kit without calibration stages says that it is costed by the resolution rule} -body {
    set row [lindex [stand_in_budget] 2]
    list [dict get $row measured] \
        [string match "*In sky130A 4 flop_clear without calibration stages, at 9 transients and 7 by the resolution rule and bench_hold's 0.3000 s a transient measured under build/run and 4 latch without*" [dict get $row basis]]
} -result {{estimated from bench_hold by the resolution rule} 1}

# By hand, with the flop's calibration figures (8 and 6 transients, 0.2 s
# each, mc_source 0.05 s, start 3 s) and none of the latch's, which takes
# the flop's: calibration 8 * (3 + 200 * (0.05 + (8 + 3 * 6) * 0.2)) =
# 8424; held-out 4 * (5 * 3 + 1000 * (0.05 + (8 + 6) * 0.2)) = 11460.
test bench-4.1.2 {measured calibration figures of the flop cost the latch too, and say so} -body {
    set costs [dict merge $::stand_in_costs {calibration {calibration {flop_clear {first 8 later 6
        transient 0.2 draw 0.05 open 3 stages 1 samples 2 widenings 0}}}}]
    set rows [stand_in_budget $costs]
    list [format %.1f [dict get [lindex $rows 2] seconds]] [format %.1f [dict get [lindex $rows 3] seconds]] \
        [dict get [lindex $rows 2] measured] \
        [string match "*4 latch at the flop_clear's measured calibration figures*" [dict get [lindex $rows 2] basis]] \
        [string match "*4 flop_clear at its own measured calibration figures*" [dict get [lindex $rows 2] basis]]
} -result {8424.0 11460.0 {transients and unit costs measured} 1 1}

test bench-4.1.3 {the rows carry their core-seconds by kit} -body {
    lmap row [stand_in_budget] {format %.1f [dict get $row kits sky130A]}
} -result {5400.0 144.0 14576.0 19640.0 3670.0 1510.0}

test bench-4.2 {a characterisation taken in part from the design review says so} -body {
    set row [lindex [stand_in_budget] 0]
    list [dict get $row measured] [string match "*from the design review, section 11.1 (3 of 3 stages*" [dict get $row basis]]
} -result {{measured in part} 1}

test bench-4.2.1 {a characterisation taken wholly from the design review does not say measured} -body {
    set groups [dict map {group figures} $::stand_in_groups {dict replace $figures measured 0 lacking 3}]
    dict get [lindex [::imarga::bench::budget $::stand_in_counts [dict create sky130A $::stand_in_kit] \
        [dict create sky130A $::stand_in_costs] [dict create sky130A $groups]] 0] measured
} -result {from the design review, section 11.1}

test bench-4.3 {a playback instance runs at the longer transient, in both orders} -body {
    list [::imarga::bench::playback_transient {spread {transient 0.12} hold {transient 0.3}}] \
         [::imarga::bench::playback_transient {spread {transient 0.4} hold {transient 0.3}}]
} -result {0.3 0.4}

test bench-4.4 {a kit's unit cost that is missing stops the budget} -body {
    ::imarga::bench::budget $::stand_in_counts [dict create sky130A $::stand_in_kit] \
        [dict create sky130A [dict remove $::stand_in_costs hold]] [dict create sky130A $::stand_in_groups]
} -returnCodes error -match glob -result {*no hold unit cost of sky130A*}

test bench-4.5 {counts of the kits that do not add up to the budget's stop it} -body {
    list [catch {::imarga::bench::check_counts $::stand_in_counts [dict create sky130A $::stand_in_kit]} ok] \
         [catch {::imarga::bench::check_counts $::stand_in_counts \
             [dict create sky130A [dict replace $::stand_in_kit decks 3]]} message] \
         [string match "*the kits give 3 playback decks where the budget counts 2*" $message]
} -result {0 1 1}

test bench-4.6 {the kits of the project add up to the counts of the full run} -body {
    set per_kit {}
    foreach kit {sky130A ihp-sg13g2} {
        dict set per_kit $kit [::imarga::bench::kit_counts $kit]
    }
    ::imarga::bench::check_counts $::imarga::bench::counts $per_kit
    lmap kit {sky130A ihp-sg13g2} {
        set figures [dict get $per_kit $kit]
        list [llength [dict get $figures path_slews]] [dict get $figures decks] [dict get $figures push_out] \
            [dict get $figures calibration] [dict get $figures held_out] [dict get $figures hottest] \
            [dict get $figures calibration_templates] [dict get $figures held_out_templates]
    }
} -result {{39 30 216 8 4 ss_150C_1v40 {flop_clear 4 latch 4} {flop_clear 2 latch 2}} {18 12 54 8 4 slow_1p08V_150C {flop_clear 4 latch 4} {flop_clear 2 latch 2}}}

test bench-4.6.1 {counts of samples, points or blocks other than the calibration stages' stop the budget} -body {
    set per_kit [dict create sky130A [::imarga::bench::kit_counts sky130A] \
        ihp-sg13g2 [::imarga::bench::kit_counts ihp-sg13g2]]
    lmap {key value} {held_out_samples 1001 calibration_points 5 held_out_blocks 4} {
        list [catch {::imarga::bench::check_counts [dict replace $::imarga::bench::counts $key $value] $per_kit} message] \
            [string match "*counts $key $value where the * stages take*" $message]
    }
} -result {{1 1} {1 1} {1 1}}

# Every instance of a flop's D hold subgrid is judged by push-out in the
# committed table, none of the latch's.
test bench-4.6.2 {push-out instances of a playback deck from the committed governing table} -body {
    lmap cell {sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dlxtp_1} {
        set context [::imarga::kit::context sky130A ss_150C_1v40 $cell bench]
        lassign [::imarga::kit::constraint_slews $context hold] index_1 index_2
        ::imarga::bench::push_out_instances sky130A ss_150C_1v40 $cell hold rise_constraint $index_1 $index_2
    }
} -result {9 0}

test bench-4.6.3 {a deck missing from the governing table stops the count} -body {
    set context [::imarga::kit::context sky130A ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4 bench]
    lassign [::imarga::kit::constraint_slews $context hold] index_1 index_2
    ::imarga::bench::push_out_instances sky130A ss_150C_1v40 no_cell hold rise_constraint $index_1 $index_2
} -returnCodes error -match glob -result {*has no line of no_cell*}

# Two constraint stages measured, one timing stage without its seconds
test bench-4.7 {a group is measured only where every stage has its seconds} -body {
    set expected {tables {a b} timing {c}}
    set stages {{target a seconds 10.0} {target b seconds 20.5} {target c seconds {}}}
    set groups [::imarga::bench::characterisation sky130A $expected $stages]
    list [dict get $groups tables seconds] [dict get $groups tables measured] \
        [dict get $groups timing seconds] [dict get $groups timing measured] [dict get $groups timing lacking]
} -result {30.5 1 1910 0 1}

test bench-4.8 {a group without seconds and without the design review's figure stops the budget} -body {
    ::imarga::bench::characterisation nokit {tables {a}} {}
} -returnCodes error -match glob -result {*1 of 1 tables stages of nokit lack their seconds*}

# ==========================================================================
# CI estimate
# ==========================================================================

proc job {target wall core} {
    return [dict create target $target wall $wall core $core failed 0]
}

test bench-5.1 {the longest job bounds the estimate, in both orders} -body {
    set first [::imarga::bench::ci_estimate [list [job long 100 100] [job short 10 10]] 2 1.0]
    set second [::imarga::bench::ci_estimate [list [job short 10 10] [job long 100 100]] 2 1.0]
    lmap estimate [list $first $second] {
        list [dict get $estimate longest] [dict get $estimate wall] [dict get $estimate bound]
    }
} -result {{long 100.0 {longest job}} {long 100.0 {longest job}}}

test bench-5.2 {the core-seconds over the cores bound the estimate, and the factor scales both} -body {
    set jobs [list [job a 40 40] [job b 40 40] [job c 40 41]]
    set here [::imarga::bench::ci_estimate $jobs 2 1.0]
    set slow [::imarga::bench::ci_estimate $jobs 2 2.0]
    list [dict get $here wall] [dict get $here bound] [dict get $slow wall] [dict get $slow longest_wall]
} -result {60.5 core-seconds 121.0 80.0}

test bench-5.3 {just past the longest job the core-seconds take over} -body {
    set at [::imarga::bench::ci_estimate [list [job a 50 50] [job b 10 50]] 2 1.0]
    set past [::imarga::bench::ci_estimate [list [job a 50 50] [job b 10 51]] 2 1.0]
    list [dict get $at bound] [dict get $past bound] [dict get $past wall]
} -result {{longest job} core-seconds 50.5}

test bench-5.4 {measured CI runs: the last on two cores, and a garbled line} -body {
    set runs [::imarga::bench::parse_ci_times "# commit cores limited wall clean\n3c4b85c 2 {pinned} 27:49 yes\n1393cd7 2 {taskset -c 6,7} 28:17 yes\n0ee5528 8 {none} 14:49 {not recorded}\n" test]
    set last [::imarga::bench::last_run $runs 2]
    list [dict get $last commit] [dict get $last seconds] \
        [catch {::imarga::bench::parse_ci_times "3c4b85c 2 pinned 27:79 yes\n" test} message] \
        [string match "*line 1: garbled run*" $message] \
        [catch {::imarga::bench::last_run $runs 4} none] [string match "*no CI run on 4 cores*" $none]
} -result {1393cd7 1697 1 1 1 1}

test bench-5.5 {minutes and seconds of an estimate} -body {
    list [::imarga::bench::minutes 1697] [::imarga::bench::minutes 59.6] [::imarga::bench::minutes 3000]
} -result {28:17 1:00 50:00}

# ==========================================================================
# Calibration unit costs
# ==========================================================================

# Two samples and two points. With point 1 visited first: first (9 + 10)
# / 2 = 9.5, later (7 + 8) / 2 = 7.5, a transient 6.8 / 34 = 0.2 s,
# mc_source 0.3 / 2 = 0.15 s, start 4 s, widenings 2 / 4 = 0.5 a point.
set made_up {set calibration edge rise block 1 samples 2 transients 34 draw_seconds 0.3
    transient_seconds 6.8 open_seconds 4.0 order {{1 -1} {0 1}}
    points {{transients {7 8} widenings {0 1}} {transients {9 10} widenings {1 0}}}}

proc calibration_figures {costs} {
    lmap key {first later transient draw open widenings stages samples} {
        format %.4g [dict get $costs $key]
    }
}

test bench-7.1 {calibration costs of one stage against a hand calculation, in both orders} -body {
    list [calibration_figures [::imarga::bench::calibration_costs [list run $::made_up]]] \
        [calibration_figures [::imarga::bench::calibration_costs \
            [list run [dict replace $::made_up order {{0 -1} {1 0}}]]]]
} -result {{9.5 7.5 0.2 0.15 4 0.5 1 2} {7.5 9.5 0.2 0.15 4 0.5 1 2}}

# A second stage visits point 0 first: first 12, later 22. Pooled: first
# (19 + 12) / 4 = 7.75, later (15 + 22) / 4 = 9.25, a transient (6.8 +
# 10.2) / 68 = 0.25 s, mc_source 0.8 / 4 = 0.2 s, start 5 s, widenings
# 2 / 8 = 0.25.
test bench-7.2 {calibration stages pooled against a hand calculation} -body {
    set second [dict replace $::made_up order {{0 -1} {1 0}} transient_seconds 10.2 draw_seconds 0.5 \
        open_seconds 6 points {{transients {6 6} widenings {0 0}} {transients {11 11} widenings {0 0}}}]
    set costs [::imarga::bench::calibration_costs [list one $::made_up two $second]]
    list [calibration_figures $costs] [dict get $costs runs]
} -result {{7.75 9.25 0.25 0.2 5 0.25 2 4} {one two}}

test bench-7.3 {a stage of one point gives no later figure} -body {
    dict get [::imarga::bench::calibration_costs [list run {samples 2 transients 19 draw_seconds 0.3
        transient_seconds 3.8 open_seconds 4 order {{0 -1}} points {{transients {9 10} widenings {0 0}}}}]] later
} -result {}

test bench-7.4 {a stage without its order, or with a garbled count, stops the report with its folder} -body {
    set folder build/run/sky130A/ss_150C_1v40/sky130_fd_sc_hd__dfrtp_4/calibration_rise
    lmap {label results} [list \
        order [dict remove $::made_up order] \
        letter [dict replace $::made_up points {{transients {7 8} widenings {0 1}} {transients {9 x} widenings {1 0}}}] \
        short [dict replace $::made_up points {{transients {7 8} widenings {0 1}} {transients {19} widenings {1 0}}}] \
        sum [dict replace $::made_up transients 35] \
        twice [dict replace $::made_up order {{1 -1} {1 1}}] \
        samples [dict replace $::made_up samples 2.5] \
        text "not a dictionary of \{"] {
        list $label [catch {::imarga::bench::calibration_costs [list $folder $results]} message] \
            [string match "imarga: $folder*" $message] [regsub {^imarga: \S+:? } $message ""]
    }
} -result {{order 1 1 {has no order}} {letter 1 1 {point 1 has transients 'x'}} {short 1 1 {point 1 has no transients for each of its 2 samples}} {sum 1 1 {its points count 34 transients, the stage 35}} {twice 1 1 {its order does not visit each of its points once}} {samples 1 1 {has samples '2.5'}} {text 1 1 {the results are not a dictionary}}}

set scratch [::tcltest::makeDirectory imarga_bench_[pid] [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]]

proc plant {root cell stage results} {
    set folder [file join $root build run sky130A ss_150C_1v40 $cell $stage]
    file mkdir $folder
    set channel [open [file join $folder results.tcl] w]
    puts -nonewline $channel $results
    close $channel
}

test bench-7.5 {stages under build/run by kind and template, and none but stages} -body {
    set root [file join $::scratch kinds]
    plant $root sky130_fd_sc_hd__dfrtp_4 calibration_rise $::made_up
    plant $root sky130_fd_sc_hd__dfrtp_4 calibration_point_rise $::made_up
    plant $root sky130_fd_sc_hd__dlxtp_1 heldout_fall_3 $::made_up
    plant $root sky130_fd_sc_hd__dlxtp_1 calibration_replay $::made_up
    set runs [::imarga::bench::calibration_runs $root sky130A]
    list [dict keys $runs] [dict keys [dict get $runs calibration]] [dict keys [dict get $runs held_out]] \
        [lmap {folder results} [dict get $runs calibration flop_clear] {file tail $folder}] \
        [::imarga::bench::calibration_runs $root ihp-sg13g2]
} -result {{calibration held_out} flop_clear latch {calibration_point_rise calibration_rise} {}}

test bench-7.6 {a results file without its order under build/run stops the report, naming it} -body {
    set root [file join $::scratch garbled]
    plant $root sky130_fd_sc_hd__dfrtp_4 calibration_rise [dict remove $::made_up order]
    dict for {kind templates} [::imarga::bench::calibration_runs $root sky130A] {
        dict for {template runs} $templates {
            ::imarga::bench::calibration_costs $runs
        }
    }
} -returnCodes error -match glob -result {imarga: */build/run/sky130A/ss_150C_1v40/sky130_fd_sc_hd__dfrtp_4/calibration_rise has no order}

# The flop's figures from calibration stages, the latch's from held-out
# ones. By hand, 10 samples of 3 points in 2 blocks: 2 * 4 + 10 * (0.15
# + (9.5 + 2 * 7.5) * 0.2) = 58.5.
set flop_figures {first 9.5 later 7.5 transient 0.2 draw 0.15 open 4.0 stages 1 samples 2 widenings 0.5}
set latch_figures {first 8 later 6 transient 0.05 draw 0.1 open 3.0 stages 1 samples 3 widenings 0}
set measured_costs [dict create hold {open 2 draw 0.1 transient 0.3 measured 1} \
    calibration [dict create calibration [dict create flop_clear $flop_figures] \
        held_out [dict create latch $latch_figures]]]

test bench-7.7 {a point's costs: its template's own of either kind, then the flop's} -body {
    lmap {kind template} {calibration flop_clear calibration latch held_out flop_clear held_out latch} {
        set point [::imarga::bench::point_costs $::measured_costs $kind $template]
        list [dict get $point transient] [dict get $point measured] [lrange [dict get $point basis] 0 5]
    }
} -result {{0.2 1 {flop_clear at its own measured calibration}} {0.05 1 {latch at its own measured held-out}} {0.2 1 {flop_clear at its own measured calibration}} {0.05 1 {latch at its own measured held-out}}}

test bench-7.8 {a kit without calibration stages, or with one-point stages only, takes the resolution rule} -body {
    set none [::imarga::bench::point_costs {hold {open 2 draw 0.1 transient 0.3 measured 1}} calibration latch]
    set single [::imarga::bench::point_costs [dict create hold {open 2 draw 0.1 transient 0.3 measured 1} \
        calibration [dict create calibration [dict create flop_clear [dict replace $::flop_figures later ""]]]] \
        held_out flop_clear]
    lmap point [list $none $single] {
        list [dict get $point first] [dict get $point later] [dict get $point transient] [dict get $point draw] \
            [dict get $point open] [dict get $point measured]
    }
} -result {{9 7 0.3 0.1 2 0} {9 7 0.3 0.1 2 0}}

test bench-7.9 {the latch without figures of its own takes the flop's, and no kind is guessed} -body {
    set costs [dict create hold {open 2 draw 0.1 transient 0.3 measured 1} \
        calibration [dict create calibration [dict create flop_clear $::flop_figures]]]
    list [lrange [dict get [::imarga::bench::point_costs $costs held_out latch] basis] 0 6] \
        [catch {::imarga::bench::point_costs $costs heldout latch} message] [string match "*no kind*" $message]
} -result {{latch at the flop_clear's measured calibration figures} 1 1}

test bench-7.10 {an arc-corner's core-seconds against a hand calculation} -body {
    format %.4f [::imarga::bench::arc_corner_seconds $::flop_figures 10 3 2]
} -result 58.5000

# ==========================================================================
# Targets per kit
# ==========================================================================

# By hand at 1.6 times on 8 cores: kit a's calibrate 1.6 * (36000 +
# 36000) / 3600 / 8 = 4.0 hours, at the limit; its characterise 0.4 and
# kit b's calibrate 0.2. One second more is past the limit.
test bench-8.1 {each target's estimate per kit, at and just past four hours} -body {
    set rows {{target characterise stage x kits {a 7200}} {target calibrate stage y kits {a 36000 b 3600}}
        {target calibrate stage z kits {a 36000}}}
    set at [::imarga::bench::target_estimates $rows]
    set past [::imarga::bench::target_estimates [lreplace $rows 2 2 {target calibrate stage z kits {a 36001}}]]
    list [lmap {kit target} {a characterise a calibrate b calibrate} {
            list $kit $target [format %.2f [dict get $at $kit $target hours]] [dict get $at $kit $target within]
        }] [format %.6f [dict get $past a calibrate hours]] [dict get $past a calibrate within]
} -result {{{a characterise 0.40 1} {a calibrate 4.00 1} {b calibrate 0.20 1}} 4.000056 0}

test bench-8.2 {the stand-in budget's targets per kit, and a row without its kits} -body {
    set estimates [::imarga::bench::target_estimates [stand_in_budget]]
    list [dict keys [dict get $estimates sky130A]] \
        [lmap target {characterise calibrate verify compare} {format %.1f [dict get $estimates sky130A $target core]}] \
        [catch {::imarga::bench::target_estimates {{target verify stage playback seconds 1}}} message] \
        [string match "*row playback has no core-seconds by kit*" $message]
} -result {{characterise calibrate verify compare} {5400.0 34360.0 3670.0 1510.0} 1 1}

# ==========================================================================
# Unit costs of the bench report at 2cadea7
# ==========================================================================

set spread_run {samples 20 transients 20 draw_seconds 2.0 transient_seconds 4.0 open_seconds 5}
set hold_run {samples 4 transients 60 draw_seconds 0.6 transient_seconds 16.8 reference_seconds 1.6
    open_seconds 3}

test bench-9.1 {a kit without path runs takes the bench report's path figures and marks them} -body {
    set root [file join $::scratch reviewed_path]
    plant $root sky130_fd_sc_hd__dfrtp_4 spread $::spread_run
    plant $root sky130_fd_sc_hd__dfrtp_4 bench_hold $::hold_run
    set costs [::imarga::bench::unit_costs $root sky130A]
    list [lmap kind {path spread hold} {dict get $costs $kind measured}] \
        [lmap key {transient draw overhead runs} {dict get $costs path $key}] \
        [format %.3f [dict get $costs spread transient]] [format %.3f [dict get $costs hold transient]]
} -result {{0 1 1} {0.0323 0.0670 13.60 {}} 0.200 0.280}

test bench-9.2 {a kit with path runs takes them over the bench report's, and the others from the report} -body {
    set root [file join $::scratch measured_path]
    plant $root sky130_fd_sc_hd__dfrtp_4 montecarlo_clock [dict get $::path_runs run_a]
    plant $root sky130_fd_sc_hd__dfrtp_4 montecarlo_D_rise [dict get $::path_runs run_b]
    set costs [::imarga::bench::unit_costs $root sky130A]
    list [lmap kind {path spread hold} {dict get $costs $kind measured}] \
        [format %.4f [dict get $costs path transient]] [format %.4f [dict get $costs path draw]] \
        [lmap folder [dict get $costs path runs] {file tail $folder}] \
        [dict get $costs spread transient] [dict get $costs hold transient] [dict exists $costs spread open]
} -result {{1 0 0} 0.2000 0.0750 {montecarlo_D_rise montecarlo_clock} 0.1691 0.3151 1}

# A kit with no runs at all: every unit cost is the report's, each cell
# of the table and the runs line say so, and the session starts that the
# report does not print are said to be missing.
test bench-9.3 {the unit-cost table names the bench report for each figure taken from it} -body {
    set costs [dict create ihp-sg13g2 [::imarga::bench::unit_costs [makeDirectory empty_kit_root] ihp-sg13g2]]
    set text [::imarga::bench::unit_section [makeDirectory empty_kit_root] $costs]
    set source "the bench report at 2cadea7 (design review, section 12.2)"
    list [expr {"| path deck transient, a sample and slew (s) | 0.0440, from $source |\
            transient seconds of the path runs over their samples times slews |" in $text}] \
        [expr {"| start of the spread run with its operating point (s) | 0.52, from $source | a run |" in $text}] \
        [expr {"- ihp-sg13g2: path runs, whole-cell spread, bench_hold from $source" in $text}] \
        [llength [lsearch -all -glob $text "*No bench_hold run of ihp-sg13g2 is under build/run*"]] \
        [llength [lsearch -all -glob $text "| ihp-sg13g2 | bench_hold, one point to 0.5 ps, from $source |\
            flop_clear | none under build/run | 10 | 14.0 | none | 0.5751 | 0.0924 | 0.52 | 0.00 |"]]
} -result {1 1 1 1 1}

# The report's path figures on the stand-in kit: 13.60 + 200 * (0.0670 +
# 10 * 0.0323) = 91.60 and 13.60 + 200 * (0.0670 + 9 * 0.0323) = 85.14.
test bench-9.4 {budget rows on the bench report's figures say so in their basis and source} -body {
    set reviewed [dict merge [dict get $::imarga::bench::reviewed_costs sky130A path] {measured 0}]
    set rows [stand_in_budget [dict replace $::stand_in_costs path $reviewed]]
    set path [lindex $rows 1]
    list [format %.2f [dict get $path seconds]] [dict get $path measured] \
        [string match "*The path unit costs of sky130A are from the bench report at 2cadea7 (design review, section 12.2)." \
            [dict get $path basis]] \
        [string match "*The whole-cell spread unit costs are measured under build/run.*" [dict get [lindex $rows 4] basis]]
} -result {176.74 {unit costs from the bench report at 2cadea7 (design review, section 12.2)} 1 1}

test bench-9.5 {playback and the resolution rule on bench_hold of the report say so} -body {
    set hold [dict merge $::stand_in_costs {hold {open 2 draw 0.1 transient 0.3 measured 0}}]
    set rows [stand_in_budget $hold]
    list [dict get [lindex $rows 2] measured] \
        [string match "*bench_hold's 0.3000 s a transient from the bench report at 2cadea7*" [dict get [lindex $rows 2] basis]] \
        [dict get [lindex $rows 4] measured] \
        [string match "*The bench_hold unit costs of sky130A are from the bench report at 2cadea7 (design review, section 12.2)." \
            [dict get [lindex $rows 4] basis]]
} -result {{estimated from bench_hold by the resolution rule, with bench_hold of sky130A from the bench report at 2cadea7 (design review, section 12.2)} 1 {estimated from unit costs measured in part, the rest from the bench report at 2cadea7 (design review, section 12.2)} 1}

# The report prints no session start of the spread run or of bench_hold.
# Playback needs the first, the resolution rule the second, and measured
# calibration figures of the flop spare the rule.
test bench-9.6 {a figure neither measured nor in the bench report stops the budget, naming it} -body {
    set reviewed [dict map {kind figures} [dict get $::imarga::bench::reviewed_costs sky130A] {
        dict remove [dict merge $figures {measured 0 runs {}}] open
    }]
    set calibrated [dict merge $reviewed {calibration {calibration {flop_clear {first 8 later 6
        transient 0.2 draw 0.05 open 3 stages 1 samples 2 widenings 0}}}}]
    lmap costs [list $reviewed $calibrated] {
        list [catch {stand_in_budget $costs} message] $message
    }
} -result {{1 {imarga: the budget needs figures that are neither measured under build/run nor printed in the bench report at 2cadea7 (design review, section 12.2): the session start of the whole-cell spread run of sky130A (bin/imarga stage spread sky130A CORNER CELL), the session start of bench_hold of sky130A (bin/imarga stage bench_hold sky130A CORNER CELL)}} {1 {imarga: the budget needs figures that are neither measured under build/run nor printed in the bench report at 2cadea7 (design review, section 12.2): the session start of the whole-cell spread run of sky130A (bin/imarga stage spread sky130A CORNER CELL)}}}

test bench-9.7 {the resolution rule on a bench_hold without its session start stops, naming it} -body {
    ::imarga::bench::point_costs {hold {draw 0.1 transient 0.3 measured 0}} calibration latch
} -returnCodes error -result {imarga: latch has no calibration figures, and the session start of bench_hold that the resolution rule costs it by is neither measured under build/run nor printed in the bench report at 2cadea7 (design review, section 12.2)}

cleanupTests
