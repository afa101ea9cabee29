# ==========================================================================
# bench.tcl  Stage costs, unit costs, target estimates and CI
# ==========================================================================

namespace eval ::imarga::bench {
    # bench_hold bisects one point of the D hold table of rising data, at
    # the last slew of both axes, from six path sigmas either side
    variable hold_samples 10
    variable hold_point   {arc hold table rise_constraint related last constrained last}
    variable hold_sigmas  6

    # A target of one kit must end within these hours on these cores on
    # the slowest host of the project, this many times slower than the
    # measured costs. CI runs on two cores.
    variable target_hours 4
    variable target_cores 8
    variable slower       1.6
    variable ci_cores     2
    variable targets      {characterise calibrate verify compare}

    variable jobs_path     build/bench/jobs.txt
    variable ci_times_path reports/ci_times.txt
    variable budgets_path  reports/budgets.txt

    variable group_names {
        tables      "constraint tables"
        unseen      "unseen constraint points"
        timing      "timing, pin energy, unseen delay and slew, leakage"
        points      "constraint points"
        paths       "path Monte Carlo"
        spread      "whole-cell spread"
        bench_hold  "hold bisection at one calibration point"
        calibration "calibration bisection"
        held_out    "held-out margin points"
    }
}

# ==========================================================================
# Full-flop Monte Carlo hold bisection
# ==========================================================================

# Results of another stage that bench_hold reads
proc ::imarga::bench::needed {context stage} {
    set path [file join [::imarga::measure::run_folder [dict replace $context stage $stage]] results.tcl]
    if {![file exists $path]} {
        ::imarga::fail $context "no $stage results at [::imarga::relative $path] (bin/imarga stage $stage\
            [dict get $context kit] [dict get $context corner] [dict get $context cell])"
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

# The whole cell's constraint deck in the mismatch section, where each
# sample draws its mismatch, takes its own reference delay where push-out
# governs, and bisects the hold with the point's governing criterion
proc ::imarga::bench::hold_stage {context {samples ""}} {
    variable hold_samples
    variable hold_point
    variable hold_sigmas
    if {$samples eq ""} {
        set samples $hold_samples
    }
    if {![string is integer -strict $samples] || $samples < 2} {
        ::imarga::fail $context "samples '$samples' is not a count of at least two"
    }
    dict with context {}
    set arc [dict get $hold_point arc]
    set table [dict get $hold_point table]
    set edge [dict get {rise_constraint rise fall_constraint fall} $table]
    set pin [dict get $cell_data [dict get [::imarga::constraint::arc [dict get $cell_data template] $arc] pin]]

    # nominal point, its criterion and the path spreads at its slews
    set nominal [::imarga::bench::needed $context $arc]
    set clock_run [::imarga::bench::needed $context montecarlo_clock]
    set data_run [::imarga::bench::needed $context montecarlo_${pin}_$edge]
    foreach key [list index_1 index_2 [list tables $table value] [list tables $table governing] \
            [list tables $table reference]] {
        if {![dict exists $nominal {*}$key]} {
            ::imarga::fail $context "the nominal $arc results have no $key"
        }
    }
    set i [::imarga::calibrate::axis_index [dict get $nominal index_1] [dict get $hold_point related]]
    set j [::imarga::calibrate::axis_index [dict get $nominal index_2] [dict get $hold_point constrained]]
    set related [lindex [dict get $nominal index_1] $i]
    set constrained [lindex [dict get $nominal index_2] $j]
    set at "($related, $constrained)"
    set criterion [lindex [dict get $nominal tables $table governing] $i $j]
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
    if {![::imarga::is_number $value] || $sigma <= 0 || $criterion ni {push_out pass_fail}
            || ($criterion eq "push_out" && ![::imarga::is_number $reference])} {
        ::imarga::fail $context "no bracket at $at from nominal hold '$value', criterion '$criterion',\
            reference '$reference' and path sigma $sigma"
    }
    set bracket [list [expr {($value - $hold_sigmas * $sigma) * $time}] [expr {($value + $hold_sigmas * $sigma) * $time}]]

    # session of the constraint deck in the mismatch section
    set start [clock milliseconds]
    dict set context section [::imarga::montecarlo::mismatch_section $context]
    set job [::imarga::constraint::job $context $header $arc]
    set deck [::imarga::constraint::deck $context $header $job]
    set seed [::imarga::montecarlo::seed "$kit/$corner/$cell/$stage"]
    set holds {}
    set widenings 0
    set session [::imarga::montecarlo::sampled $context $deck $samples $seed {
        set found [::imarga::montecarlo::within_sample $context $sample $at {
            set own ""
            if {$criterion eq "push_out"} {
                set own [::imarga::constraint::reference $job $handle $arc $table $related $constrained \
                    [expr {$reference * $time}]]
            }
            ::imarga::constraint::point \
                [list ::imarga::constraint::simulate $job $handle $arc $table $related $constrained $own] \
                [list $criterion] $bracket {} $::imarga::calibrate::hold_floor \
                "$cell $corner $arc $table at $at, sample $sample"
        }]
        lappend holds [expr {[dict get $found value] / $time}]
        incr widenings [dict get $found criteria $criterion widenings]
    }]
    return [dict create arc $arc table $table related $related constrained $constrained criterion $criterion \
        nominal $value clock_sigma $clock_sigma data_sigma $data_sigma sigma $sigma \
        bracket [lmap end $bracket {expr {$end / $time}}] time $time section [dict get $context section] \
        seed $seed samples $samples spread [::imarga::montecarlo::statistics $holds] widenings $widenings \
        sessions 1 draws $samples seconds [expr {([clock milliseconds] - $start) / 1000.0}] {*}$session]
}

# One line of bench_hold for its log
proc ::imarga::bench::hold_text {results} {
    dict with results {}
    set scale [expr {$time / 1e-12}]
    return [format "%s %s at (%s, %s), %s: nominal %.2f ps, path sigma %.2f ps, %d samples, hold mean %.2f ps,\
        std %.2f ps, %.1f transients and %.3f s a sample, mc_source %.3f s" $arc $table $related $constrained \
        $criterion [expr {$nominal * $scale}] [expr {$sigma * $scale}] $samples \
        [expr {[dict get $spread mean] * $scale}] [expr {[dict get $spread std] * $scale}] \
        [expr {double($transients) / $samples}] [expr {$transient_seconds / $samples}] \
        [expr {$draw_seconds / $samples}]]
}

# ==========================================================================
# Job file and committed tables
# ==========================================================================

proc ::imarga::bench::read_input {path parser} {
    if {![file exists $path]} {
        error "imarga: [::imarga::relative $path] is missing"
    }
    return [$parser [::imarga::read_file $path] [::imarga::relative $path]]
}

# Line numbers and lines of a committed table, one Tcl list a line after
# its comment lines
proc ::imarga::bench::table_lines {text source fields what} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match "#*" [string trim $line]] || [string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != [llength $fields]} {
            error "imarga: $source line $number: garbled $what '$line' (fields: $fields)"
        }
        lappend lines $number $line
    }
    if {[llength $lines] == 0} {
        error "imarga: $source holds no $what"
    }
    return $lines
}

