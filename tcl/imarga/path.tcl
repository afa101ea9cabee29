# ==========================================================================
# path.tcl  Flop-to-flop path against static timing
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

# Port lists of ff1 and ff2, with ff1/Q driving ff2/D and each CLK pin on
# the clock net given.
proc ::imarga::path::two_flops {context ports first_clock second_clock} {
    set cell [dict get $context cell_data]
    set clock  [dict get $cell clock]
    set data   [dict get $cell data]
    set clear  [dict get $cell clear]
    set output [dict get $cell output]
    set first  [dict create $clock $first_clock  $data d  $clear rst_n $output q1]
    set second [dict create $clock $second_clock $data q1 $clear rst_n $output q]
    if {[dict exists $cell inverted_output]} {
        dict set first  [dict get $cell inverted_output] q1_n
        dict set second [dict get $cell inverted_output] q_n
    }
    return [list \
        first_ports  [::imarga::path::instance_ports $context $ports $first] \
        second_ports [::imarga::path::instance_ports $context $ports $second]]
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
# All edges take the clock's ramp.
proc ::imarga::path::setup_job {context header slew} {
    set units [::imarga::header::units $header]
    return [dict create context $context vdd [dict get $context vdd] \
        time        [dict get $units time] \
        ramp        [expr {$slew * [dict get $units time] * [::imarga::header::ramp_per_slew $header]}] \
        input_rise  [expr {[dict get $header input_threshold_pct_rise] / 100.0}] \
        input_fall  [expr {[dict get $header input_threshold_pct_fall] / 100.0}] \
        output_rise [expr {[dict get $header output_threshold_pct_rise] / 100.0}] \
        output_fall [expr {[dict get $header output_threshold_pct_fall] / 100.0}] \
        settle      [dict get $context corner_data constraint_settle] \
        bracket     [dict get $context kit_data constraint_bracket] \
        print_step  [dict get $context kit_data print_step] \
        max_step    [dict get $context kit_data max_step]]
}

# The stimulus of one transient at a period (s), the time between the
# launch edge at ff1 and the capture edge at ff2. Both flops are cleared
# with D high. For the fall edge both clocks then pulse twice, so that q1
# and q are high, and D falls. Returns the levels and edges of every net,
# the times of the checks and the levels of q1 and q before and after.
proc ::imarga::path::setup_scenario {job edge period} {
    set ramp [dict get $job ramp]
    set settle [dict get $job settle]
    set gap [expr {$settle + 2.0 * $ramp}]
    set levels [dict create clk1 0 clk2 0 rst_n 0 d 1]
    set edges [dict create clk1 {} clk2 {} rst_n {} d {}]
    switch -- $edge {
        rise {
            set init {rst_n rise}
            set before 0
        }
        fall {
            set init {rst_n rise clock rise clock fall clock rise clock fall d fall}
            set before 1
        }
        default {
            error "imarga: edge '$edge' is neither rise nor fall"
        }
    }

    # init sequence, one edge per gap
    set time 0.0
    foreach {net direction} $init {
        set time [expr {$time + $gap}]
        foreach target [expr {$net eq "clock" ? {clk1 clk2} : [list $net]}] {
            dict lappend edges $target [list $time $direction $ramp]
        }
    }
    set check [expr {$time + $gap}]

    # launch and capture
    # A capture edge ahead of the launch edge moves the launch later, so
    # that both ramps start after the check.
    set launch [expr {$check + $ramp + max(0.0, -$period)}]
    set capture [expr {$launch + $period}]
    dict lappend edges clk1 [list $launch rise $ramp]
    dict lappend edges clk2 [list $capture rise $ramp]
    set capture_start [expr {$capture - [dict get $job input_rise] * $ramp}]
    set stop [expr {max($launch, $capture) + $ramp + $settle}]
    return [dict create levels $levels edges $edges check $check launch $launch \
        capture $capture capture_start $capture_start stop $stop \
        before $before after [expr {1 - $before}]]
}

# Commands of the first batch of one transient: sources, the run and the
# levels of q1 and q before the launch, q before the capture and both at
# the end.
proc ::imarga::path::setup_commands {job scenario} {
    set vdd [dict get $job vdd]
    set commands [list "destroy all"]
    foreach {net source} {clk1 vclk1 clk2 vclk2 rst_n vrst d vd} {
        set points [::imarga::constraint::pwl [dict get $scenario levels $net] \
            [dict get $scenario edges $net] $vdd [dict get $job input_rise] [dict get $job input_fall]]
        lappend commands "alter @$source\[pwl\] = \[ [join [lmap value $points {format %.9e $value}]] \]"
    }
    set stop [dict get $scenario stop]
    lappend commands [format "tran %s %.9e 0 %s" [dict get $job print_step] \
        [expr {$stop + [dict get $job print_step]}] [dict get $job max_step]]
    foreach {name node time} [list \
        q1_launch q1 [dict get $scenario check] \
        q_launch  q  [dict get $scenario check] \
        q_capture q  [dict get $scenario capture_start] \
        q1_end    q1 $stop \
        q_end     q  $stop] {
        lappend commands [format "meas tran %s find v(%s) at=%.9e" $name $node $time]
        lappend commands "echo \"$name = \$&$name\""
    }
    return $commands
}

# Commands of the second batch, sent only when q1 ended at its new level:
# its arrival from the launch edge, and ff2's clock-to-Q delay when q
# ended at its new level too, so that every crossing exists.
proc ::imarga::path::setup_edge_commands {job scenario captured} {
    set vdd [dict get $job vdd]
    set sense [expr {[dict get $scenario after] ? "rise" : "fall"}]
    set input [expr {[dict get $job input_rise] * $vdd}]
    set output [expr {[dict get $job output_$sense] * $vdd}]
    set check [dict get $scenario check]
    set commands [list [format "meas tran arrival trig v(clk1) val=%.6g td=%.9e rise=1 targ v(q1) val=%.6g td=%.9e %s=1" \
        $input $check $output $check $sense]]
    lappend commands {echo "arrival = $&arrival"}
    if {$captured} {
        set start [dict get $scenario capture_start]
        lappend commands [format "meas tran delay trig v(clk2) val=%.6g td=%.9e rise=1 targ v(q) val=%.6g td=%.9e %s=1" \
            $input $start $output $start $sense]
        lappend commands {echo "delay = $&delay"}
    }
    return $commands
}

# Both outcomes of one transient, with the Liberty's criteria. A flop in
# the wrong state before its edge, or a launch that q1 does not follow,
# stops the job. A q that does not end at its new level fails both
# criteria, because its edge is missing. The reference is empty in the
# reference runs, which judge no push-out.
proc ::imarga::path::setup_outcomes {context where scenario values vdd reference} {
    set band [expr {$::imarga::constraint::level_tolerance * $vdd}]
    set before [expr {[dict get $scenario before] * $vdd}]
    set after [expr {[dict get $scenario after] * $vdd}]
    foreach {name level} [list q1_launch $before q_launch $before q_capture $before q1_end $after] {
        if {![dict exists $values $name]} {
            ::imarga::fail $context "$where: no $name"
        }
        if {abs([dict get $values $name] - $level) > $band} {
            ::imarga::fail $context "$where: $name is [dict get $values $name] V, expected $level V"
        }
    }
    if {![dict exists $values q_end]} {
        ::imarga::fail $context "$where: no q_end"
    }
    set captured [expr {abs([dict get $values q_end] - $after) <= $band}]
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
    set where "setup of the $edge edge at period [::imarga::search::ps $period] ps"
    set values [::imarga::session::send $handle [::imarga::path::setup_commands $job $scenario]]
    set vdd [dict get $job vdd]
    set band [expr {$::imarga::constraint::level_tolerance * $vdd}]
    set after [expr {[dict get $scenario after] * $vdd}]
    if {[dict exists $values q1_end] && abs([dict get $values q1_end] - $after) <= $band} {
        set captured [expr {[dict exists $values q_end] && abs([dict get $values q_end] - $after) <= $band}]
        set values [dict merge $values [::imarga::session::send $handle \
            [::imarga::path::setup_edge_commands $job $scenario $captured]]]
    }
    return [::imarga::path::setup_outcomes $context $where $scenario $values $vdd $reference]
}

# ff2's reference delay: a first run at a period of one settle time, then
# a run whose capture edge comes the reference distance, in delays of the
# first, after q1's edge. Returns the reference delay and q1's arrival in
# that run (s).
proc ::imarga::path::setup_reference {job handle edge} {
    set context [dict get $job context]
    set period [dict get $job settle]
    foreach run {first reference} {
        set outcome [::imarga::path::setup_transient $job $handle $edge "" $period]
        if {![dict exists $outcome delay]} {
            ::imarga::fail $context "setup of the $edge edge: the $run run at period\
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
# Each search starts from the kit's constraint bracket around q1's
# arrival, and both share their transients, because each judges both.
proc ::imarga::path::setup_search {job handle edge} {
    variable setup_cache
    set context [dict get $job context]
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
                "setup of the $edge edge, $criterion"
        }]
    }
    lassign [::imarga::path::least_period $searches] governing least
    return [dict create reference $reference arrival $arrival searches $searches \
        governing $governing least $least \
        transients [expr {[::imarga::session::transients $handle] - $start}]]
}

# One ngspice session for both edges. Returns per edge q1's arrival, ff2's
# reference delay, the least period by each criterion and the governing
# least period in the library's time unit, and the transients run.
proc ::imarga::path::setup_simulate {context slew} {
    variable edges
    set header [::imarga::measure::header $context]
    set job [::imarga::path::setup_job $context $header $slew]
    set time [dict get $job time]
    set deck [::imarga::within_job $context {::imarga::path::setup_deck $context $header}]
    set folder [file join [::imarga::measure::run_folder $context] setup]
    set handle [::imarga::session::open $context $folder $deck]
    try {
        set searched {}
        foreach edge $edges {
            dict set searched $edge [::imarga::path::setup_search $job $handle $edge]
        }
        set transients [::imarga::session::transients $handle]
    } finally {
        ::imarga::session::close $handle
    }
    ::imarga::write_atomic [file join $folder results.tcl] "$searched\n"

    set result [dict create transients $transients folder $folder]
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

# ==========================================================================
# Static timing
# ==========================================================================

# Any warning or error line voids the run, and every value must be given
# once as a number. Returns the clock's slew and period, and per edge the
# arrival at ff2/D, its slew and the setup check's time, required time and
# slack.
proc ::imarga::path::parse_sta {context text {source {sta output}} {setup 1}} {
    variable edges
    set wanted {clock_slew_rise clock_period}
    foreach edge $edges {
        lappend wanted arrival_$edge
        if {$setup} {
            lappend wanted d_slew_$edge setup_time_$edge setup_required_$edge setup_slack_$edge
        }
    }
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
        if {$name ni $wanted} {
            continue
        }
        set value [string trim $value]
        if {[dict exists $values $name]} {
            ::imarga::fail $context "sta: $source line $number: $name twice"
        }
        if {![::imarga::is_number $value]} {
            ::imarga::fail $context "sta: $source line $number: $name has no value ('$value')"
        }
        dict set values $name $value
    }
    foreach name $wanted {
        if {![dict exists $values $name]} {
            ::imarga::fail $context "sta: $source gives no $name"
        }
    }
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

# OpenSTA on the written Liberty at a clock slew and period (library time
# unit), with the setup check at ff2 where the Liberty has constraint
# tables. Returns what parse_sta gives.
proc ::imarga::path::sta {kit corner slew period {setup 1}} {
    variable script
    set verilog [::imarga::path::verilog $kit]
    set context [::imarga::path::context $kit $corner]
    set liberty [::imarga::liberty::path $kit $corner]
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
    set driver [file join $folder sta.tcl]
    set log [file join $folder sta.log]
    ::imarga::write_atomic $driver [join [list \
        [list set liberty $liberty] \
        [list set verilog [file join $::imarga::root $verilog]] \
        [list set slew $slew] \
        [list set period $period] \
        [list set setup $setup] \
        [list source [file join $::imarga::root $script]]] \n]\n

    set status [catch {exec sta -no_init -exit $driver >& $log} message]
    if {![file exists $log]} {
        ::imarga::fail $context "sta left no log ($message)"
    }
    if {$status} {
        ::imarga::fail $context "sta stopped: [lindex [split $message \n] 0] (log $log)"
    }
    set timing [::imarga::path::parse_sta $context [::imarga::read_file $log] $log $setup]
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

# With an ideal clock at time 0, the arrival at the second D pin is the
# first flop's clock-to-Q delay at the clock slew and the D pin's load.
proc ::imarga::path::hand_arrival {library cell slew edge} {
    set pins [::imarga::kit::load_cell $cell]
    set capacitance [::imarga::path::data_capacitance $library $cell $edge]
    set table [::imarga::libread::arc_table $library $cell [dict get $pins output] \
        [dict get $pins clock] rising_edge cell_$edge]
    return [::imarga::table::lookup2 [dict get $table index_1] [dict get $table index_2] \
        [dict get $table rows] $slew $capacitance]
}

# ff1's transition at ff2/D, as STA takes the slew of ff2/D.
proc ::imarga::path::hand_data_slew {library cell slew edge} {
    set pins [::imarga::kit::load_cell $cell]
    set capacitance [::imarga::path::data_capacitance $library $cell $edge]
    set table [::imarga::libread::arc_table $library $cell [dict get $pins output] \
        [dict get $pins clock] rising_edge ${edge}_transition]
    return [::imarga::table::lookup2 [dict get $table index_1] [dict get $table index_2] \
        [dict get $table rows] $slew $capacitance]
}

# ff2's setup time from the setup_rising table of the D edge, at the clock
# slew and the D slew in the order that the table's template names them.
proc ::imarga::path::hand_setup {library cell clock_slew data_slew edge} {
    if {$edge ni {rise fall}} {
        error "imarga: edge '$edge' is neither rise nor fall"
    }
    set pins [::imarga::kit::load_cell $cell]
    set group ""
    set cell_group [::imarga::libread::child $library cell $cell]
    set pin [::imarga::libread::child $cell_group pin [dict get $pins data]]
    foreach timing [::imarga::libread::children $pin timing] {
        if {[::imarga::libread::attribute $timing related_pin] eq [dict get $pins clock]
            && [::imarga::libread::attribute $timing timing_type] eq "setup_rising"} {
            set group [::imarga::libread::child $timing ${edge}_constraint]
        }
    }
    if {$group eq ""} {
        error "imarga: $cell has no setup_rising arc from [dict get $pins clock] to [dict get $pins data]"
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
    variable hand_tolerance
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
    foreach row [dict get $result rows] {
        lassign $row - edge sta_value ngspice_value percent ok
        set hand_value [dict get $hand $edge]
        set same [expr {abs($sta_value - $hand_value) <= $hand_tolerance}]
        if {!$same} {
            set pass 0
        }
        lappend lines [format "%-5s %14s %10.6f %10.6f %10.6f %7.2f%% %-6s %s" $edge \
            [dict get $capacitances $edge] $sta_value $hand_value $ngspice_value $percent \
            [expr {$ok ? "pass" : "MISS"}] [expr {$same ? "same" : "DIFFERS"}]]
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
    lappend lines [format "%-5s %8s %8s %10s %10s %10s %10s %9s %9s %9s %10s %10s %8s %-6s %s" \
        edge period "D slew" "hand setup" "sta setup" "ng setup" "sta slack" push-out pass-fail \
        T_min "ng slack" "error (ps)" error result "sta to hand"]
    set ps [expr {[dict get $units time] / 1e-12}]
    foreach row [dict get $setup_result rows] {
        lassign $row - edge - sta_slack least ngspice_slack error percent ok
        set search [dict get $searched $edge]
        set same [expr {abs([dict get $timed setup $edge] - [dict get $setups $edge]) <= $hand_tolerance
                        && abs([dict get $timed d_slew $edge] - [dict get $data_slews $edge]) <= $hand_tolerance}]
        if {!$same} {
            set pass 0
        }
        lappend lines [format "%-5s %8.4f %8.6f %10.6f %10.6f %10.6f %10.6f %9.6f %9.6f %9.6f %10.6f %10.2f %7.2f%% %-6s %s" \
            $edge $period [dict get $data_slews $edge] [dict get $setups $edge] [dict get $timed setup $edge] \
            [expr {$least - [dict get $search arrival]}] $sta_slack \
            [dict get $search push_out] [dict get $search pass_fail] $least $ngspice_slack \
            [expr {$error * $ps}] $percent [expr {$ok ? "pass" : "MISS"}] [expr {$same ? "same" : "DIFFERS"}]]
    }
    foreach edge $edges {
        set search [dict get $searched $edge]
        lappend lines [format "%-5s q1 arrival %.6f, ff2 reference delay %.6f, %s governs, %d transients" \
            $edge [dict get $search arrival] [dict get $search reference] \
            [string map {_ -} [dict get $search governing]] [dict get $search transients]]
    }
    set worst [dict get $setup_result worst]
    lappend lines [format "worst setup slack: %s at %.2f ps, %.2f %% of T_min" [lindex $worst 1] \
        [expr {[lindex $worst 6] * $ps}] [lindex $worst 7]]
    foreach row [dict get $setup_result rows] {
        lassign $row - edge - sta_slack - ngspice_slack
        if {$sta_slack <= 0 || $ngspice_slack <= 0} {
            set pass 0
            lappend lines "the period leaves no positive slack at the $edge edge"
        }
    }
    lappend lines "result: [expr {$pass ? "pass" : "MISS"}]"
    return [dict create pass $pass text [join $lines \n]]
}
