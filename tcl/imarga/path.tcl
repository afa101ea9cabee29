# ==========================================================================
# path.tcl  Flop-to-flop and flop-latch-flop paths against static timing
# ==========================================================================

namespace eval ::imarga::path {
    # The specification's bound on the arrival at the second D pin.
    variable bound_pct 10.0

    # Clock slew in seconds. It lies between two slews of every grid so far,
    # the constraint grids too, so that every lookup interpolates.
    variable slew_seconds 80e-12

    # Clock period of the setup check in seconds. It leaves positive slack
    # at every corner built so far.
    variable period_seconds 3e-9

    # STA prints six decimals of its time unit, so STA and the hand lookup
    # must agree to about one unit of the last, and a sum of printed values
    # to two.
    variable hand_tolerance 1e-6
    variable sum_tolerance  2e-6

    variable script  tests/paths/flop_to_flop.tcl
    variable edges   {rise fall}

    # Flop-latch-flop paths. Both share one clock period, and GATE is high
    # over a share of it, from its opening to its closing edge. In the
    # transparent path GATE opens with ff1's launch edge, so the data
    # passes through D->Q. In the closed path GATE opens after ff1's data
    # has reached D, so ff2/D is timed from GATE->Q, and D is checked
    # against the closing edge. Both close 3 ns after the launch, well
    # after the latest data at every corner built so far.
    variable latch_script         tests/paths/flop_latch_flop.tcl
    variable latch_period_seconds 4e-9
    variable gate_phases {
        transparent {0.0  0.75}
        closed      {0.5  0.75}
    }

    # Source of each net of the path decks
    variable sources {clk1 vclk1 gate vgate clk2 vclk2 rst_n vrst d vd}

    # Setup searches. A state is read before the launch (check), before
    # the capture edge (capture) or at the end, at the data's level before
    # or after. A delay triggered by data follows the data edge. Where GATE
    # closes, it falls the job's close time after the launch. The first
    # reference run waits one settle time per stage.
    variable plans {
        flop {
            label    setup
            clocks   {clk1 clk2}
            levels   {clk1 0 clk2 0 rst_n 0 d 1}
            init     {rise {rst_n rise}
                      fall {rst_n rise clock rise clock fall clock rise clock fall d fall}}
            launch   {clk1}
            capture  {clk2 rise}
            closes   0
            stages   1
            states   {q1_launch q1 check before  q_launch q check before
                      q_capture q capture before  q1_end q1 end after}
            captures {q_end q}
            arrival  {clk1 q1}
            delay    {clk2 rise q capture}
        }
        transparent {
            label    "ff2 setup through the open latch"
            clocks   {clk1 gate clk2}
            levels   {clk1 0 gate 1 clk2 0 rst_n 0 d 1}
            init     {rise {gate fall rst_n rise}
                      fall {gate fall rst_n rise clock rise clock fall clock rise clock fall d fall}}
            launch   {clk1 gate}
            capture  {clk2 rise}
            closes   1
            stages   2
            states   {q1_launch q1 check before  lq_launch lq check before
                      q_launch q check before  q_capture q capture before
                      q1_end q1 end after  lq_end lq end after}
            captures {q_end q}
            arrival  {clk1 lq}
            delay    {clk2 rise q capture}
        }
        gate {
            label    "ff2 setup from the opening edge"
            clocks   {clk1 gate clk2}
            levels   {clk1 0 gate 1 clk2 0 rst_n 0 d 1}
            init     {rise {gate fall rst_n rise clk1 rise}
                      fall {gate fall rst_n rise clock rise clock fall clock rise clock fall d fall clk1 rise}}
            launch   {gate}
            capture  {clk2 rise}
            closes   1
            stages   1
            states   {q1_launch q1 check after  lq_launch lq check before
                      q_launch q check before  q_capture q capture before
                      lq_end lq end after}
            captures {q_end q}
            arrival  {gate lq}
            delay    {clk2 rise q capture}
        }
        closing {
            label    "latch setup at the closing edge"
            clocks   {clk1}
            levels   {clk1 0 gate 1 clk2 0 rst_n 0 d 1}
            init     {rise {rst_n rise}
                      fall {rst_n rise clk1 rise clk1 fall d fall}}
            launch   {clk1}
            capture  {gate fall}
            closes   0
            stages   1
            states   {q1_launch q1 check before  lq_launch lq check before
                      q1_end q1 end after}
            captures {lq_end lq}
            arrival  {clk1 q1}
            delay    {q1 data lq check}
        }
    }
}

# The path is made of the kit's first cell, a flop.
proc ::imarga::path::context {kit corner} {
    set cell [lindex [dict get [::imarga::kit::load $kit] cells] 0]
    return [::imarga::kit::context $kit $corner $cell path]
}

proc ::imarga::path::verilog {kit} {
    return tests/paths/$kit/flop_to_flop.v
}

# ==========================================================================
# ngspice
# ==========================================================================

# Nets of one instance: supplies by their port names, which the supply
# sources tie, and the signal pins by the nets given.
proc ::imarga::path::instance_ports {context ports nets} {
    set supplies [dict get $context kit_data supplies]
    set result {}
    foreach port $ports {
        if {[dict exists $supplies $port]} {
            lappend result $port
        } elseif {[dict exists $nets $port]} {
            lappend result [dict get $nets $port]
        } else {
            ::imarga::fail $context "port $port of the netlist has no net in the path deck"
        }
    }
    return [join $result]
}

# Port list of one flop, with CLK, D and Q on the nets given, the clear on
# rst_n and Q_N, where the cell has it, on the Q net's name with _n.
proc ::imarga::path::flop_ports {context ports clock data output} {
    set cell [dict get $context cell_data]
    set nets [dict create [dict get $cell clock] $clock [dict get $cell data] $data \
        [dict get $cell clear] rst_n [dict get $cell output] $output]
    if {[dict exists $cell inverted_output]} {
        dict set nets [dict get $cell inverted_output] ${output}_n
    }
    return [::imarga::path::instance_ports $context $ports $nets]
}

# Port lists of ff1 and ff2, with ff1/Q driving ff2/D and each CLK pin on
# the clock net given.
proc ::imarga::path::two_flops {context ports first_clock second_clock} {
    return [list \
        first_ports  [::imarga::path::flop_ports $context $ports $first_clock d q1] \
        second_ports [::imarga::path::flop_ports $context $ports $second_clock q1 q]]
}

# The path deck at one clock slew (library time unit).
proc ::imarga::path::deck {context header slew} {
    set units [::imarga::header::units $header]
    set values [::imarga::measure::deck_values $context $header]
    set ports [dict get $values ports]
    dict unset values ports

    set values [dict merge $values [::imarga::path::two_flops $context $ports clk clk]]

    dict set values input_threshold       [expr {[dict get $header input_threshold_pct_rise] / 100.0}]
    dict set values output_threshold_rise [expr {[dict get $header output_threshold_pct_rise] / 100.0}]
    dict set values output_threshold_fall [expr {[dict get $header output_threshold_pct_fall] / 100.0}]
    dict set values ramp_per_slew         [::imarga::header::ramp_per_slew $header]
    dict set values slew                  [::imarga::format_number [expr {$slew * [dict get $units time]}]]
    dict set values settle                [dict get $context corner_data settle]
    dict set values max_step              [dict get $context kit_data max_step]
    dict set values print_step            [dict get $context kit_data print_step]
    return [::imarga::deck::expand [::imarga::deck::template flop_path] $values]
}

# Both flops cleared, then q1 low before its rising edge and high before
# its falling edge. The second flop must take q1 one edge late, which
# shows that the load is a working D pin.
variable ::imarga::path::states {
    q1_t1 0  q1_t3 0  q1_t6 1  q1_t8 0
    q_t1  0  q_t3  0  q_t6  0  q_t8  1
}

# One ngspice session. Returns the arrivals at ff2/D in the library's
# time unit, keyed by edge.
proc ::imarga::path::simulate {context slew} {
    variable edges
    set header [::imarga::measure::header $context]
    set time [dict get [::imarga::header::units $header] time]
    set deck [::imarga::path::deck $context $header $slew]
    set results [::imarga::ngspice::run $context [::imarga::measure::run_folder $context] $deck]
    if {![dict exists $results points path]} {
        ::imarga::fail $context "the path run reported no point 'path'"
    }
    ::imarga::measure::check_states $context "the path run" [dict get $context vdd] \
        [dict get $results points path] $::imarga::path::states

    set arrivals {}
    foreach edge $edges {
        set seconds [::imarga::ngspice::value $context $results path arrival_$edge]
        if {$seconds <= 0} {
            ::imarga::fail $context "ngspice arrival of the $edge edge is $seconds s"
        }
        dict set arrivals $edge [expr {$seconds / $time}]
    }
    return $arrivals
}

# ==========================================================================
# Setup search in ngspice
# ==========================================================================

# The setup deck: each flop has its own clock source, and ff1/Q drives
# ff2/D only.
proc ::imarga::path::setup_deck {context header} {
    set values [::imarga::measure::deck_values $context $header]
    set ports [dict get $values ports]
    dict unset values ports

    set values [dict merge $values [::imarga::path::two_flops $context $ports clk1 clk2]]
    return [::imarga::deck::expand [::imarga::deck::template flop_path_setup] $values]
}

