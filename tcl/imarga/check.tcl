# ==========================================================================
# check.tcl  Unseen-point check of delay and slew tables
# ==========================================================================

namespace eval ::imarga::check {
    # The specification's bound for delay and slew between grid points.
    variable bound_pct 5.0
    variable bound_ps  2.0

    # Arcs of each cell template: Liberty table, timing deck table,
    # related pin key, timing type and output pin key. The arcs of Q_N
    # apply to a cell that has one.
    variable arcs {
        flop_clear {
            {cell_rise       cell_rise                clock rising_edge output}
            {cell_fall       cell_fall                clock rising_edge output}
            {rise_transition rise_transition          clock rising_edge output}
            {fall_transition fall_transition          clock rising_edge output}
            {cell_fall       clear_fall               clear clear       output}
            {fall_transition clear_fall_transition    clear clear       output}
            {cell_rise       inverted_cell_rise       clock rising_edge inverted_output}
            {cell_fall       inverted_cell_fall       clock rising_edge inverted_output}
            {rise_transition inverted_rise_transition clock rising_edge inverted_output}
            {fall_transition inverted_fall_transition clock rising_edge inverted_output}
            {cell_rise       preset_rise              clear preset      inverted_output}
            {rise_transition preset_rise_transition   clear preset      inverted_output}
        }
        flop_scan {
            {cell_rise       cell_rise                clock rising_edge output}
            {cell_fall       cell_fall                clock rising_edge output}
            {rise_transition rise_transition          clock rising_edge output}
            {fall_transition fall_transition          clock rising_edge output}
        }
        latch {
            {cell_rise       data_cell_rise           data  combinational output}
            {cell_fall       data_cell_fall           data  combinational output}
            {rise_transition data_rise_transition     data  combinational output}
            {fall_transition data_fall_transition     data  combinational output}
            {cell_rise       cell_rise                clock rising_edge   output}
            {cell_fall       cell_fall                clock rising_edge   output}
            {rise_transition rise_transition          clock rising_edge   output}
            {fall_transition fall_transition          clock rising_edge   output}
        }
    }
}

# ==========================================================================
# Measurement
# ==========================================================================

# Direct ngspice at the centre of every table cell, or of the last cell
# alone. The centres of the last row and column lie in the last interval
# of each axis.
proc ::imarga::check::unseen_measure {context {cells every}} {
    lassign [::imarga::check::unseen_axes [::imarga::kit::slews $context] \
        [::imarga::kit::loads $context] $cells] slews loads
    return [::imarga::measure::timing $context $slews $loads]
}

# The slews and loads of the unseen points of a grid: the centres of every
# cell, or of the last cell alone.
proc ::imarga::check::unseen_axes {slews loads cells} {
    set slews [::imarga::table::centres $slews]
    set loads [::imarga::table::centres $loads]
    switch -- $cells {
        every {}
        last {
            set slews [lrange $slews end end]
            set loads [lrange $loads end end]
        }
        default {
            error "imarga: unseen cells '$cells' is neither every nor last"
        }
    }
    return [list $slews $loads]
}

# ==========================================================================
# Comparison
# ==========================================================================

# An error passes when it is within the percentage or within the absolute
# bound, whichever is larger. Times are in the library's unit, of time
# seconds each.
proc ::imarga::check::within {table simulated time} {
    variable bound_pct
    variable bound_ps
    set error [expr {abs($table - $simulated)}]
    set allowed [expr {max($bound_pct / 100.0 * abs($simulated), $bound_ps * 1e-12 / $time)}]
    return [expr {$error <= $allowed}]
}

