# ==========================================================================
# calibrate.tcl  Monte Carlo hold of the whole flop at calibration points
# ==========================================================================

package require math::statistics

namespace eval ::imarga::calibrate {
    # Point sets of the D hold tables. Each point is a pair of indices on
    # the related and constrained axes: first, last, or middle (index
    # ceil(n/2) counted from 1). Samples are drawn in blocks of one job
    # each, every block under a seed of its own.
    variable sets {
        calibration {points {{first first} {first last} {last first} {last last}} samples 200 blocks 1}
        heldout     {points {{middle middle} {middle last}}                     samples 1000 blocks 5}
        point       {points {{last last}}                                       samples 64 blocks 1}
    }

    # Half-width of a sample's bracket in sigmas of the path model: the
    # first point's around its nominal hold, a later point's around the
    # deviation that the same sample showed at its neighbour.
    variable first_sigmas 6
    variable later_sigmas 2

    # A sample's hold is bisected to a quarter of the point's path sigma,
    # or to the least resolution where that is wider.
    variable resolution_share 0.25
    variable least_resolution 0.5e-12

    # The margin is the sample mean plus this many sigmas of the hold,
    # less the nominal hold.
    variable margin_sigmas 3

    # Least offset that a hold search may reach, as in the constraint stage
    variable hold_floor -1.0

    # Arc and templates whose hold is calibrated
    variable arc       hold
    variable templates {flop_clear latch}

    # Second simulation of the bisection of the first samples of the CI
    # point: offsets a quarter of the final bracket apart, from two
    # brackets below its failing end to two above its passing end. The
    # plain section's bisection of the nominal hold must lie within this of
    # the table (seconds), and the sample mean and sigma within this many
    # combined standard errors of the committed row.
    variable replay_samples 8
    variable replay_step    0.25
    variable replay_reach   2.0
    variable nominal_bound  1e-12
    variable agreement_errors 3.0

    # Held-out margin gate: its bound on the relative error of a margin,
    # and the error of a formula that is off at every point, for which
    # the chance of a miss is reported
    variable heldout_bound  0.10
    variable heldout_offset 0.05
}

# ==========================================================================
# Points
# ==========================================================================

# Index of a named position on an axis of n slews
proc ::imarga::calibrate::axis_index {axis which} {
    set count [llength $axis]
    if {$count == 0} {
        error "imarga: an axis without slews has no $which slew"
    }
    switch -- $which {
        first   { return 0 }
        middle  { return [expr {($count + 1) / 2 - 1}] }
        last    { return [expr {$count - 1}] }
        default { error "imarga: slew position '$which' is not first, middle or last" }
    }
}

# The set's definition, checked
proc ::imarga::calibrate::set_definition {name} {
    variable sets
    if {![dict exists $sets $name]} {
        error "imarga: unknown point set '$name' (known: [dict keys $sets])"
    }
    return [dict get $sets $name]
}

# Stage names of one set and edge, one per block: calibration_rise,
# heldout_rise_1 to heldout_rise_5, point_hold_rise.
proc ::imarga::calibrate::stage_names {set edge} {
    set blocks [dict get [::imarga::calibrate::set_definition $set] blocks]
    switch -- $set {
        calibration { return [list calibration_$edge] }
        point       { return [list calibration_point_$edge] }
    }
    set names {}
    for {set block 1} {$block <= $blocks} {incr block} {
        lappend names ${set}_${edge}_$block
    }
    return $names
}

# The set, data edge and block of a stage name, or an error
proc ::imarga::calibrate::parse_stage {stage} {
    if {[regexp {^calibration_(rise|fall)$} $stage -> edge]} {
        return [list calibration $edge 1]
    }
    if {[regexp {^calibration_point_(rise|fall)$} $stage -> edge]} {
        return [list point $edge 1]
    }
    if {[regexp {^heldout_(rise|fall)_([1-9][0-9]*)$} $stage -> edge block]} {
        set blocks [dict get [::imarga::calibrate::set_definition heldout] blocks]
        if {$block > $blocks} {
            error "imarga: held-out block $block is past the last, $blocks"
        }
        return [list heldout $edge $block]
    }
    error "imarga: '$stage' is not a calibration stage (calibration_EDGE, calibration_point_EDGE,\
        heldout_EDGE_BLOCK with EDGE rise or fall)"
}

# Samples of one block of a set
proc ::imarga::calibrate::block_samples {set} {
    set definition [::imarga::calibrate::set_definition $set]
    set samples [dict get $definition samples]
    set blocks [dict get $definition blocks]
    if {$samples % $blocks} {
        error "imarga: $samples samples of set $set do not split into $blocks blocks"
    }
    return [expr {$samples / $blocks}]
}

# The order of a sample's points, by rising path sigma, and the neighbour
# of each later point: of the points before it, the latest that shares a
# slew with it, else the latest. Points are dictionaries with related,
# constrained and sigma. Returns a list of {index neighbour}, with
# neighbour -1 for the first.
proc ::imarga::calibrate::visit_order {points} {
    set indices {}
    for {set index 0} {$index < [llength $points]} {incr index} {
        set sigma [dict get [lindex $points $index] sigma]
        if {![::imarga::is_number $sigma] || $sigma <= 0} {
            error "imarga: point $index has path sigma '$sigma', so no bracket can be set"
        }
        lappend indices [list $index $sigma]
    }
    set order {}
    set visited {}
    foreach pair [lsort -real -index 1 $indices] {
        set index [lindex $pair 0]
        set point [lindex $points $index]
        set neighbour [expr {[llength $visited] ? [lindex $visited end] : -1}]
        foreach earlier [lreverse $visited] {
            set other [lindex $points $earlier]
            if {[dict get $other related] == [dict get $point related]
                || [dict get $other constrained] == [dict get $point constrained]} {
                set neighbour $earlier
                break
            }
        }
        lappend order [list $index $neighbour]
        lappend visited $index
    }
    return $order
}

# Whether two axes hold the same slews, compared as numbers
proc ::imarga::calibrate::same_axis {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {![::imarga::is_number $a] || ![::imarga::is_number $b]
            || abs($a - $b) > 1e-9 * max(abs($a), abs($b), 1e-12)} {
            return 0
        }
    }
    return 1
}

# Resolution of a point's bisection (seconds) from its path sigma
proc ::imarga::calibrate::resolution {sigma} {
    variable resolution_share
    variable least_resolution
    return [expr {max($resolution_share * $sigma, $least_resolution)}]
}