# Values that every transient of the search needs, in seconds and volts.
# All edges take the clock's ramp. The plan is the flop-to-flop one until
# a caller sets another.
proc ::imarga::path::setup_job {context header slew} {
    set units [::imarga::header::units $header]
    return [dict create context $context vdd [dict get $context vdd] plan flop close 0.0 \
        time        [dict get $units time] \
        ramp        [expr {$slew * [dict get $units time] * [::imarga::header::ramp_per_slew $header]}] \
        input_rise  [expr {[dict get $header input_threshold_pct_rise] / 100.0}] \
        input_fall  [expr {[dict get $header input_threshold_pct_fall] / 100.0}] \
        output_rise [expr {[dict get $header output_threshold_pct_rise] / 100.0}] \
        output_fall [expr {[dict get $header output_threshold_pct_fall] / 100.0}] \
        settle      [dict get $context corner_data constraint_settle] \
        path_settle [dict get $context corner_data settle] \
        bracket     [dict get $context kit_data constraint_bracket] \
        print_step  [dict get $context kit_data print_step] \
        max_step    [dict get $context kit_data max_step]]
}

proc ::imarga::path::plan {job} {
    variable plans
    set name [dict get $job plan]
    if {![dict exists $plans $name]} {
        error "imarga: no setup plan '$name' (known: [dict keys $plans])"
    }
    return [dict get $plans $name]
}

# The stimulus of one transient of the job's plan at a period (s), the
# time between the launch edge and the capture edge. Returns the levels
# and edges of every net, the times of the checks, the states with their
# times and levels (0 or 1), and the measures of the plan.
proc ::imarga::path::setup_scenario {job edge period} {
    set plan [::imarga::path::plan $job]
    set ramp [dict get $job ramp]
    set settle [dict get $job settle]
    set gap [expr {$settle + 2.0 * $ramp}]
    set levels [dict get $plan levels]
    set edges [dict map {net level} $levels {list}]
    switch -- $edge {
        rise {
            set before 0
        }
        fall {
            set before 1
        }
        default {
            error "imarga: edge '$edge' is neither rise nor fall"
        }
    }
    set after [expr {1 - $before}]

    # init sequence, one edge per gap
    set time 0.0
    foreach {net direction} [dict get $plan init $edge] {
        set time [expr {$time + $gap}]
        foreach target [expr {$net eq "clock" ? [dict get $plan clocks] : [list $net]}] {
            dict lappend edges $target [list $time $direction $ramp]
        }
    }
    set check [expr {$time + $gap}]

    # launch and capture
    # A capture edge ahead of the launch edge moves the launch later, so
    # that both ramps start after the check.
    set launch [expr {$check + $ramp + max(0.0, -$period)}]
    set capture [expr {$launch + $period}]
    foreach net [dict get $plan launch] {
        dict lappend edges $net [list $launch rise $ramp]
    }
    lassign [dict get $plan capture] capture_net capture_direction
    dict lappend edges $capture_net [list $capture $capture_direction $ramp]
    if {[dict get $plan closes]} {
        dict lappend edges gate [list [expr {$launch + [dict get $job close]}] fall $ramp]
    }
    set share [expr {$capture_direction eq "rise" ? [dict get $job input_rise] : 1.0 - [dict get $job input_fall]}]
    set capture_start [expr {$capture - $share * $ramp}]
    set stop [expr {max($launch + [dict get $plan stages] * $settle, $capture + $settle) + $ramp}]

    # states and measures
    set times [dict create check $check capture $capture_start end $stop]
    set states {}
    foreach {name node when level} [dict get $plan states] {
        lappend states $name $node [dict get $times $when] [expr {$level eq "before" ? $before : $after}]
    }
    set delay [dict get $plan delay]
    if {[lindex $delay 1] eq "data"} {
        lset delay 1 $edge
    }
    lset delay 3 [dict get $times [lindex $delay 3]]
    return [dict create levels $levels edges $edges check $check launch $launch \
        capture $capture capture_start $capture_start stop $stop \
        before $before after $after states $states captures [dict get $plan captures] \
        arrival [dict get $plan arrival] delay $delay]
}

# Commands that set every source of a scenario and run it to its stop.
proc ::imarga::path::run_commands {job scenario} {
    variable sources
    set commands [list "destroy all"]
    dict for {net level} [dict get $scenario levels] {
        set points [::imarga::constraint::pwl $level [dict get $scenario edges $net] \
            [dict get $job vdd] [dict get $job input_rise] [dict get $job input_fall]]
        lappend commands "alter @[dict get $sources $net]\[pwl\] = \[ [join [lmap value $points {format %.9e $value}]] \]"
    }
    lappend commands [format "tran %s %.9e 0 %s" [dict get $job print_step] \
        [expr {[dict get $scenario stop] + [dict get $job print_step]}] [dict get $job max_step]]
    return $commands
}

# Commands of the first batch of one transient: sources, the run, every
# state and the level of the capturing node at the end.
proc ::imarga::path::setup_commands {job scenario} {
    set commands [::imarga::path::run_commands $job $scenario]
    set stop [dict get $scenario stop]
    set probes {}
    foreach {name node time level} [dict get $scenario states] {
        lappend probes $name $node $time
    }
    lappend probes {*}[dict get $scenario captures] $stop
    foreach {name node time} $probes {
        lappend commands [format "meas tran %s find v(%s) at=%.9e" $name $node $time]
        lappend commands "echo \"$name = \$&$name\""
    }
    return $commands
}

# Commands of the second batch, sent only when every state held: the
# arrival from the launch edge, and the delay when the capturing node
# ended at its new level too, so that every crossing exists.
proc ::imarga::path::setup_edge_commands {job scenario captured} {
    set vdd [dict get $job vdd]
    set sense [expr {[dict get $scenario after] ? "rise" : "fall"}]
    set output [expr {[dict get $job output_$sense] * $vdd}]
    set check [dict get $scenario check]
    lassign [dict get $scenario arrival] net node
    set commands [list [format "meas tran arrival trig v(%s) val=%.6g td=%.9e rise=1 targ v(%s) val=%.6g td=%.9e %s=1" \
        $net [expr {[dict get $job input_rise] * $vdd}] $check $node $output $check $sense]]
    lappend commands {echo "arrival = $&arrival"}
    if {$captured} {
        lassign [dict get $scenario delay] net direction node start
        lappend commands [format "meas tran delay trig v(%s) val=%.6g td=%.9e %s=1 targ v(%s) val=%.6g td=%.9e %s=1" \
            $net [expr {[dict get $job input_$direction] * $vdd}] $start $direction \
            $node $output $start $sense]
        lappend commands {echo "delay = $&delay"}
    }
    return $commands
}

# Whether every state of a transient holds.
proc ::imarga::path::states_hold {scenario values vdd} {
    set band [expr {$::imarga::constraint::level_tolerance * $vdd}]
    foreach {name node time level} [dict get $scenario states] {
        if {![dict exists $values $name] || abs([dict get $values $name] - $level * $vdd) > $band} {
            return 0
        }
    }
    return 1
}

# Both outcomes of one transient, with the Liberty's criteria. A cell in
# the wrong state before its edge, or a launch that the path does not
# follow, stops the job. A capturing node that does not end at its new
# level fails both criteria, because its edge is missing. The reference
# is empty in the reference runs, which judge no push-out.
proc ::imarga::path::setup_outcomes {context where scenario values vdd reference} {
    set band [expr {$::imarga::constraint::level_tolerance * $vdd}]
    foreach {name node time level} [dict get $scenario states] {
        set expected [expr {$level * $vdd}]
        if {![dict exists $values $name]} {
            ::imarga::fail $context "$where: no $name"
        }
        if {abs([dict get $values $name] - $expected) > $band} {
            ::imarga::fail $context "$where: $name is [dict get $values $name] V, expected $expected V"
        }
    }
    set captured_name [lindex [dict get $scenario captures] 0]
    if {![dict exists $values $captured_name]} {
        ::imarga::fail $context "$where: no $captured_name"
    }
    set after [expr {[dict get $scenario after] * $vdd}]
    set captured [expr {abs([dict get $values $captured_name] - $after) <= $band}]
    set result [dict create pass_fail $captured push_out 0]
    if {$captured} {
        foreach name {arrival delay} {
            if {![dict exists $values $name]} {
                ::imarga::fail $context "$where: no $name"
            }
            if {[dict get $values $name] <= 0} {
                ::imarga::fail $context "$where: $name is [dict get $values $name] s"
            }
            dict set result $name [dict get $values $name]
        }
        if {$reference ne ""} {
            dict set result push_out [expr {[dict get $values delay]
                <= $::imarga::constraint::push_out_limit * $reference}]
        }
    }
    return $result
}

# One transient at a period (s).
proc ::imarga::path::setup_transient {job handle edge reference period} {
    set context [dict get $job context]
    set scenario [::imarga::path::setup_scenario $job $edge $period]
    set where "[dict get [::imarga::path::plan $job] label] of the $edge edge at period\
        [::imarga::search::ps $period] ps"
    set values [::imarga::session::send $handle [::imarga::path::setup_commands $job $scenario]]
    set vdd [dict get $job vdd]
    if {[::imarga::path::states_hold $scenario $values $vdd]} {
        set band [expr {$::imarga::constraint::level_tolerance * $vdd}]
        set captured_name [lindex [dict get $scenario captures] 0]
        set after [expr {[dict get $scenario after] * $vdd}]
        set captured [expr {[dict exists $values $captured_name]
                            && abs([dict get $values $captured_name] - $after) <= $band}]
        set values [dict merge $values [::imarga::session::send $handle \
            [::imarga::path::setup_edge_commands $job $scenario $captured]]]
    }
    return [::imarga::path::setup_outcomes $context $where $scenario $values $vdd $reference]
}