# Jobs of a job file, one "wall user system target" line each from GNU
# time, a failed job's line after a status line of its own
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
        lappend jobs [dict create target $target wall $wall core [expr {$user + $system}] \
            failed [expr {$status ne ""}] status $status]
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

# Measured runs of CI
proc ::imarga::bench::parse_ci_times {text source} {
    set runs {}
    foreach {number line} [::imarga::bench::table_lines $text $source {commit cores limited wall clean} run] {
        lassign $line commit cores limited wall clean
        if {![regexp {^[0-9a-f]{7,40}$} $commit] || ![string is integer -strict $cores] || $cores < 1
                || ![regexp {^(\d+):([0-5]\d)$} $wall -> minutes seconds] || $clean ni {yes no {not recorded}}} {
            error "imarga: $source line $number: garbled run '$line'"
        }
        lappend runs [dict create commit $commit cores $cores limited $limited wall $wall \
            seconds [expr {60 * [scan $minutes %d] + [scan $seconds %d]}] clean $clean]
    }
    return $runs
}

# Earlier estimates of the budget
proc ::imarga::bench::parse_budgets {text source} {
    variable targets
    set kits [concat [::imarga::bench::kits $::imarga::root] all]
    set estimates {}
    foreach {number line} [::imarga::bench::table_lines $text $source \
            {run target kit stage core_hours basis} estimate] {
        lassign $line run target kit stage hours basis
        if {$target ni $targets || $kit ni $kits || ![::imarga::is_number $hours] || $hours < 0} {
            error "imarga: $source line $number: garbled estimate '$line'\
                (target one of $targets, kit one of $kits, core-hours a number)"
        }
        lappend estimates [dict create run $run target $target kit $kit stage $stage hours $hours basis $basis]
    }
    return $estimates
}

proc ::imarga::bench::kits {root} {
    return [lmap path [lsort [glob -directory [file join $root kits] *.tcl]] {file rootname [file tail $path]}]
}

# The job of the longest wall time, the first of equals
proc ::imarga::bench::longest {jobs} {
    set longest ""
    foreach job $jobs {
        if {$longest eq "" || [dict get $job wall] > [dict get $longest wall]} {
            set longest $job
        }
    }
    return $longest
}

# ==========================================================================
# Stages under build/run
# ==========================================================================

# Group of a stage, or nothing for a check's or a probe's folder
proc ::imarga::bench::stage_group {template stage} {
    regexp {^(unseen_(last_)?|point_)?(.*)$} $stage -> prefix - arc
    if {$stage in {timing leakage power unseen unseen_last}} {
        return timing
    }
    if {$arc in [::imarga::constraint::arcs $template]} {
        return [dict get {{} tables unseen_ unseen unseen_last_ unseen point_ points} $prefix]
    }
    if {[string match montecarlo_* $stage]} {
        return paths
    }
    if {$stage in {spread bench_hold}} {
        return $stage
    }
    if {[catch {::imarga::calibrate::parse_stage $stage} parsed]} {
        return ""
    }
    return [expr {[lindex $parsed 0] eq "heldout" ? "held_out" : "calibration"}]
}

