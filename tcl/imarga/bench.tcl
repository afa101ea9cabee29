# ==========================================================================
# bench.tcl  Stage costs, unit costs, budget and CI estimate
# ==========================================================================

namespace eval ::imarga::bench {
    # Full-flop Monte Carlo hold bisection at one calibration point: the
    # samples, the point (a corner of the D hold table of rising data, the
    # last slew of both axes) and the half-width of its bracket in sigmas
    # of the path model.
    variable hold_samples 10
    variable hold_point   {arc hold table rise_constraint related last constrained last}
    variable hold_sigmas  6

    # Least offset that a hold search may reach, as in the constraint stage
    variable hold_floor -1.0

    # Counts of the full run and of the hold-margin method that the
    # budget is costed on. References are the reference captures of each
    # push-out instance a draw, which compare takes again in one draw in
    # ten only, reusing those of verify otherwise.
    variable counts {
        path_runs               57
        path_samples            200
        calibration_arc_corners 16
        calibration_samples     200
        calibration_points      4
        calibration_blocks      1
        held_out_arc_corners    8
        held_out_samples        1000
        held_out_points         2
        held_out_blocks         5
        playback_decks          42
        playback_instances      9
        playback_draws          200
        playback_runs           2.5
        playback_references     1
        prior_art_runs          1
        prior_art_references    0.1
    }

    # Transients of a calibration sample at its first point and at each
    # later one under the resolution rule, for a kit whose calibration
    # stages have not run yet
    variable rule_transients {first 9 later 7}

    # Template whose calibration figures stand in for a template without
    # its own
    variable flop_template flop_clear

    # Each target of one kit must end within these hours on these cores,
    # at this factor on the measured costs
    variable target_cores  8
    variable target_slower 1.6
    variable target_hours  4

    # Core-hours of each row of the budget as the architecture gives them
    # (section 10.3), printed beside each row
    variable planned {
        characterise/sky130A    10.5
        characterise/ihp-sg13g2 10.9
        paths                   1.7
        calibration             11.6
        held_out                15.3
        playback                29.6
        prior_art               12.4
    }

    # Templates and arc whose hold is calibrated: the flop with clear and
    # the latch of each kit, their D hold
    variable calibrated_templates {flop_clear latch}
    variable calibrated_arc       hold

    # Core-seconds of the stages of the last full run by kit and group, as
    # the design review gives them (section 11.1), where build/run lacks a
    # stage's seconds
    variable reviewed {
        sky130A    {tables 22118 unseen 13671 timing 1910}
        ihp-sg13g2 {tables 23934 unseen 13020 timing 2209}
    }
    variable group_names {
        tables "constraint tables"
        unseen "unseen constraint points"
        timing "timing, unseen delay and slew, leakage"
    }

    # Runs of each kind of unit cost under build/run, the procedure that
    # costs them and the command that makes one
    variable unit_kinds {
        path   {montecarlo_*  path_costs    "bin/imarga stage montecarlo_clock KIT CORNER CELL"}
        spread {spread        spread_costs  "bin/imarga stage spread KIT CORNER CELL"}
        hold   {bench_hold    hold_costs    "bin/imarga stage bench_hold KIT CORNER CELL"}
    }

    # Unit costs that make bench measured at 2cadea7, by kit and kind, as
    # reports/bench.md prints them (design review, section 12.2). A kind
    # without runs under build/run takes these. That report prints neither
    # the samples of the path runs nor the session start of the spread run
    # or of bench_hold. Both sessions load the kit's models as a path run
    # does, so their start is taken as the path run's start of that report.
    # The spread run's samples are the 200 transients of its stage, one a
    # sample, and bench_hold's samples and widenings come from its
    # bisection table.
    variable reviewed_source "the bench report at 2cadea7 (design review, section 12.2)"
    variable reviewed_costs {
        sky130A {
            path   {transient 0.0323  draw 0.0670  overhead 13.60}
            spread {transient 0.1691  draw 0.2020  samples 200  open 13.60}
            hold   {transient 0.3151  draw 0.1564  samples 10   point 4.726  reference 0.453  transients 15.0  widenings 0  open 13.60}
        }
        ihp-sg13g2 {
            path   {transient 0.0440  draw 0.0287  overhead 0.52}
            spread {transient 0.3709  draw 0.1173  samples 200  open 0.52}
            hold   {transient 0.5751  draw 0.0924  samples 10   point 8.052  reference 0.690  transients 14.0  widenings 0  open 0.52}
        }
    }

    # Names of the figures that a budget may lack
    variable figure_names {
        path {
            transient "path deck transient"
            draw      "mc_source of a path deck"
            overhead  "start of a path run"
        }
        spread {
            transient "Monte Carlo flop transient"
            draw      "mc_source of the whole flop"
            open      "session start of the whole-cell spread run"
        }
        hold {
            transient "hold bisection transient"
            draw      "mc_source of the constraint deck"
            open      "session start of bench_hold"
        }
    }

    # The CI host: cores, how much slower a host may be, and the wall time
    # above which the cuts are taken
    variable ci_cores   2
    variable ci_slower  1.6
    variable ci_limit   50

    # Cuts of the CI sample, in the order they are taken
    variable cuts {
        {1 "CI path Monte Carlo, and the fault's rebuild of it, at N_path = 100"
           "taken (PATH_SAMPLES of the CI sample)"}
        {2 "unseen delay and slew points in CI at the centre of the last table cell only"
           "taken (UNSEEN_STAGE unseen_last)"}
        {3 "CI playback at the corners and centre of the subgrid (5 points)"
           "not taken: playback is not built"}
        {4 "CI playback at N_ver = 50"
           "not taken: playback is not built"}
    }

    # Job files of make, relative to the project
    variable jobs_path     build/bench/jobs.txt
    variable ci_times_path reports/ci_times.txt
}

# ==========================================================================
# Stage results
# ==========================================================================

# Results of another stage that a bench stage reads. A missing one names
# the command that makes it.
proc ::imarga::bench::needed {context stage command} {
    set path [file join [::imarga::measure::run_folder [dict replace $context stage $stage]] results.tcl]
    if {![file exists $path]} {
        ::imarga::fail $context "no $stage results at [::imarga::relative $path] ($command)"
    }
    set results [::imarga::read_file $path]
    if {[catch {dict size $results}]} {
        ::imarga::fail $context "the $stage results at [::imarga::relative $path] are not a dictionary"
    }
    return $results
}

# Standard deviation of a path run at one slew, in the library unit
proc ::imarga::bench::path_sigma {context results slew} {
    set index [::imarga::table::slew_index [dict keys [dict get $results spreads]] $slew]
    if {$index < 0} {
        ::imarga::fail $context "[dict get $results path] has no spread at slew $slew"
    }
    return [dict get [lindex [dict values [dict get $results spreads]] $index] std]
}

# ==========================================================================
# Full-flop Monte Carlo hold bisection
# ==========================================================================

# The cost of calibration at one point: the whole cell's constraint deck
# in the mismatch section, where each sample draws its mismatch, takes its
# own reference delay where push-out governs, and bisects the hold with
# the point's governing criterion from the nominal hold plus or minus six
# sigmas of the path model.
proc ::imarga::bench::hold_stage {context {samples ""}} {
    variable hold_samples
    variable hold_point
    variable hold_sigmas
    variable hold_floor
    if {$samples eq ""} {
        set samples $hold_samples
    }
    if {![string is integer -strict $samples] || $samples < 2} {
        ::imarga::fail $context "samples '$samples' is not a count of at least two"
    }
    set kit [dict get $context kit]
    set corner [dict get $context corner]
    set cell [dict get $context cell]
    set arc [dict get $hold_point arc]
    set table [dict get $hold_point table]
    set template [dict get $context cell_data template]
    set edge [dict get {rise_constraint rise fall_constraint fall} $table]
    set pin [dict get $context cell_data [dict get [::imarga::constraint::arc $template $arc] pin]]

    # nominal point, its criterion and the path spreads at its slews
    set nominal [::imarga::bench::needed $context $arc \
        "make characterise or make test builds it: bin/imarga stage $arc $kit $corner $cell"]
    set clock_run [::imarga::bench::needed $context montecarlo_clock \
        "bin/imarga stage montecarlo_clock $kit $corner $cell"]
    set data_run [::imarga::bench::needed $context montecarlo_${pin}_$edge \
        "bin/imarga stage montecarlo_${pin}_$edge $kit $corner $cell"]
    foreach key {index_1 index_2} {
        if {![dict exists $nominal $key]} {
            ::imarga::fail $context "the nominal $arc results have no $key"
        }
    }
    foreach key {value governing reference} {
        if {![dict exists $nominal tables $table $key]} {
            ::imarga::fail $context "the nominal $arc results have no $table $key"
        }
    }
    set i [::imarga::calibrate::axis_index [dict get $nominal index_1] [dict get $hold_point related]]
    set j [::imarga::calibrate::axis_index [dict get $nominal index_2] [dict get $hold_point constrained]]
    set related [lindex [dict get $nominal index_1] $i]
    set constrained [lindex [dict get $nominal index_2] $j]
    set criterion [lindex [dict get $nominal tables $table governing] $i $j]
    if {$criterion ni {push_out pass_fail}} {
        ::imarga::fail $context "the nominal $arc $table names criterion '$criterion' at ($related, $constrained)"
    }
    set committed [::imarga::within_job $context {
        ::imarga::calibrate::committed_criterion $kit $corner $cell $arc $table \
            [dict get $nominal index_1] [dict get $nominal index_2] $i $j
    }]
    if {$committed ne $criterion} {
        ::imarga::fail $context "the nominal $arc $table is governed by $criterion at ($related, $constrained),\
            the committed governing table by $committed"
    }

    set header [::imarga::measure::header $context]
    set time [dict get [::imarga::header::units $header] time]
    foreach run [list $clock_run $data_run] {
        if {![dict exists $run time] || [dict get $run time] != $time} {
            ::imarga::fail $context "[dict get $run path] is not in the library's time unit"
        }
    }
    set clock_sigma [::imarga::bench::path_sigma $context $clock_run $related]
    set data_sigma [::imarga::bench::path_sigma $context $data_run $constrained]
    set sigma [expr {sqrt($clock_sigma ** 2 + $data_sigma ** 2)}]
    set value [lindex [dict get $nominal tables $table value] $i $j]
    set reference [lindex [dict get $nominal tables $table reference] $i $j]
    foreach {name number} [list "nominal hold" $value sigma $sigma] {
        if {![::imarga::is_number $number]} {
            ::imarga::fail $context "$name '$number' at ($related, $constrained) is not a number"
        }
    }
    if {$sigma <= 0} {
        ::imarga::fail $context "the path spread at ($related, $constrained) is $sigma, so no bracket can be set"
    }
    if {$criterion eq "push_out" && ![::imarga::is_number $reference]} {
        ::imarga::fail $context "the nominal reference delay at ($related, $constrained) is '$reference'"
    }
    set bracket [list [expr {($value - $hold_sigmas * $sigma) * $time}] \
        [expr {($value + $hold_sigmas * $sigma) * $time}]]

    # session of the constraint deck in the mismatch section
    set start [clock milliseconds]
    dict set context section [::imarga::montecarlo::mismatch_section $context]
    set job [::imarga::constraint::job $context $header $arc]
    set deck [::imarga::constraint::deck $context $header $job]
    set seed [::imarga::montecarlo::seed "$kit/$corner/$cell/[dict get $context stage]"]
    set where "$cell $corner $arc $table at ($related, $constrained)"
    set holds {}
    set per_sample {}
    set reference_seconds 0.0
    set reference_transients 0
    set session [::imarga::montecarlo::sampled $context $deck $samples $seed {
        set moment [clock milliseconds]
        set before [::imarga::session::transients $handle]
        set own ""
        if {$criterion eq "push_out"} {
            set own [::imarga::montecarlo::within_sample $context $sample "($related, $constrained)" {
                ::imarga::constraint::reference $job $handle $arc $table $related $constrained \
                    [expr {$reference * $time}]
            }]
            set reference_seconds [expr {$reference_seconds + ([clock milliseconds] - $moment) / 1000.0}]
            incr reference_transients [expr {[::imarga::session::transients $handle] - $before}]
        }
        set found [::imarga::montecarlo::within_sample $context $sample "($related, $constrained)" {
            ::imarga::constraint::point \
                [list ::imarga::constraint::simulate $job $handle $arc $table $related $constrained $own] \
                [list $criterion] $bracket {} $hold_floor "$where, sample $sample"
        }]
        set search [dict get $found criteria $criterion]
        lappend holds [expr {[dict get $found value] / $time}]
        lappend per_sample [dict create hold [expr {[dict get $found value] / $time}] \
            reference [expr {$own eq "" ? "na" : $own / $time}] \
            transients [expr {[::imarga::session::transients $handle] - $before}] \
            seconds [expr {([clock milliseconds] - $moment) / 1000.0}] \
            widenings [dict get $search widenings] calls [dict get $search calls]]
    }]

    return [dict create arc $arc table $table related $related constrained $constrained \
        criterion $criterion \
        nominal $value nominal_reference $reference clock_sigma $clock_sigma data_sigma $data_sigma \
        sigma $sigma sigmas $hold_sigmas bracket [lmap end $bracket {expr {$end / $time}}] \
        time $time section [dict get $context section] seed $seed samples $samples \
        spread [::imarga::montecarlo::statistics $holds] per_sample $per_sample \
        sessions 1 draws $samples reference_transients $reference_transients \
        seconds [expr {([clock milliseconds] - $start) / 1000.0}] reference_seconds $reference_seconds \
        {*}$session]
}