# The reference delay of the capturing cell: a first run at a period of
# one settle time per stage, then a run whose capture edge comes the
# reference distance, in delays of the first, after the arrival. Returns
# the reference delay and the arrival in that run (s).
proc ::imarga::path::setup_reference {job handle edge} {
    set context [dict get $job context]
    set plan [::imarga::path::plan $job]
    set period [expr {[dict get $plan stages] * [dict get $job settle]}]
    foreach run {first reference} {
        set outcome [::imarga::path::setup_transient $job $handle $edge "" $period]
        if {![dict exists $outcome delay]} {
            ::imarga::fail $context "[dict get $plan label] of the $edge edge: the $run run at period\
                [::imarga::search::ps $period] ps is not captured"
        }
        set delay [dict get $outcome delay]
        set arrival [dict get $outcome arrival]
        set period [expr {$arrival + $::imarga::constraint::reference_distance * $delay}]
    }
    return [list $delay $arrival]
}

proc ::imarga::path::setup_judge {job handle edge reference criterion period} {
    variable setup_cache
    set key [format %.6e $period]
    if {![dict exists $setup_cache $key]} {
        dict set setup_cache $key [::imarga::path::setup_transient $job $handle $edge $reference $period]
    }
    return [dict get $setup_cache $key $criterion]
}

# The least period that passes both criteria is the larger of the two, as
# the Liberty takes the larger setup time. Takes the search of each
# criterion and returns the governing criterion and its period.
proc ::imarga::path::least_period {searches} {
    set periods [dict map {criterion search} $searches {dict get $search pass}]
    return [::imarga::constraint::govern $periods]
}

# The least capturing period of one edge by push-out and by pass-fail.
# Each search starts from the kit's constraint bracket around the
# arrival, and both share their transients, because each judges both.
proc ::imarga::path::setup_search {job handle edge} {
    variable setup_cache
    set context [dict get $job context]
    set label [dict get [::imarga::path::plan $job] label]
    set start [::imarga::session::transients $handle]
    lassign [::imarga::path::setup_reference $job $handle $edge] reference arrival

    set setup_cache {}
    lassign [dict get $job bracket] low high
    set searches {}
    foreach criterion {push_out pass_fail} {
        dict set searches $criterion [::imarga::within_job $context {
            ::imarga::search::bisect \
                [list ::imarga::path::setup_judge $job $handle $edge $reference $criterion] \
                [expr {$arrival + $low}] [expr {$arrival + $high}] \
                "$label of the $edge edge, $criterion"
        }]
    }
    lassign [::imarga::path::least_period $searches] governing least
    return [dict create reference $reference arrival $arrival searches $searches \
        governing $governing least $least \
        transients [expr {[::imarga::session::transients $handle] - $start}]]
}

# Both edges of the job's plan in an open session. Returns the searches
# of setup_search by edge, in seconds.
proc ::imarga::path::setup_plan {job handle} {
    variable edges
    set searched {}
    foreach edge $edges {
        dict set searched $edge [::imarga::path::setup_search $job $handle $edge]
    }
    return $searched
}

# Per edge the arrival, the reference delay, the least period by each
# criterion and the governing least period of the searches, in the
# library's time unit, and the governing criterion and transients.
proc ::imarga::path::setup_rows {searched time} {
    variable edges
    set result {}
    foreach edge $edges {
        set search [dict get $searched $edge]
        set row [dict create governing [dict get $search governing] \
            transients [dict get $search transients]]
        foreach name {arrival reference least} {
            dict set row $name [expr {[dict get $search $name] / $time}]
        }
        foreach criterion {push_out pass_fail} {
            dict set row $criterion [expr {[dict get $search searches $criterion pass] / $time}]
        }
        dict set result $edge $row
    }
    return $result
}

# One ngspice session for both edges. Returns per edge what setup_rows
# gives, the transients run and the session's folder.
proc ::imarga::path::setup_simulate {context slew} {
    set header [::imarga::measure::header $context]
    set job [::imarga::path::setup_job $context $header $slew]
    set deck [::imarga::within_job $context {::imarga::path::setup_deck $context $header}]
    set folder [file join [::imarga::measure::run_folder $context] setup]
    set handle [::imarga::session::open $context $folder $deck]
    try {
        set searched [::imarga::path::setup_plan $job $handle]
        set transients [::imarga::session::transients $handle]
    } finally {
        ::imarga::session::close $handle
    }
    ::imarga::write_atomic [file join $folder results.tcl] "$searched\n"
    return [dict merge [::imarga::path::setup_rows $searched [dict get $job time]] \
        [dict create transients $transients folder $folder]]
}

# ==========================================================================
# Static timing
# ==========================================================================

# Any warning or error line voids the run, and every value named must be
# given once, numbers as numbers and words as some text. Returns the
# values by name.
proc ::imarga::path::sta_values {context text source numbers {words {}}} {
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {\m(warning|error)\M} $line]} {
            ::imarga::fail $context "sta: $source line $number: [string trim $line]"
        }
        if {![regexp {^([a-z_]+) = (.*)$} $line -> name value]} {
            continue
        }
        if {$name ni $numbers && $name ni $words} {
            continue
        }
        set value [string trim $value]
        if {[dict exists $values $name]} {
            ::imarga::fail $context "sta: $source line $number: $name twice"
        }
        if {$name in $numbers ? ![::imarga::is_number $value] : $value eq ""} {
            ::imarga::fail $context "sta: $source line $number: $name has no value ('$value')"
        }
        dict set values $name $value
    }
    foreach name [concat $numbers $words] {
        if {![dict exists $values $name]} {
            ::imarga::fail $context "sta: $source gives no $name"
        }
    }
    return $values
}

# The flop-to-flop run. Returns the clock's slew and period, and per edge
# the arrival at ff2/D, its slew and the setup check's time, required
# time and slack.
proc ::imarga::path::parse_sta {context text {source {sta output}} {setup 1}} {
    variable edges
    set wanted {clock_slew_rise clock_period}
    foreach edge $edges {
        lappend wanted arrival_$edge
        if {$setup} {
            lappend wanted d_slew_$edge setup_time_$edge setup_required_$edge setup_slack_$edge
        }
    }
    set values [::imarga::path::sta_values $context $text $source $wanted]
    set result [dict create clock_slew [dict get $values clock_slew_rise] \
        period [dict get $values clock_period]]
    foreach edge $edges {
        dict set result arrival  $edge [dict get $values arrival_$edge]
        if {!$setup} {
            continue
        }
        dict set result d_slew   $edge [dict get $values d_slew_$edge]
        dict set result setup    $edge [dict get $values setup_time_$edge]
        dict set result required $edge [dict get $values setup_required_$edge]
        dict set result slack    $edge [dict get $values setup_slack_$edge]
    }
    return $result
}

# The clock, the arrivals and the setup checks of a run must agree with
# each other: the clock as asked, positive arrivals, a required time of
# the period less the setup time, and a slack of the required time less
# the arrival.
proc ::imarga::path::check_sta {context timing slew period {setup 1}} {
    variable hand_tolerance
    variable sum_tolerance
    variable edges
    if {abs([dict get $timing clock_slew] - $slew) > $hand_tolerance} {
        ::imarga::fail $context "sta timed the clock pins at slew\
            [dict get $timing clock_slew], not $slew"
    }
    if {abs([dict get $timing period] - $period) > $hand_tolerance} {
        ::imarga::fail $context "sta clock period is [dict get $timing period], not $period"
    }
    foreach edge $edges {
        set arrival [dict get $timing arrival $edge]
        if {$arrival <= 0} {
            ::imarga::fail $context "sta arrival of the $edge edge is $arrival"
        }
        if {!$setup} {
            continue
        }
        set setup_time [dict get $timing setup $edge]
        set required [dict get $timing required $edge]
        set slack [dict get $timing slack $edge]
        if {abs($period - $setup_time - $required) > $sum_tolerance} {
            ::imarga::fail $context "sta required time $required of the $edge edge is not\
                the period $period less the setup time $setup_time"
        }
        if {abs($required - $arrival - $slack) > $sum_tolerance} {
            ::imarga::fail $context "sta slack $slack of the $edge edge is not the required\
                time $required less the arrival $arrival"
        }
    }
}

# OpenSTA on a script of tests/paths/ with a netlist and the written
# Liberty. The driver sets the variables given, then sources the script.
# Returns the log's text.
proc ::imarga::path::run_sta {context name script verilog liberty variables} {
    foreach path [list $liberty [file join $::imarga::root $verilog] [file join $::imarga::root $script]] {
        if {![file exists $path]} {
            ::imarga::fail $context "[::imarga::relative $path] is missing"
        }
    }
    if {[auto_execok sta] eq ""} {
        ::imarga::fail $context "sta is not on PATH"
    }

    # driver script
    set folder [::imarga::measure::run_folder $context]
    set driver [file join $folder $name.tcl]
    set log [file join $folder $name.log]
    set lines [list [list set liberty $liberty] [list set verilog [file join $::imarga::root $verilog]]]
    dict for {variable value} $variables {
        lappend lines [list set $variable $value]
    }
    lappend lines [list source [file join $::imarga::root $script]]
    ::imarga::write_atomic $driver [join $lines \n]\n

    set status [catch {exec sta -no_init -exit $driver >& $log} message]
    if {![file exists $log]} {
        ::imarga::fail $context "sta left no log ($message)"
    }
    if {$status} {
        ::imarga::fail $context "sta stopped: [lindex [split $message \n] 0] (log $log)"
    }
    return [::imarga::read_file $log]
}