# Transients, sessions and recorded wall seconds of one stage. Leakage
# runs one operating point, and a stage of one session may not record it.
proc ::imarga::bench::stage_figures {group stage results where} {
    if {[catch {dict size $results}]} {
        error "imarga: $where: the results are not a dictionary"
    }
    set figures [dict create transients [expr {$stage eq "leakage" ? 0 : ""}] \
        sessions [expr {$stage eq "leakage" || $group in {tables unseen points} ? 1 : ""}] seconds ""]
    foreach key [dict keys $figures] {
        if {[dict exists $results $key]} {
            dict set figures $key [dict get $results $key]
        }
    }
    foreach key {transients sessions} {
        if {![string is integer -strict [dict get $figures $key]]} {
            error "imarga: $where: the results have no count of $key"
        }
    }
    if {[dict get $figures seconds] ne "" && ![::imarga::is_number [dict get $figures seconds]]} {
        error "imarga: $where: seconds '[dict get $figures seconds]' is not a number"
    }
    return $figures
}

# Every stage result under build/run with its figures. Checks and probes
# keep results too, and are left out.
proc ::imarga::bench::stages {root} {
    set stages {}
    foreach path [lsort [glob -nocomplain -directory [file join $root build run] */*/*/*/results.tcl]] {
        lassign [lrange [file split $path] end-4 end-1] kit corner cell stage
        if {[catch {::imarga::kit::load_cell $cell} cell_data]
                || [set group [::imarga::bench::stage_group [dict get $cell_data template] $stage]] eq ""} {
            continue
        }
        set figures [::imarga::bench::stage_figures $group $stage [::imarga::read_file $path] [::imarga::relative $path]]
        lappend stages [dict merge $figures [dict create kit $kit corner $corner cell $cell stage $stage \
            group $group template [dict get $cell_data template] path $path \
            target [file join build run $kit $corner $cell $stage results.tcl]]]
    }
    return $stages
}

# ==========================================================================
# Unit costs
# ==========================================================================

proc ::imarga::bench::numbers {results keys where} {
    if {[catch {dict size $results}]} {
        error "imarga: $where: the results are not a dictionary"
    }
    set numbers {}
    foreach key $keys {
        if {![dict exists $results $key] || ![::imarga::is_number [dict get $results $key]]
                || [dict get $results $key] < ($key eq "samples")
                || ($key eq "samples" && ![string is integer -strict [dict get $results $key]])} {
            error "imarga: $where has no $key"
        }
        dict set numbers $key [dict get $results $key]
    }
    return $numbers
}

# Runs of one kind pooled. A path run's transient is one sample at one
# slew, a spread run's one sample of the whole flop.
proc ::imarga::bench::kind_costs {runs} {
    set sums {count 0 samples 0 transients 0 draw_seconds 0 transient_seconds 0 open_seconds 0 levels_seconds 0}
    foreach {folder results} $runs {
        set keys {samples transients draw_seconds transient_seconds open_seconds}
        if {[dict exists $results levels_seconds]} {
            lappend keys levels_seconds
        }
        dict for {key value} [::imarga::bench::numbers $results $keys $folder] {
            dict set sums $key [expr {[dict get $sums $key] + $value}]
        }
        dict incr sums count
    }
    dict with sums {
        if {$transients == 0} {
            error "imarga: the runs [join [dict keys $runs] {, }] ran no transient"
        }
        return [dict create runs $count transients [expr {double($transients) / $samples}] \
            transient [expr {double($transient_seconds) / $transients}] draw [expr {double($draw_seconds) / $samples}] \
            start [expr {double($open_seconds + $levels_seconds) / $count}]]
    }
}

# Sums of one calibration stage. A later point's bracket is seeded from
# the same sample's deviation at its neighbour, and hits without widening.
proc ::imarga::bench::calibration_sums {results where} {
    set recorded [::imarga::bench::numbers $results {samples transients draw_seconds transient_seconds open_seconds} $where]
    foreach key {order points} {
        if {![dict exists $results $key]} {
            error "imarga: $where has no $key"
        }
    }
    set samples [dict get $recorded samples]
    set points [dict get $results points]
    set order [dict get $results order]
    if {[catch {llength $points} count] || $count == 0} {
        error "imarga: $where has no points"
    }
    if {[catch {lmap pair $order {lindex $pair 0}} visited] || [catch {lsort -integer -unique $visited} sorted]
            || $sorted ne [::imarga::report::range $count]} {
        error "imarga: $where: its order does not visit each of its points once"
    }
    set first 0
    set later 0
    set hits 0
    foreach index $visited {
        set point [lindex $points $index]
        foreach key {transients widenings} {
            if {[catch {dict get $point $key} values] || [catch {llength $values} size] || $size != $samples
                    || [lsearch -not -regexp $values {^[0-9]+$}] >= 0} {
                error "imarga: $where: point $index has no count of $key for each of its $samples samples"
            }
        }
        set sum [tcl::mathop::+ {*}[dict get $point transients]]
        if {$index == [lindex $visited 0]} {
            set first $sum
        } else {
            incr later $sum
            incr hits [llength [lsearch -all -exact [dict get $point widenings] 0]]
        }
    }
    if {$first + $later != [dict get $recorded transients]} {
        error "imarga: $where: its points count [expr {$first + $later}] transients,\
            the stage [dict get $recorded transients]"
    }
    return [dict merge $recorded [dict create stages 1 first $first later $later seeded [expr {$samples * ($count - 1)}] \
        hits $hits]]
}

