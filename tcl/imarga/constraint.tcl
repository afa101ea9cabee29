# ==========================================================================
# constraint.tcl  Setup, hold, recovery, removal and pulse width
# ==========================================================================

namespace eval ::imarga::constraint {
    # Push-out passes at most this share of the reference delay, taken
    # with the constrained edge this many reference delays away.
    variable push_out_limit     1.10
    variable reference_distance 10

    # Share of vdd that an output may lie from its expected rail at the
    # end, or stray from it after arriving.
    variable level_tolerance 0.1

    # Arcs of each cell template. Each names its Liberty timing type, the
    # constrained and related pin roles, the related pin's edge, the
    # criteria that apply and its tables. Pulse widths have one axis, the
    # pulse's own slew, and are searched for each value that the pulse
    # can capture, the clear's pulse capturing a zero alone. A latch is
    # checked at its closing edge, where Q does not switch on a passing
    # hold, so its hold has pass-fail only. Its setup and hold are
    # searched after each history of the GATE low phase before it: the
    # value before the event held through it, or the opposite value held
    # and the value before the event written at GATE's opening.
    # The scan flop's arcs hold SCE at the level that selects their pin,
    # written as the arc's when condition. SCE's own arcs are searched in
    # both states where SCE's edge changes the captured value, D low with
    # SCD high (data_low) and D high with SCD low (data_high), and are
    # written without a when condition, holding the larger of the two.
    # Their path runs hold the first state (path_state).
    variable arcs {
        flop_clear {
            setup       {timing_type setup_rising    pin data  related clock related_edge rise
                         criteria {push_out pass_fail} tables {rise_constraint fall_constraint}}
            hold        {timing_type hold_rising     pin data  related clock related_edge rise
                         criteria {push_out pass_fail} tables {rise_constraint fall_constraint}}
            recovery    {timing_type recovery_rising pin clear related clock related_edge rise
                         criteria {push_out pass_fail} tables {rise_constraint}}
            removal     {timing_type removal_rising  pin clear related clock related_edge rise
                         criteria {pass_fail}          tables {rise_constraint}}
            pulse_clock {timing_type min_pulse_width pin clock related clock
                         criteria {pass_fail}          tables {rise_constraint fall_constraint}
                         captures {1 0}}
            pulse_clear {timing_type min_pulse_width pin clear related clear
                         criteria {pass_fail}          tables {fall_constraint}
                         captures {0}}
        }
        flop_scan {
            setup        {timing_type setup_rising    pin data        related clock related_edge rise
                          criteria {push_out pass_fail} tables {rise_constraint fall_constraint}
                          when {scan_enable 0}}
            hold         {timing_type hold_rising     pin data        related clock related_edge rise
                          criteria {push_out pass_fail} tables {rise_constraint fall_constraint}
                          when {scan_enable 0}}
            scan_setup   {timing_type setup_rising    pin scan_data   related clock related_edge rise
                          criteria {push_out pass_fail} tables {rise_constraint fall_constraint}
                          when {scan_enable 1}}
            scan_hold    {timing_type hold_rising     pin scan_data   related clock related_edge rise
                          criteria {push_out pass_fail} tables {rise_constraint fall_constraint}
                          when {scan_enable 1}}
            enable_setup {timing_type setup_rising    pin scan_enable related clock related_edge rise
                          criteria {push_out pass_fail} tables {rise_constraint fall_constraint}
                          states {data_low data_high} path_state {data 0 scan_data 1}}
            enable_hold  {timing_type hold_rising     pin scan_enable related clock related_edge rise
                          criteria {push_out pass_fail} tables {rise_constraint fall_constraint}
                          states {data_low data_high} path_state {data 0 scan_data 1}}
            pulse_clock  {timing_type min_pulse_width pin clock       related clock
                          criteria {pass_fail}          tables {rise_constraint fall_constraint}
                          captures {1 0}}
        }
        latch {
            setup       {timing_type setup_falling   pin data  related clock related_edge fall
                         criteria {push_out pass_fail} tables {rise_constraint fall_constraint}
                         histories {held written}}
            hold        {timing_type hold_falling    pin data  related clock related_edge fall
                         criteria {pass_fail}          tables {rise_constraint fall_constraint}
                         histories {held written}}
            pulse_clock {timing_type min_pulse_width pin clock related clock
                         criteria {pass_fail}          tables {rise_constraint}
                         captures {1 0}}
        }
    }

    # Session deck of each template
    variable decks {
        flop_clear flop_constraint
        flop_scan  flop_scan_constraint
        latch      latch_constraint
    }

    # Sources of the constraint decks, by pin role
    variable sources {
        clock vclk data vd clear vrst scan_data vscd scan_enable vsce
    }
}

proc ::imarga::constraint::arcs {template} {
    variable arcs
    if {![dict exists $arcs $template]} {
        error "imarga: no constraint arcs for template '$template' (known: [dict keys $arcs])"
    }
    return [dict keys [dict get $arcs $template]]
}

proc ::imarga::constraint::arc {template name} {
    variable arcs
    if {![dict exists $arcs $template $name]} {
        error "imarga: unknown constraint arc '$name' of template '$template'\
            (known: [::imarga::constraint::arcs $template])"
    }
    return [dict get $arcs $template $name]
}

# Variants of an arc that are searched apart and written as the larger,
# as {plural singular names}: a latch's histories of the GATE low phase,
# or the states of D and SCD under SCE's arcs. Empty for an arc without.
proc ::imarga::constraint::variants {definition} {
    foreach {plural singular} {histories history states state} {
        if {[dict exists $definition $plural]} {
            return [list $plural $singular [dict get $definition $plural]]
        }
    }
    return {}
}

# Words that name a variant in messages and reports
proc ::imarga::constraint::variant_words {definition variant} {
    if {$variant eq ""} {
        return ""
    }
    lassign [::imarga::constraint::variants $definition] plural singular
    switch -- $singular {
        history { return "after the $variant history" }
        state   { return "in the $variant state" }
    }
    error "imarga: an arc without variants has no variant '$variant'"
}

proc ::imarga::constraint::is_pulse {template name} {
    return [expr {[dict get [::imarga::constraint::arc $template $name] timing_type] eq "min_pulse_width"}]
}

# ==========================================================================
# Stimulus
# ==========================================================================