# Compares every point of every arc and returns rows of arc, slew, load,
# table value, simulated value, error in percent and pass, and the worst
# row by relative error among those that fail, or overall when none fails.
proc ::imarga::check::compare {points time} {
    set worst {}
    set worst_failed {}
    set pass 1
    set rows {}
    foreach point $points {
        lassign $point arc slew load table simulated
        if {$simulated == 0} {
            error "imarga: simulated value of $arc at ($slew, $load) is zero"
        }
        set percent [expr {100.0 * ($table - $simulated) / abs($simulated)}]
        set ok [::imarga::check::within $table $simulated $time]
        set row [list $arc $slew $load $table $simulated $percent $ok]
        lappend rows $row
        if {$worst eq "" || abs($percent) > abs([lindex $worst 5])} {
            set worst $row
        }
        if {!$ok} {
            set pass 0
            if {$worst_failed eq "" || abs($percent) > abs([lindex $worst_failed 5])} {
                set worst_failed $row
            }
        }
    }
    if {$rows eq ""} {
        error "imarga: no unseen point to compare"
    }
    return [dict create rows $rows pass $pass worst $worst worst_failed $worst_failed]
}

proc ::imarga::check::unseen_points {context unseen library} {
    variable arcs
    set cell [dict get $context cell_data]
    set name [dict get $context cell]
    set slews [dict get $unseen slews]
    set loads [dict get $unseen loads]
    set points {}
    foreach arc [dict get $arcs [dict get $cell template]] {
        lassign $arc group key pin_key timing_type output_key
        if {![dict exists $cell $output_key]} {
            continue
        }
        set output [dict get $cell $output_key]
        set table [::imarga::libread::arc_table $library $name $output \
            [dict get $cell $pin_key] $timing_type $group]
        set measured [dict get $unseen tables $key]
        foreach slew $slews measured_row $measured {
            foreach load $loads simulated $measured_row {
                set value [::imarga::table::lookup2 [dict get $table index_1] \
                    [dict get $table index_2] [dict get $table rows] $slew $load]
                lappend points [list "[dict get $cell $pin_key]->$output $group" \
                    $slew $load $value $simulated]
            }
        }
    }
    return $points
}

proc ::imarga::check::unseen_report {context unseen liberty_path {cells "every cell"}} {
    variable bound_pct
    variable bound_ps
    if {![file exists $liberty_path]} {
        ::imarga::fail $context "Liberty $liberty_path is missing"
    }
    set library [::imarga::libread::parse [::imarga::read_file $liberty_path] $liberty_path]
    set time [dict get [::imarga::header::units [::imarga::measure::header $context]] time]
    set result [::imarga::check::compare [::imarga::check::unseen_points $context $unseen $library] $time]
    set lines [list "unseen points of [dict get $context cell] at [dict get $context corner],\
        centre of $cells (bound ${bound_pct} % or ${bound_ps} ps, times in ns)"]
    lappend lines [format "%-24s %8s %8s %10s %10s %8s %s" arc slew load table ngspice error result]
    set last_slew [lindex [dict get $unseen slews] end]
    set last_load [lindex [dict get $unseen loads] end]
    set worst_last {}
    foreach row [dict get $result rows] {
        lassign $row arc slew load table simulated percent ok
        lappend lines [format "%-24s %8s %8s %10.5f %10.5f %7.2f%% %s" $arc $slew $load \
            $table $simulated $percent [expr {$ok ? "pass" : "MISS"}]]
        if {($slew == $last_slew || $load == $last_load)
            && ($worst_last eq "" || abs($percent) > abs([lindex $worst_last 5]))} {
            set worst_last $row
        }
    }
    set worst [dict get $result worst]
    lappend lines [format "worst: %s at (%s, %s) %.2f %%" {*}[lrange $worst 0 2] [lindex $worst 5]]
    lappend lines [format "worst in the last interval: %s at (%s, %s) %.2f %%" \
        {*}[lrange $worst_last 0 2] [lindex $worst_last 5]]
    lappend lines "points: [llength [dict get $result rows]]"
    lappend lines "result: [expr {[dict get $result pass] ? "pass" : "MISS"}]"
    return [dict create pass [dict get $result pass] text [join $lines \n] worst $worst]
}

# ==========================================================================
# Constraints at unseen points
# ==========================================================================