# OpenSTA on the written Liberty at a clock slew and period (library time
# unit), with the setup check at ff2 where the Liberty has constraint
# tables. Returns what parse_sta gives.
proc ::imarga::path::sta {kit corner slew period {setup 1}} {
    variable script
    set context [::imarga::path::context $kit $corner]
    set text [::imarga::path::run_sta $context sta $script [::imarga::path::verilog $kit] \
        [::imarga::liberty::path $kit $corner] [dict create slew $slew period $period setup $setup]]
    set log [file join [::imarga::measure::run_folder $context] sta.log]
    set timing [::imarga::path::parse_sta $context $text $log $setup]
    ::imarga::path::check_sta $context $timing $slew $period $setup
    return $timing
}

# ==========================================================================
# Hand lookup
# ==========================================================================

proc ::imarga::path::data_capacitance {library cell edge} {
    if {$edge ni {rise fall}} {
        error "imarga: edge '$edge' is neither rise nor fall"
    }
    set pins [::imarga::kit::load_cell $cell]
    set cell_group [::imarga::libread::child $library cell $cell]
    set pin [::imarga::libread::child $cell_group pin [dict get $pins data]]
    set capacitance [::imarga::libread::attribute $pin ${edge}_capacitance]
    if {![::imarga::is_number $capacitance]} {
        error "imarga: ${edge}_capacitance of $cell is '$capacitance'"
    }
    return $capacitance
}

# A table of the arc to the cell's output from the pin of a role (clock or
# data), at an input slew and an output load.
proc ::imarga::path::output_lookup {library cell role timing_type table slew capacitance} {
    set pins [::imarga::kit::load_cell $cell]
    set values [::imarga::libread::arc_table $library $cell [dict get $pins output] \
        [dict get $pins $role] $timing_type $table]
    return [::imarga::table::lookup2 [dict get $values index_1] [dict get $values index_2] \
        [dict get $values rows] $slew $capacitance]
}

# With an ideal clock at time 0, the arrival at the second D pin is the
# first flop's clock-to-Q delay at the clock slew and the D pin's load,
# that of the flop itself unless another is given.
proc ::imarga::path::hand_arrival {library cell slew edge {capacitance ""}} {
    if {$capacitance eq ""} {
        set capacitance [::imarga::path::data_capacitance $library $cell $edge]
    }
    return [::imarga::path::output_lookup $library $cell clock rising_edge cell_$edge $slew $capacitance]
}

# ff1's transition at the D pin it drives, as STA takes the slew there.
proc ::imarga::path::hand_data_slew {library cell slew edge {capacitance ""}} {
    if {$capacitance eq ""} {
        set capacitance [::imarga::path::data_capacitance $library $cell $edge]
    }
    return [::imarga::path::output_lookup $library $cell clock rising_edge ${edge}_transition $slew $capacitance]
}

# The setup time of a cell from the table of the D edge under the timing
# type given (setup_rising for a flop, setup_falling for a latch), at the
# clock slew and the D slew in the order that the table's template names
# them.
proc ::imarga::path::hand_setup {library cell clock_slew data_slew edge {timing_type setup_rising}} {
    if {$edge ni {rise fall}} {
        error "imarga: edge '$edge' is neither rise nor fall"
    }
    set pins [::imarga::kit::load_cell $cell]
    set group ""
    set cell_group [::imarga::libread::child $library cell $cell]
    set pin [::imarga::libread::child $cell_group pin [dict get $pins data]]
    foreach timing [::imarga::libread::children $pin timing] {
        if {[::imarga::libread::attribute $timing related_pin] eq [dict get $pins clock]
            && [::imarga::libread::attribute $timing timing_type] eq $timing_type} {
            set group [::imarga::libread::child $timing ${edge}_constraint]
        }
    }
    if {$group eq ""} {
        error "imarga: $cell has no $timing_type arc from [dict get $pins clock] to [dict get $pins data]"
    }

    # axes
    set template [::imarga::libread::child $library lu_table_template [dict get $group name]]
    set variables [list [::imarga::libread::attribute $template variable_1] \
        [::imarga::libread::attribute $template variable_2]]
    switch -- $variables {
        {related_pin_transition constrained_pin_transition} {
            set point [list $clock_slew $data_slew]
        }
        {constrained_pin_transition related_pin_transition} {
            set point [list $data_slew $clock_slew]
        }
        default {
            error "imarga: template [dict get $group name] has variables $variables"
        }
    }
    set table [::imarga::libread::table $library $group]
    return [::imarga::table::lookup2 [dict get $table index_1] [dict get $table index_2] \
        [dict get $table rows] {*}$point]
}

# ==========================================================================
# Comparison
# ==========================================================================

# Rows are corner, edge, STA arrival and ngspice arrival. Returns every
# row with its error in percent and its pass, the worst row by relative
# error and the overall pass.
proc ::imarga::path::compare {cell rows} {
    variable bound_pct
    if {[llength $rows] == 0} {
        error "imarga: $cell - path: no arrival to compare"
    }
    set result {}
    set worst {}
    set pass 1
    foreach row $rows {
        set context [dict create cell $cell corner [lindex $row 0] stage path]
        if {[llength $row] != 4} {
            ::imarga::fail $context "path row '$row' is not corner, edge, sta and ngspice"
        }
        lassign $row corner edge timed simulated
        if {![::imarga::is_number $simulated]} {
            ::imarga::fail $context "ngspice arrival of the $edge edge is not a number ('$simulated')"
        }
        if {$simulated == 0} {
            ::imarga::fail $context "ngspice arrival of the $edge edge is zero"
        }
        if {![::imarga::is_number $timed]} {
            ::imarga::fail $context "sta arrival of the $edge edge is not a number ('$timed')"
        }
        set percent [expr {100.0 * ($timed - $simulated) / abs($simulated)}]
        set ok [expr {abs($percent) <= $bound_pct}]
        set checked [list $corner $edge $timed $simulated $percent $ok]
        lappend result $checked
        if {!$ok} {
            set pass 0
        }
        if {$worst eq "" || abs($percent) > abs([lindex $worst 4])} {
            set worst $checked
        }
    }
    return [dict create rows $result worst $worst pass $pass]
}

# Rows are corner, edge, period, STA slack and ngspice's least period, in
# one time unit. ngspice's slack is the period less its least period. The
# error is STA's slack less ngspice's, and its share is taken of the least
# period, the path. Returns every row with ngspice's slack, the error, its
# share and its pass, the worst row by share and the overall pass.
proc ::imarga::path::compare_setup {cell rows} {
    variable bound_pct
    if {[llength $rows] == 0} {
        error "imarga: $cell - path: no setup slack to compare"
    }
    set result {}
    set worst {}
    set pass 1
    foreach row $rows {
        set context [dict create cell $cell corner [lindex $row 0] stage path]
        if {[llength $row] != 5} {
            ::imarga::fail $context "setup row '$row' is not corner, edge, period, sta slack\
                and ngspice least period"
        }
        lassign $row corner edge period timed least
        foreach {label value} [list period $period "ngspice least period" $least "sta slack" $timed] {
            if {![::imarga::is_number $value]} {
                ::imarga::fail $context "$label of the $edge edge is not a number ('$value')"
            }
        }
        if {$least <= 0} {
            ::imarga::fail $context "ngspice least period of the $edge edge is $least"
        }
        set simulated [expr {$period - $least}]
        set error [expr {$timed - $simulated}]
        set percent [expr {100.0 * $error / $least}]
        set ok [expr {abs($percent) <= $bound_pct}]
        set checked [list $corner $edge $period $timed $least $simulated $error $percent $ok]
        lappend result $checked
        if {!$ok} {
            set pass 0
        }
        if {$worst eq "" || abs($percent) > abs([lindex $worst 7])} {
            set worst $checked
        }
    }
    return [dict create rows $result worst $worst pass $pass]
}

# ==========================================================================
# Report tables
# ==========================================================================

# Rows of an arrival table from a comparison, and whether STA and the
# hand lookup agree on every row. A label, such as the pin, leads each
# row where one is given.
proc ::imarga::path::arrival_rows {result hand capacitances {label ""}} {
    variable hand_tolerance
    set lines {}
    set same_all 1
    foreach row [dict get $result rows] {
        lassign $row - edge sta_value ngspice_value percent ok
        set hand_value [dict get $hand $edge]
        set same [expr {abs($sta_value - $hand_value) <= $hand_tolerance}]
        if {!$same} {
            set same_all 0
        }
        set line [format "%-5s %14s %10.6f %10.6f %10.6f %7.2f%% %-6s %s" $edge \
            [dict get $capacitances $edge] $sta_value $hand_value $ngspice_value $percent \
            [expr {$ok ? "pass" : "MISS"}] [expr {$same ? "same" : "DIFFERS"}]]
        if {$label ne ""} {
            set line [format "%-6s %s" $label $line]
        }
        lappend lines $line
    }
    return [list $lines $same_all]
}

# The worst row of several arrival comparisons, each led by its label,
# by relative error. Returns the label with the edge, and the error.
proc ::imarga::path::worst_arrival {comparisons} {
    set worst {}
    foreach {label result} $comparisons {
        set row [dict get $result worst]
        if {$worst eq "" || abs([lindex $row 4]) > abs([lindex $worst 1])} {
            set worst [list "$label [lindex $row 1]" [lindex $row 4]]
        }
    }
    if {$worst eq ""} {
        error "imarga: no arrival comparison to take the worst of"
    }
    return $worst
}