# Piecewise-linear points of one source: an initial level (0 or 1) and
# edges of {t50 direction ramp}, where t50 is the input-threshold crossing
# and ramp the full swing time. An edge that starts before the previous
# one ends cuts it where the two ramps meet, as a pulse shorter than its
# ramps does.
proc ::imarga::constraint::pwl {level edges vdd threshold_rise threshold_fall} {
    set points [list 0 [expr {$level * $vdd}]]
    set last_start -1
    set last_end 0
    set last_slope 0
    set last_level [expr {$level * $vdd}]
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge t50 direction ramp
        if {$ramp <= 0} {
            error "imarga: edge at $t50 s has ramp $ramp s"
        }
        if {($direction eq "rise") == $level} {
            error "imarga: a $direction edge at $t50 s does not change level $level"
        }
        if {$direction eq "rise"} {
            set start [expr {$t50 - $threshold_rise * $ramp}]
            set slope [expr {$vdd / $ramp}]
            set level 1
        } else {
            set start [expr {$t50 - (1.0 - $threshold_fall) * $ramp}]
            set slope [expr {-$vdd / $ramp}]
            set level 0
        }
        set from [expr {(1 - $level) * $vdd}]
        if {$start <= 0} {
            error "imarga: edge at $t50 s starts at or before time 0"
        }
        if {$start < $last_end} {
            # meeting point of the previous ramp and this one
            set previous_start [lindex $points end-3]
            set previous_from [lindex $points end-2]
            set time [expr {($from - $previous_from + $last_slope * $previous_start - $slope * $start)
                            / ($last_slope - $slope)}]
            if {$time <= $previous_start || $time <= $start} {
                error "imarga: edge at $t50 s leaves no pulse before it"
            }
            set value [expr {$previous_from + $last_slope * ($time - $previous_start)}]
            set points [lreplace $points end-1 end $time $value]
        } else {
            lappend points $start $from
        }
        set end [expr {$start + $ramp}]
        lappend points $end [expr {$level * $vdd}]
        set last_end $end
        set last_slope $slope
    }
    return $points
}