# One line of the bench hold stage for its log
proc ::imarga::bench::hold_text {results} {
    set scale [expr {[dict get $results time] / 1e-12}]
    set spread [dict get $results spread]
    return [format "%s %s at (%s, %s), %s: nominal %.2f ps, path sigma %.2f ps, %d samples, hold mean %.2f ps,\
        std %.2f ps, %.1f transients and %.3f s a sample, mc_source %.3f s" \
        [dict get $results arc] [dict get $results table] [dict get $results related] \
        [dict get $results constrained] [dict get $results criterion] \
        [expr {[dict get $results nominal] * $scale}] [expr {[dict get $results sigma] * $scale}] \
        [dict get $results samples] [expr {[dict get $spread mean] * $scale}] \
        [expr {[dict get $spread std] * $scale}] \
        [expr {double([dict get $results transients]) / [dict get $results samples]}] \
        [expr {[dict get $results transient_seconds] / [dict get $results samples]}] \
        [expr {[dict get $results draw_seconds] / [dict get $results samples]}]]
}

# ==========================================================================
# Job file of make
# ==========================================================================

# Jobs of build/bench/jobs.txt, one "wall user system target" line each
# from GNU time. A line "Command exited with non-zero status N" or
# "Command terminated by signal N" comes before the figures of a failed
# job. Any other line, a status without figures after it, or a file
# without a job stops the report.
proc ::imarga::bench::parse_jobs {text source} {
    set jobs {}
    set status ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^Command (exited with non-zero status|terminated by signal) (\d+)$} $line -> how code]} {
            if {$status ne ""} {
                error "imarga: $source line $number: a second status line before the figures of a job"
            }
            set status [expr {[string match exited* $how] ? "exit status $code" : "signal $code"}]
            continue
        }
        if {![regexp {^(\S+) (\S+) (\S+) (\S+)$} $line -> wall user system target]
                || ![::imarga::is_number $wall] || ![::imarga::is_number $user] || ![::imarga::is_number $system]
                || $wall < 0 || $user < 0 || $system < 0} {
            error "imarga: $source line $number: garbled job line '$line'"
        }
        lappend jobs [dict create target $target wall $wall user $user system $system \
            core [expr {$user + $system}] failed [expr {$status ne ""}] status $status]
        set status ""
    }
    if {$status ne ""} {
        error "imarga: $source ends with a status line ($status) without the job's figures"
    }
    if {[llength $jobs] == 0} {
        error "imarga: $source holds no job"
    }
    return $jobs
}

proc ::imarga::bench::read_jobs {path} {
    if {![file exists $path]} {
        error "imarga: the job file [::imarga::relative $path] is missing (make test or make characterise writes it)"
    }
    return [::imarga::bench::parse_jobs [::imarga::read_file $path] [::imarga::relative $path]]
}

# Kind of a job that is no stage, from its target
proc ::imarga::bench::job_kind {target} {
    foreach {pattern kind} {
        {^build/run/[^/]+/[^/]+/[^/]+/[^/]+/results\.tcl$} stage
        {^unit$}                                          "unit tests"
        {^build/extracted/}                                extraction
        {^build/liberty/}                                  Liberty
        {^signoff-}                                        signoff
        {/misses\.txt$}                                    "miss lists"
        {^build/reports/[^/]+/probe\.pass$}                "mismatch probes"
        {/spread\.pass$}                                   "spread checks"
        {^build/reports/}                                  checks
        {^(report|fresh_clone|stale)$}                     "reports, dry runs and stale rows"
    } {
        if {[regexp $pattern $target]} {
            return $kind
        }
    }
    return other
}

# ==========================================================================
# Stages under build/run
# ==========================================================================

# Group of a stage by its name, for a cell of the template given, or
# nothing for a folder that no stage writes (a check's or a probe's).
proc ::imarga::bench::stage_group {template stage} {
    set arcs [::imarga::constraint::arcs $template]
    if {$stage in {timing leakage unseen unseen_last}} {
        return timing
    }
    if {$stage in $arcs} {
        return tables
    }
    if {[regexp {^unseen_(last_)?(.+)$} $stage -> - arc] && $arc in $arcs} {
        return unseen
    }
    if {[regexp {^point_(.+)$} $stage -> arc] && $arc in $arcs} {
        return points
    }
    if {[string match montecarlo_* $stage]} {
        return paths
    }
    if {[::imarga::bench::calibration_kind $stage] ne ""} {
        return [::imarga::bench::calibration_kind $stage]
    }
    if {$stage in {spread bench_hold}} {
        return $stage
    }
    return ""
}

# Figures of one stage's results: transients, sessions and wall seconds.
# Leakage runs one operating point. A stage whose code runs one session
# (leakage and the constraint searches) may not record it. Seconds that
# were not recorded stay empty.
proc ::imarga::bench::stage_figures {group stage results where} {
    if {[catch {dict size $results}]} {
        error "imarga: $where: the results are not a dictionary"
    }
    if {$stage eq "leakage"} {
        set transients 0
    } elseif {[dict exists $results transients] && [string is integer -strict [dict get $results transients]]} {
        set transients [dict get $results transients]
    } else {
        error "imarga: $where: the results have no count of transients"
    }
    if {[dict exists $results sessions]} {
        set sessions [dict get $results sessions]
    } elseif {$stage eq "leakage" || $group in {tables unseen points}} {
        set sessions 1
    } else {
        error "imarga: $where: the results have no count of sessions"
    }
    set seconds ""
    if {[dict exists $results seconds]} {
        set seconds [dict get $results seconds]
        if {![::imarga::is_number $seconds]} {
            error "imarga: $where: seconds '$seconds' is not a number"
        }
    }
    return [dict create transients $transients sessions $sessions seconds $seconds]
}

# Every stage result under build/run, with its figures, and the folders
# that hold results but no stage's.
proc ::imarga::bench::stages {root} {
    set stages {}
    set others {}
    foreach path [lsort [glob -nocomplain -directory [file join $root build run] */*/*/*/results.tcl]] {
        lassign [lrange [file split $path] end-4 end-1] kit corner cell stage
        set where [::imarga::relative $path]
        if {[catch {::imarga::kit::load_cell $cell} cell_data]} {
            lappend others $where
            continue
        }
        set group [::imarga::bench::stage_group [dict get $cell_data template] $stage]
        if {$group eq ""} {
            lappend others $where
            continue
        }
        set figures [::imarga::bench::stage_figures $group $stage [::imarga::read_file $path] $where]
        lappend stages [dict merge $figures [dict create kit $kit corner $corner cell $cell stage $stage \
            group $group target [file join build run $kit $corner $cell $stage results.tcl]]]
    }
    return [list $stages $others]
}

# ==========================================================================
# Unit costs
# ==========================================================================

# Numbers of one result that a unit cost needs; each must be there.
proc ::imarga::bench::numbers {results keys where} {
    set numbers {}
    foreach key $keys {
        if {![dict exists $results $key] || ![::imarga::is_number [dict get $results $key]]
                || [dict get $results $key] < 0} {
            error "imarga: $where has no $key"
        }
        dict set numbers $key [dict get $results $key]
    }
    if {[dict exists $numbers samples] && ([dict get $numbers samples] < 1
            || ![string is integer -strict [dict get $numbers samples]])} {
        error "imarga: $where has samples '[dict get $numbers samples]'"
    }
    return $numbers
}