# A sample's bracket at a point (seconds): around the nominal hold at the
# first point, else around the nominal hold moved by the sample's
# deviation at the neighbour, two sigmas of the larger spread each side.
proc ::imarga::calibrate::bracket {point {neighbour ""} {found ""}} {
    variable first_sigmas
    variable later_sigmas
    set nominal [dict get $point nominal_seconds]
    set sigma [dict get $point sigma_seconds]
    if {$neighbour eq ""} {
        return [list [expr {$nominal - $first_sigmas * $sigma}] [expr {$nominal + $first_sigmas * $sigma}]]
    }
    if {![::imarga::is_number $found]} {
        error "imarga: the neighbour's hold '$found' is not a number"
    }
    set centre [expr {$nominal + ($found - [dict get $neighbour nominal_seconds])}]
    set half [expr {$later_sigmas * max($sigma, [dict get $neighbour sigma_seconds])}]
    return [list [expr {$centre - $half}] [expr {$centre + $half}]]
}

# ==========================================================================
# Committed inputs
# ==========================================================================

# The criterion and variant (a latch's history, a state of SCE's arcs)
# of one hold point in the committed governing table of the kit, which
# must hold the cell's table at that corner on the same slews. The
# variant is empty for an arc without variants, and a line that records
# none gives an empty one.
proc ::imarga::calibrate::committed_criterion {kit corner cell arc table index_1 index_2 i j} {
    set path [file join $::imarga::root liberty $kit imarga_[string map {- _} $kit]_hold_governing.txt]
    if {![file exists $path]} {
        error "imarga: the governing table [::imarga::relative $path] is missing"
    }
    set letters [lreverse $::imarga::report::criterion_letters]
    set variant_letters [lreverse $::imarga::report::variant_letters]
    foreach line [split [::imarga::read_file $path] \n] {
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count ni {7 8}} {
            error "imarga: [::imarga::relative $path]: garbled line '$line'"
        }
        lassign $line line_corner line_cell line_arc line_table related constrained words variants
        if {[list $line_corner $line_cell $line_arc $line_table] ne [list $corner $cell $arc $table]} {
            continue
        }
        if {![::imarga::calibrate::same_axis $related $index_1]
            || ![::imarga::calibrate::same_axis $constrained $index_2]} {
            error "imarga: [::imarga::relative $path] holds $cell $arc $table at $corner on other slews"
        }
        set letter [string index [lindex $words $i] $j]
        if {![dict exists $letters $letter]} {
            error "imarga: [::imarga::relative $path]: no criterion of $cell $arc $table at ($i, $j)"
        }
        set variant ""
        if {$variants ni {"" -}} {
            set variant_letter [string index [lindex $variants $i] $j]
            if {![dict exists $variant_letters $variant_letter]} {
                error "imarga: [::imarga::relative $path]: no history or state of $cell $arc $table at ($i, $j)"
            }
            set variant [dict get $variant_letters $variant_letter]
        }
        return [list [dict get $letters $letter] $variant]
    }
    error "imarga: [::imarga::relative $path] has no line of $cell $arc $table at $corner"
}

# The committed hand-off files that calibration reads: the product
# Liberty of the corner, the governing table and the path spreads.
proc ::imarga::calibrate::inputs {kit corner} {
    set name [string map {- _} $kit]
    return [dict create \
        liberty   [file join $::imarga::root liberty $kit product imarga_${name}_$corner.lib] \
        governing [file join $::imarga::root liberty $kit imarga_${name}_hold_governing.txt] \
        spreads   [file join $::imarga::root liberty $kit imarga_${name}_path_spreads.txt]]
}

# Path spreads of the committed table: run, slew -> samples, mean, std of
# one cell at one corner. A garbled line stops the reader.
proc ::imarga::calibrate::read_spreads {path corner cell} {
    if {![file exists $path]} {
        error "imarga: the path spreads [::imarga::relative $path] are missing"
    }
    set spreads {}
    set number 0
    foreach line [split [::imarga::read_file $path] \n] {
        incr number
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 10} {
            error "imarga: [::imarga::relative $path] line $number is garbled: '$line'"
        }
        lassign $line line_corner line_cell run pin edge end slew samples mean std
        foreach value [list $slew $samples $mean $std] {
            if {![::imarga::is_number $value]} {
                error "imarga: [::imarga::relative $path] line $number holds '$value' where a number belongs"
            }
        }
        if {$line_corner ne $corner || $line_cell ne $cell} {
            continue
        }
        dict set spreads $run $slew [dict create samples $samples mean $mean std $std]
    }
    if {[dict size $spreads] == 0} {
        error "imarga: [::imarga::relative $path] has no path spread of $cell at $corner"
    }
    return $spreads
}

# The spread of one path run at a slew, matched by value
proc ::imarga::calibrate::spread_at {spreads run slew} {
    if {![dict exists $spreads $run]} {
        error "imarga: the path spreads have no run $run"
    }
    set index [::imarga::table::slew_index [dict keys [dict get $spreads $run]] $slew]
    if {$index < 0} {
        error "imarga: the path spreads of $run have no slew $slew"
    }
    return [dict get [lindex [dict values [dict get $spreads $run]] $index] std]
}

# The nominal hold table of one edge from a Liberty file: index_1,
# index_2 and rows in the library's time unit.
proc ::imarga::calibrate::nominal_table {path context table} {
    if {![file exists $path]} {
        error "imarga: the Liberty [::imarga::relative $path] is missing"
    }
    set cell [dict get $context cell_data]
    set template [dict get $cell template]
    set definition [::imarga::constraint::arc $template $::imarga::calibrate::arc]
    set library [::imarga::libread::parse [::imarga::read_file $path] [::imarga::relative $path]]
    return [::imarga::libread::arc_table $library [dict get $context cell] \
        [dict get $cell [dict get $definition pin]] [dict get $cell [dict get $definition related]] \
        [dict get $definition timing_type] $table]
}

