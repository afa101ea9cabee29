# ==========================================================================
# report.tcl  Short committed reports of the checks
# ==========================================================================

namespace eval ::imarga::report {
    # Lines of a cell's second-method report that the accuracy report
    # keeps: the figures of every deck and the pin energy bench's edges,
    # each with the line that closes its deck
    variable second_patterns {
        ^figure ^constraints ^D ^leakage ^setup ^hold ^scan_ ^enable_
        ^recovery ^removal ^min_pulse_width {^\S+->} {^Q_N at}
        {^\S+ (rise|fall), .* \(fJ\)} {^pin energies}
    }
}

# Lines of a check report that match the patterns. A report must end in
# a pass, except a check of one cell in the full run, whose miss the miss
# list reads and which leaves the cell out of the product library.
proc ::imarga::report::lines {path patterns {miss refused}} {
    if {![file exists $path]} {
        error "imarga: report $path is missing"
    }
    set found {}
    foreach line [split [::imarga::read_file $path] \n] {
        foreach pattern $patterns {
            if {[regexp -- $pattern $line]} {
                lappend found $line
                break
            }
        }
    }
    if {$found eq ""} {
        error "imarga: report $path has no line matching $patterns"
    }
    set text [::imarga::read_file $path]
    if {$miss eq "recorded" && [regexp -line {^result: MISS$} $text]} {
        lappend found "result: MISS, so the cell is left out of the product library"
        return $found
    }
    if {![regexp -line {^result: pass$} $text]} {
        error "imarga: report $path does not end in a pass"
    }
    return $found
}

# The cells of a report: every cell of the kit, or those given, each of
# which must be a cell of the kit.
proc ::imarga::report::cells {kit_data cells} {
    if {[llength $cells] == 0} {
        return [list {*}[dict get $kit_data cells]]
    }
    foreach cell $cells {
        if {$cell ni [dict get $kit_data cells]} {
            error "imarga: $cell is not a cell of kit [dict get $kit_data name]"
        }
    }
    return [list {*}$cells]
}

# The option that names a subset of the kit's cells, as the command line
# takes it, or nothing for every cell.
proc ::imarga::report::cells_option {kit_data cells} {
    if {[list {*}$cells] eq [list {*}[dict get $kit_data cells]]} {
        return ""
    }
    return "-cells \"$cells\" "
}

# The file of a report of some cells of a kit only, named for them.
proc ::imarga::report::file_name {kit name cells} {
    set kit_data [::imarga::kit::load $kit]
    set cells [::imarga::report::cells $kit_data $cells]
    if {$cells eq [list {*}[dict get $kit_data cells]]} {
        return $name.md
    }
    return ${name}_[join $cells _].md
}

# A corner above the models' temperature range is marked extrapolated.
proc ::imarga::report::corner_label {kit_data corner} {
    if {![dict exists $kit_data corners $corner]} {
        error "imarga: kit [dict get $kit_data name] has no corner $corner"
    }
    if {[dict get $kit_data corners $corner temp] > [dict get $kit_data model_max_temp]} {
        return "$corner (extrapolated)"
    }
    return $corner
}