# The table of a setup comparison, the searches' details, the worst row
# and a line for every edge without positive slack in STA or ngspice.
# STA's setup times and D slews must equal the hand lookup. The arrival
# and the reference delay are named for the plan. Returns the lines and
# whether all agree and every slack is positive.
proc ::imarga::path::setup_report {result searched timed_setups timed_slews hand_setups hand_slews ps
                                   arrival_name reference_name} {
    variable hand_tolerance
    variable edges
    set pass 1
    set lines [list [format "%-5s %8s %8s %10s %10s %10s %10s %9s %9s %9s %10s %10s %8s %-6s %s" \
        edge period "D slew" "hand setup" "sta setup" "ng setup" "sta slack" push-out pass-fail \
        T_min "ng slack" "error (ps)" error result "sta to hand"]]
    foreach row [dict get $result rows] {
        lassign $row - edge period sta_slack least ngspice_slack error percent ok
        set search [dict get $searched $edge]
        set same [expr {abs([dict get $timed_setups $edge] - [dict get $hand_setups $edge]) <= $hand_tolerance
                        && abs([dict get $timed_slews $edge] - [dict get $hand_slews $edge]) <= $hand_tolerance}]
        if {!$same} {
            set pass 0
        }
        lappend lines [format "%-5s %8.4f %8.6f %10.6f %10.6f %10.6f %10.6f %9.6f %9.6f %9.6f %10.6f %10.2f %7.2f%% %-6s %s" \
            $edge $period [dict get $hand_slews $edge] [dict get $hand_setups $edge] [dict get $timed_setups $edge] \
            [expr {$least - [dict get $search arrival]}] $sta_slack \
            [dict get $search push_out] [dict get $search pass_fail] $least $ngspice_slack \
            [expr {$error * $ps}] $percent [expr {$ok ? "pass" : "MISS"}] [expr {$same ? "same" : "DIFFERS"}]]
    }
    foreach edge $edges {
        set search [dict get $searched $edge]
        lappend lines [format "%-5s %s %.6f, %s %.6f, %s governs, %d transients" \
            $edge $arrival_name [dict get $search arrival] $reference_name [dict get $search reference] \
            [string map {_ -} [dict get $search governing]] [dict get $search transients]]
    }
    set worst [dict get $result worst]
    lappend lines [format "worst setup slack: %s at %.2f ps, %.2f %% of T_min" [lindex $worst 1] \
        [expr {[lindex $worst 6] * $ps}] [lindex $worst 7]]
    foreach row [dict get $result rows] {
        lassign $row - edge - sta_slack - ngspice_slack
        if {$sta_slack <= 0 || $ngspice_slack <= 0} {
            set pass 0
            lappend lines "the period leaves no positive slack at the $edge edge"
        }
    }
    return [list $lines $pass]
}

# ==========================================================================
# Check
# ==========================================================================

# A slew must lie strictly between two points of an axis.
proc ::imarga::path::off_grid {context what slew axis} {
    if {$slew <= [lindex $axis 0] || $slew >= [lindex $axis end]
        || [lsearch -exact -real $axis $slew] >= 0} {
        ::imarga::fail $context "$what $slew does not lie between grid points ($axis)"
    }
}

# One corner: STA, the hand lookup, the arrivals in one ngspice run and
# the setup search in one ngspice session. Returns pass and the report
# text.
proc ::imarga::path::check {kit corner {setup 1}} {
    variable slew_seconds
    variable period_seconds
    variable bound_pct
    variable edges
    variable script
    set verilog [::imarga::path::verilog $kit]
    set context [::imarga::path::context $kit $corner]
    set cell [dict get $context cell]
    set pins [dict get $context cell_data]
    set header [::imarga::measure::header $context]
    set units [::imarga::header::units $header]
    set slew [::imarga::format_number [expr {$slew_seconds / [dict get $units time]}]]
    set period [::imarga::format_number [expr {$period_seconds / [dict get $units time]}]]

    # written Liberty
    set liberty_path [::imarga::liberty::path $kit $corner]
    if {![file exists $liberty_path]} {
        ::imarga::fail $context "Liberty $liberty_path is missing"
    }
    try {
        set library [::imarga::libread::parse [::imarga::read_file $liberty_path] $liberty_path]
        set hand {}
        set capacitances {}
        set data_slews {}
        set setups {}
        foreach edge $edges {
            dict set capacitances $edge [::imarga::path::data_capacitance $library $cell $edge]
            dict set hand $edge [::imarga::path::hand_arrival $library $cell $slew $edge]
            if {$setup} {
                dict set data_slews $edge [::imarga::path::hand_data_slew $library $cell $slew $edge]
                dict set setups $edge [::imarga::path::hand_setup $library $cell $slew \
                    [dict get $data_slews $edge] $edge]
            }
        }
        set slews [dict get [::imarga::libread::arc_table $library $cell \
            [dict get $pins output] [dict get $pins clock] rising_edge cell_rise] index_1]
        if {$setup} {
            set constraint_slews [dict get [::imarga::libread::arc_table $library $cell \
                [dict get $pins data] [dict get $pins clock] setup_rising rise_constraint] index_1]
        }
    } on error {message} {
        ::imarga::fail $context "hand lookup: [regsub {^imarga: } $message ""]"
    }
    ::imarga::path::off_grid $context "clock slew" $slew $slews
    if {$setup} {
        ::imarga::path::off_grid $context "clock slew" $slew $constraint_slews
    }

    # sta, then ngspice
    set timed [::imarga::path::sta $kit $corner $slew $period $setup]
    set simulated [::imarga::path::simulate $context $slew]
    if {$setup} {
        set start [clock milliseconds]
        set searched [::imarga::path::setup_simulate $context $slew]
        set search_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    }

    set rows [lmap edge $edges {
        list $corner $edge [dict get $timed arrival $edge] [dict get $simulated $edge]
    }]
    set result [::imarga::path::compare $cell $rows]
    set pass [dict get $result pass]
    if {$setup} {
        set setup_rows [lmap edge $edges {
            list $corner $edge $period [dict get $timed slack $edge] [dict get $searched $edge least]
        }]
        set setup_result [::imarga::path::compare_setup $cell $setup_rows]
        if {![dict get $setup_result pass]} {
            set pass 0
        }
    }

    # report
    set folder [::imarga::relative [::imarga::measure::run_folder $context]]
    lassign [dict get $header capacitive_load_unit] scale unit
    set time_unit [dict get $header time_unit]
    regexp {^1([A-Za-z]+)$} $time_unit -> time_unit
    set lines [list "flop-to-flop path of $cell at $corner, ff1/CLK to ff2/D\
        (bound $bound_pct %, times in $time_unit)"]
    lappend lines "clock slew $slew $time_unit from one port, ideal at both CLK pins, ff1/Q loaded by ff2/D only"
    lappend lines "ngspice  $folder/deck.sp (log $folder/ngspice.log)"
    lappend lines "sta      $folder/sta.tcl running $script on $verilog (log $folder/sta.log)"
    lappend lines "liberty  [::imarga::relative $liberty_path]"
    lappend lines [format "%-5s %14s %10s %10s %10s %8s %-6s %s" edge "D cap ([format %g $scale]$unit)" \
        sta hand ngspice error result "sta to hand"]
    lassign [::imarga::path::arrival_rows $result $hand $capacitances] rows same
    lappend lines {*}$rows
    if {!$same} {
        set pass 0
    }
    set worst [dict get $result worst]
    lappend lines [format "worst: %s at %.2f %%" [lindex $worst 1] [lindex $worst 4]]

    # setup report
    if {!$setup} {
        lappend lines "setup of ff2 not checked: the Liberty of $corner was written without constraint tables"
        lappend lines "result: [expr {$pass ? "pass" : "MISS"}]"
        return [dict create pass $pass text [join $lines \n]]
    }
    set setup_folder [::imarga::relative [dict get $searched folder]]
    lappend lines "setup of ff2 with a clock period of $period $time_unit in sta, bound $bound_pct % of\
        the path T_min, the least period at which ff2 captures q1 in ngspice"
    lappend lines "ngspice  $setup_folder/deck.sp (log $setup_folder/ngspice.log), launch edge at ff1/CLK\
        and capture edge at ff2/CLK from two sources, [dict get $searched transients] transients\
        in one session, [format %.1f $search_seconds] s"
    lappend lines "criteria T_min is the larger of push-out (ff2 clock-to-Q at most\
        [format %g [expr {100.0 * $::imarga::constraint::push_out_limit}]] % of its reference)\
        and pass-fail (q ends within [format %g [expr {100.0 * $::imarga::constraint::level_tolerance}]] % of vdd)"
    set ps [expr {[dict get $units time] / 1e-12}]
    lassign [::imarga::path::setup_report $setup_result $searched [dict get $timed setup] \
        [dict get $timed d_slew] $setups $data_slews $ps "q1 arrival" "ff2 reference delay"] setup_lines ok
    lappend lines {*}$setup_lines
    if {!$ok} {
        set pass 0
    }
    lappend lines "result: [expr {$pass ? "pass" : "MISS"}]"
    return [dict create pass $pass text [join $lines \n]]
}

# ==========================================================================
# Flop-latch-flop paths
# ==========================================================================

# The paths are made of the kit's first cell, a flop, and its first latch.
proc ::imarga::path::latch_cell {kit} {
    foreach cell [dict get [::imarga::kit::load $kit] cells] {
        if {[dict get [::imarga::kit::load_cell $cell] template] eq "latch"} {
            return $cell
        }
    }
    error "imarga: kit $kit has no latch"
}

proc ::imarga::path::latch_contexts {kit corner} {
    set kit_data [::imarga::kit::load $kit]
    set flop [lindex [dict get $kit_data cells] 0]
    set latch [::imarga::path::latch_cell $kit]
    return [list [::imarga::kit::context $kit $corner $flop latch_path] \
        [::imarga::kit::context $kit $corner $latch latch_path]]
}