# The points of a set for one cell, corner and edge, from the committed
# inputs: slews, nominal hold, governing criterion and path sigmas in the
# library's time unit, and in seconds for the search.
proc ::imarga::calibrate::plan {context set edge time} {
    variable arc
    variable templates
    set kit [dict get $context kit]
    set corner [dict get $context corner]
    set cell [dict get $context cell]
    set template [dict get $context cell_data template]
    if {$template ni $templates} {
        ::imarga::fail $context "a $template cell is not calibrated (templates: $templates)"
    }
    set table [dict get {rise rise_constraint fall fall_constraint} $edge]
    set pin [dict get $context cell_data [dict get [::imarga::constraint::arc $template $arc] pin]]
    set inputs [::imarga::calibrate::inputs $kit $corner]
    set nominal [::imarga::within_job $context {
        ::imarga::calibrate::nominal_table [dict get $inputs liberty] $context $table
    }]
    set spreads [::imarga::within_job $context {
        ::imarga::calibrate::read_spreads [dict get $inputs spreads] $corner $cell
    }]
    lassign [::imarga::kit::constraint_slews $context $arc] index_1 index_2
    if {![::imarga::calibrate::same_axis [dict get $nominal index_1] $index_1]
        || ![::imarga::calibrate::same_axis [dict get $nominal index_2] $index_2]} {
        ::imarga::fail $context "the committed $arc $table lies on other slews than the kit file's grid"
    }

    set points {}
    foreach pair [dict get [::imarga::calibrate::set_definition $set] points] {
        lassign $pair along_related along_constrained
        set i [::imarga::calibrate::axis_index $index_1 $along_related]
        set j [::imarga::calibrate::axis_index $index_2 $along_constrained]
        set related [lindex $index_1 $i]
        set constrained [lindex $index_2 $j]
        lassign [::imarga::within_job $context {
            ::imarga::calibrate::committed_criterion $kit $corner $cell $arc $table $index_1 $index_2 $i $j
        }] criterion history
        if {[dict exists [::imarga::constraint::arc $template $arc] histories] && $history eq ""} {
            ::imarga::fail $context "the committed governing table records no history of\
                $cell $arc $table at ($related, $constrained)"
        }
        set clock_sigma [::imarga::within_job $context {
            ::imarga::calibrate::spread_at $spreads montecarlo_clock $related
        }]
        set data_sigma [::imarga::within_job $context {
            ::imarga::calibrate::spread_at $spreads montecarlo_${pin}_$edge $constrained
        }]
        set sigma [expr {sqrt($clock_sigma ** 2 + $data_sigma ** 2)}]
        set value [lindex [dict get $nominal rows] $i $j]
        lappend points [dict create i $i j $j related $related constrained $constrained \
            criterion $criterion history $history nominal $value clock_sigma $clock_sigma data_sigma $data_sigma \
            sigma $sigma nominal_seconds [expr {$value * $time}] sigma_seconds [expr {$sigma * $time}] \
            resolution [expr {[::imarga::calibrate::resolution [expr {$sigma * $time}]] / $time}]]
    }
    return [dict create arc $arc table $table pin $pin points $points]
}

# ==========================================================================
# One sample
# ==========================================================================

# Bisects a sample's hold at every point in the visit order, each with
# its governing criterion and, where push-out governs, the sample's own
# reference delay. The estimates are the references of the sample
# before, per point. Returns per point the value (the midpoint of the
# final bracket), its ends, the reference, the widenings and the
# transients, in seconds, and the references for the next sample.
proc ::imarga::calibrate::sample {job handle plan order estimates where} {
    variable hold_floor
    set arc [dict get $plan arc]
    set table [dict get $plan table]
    set points [dict get $plan points]
    set found {}
    set references $estimates
    set results {}
    foreach pair $order {
        lassign $pair index neighbour
        set point [lindex $points $index]
        set related [dict get $point related]
        set constrained [dict get $point constrained]
        set criterion [dict get $point criterion]
        set point_job $job
        if {[dict get $point history] ne ""} {
            dict set point_job history [dict get $point history]
        }
        set before [::imarga::session::transients $handle]
        set own ""
        if {$criterion eq "push_out"} {
            set estimate [expr {[dict exists $references $index] ? [dict get $references $index] : ""}]
            set own [::imarga::constraint::reference $point_job $handle $arc $table $related $constrained $estimate]
            dict set references $index $own
        }
        if {$neighbour < 0} {
            set bracket [::imarga::calibrate::bracket $point]
        } else {
            set bracket [::imarga::calibrate::bracket $point [lindex $points $neighbour] \
                [dict get $found $neighbour]]
        }
        set search [::imarga::constraint::point \
            [list ::imarga::constraint::simulate $point_job $handle $arc $table $related $constrained $own] \
            [list $criterion] $bracket {} $hold_floor "$where at ($related, $constrained)" \
            [::imarga::calibrate::resolution [dict get $point sigma_seconds]]]
        set ends [dict get $search criteria $criterion]
        set pass [dict get $ends pass]
        set fail [dict get $ends fail]
        set value [expr {($pass + $fail) / 2.0}]
        dict set found $index $value
        dict set results $index [dict create value $value pass $pass fail $fail reference $own \
            widenings [dict get $ends widenings] \
            transients [expr {[::imarga::session::transients $handle] - $before}]]
    }
    return [list $results $references]
}

# ==========================================================================
# Stage
# ==========================================================================

# One block of a set at one cell, corner and data edge: the whole cell's
# constraint deck in the mismatch section, where every sample draws its
# mismatch and bisects its hold at each point of the set. Returns the
# points with every sample's value, bracket ends, reference and cost, in
# the library's time unit.
proc ::imarga::calibrate::stage {context {samples ""}} {
    lassign [::imarga::within_job $context {
        ::imarga::calibrate::parse_stage [dict get $context stage]
    }] set edge block
    if {$samples eq ""} {
        set samples [::imarga::calibrate::block_samples $set]
    }
    if {![string is integer -strict $samples] || $samples < 3} {
        ::imarga::fail $context "samples '$samples' is not a count of at least three"
    }
    set kit [dict get $context kit]
    set corner [dict get $context corner]
    set cell [dict get $context cell]
    set header [::imarga::measure::header $context]
    set time [dict get [::imarga::header::units $header] time]
    set plan [::imarga::calibrate::plan $context $set $edge $time]
    set order [::imarga::within_job $context {::imarga::calibrate::visit_order [dict get $plan points]}]

    set start [clock milliseconds]
    dict set context section [::imarga::montecarlo::mismatch_section $context]
    set job [::imarga::constraint::job $context $header [dict get $plan arc]]
    set deck [::imarga::constraint::deck $context $header $job]
    set seed [::imarga::montecarlo::seed "$kit/$corner/$cell/[dict get $context stage]"]
    set where "$cell $corner [dict get $plan arc] [dict get $plan table]"
    set estimates {}
    set per_point {}
    set session [::imarga::montecarlo::sampled $context $deck $samples $seed {
        lassign [::imarga::montecarlo::within_sample $context $sample - {
            ::imarga::calibrate::sample $job $handle $plan $order $estimates "$where, sample $sample"
        }] found estimates
        dict for {index result} $found {
            set entry [expr {[dict exists $per_point $index] ? [dict get $per_point $index] : {}}]
            foreach key {value pass fail reference} {
                set number [dict get $result $key]
                dict lappend entry $key [expr {$number eq "" ? "na" : $number / $time}]
            }
            foreach key {widenings transients} {
                dict lappend entry $key [dict get $result $key]
            }
            dict set per_point $index $entry
        }
    }]

    set points {}
    set index 0
    foreach point [dict get $plan points] {
        lappend points [dict merge [dict remove $point nominal_seconds sigma_seconds] \
            [dict get $per_point $index]]
        incr index
    }
    return [dict create set $set edge $edge block $block arc [dict get $plan arc] \
        table [dict get $plan table] pin [dict get $plan pin] order $order \
        time $time section [dict get $context section] seed $seed samples $samples \
        points $points inputs [dict map {key path} [::imarga::calibrate::inputs $kit $corner] {
            ::imarga::relative $path
        }] sessions 1 draws $samples \
        seconds [expr {([clock milliseconds] - $start) / 1000.0}] {*}$session]
}