proc ::imarga::report::commit {} {
    if {[catch {exec git -C $::imarga::root rev-parse --short HEAD} hash]} {
        error "imarga: the commit of the report cannot be read: $hash"
    }
    if {![catch {exec git -C $::imarga::root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append hash " with uncommitted changes"
    }
    return $hash
}

# ==========================================================================
# Accuracy
# ==========================================================================

# Gathers the unseen-point, path, mapping and second-method reports of a
# kit with signoff's figures. A missing report or section stops it.
proc ::imarga::report::accuracy {kit corners config {cells {}} {unseen every}} {
    package require json
    switch -- $unseen {
        every { set prefix unseen }
        last  { set prefix unseen_last }
        default { error "imarga: unseen points '$unseen' are neither every nor last" }
    }
    set kit_data [::imarga::kit::load $kit]
    set cells [::imarga::report::cells $kit_data $cells]
    set reports [file join $::imarga::root build reports $kit]
    set signoff_name [file rootname [file tail $config]]
    set signoff_json [file join $::imarga::root build signoff $signoff_name report.json]
    if {![file exists $signoff_json]} {
        error "imarga: signoff report $signoff_json is missing"
    }
    set signoff [::json::json2dict [::imarga::read_file $signoff_json]]
    if {[dict get $signoff verdict] ni {PASS OPEN}} {
        error "imarga: signoff verdict of $signoff_name is [dict get $signoff verdict]"
    }

    set labels {}
    foreach corner $corners {
        dict set labels $corner [::imarga::report::corner_label $kit_data $corner]
    }

    set text {}
    lappend text "# Accuracy of $kit"
    lappend text ""
    set option [expr {$unseen eq "every" ? "" : "-unseen $unseen "}]
    lappend text "Generated by \`bin/imarga report accuracy [::imarga::report::cells_option $kit_data $cells]$option$kit $config [join $corners]\` from the check reports under build/reports/$kit and the signoff report of $config, at commit [::imarga::report::commit]."
    lappend text ""
    lappend text "## 1. Kit median"
    lappend text ""
    lappend text "The median error against the kit's own tables comes from \`signoff run $config\` (its reference check), which ended [dict get $signoff verdict]."
    lappend text ""
    lappend text "| figure | value (%) |"
    lappend text "|---|---|"
    dict for {figure value} [dict get $signoff figures] {
        if {[string match kit_median_error_* $figure]} {
            lappend text "| $figure | [format %.2f $value] |"
        }
    }
    lappend text ""
    lappend text "Corners that the kit does not ship are not compared by that check. A corner marked extrapolated lies above [dict get $kit_data model_max_temp] C, outside the range over which the device models were fitted."

    lappend text ""
    lappend text "## 2. Delay and slew at unseen points"
    lappend text ""
    lappend text "Direct ngspice at cell centres of every delay and slew table, against bilinear lookup in the written Liberty (bound 5 % or 2 ps). \`make characterise\` simulates the centre of every cell, and \`make test\` the centre of the last cell, which lies off the grid in both axes and in the last interval. Each row names the set that was run."
    lappend text ""
    lappend text "| corner | cell | summary |"
    lappend text "|---|---|---|"
    foreach corner $corners {
        foreach cell $cells {
            set rows [::imarga::report::unseen_rows [file join $reports $corner $cell] \
                $prefix "unseen points" [dict get $labels $corner] $cell]
            if {[llength $rows] == 0} {
                error "imarga: no unseen-point report of $cell at $corner"
            }
            lappend text {*}$rows
        }
    }

    lappend text ""
    lappend text "## 3. Constraints at unseen points"
    lappend text ""
    lappend text "Direct bisection at cell centres of every constraint table, against lookup in the written Liberty (bound 5 % or 2 ps). The worst point is the one nearest its bound. \`make characterise\` bisects the centre of every cell at every corner, and \`make test\` the centre of the last cell of each table that CI builds. Each row names the set that was run."
    lappend text ""
    lappend text "| corner | cell | summary |"
    lappend text "|---|---|---|"
    foreach corner $corners {
        foreach cell $cells {
            set rows [::imarga::report::unseen_rows [file join $reports $corner $cell] \
                ${prefix}_constraints "unseen constraint points" [dict get $labels $corner] $cell]
            if {[llength $rows] == 0} {
                set liberty [::imarga::liberty::path $kit $corner]
                if {![file exists $liberty] || [regexp {timing_type : (setup|hold|recovery|removal|min_pulse_width)} \
                        [::imarga::read_file $liberty]]} {
                    error "imarga: no unseen constraint report of $cell at $corner"
                }
                set rows [list "| [dict get $labels $corner] | $cell | not run: the Liberty of this corner was written without constraint tables |"]
            }
            lappend text {*}$rows
        }
    }

    lappend text ""
    lappend text "## 4. Timed flop-to-flop path"
    lappend text ""
    lappend text "Arrival at the second flop's D pin in OpenSTA with the written Liberty, by hand from the same tables, and in ngspice (bound 10 %). The setup slack at the second flop follows, from OpenSTA and from the least period at which ngspice still captures, by the more pessimistic of the two criteria (bound 10 % of that period). Times are in ns."
    lappend text ""
    foreach corner $corners {
        lappend text "At [dict get $labels $corner]:"
        lappend text ""
        lappend text "\`\`\`"
        foreach line [::imarga::report::lines [file join $reports $corner path.txt] {^clock ^edge ^rise ^fall ^worst ^setup ^criteria}] {
            lappend text $line
        }
        lappend text "\`\`\`"
        lappend text ""
    }

    lappend text "## 5. Timed flop-to-latch-to-flop paths"
    lappend text ""
    lappend text "The kit's flop launches into its latch and the latch into a second flop. In the transparent path GATE is high while the data passes, so the latch's D to Q arc is timed. In the closed path GATE opens after the data has reached the latch, so its GATE to Q arc and its setup at GATE's closing edge are timed. Arrivals at the latch's D and the second flop's D are compared as in section 4, and where the Liberty has constraint tables so are the setup slacks at the second flop and at the latch's closing edge. Times are in ns."
    lappend text ""
    set latches [lmap cell $cells {
        expr {[dict get [::imarga::kit::load_cell $cell] template] eq "latch" ? $cell : [continue]}
    }]
    if {[llength $latches] == 0} {
        lappend text "Not run: the libraries of this report hold no latch, so neither this path nor the mapping of section 6 can be built on them."
        lappend text ""
        set corners_with_latch {}
    } else {
        set corners_with_latch $corners
    }
    foreach corner $corners_with_latch {
        lappend text "At [dict get $labels $corner]:"
        lappend text ""
        lappend text "\`\`\`"
        foreach line [::imarga::report::lines [file join $reports $corner latch_path.txt] \
                {^transparent ^closed {^sta path} ^lat/D ^ff2/D ^worst {^edge } {^rise } {^fall }}] {
            lappend text $line
        }
        lappend text "\`\`\`"
        lappend text ""
    }

    lappend text "## 6. Mapping"
    lappend text ""
    lappend text "Yosys maps tests/cases/small_design.v, with its reset flops, a capture flop without reset and its latch, onto each written library. A sequential cell that receives no flop or latch is named with the reason that Yosys gave."
    lappend text ""
    lappend text "| corner | result |"
    lappend text "|---|---|"
    if {[llength $corners_with_latch] == 0} {
        lappend text "| [join [dict values $labels] {, }] | not run: no latch in these libraries (section 5) |"
    }
    foreach corner $corners_with_latch {
        set lines [::imarga::report::lines [file join $reports $corner mapping.txt] \
            {^design ^mapped {^\s+\S+\s+(flop|latch)\s+\d+$} ^unused {^\s+\S+\s+(flop|latch)\s+0\s+\S} ^unmapped}]
        lappend text "| [dict get $labels $corner] | [join [lmap line $lines {regsub -all {\s+} $line " "}] {, }] |"
    }

    lappend text ""
    lappend text "## 7. Second methods"
    lappend text ""
    lappend text "Figures that signoff judges only roughly, against a second simulation (bound 10 %). Setup, hold, recovery, removal and the three pulse widths at one point come from two decks written apart from the product's templates, each with its own stimulus and bisection (bound 5 % or 2 ps). Where a corner's Liberty has no constraint tables, the product's side is its search at that point alone. Q_N's delays and transitions at one grid point come from a third such deck (bound 2 %). A latch takes one deck of its own for its D to Q delays (bound 2 %), its closing-edge setup and hold and its GATE pulse width, with its capacitance and leakage decks holding GATE low. A flop's pin energy bench times CLK's edges in every state of the cell, and a scan flop's SCE with CLK high in each state of D and SCD, against the Liberty read by its when conditions in the state before each edge, with the arc of each output the edge switches (short by at most 5 % or 0.5 fJ, over by at most 1.35 times or 0.5 fJ)."
    foreach corner $corners {
        foreach cell $cells {
            set path [file join $reports $corner $cell second.txt]
            if {![file exists $path]} {
                continue
            }
            lappend text ""
            lappend text "At [dict get $labels $corner], $cell:"
            lappend text ""
            lappend text "\`\`\`"
            foreach line [::imarga::report::lines $path $::imarga::report::second_patterns recorded] {
                lappend text $line
            }
            lappend text "\`\`\`"
        }
    }
    return "[join $text \n]\n"
}

# Table rows of one unseen-point report of one cell at one corner, each
# line without its title's cell and corner, or none where it did not run.
# A report of the other set of points, left by an earlier run, is never
# read.
proc ::imarga::report::unseen_rows {folder name title label cell} {
    set path [file join $folder $name.txt]
    if {![file exists $path]} {
        return {}
    }
    set rows {}
    foreach line [::imarga::report::lines $path {^unseen ^worst ^points} recorded] {
        regsub "^$title of \\S+ at \\S+, " $line "" line
        lappend rows "| $label | $cell | $line |"
    }
    return $rows
}

# ==========================================================================
# Constraints
# ==========================================================================

proc ::imarga::report::cell_value {value} {
    if {$value eq "na"} {
        return "not applicable"
    }
    if {![::imarga::is_number $value]} {
        error "imarga: constraint value '$value' is not a number"
    }
    return [format %.4f $value]
}

# Both criteria per point of every constraint table, and the one that set
# the Liberty value, from the results of the constraint stages.
proc ::imarga::report::constraints {kit corners {cells {}} {chosen all}} {
    set kit_data [::imarga::kit::load $kit]
    set cells [::imarga::report::cells $kit_data $cells]
    set text {}
    lappend text "# Constraints of $kit"
    lappend text ""
    set option [expr {$chosen eq "all" ? "" : "-arcs \"$chosen\" "}]
    lappend text "Generated by \`bin/imarga report constraints [::imarga::report::cells_option $kit_data $cells]$option$kit [join $corners]\` from the results of the constraint stages in build/run/$kit/, at commit [::imarga::report::commit]."
    lappend text ""
    lappend text "Each value is found by bisection to 0.5 ps under two criteria where both apply. Push-out passes while the clock-to-Q delay, or for a latch's setup the D-to-Q delay of the data edge, is at most 110 % of its reference, which is taken with the constrained edge 10 reference delays away. Pass-fail passes while every output ends within 10 % of vdd of its expected level, and for hold and removal never strays further from it. The Liberty value is the larger of the two, and its criterion is said to govern. A latch is checked at GATE's closing edge, and its hold has pass-fail only, because Q does not switch when the hold is met. Each latch point is searched after two histories of the GATE low phase before it, one that held the value before the event (held) and one that held the opposite value while D moved, so that GATE's opening wrote it (written), and the Liberty value is the larger of the two. SCE's setup and hold of a scan flop are searched in both states where SCE's edge changes the captured value, D low with SCD high (data_low) and D high with SCD low (data_high), and the Liberty value, written without a when condition, is the larger of the two. Times are in ns, slews are Liberty slews, and the reference delay and transients count the runs of the point."
    set section 0
    foreach corner $corners {
        set label [::imarga::report::corner_label $kit_data $corner]
        foreach cell $cells {
            incr section
            lappend text ""
            lappend text "## $section. $cell at $label"
            lappend text ""
            lappend text "The runs of each arc are listed below. A predicted bracket is 16 ps wide around the value that three searched neighbours or two on a line predict, and it hits when it brackets without widening."
            lappend text ""
            lappend text [::imarga::report::bench_head]
            set arcs {}
            set template [dict get [::imarga::kit::load_cell $cell] template]
            foreach arc [::imarga::constraint::arcs $template] {
                if {$chosen ne "all" && $arc ni $chosen} {
                    continue
                }
                set path [file join $::imarga::root build run $kit $corner $cell $arc results.tcl]
                if {![file exists $path]} {
                    error "imarga: constraint results $path are missing"
                }
                set results [::imarga::read_file $path]
                dict set arcs $arc $results
                lappend text [::imarga::report::bench_row $arc [::imarga::report::search_figures $template $arc $results]]
            }
            if {[dict size $arcs] == 0} {
                error "imarga: $cell has none of the constraint arcs $chosen"
            }
            dict for {arc results} $arcs {
                set pulse [::imarga::constraint::is_pulse $template $arc]
                foreach table [dict get [::imarga::constraint::arc $template $arc] tables] {
                    set data [dict get $results tables $table]
                    lappend text ""
                    lappend text "[dict get $results related_pin] to [dict get $results pin],\
                        [dict get $results timing_type] $table:"
                    lappend text ""
                    if {$pulse} {
                        foreach name {capture_one capture_zero captured} {
                            if {![dict exists $data $name]} {
                                error "imarga: the $arc $table results have no $name"
                            }
                        }
                        lappend text "| pulse slew | capturing a one | capturing a zero | Liberty | transients |"
                        lappend text "|---|---|---|---|---|"
                        foreach related [dict get $results index_1] i [::imarga::report::range [llength [dict get $results index_1]]] {
                            lappend text [format "| %s | %s | %s | %s | %s |" $related \
                                {*}[lmap name {capture_one capture_zero value} {
                                    ::imarga::report::cell_value [lindex [dict get $data $name] $i]
                                }] [lindex [dict get $data transients] $i]]
                        }
                        continue
                    }
                    set definition [::imarga::constraint::arc $template $arc]
                    lassign [::imarga::constraint::variants $definition] plural singular variants
                    set names {push_out pass_fail}
                    set head "| related slew | constrained slew | push-out | pass-fail |"
                    if {[llength $variants]} {
                        set names {}
                        set head "| related slew | constrained slew |"
                        foreach variant $variants {
                            lappend names push_out_$variant pass_fail_$variant
                            append head " push-out, $variant | pass-fail, $variant |"
                        }
                        if {![dict exists $data $singular]} {
                            error "imarga: the $arc $table results have no $singular"
                        }
                    }
                    lappend names value
                    append head " Liberty | governs | reference delay | transients |"
                    lappend text $head
                    lappend text "|[string repeat ---| [expr {[llength $names] + 5}]]"
                    foreach related [dict get $results index_1] i [::imarga::report::range [llength [dict get $results index_1]]] {
                        foreach constrained [dict get $results index_2] j [::imarga::report::range [llength [dict get $results index_2]]] {
                            set values {}
                            foreach name $names {
                                if {![dict exists $data $name]} {
                                    error "imarga: the $arc $table results have no $name"
                                }
                                lappend values [::imarga::report::cell_value [lindex [dict get $data $name] $i $j]]
                            }
                            set governs [string map {_ -} [lindex [dict get $data governing] $i $j]]
                            if {[llength $variants]} {
                                append governs ", [lindex [dict get $data $singular] $i $j]"
                            }
                            lappend text "| [join [list $related $constrained {*}$values $governs \
                                [::imarga::report::cell_value [lindex [dict get $data reference] $i $j]] \
                                [lindex [dict get $data transients] $i $j]] { | }] |"
                        }
                    }
                }
            }
        }
    }
    return "[join $text \n]\n"
}

# ==========================================================================
# Bench
# ==========================================================================

# Points, transients and searches of one constraint stage, with per
# bracket kind the number of searches, those that bracketed without
# widening and the widenings.
proc ::imarga::report::search_figures {template arc results} {
    set pulse [::imarga::constraint::is_pulse $template $arc]
    foreach key {transients seconds} {
        if {![dict exists $results $key] || ![::imarga::is_number [dict get $results $key]]} {
            error "imarga: the $arc results have no number for $key"
        }
    }
    set figures [dict create points 0 transients [dict get $results transients] \
        seconds [dict get $results seconds] kinds {}]
    foreach table [dict get [::imarga::constraint::arc $template $arc] tables] {
        if {![dict exists $results tables $table search]} {
            error "imarga: the $arc results hold no bracket record of $table (made before brackets were recorded)"
        }
        set searches [dict get $results tables $table search]
        if {!$pulse} {
            set searches [concat {*}$searches]
        }
        foreach point $searches {
            dict incr figures points
            dict for {criterion search} $point {
                foreach key {kind widenings} {
                    if {![dict exists $search $key]} {
                        error "imarga: the $arc $table search of $criterion has no $key"
                    }
                }
                set kind [dict get $search kind]
                set widenings [dict get $search widenings]
                if {![string is integer -strict $widenings] || $widenings < 0} {
                    error "imarga: the $arc $table search of $criterion has widenings '$widenings'"
                }
                dict update figures kinds kinds {
                    foreach {key add} [list searches 1 hits [expr {$widenings == 0}] widenings $widenings] {
                        dict set kinds $kind $key [expr {[dict exists $kinds $kind $key]
                            ? [dict get $kinds $kind $key] + $add : $add}]
                    }
                }
            }
        }
    }
    if {[dict get $figures points] == 0} {
        error "imarga: the $arc results hold no point"
    }
    return $figures
}

# The largest change between two searches of one arc's tables, per
# criterion and for the written value, in the library's time unit, with
# the table and point where it lies. Both must hold the same tables on
# the same slews, and a criterion that does not apply (na) in one must not
# apply in the other.
proc ::imarga::report::changes {template arc before after} {
    set pulse [::imarga::constraint::is_pulse $template $arc]
    foreach key [expr {$pulse ? {index_1} : {index_1 index_2}}] {
        foreach side {before after} {
            if {![dict exists [set $side] $key]} {
                error "imarga: the $side results of $arc have no $key"
            }
        }
        if {[dict get $before $key] ne [dict get $after $key]} {
            error "imarga: the $arc results were searched on other slews ($key\
                [dict get $before $key] against [dict get $after $key])"
        }
    }
    set largest {}
    foreach table [dict get [::imarga::constraint::arc $template $arc] tables] {
        foreach name {push_out pass_fail value} {
            foreach side {before after} {
                if {![dict exists [set $side] tables $table $name]} {
                    error "imarga: the $side results of $arc have no $table $name"
                }
            }
            set old [dict get $before tables $table $name]
            set new [dict get $after tables $table $name]
            if {!$pulse} {
                set old [concat {*}$old]
                set new [concat {*}$new]
            }
            if {[llength $old] != [llength $new]} {
                error "imarga: the $arc $table $name tables hold [llength $old] and [llength $new] values"
            }
            set index 0
            foreach a $old b $new {
                if {$a eq "na" || $b eq "na"} {
                    if {$a ne $b} {
                        error "imarga: the $arc $table $name value is '$a' before and '$b' after"
                    }
                    incr index
                    continue
                }
                foreach value [list $a $b] {
                    if {![::imarga::is_number $value]} {
                        error "imarga: the $arc $table $name value '$value' is not a number"
                    }
                }
                set change [expr {$b - $a}]
                if {![dict exists $largest $name] || abs($change) > abs([dict get $largest $name change])} {
                    set columns [expr {$pulse ? 1 : [llength [dict get $after index_2]]}]
                    set related [lindex [dict get $after index_1] [expr {$index / $columns}]]
                    set constrained [expr {$pulse ? "-" : [lindex [dict get $after index_2] [expr {$index % $columns}]]}]
                    dict set largest $name [dict create change $change table $table \
                        related $related constrained $constrained]
                }
                incr index
            }
        }
    }
    return $largest
}

# Points, transients per point and the largest change of every constraint
# arc of one cell at one corner, searched in two checkouts: before the
# predicted brackets and after them (this one, unless another is given).
proc ::imarga::report::comparison {kit corner cell before_root {after_root ""}} {
    if {$after_root eq ""} {
        set after_root $::imarga::root
    }
    set kit_data [::imarga::kit::load $kit]
    set template [dict get [::imarga::kit::load_cell $cell] template]
    set time [dict get [::imarga::header::units [::imarga::measure::header \
        [::imarga::kit::context $kit $corner $cell report]]] time]
    set text {}
    lappend text "# Constraint search of $cell at [::imarga::report::corner_label $kit_data $corner], before and after"
    lappend text ""
    set described {}
    foreach root [list $before_root $after_root] {
        if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
            lappend described "$root (not a git checkout)"
        } else {
            lappend described "$root (at $hash)"
        }
    }
    lappend text "Generated by \`bin/imarga report comparison $kit $corner $cell $before_root $after_root\` at commit [::imarga::report::commit], from the constraint stages under build/run/$kit/$corner/$cell/ of [lindex $described 0], searched before the predicted brackets, and of [lindex $described 1], searched with them. Changes are after less before, in ps, and the point is (related, constrained slew)."
    lappend text ""
    lappend text "| arc | points | transients before | after | per point before | after | predicted hits | widenings | largest change of the written value | largest change of a criterion |"
    lappend text "|---|---|---|---|---|---|---|---|---|---|"
    foreach arc [::imarga::constraint::arcs $template] {
        set sides {}
        foreach side {before after} root [list $before_root $after_root] {
            set path [file join $root build run $kit $corner $cell $arc results.tcl]
            if {![file exists $path]} {
                error "imarga: constraint results $path are missing"
            }
            dict set sides $side [::imarga::read_file $path]
        }
        set figures [::imarga::report::search_figures $template $arc [dict get $sides after]]
        set points [dict get $figures points]
        set before_transients [dict get $sides before transients]
        set largest [::imarga::report::changes $template $arc [dict get $sides before] [dict get $sides after]]
        set cells {}
        foreach names {value {push_out pass_fail}} {
            set worst ""
            foreach name $names {
                if {[dict exists $largest $name] && ($worst eq ""
                        || abs([dict get $largest $name change]) > abs([dict get $worst change]))} {
                    set worst [dict get $largest $name]
                    dict set worst name $name
                }
            }
            lappend cells [format "%+.2f (%s %s at %s, %s)" [expr {[dict get $worst change] * $time / 1e-12}] \
                [dict get $worst table] [string map {_ -} [dict get $worst name]] \
                [dict get $worst related] [dict get $worst constrained]]
        }
        set widenings 0
        dict for {kind counts} [dict get $figures kinds] {
            incr widenings [dict get $counts widenings]
        }
        lappend text [format "| %s | %d | %d | %d | %.1f | %.1f | %s | %d | %s | %s |" $arc $points \
            $before_transients [dict get $figures transients] \
            [expr {double($before_transients) / $points}] \
            [expr {double([dict get $figures transients]) / $points}] \
            [::imarga::report::hits $figures {plane row column}] $widenings {*}$cells]
    }
    return "[join $text \n]\n"
}

# Hits over searches of the kinds given, as "hits/searches", or "none".
proc ::imarga::report::hits {figures kinds} {
    set hits 0
    set searches 0
    foreach kind $kinds {
        if {[dict exists $figures kinds $kind]} {
            incr hits [dict get $figures kinds $kind hits]
            incr searches [dict get $figures kinds $kind searches]
        }
    }
    if {$searches == 0} {
        return none
    }
    return [format "%d/%d (%.0f %%)" $hits $searches [expr {100.0 * $hits / $searches}]]
}

proc ::imarga::report::bench_head {} {
    return "| arc | points | transients | per point | predicted hits | interpolated hits | widenings | wall time (s) |\n|---|---|---|---|---|---|---|---|"
}

proc ::imarga::report::bench_row {arc figures} {
    set widenings 0
    dict for {kind counts} [dict get $figures kinds] {
        incr widenings [dict get $counts widenings]
    }
    return [format "| %s | %d | %d | %.1f | %s | %s | %d | %.1f |" $arc [dict get $figures points] \
        [dict get $figures transients] \
        [expr {double([dict get $figures transients]) / [dict get $figures points]}] \
        [::imarga::report::hits $figures {plane row column}] \
        [::imarga::report::hits $figures {interpolated}] $widenings [dict get $figures seconds]]
}

# Every constraint stage of a kit under build/run, per corner and cell:
# the tables, the unseen points and the point stages.
proc ::imarga::report::bench {kit} {
    set kit_data [::imarga::kit::load $kit]
    set text {}
    lappend text "# Constraint searches of $kit"
    lappend text ""
    lappend text "Generated by \`bin/imarga report bench $kit\` from every constraint stage found under build/run/$kit/, at commit [::imarga::report::commit]. A predicted bracket is 16 ps wide around the value that three searched neighbours or two on a line predict, an interpolated one 8 ps wide around the table's value at an unseen point, and either hits when it brackets without widening."
    set found 0
    foreach corner [dict keys [dict get $kit_data corners]] {
        foreach cell [dict get $kit_data cells] {
            set template [dict get [::imarga::kit::load_cell $cell] template]
            set rows {}
            foreach arc [::imarga::constraint::arcs $template] {
                foreach prefix {"" unseen_ unseen_last_ point_} {
                    set path [file join $::imarga::root build run $kit $corner $cell $prefix$arc results.tcl]
                    if {[file exists $path]} {
                        lappend rows [::imarga::report::bench_row $prefix$arc \
                            [::imarga::report::search_figures $template $arc [::imarga::read_file $path]]]
                    }
                }
            }
            if {[llength $rows] > 0} {
                incr found
                lappend text "" "## $cell at [::imarga::report::corner_label $kit_data $corner]" ""
                lappend text [::imarga::report::bench_head] {*}$rows
            }
        }
    }
    if {!$found} {
        error "imarga: no constraint stage of $kit under build/run/$kit"
    }
    return "[join $text \n]\n"
}

proc ::imarga::report::range {count} {
    set indices {}
    for {set i 0} {$i < $count} {incr i} {
        lappend indices $i
    }
    return $indices
}

# ==========================================================================
# Governing criteria of the hold tables
# ==========================================================================

# Letters of the criteria and of the variants (a latch's histories, the
# states of SCE's arcs, D's level in each) in the governing table
variable ::imarga::report::criterion_letters {push_out P pass_fail F}
variable ::imarga::report::variant_letters {held H written W data_low 0 data_high 1}

# One line per hold table of every cell at every corner: corner, cell,
# arc, table, the related and constrained slews, and per related slew a
# word of one letter per constrained slew naming the criterion that set
# the point, then for an arc with variants the same words naming the
# variant that set it ("-" for an arc without). The hold-margin method
# judges every sample at a point by that criterion and variant alone, so
# the later targets read this table. With cells given, the lines of other
# cells are kept from the committed table, and with arcs given too, so
# are the lines of the given cells' other arcs.
proc ::imarga::report::governing {kit corners {cells {}} {arcs {}}} {
    set kit_data [::imarga::kit::load $kit]
    set lines {}
    set kept {}
    set kept_line {}
    if {[llength $arcs] && [llength $cells] == 0} {
        error "imarga: the governing table keeps other arcs' lines only for the cells given"
    }
    if {[llength $cells] == 0} {
        set inputs [::imarga::handoff::comment .txt \
            [::imarga::handoff::inputs governing $kit [dict get $kit_data cells]]]
    } else {
        set path [file join $::imarga::root liberty $kit imarga_[string map {- _} $kit]_hold_governing.txt]
        if {![file exists $path]} {
            error "imarga: the governing table [::imarga::relative $path] is missing"
        }
        set text [::imarga::read_file $path]
        set kept [lsearch -all -inline -not -regexp [split [string trim $text] \n] {^#|^\s*$}]
        set others [expr {[llength $arcs] ? " and of the hold arcs of [join $cells] other than [join $arcs]" : ""}]
        set kept_line [list "# The lines of other cells$others are kept from the table\
            [::imarga::calibrate::generated_commit $path], and so are its Input lines."]
        set inputs [lsearch -all -inline -regexp [split $text \n] {^# Input }]
    }
    foreach corner $corners {
        if {![dict exists $kit_data corners $corner]} {
            error "imarga: kit $kit has no corner $corner"
        }
        foreach cell [dict get $kit_data cells] {
            if {[llength $cells] && $cell ni $cells} {
                set found [lsearch -all -inline -glob $kept "$corner $cell *"]
                if {[llength $found] == 0} {
                    error "imarga: the committed governing table has no line of $cell at $corner to keep"
                }
                lappend lines {*}$found
                continue
            }
            set template [dict get [::imarga::kit::load_cell $cell] template]
            foreach arc [::imarga::constraint::arcs $template] {
                set definition [::imarga::constraint::arc $template $arc]
                if {![string match hold_* [dict get $definition timing_type]]} {
                    continue
                }
                if {[llength $arcs] && $arc ni $arcs} {
                    set found [lsearch -all -inline -glob $kept "$corner $cell $arc *"]
                    if {[llength $found] != [llength [dict get $definition tables]]} {
                        error "imarga: the committed governing table has [llength $found] lines of\
                            $cell $arc at $corner to keep, not [llength [dict get $definition tables]]"
                    }
                    lappend lines {*}$found
                    continue
                }
                set path [file join $::imarga::root build run $kit $corner $cell $arc results.tcl]
                if {![file exists $path]} {
                    error "imarga: no $arc results of $cell at $corner ($path)"
                }
                set results [::imarga::read_file $path]
                lassign [::imarga::constraint::variants $definition] plural singular
                foreach table [dict get $definition tables] {
                    lappend lines [::imarga::report::governing_line "$cell at $corner" $results $arc $table \
                        [list $corner $cell $arc $table] $singular]
                }
            }
        }
    }
    set head [list "# Governing criterion of every hold point of $kit, P push-out and F pass-fail,\
        one word per related slew and one letter per constrained slew, and of a latch the\
        governing history of its GATE low phase, H held and W written, and of SCE's arcs the\
        governing state, 0 for D low with SCD high and 1 for D high with SCD low." \
        "# Generated by bin/imarga report governing [expr {[llength $cells] ? "-cells \"[join $cells]\" " : ""}][expr {[llength $arcs] ? "-arcs \"[join $arcs]\" " : ""}]$kit\
        [join $corners] from the stage results of make characterise, at commit [::imarga::report::commit]." \
        {*}$kept_line {*}$inputs \
        "# corner cell arc table related_slews constrained_slews criteria histories"]
    return "[join [concat $head $lines] \n]\n"
}

# One line of the governing table: the given leading words, the slews of
# both axes and one word of criterion letters per related slew, then for
# an arc with variants, named by their singular (history or state), one
# word of variant letters per related slew, and "-" for an arc without.
proc ::imarga::report::governing_line {where results arc table leading {singular ""}} {
    variable criterion_letters
    foreach key {index_1 index_2} {
        if {![dict exists $results $key]} {
            error "imarga: the $arc results of $where have no $key"
        }
    }
    if {![dict exists $results tables $table governing]} {
        error "imarga: the $arc results of $where have no governing $table"
    }
    set words [::imarga::report::letter_words $where $results $arc $table governing \
        $criterion_letters criterion]
    set variants -
    if {$singular ne ""} {
        if {![dict exists $results tables $table $singular]} {
            error "imarga: the $arc $table results of $where record no $singular"
        }
        set variants [::imarga::report::letter_words $where $results $arc $table $singular \
            $::imarga::report::variant_letters $singular]
    }
    return [concat $leading [list [dict get $results index_1] [dict get $results index_2] $words $variants]]
}

# Words of one letter per point of a row of the results, a word per
# related slew
proc ::imarga::report::letter_words {where results arc table row_name letters noun} {
    set rows [dict get $results tables $table $row_name]
    if {[llength $rows] != [llength [dict get $results index_1]]} {
        error "imarga: the $arc $table of $where has [llength $rows] rows\
            for [llength [dict get $results index_1]] related slews"
    }
    set words {}
    foreach row $rows {
        if {[llength $row] != [llength [dict get $results index_2]]} {
            error "imarga: a row of the $arc $table of $where has [llength $row] points\
                for [llength [dict get $results index_2]] constrained slews"
        }
        set word ""
        foreach name $row {
            if {![dict exists $letters $name]} {
                error "imarga: the $arc $table of $where names $noun '$name'"
            }
            append word [dict get $letters $name]
        }
        lappend words $word
    }
    return $words
}
