# ==========================================================================
# power.tcl  Input pin energy in each state of the cell
# ==========================================================================

namespace eval ::imarga::power {
    # States of one pin whose energies lie within this factor of each
    # other share one internal_power group without a when condition.
    variable factor 1.35

    # Level of every input pin between its states
    variable rest {
        flop_clear {clock 0 data 0 clear 1}
        flop_scan  {clock 0 data 0 scan_data 0 scan_enable 0}
        latch      {clock 0 data 0}
    }

    # States of each input pin. Each names its when condition, the levels
    # of the other inputs that it is simulated at, and whether a pulse of
    # the pin itself first loads Q with the value that its edges then
    # leave steady. Where a condition leaves an input free, that input
    # takes the level that lets the pin's edge reach furthest into the
    # cell, so the state is the costliest of those it covers. A latch's
    # D is simulated with GATE low alone, because with GATE high its edge
    # switches Q. The states of a pin cover every state of the cell.
    #
    # A clock state whose data differs from Q is reached as in use: the
    # clock's rising edge captures the levels given, the inputs named by
    # between move while the clock is high, and the falling edge, where
    # the master takes the new value, is measured. Its rising edge would
    # switch Q, so the state takes the rising energy of the state named by
    # away, the one with the same data and Q at its value, and Q's arc
    # carries the slave's flip and the output's edge. Each reset state
    # follows a state that leaves Q high, so its first edges come right
    # after RESET_B falls, the costlier history of the two in use.
    variable states {
        flop_clear {
            data {
                {when {clear 1 clock 0} levels {clear 1 clock 0}}
                {when {clear 1 clock 1} levels {clear 1 clock 1}}
                {when {clear 0}         levels {clear 0 clock 0}}
            }
            clock {
                {when {clear 1 data 0 output 0} levels {clear 1 data 0} prepare 1}
                {when {clear 1 data 1 output 1} levels {clear 1 data 1} prepare 1}
                {when {clear 0 data 1}          levels {clear 0 data 1}}
                {when {clear 1 data 1 output 0} levels {clear 1 data 0} between {data 1}
                 away {clear 1 data 1 output 1}}
                {when {clear 1 data 0 output 1} levels {clear 1 data 1} between {data 0}
                 away {clear 1 data 0 output 0}}
                {when {clear 0 data 0}          levels {clear 0 data 0}}
            }
            clear {
                {when {clock 0 data 1} levels {clock 0 data 1} prepare 1}
                {when {clock 0 data 0} levels {clock 0 data 0} prepare 1}
                {when {clock 1}        levels {clock 1 data 1} prepare 1}
            }
        }
        flop_scan {
            data {
                {when {clock 0 scan_enable 0} levels {clock 0 scan_enable 0 scan_data 0}}
                {when {clock 0 scan_enable 1} levels {clock 0 scan_enable 1 scan_data 0}}
                {when {clock 1}               levels {clock 1 scan_enable 0 scan_data 0}}
            }
            scan_data {
                {when {clock 0 scan_enable 1} levels {clock 0 scan_enable 1 data 0}}
                {when {clock 0 scan_enable 0} levels {clock 0 scan_enable 0 data 0}}
                {when {clock 1}               levels {clock 1 scan_enable 1 data 0}}
            }
            scan_enable {
                {when {clock 0 data 1 scan_data 0} levels {clock 0 data 1 scan_data 0}}
                {when {clock 0 data 0 scan_data 1} levels {clock 0 data 0 scan_data 1}}
                {when {clock 0 data 0 scan_data 0} levels {clock 0 data 0 scan_data 0}}
                {when {clock 0 data 1 scan_data 1} levels {clock 0 data 1 scan_data 1}}
                {when {clock 1 data 1 scan_data 0} levels {clock 1 data 1 scan_data 0} prepare 1}
                {when {clock 1 data 0 scan_data 1} levels {clock 1 data 0 scan_data 1} prepare 1}
                {when {clock 1 data 0 scan_data 0} levels {clock 1 data 0 scan_data 0} prepare 1}
                {when {clock 1 data 1 scan_data 1} levels {clock 1 data 1 scan_data 1} prepare 1}
            }
            clock {
                {when {scan_enable 0 data 0 output 0} levels {scan_enable 0 data 0 scan_data 0} prepare 1}
                {when {scan_enable 0 data 1 output 1} levels {scan_enable 0 data 1 scan_data 1} prepare 1}
                {when {scan_enable 0 data 1 output 0} levels {scan_enable 0 data 0 scan_data 0}
                 between {data 1} away {scan_enable 0 data 1 output 1}}
                {when {scan_enable 0 data 0 output 1} levels {scan_enable 0 data 1 scan_data 1}
                 between {data 0} away {scan_enable 0 data 0 output 0}}
                {when {scan_enable 1 scan_data 0 output 0} levels {scan_enable 1 data 0 scan_data 0} prepare 1}
                {when {scan_enable 1 scan_data 1 output 1} levels {scan_enable 1 data 1 scan_data 1} prepare 1}
                {when {scan_enable 1 scan_data 1 output 0} levels {scan_enable 1 data 0 scan_data 0}
                 between {scan_data 1} away {scan_enable 1 scan_data 1 output 1}}
                {when {scan_enable 1 scan_data 0 output 1} levels {scan_enable 1 data 1 scan_data 1}
                 between {scan_data 0} away {scan_enable 1 scan_data 0 output 0}}
            }
        }
        latch {
            data {
                {when {clock 0} levels {clock 0}}
            }
            clock {
                {when {data 0 output 0} levels {data 0} prepare 1}
                {when {data 1 output 1} levels {data 1} prepare 1}
            }
        }
    }
}