# One line of a stage for its log, per point in picoseconds
proc ::imarga::calibrate::stage_text {results} {
    set scale [expr {[dict get $results time] / 1e-12}]
    set lines {}
    foreach point [dict get $results points] {
        set widths [lmap pass [dict get $point pass] fail [dict get $point fail] {expr {$pass - $fail}}]
        set spread [::imarga::calibrate::moments [dict get $point value] $widths]
        lappend lines [format "%s %s at (%s, %s), %s: nominal %.2f ps, path sigma %.2f ps, %d samples,\
            mean %.2f ps, sigma %.2f ps, %.1f transients a sample" \
            [dict get $results arc] [dict get $results table] [dict get $point related] \
            [dict get $point constrained] [dict get $point criterion] \
            [expr {[dict get $point nominal] * $scale}] [expr {[dict get $point sigma] * $scale}] \
            [dict get $spread samples] [expr {[dict get $spread mean] * $scale}] \
            [expr {[dict get $spread std] * $scale}] \
            [expr {[tcl::mathop::+ {*}[dict get $point transients]] / double([dict get $spread samples])}]]
    }
    return [join $lines \n]
}

# ==========================================================================
# Statistics
# ==========================================================================

# Sample count, mean, sigma and skewness of bisected values, each known to
# the width of its final bracket. The value is the bracket's midpoint, so
# rounding adds w^2/12 to the variance, which is taken off (Sheppard's
# correction). Skewness is the adjusted Fisher-Pearson coefficient, with
# its standard error for a normal parent.
proc ::imarga::calibrate::moments {values widths} {
    set count [llength $values]
    if {$count < 3} {
        error "imarga: the moments of a hold need at least three samples, not $count"
    }
    if {[llength $widths] != $count} {
        error "imarga: $count values with [llength $widths] bracket widths"
    }
    foreach value [concat $values $widths] {
        if {![::imarga::is_number $value]} {
            error "imarga: sample value '$value' is not a number"
        }
    }
    foreach width $widths {
        if {$width <= 0} {
            error "imarga: bracket width $width is not positive"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set second 0.0
    set third 0.0
    foreach value $values {
        set second [expr {$second + ($value - $mean) ** 2}]
        set third [expr {$third + ($value - $mean) ** 3}]
    }
    set rounding [expr {[tcl::mathop::+ {*}[lmap width $widths {expr {$width ** 2}}]] / $count / 12.0}]
    set variance [expr {$second / ($count - 1) - $rounding}]
    if {$variance <= 0} {
        error "imarga: the spread of the hold is no wider than its bisection's rounding"
    }
    set m2 [expr {$second / $count}]
    set m3 [expr {$third / $count}]
    set skewness [expr {$m2 > 0 ? sqrt($count * ($count - 1.0)) / ($count - 2.0) * $m3 / $m2 ** 1.5 : 0.0}]
    set skewness_error [expr {sqrt(6.0 * $count * ($count - 1) / (($count - 2.0) * ($count + 1) * ($count + 3)))}]
    return [dict create samples $count mean $mean std [expr {sqrt($variance)}] \
        raw_std [expr {sqrt($second / ($count - 1))}] \
        rounding [expr {sqrt(12.0 * $rounding)}] \
        skewness $skewness skewness_error $skewness_error]
}

# The true margin at a point, mean plus n sigma less the nominal hold,
# with its standard error for a normal hold: the mean's sigma^2/N and the
# sigma's sigma^2/(2(N-1)), the latter n^2 times.
proc ::imarga::calibrate::margin {moments nominal} {
    variable margin_sigmas
    set count [dict get $moments samples]
    set std [dict get $moments std]
    set value [expr {[dict get $moments mean] + $margin_sigmas * $std - $nominal}]
    set error [expr {$std * sqrt(1.0 / $count + $margin_sigmas ** 2 / (2.0 * ($count - 1)))}]
    return [list $value $error]
}

# Standard errors of a sample mean and sigma
proc ::imarga::calibrate::mean_error {moments} {
    return [expr {[dict get $moments std] / sqrt([dict get $moments samples])}]
}

proc ::imarga::calibrate::sigma_error {moments} {
    return [expr {[dict get $moments std] / sqrt(2.0 * ([dict get $moments samples] - 1))}]
}

# Chance that the held-out gate misses a formula over points with the
# given relative standard errors of their true margins: a formula without
# error, and one that is off by the offset at every point. A point misses
# when its error, the formula's plus the reference's, passes the bound
# either way.
proc ::imarga::calibrate::false_misses {errors {bound ""} {offset ""}} {
    variable heldout_bound
    variable heldout_offset
    if {$bound eq ""} { set bound $heldout_bound }
    if {$offset eq ""} { set offset $heldout_offset }
    if {[llength $errors] == 0} {
        error "imarga: no held-out point to judge"
    }
    set exact 1.0
    set off 1.0
    foreach error $errors {
        if {![::imarga::is_number $error] || $error <= 0} {
            error "imarga: relative standard error '$error' is not a positive number"
        }
        set exact [expr {$exact * (1.0 - 2.0 * [::math::statistics::pnorm [expr {-$bound / $error}]])}]
        set off [expr {$off * (1.0 - [::math::statistics::pnorm [expr {-($bound - $offset) / $error}]]
                                   - [::math::statistics::pnorm [expr {-($bound + $offset) / $error}]])}]
    }
    return [list [expr {1.0 - $exact}] [expr {1.0 - $off}]]
}

# ==========================================================================
# Committed tables
# ==========================================================================

# Arc-corners of a set in one kit: the calibrated cells' D hold, both
# edges, at the reference corner and the hottest for calibration, at the
# hottest for the held-out points. Each is {corner cell edge}.
proc ::imarga::calibrate::arc_corners {kit set} {
    variable templates
    set kit_data [::imarga::kit::load $kit]
    lassign [::imarga::kit::reference_and_hottest $kit_data] reference hottest
    switch -- $set {
        calibration { set corners [list $reference $hottest] }
        heldout     { set corners [list $hottest] }
        default     { error "imarga: the committed tables hold the calibration and heldout sets, not '$set'" }
    }
    set found {}
    foreach corner $corners {
        foreach cell [dict get $kit_data cells] {
            if {[dict get [::imarga::kit::load_cell $cell] template] ni $templates} {
                continue
            }
            foreach edge {rise fall} {
                lappend found [list $corner $cell $edge]
            }
        }
    }
    return $found
}

# The points of one arc-corner with the samples of all its blocks joined.
# Every block must hold the same points on the same nominal inputs.
proc ::imarga::calibrate::joined {blocks where} {
    if {[llength $blocks] == 0} {
        error "imarga: $where has no block"
    }
    set points {}
    set seeds {}
    foreach results $blocks {
        foreach key {points seed time arc table} {
            if {![dict exists $results $key]} {
                error "imarga: a block of $where has no $key"
            }
        }
        if {[dict get $results seed] in $seeds} {
            error "imarga: two blocks of $where share seed [dict get $results seed]"
        }
        lappend seeds [dict get $results seed]
        if {$points eq ""} {
            set points [dict get $results points]
            set time [dict get $results time]
            continue
        }
        if {[dict get $results time] != $time} {
            error "imarga: the blocks of $where are in different time units"
        }
        set joined {}
        foreach point $points other [dict get $results points] {
            foreach key {related constrained criterion history nominal clock_sigma data_sigma} {
                if {$other eq "" || [dict get $point $key] ne [dict get $other $key]} {
                    error "imarga: the blocks of $where differ in the $key of a point"
                }
            }
            foreach key {value pass fail reference widenings transients} {
                dict set point $key [concat [dict get $point $key] [dict get $other $key]]
            }
            lappend joined $point
        }
        set points $joined
    }
    return [dict create points $points time $time seeds $seeds]
}

# The figures of one point: features, moments and true margin in the
# library's time unit, and its transients a sample
proc ::imarga::calibrate::point_figures {point} {
    set widths [lmap pass [dict get $point pass] fail [dict get $point fail] {expr {$pass - $fail}}]
    set moments [::imarga::calibrate::moments [dict get $point value] $widths]
    lassign [::imarga::calibrate::margin $moments [dict get $point nominal]] margin error
    return [dict merge $moments [dict create margin $margin margin_error $error \
        transients [expr {[tcl::mathop::+ {*}[dict get $point transients]] / double([dict get $moments samples])}] \
        widenings [tcl::mathop::+ {*}[dict get $point widenings]]]]
}

# Columns of the committed tables
proc ::imarga::calibrate::columns {} {
    return [list corner cell arc table related_slew constrained_slew criterion history nominal clock_sigma \
        data_sigma samples mean std skewness skewness_error margin margin_error resolution transients widenings]
}

# Rows of the committed table of a set in one kit, from the stage results
# under build/run, or for a cell outside the given cells from the rows of
# the table given. A missing block names the stage that makes it.
proc ::imarga::calibrate::rows {kit set {cells {}} {kept {}}} {
    set rows {}
    foreach arc_corner [::imarga::calibrate::arc_corners $kit $set] {
        lassign $arc_corner corner cell edge
        if {[llength $cells] && $cell ni $cells} {
            set table [dict get {rise rise_constraint fall fall_constraint} $edge]
            set found 0
            foreach row $kept {
                if {[dict get $row corner] eq $corner && [dict get $row cell] eq $cell
                    && [dict get $row table] eq $table} {
                    lappend rows [lmap column [::imarga::calibrate::columns] {dict get $row $column}]
                    incr found
                }
            }
            if {$found == 0} {
                error "imarga: the committed $set table has no row of $cell $table at $corner to keep"
            }
            continue
        }
        set blocks {}
        foreach stage [::imarga::calibrate::stage_names $set $edge] {
            set path [file join $::imarga::root build run $kit $corner $cell $stage results.tcl]
            if {![file exists $path]} {
                error "imarga: no $stage results of $cell at $corner ([::imarga::relative $path]):\
                    bin/imarga stage $stage $kit $corner $cell"
            }
            lappend blocks [::imarga::read_file $path]
        }
        set joined [::imarga::calibrate::joined $blocks "$cell $corner $edge"]
        set first [lindex $blocks 0]
        foreach point [dict get $joined points] {
            set figures [::imarga::calibrate::point_figures $point]
            set history [expr {[dict get $point history] eq "" ? "-" : [dict get $point history]}]
            lappend rows [list $corner $cell [dict get $first arc] [dict get $first table] \
                [dict get $point related] [dict get $point constrained] [dict get $point criterion] \
                $history [dict get $point nominal] [dict get $point clock_sigma] [dict get $point data_sigma] \
                [dict get $figures samples] [dict get $figures mean] [dict get $figures std] \
                [dict get $figures skewness] [dict get $figures skewness_error] \
                [dict get $figures margin] [dict get $figures margin_error] \
                [dict get $figures rounding] [dict get $figures transients] [dict get $figures widenings]]
        }
    }
    return $rows
}

# Text of a committed table, comma-separated with comment lines first
proc ::imarga::calibrate::table_text {kit set rows head} {
    set lines $head
    lappend lines [join [::imarga::calibrate::columns] ,]
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [expr {[string is double -strict $value] && ![string is integer -strict $value]
                ? [format %.6g $value] : $value}]
        }
        lappend lines [join $fields ,]
    }
    return "[join $lines \n]\n"
}