proc ::imarga::path::latch_verilog {kit} {
    return tests/paths/$kit/flop_latch_flop.v
}

# The times of GATE's opening and closing edges in each path, after the
# launch edge, in the unit of the period.
proc ::imarga::path::gate_times {period} {
    variable gate_phases
    return [dict map {kind phase} $gate_phases {
        lmap share $phase {::imarga::format_number [expr {$share * $period}]}
    }]
}

# ==========================================================================
# Latch paths in ngspice
# ==========================================================================

# The session deck of both latch paths: ff1/Q drives the latch's D pin
# only and the latch's Q ff2/D only. Each clock pin has its own source.
proc ::imarga::path::latch_deck {context latch_context header} {
    set values [::imarga::measure::deck_values $context $header]
    set ports [dict get $values ports]
    set netlists [list [dict get $values netlist]]
    dict unset values ports
    dict unset values netlist

    set latch [dict get $latch_context cell]
    set latch_netlist [::imarga::kit::netlist $latch_context]
    if {$latch_netlist ni $netlists} {
        lappend netlists $latch_netlist
    }
    set pins [dict get $latch_context cell_data]
    set nets [dict create [dict get $pins clock] gate [dict get $pins data] q1 [dict get $pins output] lq]
    dict set values includes     [join [lmap path $netlists {format ".include %s" $path}] \n]
    dict set values latch        $latch
    dict set values first_ports  [::imarga::path::flop_ports $context $ports clk1 d q1]
    dict set values latch_ports  [::imarga::path::instance_ports $latch_context \
        [::imarga::netlist::ports $latch_netlist $latch] $nets]
    dict set values second_ports [::imarga::path::flop_ports $context $ports clk2 lq q]
    return [::imarga::deck::expand [::imarga::deck::template latch_path] $values]
}

# The arrival run of one latch path, in seconds. ff1 is cleared and the
# open latch takes its low Q, then GATE closes. One rising and one falling
# edge are launched, each a path settle time after the event before. Both
# flops take each clock edge, and GATE opens and closes the path's times
# after it. States are read as the ramps of each launch start and at the
# end, and in the closed path also as GATE's opening ramp starts, where
# q1 must be new and the latch's Q still old. ff2 must take the latch's Q
# one edge late, which shows that its load is a working D pin.
proc ::imarga::path::latch_arrival_scenario {job kind} {
    set ramp [dict get $job ramp]
    set gap [expr {[dict get $job path_settle] + 2.0 * $ramp}]
    lassign [dict get $job gate_$kind] open close
    if {$close + $ramp >= $gap} {
        error "imarga: GATE of the $kind path closes [::imarga::search::ps $close] ps after\
            the clock edge, beyond the next event"
    }
    set levels {clk1 0 gate 1 clk2 0 rst_n 0 d 0}
    set edges [dict map {net level} $levels {list}]
    set time 0.0
    set launches {}
    foreach step {{gate fall} {rst_n rise} {d rise} launch {clock fall} {d fall} launch {clock fall}} {
        set time [expr {$time + $gap}]
        if {$step eq "launch"} {
            lappend launches $time
            dict lappend edges clk1 [list $time rise $ramp]
            dict lappend edges clk2 [list $time rise $ramp]
            dict lappend edges gate [list [expr {$time + $open}] rise $ramp] \
                [list [expr {$time + $close}] fall $ramp]
            continue
        }
        lassign $step net direction
        foreach target [expr {$net eq "clock" ? {clk1 clk2} : [list $net]}] {
            dict lappend edges $target [list $time $direction $ramp]
        }
    }
    set stop [expr {$time + $gap}]

    # states and measures
    set states {}
    set measures {}
    foreach edge {rise fall} launch $launches before {0 1} {
        set after [expr {1 - $before}]
        set check [expr {$launch - $ramp}]
        lappend states q1_$edge q1 $check $before lq_$edge lq $check $before q_$edge q $check 0
        lappend measures latch_d_$edge clk1 q1 $check $edge path_$edge clk1 lq $check $edge
        if {$kind eq "closed"} {
            set opening [expr {$launch + $open - $ramp}]
            lappend states q1_open_$edge q1 $opening $after lq_open_$edge lq $opening $before
            lappend measures gate_q_$edge gate lq $check $edge
        }
    }
    lappend states q1_end q1 $stop 0 lq_end lq $stop 0 q_end q $stop 1
    return [dict create levels $levels edges $edges states $states measures $measures \
        launches $launches stop $stop]
}

# One arrival run in an open session. The states are read first, and the
# measures only where every state holds. Returns every measure (s).
proc ::imarga::path::latch_arrivals {job handle kind} {
    set context [dict get $job context]
    set vdd [dict get $job vdd]
    set scenario [::imarga::within_job $context {::imarga::path::latch_arrival_scenario $job $kind}]

    # run and states
    set commands [::imarga::path::run_commands $job $scenario]
    set expected {}
    foreach {name node time level} [dict get $scenario states] {
        lappend commands [format "meas tran %s find v(%s) at=%.9e" $name $node $time]
        lappend commands "echo \"$name = \$&$name\""
        dict set expected $name $level
    }
    set values [::imarga::session::send $handle $commands]
    ::imarga::measure::check_states $context "the $kind latch path run" $vdd $values $expected

    # arrivals
    set commands {}
    foreach {name net node time edge} [dict get $scenario measures] {
        lappend commands [format "meas tran %s trig v(%s) val=%.6g td=%.9e rise=1 targ v(%s) val=%.6g td=%.9e %s=1" \
            $name $net [expr {[dict get $job input_rise] * $vdd}] $time \
            $node [expr {[dict get $job output_$edge] * $vdd}] $time $edge]
        lappend commands "echo \"$name = \$&$name\""
    }
    set values [::imarga::session::send $handle $commands]
    set names [lmap {name net node time edge} [dict get $scenario measures] {set name}]
    return [::imarga::path::arrival_values $context "the $kind latch path run" $names $values]
}

# The named arrivals of a run, each of which must be given and positive.
proc ::imarga::path::arrival_values {context where names values} {
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            ::imarga::fail $context "$where gave no $name"
        }
        if {[dict get $values $name] <= 0} {
            ::imarga::fail $context "$where gave $name [dict get $values $name] s"
        }
        dict set result $name [dict get $values $name]
    }
    return $result
}

# Both arrival runs and, where asked, the three setup searches in one
# session: ff2 through the open latch, ff2 from GATE's opening edge and
# the latch at its closing edge. GATE follows each path's times, and the
# closing-edge search opens it before the launch, as the Liberty's
# setup_falling runs do, because a GATE that opens after the data would
# test its pulse width instead. Returns the arrivals by path, the searches
# by plan (s), the transients run and the session's folder.
proc ::imarga::path::latch_simulate {context latch_context header slew gates setup} {
    set job [::imarga::path::setup_job $context $header $slew]
    set time [dict get $job time]
    dict for {kind times} $gates {
        dict set job gate_$kind [lmap value $times {expr {$value * $time}}]
    }
    set deck [::imarga::within_job $context {::imarga::path::latch_deck $context $latch_context $header}]
    set folder [::imarga::measure::run_folder $context]
    set handle [::imarga::session::open $context $folder $deck]
    try {
        set arrivals {}
        foreach kind {transparent closed} {
            dict set arrivals $kind [::imarga::path::latch_arrivals $job $handle $kind]
        }
        set searched {}
        if {$setup} {
            foreach {plan kind} {transparent transparent gate closed closing closed} {
                lassign [dict get $job gate_$kind] open close
                dict set job plan $plan
                dict set job close [expr {$close - $open}]
                dict set searched $plan [::imarga::path::setup_plan $job $handle]
            }
        }
        set transients [::imarga::session::transients $handle]
    } finally {
        ::imarga::session::close $handle
    }
    ::imarga::write_atomic [file join $folder results.tcl] \
        "[list arrivals $arrivals searched $searched]\n"
    return [dict create arrivals $arrivals searched $searched transients $transients folder $folder]
}

# ==========================================================================
# Latch paths in static timing
# ==========================================================================

# Returns the slews of the clock at ff1/CLK and of both GATE edges, the
# period, and per edge the arrivals at lat/D and ff2/D, the pins of the
# path to ff2/D and the arc that crosses the latch. With constraint tables
# it also gives ff2's setup check as parse_sta does, and the latch's check
# at D: its role, the GATE edge of its arc, the slew at D, the setup time,
# required time, slack, the greatest and the actual time borrowed.
proc ::imarga::path::parse_latch_sta {context text {source {sta output}} {setup 1}} {
    variable edges
    set numbers {clock_period clock_slew_rise gate_slew_rise gate_slew_fall}
    set words {}
    set names {latch_arrival latch_arrival arrival arrival path path latch_arc latch_arc}
    foreach edge $edges {
        lappend numbers latch_arrival_$edge arrival_$edge
        lappend words path_$edge latch_arc_$edge
    }
    if {$setup} {
        lappend names check check d_slew d_slew setup setup_time required setup_required \
            slack setup_slack latch_check latch_check latch_setup_edge latch_setup_edge \
            latch_d_slew latch_d_slew latch_setup latch_setup_time latch_required latch_required \
            latch_slack latch_slack latch_max_borrow latch_max_borrow latch_borrow latch_borrow
        foreach edge $edges {
            lappend numbers d_slew_$edge setup_time_$edge setup_required_$edge setup_slack_$edge \
                latch_d_slew_$edge latch_setup_time_$edge latch_required_$edge latch_slack_$edge \
                latch_max_borrow_$edge latch_borrow_$edge
            lappend words check_$edge latch_check_$edge latch_setup_edge_$edge
        }
    }
    set values [::imarga::path::sta_values $context $text $source $numbers $words]
    set result [dict create clock_slew [dict get $values clock_slew_rise] \
        period [dict get $values clock_period] \
        gate_slew [dict create rise [dict get $values gate_slew_rise] fall [dict get $values gate_slew_fall]]]
    foreach edge $edges {
        foreach {key name} $names {
            dict set result $key $edge [dict get $values ${name}_$edge]
        }
    }
    return $result
}

