# ==========================================================================
# bench.test  Job file, unit costs, target estimates and CI of make bench
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [::tcltest::makeDirectory imarga_bench_[pid] [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]]

# A file of the given text in the scratch folder
proc scratch_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Results of one stage under a scratch root
proc plant {root kit corner cell stage results} {
    scratch_file [file join $root build run $kit $corner $cell $stage results.tcl] $results
    return [file join $::scratch $root]
}

proc job {target wall core} {
    return [dict create target $target wall $wall core $core failed 0 status ""]
}

# ==========================================================================
# Job file and CI estimate
# ==========================================================================

# The stand-in job file by hand: core-seconds 11.5 + 65 + 710 + 300 + 400
# = 1486.5, over two cores 743.25 s (12:23), above the longest job of
# 721.6 s. At 1.6 times, 2378.4 core-seconds and 1189.2 s (19:49) against
# 1154.56 s of the longest job.
test bench-1.1 {the CI estimate of the stand-in job file against a hand sum} -body {
    set jobs [::imarga::bench::read_input [file join $::cases bench_jobs.txt] ::imarga::bench::parse_jobs]
    lmap factor {1.0 1.6} {
        set estimate [::imarga::bench::ci_estimate $jobs 2 $factor]
        list [format %.2f [dict get $estimate core]] [format %.2f [dict get $estimate wall]] \
            [::imarga::bench::minutes [dict get $estimate wall]] [dict get $estimate bound] \
            [file tail [file dirname [dict get $estimate longest]]]
    }
} -result {{1486.50 743.25 12:23 core-seconds hold} {2378.40 1189.20 19:49 core-seconds hold}}

test bench-1.2 {a status line marks the next job failed, and only that one} -body {
    set jobs [::imarga::bench::read_input [file join $::cases bench_jobs.txt] ::imarga::bench::parse_jobs]
    lmap job [lrange $jobs 0 2] {list [dict get $job target] [dict get $job failed] [dict get $job status]}
} -result {{unit 0 {}} {signoff-ci_sky130 1 {exit status 1}} {build/run/sky130A/ss_150C_1v40/sky130_fd_sc_hd__dfrtp_4/hold/results.tcl 0 {}}}

# 50 + 50 core-seconds over two cores equal the longest job of 50 s, and
# one core-second more takes over.
test bench-1.3 {just past the longest job the core-seconds bound the estimate} -body {
    set at [::imarga::bench::ci_estimate [list [job a 50 50] [job b 10 50]] 2 1.0]
    set past [::imarga::bench::ci_estimate [list [job a 50 50] [job b 10 51]] 2 1.0]
    list [dict get $at bound] [dict get $at wall] [dict get $past bound] [dict get $past wall]
} -result {{longest job} 50.0 core-seconds 50.5}

test bench-1.4 {the longest job, in both orders and the first of equals} -body {
    list [dict get [::imarga::bench::longest [list [job long 100 1] [job short 10 1]]] target] \
        [dict get [::imarga::bench::longest [list [job short 10 1] [job long 100 1]]] target] \
        [dict get [::imarga::bench::longest [list [job first 10 1] [job second 10 1]]] target] \
        [dict get [::imarga::bench::ci_estimate [list [job short 10 10] [job long 100 100]] 2 1.0] longest]
} -result {long long first long}