# Calibration stages of one template pooled. Stages of one point give no
# later figure.
proc ::imarga::bench::calibration_costs {runs} {
    set sums {}
    foreach {folder results} $runs {
        dict for {key value} [::imarga::bench::calibration_sums $results $folder] {
            dict set sums $key [expr {[dict exists $sums $key] ? [dict get $sums $key] + $value : $value}]
        }
    }
    if {[dict size $sums] == 0 || [dict get $sums transients] == 0} {
        error "imarga: the calibration stages [join [dict keys $runs] {, }] ran no transient"
    }
    dict with sums {
        return [dict create first [expr {double($first) / $samples}] \
            later [expr {$seeded > 0 ? double($later) / $seeded : ""}] \
            transient [expr {$transient_seconds / $transients}] draw [expr {$draw_seconds / $samples}] \
            start [expr {$open_seconds / $stages}] hits $hits seeded $seeded stages $stages samples $samples]
    }
}

# Unit costs of every kind that build/run holds runs of
proc ::imarga::bench::unit_costs {root kit} {
    set runs {}
    foreach path [lsort [glob -nocomplain -directory [file join $root build run $kit] */*/*/results.tcl]] {
        lassign [lrange [file split $path] end-2 end-1] cell stage
        if {[string match montecarlo_* $stage]} {
            set kind path
        } elseif {$stage in {spread bench_hold}} {
            set kind [dict get {spread spread bench_hold hold} $stage]
        } elseif {![catch {::imarga::calibrate::parse_stage $stage}]} {
            set kind [list calibration [dict get [::imarga::kit::load_cell $cell] template]]
        } else {
            continue
        }
        dict lappend runs $kind [file dirname [::imarga::relative $path]] [::imarga::read_file $path]
    }
    set costs {}
    dict for {kind members} $runs {
        dict set costs {*}$kind [expr {[llength $kind] > 1 ? [::imarga::bench::calibration_costs $members]
            : [::imarga::bench::kind_costs $members]}]
    }
    return $costs
}

# Commands that measure each kind of unit cost of a kit, at its hottest
# corner on the first cell of each calibrated template
proc ::imarga::bench::commands {kit} {
    set kit_data [::imarga::kit::load $kit]
    set hottest [lindex [::imarga::kit::reference_and_hottest $kit_data] 1]
    set cells {}
    foreach cell [lreverse [dict get $kit_data cells]] {
        dict set cells [dict get [::imarga::kit::load_cell $cell] template] $cell
    }
    set commands [dict create characterise "make characterise KIT=$kit"]
    foreach template $::imarga::calibrate::templates {
        if {[dict exists $cells $template]} {
            dict set commands $template "bin/imarga stage calibration_rise $kit $hottest [dict get $cells $template]"
        }
    }
    set flop [dict get $cells [lindex $::imarga::calibrate::templates 0]]
    foreach {kind stage} {path montecarlo_clock spread spread hold bench_hold} {
        dict set commands $kind "bin/imarga stage $stage $kit $hottest $flop"
    }
    return $commands
}

# ==========================================================================
# Estimates of the full run
# ==========================================================================

# Stages of a kit's full run, from its kit and cell files and the sets
# of the calibration stages
proc ::imarga::bench::full_run {kit} {
    set kit_data [::imarga::kit::load $kit]
    set run {tables {} unseen {} timing {} paths {}}
    foreach corner [dict keys [dict get $kit_data corners]] {
        foreach cell [dict get $kit_data cells] {
            set context [::imarga::kit::context $kit $corner $cell bench]
            set folder [file join build run $kit $corner $cell]
            foreach stage {timing leakage power unseen} {
                dict lappend run timing [file join $folder $stage results.tcl]
            }
            foreach arc [::imarga::constraint::arcs [dict get $context cell_data template]] {
                dict lappend run tables [file join $folder $arc results.tcl]
                dict lappend run unseen [file join $folder unseen_$arc results.tcl]
            }
            dict for {name job} [::imarga::montecarlo::jobs $context] {
                dict lappend run paths [llength [dict get $job slews]]
            }
        }
    }
    foreach set {calibration heldout} {
        set blocks [concat {*}[lmap arc_corner [::imarga::calibrate::arc_corners $kit $set] {
            lassign $arc_corner corner cell edge
            lrepeat [llength [::imarga::calibrate::stage_names $set $edge]] [dict get [::imarga::kit::load_cell $cell] template]
        }]]
        dict set run $set [dict create blocks $blocks samples [::imarga::calibrate::block_samples $set] \
            points [llength [dict get [::imarga::calibrate::set_definition $set] points]]]
    }
    return $run
}