# The stimulus of one transient: for each pin role its initial level and
# edges, the time at which the state is checked, the output's level before
# and after, the edge that push-out is timed from, the stray window and the
# stop time. Offsets are in seconds, positive where the constraint is met
# more easily. Init edges use the side ramp. A run that needs the output
# low starts in reset and releases it, and one that needs it high takes a
# clock pulse with D high, because each init edge costs about as much
# simulation as the event itself. A latch's setup and hold start with
# GATE high and D at the level that the GATE low phase holds, and GATE
# opens one gap before the check. The variant is the latch's history or
# the state of SCE's arcs (::imarga::constraint::variants).
proc ::imarga::constraint::scenario {template arc table offset related_ramp constrained_ramp side_ramp settle {capture ""} {variant ""}} {
    set definition [::imarga::constraint::arc $template $arc]
    lassign [::imarga::constraint::variants $definition] plural singular
    if {$plural eq ""} {
        lassign {variants variant} plural singular
    }
    foreach {key noun name} [list captures capture capture $plural $singular variant] {
        set given [set $name]
        if {![dict exists $definition $key]} {
            if {$given ne ""} {
                error "imarga: $arc has no $key, so $noun '$given' does not apply"
            }
        } elseif {$given eq ""} {
            set $name [lindex [dict get $definition $key] 0]
        } elseif {$given ni [dict get $definition $key]} {
            error "imarga: $arc takes $noun [join [dict get $definition $key] " or "], not '$given'"
        }
    }
    set longest [expr {max($related_ramp, $constrained_ramp)}]
    set gap [expr {$settle + 2.0 * $side_ramp}]
    switch -- $template {
        latch     { set roles {clock data} }
        flop_scan { set roles {clock data scan_data scan_enable} }
        default   { set roles {clock data clear} }
    }
    set levels {}
    set edges {}
    foreach role $roles {
        dict set levels $role 0
        dict set edges $role {}
    }
    set stray none
    set trigger {clock rise}

    switch -- $template/$arc/$table {
        flop_clear/setup/rise_constraint {
            set init {clear rise}
            set before 0
            set after 1
        }
        flop_clear/setup/fall_constraint {
            dict set levels data 1
            dict set levels clear 1
            set init {clock rise clock fall}
            set before 1
            set after 0
        }
        flop_clear/hold/rise_constraint {
            dict set levels data 1
            dict set levels clear 1
            set init {clock rise clock fall data fall}
            set before 1
            set after 0
            set stray arrival
        }
        flop_clear/hold/fall_constraint {
            set init {clear rise data rise}
            set before 0
            set after 1
            set stray arrival
        }
        flop_clear/recovery/rise_constraint {
            dict set levels data 1
            set init {}
            set before 0
            set after 1
        }
        flop_clear/removal/rise_constraint {
            dict set levels data 1
            set init {}
            set before 0
            set after 0
            set stray check
            set trigger {}
        }
        flop_clear/pulse_clock/rise_constraint -
        flop_clear/pulse_clock/fall_constraint {
            # A high pulse starts from CLK low and a low pulse from CLK
            # high. A one is captured after the reset's release, a zero
            # after a clock pulse that stores D's one and D's fall.
            set low [expr {$table eq "fall_constraint"}]
            set pulse [expr {$low ? {clock fall clock rise} : {clock rise clock fall}}]
            dict set levels data 1
            dict set levels clock $low
            if {$capture} {
                set init {clear rise}
            } else {
                dict set levels clear 1
                set init [concat $pulse {data fall}]
            }
            set before [expr {1 - $capture}]
            set after $capture
            set trigger {}
        }
        flop_clear/pulse_clear/fall_constraint {
            dict set levels data 1
            dict set levels clear 1
            set init {clock rise clock fall}
            set before 1
            set after 0
            set trigger {}
        }
        flop_scan/setup/rise_constraint -
        flop_scan/scan_setup/rise_constraint {
            dict set levels scan_enable [expr {$arc eq "scan_setup"}]
            set init {clock rise clock fall}
            set before 0
            set after 1
        }
        flop_scan/setup/fall_constraint -
        flop_scan/scan_setup/fall_constraint {
            dict set levels scan_enable [expr {$arc eq "scan_setup"}]
            dict set levels data 1
            dict set levels scan_data 1
            set init {clock rise clock fall}
            set before 1
            set after 0
        }
        flop_scan/hold/rise_constraint -
        flop_scan/scan_hold/rise_constraint {
            dict set levels scan_enable [expr {$arc eq "scan_hold"}]
            dict set levels data 1
            dict set levels scan_data 1
            set init [list clock rise clock fall [dict get $definition pin] fall]
            set before 1
            set after 0
            set stray arrival
        }
        flop_scan/hold/fall_constraint -
        flop_scan/scan_hold/fall_constraint {
            dict set levels scan_enable [expr {$arc eq "scan_hold"}]
            set init [list clock rise clock fall [dict get $definition pin] rise]
            set before 0
            set after 1
            set stray arrival
        }
        flop_scan/enable_setup/rise_constraint -
        flop_scan/enable_setup/fall_constraint -
        flop_scan/enable_hold/rise_constraint -
        flop_scan/enable_hold/fall_constraint {
            # D and SCD hold opposite levels, D's given by the state. The
            # init clock stores the input that SCE selects before its
            # edge, and a hold moves SCE to the other input before the
            # clock and back after it.
            set data [expr {$variant eq "data_high"}]
            dict set levels data $data
            dict set levels scan_data [expr {1 - $data}]
            set rising [expr {$table eq "rise_constraint"}]
            if {$arc eq "enable_setup"} {
                dict set levels scan_enable [expr {!$rising}]
                set init {clock rise clock fall}
                set before [expr {$rising ? $data : 1 - $data}]
            } else {
                dict set levels scan_enable $rising
                set init [list clock rise clock fall scan_enable [expr {$rising ? "fall" : "rise"}]]
                set before [expr {$rising ? 1 - $data : $data}]
                set stray arrival
            }
            set after [expr {1 - $before}]
        }
        flop_scan/pulse_clock/rise_constraint -
        flop_scan/pulse_clock/fall_constraint {
            # A clock pulse stores the opposite of the captured value,
            # then D moves to it.
            set low [expr {$table eq "fall_constraint"}]
            set pulse [expr {$low ? {clock fall clock rise} : {clock rise clock fall}}]
            dict set levels clock $low
            dict set levels data [expr {1 - $capture}]
            set init [concat $pulse [list data [expr {$capture ? "rise" : "fall"}]]]
            set before [expr {1 - $capture}]
            set after $capture
            set trigger {}
        }
        latch/setup/rise_constraint -
        latch/setup/fall_constraint -
        latch/hold/rise_constraint -
        latch/hold/fall_constraint {
            # Setup moves Q to D's new level, hold keeps Q at the level
            # before the event. A written history holds the opposite
            # level through GATE's low phase and moves D before GATE
            # opens.
            set before [expr {$table eq "fall_constraint"}]
            set after [expr {$arc eq "setup" ? 1 - $before : $before}]
            dict set levels clock 1
            if {$variant eq "held"} {
                dict set levels data $before
                set init {clock fall clock rise}
            } else {
                dict set levels data [expr {1 - $before}]
                set init [list clock fall data [expr {$before ? "rise" : "fall"}] clock rise]
            }
            if {$arc eq "setup"} {
                set trigger [list data [expr {$before ? "fall" : "rise"}]]
            } else {
                set stray check
                set trigger {}
            }
        }
        latch/pulse_clock/rise_constraint {
            dict set levels data [expr {1 - $capture}]
            set init [list clock rise clock fall data [expr {$capture ? "rise" : "fall"}]]
            set before [expr {1 - $capture}]
            set after $capture
            set trigger {}
        }
        default {
            error "imarga: no stimulus for $table of arc $arc of template $template"
        }
    }

    # init sequence, one edge per gap
    set time 0.0
    foreach {role direction} $init {
        set time [expr {$time + $gap}]
        dict lappend edges $role [list $time $direction $side_ramp]
    }
    set check [expr {$time + $gap}]

    # event under test, whose ramps start after the check
    set event [dict get $definition pin]
    set related [dict get $definition related]
    set direction [expr {$table eq "rise_constraint" ? "rise" : "fall"}]
    set opposite [expr {$direction eq "rise" ? "fall" : "rise"}]
    if {[::imarga::constraint::is_pulse $template $arc]} {
        if {$offset <= 0} {
            error "imarga: pulse width [::imarga::search::ps $offset] ps is not positive"
        }
        set edge [expr {$check + $longest}]
        dict lappend edges $related [list $edge $direction $related_ramp]
        dict lappend edges $related [list [expr {$edge + $offset}] $opposite $related_ramp]
        set last [expr {$edge + $offset}]
    } else {
        # setup and recovery lead the clock, hold and removal trail it
        set leads [regexp {^(setup|recovery)_} [dict get $definition timing_type]]
        set shift [expr {$leads ? -$offset : $offset}]
        set edge [expr {$check + $longest + max(0.0, -$shift)}]
        dict lappend edges $related [list $edge [dict get $definition related_edge] $related_ramp]
        dict lappend edges $event [list [expr {$edge + $shift}] $direction $constrained_ramp]
        set last [expr {$edge + max(0.0, $shift)}]
    }
    set stop [expr {$last + $longest + $settle}]
    return [dict create levels $levels edges $edges check $check before $before after $after \
        trigger $trigger stray $stray stop $stop]
}

# Level (0 or 1) of one pin role at a time, from its initial level and
# the edges whose input-threshold crossing lies before that time.
proc ::imarga::constraint::level_at {scenario role time} {
    set level [dict get $scenario levels $role]
    foreach edge [lsort -real -index 0 [dict get $scenario edges $role]] {
        lassign $edge t50 direction
        if {$t50 < $time} {
            set level [expr {$direction eq "rise"}]
        }
    }
    return $level
}