test bench-1.5 {a missing or garbled job file stops the report, naming it} -body {
    set garbled [scratch_file garbled_jobs.txt "1.0 0.5 0.1 first\n1:02.5 0.5 0.1 second\n"]
    set status [scratch_file status_jobs.txt "1.0 0.5 0.1 first\nCommand exited with non-zero status 1\n"]
    lmap path [list [file join $::scratch no_jobs.txt] $garbled $status [scratch_file empty_jobs.txt "\n"]] {
        catch {::imarga::bench::read_input $path ::imarga::bench::parse_jobs} message
        regsub {^imarga: \S*/} $message ""
    }
} -result {{no_jobs.txt is missing} {garbled_jobs.txt line 2: garbled job line '1:02.5 0.5 0.1 second'} {status_jobs.txt ends with a status line (exit status 1) without the job's figures} {empty_jobs.txt holds no job}}

test bench-1.6 {minutes and seconds of an estimate} -body {
    list [::imarga::bench::minutes 1697] [::imarga::bench::minutes 59.6] [::imarga::bench::minutes 3000]
} -result {28:17 1:00 50:00}

# ==========================================================================
# Measured runs of CI and earlier estimates
# ==========================================================================

test bench-2.1 {every run of the stand-in, and the last on two cores} -body {
    set runs [::imarga::bench::read_input [file join $::cases bench_ci_times.txt] ::imarga::bench::parse_ci_times]
    list [lmap run $runs {dict get $run commit}] [dict get [::imarga::bench::last_run $runs 2] commit] \
        [dict get [::imarga::bench::last_run [lreverse $runs] 2] commit] \
        [dict get [::imarga::bench::last_run $runs 2] seconds]
} -result {{3c4b85c 0ee5528 1393cd7 c12d95d} 1393cd7 3c4b85c 1697}

test bench-2.2 {a garbled or missing ci_times file stops the report, naming file and line} -body {
    set lines {
        "3c4b85c 2 {taskset} 27:49"
        "3c4b85c 2 {taskset} 27:60 yes"
        "3c4b85c two {taskset} 27:49 yes"
        "3c4b85c 2 {taskset} 27:49 maybe"
    }
    set messages [lmap line $lines {
        catch {::imarga::bench::read_input [scratch_file ci_times.txt "# header\n$line\n"] \
            ::imarga::bench::parse_ci_times} message
        regsub {^imarga: \S*/} $message ""
    }]
    catch {::imarga::bench::read_input [file join $::scratch no_ci_times.txt] ::imarga::bench::parse_ci_times} missing
    list {*}$messages [regsub {^imarga: \S*/} $missing ""] \
        [catch {::imarga::bench::last_run [::imarga::bench::parse_ci_times "0ee5528 8 {} 14:49 yes" test] 2} none] $none
} -result {{ci_times.txt line 2: garbled run '3c4b85c 2 {taskset} 27:49' (fields: commit cores limited wall clean)} {ci_times.txt line 2: garbled run '3c4b85c 2 {taskset} 27:60 yes'} {ci_times.txt line 2: garbled run '3c4b85c two {taskset} 27:49 yes'} {ci_times.txt line 2: garbled run '3c4b85c 2 {taskset} 27:49 maybe'} {no_ci_times.txt is missing} 1 {imarga: no CI run on 2 cores is recorded}}

test bench-2.3 {earlier estimates of the stand-in} -body {
    lmap row [::imarga::bench::read_input [file join $::cases bench_budgets.txt] ::imarga::bench::parse_budgets] {
        list [dict get $row run] [dict get $row target] [dict get $row kit] [dict get $row hours]
    }
} -result {{914cb1d characterise sky130A 10.5} {914cb1d calibrate ihp-sg13g2 0.6} {full-4a verify all 29.6}}

test bench-2.4 {a garbled or missing budgets file stops the report, naming file and line} -body {
    set lines {
        "914cb1d calibrate sky130A {path Monte Carlo} 1.5"
        "914cb1d calibrate sky130A {path Monte Carlo} one {measured}"
        "914cb1d playback sky130A {path Monte Carlo} 1.5 {measured}"
        "914cb1d calibrate nokit {path Monte Carlo} 1.5 {measured}"
        "914cb1d calibrate sky130A \{path Monte Carlo {measured}"
    }
    set messages [lmap line $lines {
        catch {::imarga::bench::read_input [scratch_file budgets.txt "# header\n# more\n$line\n"] \
            ::imarga::bench::parse_budgets} message
        regexp -inline {^\S+ line \d+: garbled estimate} [regsub {^imarga: \S*/} $message ""]
    }]
    catch {::imarga::bench::read_input [file join $::scratch no_budgets.txt] ::imarga::bench::parse_budgets} missing
    list {*}$messages [regsub {^imarga: \S*/} $missing ""]
} -result {{{budgets.txt line 3: garbled estimate}} {{budgets.txt line 3: garbled estimate}} {{budgets.txt line 3: garbled estimate}} {{budgets.txt line 3: garbled estimate}} {{budgets.txt line 3: garbled estimate}} {no_budgets.txt is missing}}

test bench-2.5 {a budgets file of comments alone holds no estimate} -body {
    ::imarga::bench::read_input [scratch_file comments.txt "# run target kit stage core_hours basis\n"] \
        ::imarga::bench::parse_budgets
} -returnCodes error -match glob -result {*comments.txt holds no estimate}

# ==========================================================================
# Stages and unit costs
# ==========================================================================

test bench-3.1 {stage groups by name, and none for a check's folder} -body {
    lmap stage {timing unseen_last hold unseen_hold unseen_last_setup point_removal montecarlo_clock
            spread bench_hold calibration_rise heldout_fall_5 calibration_point_rise latch_path unseen_nothing} {
        ::imarga::bench::stage_group flop_clear $stage
    }
} -result {timing timing tables unseen unseen points paths spread bench_hold calibration held_out calibration {} {}}

test bench-3.2 {stages under build/run, and garbled results named by their file} -body {
    set root [plant stages sky130A tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4 hold {transients 40 seconds 12.5}]
    plant stages sky130A tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4 leakage {states {}}
    plant stages sky130A tt_025C_1v80 sky130_fd_sc_hd__inv_1 probe_tt {transients 1}
    set found [lmap stage [::imarga::bench::stages $root] {
        list [dict get $stage stage] [dict get $stage transients] [dict get $stage sessions] [dict get $stage seconds]
    }]
    plant stages sky130A tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4 timing {sessions 1 seconds 3}
    catch {::imarga::bench::stages $root} message
    list $found $message
} -match glob -result {{{hold 40 1 12.5} {leakage 0 1 {}}} {imarga: */stages/build/run/sky130A/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4/timing/results.tcl: the results have no count of transients}}

# Two path runs: 10 samples of 3 slews and 30 samples of 2 slews. By hand:
# 90 transients in 18.0 s, 0.2 s each, 2.25 a sample; mc_source (1.0 +
# 2.0) / 40 = 0.075 s; a run's start (2 + 1 + 4 + 3) / 2 = 5 s.
set path_a {samples 10 transients 30 draw_seconds 1.0 transient_seconds 6.0 open_seconds 2 levels_seconds 1}
set path_b {samples 30 transients 60 draw_seconds 2.0 transient_seconds 12.0 open_seconds 4 levels_seconds 3}

# Two samples at two points, point 1 visited first: first (9 + 10) / 2 =
# 9.5, later (7 + 8) / 2 = 7.5, a transient 6.8 / 34 = 0.2 s, mc_source
# 0.3 / 2 = 0.15 s, start 4 s, and the later point's seeded brackets hit
# once in two (widenings 0 and 1).
set calibration {samples 2 transients 34 draw_seconds 0.3 transient_seconds 6.8 open_seconds 4.0
    order {{1 -1} {0 1}} points {{transients {7 8} widenings {0 1}} {transients {9 10} widenings {1 0}}}}

test bench-3.3 {unit costs of planted runs against a hand calculation} -body {
    set root [plant costs sky130A ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4 montecarlo_clock $::path_a]
    plant costs sky130A ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4 montecarlo_D_rise $::path_b
    plant costs sky130A ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4 calibration_rise $::calibration
    plant costs sky130A ss_150C_1v40 sky130_fd_sc_hd__dlxtp_1 calibration_replay $::calibration
    set costs [::imarga::bench::unit_costs $root sky130A]
    list [dict keys $costs] [lmap key {runs transients transient draw start} {format %.4g [dict get $costs path $key]}] \
        [lmap key {first later transient draw start hits seeded stages} {
            format %.4g [dict get $costs calibration flop_clear $key]}] [dict keys [dict get $costs calibration]]
} -result {{calibration path} {2 2.25 0.2 0.075 5} {9.5 7.5 0.2 0.15 4 1 2 1} flop_clear}

test bench-3.4 {the first point is the one that the order visits first, in both orders} -body {
    lmap order {{{1 -1} {0 1}} {{0 -1} {1 0}}} {
        set costs [::imarga::bench::calibration_costs [list run [dict replace $::calibration order $order]]]
        list [dict get $costs first] [dict get $costs later] [dict get $costs hits]
    }
} -result {{9.5 7.5 1} {7.5 9.5 1}}

test bench-3.5 {a seeded bracket hits without widening, and not with one} -body {
    lmap widenings {{0 0} {0 1} {1 1}} {
        dict get [::imarga::bench::calibration_costs [list run [dict replace $::calibration \
            points [list [list transients {7 8} widenings $widenings] {transients {9 10} widenings {1 1}}]]]] hits
    }
} -result {2 1 0}

test bench-3.6 {a garbled calibration stage stops the report, naming its folder} -body {
    set folder build/run/sky130A/ss_150C_1v40/sky130_fd_sc_hd__dfrtp_4/calibration_rise
    lmap {label results} [list \
        order [dict remove $::calibration order] \
        twice [dict replace $::calibration order {{1 -1} {1 1}}] \
        letter [dict replace $::calibration points {{transients {7 8} widenings {0 1}} {transients {9 x} widenings {1 0}}}] \
        short [dict replace $::calibration points {{transients {7 8} widenings {0 1}} {transients {19} widenings {1 0}}}] \
        sum [dict replace $::calibration transients 35] \
        samples [dict replace $::calibration samples 2.5] \
        text "not a dictionary of \{"] {
        catch {::imarga::bench::calibration_costs [list $folder $results]} message
        list $label [string map [list $folder FOLDER] $message]
    }
} -result {{order {imarga: FOLDER has no order}} {twice {imarga: FOLDER: its order does not visit each of its points once}} {letter {imarga: FOLDER: point 1 has no count of transients for each of its 2 samples}} {short {imarga: FOLDER: point 1 has no count of transients for each of its 2 samples}} {sum {imarga: FOLDER: its points count 34 transients, the stage 35}} {samples {imarga: FOLDER has no samples}} {text {imarga: FOLDER: the results are not a dictionary}}}

test bench-3.7 {a path run without a recorded part stops the report, naming it} -body {
    set root [plant partial sky130A ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4 montecarlo_clock \
        [dict remove $::path_a draw_seconds]]
    ::imarga::bench::unit_costs $root sky130A
} -returnCodes error -match glob -result {imarga: */montecarlo_clock has no draw_seconds}

test bench-3.8 {a kit without runs is not measured, with the commands from its kit file} -body {
    set text [::imarga::bench::unit_section {ihp-sg13g2 {}} [dict create ihp-sg13g2 [::imarga::bench::commands ihp-sg13g2]]]
    list [lsearch -inline -glob $text "| ihp-sg13g2 | path runs |*"] [lsearch -inline -glob $text "| ihp-sg13g2 | latch |*"]
} -result {{| ihp-sg13g2 | path runs | not measured (`bin/imarga stage montecarlo_clock ihp-sg13g2 slow_1p08V_150C sg13g2_dfrbp_2`) | none | none | none | none |} {| ihp-sg13g2 | latch | not measured (`bin/imarga stage calibration_rise ihp-sg13g2 slow_1p08V_150C sg13g2_dlhq_1`) | none | none | none | none | none | none | none |}}

# ==========================================================================
# Estimates of the full run
# ==========================================================================

test bench-4.1 {counts of the full run come from the kit and cell files and the stages' sets} -body {
    lmap kit {sky130A ihp-sg13g2} {
        set run [::imarga::bench::full_run $kit]
        list [llength [dict get $run tables]] [llength [dict get $run unseen]] [llength [dict get $run timing]] \
            [llength [dict get $run paths]] [llength [dict get $run calibration blocks]] \
            [lsort -unique [dict get $run calibration blocks]] [dict get $run calibration samples] \
            [dict get $run calibration points] [llength [dict get $run heldout blocks]] \
            [dict get $run heldout samples] [dict get $run heldout points]
    }
} -result {{48 48 36 39 8 {flop_clear latch} 200 4 20 200 2} {27 27 24 18 8 {flop_clear latch} 200 4 20 200 2}}

# A stand-in run: two constraint tables, path runs of 10 and 9 slews at
# the stage's 200 samples, two calibration blocks of the flop and one of
# the latch, 50 samples at 3 points. By hand: tables 10 + 20.5 = 30.5 s;
# path 2 * (5 + 200 * 0.05) + 200 * 19 * 0.03 = 144 s; calibration
# 2 * (3 + 50 * (0.1 + (9 + 2 * 7) * 0.2)) + (2 + 50 * (0.2 + (8 + 2 * 6)
# * 0.1)) = 476 + 112 = 588 s.
set stand_in_run {tables {a b} unseen {c} timing {} paths {10 9}
    calibration {blocks {flop_clear flop_clear latch} samples 50 points 3}
    heldout {blocks {} samples 200 points 2}}
set stand_in_costs {path {transient 0.03 draw 0.05 start 5}
    calibration {flop_clear {first 9 later 7 transient 0.2 draw 0.1 start 3}
        latch {first 8 later 6 transient 0.1 draw 0.2 start 2}}}
set stand_in_commands {characterise {make characterise KIT=x} path {bin/imarga stage montecarlo_clock x}
    flop_clear {bin/imarga stage calibration_rise x flop} latch {bin/imarga stage calibration_rise x latch}}

test bench-4.2 {each part of the stand-in run against a hand sum} -body {
    lmap row [::imarga::bench::estimate $::stand_in_run $::stand_in_costs {a 10.0 b 20.5 c {}} $::stand_in_commands] {
        list [dict get $row target] [dict get $row part] \
            [expr {[dict exists $row seconds] ? [format %.1f [dict get $row seconds]] : [dict get $row missing]}]
    }
} -result {{characterise {constraint tables} 30.5} {characterise {unseen constraint points} {lacks the seconds of 1 of 1 stages under build/run (make characterise KIT=x)}} {characterise {timing, pin energy, unseen delay and slew, leakage} 0.0} {calibrate {path Monte Carlo} 144.0} {calibrate {calibration points} 588.0} {calibrate {held-out points} 0.0} {verify {playback of the path method} {lacks a playback stage, which is not built yet (imarga:stage:playback in signoff/pending)}} {compare {playback of the prior art} {lacks a playback stage, which is not built yet (imarga:stage:playback in signoff/pending)}}}

test bench-4.3 {a part without its measured unit costs names them and the command, not a number} -body {
    set costs [dict create calibration [dict create flop_clear [dict get $::stand_in_costs calibration flop_clear] \
        latch [dict replace [dict get $::stand_in_costs calibration latch] later ""]]]
    set rows [::imarga::bench::estimate $::stand_in_run $costs {a 1 b 1} $::stand_in_commands]
    lmap index {3 4} {
        list [dict exists [lindex $rows $index] seconds] [dict get [lindex $rows $index] missing]
    }
} -result {{0 {lacks the path unit costs (bin/imarga stage montecarlo_clock x)}} {0 {lacks the calibration unit costs of latch (bin/imarga stage calibration_rise x latch)}}}

# 8 cores at 1.6 times for 4 hours are 72000 measured core-seconds.
test bench-4.4 {a target just under and just over four hours on eight cores at 1.6 times} -body {
    lmap seconds {35999 36001} {
        set figures [dict get [::imarga::bench::targets [list {target calibrate part a seconds 36000} \
            [list target calibrate part b seconds $seconds]]] calibrate]
        list [format %.5f [dict get $figures hours]] [dict get $figures within] [dict get $figures missing]
    }
} -result {{3.99994 1 0} {4.00006 0 0}}

test bench-4.5 {a target lacking a part is not judged, and prints which part} -body {
    set rows [::imarga::bench::estimate $::stand_in_run [dict remove $::stand_in_costs path] {a 1 b 1 c 1} \
        $::stand_in_commands]
    set text [::imarga::bench::budget_section [dict create x $rows] \
        [::imarga::bench::parse_budgets "914cb1d calibrate all {path Monte Carlo} 1.66 {measured}" test]]
    list [lsearch -inline -glob $text "| x | calibrate | not measured, 1 of 3 parts lack their figures |*"] \
        [lsearch -inline -glob $text "| x | calibrate | path Monte Carlo |*"] \
        [lsearch -inline -glob $text "| x | characterise | 0.0 |*"] \
        [lsearch -inline -glob $text "| 914cb1d |*"]
} -result {{| x | calibrate | not measured, 1 of 3 parts lack their figures | none | none | not judged |} {| x | calibrate | path Monte Carlo | 2 runs of 200 samples, 19 slews in all | not measured, lacks the path unit costs (bin/imarga stage montecarlo_clock x) |} {| x | characterise | 0.0 | 0.0 | 0.00 | yes |} {| 914cb1d | calibrate | all | path Monte Carlo | 1.66 | measured |}}

test bench-4.6 {the CI section prints every measured run and the estimate beside the last on two cores} -body {
    set jobs [::imarga::bench::read_input [file join $::cases bench_jobs.txt] ::imarga::bench::parse_jobs]
    set runs [::imarga::bench::read_input [file join $::cases bench_ci_times.txt] ::imarga::bench::parse_ci_times]
    set text [::imarga::bench::ci_section $jobs $runs]
    list [llength [lsearch -all -regexp $text {^\| [0-9a-f]{7} \|}]] \
        [lsearch -inline -glob $text "The last run of CI*"] [lsearch -inline -glob $text "*FAILED*"]
} -result {4 {The last run of CI on 2 cores took 28:17 at 1393cd7, against an estimate of 12:23 on this host and 19:49 on a host 1.6 times slower.} {1 jobs of that make test FAILED, so its jobs may not be all of CI's: signoff-ci_sky130 (exit status 1).}}

test bench-4.7 {a job file without the signoff jobs of CI is not that of make test} -body {
    ::imarga::bench::ci_section [list [job unit 10 10]] [::imarga::bench::parse_ci_times "3c4b85c 2 {} 27:49 yes" test]
} -returnCodes error -result {imarga: the job file holds no signoff-ci_ job, so it is not the job file of make test}

cleanupTests