# Each target's parts, with core-seconds or what is missing
proc ::imarga::bench::estimate {run costs seconds commands} {
    variable group_names
    set rows {}

    # characterise
    foreach group {tables unseen timing} {
        set stages [dict get $run $group]
        set measured [lmap stage $stages {
            expr {[dict exists $seconds $stage] && [dict get $seconds $stage] ne "" ? [dict get $seconds $stage] : [continue]}
        }]
        set row [dict create target characterise part [dict get $group_names $group] count "[llength $stages] stages"]
        if {[llength $measured] == [llength $stages]} {
            dict set row seconds [tcl::mathop::+ 0.0 {*}$measured]
        } else {
            dict set row missing "lacks the seconds of [expr {[llength $stages] - [llength $measured]}] of\
                [llength $stages] stages under build/run ([dict get $commands characterise])"
        }
        lappend rows $row
    }

    # path Monte Carlo
    set samples $::imarga::montecarlo::samples
    set runs [llength [dict get $run paths]]
    set slews [tcl::mathop::+ {*}[dict get $run paths]]
    set row [dict create target calibrate part "path Monte Carlo" count "$runs runs of $samples samples, $slews slews in all"]
    if {[dict exists $costs path]} {
        set path [dict get $costs path]
        dict set row seconds [expr {$runs * ([dict get $path start] + $samples * [dict get $path draw])
            + $samples * $slews * [dict get $path transient]}]
    } else {
        dict set row missing "lacks the path unit costs ([dict get $commands path])"
    }
    lappend rows $row

    # calibration and held-out blocks
    foreach set {calibration heldout} part {"calibration points" "held-out points"} {
        dict with run $set {}
        set row [dict create target calibrate part $part count "[llength $blocks] blocks of $samples samples at $points points"]
        set total 0.0
        set missing {}
        foreach template $blocks {
            if {![dict exists $costs calibration $template] || [dict get $costs calibration $template later] eq ""} {
                dict set missing "lacks the calibration unit costs of $template ([dict get $commands $template])" {}
                continue
            }
            set point [dict get $costs calibration $template]
            set total [expr {$total + [dict get $point start] + $samples * ([dict get $point draw]
                + ([dict get $point first] + ($points - 1) * [dict get $point later]) * [dict get $point transient])}]
        }
        if {[dict size $missing] == 0} {
            dict set row seconds $total
        } else {
            dict set row missing [join [dict keys $missing] ", "]
        }
        lappend rows $row
    }

    # playback
    foreach target {verify compare} part {"playback of the path method" "playback of the prior art"} {
        lappend rows [dict create target $target part $part count none \
            missing "lacks a playback stage, which is not built yet (imarga:stage:playback in signoff/pending)"]
    }
    return $rows
}

# Each target's core-seconds and hours at the slowest host's factor
proc ::imarga::bench::targets {rows} {
    variable slower
    variable target_cores
    variable target_hours
    foreach row $rows {
        dict lappend parts [dict get $row target] $row
    }
    return [dict map {target members} $parts {
        set measured [lmap row $members {expr {[dict exists $row seconds] ? [dict get $row seconds] : [continue]}}]
        set core [tcl::mathop::+ 0.0 {*}$measured]
        set hours [expr {$slower * $core / 3600.0 / $target_cores}]
        dict create core $core parts [llength $members] missing [expr {[llength $members] - [llength $measured]}] \
            hours $hours within [expr {$hours <= $target_hours}]
    }]
}

# ==========================================================================
# CI estimate
# ==========================================================================

# Wall time of the jobs on the cores given, each at the factor given
# times its measured figures. The core-seconds are spread over the cores,
# and the longest job bounds the time from below.
proc ::imarga::bench::ci_estimate {jobs cores factor} {
    set total [expr {$factor * [tcl::mathop::+ 0.0 {*}[lmap job $jobs {dict get $job core}]]}]
    set longest [::imarga::bench::longest $jobs]
    set spread [expr {$total / $cores}]
    set bound [expr {$factor * [dict get $longest wall]}]
    return [dict create core $total longest [dict get $longest target] longest_wall $bound \
        wall [expr {max($spread, $bound)}] bound [expr {$bound >= $spread ? "longest job" : "core-seconds"}]]
}

proc ::imarga::bench::last_run {runs cores} {
    set matching [lmap run $runs {expr {[dict get $run cores] == $cores ? $run : [continue]}}]
    if {[llength $matching] == 0} {
        error "imarga: no CI run on $cores cores is recorded"
    }
    return [lindex $matching end]
}