# The arc's when condition as pin roles and levels, after every table's
# stimulus is checked against it at the related pin's edge. A condition
# that a measured state does not satisfy stops the writer, because the
# Liberty would claim a state that was never simulated.
proc ::imarga::constraint::when {template arc {when ""}} {
    set definition [::imarga::constraint::arc $template $arc]
    if {$when eq ""} {
        if {![dict exists $definition when]} {
            return {}
        }
        set when [dict get $definition when]
    }
    foreach table [dict get $definition tables] {
        set scenario [::imarga::constraint::scenario $template $arc $table 100e-12 \
            100e-12 100e-12 100e-12 1e-9]
        set related [dict get $definition related]
        set edge [lindex [lsort -real -index 0 [dict get $scenario edges $related]] end 0]
        dict for {role level} $when {
            if {![dict exists $scenario levels $role]} {
                error "imarga: the when condition of $arc names $role, which the $table stimulus has not"
            }
            if {$role eq [dict get $definition pin]} {
                error "imarga: the when condition of $arc names its own constrained pin"
            }
            set measured [::imarga::constraint::level_at $scenario $role $edge]
            if {$measured != $level} {
                error "imarga: the when condition of $arc asks $role at $level, but its $table\
                    was measured with $role at $measured"
            }
        }
    }
    return $when
}

# ==========================================================================
# Criteria
# ==========================================================================

# Both outcomes of one transient from its measured values: q_before and
# q_end always, delay and q_stray where the run asked for them. A wrong
# state before the event stops the job. An output that does not end at its
# expected level fails both criteria, because its edge is missing.
proc ::imarga::constraint::outcomes {context where scenario values vdd reference} {
    variable push_out_limit
    variable level_tolerance
    foreach name {q_before q_end} {
        if {![dict exists $values $name]} {
            ::imarga::fail $context "$where: no $name"
        }
    }
    set before [expr {[dict get $scenario before] * $vdd}]
    set after [expr {[dict get $scenario after] * $vdd}]
    set band [expr {$level_tolerance * $vdd}]
    if {abs([dict get $values q_before] - $before) > $band} {
        ::imarga::fail $context "$where: output at [dict get $values q_before] V before\
            the event, expected $before V"
    }
    set ended [expr {abs([dict get $values q_end] - $after) <= $band}]
    set inverted [expr {[dict exists $scenario inverted] && [dict get $scenario inverted]}]
    if {$inverted} {
        foreach name {qn_before qn_end} {
            if {![dict exists $values $name]} {
                ::imarga::fail $context "$where: no $name"
            }
        }
        if {abs([dict get $values qn_before] - ($vdd - $before)) > $band} {
            ::imarga::fail $context "$where: inverted output at [dict get $values qn_before] V before\
                the event, expected [expr {$vdd - $before}] V"
        }
        set inverted_after [expr {$vdd - $after}]
        set ended [expr {$ended && abs([dict get $values qn_end] - $inverted_after) <= $band}]
    }
    set pass_fail $ended
    if {$ended && [dict get $scenario stray] ne "none"} {
        set strays [list q_stray $after]
        if {$inverted} {
            lappend strays qn_stray $inverted_after
        }
        foreach {name level} $strays {
            if {![dict exists $values $name]} {
                ::imarga::fail $context "$where: no $name"
            }
            if {abs([dict get $values $name] - $level) > $band} {
                set pass_fail 0
            }
        }
    }
    set result [dict create pass_fail $pass_fail]
    if {[dict get $scenario trigger] ne ""} {
        set push_out 0
        if {$ended} {
            if {![dict exists $values delay]} {
                ::imarga::fail $context "$where: no delay"
            }
            set delay [dict get $values delay]
            dict set result delay $delay
            if {$reference ne ""} {
                set push_out [expr {$delay <= $push_out_limit * $reference}]
            }
        }
        dict set result push_out $push_out
    }
    return $result
}

# The governing criterion is the one whose value is the more pessimistic,
# the larger offset. Criteria that do not apply are absent.
proc ::imarga::constraint::govern {values} {
    if {[dict size $values] == 0} {
        error "imarga: no criterion to govern"
    }
    set governing ""
    dict for {criterion value} $values {
        if {![::imarga::is_number $value]} {
            error "imarga: $criterion value '$value' is not a number"
        }
        if {$governing eq "" || $value > [dict get $values $governing]} {
            set governing $criterion
        }
    }
    return [list $governing [dict get $values $governing]]
}

# ==========================================================================
# One table point
# ==========================================================================

# Searches every criterion at one point. The evaluator is a command prefix
# that takes an offset and returns the outcomes dictionary. Transients are
# shared between the criteria, because each judges both. Brackets map each
# criterion to its kind and bracket, and a criterion without one starts
# from the first bracket. Brackets of criteria that overlap are joined, so
# that they share their ends. Returns per criterion its passing and
# failing ends, bracket kind and widenings, and the governing criterion
# and value. A resolution, where given, replaces the search's own.
proc ::imarga::constraint::point {evaluate criteria first brackets floor where {resolution ""}} {
    variable cache
    set cache {}
    set kinds {}
    set spans {}
    foreach criterion $criteria {
        if {[dict exists $brackets $criterion]} {
            lassign [dict get $brackets $criterion] kind bracket
        } else {
            set kind first
            set bracket $first
        }
        lassign $bracket low high
        dict set kinds $criterion $kind
        dict set spans $criterion [list [expr {max($low, $floor)}] $high]
    }
    foreach criterion $criteria {
        lassign [dict get $spans $criterion] low high
        foreach other $criteria {
            lassign [dict get $spans $other] other_low other_high
            if {$other_low <= $high && $low <= $other_high} {
                set low [expr {min($low, $other_low)}]
                set high [expr {max($high, $other_high)}]
            }
        }
        dict set spans $criterion [list $low $high]
    }

    set result [dict create criteria {}]
    set values {}
    foreach criterion $criteria {
        lassign [dict get $spans $criterion] low high
        if {$low >= $high} {
            error "imarga: $where, $criterion: bracket lies below the least offset that can be simulated"
        }
        set search [::imarga::search::bisect \
            [list ::imarga::constraint::cached $evaluate $criterion $floor] \
            $low $high "$where, $criterion" $resolution]
        dict set search kind [dict get $kinds $criterion]
        dict set result criteria $criterion $search
        dict set values $criterion [dict get $search pass]
    }
    lassign [::imarga::constraint::govern $values] governing value
    dict set result governing $governing
    dict set result value $value
    dict set result transients [dict size $cache]
    return $result
}