# ==========================================================================
# Stimulus
# ==========================================================================

# Events of one transient over every state of every pin, in order. Each
# event holds the edges that start together ({role direction} pairs) and,
# for a measured edge, {role direction state}, where state indexes the
# pin's states. The other inputs move to a state's levels in one event,
# the pin's own pulse follows where the state asks for it, and then the
# two measured edges, away from the pin's rest level and back. A state
# with between measures its edge back alone, after the inputs it names
# have moved while the pin was away.
proc ::imarga::power::events {template} {
    variable rest
    variable states
    if {![dict exists $states $template]} {
        error "imarga: no pin energy states for template '$template'"
    }
    set levels [dict get $rest $template]
    set events {}
    dict for {pin list} [dict get $states $template] {
        set away [expr {[dict get $rest $template $pin] ? "fall" : "rise"}]
        set back [expr {$away eq "rise" ? "fall" : "rise"}]
        set index 0
        foreach state $list {
            set moves [list [dict merge [dict get $state levels] [dict create $pin [dict get $rest $template $pin]]]]
            if {[dict exists $state between]} {
                if {![dict exists $state away]} {
                    error "imarga: a $pin state of $template moves inputs between its edges and names no away state"
                }
                lappend moves [dict get $state between]
            }
            set steps {}
            foreach targets $moves {
                set edges {}
                dict for {role level} $targets {
                    if {![dict exists $levels $role] || $role eq $pin && [llength $steps] > 0} {
                        error "imarga: a $pin state of $template sets '$role', which is no input"
                    }
                    if {[dict get $levels $role] != $level} {
                        lappend edges [list $role [expr {$level ? "rise" : "fall"}]]
                        dict set levels $role $level
                    }
                }
                lappend steps $edges
            }
            if {[llength [lindex $steps 0]] > 0} {
                lappend events [list [lindex $steps 0] {}]
            }
            if {[dict exists $state prepare] && [dict get $state prepare]} {
                lappend events [list [list [list $pin $away]] {}] [list [list [list $pin $back]] {}]
            }
            if {[llength $steps] > 1} {
                if {[llength [lindex $steps 1]] == 0} {
                    error "imarga: a $pin state of $template moves no input between its edges"
                }
                lappend events [list [list [list $pin $away]] {}] [list [lindex $steps 1] {}]
            } else {
                lappend events [list [list [list $pin $away]] [list $pin $away $index]]
            }
            lappend events [list [list [list $pin $back]] [list $pin $back $index]]
            incr index
        }
    }
    return $events
}