# Direct bisection at the centre of every constraint-table cell, against
# lookup in the written Liberty. Rows are arc, related slew, constrained
# slew ("-" for a pulse width), table value, direct value and its
# governing criterion.
proc ::imarga::check::constraint_points {context unseen library} {
    set cell [dict get $context cell]
    set points {}
    dict for {arc results} $unseen {
        set template [dict get $context cell_data template]
        set definition [::imarga::constraint::arc $template $arc]
        set pin [dict get $results pin]
        set related_pin [dict get $results related_pin]
        set pulse [::imarga::constraint::is_pulse $template $arc]
        foreach table [dict get $definition tables] {
            if {![dict exists $results tables $table]} {
                ::imarga::fail $context "unseen results of $arc have no $table"
            }
            set liberty [::imarga::libread::arc_table $library $cell $pin $related_pin \
                [dict get $definition timing_type] $table]
            set measured [dict get $results tables $table value]
            set governing [dict get $results tables $table governing]
            lassign [::imarga::constraint::variants $definition] plural singular
            if {$singular ne ""} {
                if {![dict exists $results tables $table $singular]} {
                    ::imarga::fail $context "unseen results of $arc $table have no $singular"
                }
                set governing [lmap row $governing variant_row [dict get $results tables $table $singular] {
                    lmap criterion $row variant $variant_row {string cat $criterion / $variant}
                }]
            }
            set label "$related_pin->$pin [dict get $definition timing_type] $table"
            if {$pulse} {
                foreach related [dict get $results index_1] value $measured criterion $governing {
                    set looked [::imarga::table::lookup1 [dict get $liberty index_1] \
                        [dict get $liberty rows] $related]
                    lappend points [list $label $related - $looked $value $criterion]
                }
                continue
            }
            foreach related [dict get $results index_1] row $measured criteria $governing {
                foreach constrained [dict get $results index_2] value $row criterion $criteria {
                    set looked [::imarga::table::lookup2 [dict get $liberty index_1] \
                        [dict get $liberty index_2] [dict get $liberty rows] $related $constrained]
                    lappend points [list $label $related $constrained $looked $value $criterion]
                }
            }
        }
    }
    return $points
}

# The error in ps of a table value against a simulated one, both in the
# library's unit of time seconds, the bound in ps (the larger of the
# percentage and the absolute bound) and whether the error lies within it.
# Constraints cross zero, so both are needed.
proc ::imarga::check::margin {table simulated time} {
    variable bound_pct
    variable bound_ps
    foreach value [list $table $simulated] {
        if {![::imarga::is_number $value]} {
            error "imarga: constraint value '$value' is not a number"
        }
    }
    set ps [expr {$time / 1e-12}]
    set error_ps [expr {($table - $simulated) * $ps}]
    set allowed_ps [expr {max($bound_pct / 100.0 * abs($simulated) * $ps, $bound_ps)}]
    return [list $error_ps $allowed_ps [expr {abs($error_ps) <= $allowed_ps}]]
}

# The worst row is the one nearest its bound, not the one with the
# largest percentage.
proc ::imarga::check::constraint_compare {points time} {
    if {[llength $points] == 0} {
        error "imarga: no unseen constraint point to compare"
    }
    set rows {}
    set worst {}
    set pass 1
    foreach point $points {
        lassign $point label related constrained table simulated criterion
        foreach value [list $table $simulated] {
            if {![::imarga::is_number $value]} {
                error "imarga: $label at ($related, $constrained): '$value' is not a number"
            }
        }
        lassign [::imarga::check::margin $table $simulated $time] error_ps allowed ok
        set share [expr {abs($error_ps) / $allowed}]
        set row [list $label $related $constrained $table $simulated $criterion $error_ps $share $ok]
        lappend rows $row
        if {!$ok} {
            set pass 0
        }
        if {$worst eq "" || $share > [lindex $worst 7]} {
            set worst $row
        }
    }
    return [dict create rows $rows worst $worst pass $pass]
}