# The result of a point from its searches under each captured value of
# a pulse or each variant of an arc, as ::imarga::constraint::point
# returns them: that of the larger value, with every value under the
# plural key, the one that set it under the singular key, the criteria of
# each under criteria_by and the transients of all.
proc ::imarga::constraint::longest {searches {plural captures} {singular captured}} {
    if {[dict size $searches] == 0} {
        error "imarga: no $singular value was searched"
    }
    set chosen ""
    set values {}
    set criteria {}
    set transients 0
    dict for {variant search} $searches {
        dict set values $variant [dict get $search value]
        dict set criteria $variant [dict get $search criteria]
        incr transients [dict get $search transients]
        if {$chosen eq "" || [dict get $search value] > [dict get $searches $chosen value]} {
            set chosen $variant
        }
    }
    set result [dict get $searches $chosen]
    dict set result $plural $values
    dict set result $singular $chosen
    dict set result criteria_by $criteria
    dict set result transients $transients
    return $result
}

# A search may reach below the floor only by widening. There the outcome
# cannot be simulated, so the search stops.
proc ::imarga::constraint::cached {evaluate criterion floor offset} {
    variable cache
    if {$offset < $floor} {
        error "imarga: the search reached [::imarga::search::ps $offset] ps, below the\
            least offset that can be simulated ([::imarga::search::ps $floor] ps)"
    }
    set key [format %.6e $offset]
    if {![dict exists $cache $key]} {
        dict set cache $key [{*}$evaluate $offset]
    }
    return [dict get $cache $key $criterion]
}

# ==========================================================================
# One table
# ==========================================================================

# Every point of a constraint table, in an order where each point follows
# a neighbour: along the constrained axis, turning at each end. The point
# command is called with the related and constrained slews and the
# brackets, and returns the result of ::imarga::constraint::point. Without
# a predictor the brackets come from the searched neighbours. With one,
# the predictor is called with the related and constrained slews and
# returns each criterion's interpolated value in seconds.
proc ::imarga::constraint::grid {related_slews constrained_slews point_command {predictor ""}} {
    set results {}
    set searched {}
    set columns [llength $constrained_slews]
    for {set i 0} {$i < [llength $related_slews]} {incr i} {
        set step [expr {$i % 2 ? -1 : 1}]
        set order {}
        for {set k 0} {$k < $columns} {incr k} {
            lappend order [expr {$step > 0 ? $k : $columns - 1 - $k}]
        }
        foreach j $order {
            set related [lindex $related_slews $i]
            set constrained [lindex $constrained_slews $j]
            if {$predictor ne ""} {
                set brackets {}
                dict for {criterion centre} [{*}$predictor $related $constrained] {
                    dict set brackets $criterion [list interpolated \
                        [::imarga::search::around interpolated $centre]]
                }
            } else {
                set brackets [::imarga::constraint::predict $searched $related_slews \
                    $constrained_slews $i $j $step]
            }
            set result [{*}$point_command $related $constrained $brackets]
            dict set searched [list $i $j] $result
            dict set results [list $related $constrained] $result
        }
    }
    return $results
}

# Brackets of point (i, j) from the points searched before it, per
# criterion, each with its kind. Three searched neighbours predict it on
# their plane, v(i-1, j) + v(i, j') - v(i-1, j'), where j' is the point
# before it on its row (kind plane). Otherwise two points before it on its
# row or its column predict it on their line in slew (row, column). Both
# take the predicted width. Otherwise the bracket is centred on the nearest
# searched neighbour and takes the neighbour width (neighbour), because
# neighbouring points can differ by hundreds of picoseconds along a slew
# axis. The first point has none.
proc ::imarga::constraint::predict {searched related_slews constrained_slews i j step} {
    set before [expr {$j - $step}]
    set twice [expr {$j - 2 * $step}]
    set has [list apply {{searched i j} {dict exists $searched [list $i $j]}} $searched]
    set row_before [{*}$has $i $before]
    if {$i > 0 && $row_before && [{*}$has [expr {$i - 1}] $before]} {
        set kind plane
        set points [list [list [expr {$i - 1}] $j 1] [list $i $before 1] [list [expr {$i - 1}] $before -1]]
    } elseif {$row_before && [{*}$has $i $twice]} {
        set kind row
        set points [::imarga::constraint::line_weights $constrained_slews $j $before $twice]
        set points [list [list $i $before [lindex $points 0]] [list $i $twice [lindex $points 1]]]
    } elseif {$i > 1 && [{*}$has [expr {$i - 1}] $j] && [{*}$has [expr {$i - 2}] $j]} {
        set kind column
        set points [::imarga::constraint::line_weights $related_slews $i [expr {$i - 1}] [expr {$i - 2}]]
        set points [list [list [expr {$i - 1}] $j [lindex $points 0]] [list [expr {$i - 2}] $j [lindex $points 1]]]
    } elseif {$row_before} {
        set kind neighbour
        set points [list [list $i $before 1]]
    } elseif {$i > 0 && [{*}$has [expr {$i - 1}] $j]} {
        set kind neighbour
        set points [list [list [expr {$i - 1}] $j 1]]
    } else {
        return {}
    }
    set width [expr {$kind eq "neighbour" ? "neighbour" : "predicted"}]
    set brackets {}
    set first [dict get $searched [lrange [lindex $points 0] 0 1]]
    foreach criterion [dict keys [dict get $first criteria]] {
        set centre 0.0
        foreach point $points {
            lassign $point row column weight
            set value [dict get $searched [list $row $column] criteria $criterion pass]
            set centre [expr {$centre + $weight * $value}]
        }
        dict set brackets $criterion [list $kind [::imarga::search::around $width $centre]]
    }
    return $brackets
}

# Weights of the values at indices near and far that extrapolate their
# line in slew to the index at.
proc ::imarga::constraint::line_weights {axis at near far} {
    set x [lindex $axis $at]
    set x_near [lindex $axis $near]
    set x_far [lindex $axis $far]
    if {$x_near == $x_far} {
        error "imarga: slews $x_near and $x_far of one axis are equal"
    }
    set ratio [expr {($x - $x_near) / double($x_near - $x_far)}]
    return [list [expr {1.0 + $ratio}] [expr {-$ratio}]]
}

# ==========================================================================
# Simulation
# ==========================================================================