# Index of the state of a list whose when condition is the one given
proc ::imarga::power::state_index {list when} {
    set index 0
    foreach state $list {
        set other [dict get $state when]
        if {[dict size $other] == [dict size $when]
                && [lsort -stride 2 $other] eq [lsort -stride 2 $when]} {
            return $index
        }
        incr index
    }
    error "imarga: no state has the when condition {$when}"
}

# Rise and fall energies of every state of one pin, each a list over the
# slews, from the measured energies keyed {role state direction}. A state
# that names an away state takes that state's edge away from rest.
proc ::imarga::power::state_energies {template role measured} {
    variable rest
    variable states
    set away [expr {[dict get $rest $template $role] ? "fall" : "rise"}]
    set list [dict get $states $template $role]
    set rises {}
    set falls {}
    for {set index 0} {$index < [llength $list]} {incr index} {
        set energies {}
        foreach direction {rise fall} {
            set source $index
            if {$direction eq $away && [dict exists [lindex $list $index] away]} {
                set source [::imarga::power::state_index $list [dict get [lindex $list $index] away]]
            }
            if {![dict exists $measured [list $role $source $direction]]} {
                error "imarga: no $direction energy of $role state $source"
            }
            dict set energies $direction [dict get $measured [list $role $source $direction]]
        }
        lappend rises [dict get $energies rise]
        lappend falls [dict get $energies fall]
    }
    return [list $rises $falls]
}

# Roles and levels of every group whose when condition holds in a state of
# the cell, as a list with one entry per state: the state, and the indexes
# of the groups that hold in it. A group without a condition holds in
# every state, and a role that the state leaves out stops.
proc ::imarga::power::holding {groups states} {
    set result {}
    foreach state $states {
        set indexes {}
        set index 0
        foreach group $groups {
            set holds 1
            dict for {role level} [lindex $group 0] {
                if {![dict exists $state $role]} {
                    error "imarga: the state {$state} gives no level of '$role'"
                }
                if {[dict get $state $role] != $level} {
                    set holds 0
                }
            }
            if {$holds} {
                lappend indexes $index
            }
            incr index
        }
        lappend result [list $state $indexes]
    }
    return $result
}

# Piecewise-linear points of every input role over the events, each edge
# a full-swing ramp that starts at its event's time, event k at k periods.
proc ::imarga::power::sources {template events period ramp vdd} {
    variable rest
    set points {}
    dict for {role level} [dict get $rest $template] {
        dict set points $role [list 0 [expr {$level * $vdd}]]
    }
    set k 0
    foreach event $events {
        incr k
        set start [expr {$k * $period}]
        foreach edge [lindex $event 0] {
            lassign $edge role direction
            set from [expr {$direction eq "rise" ? 0.0 : $vdd}]
            dict lappend points $role $start $from [expr {$start + $ramp}] [expr {$vdd - $from}]
        }
    }
    return $points
}

# Commands of one transient at one slew: the sources, the run, and per
# measured edge the supply charge over its period and the quiet current
# before it and before the next, with the outputs at the start of each
# quiet window from the measured pair's first edge to the event after it.
proc ::imarga::power::commands {job events slew_seconds} {
    set vdd [dict get $job vdd]
    set ramp $slew_seconds
    set period [expr {2.0 * $ramp + [dict get $job settle]}]
    set quiet [expr {[dict get $job settle] / 2.0}]
    set commands [list "destroy all"]
    dict for {role points} [::imarga::power::sources [dict get $job template] $events $period $ramp $vdd] {
        set source [dict get $::imarga::constraint::sources $role]
        lappend commands "alter @$source\[pwl\] = \[ [join [lmap value $points {format %.9e $value}]] \]"
    }
    set stop [expr {([llength $events] + 1) * $period}]
    lappend commands [format "tran %s %.9e 0 %s" [dict get $job print_step] $stop [dict get $job max_step]]
    set outputs [list q [dict get $job pins output]]
    if {[dict exists $job pins inverted_output]} {
        lappend outputs qn [dict get $job pins inverted_output]
    }
    set windows {}
    set k 0
    foreach event $events {
        incr k
        if {[lindex $event 1] eq ""} {
            continue
        }
        set start [expr {$k * $period}]
        lappend commands [format "meas tran qs_t%d integ i(vsupply) from=%.9e to=%.9e" $k $start [expr {$start + $period}]]
        lappend windows $k [expr {$k + 1}]
    }
    foreach k [lsort -integer -unique $windows] {
        set start [expr {$k * $period}]
        lappend commands [format "meas tran il_t%d avg i(vsupply) from=%.9e to=%.9e" $k [expr {$start - $quiet}] $start]
        foreach {prefix pin} $outputs {
            lappend commands [format "meas tran %s_w%d find v(%s) at=%.9e" $prefix $k $pin [expr {$start - $quiet}]]
        }
    }
    set names {}
    foreach command $commands {
        if {[regexp {^meas tran (\S+)} $command - name]} {
            lappend names $name
        }
    }
    foreach name $names {
        lappend commands "echo \"$name = \$&$name\""
    }
    lappend commands [format "echo \"per = %.9e\"" $period]
    return $commands
}