proc ::imarga::bench::minutes {seconds} {
    set whole [expr {round($seconds)}]
    return [format "%d:%02d" [expr {$whole / 60}] [expr {$whole % 60}]]
}

# ==========================================================================
# Report
# ==========================================================================

# Table cells of a group of stages
proc ::imarga::bench::stage_cells {stages cores} {
    set count [llength $stages]
    set cells [list $count [tcl::mathop::+ {*}[lmap stage $stages {dict get $stage transients}]] \
        [tcl::mathop::+ {*}[lmap stage $stages {dict get $stage sessions}]]]
    set seconds [lmap stage $stages {expr {[dict get $stage seconds] eq "" ? [continue] : [dict get $stage seconds]}}]
    set core [lmap stage $stages {
        expr {[dict exists $cores [dict get $stage target]] ? [dict get $cores [dict get $stage target]] : [continue]}
    }]
    foreach values [list $seconds $core] none {"not recorded" "not timed"} {
        lappend cells [expr {[llength $values] == 0 ? $none : [format %.1f [tcl::mathop::+ 0.0 {*}$values]]}][expr {
            [llength $values] > 0 && [llength $values] < $count ? " ([llength $values] of $count stages)" : ""}]
    }
    return $cells
}

# Section 1: stages by kit, corner, cell and group
proc ::imarga::bench::stage_section {stages jobs} {
    variable group_names
    set cores {}
    foreach job $jobs {
        dict set cores [dict get $job target] [expr {([dict exists $cores [dict get $job target]]
            ? [dict get $cores [dict get $job target]] : 0.0) + [dict get $job core]}]
    }
    set text [list "Wall seconds are those that each stage recorded in its results, and core-seconds (user and system) those of its job in the job file where the last make ran it."]
    foreach kit [lsort -unique [lmap stage $stages {dict get $stage kit}]] {
        lappend text "" "Stages of $kit:" "" \
            "| corner | cell | stages | count | transients | sessions | wall (s) | core-seconds |" \
            "|---|---|---|---|---|---|---|---|"
        set grouped {}
        foreach stage $stages {
            if {[dict get $stage kit] eq $kit} {
                dict lappend grouped [list [dict get $stage corner] [dict get $stage cell] [dict get $stage group]] $stage
            }
        }
        dict for {key members} $grouped {
            lassign $key corner cell group
            lappend text "| $corner | $cell | [dict get $group_names $group] |\
                [join [::imarga::bench::stage_cells $members $cores] { | }] |"
        }
        lappend text "| all | all | every stage of $kit | [join [::imarga::bench::stage_cells \
            [concat {*}[dict values $grouped]] $cores] { | }] |"
    }
    return $text
}

# Section 2: the constraint searches of each kit by group
proc ::imarga::bench::search_section {kits stages} {
    variable group_names
    set merged {}
    foreach stage $stages {
        if {[dict get $stage group] ni {tables unseen points}} {
            continue
        }
        regexp {^(unseen_(last_)?|point_)?(.*)$} [dict get $stage stage] -> - - arc
        set figures [::imarga::report::search_figures [dict get $stage template] $arc \
            [::imarga::read_file [dict get $stage path]]]
        dict update merged [list [dict get $stage kit] [dict get $stage group]] sums {
            if {![info exists sums]} {
                set sums {stages 0 points 0 transients 0 seconds 0.0 widenings 0 kinds {}}
            }
            dict incr sums stages
            dict incr sums points [dict get $figures points]
            dict incr sums transients [dict get $figures transients]
            dict set sums seconds [expr {[dict get $sums seconds] + [dict get $figures seconds]}]
            dict for {bracket counts} [dict get $figures kinds] {
                dict for {key value} $counts {
                    dict set sums kinds $bracket $key [expr {$value + ([dict exists $sums kinds $bracket $key]
                        ? [dict get $sums kinds $bracket $key] : 0)}]
                }
                dict incr sums widenings [dict get $counts widenings]
            }
        }
    }
    set text [list "| kit | stages | count | points | transients | per point | predicted hits | interpolated hits | widenings | wall (s) |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach kit $kits {
        if {[lsearch -index 0 -exact [dict keys $merged] $kit] < 0} {
            lappend text "| $kit | not measured, no constraint stage under build/run (make test) | 0 | 0 | 0 | none | none | none | 0 | 0.0 |"
        }
        foreach group {tables unseen points} {
            if {![dict exists $merged [list $kit $group]]} {
                continue
            }
            set sums [dict get $merged [list $kit $group]]
            lappend text [format "| %s | %s | %d | %d | %d | %.1f | %s | %s | %d | %.1f |" $kit \
                [dict get $group_names $group] [dict get $sums stages] [dict get $sums points] \
                [dict get $sums transients] [expr {double([dict get $sums transients]) / [dict get $sums points]}] \
                [::imarga::report::hits $sums {plane row column}] [::imarga::report::hits $sums interpolated] \
                [dict get $sums widenings] [dict get $sums seconds]]
        }
    }
    return $text
}