# Sums of the given numbers over runs, a list of folder and results, with
# the folders. Each procedure below divides them into its unit costs.
proc ::imarga::bench::sums {runs keys kind} {
    set sums [dict create folders {}]
    foreach key $keys {
        dict set sums $key 0.0
    }
    foreach {folder results} $runs {
        set numbers [::imarga::bench::numbers $results $keys $folder]
        foreach key $keys {
            dict set sums $key [expr {[dict get $sums $key] + [dict get $numbers $key]}]
        }
        dict lappend sums folders $folder
    }
    if {[llength [dict get $sums folders]] == 0} {
        error "imarga: no $kind to cost"
    }
    return $sums
}

# Path runs: mc_source a sample, one path transient a sample and slew,
# and the session's start with its operating point a run.
proc ::imarga::bench::path_costs {runs} {
    set slew_samples 0
    foreach {folder results} $runs {
        if {![dict exists $results slews] || [llength [dict get $results slews]] == 0} {
            error "imarga: $folder has no slews"
        }
        set n [::imarga::bench::numbers $results {samples} $folder]
        incr slew_samples [expr {[dict get $n samples] * [llength [dict get $results slews]]}]
    }
    set sums [::imarga::bench::sums $runs {samples draw_seconds transient_seconds open_seconds levels_seconds} \
        "path run"]
    dict with sums {
        return [dict create draw [expr {$draw_seconds / $samples}] \
            transient [expr {$transient_seconds / $slew_samples}] \
            overhead [expr {($open_seconds + $levels_seconds) / [llength $folders]}] \
            samples [expr {int($samples)}] runs $folders]
    }
}

# Whole-cell spread runs: one Monte Carlo flop transient and one mc_source
# of the whole flop a sample, and the session's start a run.
proc ::imarga::bench::spread_costs {runs} {
    foreach {folder results} $runs {
        set n [::imarga::bench::numbers $results {samples transients} $folder]
        if {[dict get $n transients] != [dict get $n samples]} {
            error "imarga: $folder ran [dict get $n transients] transients for\
                [dict get $n samples] samples, not one a sample"
        }
    }
    set sums [::imarga::bench::sums $runs {samples draw_seconds transient_seconds open_seconds} "spread run"]
    dict with sums {
        return [dict create draw [expr {$draw_seconds / $samples}] transient [expr {$transient_seconds / $samples}] \
            open [expr {$open_seconds / [llength $folders]}] samples [expr {int($samples)}] runs $folders]
    }
}

# Hold bisections at one calibration point: per sample its mc_source, its
# reference and bisection (seconds and transients), and the session's
# start a run.
proc ::imarga::bench::hold_costs {runs} {
    set sums [::imarga::bench::sums $runs {samples transients draw_seconds transient_seconds
        reference_seconds open_seconds} "hold bisection"]
    dict with sums {
        return [dict create draw [expr {$draw_seconds / $samples}] point [expr {$transient_seconds / $samples}] \
            reference [expr {$reference_seconds / $samples}] transients [expr {$transients / $samples}] \
            transient [expr {$transient_seconds / $transients}] open [expr {$open_seconds / [llength $folders]}] \
            samples [expr {int($samples)}] runs $folders]
    }
}

# Kind of a calibration stage by its name: calibration for the
# calibration points and the CI point, held_out for a held-out block,
# nothing for any other stage
proc ::imarga::bench::calibration_kind {stage} {
    if {[catch {::imarga::calibrate::parse_stage $stage} parsed]} {
        return ""
    }
    return [expr {[lindex $parsed 0] eq "heldout" ? "held_out" : "calibration"}]
}

# Sums of one calibration stage: samples, the transients at the point
# that its order visits first and at the later ones, widenings, and the
# seconds of its session. A stage without its order, or whose counts are
# garbled or do not add up to its transients, stops the report.
proc ::imarga::bench::calibration_sums {results where} {
    if {[catch {dict size $results}]} {
        error "imarga: $where: the results are not a dictionary"
    }
    foreach key {order points} {
        if {![dict exists $results $key]} {
            error "imarga: $where has no $key"
        }
    }
    set n [::imarga::bench::numbers $results {samples transients draw_seconds transient_seconds open_seconds} $where]
    set samples [dict get $n samples]
    set points [dict get $results points]
    set order [dict get $results order]
    if {[catch {llength $points} count] || $count == 0 || [catch {llength $order} visits] || $visits != $count} {
        error "imarga: $where: its order does not visit each of its points once"
    }

    # visit order
    set visited {}
    foreach pair $order {
        if {[catch {llength $pair} size] || $size != 2 || ![string is integer -strict [lindex $pair 0]]
                || [lindex $pair 0] < 0 || [lindex $pair 0] >= $count || [lindex $pair 0] in $visited} {
            error "imarga: $where: its order does not visit each of its points once"
        }
        lappend visited [lindex $pair 0]
    }

    # transients and widenings per point and sample
    set first 0
    set later 0
    set widenings 0
    foreach index $visited {
        set point [lindex $points $index]
        foreach key {transients widenings} {
            if {[catch {dict get $point $key} values] || [catch {llength $values} size] || $size != $samples} {
                error "imarga: $where: point $index has no $key for each of its $samples samples"
            }
            foreach value $values {
                if {![string is integer -strict $value] || $value < 0} {
                    error "imarga: $where: point $index has $key '$value'"
                }
            }
        }
        set sum [tcl::mathop::+ {*}[dict get $point transients]]
        if {$index == [lindex $visited 0]} {
            set first $sum
        } else {
            incr later $sum
        }
        incr widenings [tcl::mathop::+ {*}[dict get $point widenings]]
    }
    if {$first + $later != [dict get $n transients]} {
        error "imarga: $where: its points count [expr {$first + $later}] transients,\
            the stage [dict get $n transients]"
    }
    return [dict create stages 1 samples $samples first $first later $later \
        later_visits [expr {$samples * ($count - 1)}] visits [expr {$samples * $count}] widenings $widenings \
        transients [dict get $n transients] transient_seconds [dict get $n transient_seconds] \
        draw_seconds [dict get $n draw_seconds] open_seconds [dict get $n open_seconds]]
}

# Calibration stages pooled, a list of folder and results: transients a
# sample at the first point visited and at each later one, seconds of
# one transient, mc_source a sample, the session's start a stage and
# widenings a point. Stages of one point give no later figure.
proc ::imarga::bench::calibration_costs {runs} {
    set sums [dict create stages 0 samples 0 first 0 later 0 later_visits 0 visits 0 widenings 0 \
        transients 0 transient_seconds 0.0 draw_seconds 0.0 open_seconds 0.0]
    set folders {}
    foreach {folder results} $runs {
        dict for {key value} [::imarga::bench::calibration_sums $results $folder] {
            dict set sums $key [expr {[dict get $sums $key] + $value}]
        }
        lappend folders $folder
    }
    if {[llength $folders] == 0} {
        error "imarga: no calibration stage to cost"
    }
    if {[dict get $sums transients] == 0} {
        error "imarga: the calibration stages [join $folders {, }] ran no transient"
    }
    dict with sums {
        return [dict create first [expr {double($first) / $samples}] \
            later [expr {$later_visits > 0 ? double($later) / $later_visits : ""}] \
            transient [expr {$transient_seconds / $transients}] draw [expr {$draw_seconds / $samples}] \
            open [expr {$open_seconds / $stages}] widenings [expr {double($widenings) / $visits}] \
            stages $stages samples $samples runs $folders]
    }
}

# Calibration stages of a kit under build/run, by kind and template of
# the cell, each a list of folder and results
proc ::imarga::bench::calibration_runs {root kit} {
    set runs {}
    foreach path [lsort [glob -nocomplain -directory [file join $root build run $kit] \
            */*/calibration_*/results.tcl */*/heldout_*/results.tcl]] {
        lassign [lrange [file split $path] end-3 end-1] corner cell stage
        set kind [::imarga::bench::calibration_kind $stage]
        if {$kind eq ""} {
            continue
        }
        set template [dict get [::imarga::kit::load_cell $cell] template]
        set folder [file join {*}[lrange [file split [::imarga::relative $path]] 0 end-1]]
        set members [expr {[dict exists $runs $kind $template] ? [dict get $runs $kind $template] : {}}]
        dict set runs $kind $template [concat $members [list $folder [::imarga::read_file $path]]]
    }
    return $runs
}

# The measured figures that cost a calibration point of one kind and
# template: the template's own, of the same kind or else the other, then
# the flop's. Returns the kind, template and figures, or nothing where
# none has a later point.
proc ::imarga::bench::measured_point {costs kind template} {
    variable flop_template
    set other [dict get {calibration held_out held_out calibration} $kind]
    foreach {source_kind source_template} [list $kind $template $other $template \
            $kind $flop_template $other $flop_template] {
        if {![dict exists $costs calibration $source_kind $source_template]} {
            continue
        }
        set figures [dict get $costs calibration $source_kind $source_template]
        if {[dict get $figures later] ne ""} {
            return [list $source_kind $source_template $figures]
        }
    }
    return ""
}

# Costs of a calibration point of one kind and template, from the
# measured figures of ::imarga::bench::measured_point. A kit without any
# takes bench_hold's transient, mc_source and session start, with the
# transients of the resolution rule. Returns first, later, transient,
# draw, open, measured and basis, and for the rule whether bench_hold was
# measured.
proc ::imarga::bench::point_costs {costs kind template} {
    variable rule_transients
    variable figure_names
    variable reviewed_source
    set names {calibration calibration held_out held-out}
    if {![dict exists $names $kind]} {
        error "imarga: '$kind' is no kind of calibration stage"
    }
    set found [::imarga::bench::measured_point $costs $kind $template]
    if {$found ne ""} {
        lassign $found source_kind source_template figures
        set whose [expr {$source_template eq $template ? "its own" : "the ${source_template}'s"}]
        set stages [dict get $figures stages]
        return [dict merge $figures [dict create measured 1 basis [format "%s at %s measured %s figures\
            (%d stage%s, %d samples, %.1f and %.1f transients, %.4f s a transient)" $template $whose \
            [dict get $names $source_kind] $stages [expr {$stages == 1 ? "" : "s"}] [dict get $figures samples] \
            [dict get $figures first] [dict get $figures later] [dict get $figures transient]]]]
    }

    # resolution rule at bench_hold's costs
    if {![dict exists $costs hold]} {
        error "imarga: no calibration figures and no hold unit cost to cost $template by"
    }
    set hold [dict get $costs hold]
    foreach key {transient draw open} {
        if {![dict exists $hold $key]} {
            error "imarga: $template has no calibration figures, and the [dict get $figure_names hold $key]\
                that the resolution rule costs it by is neither measured under build/run nor printed in\
                $reviewed_source"
        }
    }
    set source [expr {[dict get $hold measured] ? "measured under build/run" : "from $reviewed_source"}]
    return [dict create first [dict get $rule_transients first] later [dict get $rule_transients later] \
        transient [dict get $hold transient] draw [dict get $hold draw] open [dict get $hold open] measured 0 \
        hold_measured [dict get $hold measured] \
        basis [format "%s without calibration stages, at %d transients and %d by the resolution rule and\
            bench_hold's %.4f s a transient %s" $template [dict get $rule_transients first] \
            [dict get $rule_transients later] [dict get $hold transient] $source]]
}