# ==========================================================================
# Energies
# ==========================================================================

# Energy of every measured edge of one transient's values, in joules, as
# {role direction state energy}. The outputs must lie on a rail within
# the tolerance, at one level from before the pair's first edge to after
# its second, because an output that moved would put its own energy into
# the pin's.
proc ::imarga::power::energies {context events values vdd tolerance} {
    set period [dict get $values per]
    set result {}
    set k 0
    foreach event $events {
        incr k
        set measured [lindex $event 1]
        if {$measured eq ""} {
            continue
        }
        foreach name [list qs_t$k il_t$k il_t[expr {$k + 1}]] {
            if {![dict exists $values $name] || ![::imarga::is_number [dict get $values $name]]} {
                ::imarga::fail $context "edge $k ([join $measured]) has no value of $name"
            }
        }
        foreach prefix {q qn} {
            if {![dict exists $values ${prefix}_w$k]} {
                continue
            }
            set levels {}
            foreach window [list $k [expr {$k + 1}]] {
                set name ${prefix}_w$window
                if {![dict exists $values $name] || ![::imarga::is_number [dict get $values $name]]} {
                    ::imarga::fail $context "edge $k ([join $measured]) has no value of $name"
                }
                set value [dict get $values $name]
                set level [expr {$value > $vdd / 2.0}]
                if {abs($value - $level * $vdd) > $tolerance * $vdd} {
                    ::imarga::fail $context "edge $k ([join $measured]): $name is $value V, off its rail"
                }
                lappend levels $level
            }
            if {[lindex $levels 0] != [lindex $levels 1]} {
                ::imarga::fail $context "edge $k ([join $measured]) switches the output ($prefix from\
                    [lindex $levels 0] to [lindex $levels 1])"
            }
        }
        set charge [expr {-[dict get $values qs_t$k]}]
        set leakage [expr {-([dict get $values il_t$k] + [dict get $values il_t[expr {$k + 1}]]) / 2.0}]
        lappend result [list {*}$measured [expr {$vdd * ($charge - $leakage * $period)}]]
    }
    return $result
}