proc ::imarga::check::constraint_report {context unseen liberty_path {cells "every cell"}} {
    variable bound_pct
    variable bound_ps
    if {![file exists $liberty_path]} {
        ::imarga::fail $context "Liberty $liberty_path is missing"
    }
    set library [::imarga::libread::parse [::imarga::read_file $liberty_path] $liberty_path]
    set time [dict get [::imarga::header::units [::imarga::measure::header $context]] time]
    set result [::imarga::within_job $context {
        ::imarga::check::constraint_compare [::imarga::check::constraint_points $context $unseen $library] $time
    }]
    set lines [list "unseen constraint points of [dict get $context cell] at [dict get $context corner],\
        centre of $cells of each table (bound ${bound_pct} % or ${bound_ps} ps, times in ns)"]
    lappend lines [format "%-44s %7s %7s %10s %10s %-17s %8s %6s %s" arc related constr \
        table bisection criterion "error ps" "share" result]
    foreach row [dict get $result rows] {
        lassign $row label related constrained table simulated criterion error_ps share ok
        lappend lines [format "%-44s %7s %7s %10.5f %10.5f %-17s %8.2f %6.2f %s" $label $related \
            $constrained $table $simulated $criterion $error_ps $share [expr {$ok ? "pass" : "MISS"}]]
    }
    set worst [dict get $result worst]
    lappend lines [format "worst: %s at (%s, %s) %.2f ps, %.2f of its bound" \
        {*}[lrange $worst 0 2] [lindex $worst 6] [lindex $worst 7]]
    lappend lines "points: [llength [dict get $result rows]]"
    lappend lines "result: [expr {[dict get $result pass] ? "pass" : "MISS"}]"
    return [dict create pass [dict get $result pass] text [join $lines \n] worst $worst]
}

# ==========================================================================
# Cases of single transients
# ==========================================================================

# Keys of a case file, each with whether its value is a list of numbers,
# and the keys that a case may leave out
variable ::imarga::check::case_keys {
    kit 0 corner 0 cell 0 arc 0 table 0 related 1 constrained 1 offsets_ps 1 pass_fail 1 history 0 state 0
    capture 0
}
variable ::imarga::check::case_optional {history state capture}
variable ::imarga::check::case_variants {history state}

# A case file holds one point of a constraint arc, offsets in ps and the
# pass-fail outcome expected at each, and for an arc with variants
# (::imarga::constraint::variants) the variant under its singular key:
# for a latch's setup or hold the history of the GATE low phase before
# it, for SCE's arcs the state of D and SCD, and for a pulse width the
# value it captures (1 or 0), whose offsets are widths. Lines that start
# with # are comments.
proc ::imarga::check::case_read {path} {
    variable case_keys
    if {![file exists $path]} {
        error "imarga: no case file $path"
    }
    set case {}
    set number 0
    foreach line [split [::imarga::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "imarga: $path line $number: expected a key and one value, got '$line'"
        }
        lassign $line key value
        if {![dict exists $case_keys $key]} {
            error "imarga: $path line $number: unknown key '$key' (known: [dict keys $case_keys])"
        }
        if {[dict exists $case $key]} {
            error "imarga: $path line $number: $key given twice"
        }
        if {[dict get $case_keys $key]} {
            foreach item $value {
                if {![::imarga::is_number $item]} {
                    error "imarga: $path line $number: $key holds '$item', not a number"
                }
            }
        }
        dict set case $key $value
    }
    foreach key [dict keys $case_keys] {
        if {![dict exists $case $key] && $key ni $::imarga::check::case_optional} {
            error "imarga: $path: no $key"
        }
    }
    if {[llength [dict get $case pass_fail]] != [llength [dict get $case offsets_ps]]} {
        error "imarga: $path: [llength [dict get $case pass_fail]] pass_fail outcomes for\
            [llength [dict get $case offsets_ps]] offsets"
    }
    foreach outcome [dict get $case pass_fail] {
        if {$outcome ni {0 1}} {
            error "imarga: $path: pass_fail outcome '$outcome' is not 0 or 1"
        }
    }
    foreach key {related constrained} {
        if {[llength [dict get $case $key]] != 1} {
            error "imarga: $path: $key must be one slew"
        }
    }
    return $case
}