# Values that every transient of a job needs, in seconds and volts.
proc ::imarga::constraint::job {context header arc} {
    set cell [dict get $context cell_data]
    set units [::imarga::header::units $header]
    set pins {}
    foreach role {clock data clear scan_data scan_enable output inverted_output} {
        if {[dict exists $cell $role]} {
            dict set pins $role [dict get $cell $role]
        }
    }
    set related [lindex [::imarga::kit::constraint_slews $context $arc] 0]
    return [dict create context $context template [dict get $cell template] pins $pins \
        vdd [dict get $context vdd] time [dict get $units time] \
        ramp_per_slew [::imarga::header::ramp_per_slew $header] \
        input_rise  [expr {[dict get $header input_threshold_pct_rise] / 100.0}] \
        input_fall  [expr {[dict get $header input_threshold_pct_fall] / 100.0}] \
        output_rise [expr {[dict get $header output_threshold_pct_rise] / 100.0}] \
        output_fall [expr {[dict get $header output_threshold_pct_fall] / 100.0}] \
        side_ramp [expr {[lindex $related 0] * [dict get $units time] * [::imarga::header::ramp_per_slew $header]}] \
        settle [dict get $context corner_data constraint_settle] \
        print_step [dict get $context kit_data print_step] \
        max_step [dict get $context kit_data max_step]]
}

proc ::imarga::constraint::seconds {job slew} {
    return [expr {$slew * [dict get $job time] * [dict get $job ramp_per_slew]}]
}

# Commands of the first batch of one transient: sources, the run and the
# output's level before the event and at the end.
proc ::imarga::constraint::run_commands {job scenario} {
    set vdd [dict get $job vdd]
    set output [dict get $job pins output]
    set commands [list "destroy all"]
    foreach {role source} $::imarga::constraint::sources {
        if {![dict exists $scenario levels $role]} {
            continue
        }
        set points [::imarga::constraint::pwl [dict get $scenario levels $role] \
            [dict get $scenario edges $role] $vdd [dict get $job input_rise] [dict get $job input_fall]]
        lappend commands "alter @$source\[pwl\] = \[ [join [lmap value $points {format %.9e $value}]] \]"
    }
    set stop [dict get $scenario stop]
    set end [expr {$stop + [dict get $job print_step]}]
    lappend commands [format "tran %s %.9e 0 %s" [dict get $job print_step] $end [dict get $job max_step]]
    lappend commands [format "meas tran q_before find v(%s) at=%.9e" $output [dict get $scenario check]]
    lappend commands [format "meas tran q_end find v(%s) at=%.9e" $output $stop]
    lappend commands {echo "q_before = $&q_before"} {echo "q_end = $&q_end"}
    if {[dict exists $job pins inverted_output]} {
        set inverted [dict get $job pins inverted_output]
        lappend commands [format "meas tran qn_before find v(%s) at=%.9e" $inverted [dict get $scenario check]]
        lappend commands [format "meas tran qn_end find v(%s) at=%.9e" $inverted $stop]
        lappend commands {echo "qn_before = $&qn_before"} {echo "qn_end = $&qn_end"}
    }
    if {[dict get $scenario stray] eq "check"} {
        foreach {prefix pin after} [::imarga::constraint::output_levels $job $scenario] {
            set extreme [expr {$after ? "min" : "max"}]
            lappend commands [format "meas tran ${prefix}_stray %s v(%s) from=%.9e to=%.9e" \
                $extreme $pin [dict get $scenario check] $stop]
            lappend commands "echo \"${prefix}_stray = \$&${prefix}_stray\""
        }
    }
    return $commands
}

# Prefix, pin and final level (0 or 1) of every output: Q, and Q_N at
# the opposite level where the cell has it.
proc ::imarga::constraint::output_levels {job scenario} {
    set after [dict get $scenario after]
    set levels [list q [dict get $job pins output] $after]
    if {[dict exists $job pins inverted_output]} {
        lappend levels qn [dict get $job pins inverted_output] [expr {1 - $after}]
    }
    return $levels
}

# Commands of the second batch, run only when the output ended at its
# expected level, so that its crossings exist.
proc ::imarga::constraint::edge_commands {job scenario} {
    set vdd [dict get $job vdd]
    set output [dict get $job pins output]
    set check [dict get $scenario check]
    set after [dict get $scenario after]
    set sense [expr {$after ? "rise" : "fall"}]
    set commands {}
    if {[dict get $scenario trigger] ne ""} {
        lassign [dict get $scenario trigger] role direction
        set input [dict get $job input_$direction]
        set level [dict get $job output_$sense]
        lappend commands [format "meas tran delay trig v(%s) val=%.6g td=%.9e %s=1 targ v(%s) val=%.6g td=%.9e %s=1" \
            [dict get $job pins $role] [expr {$input * $vdd}] $check $direction \
            $output [expr {$level * $vdd}] $check $sense]
        lappend commands {echo "delay = $&delay"}
    }
    if {[dict get $scenario stray] eq "arrival"} {
        foreach {prefix pin level} [::imarga::constraint::output_levels $job $scenario] {
            set band [expr {$level ? (1.0 - $::imarga::constraint::level_tolerance) * $vdd
                                   : $::imarga::constraint::level_tolerance * $vdd}]
            set extreme [expr {$level ? "min" : "max"}]
            set edge [expr {$level ? "rise" : "fall"}]
            lappend commands [format "meas tran t_%s_arrive when v(%s)=%.6g td=%.9e %s=1" \
                $prefix $pin $band $check $edge]
            lappend commands [format "let t_%s_open = t_%s_arrive + %.9e" $prefix $prefix [dict get $job print_step]]
            lappend commands [format "meas tran %s_stray %s v(%s) from=\$&t_%s_open to=%.9e" \
                $prefix $extreme $pin $prefix [dict get $scenario stop]]
            lappend commands "echo \"${prefix}_stray = \$&${prefix}_stray\""
        }
    }
    return $commands
}