# Section 3: unit costs of each kit, or the command that measures them
proc ::imarga::bench::unit_section {costs commands} {
    set text [list "Seconds of one core, from the times that each run under build/run recorded for its parts. A path run's transient is one sample at one slew, a spread run's one sample of the whole flop, and a run's start holds its operating points." "" \
        "| kit | runs | count | transients a sample | transient (s) | mc_source a sample (s) | start (s) |" \
        "|---|---|---|---|---|---|---|"]
    dict for {kit figures} $costs {
        foreach kind {path spread hold} name {"path runs" "whole-cell spread" bench_hold} {
            if {![dict exists $figures $kind]} {
                lappend text "| $kit | $name | not measured (`[dict get $commands $kit $kind]`) | none | none | none | none |"
                continue
            }
            lappend text [format "| %s | %s | %d | %.1f | %.4f | %.4f | %.2f |" $kit $name \
                {*}[lmap key {runs transients transient draw start} {dict get $figures $kind $key}]]
        }
    }

    # calibration stages
    lappend text "" "Calibration stages per kit and template, every calibration, held-out and CI point stage under build/run pooled. The first point is the one that a stage's order visits first. The bracket of each later point is seeded from the same sample's deviation at its neighbour, and it hits when it holds the hold without widening." "" \
        "| kit | template | stages | samples | transients a sample, first point | each later point | transient (s) | mc_source a sample (s) | session start (s) | seeded brackets hit |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    dict for {kit figures} $costs {
        foreach template $::imarga::calibrate::templates {
            if {![dict exists $commands $kit $template]} {
                continue
            }
            if {![dict exists $figures calibration $template]} {
                lappend text "| $kit | $template | not measured (`[dict get $commands $kit $template]`) |\
                    [join [lrepeat 7 none] { | }] |"
                continue
            }
            dict with figures calibration $template {
                lappend text [format "| %s | %s | %d | %d | %.1f | %s | %.4f | %.4f | %.2f | %s |" $kit $template \
                    $stages $samples $first [expr {$later eq "" ? "none" : [format %.1f $later]}] $transient $draw $start \
                    [expr {$seeded == 0 ? "none" : [format "%d/%d (%.0f %%)" $hits $seeded [expr {100.0 * $hits / $seeded}]]}]]
            }
        }
    }
    return $text
}

# Section 4: the parts of each target per kit, each target against its
# hours, and the earlier estimates
proc ::imarga::bench::budget_section {estimates before} {
    variable slower
    variable target_cores
    variable target_hours
    lassign [lmap set {calibration heldout} {
        set definition [::imarga::calibrate::set_definition $set]
        format "%d samples at %d points in %d block%s" [dict get $definition samples] \
            [llength [dict get $definition points]] [dict get $definition blocks] \
            [expr {[dict get $definition blocks] == 1 ? "" : "s"}]
    }] calibration heldout
    set text [list "The counts come from the kit and cell files, where every cell is built at every corner with every constraint arc, and from the stages themselves: $::imarga::montecarlo::samples samples a path run, $calibration for calibration, and $heldout for the held-out points. Each part is costed at the unit costs of section 3 or at the seconds that its stages recorded under build/run. A part without its measured figures names what is missing instead of a number." \
        "" "| kit | target | part | count | core-hours |" "|---|---|---|---|---|"]
    dict for {kit rows} $estimates {
        foreach row $rows {
            lappend text [format "| %s | %s | %s | %s | %s |" $kit [dict get $row target] [dict get $row part] \
                [dict get $row count] [expr {[dict exists $row seconds] ? [format %.1f [expr {[dict get $row seconds] / 3600.0}]]
                    : "not measured, [dict get $row missing]"}]]
        }
    }

    # targets against their hours
    lappend text "" [format "Each target is run one kit at a time and must end within %g hours on %d cores on the slowest host of the project, at %g times the measured costs. The hours assume the cores are kept busy:" \
        $target_hours $target_cores $slower] "" \
        [format "| kit | target | core-hours | at %g times | hours on %d cores | within %g hours |" $slower $target_cores $target_hours] \
        "|---|---|---|---|---|---|"
    dict for {kit rows} $estimates {
        dict for {target figures} [::imarga::bench::targets $rows] {
            if {[dict get $figures missing] > 0} {
                lappend text "| $kit | $target | not measured, [dict get $figures missing] of [dict get $figures parts]\
                    parts lack their figures | none | none | not judged |"
                continue
            }
            lappend text [format "| %s | %s | %.1f | %.1f | %.2f | %s |" $kit $target \
                [expr {[dict get $figures core] / 3600.0}] [expr {$slower * [dict get $figures core] / 3600.0}] \
                [dict get $figures hours] [expr {[dict get $figures within] ? "yes" : "NO"}]]
        }
    }

    # earlier estimates
    lappend text "" "### Earlier estimates" "" "The estimates of earlier runs, as reports/budgets.txt records them:" "" \
        "| run | target | kit | stage | core-hours | basis |" "|---|---|---|---|---|---|"
    foreach row $before {
        lappend text "| [join [dict values $row] { | }] |"
    }
    return $text
}