# The variant of a case, given under the singular key of its arc's
# variants, or empty for an arc without. A variant under another key
# fails.
proc ::imarga::check::case_variant {case template} {
    lassign [::imarga::constraint::variants [::imarga::constraint::arc $template [dict get $case arc]]] - singular
    set variant ""
    foreach key $::imarga::check::case_variants {
        if {![dict exists $case $key]} {
            continue
        }
        if {$key ne $singular} {
            error "imarga: the case gives a $key, which arc [dict get $case arc] of template $template has not"
        }
        set variant [dict get $case $key]
    }
    return $variant
}

# The captured value of a pulse width's case, or empty for another arc.
# A pulse width's case must name it, and another arc's must not.
proc ::imarga::check::case_capture {case template} {
    set definition [::imarga::constraint::arc $template [dict get $case arc]]
    if {![dict exists $definition captures]} {
        if {[dict exists $case capture]} {
            error "imarga: the case gives a capture, which arc [dict get $case arc] of template $template has not"
        }
        return ""
    }
    if {![dict exists $case capture] || [dict get $case capture] ni [dict get $definition captures]} {
        error "imarga: a case of [dict get $case arc] names the value it captures,\
            one of [join [dict get $definition captures] " or "]"
    }
    return [dict get $case capture]
}

# The report of a case from the outcomes of its offsets (seconds), as
# ::imarga::constraint::offsets returns them, and the output's final
# level (0 or 1). Each offset's stray maxima are printed beside the band.
proc ::imarga::check::case_report {case outcomes vdd after} {
    set band [expr {$::imarga::constraint::level_tolerance * $vdd}]
    set pass 1
    set variant ""
    foreach {key words} {history "after the %s history" state "in the %s state" capture "capturing %s"} {
        if {[dict exists $case $key]} {
            set variant " [format $words [dict get $case $key]]"
        }
    }
    set lines [list "Case of [dict get $case cell] at [dict get $case corner], [dict get $case arc]\
        [dict get $case table] at ([dict get $case related], [dict get $case constrained])$variant,\
        band [format %.1f [expr {$band * 1e3}]] mV:" "" \
        "| offset (ps) | expected pass-fail | pass-fail | push-out | stray from the final level (mV) |" \
        "|---|---|---|---|---|"]
    foreach offset [dict get $case offsets_ps] expected [dict get $case pass_fail] {
        set found [lsearch -all -inline -not -exact [lmap key [dict keys $outcomes] {
            expr {abs($key - $offset * 1e-12) < 1e-18 ? $key : ""}
        }] ""]
        if {[llength $found] != 1} {
            error "imarga: the case has no outcome at $offset ps"
        }
        set outcome [dict get $outcomes [lindex $found 0]]
        if {![dict exists $outcome values] || ![dict exists $outcome pass_fail]} {
            error "imarga: the outcome at $offset ps has no measured values or no pass-fail"
        }
        set values [dict get $outcome values]
        set strays {}
        foreach {prefix level} [list q $after qn [expr {1 - $after}]] {
            if {[dict exists $values ${prefix}_stray]} {
                lappend strays "$prefix [format %.1f [expr {abs([dict get $values ${prefix}_stray] - $level * $vdd) * 1e3}]]"
            }
        }
        set got [dict get $outcome pass_fail]
        if {$got != $expected} {
            set pass 0
        }
        lappend lines [format "| %s | %s | %s | %s | %s |" $offset $expected $got \
            [expr {[dict exists $outcome push_out] ? [dict get $outcome push_out] : "na"}] \
            [expr {[llength $strays] ? [join $strays ", "] : "not measured"}]]
    }
    lappend lines "" [expr {$pass ? "PASS: every offset gave its expected pass-fail outcome"
        : "FAIL: an offset gave another pass-fail outcome than expected"}]
    return [dict create pass $pass text [join $lines \n]]
}