# One transient at an offset (seconds). Returns the outcomes of both
# criteria and the delay when the output switched. A variable name given
# last receives the measured values.
proc ::imarga::constraint::simulate {job handle arc table related_slew constrained_slew reference offset {measured ""}} {
    set context [dict get $job context]
    set scenario [::imarga::constraint::scenario [dict get $job template] $arc $table $offset \
        [::imarga::constraint::seconds $job $related_slew] \
        [::imarga::constraint::seconds $job $constrained_slew] \
        [dict get $job side_ramp] [dict get $job settle] \
        [expr {[dict exists $job capture] ? [dict get $job capture] : ""}] \
        [expr {[dict exists $job variant] ? [dict get $job variant] : ""}]]
    dict set scenario inverted [dict exists $job pins inverted_output]
    set where "$arc $table at ($related_slew, $constrained_slew), offset [::imarga::search::ps $offset] ps"
    set values [::imarga::session::send $handle [::imarga::constraint::run_commands $job $scenario]]
    set vdd [dict get $job vdd]
    set band [expr {$::imarga::constraint::level_tolerance * $vdd}]
    set ended 1
    foreach {prefix pin level} [::imarga::constraint::output_levels $job $scenario] {
        if {![dict exists $values ${prefix}_end]
            || abs([dict get $values ${prefix}_end] - $level * $vdd) > $band} {
            set ended 0
        }
    }
    if {$ended} {
        set commands [::imarga::constraint::edge_commands $job $scenario]
        if {[llength $commands] > 0} {
            set values [dict merge $values [::imarga::session::send $handle $commands]]
        }
    }
    if {$measured ne ""} {
        upvar 1 $measured copy
        set copy $values
    }
    return [::imarga::constraint::outcomes $context $where $scenario $values $vdd $reference]
}

# The reference delay of a push-out point: one run with the constrained
# edge at the reference distance in delays of an estimate. The estimate is
# the neighbouring point's reference, or at the first point of a table the
# delay of a run with the edge one settle time away.
proc ::imarga::constraint::reference {job handle arc table related_slew constrained_slew {estimate ""}} {
    variable reference_distance
    set context [dict get $job context]
    set runs {reference}
    if {$estimate eq ""} {
        set runs {first reference}
        set offset [dict get $job settle]
    } else {
        set offset [expr {$reference_distance * $estimate}]
    }
    foreach run $runs {
        set outcome [::imarga::constraint::simulate $job $handle $arc $table \
            $related_slew $constrained_slew "" $offset]
        if {![dict exists $outcome delay]} {
            ::imarga::fail $context "$arc $table at ($related_slew, $constrained_slew): the $run\
                run at [::imarga::search::ps $offset] ps does not switch the output"
        }
        set delay [dict get $outcome delay]
        if {$delay <= 0} {
            ::imarga::fail $context "$arc $table at ($related_slew, $constrained_slew): the $run\
                run gives delay $delay s"
        }
        set offset [expr {$reference_distance * $delay}]
    }
    return $delay
}

# Outcomes of single transients at the given offsets (seconds) of one
# point, after the point's reference delay where push-out applies, keyed
# by offset, each with the values that judged it. An arc with variants
# takes the variant given (::imarga::constraint::variants), and a pulse
# width the value it captures.
proc ::imarga::constraint::offsets {context arc table related constrained offsets {variant ""} {capture ""}} {
    set header [::imarga::measure::header $context]
    set job [::imarga::constraint::job $context $header $arc]
    if {$variant ne ""} {
        dict set job variant $variant
    }
    if {$capture ne ""} {
        dict set job capture $capture
    }
    set criteria [dict get [::imarga::constraint::arc [dict get $job template] $arc] criteria]
    set deck [::imarga::constraint::deck $context $header $job]
    set handle [::imarga::session::open $context [::imarga::measure::run_folder $context] $deck]
    try {
        set reference ""
        if {"push_out" in $criteria} {
            set reference [::imarga::constraint::reference $job $handle $arc $table $related $constrained]
        }
        set outcomes {}
        foreach offset $offsets {
            set outcome [::imarga::constraint::simulate $job $handle $arc $table \
                $related $constrained $reference $offset values]
            dict set outcomes $offset [dict merge $outcome [dict create values $values]]
        }
    } finally {
        ::imarga::session::close $handle
    }
    return $outcomes
}

# ==========================================================================
# Stage
# ==========================================================================