# A latch path run must time what it was built for. The clock and both
# GATE edges at the slew asked and the period as asked. The path to ff2/D
# must cross the latch from D in the transparent path, with lat/D reached
# while GATE is high, and from GATE in the closed one, with lat/D reached
# before GATE opens. With constraint tables, ff2's check must be a setup
# check that agrees with itself as in check_sta, and lat/D must have a
# latch setup check on an arc from GATE's falling edge, whose greatest
# borrow is GATE's high phase less the setup time. The borrow is the
# arrival after the opening edge, if any.
proc ::imarga::path::check_latch_sta {context timing kind slew period gate {setup 1}} {
    variable hand_tolerance
    variable sum_tolerance
    variable edges
    lassign $gate open close
    set slews [list ff1/CLK [dict get $timing clock_slew] \
        "the rising edge at lat/GATE" [dict get $timing gate_slew rise] \
        "the falling edge at lat/GATE" [dict get $timing gate_slew fall]]
    foreach {what value} $slews {
        if {abs($value - $slew) > $hand_tolerance} {
            ::imarga::fail $context "sta timed $what at slew $value, not $slew"
        }
    }
    if {abs([dict get $timing period] - $period) > $hand_tolerance} {
        ::imarga::fail $context "sta clock period is [dict get $timing period], not $period"
    }
    switch -- $kind {
        transparent {
            set tail {ff1/Q lat/D lat/Q ff2/D}
            set arc "Latch D to Q"
        }
        closed {
            set tail {lat/GATE lat/Q ff2/D}
            set arc "Latch En to Q"
        }
        default {
            error "imarga: latch path '$kind' is neither transparent nor closed"
        }
    }
    foreach edge $edges {
        set where "the $edge edge of the $kind path"
        foreach name {latch_arrival arrival} {
            if {[dict get $timing $name $edge] <= 0} {
                ::imarga::fail $context "sta $name of $where is [dict get $timing $name $edge]"
            }
        }
        set pins [dict get $timing path $edge]
        if {[lrange $pins end-[expr {[llength $tail] - 1}] end] ne $tail} {
            ::imarga::fail $context "sta times $where through '$pins', not through [join $tail { }]"
        }
        if {[dict get $timing latch_arc $edge] ne $arc} {
            ::imarga::fail $context "sta crosses the latch on $where by '[dict get $timing latch_arc $edge]',\
                not by $arc"
        }
        set reached [dict get $timing latch_arrival $edge]
        if {$kind eq "transparent" && ($reached <= $open || $reached >= $close)} {
            ::imarga::fail $context "sta: $where reaches lat/D at $reached, outside GATE's high phase\
                from $open to $close"
        }
        if {$kind eq "closed" && ($reached >= $open || [dict get $timing arrival $edge] <= $open)} {
            ::imarga::fail $context "sta: $where reaches lat/D at $reached and ff2/D at\
                [dict get $timing arrival $edge], not before and after GATE opens at $open"
        }
        if {!$setup} {
            continue
        }

        # ff2
        if {[dict get $timing check $edge] ne "setup"} {
            ::imarga::fail $context "sta checks ff2/D on $where by '[dict get $timing check $edge]', not setup"
        }
        set arrival [dict get $timing arrival $edge]
        set setup_time [dict get $timing setup $edge]
        set required [dict get $timing required $edge]
        if {abs($period - $setup_time - $required) > $sum_tolerance} {
            ::imarga::fail $context "sta required time $required of $where is not\
                the period $period less the setup time $setup_time"
        }
        if {abs($required - $arrival - [dict get $timing slack $edge]) > $sum_tolerance} {
            ::imarga::fail $context "sta slack [dict get $timing slack $edge] of $where is not the required\
                time $required less the arrival $arrival"
        }

        # latch
        if {[dict get $timing latch_check $edge] ne "latch setup"} {
            ::imarga::fail $context "sta has no latch setup check at lat/D on $where\
                ('[dict get $timing latch_check $edge]')"
        }
        if {[dict get $timing latch_setup_edge $edge] ne "fall"} {
            ::imarga::fail $context "sta checks lat/D on $where against\
                '[dict get $timing latch_setup_edge $edge]' of GATE, not its falling edge"
        }
        set latch_setup [dict get $timing latch_setup $edge]
        set greatest [dict get $timing latch_max_borrow $edge]
        if {abs($close - $open - $latch_setup - $greatest) > $sum_tolerance} {
            ::imarga::fail $context "sta greatest borrow $greatest at lat/D on $where is not GATE's\
                high phase [expr {$close - $open}] less the setup time $latch_setup"
        }
        set borrow [dict get $timing latch_borrow $edge]
        if {abs(max(0.0, $reached - $open) - $borrow) > $sum_tolerance} {
            ::imarga::fail $context "sta borrows $borrow at lat/D on $where, where the data\
                reaches it at $reached and GATE opens at $open"
        }
        set latch_required [dict get $timing latch_required $edge]
        if {abs($latch_required - $reached - [dict get $timing latch_slack $edge]) > $sum_tolerance} {
            ::imarga::fail $context "sta slack [dict get $timing latch_slack $edge] at lat/D on $where\
                is not the required time $latch_required less the arrival $reached"
        }
    }
}

# The closing-edge slack at lat/D as STA accounts for it: the slack to the
# opening edge and the borrow that is still left.
proc ::imarga::path::closing_slack {timing edge} {
    return [expr {[dict get $timing latch_slack $edge] + [dict get $timing latch_max_borrow $edge]
                  - [dict get $timing latch_borrow $edge]}]
}

# ==========================================================================
# Latch paths by hand
# ==========================================================================

# Every value that STA gives for both paths, from the same tables: ff1's
# delay and transition at lat/D, then the latch's D->Q arc at that slew
# (transparent) or its GATE->Q arc at the clock slew from the opening edge
# (closed) at ff2/D, and with constraint tables ff2's setup_rising time
# and the latch's setup_falling time. STA keeps one slew per pin, the
# greater over the arcs into it, so the slew at ff2/D in either path is
# the greater of the D->Q and the GATE->Q transition. Returns the values
# by path, name and edge.
proc ::imarga::path::latch_hand {library flop latch slew gates setup} {
    variable edges
    set result {}
    foreach edge $edges {
        set latch_capacitance [::imarga::path::data_capacitance $library $latch $edge]
        set flop_capacitance [::imarga::path::data_capacitance $library $flop $edge]
        set reached [::imarga::path::hand_arrival $library $flop $slew $edge $latch_capacitance]
        set latch_slew [::imarga::path::hand_data_slew $library $flop $slew $edge $latch_capacitance]
        set arcs [dict create \
            transparent [list data combinational $latch_slew] \
            closed      [list clock rising_edge $slew]]
        set transitions [dict map {kind arc} $arcs {
            lassign $arc role timing_type input_slew
            ::imarga::path::output_lookup $library $latch $role $timing_type ${edge}_transition \
                $input_slew $flop_capacitance
        }]
        foreach kind {transparent closed} {
            set start [expr {$kind eq "transparent" ? $reached : [lindex [dict get $gates $kind] 0]}]
            lassign [dict get $arcs $kind] role timing_type input_slew
            set values [dict create latch_capacitance $latch_capacitance capacitance $flop_capacitance \
                latch_arrival $reached latch_d_slew $latch_slew \
                arrival [expr {$start + [::imarga::path::output_lookup $library $latch $role \
                    $timing_type cell_$edge $input_slew $flop_capacitance]}] \
                d_slew [tcl::mathfunc::max {*}[dict values $transitions]]]
            if {$setup} {
                dict set values setup [::imarga::path::hand_setup $library $flop $slew \
                    [dict get $values d_slew] $edge]
                dict set values latch_setup [::imarga::path::hand_setup $library $latch $slew \
                    $latch_slew $edge setup_falling]
            }
            dict set result $kind $edge $values
        }
    }
    return $result
}

# ==========================================================================
# Latch path check
# ==========================================================================