# Core-seconds of one arc-corner: each block's session start, then per
# sample its mc_source and its transients at every point
proc ::imarga::bench::arc_corner_seconds {point samples points blocks} {
    return [expr {$blocks * [dict get $point open] + $samples * ([dict get $point draw]
        + ([dict get $point first] + ($points - 1) * [dict get $point later]) * [dict get $point transient])}]
}

# Every unit cost of a kit from its runs under build/run, each kind marked
# measured. A kind without runs takes the figures of the bench report at
# 2cadea7, marked so, and a kind with neither names the command that
# makes its runs.
proc ::imarga::bench::unit_costs {root kit} {
    variable unit_kinds
    variable reviewed_costs
    variable reviewed_source
    set costs {}
    dict for {name kind} $unit_kinds {
        lassign $kind pattern procedure command
        set runs {}
        foreach path [lsort [glob -nocomplain -directory [file join $root build run $kit] */*/$pattern/results.tcl]] {
            set folder [file join {*}[lrange [file split [::imarga::relative $path]] 0 end-1]]
            lappend runs $folder [::imarga::read_file $path]
        }
        if {[llength $runs] > 0} {
            dict set costs $name [dict merge [::imarga::bench::$procedure $runs] {measured 1}]
        } elseif {[dict exists $reviewed_costs $kit $name]} {
            dict set costs $name [dict merge [dict get $reviewed_costs $kit $name] {measured 0 runs {}}]
        } else {
            error "imarga: no $pattern results of $kit under build/run/$kit, and $reviewed_source\
                gives no $name unit costs of $kit ([string map [list KIT $kit] $command])"
        }
    }
    dict set costs calibration {}
    dict for {kind templates} [::imarga::bench::calibration_runs $root $kit] {
        dict for {template runs} $templates {
            dict set costs calibration $kind $template [::imarga::bench::calibration_costs $runs]
        }
    }
    return $costs
}

# Figures of a kit's unit costs that its budget needs, kind and key in
# turn: the path runs, the spread run and bench_hold's transient for
# playback, and bench_hold's transient, mc_source and session start where
# a calibrated template has no measured calibration figures.
proc ::imarga::bench::budget_figures {costs figures} {
    set needed {path overhead path draw path transient spread open spread draw spread transient hold transient}
    foreach {key kind} {calibration_templates calibration held_out_templates held_out} {
        dict for {template count} [dict get $figures $key] {
            if {$count > 0 && [::imarga::bench::measured_point $costs $kind $template] eq ""} {
                lappend needed hold draw hold open
            }
        }
    }
    set unique {}
    foreach {kind key} $needed {
        dict set unique "$kind $key" {}
    }
    return [concat {*}[dict keys $unique]]
}

# Where one kind of unit cost came from for each kit, as a sentence
proc ::imarga::bench::source_text {costs kind noun} {
    variable reviewed_source
    set measured {}
    set reviewed {}
    dict for {kit kit_costs} $costs {
        if {[dict get $kit_costs $kind measured]} {
            lappend measured $kit
        } else {
            lappend reviewed $kit
        }
    }
    if {[llength $reviewed] == 0} {
        return "The $noun are measured under build/run."
    }
    if {[llength $measured] == 0} {
        return "The $noun of [join $reviewed { and }] are from $reviewed_source."
    }
    return "The $noun of [join $measured { and }] are measured under build/run, those of\
        [join $reviewed { and }] are from $reviewed_source."
}

# The same for the source column, over the kinds given
proc ::imarga::bench::source_state {costs kinds} {
    variable reviewed_source
    set measured 0
    set reviewed 0
    dict for {kit kit_costs} $costs {
        foreach kind $kinds {
            if {[dict get $kit_costs $kind measured]} {
                incr measured
            } else {
                incr reviewed
            }
        }
    }
    if {$reviewed == 0} {
        return "measured"
    }
    if {$measured == 0} {
        return "from $reviewed_source"
    }
    return "measured in part, the rest from $reviewed_source"
}

# ==========================================================================
# Counts of the full run
# ==========================================================================

# Per kit the path runs (the slews of each), the playback decks (one per
# hold table and corner) with their push-out instances, and the
# arc-corners of calibration (the reference corner and the hottest) and
# of the held-out points (the hottest corner), in all and by template.
proc ::imarga::bench::kit_counts {kit} {
    variable calibrated_templates
    variable calibrated_arc
    set kit_data [::imarga::kit::load $kit]
    lassign [::imarga::kit::reference_and_hottest $kit_data] reference hottest
    set path_slews {}
    set decks 0
    set push_out 0
    set calibration 0
    set held_out 0
    set calibration_templates {}
    set held_out_templates {}
    foreach template $calibrated_templates {
        dict set calibration_templates $template 0
        dict set held_out_templates $template 0
    }
    foreach corner [dict keys [dict get $kit_data corners]] {
        foreach cell [dict get $kit_data cells] {
            set context [::imarga::kit::context $kit $corner $cell bench]
            dict for {name job} [::imarga::montecarlo::jobs $context] {
                lappend path_slews [llength [dict get $job slews]]
            }
            set template [dict get $context cell_data template]
            dict for {arc definition} [::imarga::trace::hold_arcs $template] {
                set tables [dict get $definition tables]
                incr decks [llength $tables]
                lassign [::imarga::kit::constraint_slews $context $arc] index_1 index_2
                foreach table $tables {
                    incr push_out [::imarga::bench::push_out_instances $kit $corner $cell $arc $table \
                        $index_1 $index_2]
                }
                if {$template in $calibrated_templates && $arc eq $calibrated_arc} {
                    if {$corner in [list $reference $hottest]} {
                        incr calibration [llength $tables]
                        dict incr calibration_templates $template [llength $tables]
                    }
                    if {$corner eq $hottest} {
                        incr held_out [llength $tables]
                        dict incr held_out_templates $template [llength $tables]
                    }
                }
            }
        }
    }
    return [dict create path_slews $path_slews decks $decks push_out $push_out calibration $calibration \
        held_out $held_out calibration_templates $calibration_templates held_out_templates $held_out_templates \
        reference $reference hottest $hottest]
}

# Instances of one playback deck that push-out judges: the points of its
# 3 by 3 subgrid (first, middle and last slew of each axis) whose
# criterion in the committed governing table is push-out
proc ::imarga::bench::push_out_instances {kit corner cell arc table index_1 index_2} {
    set count 0
    foreach i [lmap which {first middle last} {::imarga::calibrate::axis_index $index_1 $which}] {
        foreach j [lmap which {first middle last} {::imarga::calibrate::axis_index $index_2 $which}] {
            if {[::imarga::calibrate::committed_criterion $kit $corner $cell $arc $table $index_1 $index_2 $i $j]
                    eq "push_out"} {
                incr count
            }
        }
    }
    return $count
}

# The kits' counts must add up to those of the budget.
proc ::imarga::bench::check_counts {counts per_kit} {
    foreach {key name total} {
        path_runs               "path runs"                  {llength [dict get $figures path_slews]}
        playback_decks          "playback decks"             {dict get $figures decks}
        calibration_arc_corners "calibration arc-corners"    {dict get $figures calibration}
        held_out_arc_corners    "held-out arc-corners"       {dict get $figures held_out}
    } {
        set sum 0
        dict for {kit figures} $per_kit {
            incr sum [eval $total]
        }
        if {$sum != [dict get $counts $key]} {
            error "imarga: the kits give $sum $name where the budget counts [dict get $counts $key]"
        }
    }

    # samples, points and blocks of the calibration stages
    foreach {set samples points blocks} {
        calibration calibration_samples calibration_points calibration_blocks
        heldout     held_out_samples    held_out_points    held_out_blocks
    } {
        set definition [::imarga::calibrate::set_definition $set]
        foreach key [list $samples $points $blocks] value [list [dict get $definition samples] \
                [llength [dict get $definition points]] [dict get $definition blocks]] {
            if {[dict get $counts $key] != $value} {
                error "imarga: the budget counts $key [dict get $counts $key] where the $set stages take $value"
            }
        }
    }
}

# ==========================================================================
# Characterisation
# ==========================================================================

# Stages of the full run of a kit by group: every cell at every corner,
# its timing, leakage and unseen delay and slew stages, and every
# constraint arc with its unseen centres.
proc ::imarga::bench::full_run_stages {kit} {
    set kit_data [::imarga::kit::load $kit]
    set expected {tables {} unseen {} timing {}}
    foreach corner [dict keys [dict get $kit_data corners]] {
        foreach cell [dict get $kit_data cells] {
            set folder [file join build run $kit $corner $cell]
            foreach stage {timing leakage unseen} {
                dict lappend expected timing [file join $folder $stage results.tcl]
            }
            foreach arc [::imarga::constraint::arcs [dict get [::imarga::kit::load_cell $cell] template]] {
                dict lappend expected tables [file join $folder $arc results.tcl]
                dict lappend expected unseen [file join $folder unseen_$arc results.tcl]
            }
        }
    }
    return $expected
}

# Core-seconds of each group of a kit's characterisation: the sum of the
# stages' seconds where build/run holds every stage of the group with its
# seconds, else the design review's figure. Stages are one-thread jobs,
# so their wall seconds stand for core-seconds.
proc ::imarga::bench::characterisation {kit expected stages} {
    variable reviewed
    set seconds {}
    foreach stage $stages {
        dict set seconds [dict get $stage target] [dict get $stage seconds]
    }
    set groups {}
    dict for {group targets} $expected {
        set sum 0.0
        set lacking 0
        foreach target $targets {
            if {![dict exists $seconds $target] || [dict get $seconds $target] eq ""} {
                incr lacking
            } else {
                set sum [expr {$sum + [dict get $seconds $target]}]
            }
        }
        if {$lacking == 0} {
            dict set groups $group [dict create seconds $sum measured 1 stages [llength $targets] lacking 0]
        } else {
            if {![dict exists $reviewed $kit $group]} {
                error "imarga: $lacking of [llength $targets] $group stages of $kit lack their seconds,\
                    and the design review gives no figure for them"
            }
            dict set groups $group [dict create seconds [dict get $reviewed $kit $group] measured 0 \
                stages [llength $targets] lacking $lacking]
        }
    }
    return $groups
}

# ==========================================================================
# Budget
# ==========================================================================

# Seconds per run of a playback deck's instance: the longer of the
# whole-cell spread transient and the bisection transient of the hold.
proc ::imarga::bench::playback_transient {costs} {
    return [expr {max([dict get $costs spread transient], [dict get $costs hold transient])}]
}

# Rows of the recomputed budget: target, stage, basis, whether measured,
# core-seconds, and core-seconds by kit. Per kit: counts from
# ::imarga::bench::kit_counts, unit costs from ::imarga::bench::unit_costs
# and characterisation groups from ::imarga::bench::characterisation.
proc ::imarga::bench::budget {counts per_kit costs characterised} {
    variable group_names
    variable unit_kinds
    variable figure_names
    variable reviewed_source
    dict for {kit figures} $per_kit {
        foreach kind {path spread hold} {
            if {![dict exists $costs $kit $kind]} {
                error "imarga: no $kind unit cost of $kit"
            }
        }
        if {![dict exists $characterised $kit]} {
            error "imarga: no characterisation figure of $kit"
        }
    }

    # every figure the rows need, measured or from the bench report
    set lacking {}
    dict for {kit figures} $per_kit {
        foreach {kind key} [::imarga::bench::budget_figures [dict get $costs $kit] $figures] {
            if {![dict exists $costs $kit $kind $key]} {
                lappend lacking "the [dict get $figure_names $kind $key] of $kit\
                    ([string map [list KIT $kit] [lindex [dict get $unit_kinds $kind] 2]])"
            }
        }
    }
    if {[llength $lacking] > 0} {
        error "imarga: the budget needs figures that are neither measured under build/run nor printed in\
            $reviewed_source: [join $lacking {, }]"
    }
    set kit_costs [dict map {kit figures} $per_kit {dict get $costs $kit}]
    set rows {}

    # characterise
    dict for {kit groups} $characterised {
        set seconds 0.0
        set parts {}
        set measured 0
        dict for {group figures} $groups {
            set seconds [expr {$seconds + [dict get $figures seconds]}]
            if {[dict get $figures measured]} {
                incr measured
                lappend parts "[dict get $group_names $group] measured ([dict get $figures stages] stages)"
            } else {
                lappend parts "[dict get $group_names $group] from the design review, section 11.1\
                    ([dict get $figures lacking] of [dict get $figures stages] stages without seconds in build/run)"
            }
        }
        lappend rows [dict create key characterise/$kit target characterise stage "$kit, every cell at every corner" \
            basis [join $parts "; "] measured [expr {$measured == [dict size $groups] ? "measured"
                : $measured == 0 ? "from the design review, section 11.1" : "measured in part"}] \
            seconds $seconds kits [dict create $kit $seconds]]
    }

    # path Monte Carlo
    set kits {}
    set parts {}
    dict for {kit figures} $per_kit {
        set path [dict get $costs $kit path]
        set seconds 0.0
        foreach slews [dict get $figures path_slews] {
            set seconds [expr {$seconds + [dict get $path overhead]
                + [dict get $counts path_samples] * ([dict get $path draw] + $slews * [dict get $path transient])}]
        }
        dict set kits $kit $seconds
        set slews [lsort -integer -unique [dict get $figures path_slews]]
        lappend parts "$kit [llength [dict get $figures path_slews]] runs of [lindex $slews 0] to [lindex $slews end] slews"
    }
    lappend rows [dict create key paths target calibrate stage "path Monte Carlo" \
        basis "[dict get $counts path_runs] runs of [dict get $counts path_samples] samples ([join $parts {, }]),\
            each a start, and a sample mc_source and one path transient a slew.\
            [::imarga::bench::source_text $kit_costs path {path unit costs}]" \
        measured "unit costs [::imarga::bench::source_state $kit_costs path]" \
        seconds [tcl::mathop::+ {*}[dict values $kits]] kits $kits]

    # calibration and held-out points
    foreach {key stage kind text} {
        calibration calibration              calibration "arc-corners"
        held_out    "held-out margin points" held_out    "arc-corners at the hottest corner"
    } {
        set samples [dict get $counts ${key}_samples]
        set points [dict get $counts ${key}_points]
        set blocks [dict get $counts ${key}_blocks]
        set kits {}
        set parts {}
        set bases {}
        set measured 0
        set ruled 0
        set reviewed {}
        dict for {kit figures} $per_kit {
            if {![dict exists $figures ${key}_templates]} {
                error "imarga: the counts of $kit have no $key arc-corners by template"
            }
            set seconds 0.0
            set kit_bases {}
            dict for {template count} [dict get $figures ${key}_templates] {
                if {$count == 0} {
                    continue
                }
                set point [::imarga::bench::point_costs [dict get $costs $kit] $kind $template]
                set seconds [expr {$seconds + $count * [::imarga::bench::arc_corner_seconds $point $samples \
                    $points $blocks]}]
                lappend kit_bases "$count [dict get $point basis]"
                if {[dict get $point measured]} {
                    incr measured
                } else {
                    incr ruled
                    if {![dict get $point hold_measured] && $kit ni $reviewed} {
                        lappend reviewed $kit
                    }
                }
            }
            dict set kits $kit $seconds
            lappend parts "$kit [dict get $figures $key]"
            lappend bases "In $kit [join [lrange $kit_bases 0 end-1] {, }][expr {[llength $kit_bases] > 1
                ? " and " : ""}][lindex $kit_bases end]."
        }
        lappend rows [dict create key $key target calibrate stage $stage \
            basis "[dict get $counts ${key}_arc_corners] $text ([join $parts {, }]), $samples\
                samples in $blocks session[expr {$blocks == 1 ? "" : "s"}], $points points a sample. A sample\
                costs its mc_source and its transients at the first point visited and at each later one, which\
                hold its own reference delay, both bracket ends and the widenings, and a session its start.\
                [join $bases { }]" \
            measured [expr {$ruled == 0 ? "transients and unit costs measured"
                : $measured == 0 ? "estimated from bench_hold by the resolution rule"
                : "measured in part, the rest from bench_hold by the resolution rule"}][expr {[llength $reviewed]
                ? ", with bench_hold of [join $reviewed { and }] from $reviewed_source" : ""}] \
            seconds [tcl::mathop::+ {*}[dict values $kits]] kits $kits]
    }

    # playback of the path method and of the prior art
    foreach {key target stage runs references} {
        playback  verify  "playback, path method, fractions 0, 1/2 and 1" playback_runs  playback_references
        prior_art compare "playback, prior art, fraction 1"              prior_art_runs prior_art_references
    } {
        set kits {}
        set parts {}
        set judged {}
        set instances [dict get $counts playback_instances]
        set draws [dict get $counts playback_draws]
        set share [dict get $counts $references]
        dict for {kit figures} $per_kit {
            set spread [dict get $costs $kit spread]
            set transient [::imarga::bench::playback_transient [dict get $costs $kit]]
            set decks [dict get $figures decks]
            if {![dict exists $figures push_out]} {
                error "imarga: the counts of $kit have no push-out playback instances"
            }
            dict set kits $kit [expr {$decks * [dict get $spread open] + $draws * ($decks * $instances
                * ([dict get $spread draw] + [dict get $counts $runs] * $transient)
                + [dict get $figures push_out] * $share * $transient)}]
            lappend parts "$kit $decks"
            lappend judged "$kit [dict get $figures push_out]"
        }
        set basis "[dict get $counts playback_decks] decks ([join $parts {, }]) of $instances instances,\
            $draws draws, [dict get $counts $runs] run[expr {[dict get $counts $runs] == 1 ? "" : "s"}] a draw,\
            an instance's run at the longer of the flop transient and the hold bisection transient,\
            mc_source of each instance and each deck's start counted, and the reference capture of each\
            push-out instance ([join $judged {, }] of the committed governing tables' subgrid points) as one\
            more run at that transient [expr {$share == 1 ? "in every draw"
                : "in one draw in [format %g [expr {1.0 / $share}]]"}]"
        if {$key eq "prior_art"} {
            append basis ", the draws regenerated from the same seeds and the references of verify reused otherwise"
        }
        append basis ". [::imarga::bench::source_text $kit_costs spread {whole-cell spread unit costs}]\
            [::imarga::bench::source_text $kit_costs hold {bench_hold unit costs}]"
        lappend rows [dict create key $key target $target stage $stage basis $basis \
            measured "estimated from unit costs [::imarga::bench::source_state $kit_costs {spread hold}]" \
            seconds [tcl::mathop::+ {*}[dict values $kits]] kits $kits]
    }
    return $rows
}

# Per kit and target, the core-seconds of the budget's rows, the hours
# on the target's cores at the target's factor on them, and whether
# those are within the target's hours
proc ::imarga::bench::target_estimates {rows} {
    variable target_cores
    variable target_slower
    variable target_hours
    set estimates {}
    foreach row $rows {
        if {![dict exists $row kits]} {
            error "imarga: the budget row [dict get $row stage] has no core-seconds by kit"
        }
        set target [dict get $row target]
        dict for {kit seconds} [dict get $row kits] {
            set sum [expr {[dict exists $estimates $kit $target] ? [dict get $estimates $kit $target core] : 0.0}]
            dict set estimates $kit $target core [expr {$sum + $seconds}]
        }
    }
    dict for {kit targets} $estimates {
        dict for {target figures} $targets {
            set hours [expr {$target_slower * [dict get $figures core] / 3600.0 / $target_cores}]
            dict set estimates $kit $target hours $hours
            dict set estimates $kit $target within [expr {$hours <= $target_hours}]
        }
    }
    return $estimates
}

# ==========================================================================
# CI estimate
# ==========================================================================

# Wall time of the jobs on a host of the cores given, where each job
# costs the factor given times its measured figures: the total
# core-seconds over the cores, but never less than the longest job.
proc ::imarga::bench::ci_estimate {jobs cores factor} {
    if {[llength $jobs] == 0} {
        error "imarga: no job to estimate"
    }
    if {![::imarga::is_number $cores] || $cores <= 0 || ![::imarga::is_number $factor] || $factor <= 0} {
        error "imarga: cores '$cores' and factor '$factor' must be positive"
    }
    set total 0.0
    set longest ""
    foreach job $jobs {
        set total [expr {$total + [dict get $job core]}]
        if {$longest eq "" || [dict get $job wall] > [dict get $longest wall]} {
            set longest $job
        }
    }
    set spread [expr {$factor * $total / $cores}]
    set bound [expr {$factor * [dict get $longest wall]}]
    return [dict create core [expr {$factor * $total}] longest [dict get $longest target] \
        longest_wall $bound wall [expr {max($spread, $bound)}] \
        bound [expr {$bound >= $spread ? "longest job" : "core-seconds"}]]
}

# Runs of reports/ci_times.txt: commit, cores, how the cores were limited,
# wall time (minutes:seconds) and whether the run started from a clean
# clone, one Tcl list a line.
proc ::imarga::bench::parse_ci_times {text source} {
    set runs {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match "#*" [string trim $line]] || [string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 5} {
            error "imarga: $source line $number: garbled run '$line'"
        }
        lassign $line commit cores limited wall clean
        if {![regexp {^[0-9a-f]{7,40}$} $commit] || ![string is integer -strict $cores] || $cores < 1
                || ![regexp {^(\d+):([0-5]\d)$} $wall -> minutes seconds]
                || $clean ni {yes no {not recorded}}} {
            error "imarga: $source line $number: garbled run '$line'"
        }
        lappend runs [dict create commit $commit cores $cores limited $limited wall $wall \
            seconds [expr {60 * [scan $minutes %d] + [scan $seconds %d]}] clean $clean]
    }
    if {[llength $runs] == 0} {
        error "imarga: $source holds no run"
    }
    return $runs
}

# The last run on the cores given
proc ::imarga::bench::last_run {runs cores} {
    set last ""
    foreach run $runs {
        if {[dict get $run cores] == $cores} {
            set last $run
        }
    }
    if {$last eq ""} {
        error "imarga: no CI run on $cores cores is recorded"
    }
    return $last
}

proc ::imarga::bench::minutes {seconds} {
    set whole [expr {round($seconds)}]
    return [format "%d:%02d" [expr {$whole / 60}] [expr {$whole % 60}]]
}

# ==========================================================================
# Report
# ==========================================================================

proc ::imarga::bench::seconds_text {seconds} {
    return [format %.1f $seconds]
}

# Sums of stage figures: count, transients, sessions, recorded seconds,
# stages without seconds, and core-seconds of those found in the jobs.
proc ::imarga::bench::stage_sums {stages cores} {
    set sums [dict create stages 0 transients 0 sessions 0 seconds 0.0 unrecorded 0 core 0.0 timed 0]
    foreach stage $stages {
        dict incr sums stages
        dict incr sums transients [dict get $stage transients]
        dict incr sums sessions [dict get $stage sessions]
        if {[dict get $stage seconds] eq ""} {
            dict incr sums unrecorded
        } else {
            dict set sums seconds [expr {[dict get $sums seconds] + [dict get $stage seconds]}]
        }
        if {[dict exists $cores [dict get $stage target]]} {
            dict incr sums timed
            dict set sums core [expr {[dict get $sums core] + [dict get $cores [dict get $stage target]]}]
        }
    }
    return $sums
}

proc ::imarga::bench::sum_cells {sums} {
    set wall [::imarga::bench::seconds_text [dict get $sums seconds]]
    if {[dict get $sums unrecorded] == [dict get $sums stages]} {
        set wall "not recorded"
    } elseif {[dict get $sums unrecorded] > 0} {
        append wall " ([dict get $sums unrecorded] not recorded)"
    }
    if {[dict get $sums timed] == 0} {
        set core "not timed"
    } else {
        set core [::imarga::bench::seconds_text [dict get $sums core]]
        if {[dict get $sums timed] < [dict get $sums stages]} {
            append core " ([dict get $sums timed] of [dict get $sums stages] stages)"
        }
    }
    return [list [dict get $sums stages] [dict get $sums transients] [dict get $sums sessions] $wall $core]
}

# Section 1: stages by kit, corner, cell and group, and the jobs of the
# job file that are no stages.
proc ::imarga::bench::stage_section {stages others jobs} {
    variable group_names
    set names [dict merge $group_names {points "constraint points" paths "path Monte Carlo"
        spread "whole-cell spread" bench_hold "hold bisection at one calibration point"
        calibration "calibration bisection" held_out "held-out margin points"}]
    set cores {}
    foreach job $jobs {
        dict set cores [dict get $job target] [expr {([dict exists $cores [dict get $job target]]
            ? [dict get $cores [dict get $job target]] : 0.0) + [dict get $job core]}]
    }
    set text {}
    lappend text "Wall seconds are those that each stage recorded in its results, and core-seconds (user and system) those of its job in the job file, where the last make ran it (not timed otherwise). Stages written before the stage driver recorded the seconds of every stage show them as not recorded."
    set grouped {}
    foreach stage $stages {
        dict lappend grouped [list [dict get $stage kit] [dict get $stage corner] [dict get $stage cell] \
            [dict get $stage group]] $stage
    }
    set kits [lsort -unique [lmap stage $stages {dict get $stage kit}]]
    foreach kit $kits {
        lappend text "" "Stages of $kit:" "" \
            "| corner | cell | stages | count | transients | sessions | wall (s) | core-seconds |" \
            "|---|---|---|---|---|---|---|---|"
        dict for {key members} $grouped {
            lassign $key group_kit corner cell group
            if {$group_kit ne $kit} {
                continue
            }
            lappend text "| $corner | $cell | [dict get $names $group] | [join [::imarga::bench::sum_cells \
                [::imarga::bench::stage_sums $members $cores]] { | }] |"
        }
        set kit_stages [lmap stage $stages {expr {[dict get $stage kit] eq $kit ? $stage : [continue]}}]
        lappend text "| all | all | every stage of $kit | [join [::imarga::bench::sum_cells \
            [::imarga::bench::stage_sums $kit_stages $cores]] { | }] |"
    }
    lappend text "" "Every stage of every kit: [join [lmap value [::imarga::bench::sum_cells \
        [::imarga::bench::stage_sums $stages $cores]] name {stages transients sessions "wall (s)" core-seconds} {
            format "%s %s" $name $value
        }] {, }]."
    if {[llength $others] > 0} {
        lappend text "" "[llength $others] result folders under build/run belong to checks or probes, not to stages, and are not counted ([join [lsort -unique [lmap path $others {lindex [file split $path] end-1}]] {, }])."
    }

    # every job of the job file, stage jobs by kit and group
    set kinds {}
    foreach job $jobs {
        set kind [::imarga::bench::job_kind [dict get $job target]]
        if {$kind eq "stage"} {
            lassign [lrange [file split [dict get $job target]] 2 5] kit corner cell stage
            set group ""
            if {![catch {::imarga::kit::load_cell $cell} cell_data]} {
                set group [::imarga::bench::stage_group [dict get $cell_data template] $stage]
            }
            set kind [expr {$group eq "" ? "stages of $kit, other" : "stages of $kit, [dict get $names $group]"}]
        }
        dict lappend kinds $kind $job
    }
    lappend text "" "Every job of the job file, the stages by kit and group:" "" \
        "| kind | jobs | failed | wall (s) | core-seconds | longest job (s) |" "|---|---|---|---|---|---|"
    foreach kind [lsort [dict keys $kinds]] {
        set members [dict get $kinds $kind]
        set wall 0.0
        set core 0.0
        set failed 0
        set longest ""
        foreach job $members {
            set wall [expr {$wall + [dict get $job wall]}]
            set core [expr {$core + [dict get $job core]}]
            incr failed [dict get $job failed]
            if {$longest eq "" || [dict get $job wall] > [dict get $longest wall]} {
                set longest $job
            }
        }
        lappend text [format "| %s | %d | %d | %.1f | %.1f | %.1f (%s) |" $kind [llength $members] $failed \
            $wall $core [dict get $longest wall] [dict get $longest target]]
    }
    set failed [lmap job $jobs {expr {[dict get $job failed] ? $job : [continue]}}]
    lappend text ""
    if {[llength $failed] == 0} {
        lappend text "No job of the job file failed."
    } else {
        lappend text "[llength $failed] jobs of the job file FAILED: [join [lmap job $failed {
            format "%s (%s)" [dict get $job target] [dict get $job status]}] {, }]."
    }
    return $text
}

# Section 2: the constraint searches of each kit, per kind of stage
proc ::imarga::bench::search_section {root kits} {
    set text {}
    lappend text "| kit | stages | count | points | transients | per point | predicted hits | interpolated hits | widenings | wall (s) |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach kit $kits {
        set kit_data [::imarga::kit::load $kit]
        set merged {}
        foreach corner [dict keys [dict get $kit_data corners]] {
            foreach cell [dict get $kit_data cells] {
                set template [dict get [::imarga::kit::load_cell $cell] template]
                foreach arc [::imarga::constraint::arcs $template] {
                    foreach prefix {"" unseen_ unseen_last_ point_} kind {tables unseen unseen points} {
                        set path [file join $root build run $kit $corner $cell $prefix$arc results.tcl]
                        if {![file exists $path]} {
                            continue
                        }
                        set figures [::imarga::report::search_figures $template $arc [::imarga::read_file $path]]
                        if {![dict exists $merged $kind]} {
                            dict set merged $kind [dict create stages 0 points 0 transients 0 seconds 0.0 kinds {}]
                        }
                        dict update merged $kind sums {
                            dict incr sums stages
                            foreach key {points transients} {
                                dict incr sums $key [dict get $figures $key]
                            }
                            dict set sums seconds [expr {[dict get $sums seconds] + [dict get $figures seconds]}]
                            dict for {bracket counts} [dict get $figures kinds] {
                                dict for {key value} $counts {
                                    dict set sums kinds $bracket $key [expr {[dict exists $sums kinds $bracket $key]
                                        ? [dict get $sums kinds $bracket $key] + $value : $value}]
                                }
                            }
                        }
                    }
                }
            }
        }
        if {[dict size $merged] == 0} {
            error "imarga: no constraint stage of $kit under build/run/$kit"
        }
        dict for {kind sums} $merged {
            set widenings 0
            dict for {bracket counts} [dict get $sums kinds] {
                incr widenings [dict get $counts widenings]
            }
            lappend text [format "| %s | %s | %d | %d | %d | %.1f | %s | %s | %d | %.1f |" $kit \
                [dict get {tables "constraint tables" unseen "unseen constraint points" points "constraint points"} $kind] \
                [dict get $sums stages] [dict get $sums points] [dict get $sums transients] \
                [expr {double([dict get $sums transients]) / [dict get $sums points]}] \
                [::imarga::report::hits $sums {plane row column}] [::imarga::report::hits $sums interpolated] \
                $widenings [dict get $sums seconds]]
        }
    }
    return $text
}

# One unit cost of a kind for the tables: measured, or from the bench
# report at 2cadea7 with its source, or said to be in neither
proc ::imarga::bench::figure_cell {figures key format} {
    variable reviewed_source
    if {![dict exists $figures $key]} {
        return "not printed in $reviewed_source"
    }
    set value [format $format [dict get $figures $key]]
    if {[dict get $figures measured]} {
        return $value
    }
    return "$value, from $reviewed_source"
}

# Section 3: unit costs of each kit with the runs they came from, the
# bisections at the calibration point, and the path method's simulations
# against full-flop bisection on the same arc.
proc ::imarga::bench::unit_section {root costs} {
    variable reviewed_source
    variable flop_template
    set kits [dict keys $costs]
    set text {}
    lappend text "| unit cost | [join $kits { | }] | basis |" "|---|[string repeat ---| [llength $kits]]---|"
    foreach {label kind key format basis} {
        "path deck transient, a sample and slew (s)" path transient %.4f
            "transient seconds of the path runs over their samples times slews"
        "mc_source of a path deck (s)" path draw %.4f "draw seconds of the path runs over their samples"
        "start of a path run with its operating point (s)" path overhead %.2f "a run"
        "Monte Carlo flop transient (s)" spread transient %.4f
            "transient seconds of the whole-cell spread run over its samples, one transient of two events each"
        "mc_source of the whole flop (s)" spread draw %.4f "draw seconds of the spread run over its samples"
        "start of the spread run with its operating point (s)" spread open %.2f "a run"
        "hold bisection at one calibration point, a sample (s)" hold point %.3f
            "the sample's own reference delay and its bisection, without mc_source"
        "of which the sample's reference delay (s)" hold reference %.3f "one run with the data edge ten reference delays away"
        "transients a sample at that point" hold transients %.1f "reference, both bracket ends, halvings and widenings"
        "hold bisection transient (s)" hold transient %.4f "seconds a sample over transients a sample"
        "mc_source of the constraint deck (s)" hold draw %.4f "draw seconds of the bisection over its samples"
        "start of bench_hold with its operating point (s)" hold open %.2f "a run"
    } {
        lappend text "| $label | [join [lmap kit $kits {
            ::imarga::bench::figure_cell [dict get $costs $kit $kind] $key $format}] { | }] | $basis |"
    }
    lappend text "" "The unit costs come from these runs, and a kind without runs under build/run from $reviewed_source:" ""
    foreach kit $kits {
        set runs {}
        set reviewed {}
        foreach kind {path spread hold} name {"path runs" "whole-cell spread" bench_hold} {
            if {[dict get $costs $kit $kind measured]} {
                lappend runs {*}[dict get $costs $kit $kind runs]
            } else {
                lappend reviewed $name
            }
        }
        if {[llength $reviewed] > 0} {
            lappend runs "[join $reviewed {, }] from $reviewed_source"
        }
        if {[dict exists $costs $kit calibration]} {
            dict for {kind templates} [dict get $costs $kit calibration] {
                dict for {template figures} $templates {
                    lappend runs {*}[dict get $figures runs]
                }
            }
        }
        lappend text "- $kit: [join $runs {, }]"
    }

    # the bisections themselves
    lappend text "" "Each hold bisection draws the sample's mismatch with mc_source under a fixed seed, takes the sample's own reference delay where push-out governs, and bisects to 0.5 ps with that criterion alone from the nominal hold plus or minus six sigmas of the path model, sqrt(clock^2 + data^2) of the path runs at the point's slews:" "" \
        "| run | point (related, constrained) | criterion | nominal (ps) | path sigma (ps) | bracket (ps) | samples | mean (ps) | std (ps) | widenings |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach kit $kits {
        foreach folder [dict get $costs $kit hold runs] {
            set results [::imarga::read_file [file join $root $folder results.tcl]]
            set scale [expr {[dict get $results time] / 1e-12}]
            set widenings 0
            foreach sample [dict get $results per_sample] {
                incr widenings [dict get $sample widenings]
            }
            lappend text [format "| %s | %s (%s, %s) | %s | %.2f | %.2f | %.1f to %.1f | %d | %.2f | %.2f | %d |" \
                $folder [dict get $results table] [dict get $results related] [dict get $results constrained] \
                [string map {_ -} [dict get $results criterion]] [expr {[dict get $results nominal] * $scale}] \
                [expr {[dict get $results sigma] * $scale}] {*}[lmap end [dict get $results bracket] {
                    expr {$end * $scale}}] [dict get $results samples] \
                [expr {[dict get $results spread mean] * $scale}] [expr {[dict get $results spread std] * $scale}] \
                $widenings]
        }
    }
    set reviewed [lmap kit $kits {expr {[dict get $costs $kit hold measured] ? [continue] : $kit}}]
    if {[llength $reviewed] > 0} {
        if {[llength $reviewed] == 1} {
            lappend text "" "No bench_hold run of [lindex $reviewed 0] is under build/run. Its unit costs above are taken from $reviewed_source, and its bisection and the comparison of both methods on its arc are printed there, not here."
        } else {
            lappend text "" "No bench_hold run of [join $reviewed { or }] is under build/run. Their unit costs above are taken from $reviewed_source, and their bisections and the comparisons of both methods on their arcs are printed there, not here."
        }
    }

    # calibration stages beside bench_hold
    lappend text "" "Full-flop calibration bisections per kit, kind of stage and template, from every calibration_*, heldout_* and calibration_point_* result under build/run, the CI point counted with calibration. Each stage bisects a sample's hold to a quarter of the point's path sigma (0.5 ps at least), visiting its points by rising sigma. The first point is the one that the stage's order visits first, and the transients of every point hold the sample's own reference delay, both bracket ends and the widenings. A transient's seconds are the stages' transient seconds over their transients. Beside them is bench_hold, one point bisected to 0.5 ps from six sigmas. A kit without calibration stages is costed at bench_hold's transient, mc_source and session start, with the 9 and 7 transients of the resolution rule:" "" \
        "| kit | stages | template | results | samples | transients a sample, first point | each later point | transient (s) | mc_source a sample (s) | session start (s) | widenings a point |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach kit $kits {
        set calibration [expr {[dict exists $costs $kit calibration] ? [dict get $costs $kit calibration] : {}}]
        foreach kind {calibration held_out} {
            if {![dict exists $calibration $kind]} {
                continue
            }
            dict for {template figures} [dict get $calibration $kind] {
                lappend text [format "| %s | %s | %s | %d | %d | %.1f | %s | %.4f | %.4f | %.2f | %.2f |" $kit \
                    [dict get {calibration calibration held_out held-out} $kind] $template \
                    [dict get $figures stages] [dict get $figures samples] [dict get $figures first] \
                    [expr {[dict get $figures later] eq "" ? "none" : [format %.1f [dict get $figures later]]}] \
                    [dict get $figures transient] [dict get $figures draw] [dict get $figures open] \
                    [dict get $figures widenings]]
            }
        }
        set hold [dict get $costs $kit hold]
        if {[dict size $calibration] == 0} {
            lappend text [format "| %s | none under build/run | every | 0 | 0 | %d (resolution rule) |\
                %d (resolution rule) | bench_hold %s | bench_hold %s | bench_hold %s | none |" $kit \
                [dict get $::imarga::bench::rule_transients first] [dict get $::imarga::bench::rule_transients later] \
                {*}[lmap {key format} {transient %.4f draw %.4f open %.2f} {
                    ::imarga::bench::figure_cell $hold $key $format}]]
        }

        # bench_hold, measured or from the bench report
        if {[dict get $hold measured]} {
            set widenings 0
            set templates {}
            foreach folder [dict get $hold runs] {
                set results [::imarga::read_file [file join $root $folder results.tcl]]
                foreach sample [dict get $results per_sample] {
                    incr widenings [dict get $sample widenings]
                }
                lappend templates [dict get [::imarga::kit::load_cell [file tail [file dirname $folder]]] template]
            }
            set stage "bench_hold, one point to 0.5 ps"
            set count [llength [dict get $hold runs]]
            set templates [join [lsort -unique $templates] {, }]
        } else {
            set widenings [dict get $hold widenings]
            set stage "bench_hold, one point to 0.5 ps, from $reviewed_source"
            set count "none under build/run"
            set templates $flop_template
        }
        set open "not printed there"
        if {[dict exists $hold open]} {
            set open [format %.2f [dict get $hold open]]
        }
        lappend text [format "| %s | %s | %s | %s | %d | %.1f | none | %.4f | %.4f | %s | %.2f |" \
            $kit $stage $templates $count [dict get $hold samples] [dict get $hold transients] \
            [dict get $hold transient] [dict get $hold draw] $open \
            [expr {double($widenings) / [dict get $hold samples]}]]
    }

    # simulations of both methods on the same arc
    lappend text "" "The path method against full-flop Monte Carlo bisection on the arc of each bisection run: the path method's clock and data runs give the spread at every point of the table, where bisection needs every point bisected in every sample. The bisection is estimated at the transients a sample of the first point visited and of each later one, each at the seconds of one transient, with one mc_source a sample, from the kit's calibration stages of the flop where they exist, else by the resolution rule at bench_hold's transient:" "" \
        "| arc and corner | points | samples | path runs: transients | seconds | bisection: transients | seconds | ratio of transients | ratio of seconds |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach kit $kits {
        foreach folder [dict get $costs $kit hold runs] {
            set results [::imarga::read_file [file join $root $folder results.tcl]]
            set base [file dirname $folder]
            set cell [file tail $base]
            set pin [dict get [::imarga::kit::load_cell $cell] [dict get [::imarga::constraint::arc \
                [dict get [::imarga::kit::load_cell $cell] template] [dict get $results arc]] pin]]
            set edge [dict get {rise_constraint rise fall_constraint fall} [dict get $results table]]
            set transients 0
            set seconds 0.0
            set samples ""
            foreach stage [list montecarlo_clock montecarlo_${pin}_$edge [dict get $results arc]] {
                set path [file join $root $base $stage results.tcl]
                if {![file exists $path]} {
                    error "imarga: [::imarga::relative $path] is missing, so the methods cannot be compared on $base"
                }
                set run [::imarga::read_file $path]
                if {$stage eq [dict get $results arc]} {
                    set points [expr {[llength [dict get $run index_1]] * [llength [dict get $run index_2]]}]
                    continue
                }
                set n [::imarga::bench::numbers $run {samples transients seconds} [::imarga::relative $path]]
                incr transients [dict get $n transients]
                set seconds [expr {$seconds + [dict get $n seconds]}]
                set samples [expr {$samples eq "" ? [dict get $n samples] : min($samples, [dict get $n samples])}]
            }
            set point [::imarga::bench::point_costs [dict get $costs $kit] calibration \
                [dict get [::imarga::kit::load_cell $cell] template]]
            set sample_transients [expr {[dict get $point first] + ($points - 1) * [dict get $point later]}]
            set flop_transients [expr {$samples * $sample_transients}]
            set flop_seconds [expr {$samples * ([dict get $point draw] + $sample_transients * [dict get $point transient])}]
            lappend text [format "| %s %s %s at %s | %d | %d | %d | %.1f | %.0f | %.0f | %.0f | %.0f |" \
                $cell [dict get $results arc] [dict get $results table] [file tail [file dirname $base]] \
                $points $samples $transients $seconds $flop_transients $flop_seconds \
                [expr {$flop_transients / $transients}] [expr {$flop_seconds / $seconds}]]
        }
    }
    return $text
}

# Section 4: the recomputed budget of the full run, per target, and each
# target's estimate per kit against its hours on eight cores
proc ::imarga::bench::budget_section {counts per_kit rows} {
    variable reviewed_source
    variable planned
    variable target_cores
    variable target_slower
    variable target_hours
    set text {}
    lappend text "The counts are those of the architecture (section 10.3), checked against the kits' cells, corners and grids and against the sets of the calibration stages: [join [lmap {kit figures} $per_kit {
        format "%s %d path runs, %d playback decks with %d push-out instances, %d calibration and %d held-out arc-corners (reference corner %s, hottest %s)" \
            $kit [llength [dict get $figures path_slews]] [dict get $figures decks] [dict get $figures push_out] \
            [dict get $figures calibration] [dict get $figures held_out] [dict get $figures reference] \
            [dict get $figures hottest]}] {; }]. A calibration or held-out sample is costed at the transients a sample that the kit's calibration stages under build/run measured at the first point visited and at each later point, each at those stages' seconds of one transient, with their mc_source a sample and session start. A template without stages of its own takes the flop's, and a kit without any takes 9 transients at the first point and 7 at each later one, the resolution rule's count, at bench_hold's seconds of one transient. Each row's basis names which. Core-hours are at the unit costs of section 3, measured on this host where build/run holds the runs of a kind and otherwise from $reviewed_source, as each row's basis says, and hours on eight cores assume the cores are kept busy. The last column is each row as the architecture costs it (section 10.3)."
    lappend text "" "| target | stage | basis | source | core-hours | architecture |" "|---|---|---|---|---|---|"
    set targets {}
    set total 0.0
    foreach row $rows {
        set hours [expr {[dict get $row seconds] / 3600.0}]
        lappend text [format "| %s | %s | %s | %s | %.1f | %s |" [dict get $row target] [dict get $row stage] \
            [dict get $row basis] [dict get $row measured] $hours \
            [expr {[dict exists $planned [dict get $row key]] ? [dict get $planned [dict get $row key]] : "none"}]]
        dict set targets [dict get $row target] [expr {([dict exists $targets [dict get $row target]]
            ? [dict get $targets [dict get $row target]] : 0.0) + $hours}]
        set total [expr {$total + $hours}]
    }
    lappend text "" "| target | core-hours, both kits | hours on eight cores |" "|---|---|---|"
    dict for {target hours} $targets {
        lappend text [format "| %s | %.1f | %.2f |" $target $hours [expr {$hours / 8}]]
    }
    lappend text [format "| whole run | %.1f | %.2f |" $total [expr {$total / 8}]]

    # each target of one kit against its hours
    set estimates [::imarga::bench::target_estimates $rows]
    lappend text "" [format "Every target is run one kit at a time and must end within %g hours on %d cores at %g times the measured unit costs (architecture, section 10.3). The hours below are that factor times the core-hours above, over %d cores kept busy:" \
        $target_hours $target_cores $target_slower $target_cores] "" \
        [format "| kit | target | core-hours | core-hours at %g times | hours on %d cores | within %g hours |" \
            $target_slower $target_cores $target_hours] "|---|---|---|---|---|---|"
    foreach kit [lsort [dict keys $estimates]] {
        dict for {target figures} [dict get $estimates $kit] {
            lappend text [format "| %s | %s | %.1f | %.1f | %.2f | %s |" $kit $target \
                [expr {[dict get $figures core] / 3600.0}] [expr {$target_slower * [dict get $figures core] / 3600.0}] \
                [dict get $figures hours] [expr {[dict get $figures within] ? "yes" : "NO"}]]
        }
    }
    return $text
}

# Section 5: the CI estimate on two cores from the jobs of the last make
# test, at this host's costs and at a host the given factor slower,
# beside the last measured run on two cores, and the cuts.
proc ::imarga::bench::ci_section {jobs runs} {
    variable ci_cores
    variable ci_slower
    variable ci_limit
    variable cuts
    set text {}
    if {![llength [lmap job $jobs {expr {[string match signoff-ci_* [dict get $job target]] ? 1 : [continue]}}]]} {
        error "imarga: the job file holds no signoff-ci_ job, so it is not the job file of make test"
    }
    set failed [llength [lmap job $jobs {expr {[dict get $job failed] ? 1 : [continue]}}]]
    set here [::imarga::bench::ci_estimate $jobs $ci_cores 1.0]
    set slow [::imarga::bench::ci_estimate $jobs $ci_cores $ci_slower]
    set last [::imarga::bench::last_run $runs $ci_cores]
    lappend text "The estimate counts every job of the job file ([llength $jobs] jobs of make test), as the sum of their core-seconds over $ci_cores cores, and never less than the longest job. The check of the tools and the printing of the pending list are not timed, and neither is the clone of CI."
    if {$failed > 0} {
        lappend text "" "$failed jobs of that make test FAILED (section 1), so the run did not pass and its jobs may not be all of CI's."
    }
    lappend text "" "| host | core-seconds | longest job (s) | bound by | wall on $ci_cores cores | above $ci_limit min |" \
        "|---|---|---|---|---|---|"
    foreach {label estimate} [list "this host" $here "a host [format %g $ci_slower] times slower" $slow] {
        lappend text [format "| %s | %.0f | %.0f (%s) | %s | %s | %s |" $label [dict get $estimate core] \
            [dict get $estimate longest_wall] [dict get $estimate longest] [dict get $estimate bound] \
            [::imarga::bench::minutes [dict get $estimate wall]] \
            [expr {[dict get $estimate wall] > 60 * $ci_limit ? "YES" : "no"}]]
    }
    lappend text "" "The last measured CI on $ci_cores cores (reports/ci_times.txt) took [dict get $last wall] at [dict get $last commit], with [dict get $last limited], [expr {[dict get $last clean] eq "yes" ? "from a clean clone" : [dict get $last clean] eq "no" ? "not from a clean clone" : "clean clone not recorded"}]."
    set over [expr {[dict get $slow wall] > 60 * $ci_limit}]
    lappend text "" "On a host [format %g $ci_slower] times slower the estimate [expr {$over ? "exceeds" : "does not exceed"}] $ci_limit minutes. The cuts of the CI sample, in the order they are taken:" "" \
        "| order | cut | state |" "|---|---|---|"
    foreach cut $cuts {
        lappend text "| [join $cut { | }] |"
    }
    return $text
}

# The whole report of make bench: every stage, the searches, the unit
# costs, the recomputed budget and the CI estimate.
proc ::imarga::bench::report {root {jobs_file ""}} {
    variable reviewed_source
    variable counts
    variable jobs_path
    variable ci_times_path
    set kits [lmap path [lsort [glob -directory [file join $root kits] *.tcl]] {file rootname [file tail $path]}]

    set command "bin/imarga report bench"
    if {$jobs_file eq ""} {
        set jobs_file [file join $root $jobs_path]
    } else {
        append command " -jobs [::imarga::relative $jobs_file]"
    }
    set matched [expr {$jobs_file eq [file join $root $jobs_path] ? ""
        : " The job file was named on the command line, and its stage jobs are matched to the results under build/run/ by target."}]
    set jobs [::imarga::bench::read_jobs $jobs_file]
    lassign [::imarga::bench::stages $root] stages others
    set costs {}
    set per_kit {}
    set characterised {}
    foreach kit $kits {
        dict set costs $kit [::imarga::bench::unit_costs $root $kit]
        dict set per_kit $kit [::imarga::bench::kit_counts $kit]
        dict set characterised $kit [::imarga::bench::characterisation $kit \
            [::imarga::bench::full_run_stages $kit] $stages]
    }
    ::imarga::bench::check_counts $counts $per_kit
    set rows [::imarga::bench::budget $counts $per_kit $costs $characterised]
    set ci_path [file join $root $ci_times_path]
    if {![file exists $ci_path]} {
        error "imarga: $ci_times_path is missing"
    }
    set runs [::imarga::bench::parse_ci_times [::imarga::read_file $ci_path] $ci_times_path]

    set stamp [clock format [file mtime $jobs_file] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set text {}
    lappend text "# Bench" ""
    lappend text "Generated by \`$command\` at commit [::imarga::report::commit], from the [llength $stages] stage results under build/run/ and the [llength $jobs] jobs of [::imarga::relative $jobs_file] (last written $stamp).$matched"
    lappend text "" "## 1. Stages" ""
    lappend text {*}[::imarga::bench::stage_section $stages $others $jobs]
    lappend text "" "## 2. Constraint searches" ""
    lappend text "Points, transients per point and the hit rate of the brackets of every constraint stage under build/run, per kit and kind. A predicted bracket is 16 ps wide around the value that three searched neighbours or two on a line predict, an interpolated one 8 ps wide around the table's value at an unseen point, and either hits when it brackets without widening. Each arc is listed in build/reports/KIT/bench.md (\`bin/imarga report bench KIT\`)." ""
    lappend text {*}[::imarga::bench::search_section $root $kits]
    lappend text "" "## 3. Unit costs" ""
    lappend text "Seconds of one core, from the times that each run under build/run recorded for its parts. A kit without runs of a kind under build/run takes that kind's figures from $reviewed_source, and every such figure says so." ""
    lappend text {*}[::imarga::bench::unit_section $root $costs]
    lappend text "" "## 4. Budget of the full run" ""
    lappend text {*}[::imarga::bench::budget_section $counts $per_kit $rows]
    lappend text "" "## 5. CI on two cores" ""
    lappend text {*}[::imarga::bench::ci_section $jobs $runs]
    return "[join $text \n]\n"
}