# Searches every table of one arc over the given slews (library unit) in
# one session. Pulse widths take the related slews only. At unseen points
# the arc's own table results are given, and each search starts around
# their interpolated value. Returns the tables in the library's time unit,
# indexed [related][constrained].
proc ::imarga::constraint::stage {context arc related_slews constrained_slews {tables_searched ""}} {
    set header [::imarga::measure::header $context]
    set job [::imarga::constraint::job $context $header $arc]
    set template [dict get $job template]
    set definition [::imarga::constraint::arc $template $arc]
    set criteria [dict get $definition criteria]
    set pulse [::imarga::constraint::is_pulse $template $arc]
    set time [dict get $job time]
    if {$pulse} {
        set first [dict get $context kit_data pulse_bracket]
        set floor [lindex $first 0]
        set constrained_slews [list [lindex $related_slews 0]]
    } else {
        set first [dict get $context kit_data constraint_bracket]
        set floor -1.0
    }

    set deck [::imarga::constraint::deck $context $header $job]
    set handle [::imarga::session::open $context [::imarga::measure::run_folder $context] $deck]
    try {
        set tables {}
        # A pulse width is searched for each captured value on a grid of
        # its own, so that each takes its brackets from its own
        # neighbours, and the longer is written.
        lassign [::imarga::constraint::variants $definition] plural singular variants
        set variant_key variant
        if {$pulse} {
            lassign [list captures captured [dict get $definition captures] capture] \
                plural singular variants variant_key
        }
        foreach table [dict get $definition tables] {
            set start [::imarga::session::transients $handle]
            set by_variant {}
            foreach variant [expr {[llength $variants] ? $variants : {{}}}] {
                variable last_reference ""
                set variant_job [expr {$variant eq "" ? $job : [dict replace $job $variant_key $variant]}]
                set predictor ""
                if {$tables_searched ne ""} {
                    set predictor [list ::imarga::constraint::interpolated $context $tables_searched $table \
                        $criteria $pulse $time $variant]
                }
                dict set by_variant $variant [::imarga::constraint::grid $related_slews $constrained_slews \
                    [list ::imarga::constraint::search_point $variant_job $handle $arc $table $criteria \
                        $first $floor $pulse] \
                    $predictor]
            }
            if {[llength $variants]} {
                set points {}
                foreach key [dict keys [dict get $by_variant [lindex $variants 0]]] {
                    set searches {}
                    foreach variant $variants {
                        dict set searches $variant [dict get $by_variant $variant $key]
                    }
                    dict set points $key [::imarga::constraint::longest $searches $plural $singular]
                }
            } else {
                set points [dict get $by_variant {}]
            }
            set rows {}
            foreach related $related_slews {
                set row {}
                foreach constrained $constrained_slews {
                    set point [dict get $points [list $related $constrained]]
                    foreach criterion {push_out pass_fail} {
                        dict lappend row $criterion [expr {$criterion in $criteria
                            ? [dict get $point criteria $criterion pass] / $time : "na"}]
                    }
                    dict lappend row value [expr {[dict get $point value] / $time}]
                    dict lappend row governing [dict get $point governing]
                    dict lappend row reference [expr {[dict exists $point reference]
                        ? [dict get $point reference] / $time : "na"}]
                    dict lappend row transients [dict get $point transients]
                    if {$pulse} {
                        foreach {name capture} {capture_one 1 capture_zero 0} {
                            dict lappend row $name [expr {[dict exists $point captures $capture]
                                ? [dict get $point captures $capture] / $time : "na"}]
                        }
                        dict lappend row captured [dict get $point captured]
                    }
                    if {[llength $variants] && !$pulse} {
                        foreach variant $variants {
                            dict lappend row $variant [expr {[dict get $point $plural $variant] / $time}]
                            foreach criterion {push_out pass_fail} {
                                dict lappend row ${criterion}_$variant [expr {$criterion in $criteria
                                    ? [dict get $point criteria_by $variant $criterion pass] / $time : "na"}]
                            }
                        }
                        dict lappend row $singular [dict get $point $singular]
                    }
                    set searches [dict create {} [dict get $point criteria]]
                    if {[llength $variants]} {
                        set searches [dict get $point criteria_by]
                    }
                    set record {}
                    dict for {variant by_criterion} $searches {
                        dict for {criterion search} $by_criterion {
                            dict set record [string trim "$criterion $variant"] \
                                [dict filter $search key kind widenings calls]
                        }
                    }
                    dict lappend row search $record
                }
                dict for {name list} $row {
                    dict lappend rows $name [expr {$pulse ? [lindex $list 0] : $list}]
                }
            }
            dict set rows runs [expr {[::imarga::session::transients $handle] - $start}]
            dict set tables $table $rows
        }
        set transients [::imarga::session::transients $handle]
    } finally {
        ::imarga::session::close $handle
    }
    set result [dict create arc $arc timing_type [dict get $definition timing_type] \
        pin [dict get $context cell_data [dict get $definition pin]] \
        related_pin [dict get $context cell_data [dict get $definition related]] \
        criteria $criteria index_1 $related_slews]
    if {!$pulse} {
        dict set result index_2 $constrained_slews
    }
    dict set result tables $tables
    dict set result transients $transients
    return $result
}

# The session deck of one job, in the context's model section
proc ::imarga::constraint::deck {context header job} {
    set template [dict get $job template]
    set values [::imarga::measure::deck_values $context $header \
        [lsearch -all -inline -not -exact [dict keys [dict get $job pins]] inverted_output]]
    dict set values load [::imarga::format_number \
        [expr {[lindex [::imarga::kit::loads $context] 0] * [dict get [::imarga::header::units $header] capacitance]}]]
    if {$template eq "flop_clear"} {
        dict set values inverted_load [expr {[dict exists $context cell_data inverted_output]
            ? "cload_n [dict get $context cell_data inverted_output] 0 [dict get $values load]" : ""}]
    }
    return [::imarga::within_job $context {
        ::imarga::deck::expand [::imarga::deck::template [dict get $::imarga::constraint::decks $template]] $values
    }]
}

# Each criterion's value at one point by bilinear lookup in the searched
# table of the same arc (linear for a pulse width), in seconds, after the
# variant given where the arc has variants, and for a pulse width of the
# captured value given (1 or 0).
proc ::imarga::constraint::interpolated {context results table criteria pulse time variant related constrained} {
    if {![dict exists $results tables $table] || ![dict exists $results index_1]
        || (!$pulse && ![dict exists $results index_2])} {
        ::imarga::fail $context "the searched results of the arc have no $table"
    }
    set centres {}
    foreach criterion $criteria {
        if {$pulse && $variant ne ""} {
            set name [dict get {1 capture_one 0 capture_zero} $variant]
        } else {
            set name [expr {$variant eq "" ? $criterion : "${criterion}_$variant"}]
        }
        if {![dict exists $results tables $table $name]} {
            ::imarga::fail $context "the searched $table has no $name values"
        }
        set values [dict get $results tables $table $name]
        foreach value [concat {*}$values] {
            if {![::imarga::is_number $value]} {
                ::imarga::fail $context "the searched $table holds '$value' among its $name values"
            }
        }
        if {$pulse} {
            set value [::imarga::table::lookup1 [dict get $results index_1] $values $related]
        } else {
            set value [::imarga::table::lookup2 [dict get $results index_1] \
                [dict get $results index_2] $values $related $constrained]
        }
        dict set centres $criterion [expr {$value * $time}]
    }
    return $centres
}

# One point through ngspice: the reference delay where push-out applies,
# then the searches. Slews are in the library unit.
proc ::imarga::constraint::search_point {job handle arc table criteria first floor pulse related constrained brackets} {
    set start [::imarga::session::transients $handle]
    set definition [::imarga::constraint::arc [dict get $job template] $arc]
    variable last_reference
    set reference ""
    if {"push_out" in $criteria} {
        set reference [::imarga::constraint::reference $job $handle $arc $table $related $constrained \
            $last_reference]
        set last_reference $reference
    }
    set where "[dict get $job context cell] [dict get $job context corner] $arc $table\
        at ($related, [expr {$pulse ? "-" : $constrained}])[expr {[dict exists $job variant]
        ? " [::imarga::constraint::variant_words $definition [dict get $job variant]]" : ""}]"
    if {$pulse} {
        if {![dict exists $job capture]} {
            error "imarga: $where: a pulse width is searched for one captured value, and none is given"
        }
        append where " capturing [dict get $job capture]"
    }
    set result [::imarga::constraint::point \
        [list ::imarga::constraint::simulate $job $handle $arc $table $related $constrained $reference] \
        $criteria $first $brackets $floor $where]
    if {$reference ne ""} {
        dict set result reference $reference
    }
    dict set result transients [expr {[::imarga::session::transients $handle] - $start}]
    return $result
}