# Both latch paths at one corner: the hand lookup, STA on each path, and
# one ngspice session with the arrival run of each path and, where the
# Liberty has constraint tables, the setup searches. The closed path's
# arrival at ff2/D is compared from GATE's opening edge, because the time
# before it is the clock's and not the cells'. Returns pass and the report
# text.
proc ::imarga::path::latch_check {kit corner {setup 1}} {
    variable slew_seconds
    variable latch_period_seconds
    variable bound_pct
    variable edges
    variable latch_script
    lassign [::imarga::path::latch_contexts $kit $corner] context latch_context
    set flop [dict get $context cell]
    set latch [dict get $latch_context cell]
    set flop_pins [dict get $context cell_data]
    set latch_pins [dict get $latch_context cell_data]
    set header [::imarga::measure::header $context]
    set units [::imarga::header::units $header]
    set slew [::imarga::format_number [expr {$slew_seconds / [dict get $units time]}]]
    set period [::imarga::format_number [expr {$latch_period_seconds / [dict get $units time]}]]
    set gates [::imarga::path::gate_times $period]
    set verilog [::imarga::path::latch_verilog $kit]

    # written Liberty
    set liberty_path [::imarga::liberty::path $kit $corner]
    if {![file exists $liberty_path]} {
        ::imarga::fail $context "Liberty $liberty_path is missing"
    }
    try {
        set library [::imarga::libread::parse [::imarga::read_file $liberty_path] $liberty_path]
        set hand [::imarga::path::latch_hand $library $flop $latch $slew $gates $setup]
        set axes [list "clock slew of $flop" [::imarga::libread::arc_table $library $flop \
                [dict get $flop_pins output] [dict get $flop_pins clock] rising_edge cell_rise] \
            "GATE slew of $latch" [::imarga::libread::arc_table $library $latch \
                [dict get $latch_pins output] [dict get $latch_pins clock] rising_edge cell_rise]]
        if {$setup} {
            lappend axes "clock slew of the setup of $flop" [::imarga::libread::arc_table $library $flop \
                    [dict get $flop_pins data] [dict get $flop_pins clock] setup_rising rise_constraint] \
                "GATE slew of the setup of $latch" [::imarga::libread::arc_table $library $latch \
                    [dict get $latch_pins data] [dict get $latch_pins clock] setup_falling rise_constraint]
        }
    } on error {message} {
        ::imarga::fail $context "hand lookup: [regsub {^imarga: } $message ""]"
    }
    foreach {what table} $axes {
        ::imarga::path::off_grid $context $what $slew [dict get $table index_1]
    }

    # sta
    set timings {}
    foreach kind {transparent closed} {
        lassign [dict get $gates $kind] open close
        set text [::imarga::path::run_sta $context sta_$kind $latch_script $verilog $liberty_path \
            [dict create slew $slew period $period gate_rise $open gate_fall $close setup $setup]]
        set log [file join [::imarga::measure::run_folder $context] sta_$kind.log]
        set timing [::imarga::path::parse_latch_sta $context $text $log $setup]
        ::imarga::path::check_latch_sta $context $timing $kind $slew $period [dict get $gates $kind] $setup
        dict set timings $kind $timing
    }

    # ngspice
    set start [clock milliseconds]
    set simulated [::imarga::path::latch_simulate $context $latch_context $header $slew $gates $setup]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set time [dict get $units time]
    set arrivals [dict map {kind values} [dict get $simulated arrivals] {
        dict map {name value} $values {expr {$value / $time}}
    }]

    # report head
    set folder [::imarga::relative [dict get $simulated folder]]
    lassign [dict get $header capacitive_load_unit] scale unit
    set time_unit [dict get $header time_unit]
    regexp {^1([A-Za-z]+)$} $time_unit -> time_unit
    set ps [expr {$time / 1e-12}]
    set pass 1
    set lines [list "flop-latch-flop paths of $flop and $latch at $corner\
        (bound $bound_pct %, times in $time_unit)"]
    lappend lines "clock slew $slew $time_unit at ideal ff1/CLK, lat/GATE and ff2/CLK, clock period $period\
        $time_unit, ff1/Q loaded by lat/D only and lat/Q by ff2/D only"
    lappend lines "ngspice  $folder/deck.sp (log $folder/ngspice.log), [dict get $simulated transients]\
        transients in one session, [format %.1f $seconds] s"
    lappend lines "sta      $folder/sta_transparent.tcl and sta_closed.tcl running $latch_script on $verilog\
        (logs sta_transparent.log and sta_closed.log)"
    lappend lines "liberty  [::imarga::relative $liberty_path]"
    set arrival_head [format "%-6s %-5s %14s %10s %10s %10s %8s %-6s %s" pin edge \
        "D cap ([format %g $scale]$unit)" sta hand ngspice error result "sta to hand"]
    set criteria "criteria T_min is the larger of push-out\
        ([format %g [expr {100.0 * $::imarga::constraint::push_out_limit}]] % of the reference delay)\
        and pass-fail (ending within [format %g [expr {100.0 * $::imarga::constraint::level_tolerance}]] % of vdd)"

    foreach kind {transparent closed} {
        lassign [dict get $gates $kind] open close
        set timing [dict get $timings $kind]
        set simulated_kind [dict get $arrivals $kind]
        set hand_kind [dict get $hand $kind]
        lappend lines ""
        if {$kind eq "transparent"} {
            lappend lines "transparent path: GATE high from $open to $close $time_unit, ff1 launches at 0\
                into the open latch"
        } else {
            lappend lines "closed path: GATE high from $open to $close $time_unit, ff1's data waits at\
                the closed lat/D, and ff2/D is timed from GATE's opening edge at $open $time_unit"
        }
        foreach edge $edges {
            lappend lines "sta path of the $edge edge: [dict get $timing path $edge], across the latch by\
                [dict get $timing latch_arc $edge]"
        }

        # arrivals
        set groups [list lat/D latch_arrival latch_d 0.0 latch_capacitance]
        if {$kind eq "transparent"} {
            lappend groups ff2/D arrival path 0.0 capacitance
        } else {
            lappend groups ff2/D arrival gate_q $open capacitance
        }
        lappend lines $arrival_head
        set comparisons {}
        foreach {pin sta_name ngspice_name offset capacitance_name} $groups {
            set rows {}
            set hand_values {}
            set capacitances {}
            foreach edge $edges {
                lappend rows [list $corner $edge \
                    [expr {[dict get $timing $sta_name $edge] - $offset}] \
                    [dict get $simulated_kind ${ngspice_name}_$edge]]
                dict set hand_values $edge [expr {[dict get $hand_kind $edge $sta_name] - $offset}]
                dict set capacitances $edge [dict get $hand_kind $edge $capacitance_name]
            }
            set result [::imarga::path::compare $flop $rows]
            if {![dict get $result pass]} {
                set pass 0
            }
            lassign [::imarga::path::arrival_rows $result $hand_values $capacitances $pin] rows same
            lappend lines {*}$rows
            if {!$same} {
                set pass 0
            }
            lappend comparisons $pin $result
        }
        lappend lines [format "worst: %s at %.2f %%" {*}[::imarga::path::worst_arrival $comparisons]]

        # setup
        if {!$setup} {
            continue
        }
        set plans [expr {$kind eq "transparent" ? {transparent} : {gate closing}}]
        foreach plan $plans {
            set searched [::imarga::path::setup_rows [dict get $simulated searched $plan] $time]
            set setup_rows {}
            set timed_setups {}
            set timed_slews {}
            set hand_setups {}
            set hand_slews {}
            foreach edge $edges {
                switch -- $plan {
                    transparent {
                        set available $period
                        set slack [dict get $timing slack $edge]
                    }
                    gate {
                        set available [expr {$period - $open}]
                        set slack [dict get $timing slack $edge]
                    }
                    closing {
                        set available $close
                        set slack [::imarga::path::closing_slack $timing $edge]
                    }
                }
                lappend setup_rows [list $corner $edge $available $slack [dict get $searched $edge least]]
                set prefix [expr {$plan eq "closing" ? "latch_" : ""}]
                dict set timed_setups $edge [dict get $timing ${prefix}setup $edge]
                dict set timed_slews $edge [dict get $timing ${prefix}d_slew $edge]
                dict set hand_setups $edge [dict get $hand_kind $edge ${prefix}setup]
                dict set hand_slews $edge [dict get $hand_kind $edge ${prefix}d_slew]
            }
            set setup_result [::imarga::path::compare_setup $flop $setup_rows]
            if {![dict get $setup_result pass]} {
                set pass 0
            }
            switch -- $plan {
                transparent {
                    lappend lines "setup of ff2 with a clock period of $period $time_unit in sta, bound\
                        $bound_pct % of the path T_min, the least period at which ff2 captures in ngspice,\
                        GATE rising with ff1/CLK and falling $close $time_unit after it"
                    set names {"lat/Q arrival" "ff2 reference delay"}
                }
                gate {
                    lappend lines "setup of ff2, $period less $open $time_unit from GATE's opening edge to\
                        the capture edge in sta, bound $bound_pct % of T_min, the least time from GATE's\
                        opening edge at which ff2 captures in ngspice"
                    set names {"lat/Q arrival" "ff2 reference delay"}
                }
                closing {
                    lappend lines "setup of lat at GATE's closing edge $close $time_unit after the launch:\
                        sta's slack is its slack to the opening edge and the borrow left, the closing edge\
                        less the setup_falling time and the arrival at lat/D; T_min is the least time from\
                        the launch to GATE's closing edge at which lat keeps the data in ngspice, with GATE\
                        open since before the launch"
                    foreach edge $edges {
                        lappend lines [format "%-5s sta %s on the arc from GATE's %s edge, setup %.6f, greatest\
                            borrow %.6f, borrowed %.6f, slack %.6f to the opening edge" $edge \
                            [dict get $timing latch_check $edge] [dict get $timing latch_setup_edge $edge] \
                            [dict get $timing latch_setup $edge] [dict get $timing latch_max_borrow $edge] \
                            [dict get $timing latch_borrow $edge] [dict get $timing latch_slack $edge]]
                    }
                    set names {"q1 arrival" "lat D-to-Q reference delay"}
                }
            }
            lappend lines $criteria
            lassign [::imarga::path::setup_report $setup_result $searched $timed_setups $timed_slews \
                $hand_setups $hand_slews $ps {*}$names] setup_lines ok
            lappend lines {*}$setup_lines
            if {!$ok} {
                set pass 0
            }
        }
    }
    if {!$setup} {
        lappend lines "" "setup of ff2 and of the latch not checked: the Liberty of $corner was written\
            without constraint tables"
    }
    lappend lines "result: [expr {$pass ? "pass" : "MISS"}]"
    return [dict create pass $pass text [join $lines \n]]
}