# The commit that a committed table names in its Generated by line
proc ::imarga::calibrate::generated_commit {path} {
    if {![regexp -line {^# Generated by .* at commit ([0-9a-f]+)} [::imarga::read_file $path] -> commit]} {
        error "imarga: [::imarga::relative $path] names no commit in a Generated by line"
    }
    return "generated at commit $commit"
}

# Rows of a committed table, each a dictionary by column. A garbled line
# or a missing column stops the reader.
proc ::imarga::calibrate::read_table {path} {
    if {![file exists $path]} {
        error "imarga: the table [::imarga::relative $path] is missing"
    }
    set columns [::imarga::calibrate::columns]
    set rows {}
    set seen_head 0
    set number 0
    foreach line [split [::imarga::read_file $path] \n] {
        incr number
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        set fields [split $line ,]
        if {!$seen_head} {
            if {$fields ne $columns} {
                error "imarga: [::imarga::relative $path] line $number is not the column line"
            }
            set seen_head 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "imarga: [::imarga::relative $path] line $number has [llength $fields] fields,\
                not [llength $columns]"
        }
        set row {}
        foreach column $columns field $fields {
            if {$column ni {corner cell arc table criterion history} && ![::imarga::is_number $field]} {
                error "imarga: [::imarga::relative $path] line $number holds '$field' as its $column"
            }
            dict set row $column $field
        }
        lappend rows $row
    }
    if {!$seen_head} {
        error "imarga: [::imarga::relative $path] has no column line"
    }
    return $rows
}

# The row of one point in a committed table
proc ::imarga::calibrate::find_row {rows corner cell arc table related constrained} {
    foreach row $rows {
        if {[dict get $row corner] eq $corner && [dict get $row cell] eq $cell
            && [dict get $row arc] eq $arc && [dict get $row table] eq $table
            && abs([dict get $row related_slew] - $related) <= 1e-9 * max(abs($related), 1e-12)
            && abs([dict get $row constrained_slew] - $constrained) <= 1e-9 * max(abs($constrained), 1e-12)} {
            return $row
        }
    }
    error "imarga: no row of $cell $arc $table at $corner, ($related, $constrained)"
}

# ==========================================================================
# Second simulation of the bisection
# ==========================================================================

# Judges a replay: outcomes (0 fail, 1 pass) at offsets that rise from
# below the sample's failing end to above its passing end. The outcome
# must change exactly once, from fail to pass, and the change must lie
# within half the final bracket of the sample's value on both sides.
# Offsets, value and width share one unit. Returns pass (0 or 1), the
# last failing and first passing offsets, and a reason when it misses.
proc ::imarga::calibrate::replay_judge {offsets outcomes value width} {
    if {[llength $offsets] != [llength $outcomes] || [llength $offsets] < 2} {
        error "imarga: a replay needs as many outcomes as offsets, at least two"
    }
    foreach outcome $outcomes {
        if {$outcome ni {0 1}} {
            error "imarga: replay outcome '$outcome' is neither 0 nor 1"
        }
    }
    set changes 0
    set low ""
    set high ""
    for {set k 1} {$k < [llength $outcomes]} {incr k} {
        if {[lindex $outcomes $k] != [lindex $outcomes $k-1]} {
            incr changes
            set low [lindex $offsets $k-1]
            set high [lindex $offsets $k]
        }
    }
    if {$changes != 1} {
        return [dict create pass 0 low $low high $high reason "the outcome changes $changes times"]
    }
    if {[lindex $outcomes 0] != 0} {
        return [dict create pass 0 low $low high $high reason "the outcome falls from pass to fail"]
    }
    set slack [expr {1e-6 * $width}]
    if {$low < $value - $width / 2.0 - $slack || $high > $value + $width / 2.0 + $slack} {
        return [dict create pass 0 low $low high $high \
            reason "the change lies more than half the final bracket from the value"]
    }
    return [dict create pass 1 low $low high $high reason ""]
}

# Whether the plain section's bisection of the nominal hold (seconds)
# agrees with the table just built, under the same governing criterion
proc ::imarga::calibrate::nominal_judge {plain built criterion built_criterion} {
    variable nominal_bound
    foreach value [list $plain $built] {
        if {![::imarga::is_number $value]} {
            error "imarga: nominal hold '$value' is not a number"
        }
    }
    return [expr {abs($plain - $built) <= $nominal_bound * (1 + 1e-9) && $built_criterion eq $criterion}]
}

# Offsets of a replay around a sample's final bracket
proc ::imarga::calibrate::replay_offsets {fail pass} {
    variable replay_step
    variable replay_reach
    set width [expr {$pass - $fail}]
    if {$width <= 0} {
        error "imarga: final bracket \[$fail, $pass\] is not an interval"
    }
    set steps [expr {int(round((2.0 * $replay_reach + 1.0) / $replay_step))}]
    set offsets {}
    for {set k 0} {$k <= $steps} {incr k} {
        lappend offsets [expr {$fail - $replay_reach * $width + $k * $replay_step * $width}]
    }
    return $offsets
}

# Agreement of a point's mean and sigma with a committed row, within the
# combined standard errors of both. Returns pass and both figures.
proc ::imarga::calibrate::agreement {moments row} {
    variable agreement_errors
    foreach key {samples mean std} {
        if {![::imarga::is_number [dict get $row $key]]} {
            error "imarga: the committed row has no number as its $key"
        }
    }
    set committed [dict create samples [dict get $row samples] mean [dict get $row mean] std [dict get $row std]]
    set figures {}
    set pass 1
    foreach {name difference error} [list \
        mean [expr {[dict get $moments mean] - [dict get $row mean]}] \
            [expr {hypot([::imarga::calibrate::mean_error $moments], [::imarga::calibrate::mean_error $committed])}] \
        std [expr {[dict get $moments std] - [dict get $row std]}] \
            [expr {hypot([::imarga::calibrate::sigma_error $moments], [::imarga::calibrate::sigma_error $committed])}]] {
        set ratio [expr {abs($difference) / $error}]
        if {$ratio > $agreement_errors} {
            set pass 0
        }
        dict set figures $name [dict create difference $difference error $error ratio $ratio]
    }
    return [dict create pass $pass figures $figures]
}

# One standard normal draw of Tcl's generator (Box-Muller)
proc ::imarga::calibrate::normal {} {
    return [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(6.283185307179586 * rand())}]
}

# Chance that the agreement misses, by simulation of normal holds: a
# point of the given count whose sigma is the factor times the committed
# row's, against a row of its own count. Draws come from Tcl's generator
# under a fixed seed, so the figure repeats.
proc ::imarga::calibrate::agreement_power {samples row_samples factor {trials 2000}} {
    expr {srand(20261221)}
    set missed 0
    for {set trial 0} {$trial < $trials} {incr trial} {
        set values {}
        for {set k 0} {$k < $samples} {incr k} {
            lappend values [expr {$factor * [::imarga::calibrate::normal]}]
        }
        set row_mean [expr {[::imarga::calibrate::normal] / sqrt($row_samples)}]
        set row_std [expr {1.0 + [::imarga::calibrate::normal] / sqrt(2.0 * ($row_samples - 1))}]
        set moments [::imarga::calibrate::moments $values [lrepeat $samples 1e-9]]
        set row [dict create samples $row_samples mean $row_mean std $row_std]
        if {![dict get [::imarga::calibrate::agreement $moments $row] pass]} {
            incr missed
        }
    }
    return [expr {double($missed) / $trials}]
}

# The CI check of a calibration point: the second simulation of every
# sample's bisection in a fresh session of the same draws, the plain
# section's bisection of the nominal hold against the table just built,
# and the sample mean and sigma against the committed calibration row.
# With parts "replay" only the first is run, and the report says so.
proc ::imarga::calibrate::check {context point_results built_results {parts all}} {
    variable replay_samples
    variable replay_step
    variable nominal_bound
    variable agreement_errors
    variable first_sigmas
    variable hold_floor
    set kit [dict get $context kit]
    set corner [dict get $context corner]
    set cell [dict get $context cell]
    set time [dict get $point_results time]
    set scale [expr {$time / 1e-12}]
    set arc [dict get $point_results arc]
    set table [dict get $point_results table]
    if {[llength [dict get $point_results points]] != 1} {
        ::imarga::fail $context "the calibration point results hold [llength [dict get $point_results points]] points, not one"
    }
    set point [lindex [dict get $point_results points] 0]
    set related [dict get $point related]
    set constrained [dict get $point constrained]
    set criterion [dict get $point criterion]
    set samples [dict get $point_results samples]
    set header [::imarga::measure::header $context]
    set lines [list "Calibration point of $cell at $corner, $arc $table at ($related, $constrained),\
        $criterion, $samples samples under seed [dict get $point_results seed]" ""]
    set pass 1

    # replay of every sample in a fresh session of the same draws
    set job [::imarga::constraint::job [dict replace $context section \
        [::imarga::montecarlo::mismatch_section $context]] $header $arc]
    set replay_context [dict replace $context stage calibration_replay \
        section [::imarga::montecarlo::mismatch_section $context]]
    set deck [::imarga::constraint::deck $replay_context $header $job]
    set replays {}
    ::imarga::montecarlo::sampled $replay_context $deck [expr {min($samples, $replay_samples)}] \
            [dict get $point_results seed] {
        set fail [lindex [dict get $point fail] $sample-1]
        set pass_end [lindex [dict get $point pass] $sample-1]
        set reference [lindex [dict get $point reference] $sample-1]
        set own [expr {$reference eq "na" ? "" : $reference * $time}]
        set offsets [::imarga::calibrate::replay_offsets $fail $pass_end]
        set outcomes {}
        foreach offset $offsets {
            set outcome [::imarga::montecarlo::within_sample $context $sample - {
                ::imarga::constraint::simulate $job $handle $arc $table $related $constrained $own \
                    [expr {$offset * $time}]
            }]
            lappend outcomes [expr {[dict get $outcome $criterion] ? 1 : 0}]
        }
        dict set replays $sample [::imarga::calibrate::replay_judge $offsets $outcomes \
            [lindex [dict get $point value] $sample-1] [expr {$pass_end - $fail}]]
    }
    lappend lines "Second simulation of the bisection of the first [dict size $replays] samples,\
        offsets a quarter of the final bracket apart:" \
        [format "%-7s %12s %12s %12s %12s  %s" sample "value (ps)" "width (ps)" "change from" "to (ps)" result]
    dict for {sample replay} $replays {
        set width [expr {[lindex [dict get $point pass] $sample-1] - [lindex [dict get $point fail] $sample-1]}]
        set ends {}
        foreach key {low high} {
            if {[dict get $replay $key] eq ""} {
                lappend ends -
            } else {
                lappend ends [format %.2f [expr {[dict get $replay $key] * $scale}]]
            }
        }
        lappend lines [format "%-7d %12.2f %12.2f %12s %12s  %s" $sample \
            [expr {[lindex [dict get $point value] $sample-1] * $scale}] [expr {$width * $scale}] \
            {*}$ends [expr {[dict get $replay pass] ? "pass" : "MISS: [dict get $replay reason]"}]]
        if {![dict get $replay pass]} {
            set pass 0
        }
    }

    if {$parts eq "replay"} {
        lappend lines "" "Only the bisection was simulated again: the nominal hold and the committed row were not judged." \
            "" "result: [expr {$pass ? "pass" : "MISS"}]"
        return [dict create text [join $lines \n] pass $pass]
    }
    if {$parts ne "all"} {
        ::imarga::fail $context "the parts of the calibration check are all or replay, not '$parts'"
    }

    # nominal hold in the plain section against the table just built
    set nominal_context [dict replace $context stage calibration_nominal]
    set plain_job [::imarga::constraint::job $nominal_context $header $arc]
    set plain_deck [::imarga::constraint::deck $nominal_context $header $plain_job]
    foreach key {index_1 index_2} {
        if {![dict exists $built_results $key]} {
            ::imarga::fail $context "the $arc results just built have no $key"
        }
    }
    set i [::imarga::table::slew_index [dict get $built_results index_1] $related]
    set j [::imarga::table::slew_index [dict get $built_results index_2] $constrained]
    if {$i < 0 || $j < 0 || ![dict exists $built_results tables $table value]} {
        ::imarga::fail $context "the $arc $table just built has no point at ($related, $constrained)"
    }
    set built [lindex [dict get $built_results tables $table value] $i $j]
    set built_criterion [lindex [dict get $built_results tables $table governing] $i $j]
    set handle [::imarga::session::open $nominal_context [::imarga::measure::run_folder $nominal_context] $plain_deck]
    try {
        set own ""
        if {$criterion eq "push_out"} {
            set own [::imarga::constraint::reference $plain_job $handle $arc $table $related $constrained]
        }
        set sigma [expr {[dict get $point sigma] * $time}]
        set centre [expr {$built * $time}]
        set search [::imarga::within_job $context {
            ::imarga::constraint::point \
                [list ::imarga::constraint::simulate $plain_job $handle $arc $table $related $constrained $own] \
                [list $criterion] [list [expr {$centre - $first_sigmas * $sigma}] \
                [expr {$centre + $first_sigmas * $sigma}]] {} $hold_floor "$cell $corner $arc $table, plain section"
        }]
    } finally {
        ::imarga::session::close $handle
    }
    set ends [dict get $search criteria $criterion]
    set plain [expr {([dict get $ends pass] + [dict get $ends fail]) / 2.0 / $time}]
    set difference [expr {($plain - $built) * $time}]
    set nominal_pass [::imarga::calibrate::nominal_judge [expr {$plain * $time}] [expr {$built * $time}] \
        $criterion $built_criterion]
    lappend lines "" [format "Nominal hold in the plain section %.2f ps, table just built %.2f ps (%s),\
        committed nominal %.2f ps: difference %.2f ps, bound %.2f ps  %s" \
        [expr {$plain * $scale}] [expr {$built * $scale}] $built_criterion \
        [expr {[dict get $point nominal] * $scale}] [expr {$difference / 1e-12}] \
        [expr {$nominal_bound / 1e-12}] [expr {$nominal_pass ? "pass" : "MISS"}]]
    if {$built_criterion ne $criterion} {
        lappend lines "The table just built is governed by $built_criterion, the committed table by $criterion."
    }
    if {!$nominal_pass} {
        set pass 0
    }

    # mean and sigma against the committed calibration row
    set widths [lmap high [dict get $point pass] low [dict get $point fail] {expr {$high - $low}}]
    set moments [::imarga::calibrate::moments [dict get $point value] $widths]
    set path [file join $::imarga::root reports $kit calibration.csv]
    set row [::imarga::within_job $context {
        ::imarga::calibrate::find_row [::imarga::calibrate::read_table $path] $corner $cell $arc $table \
            $related $constrained
    }]
    set agreement [::imarga::calibrate::agreement $moments $row]
    lappend lines "" "Against the committed row of [::imarga::relative $path] ([dict get $row samples] samples):" \
        [format "%-6s %12s %12s %14s %12s %8s" figure "here (ps)" "row (ps)" "difference" "error (ps)" ratio]
    foreach {name here there} [list mean [dict get $moments mean] [dict get $row mean] \
            sigma [dict get $moments std] [dict get $row std]] {
        set figure [dict get $agreement figures [expr {$name eq "sigma" ? "std" : "mean"}]]
        lappend lines [format "%-6s %12.2f %12.2f %14.2f %12.2f %8.2f" $name [expr {$here * $scale}] \
            [expr {$there * $scale}] [expr {[dict get $figure difference] * $scale}] \
            [expr {[dict get $figure error] * $scale}] [dict get $figure ratio]]
    }
    lappend lines [format "bound: %.1f combined standard errors  %s" $agreement_errors \
        [expr {[dict get $agreement pass] ? "pass" : "MISS"}]] \
        [format "At %d samples against %d, by simulation of normal holds, this bound fails a correct point\
            in %.1f %% of runs and catches a sigma twice or half the row's in %.1f %% and %.1f %%." \
            [dict get $moments samples] [dict get $row samples] \
            [expr {100.0 * [::imarga::calibrate::agreement_power [dict get $moments samples] [dict get $row samples] 1.0]}] \
            [expr {100.0 * [::imarga::calibrate::agreement_power [dict get $moments samples] [dict get $row samples] 2.0]}] \
            [expr {100.0 * [::imarga::calibrate::agreement_power [dict get $moments samples] [dict get $row samples] 0.5]}]]
    if {![dict get $agreement pass]} {
        set pass 0
    }
    lappend lines "" "result: [expr {$pass ? "pass" : "MISS"}]"
    return [dict create text [join $lines \n] pass $pass]
}

# ==========================================================================
# Writing the tables
# ==========================================================================

# Lines of the short report of both sets, per point in picoseconds, with
# the held-out gate's chance of a miss from these standard errors
proc ::imarga::calibrate::report_text {kit tables commit {cells {}}} {
    set time [dict get [::imarga::header::units [::imarga::header::read \
        [::imarga::expand_path [dict get [::imarga::kit::load $kit] header]]]] time]
    set scale [expr {$time / 1e-12}]
    set source "$kit from the stage results of make calibrate, at commit $commit"
    if {[llength $cells]} {
        set source "-cells \"[join $cells]\" $kit from the stage results of make calibrate of those\
            cells at commit $commit, with the rows of other cells kept from the committed tables (their\
            Generated by lines name the commits)"
    }
    set lines [list "# Hold margins of $kit from full-flop Monte Carlo" "" \
        "Generated by bin/imarga report calibration $source. Figures are in ps. The margin is\
        the sample mean plus 3 sigma of the hold less the nominal hold of the point's governing\
        criterion (P push-out, F pass-fail) and, for a latch, history (H held, W written), and sigma\
        has the bisection's rounding taken off."]
    foreach set {calibration heldout} {
        set rows [dict get $tables $set]
        lappend lines "" "## [expr {$set eq "calibration" ? "Calibration points" : "Held-out points"}]" "" \
            "| corner | cell | table | clock slew | data slew | crit. | hist. | nominal | path sigma | N | mean | sigma | skewness | margin | margin error | transients a sample |" \
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
        set relative {}
        foreach row $rows {
            set path_sigma [expr {hypot([dict get $row clock_sigma], [dict get $row data_sigma])}]
            lappend relative [expr {[dict get $row margin_error] / [dict get $row margin]}]
            lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %.2f | %.2f | %d | %.2f | %.2f | %.2f ± %.2f | %.2f | %.2f (%.1f %%) | %.1f |" \
                [dict get $row corner] [dict get $row cell] [dict get $row table] \
                [dict get $row related_slew] [dict get $row constrained_slew] \
                [dict get $::imarga::report::criterion_letters [dict get $row criterion]] \
                [dict get [dict merge {- -} $::imarga::report::variant_letters] [dict get $row history]] \
                [expr {[dict get $row nominal] * $scale}] [expr {$path_sigma * $scale}] \
                [dict get $row samples] [expr {[dict get $row mean] * $scale}] \
                [expr {[dict get $row std] * $scale}] [dict get $row skewness] [dict get $row skewness_error] \
                [expr {[dict get $row margin] * $scale}] [expr {[dict get $row margin_error] * $scale}] \
                [expr {100.0 * [dict get $row margin_error] / [dict get $row margin]}] \
                [dict get $row transients]]
        }
        if {$set eq "heldout"} {
            lassign [::imarga::calibrate::false_misses $relative] exact off
            lappend lines "" [format "With these standard errors the held-out gate (worst of %d points, bound %.0f %%)\
                misses a formula without error with a chance of %.2f %%, and one %.0f %% off at every point\
                with %.1f %%." [llength $relative] [expr {100 * $::imarga::calibrate::heldout_bound}] \
                [expr {100 * $exact}] [expr {100 * $::imarga::calibrate::heldout_offset}] [expr {100 * $off}]]
        }
    }
    return "[join $lines \n]\n"
}

# Writes reports/KIT/calibration.csv, heldout.csv and calibration.md from
# the stage results, and returns their paths.
proc ::imarga::calibrate::write_tables {kit {cells {}}} {
    set commit [::imarga::report::commit]
    set folder [file join $::imarga::root reports $kit]
    set tables {}
    set texts {}
    set option [expr {[llength $cells] ? "-cells \"[join $cells]\" " : ""}]
    foreach set {calibration heldout} {
        if {[llength $cells]} {
            set path [file join $folder $set.csv]
            set rows [::imarga::calibrate::rows $kit $set $cells [::imarga::calibrate::read_table $path]]
            set kept_line [list "# The rows of other cells are kept from the table\
                [::imarga::calibrate::generated_commit $path], and so are its Input lines."]
            set inputs [lsearch -all -inline -regexp [split [::imarga::read_file $path] \n] {^# Input }]
        } else {
            set rows [::imarga::calibrate::rows $kit $set]
            set kept_line {}
            set inputs [::imarga::handoff::comment .csv [::imarga::handoff::inputs calibration $kit \
                [lsort -unique [lmap row $rows {lindex $row 1}]]]]
        }
        set head [list "# [expr {$set eq "calibration" ? "Calibration" : "Held-out"}] points of $kit:\
            hold of the whole flop in the kit's mismatch section, bisected per sample with the\
            point's governing criterion and, for a latch, history, in the library's time unit." \
            "# Generated by bin/imarga report calibration $option$kit from the stage results of make\
            calibrate, at commit $commit." {*}$kept_line {*}$inputs]
        dict set texts $set.csv [::imarga::calibrate::table_text $kit $set $rows $head]
    }
    foreach set {calibration heldout} {
        set path [file join $folder $set.csv]
        ::imarga::write_atomic $path.new [dict get $texts $set.csv]
        dict set tables $set [::imarga::calibrate::read_table $path.new]
    }
    set paths {}
    foreach set {calibration heldout} {
        set path [file join $folder $set.csv]
        file rename -force $path.new $path
        lappend paths $path
    }
    set path [file join $folder calibration.md]
    ::imarga::write_atomic $path [::imarga::calibrate::report_text $kit $tables $commit $cells]
    lappend paths $path
    return $paths
}