# Section 5: the CI estimate from the jobs of the last make test, and
# every measured run
proc ::imarga::bench::ci_section {jobs runs} {
    variable ci_cores
    variable slower
    if {[lsearch -glob [lmap job $jobs {dict get $job target}] signoff-ci_*] < 0} {
        error "imarga: the job file holds no signoff-ci_ job, so it is not the job file of make test"
    }
    set here [::imarga::bench::ci_estimate $jobs $ci_cores 1.0]
    set slow [::imarga::bench::ci_estimate $jobs $ci_cores $slower]
    set last [::imarga::bench::last_run $runs $ci_cores]
    set text [list "The estimate counts every job of the job file ([llength $jobs] jobs of make test) as the sum of their core-seconds over $ci_cores cores, and never less than the longest job. The check of the tools, the pending list and the clone of CI are not timed."]
    set failed [lmap job $jobs {expr {[dict get $job failed] ? "[dict get $job target] ([dict get $job status])" : [continue]}}]
    if {[llength $failed] > 0} {
        lappend text "" "[llength $failed] jobs of that make test FAILED, so its jobs may not be all of CI's: [join $failed {, }]."
    }
    lappend text "" "| host | core-seconds | longest job (s) | bound by | wall on $ci_cores cores |" "|---|---|---|---|---|"
    foreach label [list "this host" "a host [format %g $slower] times slower"] estimate [list $here $slow] {
        lappend text [format "| %s | %.0f | %.0f (%s) | %s | %s |" $label [dict get $estimate core] \
            [dict get $estimate longest_wall] [dict get $estimate longest] [dict get $estimate bound] \
            [::imarga::bench::minutes [dict get $estimate wall]]]
    }
    lappend text "" "The last run of CI on $ci_cores cores took [dict get $last wall] at [dict get $last commit], against an estimate of [::imarga::bench::minutes [dict get $here wall]] on this host and [::imarga::bench::minutes [dict get $slow wall]] on a host [format %g $slower] times slower." \
        "" "Every measured run of CI, as reports/ci_times.txt records it:" "" \
        "| commit | cores | cores limited by | wall | clean clone |" "|---|---|---|---|---|"
    foreach run $runs {
        lappend text "| [join [lmap key {commit cores limited wall clean} {dict get $run $key}] { | }] |"
    }
    return $text
}

proc ::imarga::bench::report {root {jobs_file ""}} {
    variable jobs_path
    variable ci_times_path
    variable budgets_path
    set command "bin/imarga report bench"
    if {$jobs_file eq ""} {
        set jobs_file [file join $root $jobs_path]
    } else {
        append command " -jobs [::imarga::relative $jobs_file]"
    }
    set jobs [::imarga::bench::read_input $jobs_file ::imarga::bench::parse_jobs]
    set runs [::imarga::bench::read_input [file join $root $ci_times_path] ::imarga::bench::parse_ci_times]
    set before [::imarga::bench::read_input [file join $root $budgets_path] ::imarga::bench::parse_budgets]
    set stages [::imarga::bench::stages $root]
    set seconds [concat {*}[lmap stage $stages {list [dict get $stage target] [dict get $stage seconds]}]]
    set kits [::imarga::bench::kits $root]
    foreach kit $kits {
        dict set costs $kit [::imarga::bench::unit_costs $root $kit]
        dict set commands $kit [::imarga::bench::commands $kit]
        dict set estimates $kit [::imarga::bench::estimate [::imarga::bench::full_run $kit] \
            [dict get $costs $kit] $seconds [dict get $commands $kit]]
    }

    set stamp [clock format [file mtime $jobs_file] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set text [list "# Bench" "" \
        "Generated by `$command` at commit [::imarga::report::commit], from the [llength $stages] stage results under build/run/ and the [llength $jobs] jobs of [::imarga::relative $jobs_file] (last written $stamp)." \
        "" "## 1. Stages" "" {*}[::imarga::bench::stage_section $stages $jobs] \
        "" "## 2. Constraint searches" "" \
        "Points, transients per point and the hit rate of the brackets of every constraint stage under build/run, per kit and kind. A predicted bracket is 16 ps wide around the value that three searched neighbours or two on a line predict, an interpolated one 8 ps wide around the table's value at an unseen point, and either hits when it brackets without widening. Each arc is listed in build/reports/KIT/bench.md (`bin/imarga report bench KIT`)." \
        "" {*}[::imarga::bench::search_section $kits $stages] \
        "" "## 3. Unit costs" "" {*}[::imarga::bench::unit_section $costs $commands] \
        "" "## 4. Budget of the full run" "" {*}[::imarga::bench::budget_section $estimates $before] \
        "" "## 5. CI on two cores" "" {*}[::imarga::bench::ci_section $jobs $runs]]
    return "[join $text \n]\n"
}