# The groups of one pin from its energies per state, each
# {when rise fall} with lists over the slews in the library's unit. States
# whose rise plus fall energies lie within the factor of each other at
# every slew give one group without a condition, holding the larger of
# their energies at each slew. Otherwise every state is a group.
proc ::imarga::power::groups {whens rises falls} {
    variable factor
    if {[llength $whens] == 0 || [llength $rises] != [llength $whens] || [llength $falls] != [llength $whens]} {
        error "imarga: [llength $whens] states with [llength $rises] rise and [llength $falls] fall energies"
    }
    set slews [llength [lindex $rises 0]]
    foreach list [concat $rises $falls] {
        if {[llength $list] != $slews} {
            error "imarga: energies over [llength $list] slews where others have $slews"
        }
        foreach value $list {
            if {![::imarga::is_number $value]} {
                error "imarga: energy '$value' is not a number"
            }
        }
    }
    set within 1
    for {set i 0} {$i < $slews} {incr i} {
        set sums [lmap rise $rises fall $falls {expr {[lindex $rise $i] + [lindex $fall $i]}}]
        set least [::tcl::mathfunc::min {*}$sums]
        set most [::tcl::mathfunc::max {*}$sums]
        if {$least <= 0 ? $most != $least : $most > $factor * $least} {
            set within 0
        }
    }
    if {!$within} {
        return [lmap when $whens rise $rises fall $falls {list $when $rise $fall}]
    }
    set rise {}
    set fall {}
    for {set i 0} {$i < $slews} {incr i} {
        lappend rise [::tcl::mathfunc::max {*}[lmap list $rises {lindex $list $i}]]
        lappend fall [::tcl::mathfunc::max {*}[lmap list $falls {lindex $list $i}]]
    }
    return [list [list {} $rise $fall]]
}

# ==========================================================================
# Stage
# ==========================================================================

# Every input pin's energy in each of its states at every slew of the
# kit's grid, one transient per slew in one session, with the outputs at
# the smallest load. Returns per pin role its groups for the Liberty and
# every state's energies, in the library's unit.
proc ::imarga::power::stage {context} {
    variable states
    set header [::imarga::measure::header $context]
    set units [::imarga::header::units $header]
    set cell [dict get $context cell_data]
    set template [dict get $cell template]
    set pins {}
    foreach role {clock data clear scan_data scan_enable output inverted_output} {
        if {[dict exists $cell $role]} {
            dict set pins $role [dict get $cell $role]
        }
    }
    set job [dict create template $template pins $pins vdd [dict get $context vdd] \
        settle [dict get $context corner_data settle] \
        print_step [dict get $context kit_data print_step] max_step [dict get $context kit_data max_step]]
    set events [::imarga::power::events $template]
    set slews [::imarga::kit::slews $context]
    set time [dict get $units time]
    set energy [dict get $units energy]
    set ramp_per_slew [::imarga::header::ramp_per_slew $header]

    set deck [::imarga::constraint::deck $context $header $job]
    set handle [::imarga::session::open $context [::imarga::measure::run_folder $context] $deck]
    set measured {}
    try {
        foreach slew $slews {
            set values [::imarga::session::send $handle \
                [::imarga::power::commands $job $events [expr {$slew * $time * $ramp_per_slew}]]]
            foreach entry [::imarga::within_job $context {
                ::imarga::power::energies $context $events $values [dict get $job vdd] \
                    $::imarga::measure::settled_tolerance
            }] {
                lassign $entry role direction index value
                dict lappend measured [list $role $index $direction] [expr {$value / $energy}]
            }
        }
        set transients [::imarga::session::transients $handle]
    } finally {
        ::imarga::session::close $handle
    }

    # every state of the cell, by role, for the groups to cover
    set roles {}
    dict for {role pin} $pins {
        dict set roles $pin $role
    }
    set cell_states [lmap state [dict get $cell leakage_states] {
        set levels {}
        dict for {pin level} $state {
            if {![dict exists $roles $pin]} {
                ::imarga::fail $context "leakage state {$state} names $pin, which has no role"
            }
            dict set levels [dict get $roles $pin] $level
        }
        set levels
    }]

    set result [dict create slews $slews transients $transients sessions 1 pins {}]
    dict for {role list} [dict get $states $template] {
        set whens [lmap state $list {dict get $state when}]
        lassign [::imarga::within_job $context {
            ::imarga::power::state_energies $template $role $measured
        }] rises falls
        set groups [::imarga::power::groups $whens $rises $falls]
        foreach entry [::imarga::power::holding $groups $cell_states] {
            lassign $entry state indexes
            if {[llength $indexes] != 1} {
                ::imarga::fail $context "[llength $indexes] energy groups of [dict get $pins $role]\
                    hold in the state {$state}, not one"
            }
        }
        dict set result pins $role [dict create states [lmap when $whens rise $rises fall $falls {
            list $when $rise $fall
        }] groups $groups]
    }
    return $result
}
