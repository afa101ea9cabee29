# ==========================================================================
# crosscheck.tcl  Second simulations checked against the written Liberty
# ==========================================================================

namespace eval ::imarga::crosscheck {
    # Slew of the constraint decks' point, in the library's time unit. The
    # decks fix it in seconds, and the point stages search there.
    variable point_slew 0.3336

    # Agreement asked of a second method. Both methods integrate the same
    # charge or current, so 10 % is loose enough for their differences in
    # slew and settling and tight enough to catch a factor of 2.
    variable bound_pct 10.0
    variable bias_steps 180
    variable frequency 1e6
    variable hold 500e-6

    # Capacitance and leakage decks of each cell template, with the pin
    # roles each takes
    variable static_decks {
        flop_clear {capacitance capacitance_ac          capacitance_roles {clock clear data}
                    leakage     leakage_transient       leakage_roles     {clock clear data output}}
        latch      {capacitance capacitance_ac_latch    capacitance_roles {clock data output}
                    leakage     leakage_transient_latch leakage_roles     {clock data output}}
        flop_scan  {capacitance capacitance_ac_scan     capacitance_roles {clock data scan_data scan_enable}
                    leakage     leakage_transient_scan  leakage_roles     {clock data scan_data scan_enable output}}
    }

    # States the leakage transient visits, in order, by cell template. A
    # latch's states are written in the order of its leakage_states, GATE,
    # D and Q, as its when strings are, and a scan flop's in the order CLK,
    # D, SCD, SCE and Q. The scan flop's first and third states are loaded
    # through opposite mux inputs, each against the other input's level.
    variable transient_states {
        flop_clear {
            {RESET_B 0 CLK 0 D 1 Q 0}
            {RESET_B 1 CLK 1 D 1 Q 1}
            {RESET_B 1 CLK 0 D 0 Q 1}
        }
        latch {
            {GATE 1 D 1 Q 1}
            {GATE 0 D 0 Q 1}
            {GATE 0 D 1 Q 0}
        }
        flop_scan {
            {CLK 1 D 1 SCD 0 SCE 0 Q 1}
            {CLK 0 D 0 SCD 1 SCE 1 Q 1}
            {CLK 0 D 1 SCD 0 SCE 1 Q 0}
        }
    }


    # Pin energy bench: grid point as indices into the kit's slews and
    # loads, and how far the Liberty may fall short of an edge's energy,
    # in percent or fJ, whichever is larger. It may exceed it by the factor
    # within which the method lets states share one group, or by the same
    # fJ. Edges that move nothing inside the cell draw under 1 fJ of either
    # sign, so a share of them alone would judge noise.
    variable energy_point     {2 2}
    variable energy_short_pct 5.0
    variable energy_floor_fj  0.5

    # Steps of the pin energy bench by cell template, from the inputs'
    # levels at the start. Each step moves the inputs it lists at once, one
    # period after the last, and a step marked measure moves one pin, whose
    # edge is judged. The flop's steps reach every state of CLK as in use,
    # its edges after a capture, after D moved while CLK was high and after
    # D moved while CLK was low, and in reset with D low and high. The scan
    # flop's also give SCE's edges with CLK high in each state of D and
    # SCD, each after one toggle of SCE, and CLK's with SCE high.
    variable energy_start {
        flop_clear {clock 0 data 0 clear 0}
        flop_scan  {clock 0 data 0 scan_data 0 scan_enable 0}
    }
    variable energy_sequences {
        flop_clear {
            {clock 1} -        {clock 0} -
            {clock 1} measure  {clock 0} measure
            {data 1}  -
            {clock 1} measure  {clock 0} measure
            {data 0}  -        {clear 1} -
            {clock 1} measure  {clock 0} measure
            {data 1}  -
            {clock 1} measure  {clock 0} measure
            {clock 1} measure
            {data 0}  -
            {clock 0} measure  {clock 1} measure
            {data 1}  -
            {clock 0} measure  {clock 1} measure
            {clock 0} measure
            {data 0}  -
            {clock 1} measure  {clock 0} -
            {data 1}  -        {clock 1} -
            {clock 0} -        {data 0}  -
            {clear 0} -
            {clock 1} measure  {clock 0} measure
            {data 1}  -        {clear 1} -
            {clock 1} -        {clock 0} -
            {clear 0} -
            {clock 1} measure  {clock 0} measure
        }
        flop_scan {
            {clock 1} -        {clock 0} -
            {clock 1} measure  {clock 0} measure
            {data 1}  -
            {clock 1} measure  {clock 0} measure
            {clock 1} measure
            {data 0}  -
            {clock 0} measure  {clock 1} measure
            {data 1}  -
            {clock 0} measure  {clock 1} measure
            {scan_enable 1} -  {scan_enable 0} -
            {scan_enable 1} measure  {scan_enable 0} measure
            {data 0}  -
            {scan_enable 1} -  {scan_enable 0} -
            {scan_enable 1} measure  {scan_enable 0} measure
            {scan_data 1} -
            {scan_enable 1} -  {scan_enable 0} -
            {scan_enable 1} measure  {scan_enable 0} measure
            {data 1}  -
            {scan_enable 1} -  {scan_enable 0} -
            {scan_enable 1} measure  {scan_enable 0} measure
            {scan_enable 1} -
            {clock 0} measure  {clock 1} measure
            {scan_data 0} -
            {clock 0} measure  {clock 1} measure
            {scan_data 1} -
            {clock 0} measure  {clock 1} measure
        }
    }

    # Arc, table and the point the second deck reports it under
    variable constraint_cases {
        setup rise_constraint setup_rise
        setup fall_constraint setup_fall
        hold  rise_constraint hold_rise
        hold  fall_constraint hold_fall
    }
    variable constraint_criteria {push_out pass_fail}

    # Figures of the recovery and pulse deck. Each names its row, the
    # product's arc, table and criterion, the point the deck reports it
    # under and the deck's slews that locate it in the product's table. A
    # clock pulse is compared for each value that it captures, and the
    # Liberty takes the longer.
    variable recovery_pulse_figures {
        {"recovery rise_constraint push_out"  recovery    rise_constraint push_out  recovery   {clock_slew clear_slew}}
        {"recovery rise_constraint pass_fail" recovery    rise_constraint pass_fail recovery   {clock_slew clear_slew}}
        {"removal rise_constraint pass_fail"  removal     rise_constraint pass_fail removal    {clock_slew clear_slew}}
        {"min_pulse_width CLK high, Q 0 to 1" pulse_clock rise_constraint capture_one  clock_high      pulse_slew}
        {"min_pulse_width CLK high, Q 1 to 0" pulse_clock rise_constraint capture_zero clock_high_zero pulse_slew}
        {"min_pulse_width CLK low, Q 0 to 1"  pulse_clock fall_constraint capture_one  clock_low       pulse_slew}
        {"min_pulse_width CLK low, Q 1 to 0"  pulse_clock fall_constraint capture_zero clock_low_zero  pulse_slew}
        {"min_pulse_width RESET_B low"        pulse_clear fall_constraint pass_fail    clear_low       pulse_slew}
    }

    # Grid point of the Q_N deck, as indices into the kit's slews and
    # loads. At 0.02511 ns and 0.005872 pF every Q table of sg13g2_dfrbp_2
    # lies at least 17 % from its Q_N table at typ_1p20V_25C,
    # slow_1p08V_125C and slow_1p08V_150C, so a swap of the two pins shows.
    variable inverted_point {1 2}

    # Agreement asked of the Q_N deck. It and the product's timing deck run
    # the same models at the same point and agreed within 0.7 % at those
    # three corners, so 2 % leaves room for step control while a swap of Q
    # and Q_N misses by more than eight times the bound.
    variable inverted_bound_pct 2.0

    # Arcs of Q_N: related pin role, timing type, table, the names the deck
    # reports it under and its kind. The preset arc is timed with CLK low
    # and with CLK high, and one table must cover both, so the larger
    # value is taken.
    variable inverted_figures {
        {clock rising_edge cell_fall       qn_cell_fall                            delay}
        {clock rising_edge fall_transition qn_fall_tran                            transition}
        {clock rising_edge cell_rise       qn_cell_rise                            delay}
        {clock rising_edge rise_transition qn_rise_tran                            transition}
        {clear preset      cell_rise       {qn_preset_low qn_preset_high}          delay}
        {clear preset      rise_transition {qn_preset_tran_low qn_preset_tran_high} transition}
    }

    # Levels of Q_N at the deck's eight checks, before each event and
    # after each clear. Q holds the opposite level at each.
    variable inverted_levels {1 0 1 0 1 1 0 1}

    # Figures of the latch deck, named and placed as those of the
    # recovery and pulse deck. Setup and hold are compared after each
    # history of the GATE low phase.
    variable latch_figures {
        {"setup rise push_out, held"         setup       rise_constraint push_out_held     setup_rise_held     {gate_slew data_slew}}
        {"setup rise pass_fail, held"        setup       rise_constraint pass_fail_held    setup_rise_held     {gate_slew data_slew}}
        {"setup fall push_out, held"         setup       fall_constraint push_out_held     setup_fall_held     {gate_slew data_slew}}
        {"setup fall pass_fail, held"        setup       fall_constraint pass_fail_held    setup_fall_held     {gate_slew data_slew}}
        {"hold rise pass_fail, held"         hold        rise_constraint pass_fail_held    hold_rise_held      {gate_slew data_slew}}
        {"hold fall pass_fail, held"         hold        fall_constraint pass_fail_held    hold_fall_held      {gate_slew data_slew}}
        {"setup rise push_out, written"      setup       rise_constraint push_out_written  setup_rise_written  {gate_slew data_slew}}
        {"setup rise pass_fail, written"     setup       rise_constraint pass_fail_written setup_rise_written  {gate_slew data_slew}}
        {"setup fall push_out, written"      setup       fall_constraint push_out_written  setup_fall_written  {gate_slew data_slew}}
        {"setup fall pass_fail, written"     setup       fall_constraint pass_fail_written setup_fall_written  {gate_slew data_slew}}
        {"hold rise pass_fail, written"      hold        rise_constraint pass_fail_written hold_rise_written   {gate_slew data_slew}}
        {"hold fall pass_fail, written"      hold        fall_constraint pass_fail_written hold_fall_written   {gate_slew data_slew}}
        {"min_pulse_width GATE high, Q 0 to 1" pulse_clock rise_constraint capture_one     gate_high           pulse_slew}
        {"min_pulse_width GATE high, Q 1 to 0" pulse_clock rise_constraint capture_zero    gate_high_zero      pulse_slew}
    }

    # Figures of the scan deck, named and placed as those of the recovery
    # and pulse deck. SCE's setup and hold are compared in both states of
    # D and SCD.
    variable scan_figures {
        {"setup rise_constraint push_out"         setup        rise_constraint push_out  setup_rise        {clock_slew data_slew}}
        {"setup rise_constraint pass_fail"        setup        rise_constraint pass_fail setup_rise        {clock_slew data_slew}}
        {"setup fall_constraint push_out"         setup        fall_constraint push_out  setup_fall        {clock_slew data_slew}}
        {"setup fall_constraint pass_fail"        setup        fall_constraint pass_fail setup_fall        {clock_slew data_slew}}
        {"hold rise_constraint push_out"          hold         rise_constraint push_out  hold_rise         {clock_slew data_slew}}
        {"hold rise_constraint pass_fail"         hold         rise_constraint pass_fail hold_rise         {clock_slew data_slew}}
        {"hold fall_constraint push_out"          hold         fall_constraint push_out  hold_fall         {clock_slew data_slew}}
        {"hold fall_constraint pass_fail"         hold         fall_constraint pass_fail hold_fall         {clock_slew data_slew}}
        {"scan_setup rise_constraint push_out"    scan_setup   rise_constraint push_out  scan_setup_rise   {clock_slew data_slew}}
        {"scan_setup rise_constraint pass_fail"   scan_setup   rise_constraint pass_fail scan_setup_rise   {clock_slew data_slew}}
        {"scan_setup fall_constraint push_out"    scan_setup   fall_constraint push_out  scan_setup_fall   {clock_slew data_slew}}
        {"scan_setup fall_constraint pass_fail"   scan_setup   fall_constraint pass_fail scan_setup_fall   {clock_slew data_slew}}
        {"scan_hold rise_constraint push_out"     scan_hold    rise_constraint push_out  scan_hold_rise    {clock_slew data_slew}}
        {"scan_hold rise_constraint pass_fail"    scan_hold    rise_constraint pass_fail scan_hold_rise    {clock_slew data_slew}}
        {"scan_hold fall_constraint push_out"     scan_hold    fall_constraint push_out  scan_hold_fall    {clock_slew data_slew}}
        {"scan_hold fall_constraint pass_fail"    scan_hold    fall_constraint pass_fail scan_hold_fall    {clock_slew data_slew}}
        {"enable_setup rise_constraint push_out, data_low"    enable_setup rise_constraint push_out_data_low   enable_setup_rise_data_low  {clock_slew data_slew}}
        {"enable_setup rise_constraint pass_fail, data_low"   enable_setup rise_constraint pass_fail_data_low  enable_setup_rise_data_low  {clock_slew data_slew}}
        {"enable_setup fall_constraint push_out, data_low"    enable_setup fall_constraint push_out_data_low   enable_setup_fall_data_low  {clock_slew data_slew}}
        {"enable_setup fall_constraint pass_fail, data_low"   enable_setup fall_constraint pass_fail_data_low  enable_setup_fall_data_low  {clock_slew data_slew}}
        {"enable_hold rise_constraint push_out, data_low"     enable_hold  rise_constraint push_out_data_low   enable_hold_rise_data_low   {clock_slew data_slew}}
        {"enable_hold rise_constraint pass_fail, data_low"    enable_hold  rise_constraint pass_fail_data_low  enable_hold_rise_data_low   {clock_slew data_slew}}
        {"enable_hold fall_constraint push_out, data_low"     enable_hold  fall_constraint push_out_data_low   enable_hold_fall_data_low   {clock_slew data_slew}}
        {"enable_hold fall_constraint pass_fail, data_low"    enable_hold  fall_constraint pass_fail_data_low  enable_hold_fall_data_low   {clock_slew data_slew}}
        {"enable_setup rise_constraint push_out, data_high"   enable_setup rise_constraint push_out_data_high  enable_setup_rise_data_high {clock_slew data_slew}}
        {"enable_setup rise_constraint pass_fail, data_high"  enable_setup rise_constraint pass_fail_data_high enable_setup_rise_data_high {clock_slew data_slew}}
        {"enable_setup fall_constraint push_out, data_high"   enable_setup fall_constraint push_out_data_high  enable_setup_fall_data_high {clock_slew data_slew}}
        {"enable_setup fall_constraint pass_fail, data_high"  enable_setup fall_constraint pass_fail_data_high enable_setup_fall_data_high {clock_slew data_slew}}
        {"enable_hold rise_constraint push_out, data_high"    enable_hold  rise_constraint push_out_data_high  enable_hold_rise_data_high  {clock_slew data_slew}}
        {"enable_hold rise_constraint pass_fail, data_high"   enable_hold  rise_constraint pass_fail_data_high enable_hold_rise_data_high  {clock_slew data_slew}}
        {"enable_hold fall_constraint push_out, data_high"    enable_hold  fall_constraint push_out_data_high  enable_hold_fall_data_high  {clock_slew data_slew}}
        {"enable_hold fall_constraint pass_fail, data_high"   enable_hold  fall_constraint pass_fail_data_high enable_hold_fall_data_high  {clock_slew data_slew}}
        {"min_pulse_width CLK high, Q 0 to 1"     pulse_clock  rise_constraint capture_one  clock_high      pulse_slew}
        {"min_pulse_width CLK high, Q 1 to 0"     pulse_clock  rise_constraint capture_zero clock_high_zero pulse_slew}
        {"min_pulse_width CLK low, Q 0 to 1"      pulse_clock  fall_constraint capture_one  clock_low       pulse_slew}
        {"min_pulse_width CLK low, Q 1 to 0"      pulse_clock  fall_constraint capture_zero clock_low_zero  pulse_slew}
    }

    # D to Q through the open latch: the Liberty's table and the name the
    # deck reports it under
    variable latch_delays {
        cell_rise data_cell_rise
        cell_fall data_cell_fall
    }

    # Agreement asked of D to Q. At the deck's point the product's timing
    # deck agreed with it within 0.05 % at sky130A tt_025C_1v80, but the
    # slew of 0.3336 ns lies between grid slews, where the Liberty is read
    # by bilinear lookup. That lookup read 0.5 % to 0.8 % low there and at
    # ihp-sg13g2 slow_1p08V_125C, so 2 % leaves room for it, while rise
    # and fall, 9 % to 11 % apart, cannot pass for each other.
    variable latch_delay_bound_pct 2.0
}

# ==========================================================================
# Capacitance
# ==========================================================================

# Trapezoidal integral of capacitance over bias, divided by the swing.
proc ::imarga::crosscheck::charge_over_swing {biases capacitances} {
    if {[llength $biases] < 2 || [llength $biases] != [llength $capacitances]} {
        error "imarga: capacitance sweep needs matching biases and values, has\
            [llength $biases] and [llength $capacitances]"
    }
    set charge 0.0
    foreach low [lrange $biases 0 end-1] high [lrange $biases 1 end] \
            c_low [lrange $capacitances 0 end-1] c_high [lrange $capacitances 1 end] {
        if {$high <= $low} {
            error "imarga: capacitance sweep biases do not increase"
        }
        set charge [expr {$charge + ($high - $low) * ($c_low + $c_high) / 2.0}]
    }
    return [expr {$charge / ([lindex $biases end] - [lindex $biases 0])}]
}

# The capacitance or leakage deck of the cell's template, its name and
# the roles it takes
proc ::imarga::crosscheck::static_deck {context kind} {
    variable static_decks
    set template [dict get $context cell_data template]
    if {![dict exists $static_decks $template]} {
        ::imarga::fail $context "no second methods for template '$template'\
            (known: [dict keys $static_decks])"
    }
    return [list [dict get $static_decks $template $kind] \
        [dict get $static_decks $template ${kind}_roles]]
}

# A closed latch is held with Q low by nodesets on its storage nodes
proc ::imarga::crosscheck::latch_nodesets {context} {
    set vdd [dict get $context vdd]
    set nodesets {}
    dict for {node level} [dict get $context cell_data storage] {
        set bit [expr {[string index $level 0] eq "!"}]
        lappend nodesets "v(xdut.$node)=[expr {$bit * $vdd}]"
    }
    return ".nodeset [join $nodesets { }]"
}

proc ::imarga::crosscheck::capacitance {context header} {
    variable bias_steps
    variable frequency
    set vdd [dict get $context vdd]
    lassign [::imarga::crosscheck::static_deck $context capacitance] template roles
    set values [::imarga::measure::deck_values $context $header $roles]
    dict set values frequency $frequency
    set latch [expr {[dict get $context cell_data template] eq "latch"}]
    if {$latch || [dict get $context cell_data template] eq "flop_scan"} {
        dict unset values vdd
    }
    if {$latch} {
        dict set values nodesets [::imarga::crosscheck::latch_nodesets $context]
    }
    set biases {}
    for {set step 0} {$step <= $bias_steps} {incr step} {
        lappend biases [::imarga::format_number [expr {$vdd * $step / double($bias_steps)}]]
    }
    dict set values biases [join $biases]
    set deck [::imarga::deck::expand [::imarga::deck::template $template] $values]
    set folder [file join [::imarga::measure::run_folder $context] capacitance]
    set results [::imarga::ngspice::run $context $folder $deck]
    if {$latch} {
        if {![dict exists $results globals q]} {
            ::imarga::fail $context "the capacitance deck reported no level of Q"
        }
        set q [dict get $results globals q]
        if {abs($q) > $::imarga::measure::state_tolerance * $vdd} {
            ::imarga::fail $context "the capacitance deck holds Q at $q V, not low"
        }
    }
    set capacitances [lmap bias $biases {::imarga::ngspice::value $context $results $bias capacitance}]
    return [::imarga::crosscheck::charge_over_swing $biases $capacitances]
}

# ==========================================================================
# Leakage
# ==========================================================================

proc ::imarga::crosscheck::leakage {context header} {
    variable hold
    variable transient_states
    set vdd [dict get $context vdd]
    lassign [::imarga::crosscheck::static_deck $context leakage] template roles
    set values [::imarga::measure::deck_values $context $header $roles]
    dict set values hold $hold
    set deck [::imarga::deck::expand [::imarga::deck::template $template] $values]
    set folder [file join [::imarga::measure::run_folder $context] leakage]
    set results [::imarga::ngspice::run $context $folder $deck]
    set powers {}
    set index 0
    foreach state [dict get $transient_states [dict get $context cell_data template]] {
        incr index
        set q [::imarga::ngspice::value $context $results $index q]
        if {abs($q - [dict get $state Q] * $vdd) > $::imarga::measure::state_tolerance * $vdd} {
            ::imarga::fail $context "leakage transient state $index ($state) holds Q at $q V"
        }
        set current [expr {-[::imarga::ngspice::value $context $results $index supply_current]}]
        if {[dict exists $context cell_data inverted_output]} {
            dict set state [dict get $context cell_data inverted_output] [expr {1 - [dict get $state Q]}]
        }
        lappend powers [list $state [expr {$current * $vdd}]]
    }
    return $powers
}

# ==========================================================================
# Setup and hold
# ==========================================================================

# The second decks fix their thresholds and ramps, so a header that
# defines them otherwise stops the check rather than skewing it.
proc ::imarga::crosscheck::second_header {context header deck} {
    foreach name {input_threshold_pct_rise input_threshold_pct_fall
                  output_threshold_pct_rise output_threshold_pct_fall} {
        if {[dict get $header $name] != 50} {
            ::imarga::fail $context "the $deck deck takes $name 50, the header has\
                [dict get $header $name]"
        }
    }
    set ramp_per_slew [::imarga::header::ramp_per_slew $header]
    if {abs($ramp_per_slew - 1.0 / 0.6) > 1e-6} {
        ::imarga::fail $context "the $deck deck takes a ramp of slew / 0.6, the\
            header gives slew * $ramp_per_slew"
    }
}

# One second deck from tests/cases, run in its own folder, with any extra
# values the deck takes. Returns the parsed results and the wall time in
# seconds.
proc ::imarga::crosscheck::second_deck {context header file folder {extra {}}} {
    set units [::imarga::header::units $header]
    set roles {}
    foreach role {clock data clear scan_data scan_enable output} {
        if {[dict exists $context cell_data $role]} {
            lappend roles $role
        }
    }
    set values [::imarga::measure::deck_values $context $header $roles]
    dict set values load [::imarga::format_number \
        [expr {[lindex [::imarga::kit::loads $context] 0] * [dict get $units capacitance]}]]
    set values [dict merge $values $extra]
    set deck [::imarga::within_job $context {
        ::imarga::deck::expand [::imarga::read_file \
            [file join $::imarga::root tests cases $file]] $values
    }]
    set start [clock milliseconds]
    set results [::imarga::ngspice::run $context \
        [file join [::imarga::measure::run_folder $context] $folder] $deck]
    return [list $results [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Slews the deck reports, in the library's time unit
proc ::imarga::crosscheck::deck_slews {context results names time} {
    set slews {}
    foreach name $names {
        if {![dict exists $results globals $name]} {
            ::imarga::fail $context "the second deck reported no $name"
        }
        dict set slews $name [expr {[dict get $results globals $name] / $time}]
    }
    return $slews
}

# Runs the setup and hold deck. Returns its slews and its offsets by arc,
# table and criterion in the library's time unit, its transients and its
# wall time in seconds.
proc ::imarga::crosscheck::setup_hold {context header} {
    variable constraint_cases
    variable constraint_criteria
    ::imarga::crosscheck::second_header $context $header "setup and hold"
    set time [dict get [::imarga::header::units $header] time]
    lassign [::imarga::crosscheck::second_deck $context $header setup_hold_second.sp setup_hold] \
        results seconds

    set second [dict merge [dict create seconds $seconds transients 0 values {}] \
        [::imarga::crosscheck::deck_slews $context $results {clock_slew data_slew} $time]]
    foreach {arc table point} $constraint_cases {
        foreach criterion $constraint_criteria {
            dict set second values $arc $table $criterion \
                [expr {[::imarga::ngspice::value $context $results $point $criterion] / $time}]
        }
        dict incr second transients [::imarga::ngspice::value $context $results $point runs]
    }
    return $second
}

# A second deck's slews, its figures by arc, table and criterion in the
# library's time unit and the transients of its points, with those of any
# further points given.
proc ::imarga::crosscheck::figure_values {context results figures slews time {points {}}} {
    set second [dict merge [dict create transients 0 values {}] \
        [::imarga::crosscheck::deck_slews $context $results $slews $time]]
    foreach figure $figures {
        lassign $figure - arc table criterion point
        dict set second values $arc $table $criterion \
            [expr {[::imarga::ngspice::value $context $results $point $criterion] / $time}]
    }
    foreach point [lsort -unique [concat $points [lmap figure $figures {lindex $figure 4}]]] {
        dict incr second transients [::imarga::ngspice::value $context $results $point runs]
    }
    return $second
}

# Runs the recovery, removal and pulse width deck, and returns as the
# setup and hold deck does.
proc ::imarga::crosscheck::recovery_pulse {context header} {
    variable recovery_pulse_figures
    ::imarga::crosscheck::second_header $context $header "recovery and pulse width"
    set time [dict get [::imarga::header::units $header] time]
    lassign [::imarga::crosscheck::second_deck $context $header recovery_pulse_second.sp \
        recovery_pulse] results seconds

    set second [::imarga::crosscheck::figure_values $context $results $recovery_pulse_figures \
        {clock_slew clear_slew pulse_slew} $time]
    dict set second seconds $seconds
    return $second
}

# Index of a slew or load on an axis, matched to a part in a million
proc ::imarga::crosscheck::axis_index {axis point} {
    set index 0
    foreach value $axis {
        if {[::imarga::is_number $value] && abs($value - $point) <= 1e-6 * abs($point)} {
            return $index
        }
        incr index
    }
    error "imarga: $point is not on the axis {$axis}"
}

# One criterion's offset at one point of a constraint stage's results
proc ::imarga::crosscheck::product_constraint {results clock_slew data_slew table criterion} {
    if {[catch {dict size $results}]} {
        error "imarga: constraint results are not a dictionary"
    }
    foreach key {index_1 index_2} {
        if {![dict exists $results $key]} {
            error "imarga: constraint results have no $key"
        }
    }
    set row [::imarga::crosscheck::axis_index [dict get $results index_1] $clock_slew]
    set column [::imarga::crosscheck::axis_index [dict get $results index_2] $data_slew]
    if {![dict exists $results tables $table $criterion]} {
        error "imarga: constraint results have no $table $criterion"
    }
    set value [lindex [dict get $results tables $table $criterion] $row $column]
    if {![::imarga::is_number $value]} {
        error "imarga: $table $criterion at ($clock_slew, $data_slew) is '$value', not a number"
    }
    return $value
}

# One criterion's width at one slew of a pulse stage's results, whose
# tables are flat lists over index_1
proc ::imarga::crosscheck::product_pulse {results slew table criterion} {
    if {[catch {dict size $results}]} {
        error "imarga: pulse results are not a dictionary"
    }
    if {![dict exists $results index_1]} {
        error "imarga: pulse results have no index_1"
    }
    if {[dict exists $results index_2]} {
        error "imarga: pulse results have an index_2, so they are not a pulse width's"
    }
    set index [::imarga::crosscheck::axis_index [dict get $results index_1] $slew]
    if {![dict exists $results tables $table $criterion]} {
        error "imarga: pulse results have no $table $criterion"
    }
    set value [lindex [dict get $results tables $table $criterion] $index]
    if {![::imarga::is_number $value]} {
        error "imarga: $table $criterion at $slew is '$value', not a number"
    }
    return $value
}

# The product's value of one figure of the recovery and pulse deck, at
# the slews that deck reports
proc ::imarga::crosscheck::product_figure {results figure second} {
    lassign $figure - - table criterion - axes
    set slews [lmap axis $axes {dict get $second $axis}]
    if {[llength $slews] == 2} {
        return [::imarga::crosscheck::product_constraint $results {*}$slews $table $criterion]
    }
    return [::imarga::crosscheck::product_pulse $results [lindex $slews 0] $table $criterion]
}

# Figures of the setup and hold deck, labelled by arc, table and criterion
proc ::imarga::crosscheck::setup_hold_figures {} {
    variable constraint_cases
    variable constraint_criteria
    set figures {}
    foreach {arc table -} $constraint_cases {
        foreach criterion $constraint_criteria {
            lappend figures [list "$arc $table $criterion" $arc $table $criterion]
        }
    }
    return $figures
}

# Rows of label, product, second, error in ps and pass for every figure,
# those of setup and hold unless others are given. Both sides are
# dictionaries of arc, table and criterion, in ns, and must hold every
# value.
proc ::imarga::crosscheck::constraint_rows {product second time {figures {}}} {
    if {[llength $figures] == 0} {
        set figures [::imarga::crosscheck::setup_hold_figures]
    }
    set rows {}
    foreach figure $figures {
        lassign $figure label arc table criterion
        foreach {side values} [list product $product second $second] {
            if {![dict exists $values $arc $table $criterion]} {
                error "imarga: the $side side has no $arc $table $criterion"
            }
        }
        lassign [::imarga::check::margin \
            [dict get $product $arc $table $criterion] \
            [dict get $second $arc $table $criterion] $time] error_ps allowed_ps ok
        lappend rows [list $label [dict get $product $arc $table $criterion] \
            [dict get $second $arc $table $criterion] $error_ps $ok]
    }
    return $rows
}

# Whether every figure of a second deck lies within the constraint bound
# of the product's search, and one report line per figure. Each figure
# names its row, arc, table, criterion, point and the deck's slews that
# locate it in the product's results.
proc ::imarga::crosscheck::figure_lines {context product_results second figures time} {
    set product {}
    foreach figure $figures {
        lassign $figure - arc table criterion
        dict set product $arc $table $criterion [::imarga::within_job $context {
            ::imarga::crosscheck::product_figure [dict get $product_results $arc] $figure $second
        }]
    }
    set rows [::imarga::within_job $context {
        ::imarga::crosscheck::constraint_rows $product [dict get $second values] $time $figures
    }]
    set pass 1
    set lines {}
    foreach row $rows {
        lassign $row label product_value second_value error_ps ok
        set pass [expr {$pass && $ok}]
        lappend lines [format "%-40s %12.6g %12.6g %6.2fps %s" "$label (ns)" \
            $product_value $second_value $error_ps [expr {$ok ? "pass" : "MISS"}]]
    }
    return [list $pass $lines]
}

# ==========================================================================
# Inverted output
# ==========================================================================

# The slew and load of the Q_N deck's grid point, in library units
proc ::imarga::crosscheck::inverted_grid_point {context} {
    variable inverted_point
    lassign $inverted_point slew_index load_index
    set slew [lindex [::imarga::kit::slews $context] $slew_index]
    set load [lindex [::imarga::kit::loads $context] $load_index]
    if {$slew eq "" || $load eq ""} {
        ::imarga::fail $context "the Q_N deck's grid point {$inverted_point} lies off the kit's grid"
    }
    return [list $slew $load]
}

# Runs the Q_N deck. Returns its slew and load in library units, its
# values by timing type and table in the library's time unit and its wall
# time in seconds.
proc ::imarga::crosscheck::inverted_output {context header} {
    ::imarga::crosscheck::second_header $context $header "Q_N"
    foreach {name level} {slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
                          slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80} {
        if {[dict get $header $name] != $level} {
            ::imarga::fail $context "the Q_N deck takes $name $level, the header has\
                [dict get $header $name]"
        }
    }
    set units [::imarga::header::units $header]
    set time [dict get $units time]
    lassign [::imarga::crosscheck::inverted_grid_point $context] slew load

    # The deck's events lie at least 1.5 ns apart, which leaves room for
    # ramps of up to 0.5 ns only.
    set ramp [expr {$slew * $time * [::imarga::header::ramp_per_slew $header]}]
    if {$ramp > 0.5e-9} {
        ::imarga::fail $context "the Q_N deck takes ramps up to 0.5 ns, the point's slew\
            $slew gives [::imarga::format_number $ramp] s"
    }
    set extra [dict create \
        inverted_output [dict get $context cell_data inverted_output] \
        slew            [::imarga::format_number [expr {$slew * $time}]] \
        ramp            [::imarga::format_number $ramp] \
        inverted_load   [::imarga::format_number [expr {$load * [dict get $units capacitance]}]]]
    lassign [::imarga::crosscheck::second_deck $context $header inverted_output_second.sp \
        inverted_output $extra] results seconds
    set values [::imarga::crosscheck::inverted_second $context $results \
        [dict get $context vdd] [dict get $header slew_derate_from_library] $time]
    return [dict create slew $slew load $load values $values seconds $seconds]
}

# The Q_N deck's values by timing type and table, in the library's time
# unit, after its levels of Q_N and Q are checked against their rails.
proc ::imarga::crosscheck::inverted_second {context results vdd derate time} {
    variable inverted_figures
    variable inverted_levels
    set globals [dict get $results globals]
    set expected {}
    set index 0
    foreach level $inverted_levels {
        incr index
        dict set expected qn_level_$index $level
        dict set expected q_level_$index [expr {1 - $level}]
    }
    ::imarga::measure::check_states $context "the Q_N deck" $vdd $globals $expected \
        $::imarga::measure::settled_tolerance

    set values {}
    foreach figure $inverted_figures {
        lassign $figure - timing_type table names kind
        set value 0.0
        foreach name $names {
            if {![dict exists $globals $name]} {
                ::imarga::fail $context "the Q_N deck reported no $name"
            }
            set time_value [dict get $globals $name]
            if {![::imarga::is_number $time_value] || $time_value <= 0} {
                ::imarga::fail $context "the Q_N deck gave $name '$time_value', not a positive time"
            }
            set value [expr {max($value, $time_value)}]
        }
        if {$kind eq "transition"} {
            set value [expr {$value / $derate}]
        }
        dict set values "$timing_type $table" [expr {$value / $time}]
    }
    return $values
}

# The Liberty's Q_N values at one grid point, read without interpolation.
# Pins maps the roles clock, clear and inverted_output to pin names.
proc ::imarga::crosscheck::liberty_inverted {library cell pins slew load} {
    variable inverted_figures
    set values {}
    foreach figure $inverted_figures {
        lassign $figure role timing_type table
        set arc [::imarga::libread::arc_table $library $cell [dict get $pins inverted_output] \
            [dict get $pins $role] $timing_type $table]
        set row [::imarga::crosscheck::axis_index [dict get $arc index_1] $slew]
        set column [::imarga::crosscheck::axis_index [dict get $arc index_2] $load]
        set value [lindex [dict get $arc rows] $row $column]
        if {![::imarga::is_number $value]} {
            error "imarga: $timing_type $table of [dict get $pins inverted_output] at\
                ($slew, $load) is '$value', not a number"
        }
        dict set values "$timing_type $table" $value
    }
    return $values
}

# Rows of timing type and table, Liberty value, second value, error in
# percent and pass for every arc of Q_N. Both sides are dictionaries of
# timing type and table in one unit, and must hold every value.
proc ::imarga::crosscheck::inverted_rows {liberty second} {
    variable inverted_figures
    variable inverted_bound_pct
    set keys [lmap figure $inverted_figures {lrange $figure 1 2}]
    return [::imarga::crosscheck::percent_rows $keys $liberty $second $inverted_bound_pct]
}

# Rows of key, Liberty value, second value, error in percent and pass
# within the bound for every key. Both sides are dictionaries in one unit,
# and must hold every value.
proc ::imarga::crosscheck::percent_rows {keys liberty second bound_pct} {
    set rows {}
    foreach key $keys {
        foreach {side values} [list Liberty $liberty second $second] {
            if {![dict exists $values $key]} {
                error "imarga: the $side side has no $key"
            }
            if {![::imarga::is_number [dict get $values $key]]} {
                error "imarga: $key on the $side side is '[dict get $values $key]', not a number"
            }
        }
        set liberty_value [dict get $liberty $key]
        set second_value [dict get $second $key]
        if {$second_value == 0} {
            error "imarga: the second side gave zero for $key"
        }
        set percent [expr {100.0 * ($liberty_value - $second_value) / abs($second_value)}]
        lappend rows [list $key $liberty_value $second_value $percent \
            [expr {abs($percent) <= $bound_pct}]]
    }
    return $rows
}

# ==========================================================================
# Latch
# ==========================================================================

# Runs the latch deck. Returns its slews and load in library units, its
# offsets by arc, table and criterion and its D to Q delays by table in
# the library's time unit, its transients and its wall time in seconds.
proc ::imarga::crosscheck::latch {context header} {
    ::imarga::crosscheck::second_header $context $header "latch"
    set time [dict get [::imarga::header::units $header] time]
    lassign [::imarga::crosscheck::second_deck $context $header latch_second.sp latch] \
        results seconds
    set second [::imarga::crosscheck::latch_second $context $results $time]
    dict set second load [lindex [::imarga::kit::loads $context] 0]
    dict set second seconds $seconds
    return $second
}

# The latch deck's slews, offsets, delays and transients from its results
proc ::imarga::crosscheck::latch_second {context results time} {
    variable latch_figures
    variable latch_delays
    set delays {}
    foreach {table name} $latch_delays {
        set delay [::imarga::ngspice::value $context $results data_q $name]
        if {$delay <= 0} {
            ::imarga::fail $context "the latch deck gave $name $delay s, not a positive time"
        }
        dict set delays $table [expr {$delay / $time}]
    }
    set second [::imarga::crosscheck::figure_values $context $results $latch_figures \
        {gate_slew data_slew pulse_slew} $time data_q]
    dict set second delays $delays
    return $second
}

# The Liberty's D to Q delays by table at a slew and load in library
# units, by bilinear lookup as static timing reads them. A point off the
# grid's span would be extrapolated, so it fails.
proc ::imarga::crosscheck::liberty_latch_delays {library cell pins slew load} {
    variable latch_delays
    set values {}
    foreach {table -} $latch_delays {
        set arc [::imarga::libread::arc_table $library $cell [dict get $pins output] \
            [dict get $pins data] combinational $table]
        foreach axis {index_1 index_2} point [list $slew $load] {
            set values_on_axis [dict get $arc $axis]
            if {$point < [lindex $values_on_axis 0] || $point > [lindex $values_on_axis end]} {
                error "imarga: $point lies outside the $table $axis {$values_on_axis}"
            }
        }
        dict set values $table [::imarga::table::lookup2 [dict get $arc index_1] \
            [dict get $arc index_2] [dict get $arc rows] $slew $load]
    }
    return $values
}

# Report lines of the latch deck: D to Q against the written Liberty's
# values, given at the deck's point, and the constraints against the
# product's search results by arc. Returns the pass and the lines.
proc ::imarga::crosscheck::latch_lines {context header product_results liberty} {
    variable latch_figures
    variable point_slew
    set cell [dict get $context cell_data]
    set time [dict get [::imarga::header::units $header] time]
    set second [::imarga::crosscheck::latch $context $header]
    if {abs([dict get $second data_slew] - $point_slew) > 1e-6 * $point_slew} {
        ::imarga::fail $context "the latch deck ran D at slew [dict get $second data_slew],\
            the Liberty was read at $point_slew"
    }
    set pass 1
    set lines {}

    # D to Q against the written Liberty
    set rows [::imarga::within_job $context {
        ::imarga::crosscheck::latch_delay_rows $liberty [dict get $second delays]
    }]
    foreach row $rows {
        lassign $row table liberty_value second_value percent ok
        set pass [expr {$pass && $ok}]
        lappend lines [format "%-40s %12.6g %12.6g %7.2f%% %s" \
            "[dict get $cell data]->[dict get $cell output] $table (ns)" \
            $liberty_value $second_value $percent [expr {$ok ? "pass" : "MISS"}]]
    }

    # constraints against the product's search
    lassign [::imarga::crosscheck::figure_lines $context $product_results $second $latch_figures $time] \
        ok figure_lines
    set pass [expr {$pass && $ok}]
    lappend lines {*}$figure_lines
    lappend lines [format "%s->%s, setup, hold and %s pulse at %s slew %g ns, %s slew %g ns,\
        pulse slew %g ns, %s load %g %s: %d transients, %.1f s" \
        [dict get $cell data] [dict get $cell output] [dict get $cell clock] \
        [dict get $cell clock] [dict get $second gate_slew] [dict get $cell data] [dict get $second data_slew] \
        [dict get $second pulse_slew] [dict get $cell output] [dict get $second load] \
        [lindex [dict get $header capacitive_load_unit] 1] \
        [dict get $second transients] [dict get $second seconds]]
    return [list $pass $lines]
}

# Rows of table, Liberty value, second value, error in percent and pass
# for D to Q rise and fall
proc ::imarga::crosscheck::latch_delay_rows {liberty second} {
    variable latch_delays
    variable latch_delay_bound_pct
    return [::imarga::crosscheck::percent_rows [dict keys $latch_delays] $liberty $second \
        $latch_delay_bound_pct]
}

# ==========================================================================
# Scan flop
# ==========================================================================

# Runs the scan deck. Returns its slews in library units, its offsets and
# widths by arc, table and criterion in the library's time unit, its
# transients and its wall time in seconds.
proc ::imarga::crosscheck::scan {context header} {
    ::imarga::crosscheck::second_header $context $header "scan"
    set time [dict get [::imarga::header::units $header] time]
    lassign [::imarga::crosscheck::second_deck $context $header scan_second.sp scan] \
        results seconds
    set second [::imarga::crosscheck::scan_second $context $results $time]
    dict set second seconds $seconds
    return $second
}

# The scan deck's slews, offsets, widths and transients from its results
proc ::imarga::crosscheck::scan_second {context results time} {
    variable scan_figures
    return [::imarga::crosscheck::figure_values $context $results $scan_figures \
        {clock_slew data_slew pulse_slew} $time]
}

# Report lines of the scan deck against the product's search results by
# arc. Returns the pass and the lines.
proc ::imarga::crosscheck::scan_lines {context header product_results} {
    variable scan_figures
    set cell [dict get $context cell_data]
    set time [dict get [::imarga::header::units $header] time]
    set second [::imarga::crosscheck::scan $context $header]
    lassign [::imarga::crosscheck::figure_lines $context $product_results $second $scan_figures $time] \
        pass lines
    lappend lines [format "setup and hold of %s, %s and %s and the %s pulse at clock slew %g ns,\
        data slew %g ns, pulse slew %g ns: %d transients, %.1f s" \
        [dict get $cell data] [dict get $cell scan_data] [dict get $cell scan_enable] \
        [dict get $cell clock] [dict get $second clock_slew] [dict get $second data_slew] \
        [dict get $second pulse_slew] [dict get $second transients] [dict get $second seconds]]
    return [list $pass $lines]
}

# ==========================================================================
# Pin energy bench
# ==========================================================================

# Decks of the bench by cell template
variable ::imarga::crosscheck::energy_decks {
    flop_clear energy_second.sp
    flop_scan  energy_scan_second.sp
}

# Piecewise-linear points of every input over the steps, step k starting
# its edges at k periods, each a full-swing ramp, and the measured steps
# as {step role direction levels}, levels being the inputs before the edge
proc ::imarga::crosscheck::energy_steps {start steps period ramp vdd} {
    set levels $start
    set points {}
    dict for {role level} $start {
        dict set points $role [list 0 [expr {$level * $vdd}]]
    }
    set measured {}
    set k 0
    foreach {moves mark} $steps {
        incr k
        if {$mark ni {measure -}} {
            error "imarga: energy step $k is marked '$mark', not measure or -"
        }
        if {$mark eq "measure" && [dict size $moves] != 1} {
            error "imarga: measured energy step $k moves [dict size $moves] inputs, not one"
        }
        set before $levels
        set time [expr {$k * $period}]
        dict for {role level} $moves {
            if {![dict exists $levels $role]} {
                error "imarga: energy step $k moves '$role', which is no input"
            }
            if {[dict get $levels $role] == $level} {
                error "imarga: energy step $k leaves $role at $level"
            }
            dict lappend points $role $time [expr {(1 - $level) * $vdd}] [expr {$time + $ramp}] [expr {$level * $vdd}]
            dict set levels $role $level
            if {$mark eq "measure"} {
                lappend measured [list $k $role [expr {$level ? "rise" : "fall"}] $before]
            }
        }
    }
    return [list $points $measured [expr {$k + 1}]]
}

# Measure lines of the bench: per measured step the supply charge over its
# period, and the quiet current and every output's level at the end of the
# settled half before its start and before the next step's
proc ::imarga::crosscheck::energy_measures {measured outputs period quiet} {
    set lines {}
    set windows {}
    foreach entry $measured {
        set k [lindex $entry 0]
        set start [expr {$k * $period}]
        lappend lines [format "meas tran qs_%d integ i(vsupply) from=%.9e to=%.9e" $k $start [expr {$start + $period}]]
        lappend windows $k [expr {$k + 1}]
    }
    foreach k [lsort -integer -unique $windows] {
        set start [expr {$k * $period}]
        lappend lines [format "meas tran il_%d avg i(vsupply) from=%.9e to=%.9e" $k [expr {$start - $quiet}] $start]
        foreach {prefix pin} $outputs {
            lappend lines [format "meas tran %s_%d find v(%s) at=%.9e" $prefix $k $pin $start]
        }
    }
    set names [lmap line $lines {lindex $line 2}]
    foreach name $names {
        lappend lines "echo \"$name = \$&$name\""
    }
    return [join $lines \n]
}

# Edge energies of the bench's results, in joules, each as {step role
# direction state energy switched}, where state holds the inputs' and the
# outputs' levels before the edge (output, inverted_output) and switched
# the outputs that moved. The load's CV2 of each rising output is taken
# out, as the output arcs take it out.
proc ::imarga::crosscheck::energy_values {context measured values period vdd loads} {
    set result {}
    foreach entry $measured {
        lassign $entry k role direction before
        foreach name [list qs_$k il_$k il_[expr {$k + 1}]] {
            if {![dict exists $values $name] || ![::imarga::is_number [dict get $values $name]]} {
                ::imarga::fail $context "energy step $k has no value of $name"
            }
        }
        set state $before
        set switched {}
        set load_energy 0.0
        foreach {prefix output} {q output qn inverted_output} {
            if {![dict exists $loads $output]} {
                continue
            }
            set levels {}
            foreach window [list $k [expr {$k + 1}]] {
                set name ${prefix}_$window
                if {![dict exists $values $name] || ![::imarga::is_number [dict get $values $name]]} {
                    ::imarga::fail $context "energy step $k has no value of $name"
                }
                set value [dict get $values $name]
                set level [expr {$value > $vdd / 2.0}]
                if {abs($value - $level * $vdd) > $::imarga::measure::settled_tolerance * $vdd} {
                    ::imarga::fail $context "energy step $k: $name is $value V, off its rail"
                }
                lappend levels $level
            }
            dict set state $output [lindex $levels 0]
            if {[lindex $levels 0] != [lindex $levels 1]} {
                lappend switched $output
                if {[lindex $levels 1]} {
                    set load_energy [expr {$load_energy + [dict get $loads $output] * $vdd * $vdd}]
                }
            }
        }
        set charge [expr {-[dict get $values qs_$k]}]
        set leakage [expr {-([dict get $values il_$k] + [dict get $values il_[expr {$k + 1}]]) / 2.0}]
        lappend result [list $k $role $direction $state \
            [expr {$vdd * ($charge - $leakage * $period) - $load_energy}] $switched]
    }
    return $result
}

# Whether a when condition of the written Liberty holds in a state of pin
# names and levels. The writer gives conjunctions of pins and negated pins
# only, so any other form stops.
proc ::imarga::crosscheck::when_holds {when state} {
    if {![regexp {^!?[A-Za-z_][A-Za-z0-9_]*(&!?[A-Za-z_][A-Za-z0-9_]*)*$} $when]} {
        error "imarga: the when condition \"$when\" is not a conjunction of pins"
    }
    foreach term [split $when &] {
        set pin [string trimleft $term !]
        if {![dict exists $state $pin]} {
            error "imarga: the when condition \"$when\" names $pin, which the state does not give"
        }
        if {[dict get $state $pin] != ([string index $term 0] ne "!")} {
            return 0
        }
    }
    return 1
}

# The Liberty's energy of one edge as read by its when conditions in the
# state before the edge, at a grid point read without interpolation: the
# pin's internal_power groups that hold, and each switched output's arc
# from that pin. Returns the energy and the number of the pin's groups
# that held.
proc ::imarga::crosscheck::liberty_edge {library cell pin direction state switched slew loads} {
    set cell_group [::imarga::libread::child $library cell $cell]
    set table [expr {$direction eq "rise" ? "rise_power" : "fall_power"}]
    set energy 0.0
    set held 0
    foreach group [::imarga::libread::children [::imarga::libread::child $cell_group pin $pin] internal_power] {
        set attributes [dict get $group attributes]
        if {[lsearch -exact [lmap {key -} $attributes {set key}] related_pin] >= 0} {
            continue
        }
        if {[lsearch -exact [lmap {key -} $attributes {set key}] when] >= 0
                && ![::imarga::crosscheck::when_holds [::imarga::libread::attribute $group when] $state]} {
            continue
        }
        set values [::imarga::libread::table $library [::imarga::libread::child $group $table]]
        set value [lindex [dict get $values rows] [::imarga::crosscheck::axis_index [dict get $values index_1] $slew]]
        set energy [expr {$energy + $value}]
        incr held
    }
    foreach output $switched {
        set rising [expr {![dict get $state $output]}]
        set arcs 0
        foreach group [::imarga::libread::children [::imarga::libread::child $cell_group pin $output] internal_power] {
            if {[::imarga::libread::attribute $group related_pin] ne $pin} {
                continue
            }
            set attributes [dict get $group attributes]
            if {[lsearch -exact [lmap {key -} $attributes {set key}] when] >= 0
                    && ![::imarga::crosscheck::when_holds [::imarga::libread::attribute $group when] $state]} {
                continue
            }
            set values [::imarga::libread::table $library \
                [::imarga::libread::child $group [expr {$rising ? "rise_power" : "fall_power"}]]]
            set value [lindex [dict get $values rows] \
                [::imarga::crosscheck::axis_index [dict get $values index_1] $slew] \
                [::imarga::crosscheck::axis_index [dict get $values index_2] [dict get $loads $output]]]
            set energy [expr {$energy + $value}]
            incr arcs
        }
        if {$arcs != 1} {
            error "imarga: $cell has $arcs internal_power arcs from $pin to $output that hold, not one"
        }
    }
    return [list $energy $held]
}

# One row of the bench from energies in fJ: label, Liberty and direct
# energy, error in fJ and pass. The Liberty may fall short by the bound
# and exceed the direct run by the method's grouping factor, each at least
# by the floor.
proc ::imarga::crosscheck::energy_row {label liberty direct} {
    variable energy_short_pct
    variable energy_floor_fj
    if {![::imarga::is_number $liberty] || ![::imarga::is_number $direct]} {
        error "imarga: $label: energies '$liberty' and '$direct' are not both numbers"
    }
    set short [expr {max($energy_short_pct / 100.0 * abs($direct), $energy_floor_fj)}]
    set over [expr {max(($::imarga::power::factor - 1.0) * abs($direct), $energy_floor_fj)}]
    set error [expr {$liberty - $direct}]
    return [list $label $liberty $direct $error [expr {$error >= -$short && $error <= $over}]]
}

# A row's label, the edge and the state before it in pin names
proc ::imarga::crosscheck::energy_label {cell role direction state switched} {
    set terms {}
    foreach key {clear scan_enable data scan_data clock output} {
        if {$key ne $role && [dict exists $cell $key] && [dict exists $state $key]} {
            lappend terms "[dict get $cell $key] [expr {[dict get $state $key] ? "high" : "low"}]"
        }
    }
    set label "[dict get $cell $role] $direction, [join $terms {, }]"
    if {[dict get $cell output] in [lmap output $switched {dict get $cell $output}]} {
        append label ", Q [dict get $state output] to [expr {![dict get $state output]}]"
    }
    return $label
}

# Runs the bench and judges every measured edge against the written
# Liberty. Returns pass and the report lines.
proc ::imarga::crosscheck::energy {context header library} {
    variable energy_point
    variable energy_start
    variable energy_sequences
    variable energy_decks
    variable energy_short_pct
    variable energy_floor_fj
    set template [dict get $context cell_data template]
    if {![dict exists $energy_sequences $template]} {
        ::imarga::fail $context "no pin energy bench for template '$template'"
    }
    set cell [dict get $context cell_data]
    set units [::imarga::header::units $header]
    set vdd [dict get $context vdd]
    lassign $energy_point slew_index load_index
    set slew [lindex [::imarga::kit::slews $context] $slew_index]
    set load [lindex [::imarga::kit::loads $context] $load_index]
    set smallest [lindex [::imarga::kit::loads $context] 0]
    if {$slew eq "" || $load eq ""} {
        ::imarga::fail $context "the energy bench's grid point {$energy_point} lies off the kit's grid"
    }
    set ramp [expr {$slew * [dict get $units time] * [::imarga::header::ramp_per_slew $header]}]
    set settle [dict get $context corner_data settle]
    set period [expr {2.0 * $ramp + $settle}]
    lassign [::imarga::within_job $context {
        ::imarga::crosscheck::energy_steps [dict get $energy_start $template] \
            [dict get $energy_sequences $template] $period $ramp $vdd
    }] points measured steps

    # roles and loads of the outputs
    set capacitance [dict get $units capacitance]
    set outputs [list q [dict get $cell output]]
    set loads [dict create output [expr {$load * $capacitance}]]
    set liberty_loads [dict create [dict get $cell output] $load]
    set inverted_load ""
    if {[dict exists $cell inverted_output]} {
        lappend outputs qn [dict get $cell inverted_output]
        dict set loads inverted_output [expr {$smallest * $capacitance}]
        dict set liberty_loads [dict get $cell inverted_output] $smallest
        set inverted_load "cqn [dict get $cell inverted_output] 0 [::imarga::format_number [expr {$smallest * $capacitance}]]"
    }
    set extra [dict create \
        load          [::imarga::format_number [expr {$load * $capacitance}]] \
        print_step    [dict get $context kit_data print_step] \
        max_step      [dict get $context kit_data max_step] \
        stop          [::imarga::format_number [expr {($steps + 1) * $period}]] \
        measures      [::imarga::crosscheck::energy_measures $measured $outputs $period [expr {$settle / 2.0}]]]
    if {$template eq "flop_clear"} {
        dict set extra inverted_load $inverted_load
    }
    dict for {role list} $points {
        dict set extra ${role}_points [join [lmap value $list {format %.9e $value}]]
    }
    lassign [::imarga::crosscheck::second_deck $context $header [dict get $energy_decks $template] \
        energy $extra] results seconds
    set edges [::imarga::crosscheck::energy_values $context $measured [dict get $results globals] \
        $period $vdd $loads]

    set pass 1
    set lines {}
    set unit [dict get $units energy]
    foreach edge $edges {
        lassign $edge k role direction state energy switched
        set pin_state {}
        dict for {key level} $state {
            dict set pin_state [dict get $cell $key] $level
        }
        lassign [::imarga::within_job $context {
            ::imarga::crosscheck::liberty_edge $library [dict get $context cell] [dict get $cell $role] \
                $direction $pin_state [lmap output $switched {dict get $cell $output}] $slew $liberty_loads
        }] liberty held
        set label [::imarga::crosscheck::energy_label $cell $role $direction $state $switched]
        lassign [::imarga::crosscheck::energy_row $label [expr {$liberty * $unit / 1e-15}] \
            [expr {$energy / 1e-15}]] - liberty_fj direct_fj error ok
        set pass [expr {$pass && $ok}]
        set note [expr {$held == 1 ? "" : " ($held groups hold)"}]
        lappend lines [format "%-60s %9.3f %9.3f %+8.3f %s%s" "$label (fJ)" \
            $liberty_fj $direct_fj $error [expr {$ok ? "pass" : "MISS"}] $note]
    }
    lappend lines [format "pin energies at slew %g ns, %s at %g %s (short by at most %g %% or %g fJ, over by\
        at most %g times or %g fJ): 1 transient of %d steps, %.1f s" $slew [dict get $cell output] $load \
        [lindex [dict get $header capacitive_load_unit] 1] $energy_short_pct $energy_floor_fj \
        $::imarga::power::factor $energy_floor_fj $steps $seconds]
    return [list $pass $lines]
}

# ==========================================================================
# Comparison with the written Liberty
# ==========================================================================

proc ::imarga::crosscheck::agree {liberty second} {
    variable bound_pct
    if {$second == 0} {
        error "imarga: the second method gave zero"
    }
    set percent [expr {100.0 * ($liberty - $second) / abs($second)}]
    return [list $percent [expr {abs($percent) <= $bound_pct}]]
}

proc ::imarga::crosscheck::when {state} {
    return [join [lmap {pin level} $state {expr {$level ? $pin : "!$pin"}}] &]
}

# The product's constraints come from the stages of the written tables or,
# with source point_, from the point stages, which search the second decks'
# point alone for a corner whose Liberty has no constraint tables.
proc ::imarga::crosscheck::run {context liberty_path {source ""}} {
    variable bound_pct
    variable bias_steps
    set constraint_bound_pct $::imarga::check::bound_pct
    set constraint_bound_ps  $::imarga::check::bound_ps
    variable constraint_cases
    variable constraint_criteria
    variable recovery_pulse_figures
    variable inverted_bound_pct
    variable inverted_figures
    variable latch_figures
    variable latch_delay_bound_pct
    variable scan_figures
    variable point_slew
    if {![file exists $liberty_path]} {
        ::imarga::fail $context "Liberty $liberty_path is missing"
    }
    set template [dict get $context cell_data template]
    switch -- $template {
        flop_clear {
            set arcs [concat [lmap {arc table point} $constraint_cases {set arc}] \
                [lmap figure $recovery_pulse_figures {lindex $figure 1}]]
        }
        latch {
            set arcs [lmap figure $latch_figures {lindex $figure 1}]
        }
        flop_scan {
            set arcs [lmap figure $scan_figures {lindex $figure 1}]
        }
        default {
            ::imarga::fail $context "no second methods for template '$template'"
        }
    }
    set product_results {}
    foreach arc [lsort -unique $arcs] {
        set path [file join [::imarga::measure::run_folder [dict replace $context stage $source$arc]] results.tcl]
        if {![file exists $path]} {
            ::imarga::fail $context "no $arc results at $path"
        }
        dict set product_results $arc [::imarga::read_file $path]
    }
    set header [::imarga::measure::header $context]
    set units [::imarga::header::units $header]
    set time [dict get $units time]
    set library [::imarga::libread::parse [::imarga::read_file $liberty_path] $liberty_path]
    set cell_group [::imarga::libread::child $library cell [dict get $context cell]]
    set cell [dict get $context cell_data]

    # Q_N's tables at the deck's grid point, read before any session
    set inverted [dict exists $cell inverted_output]
    if {$inverted} {
        lassign [::imarga::crosscheck::inverted_grid_point $context] inverted_slew inverted_load
        set inverted_liberty [::imarga::within_job $context {
            ::imarga::crosscheck::liberty_inverted $library [dict get $context cell] $cell \
                $inverted_slew $inverted_load
        }]
    }

    # the latch's D to Q at its deck's point, read before any session
    if {$template eq "latch"} {
        set latch_liberty [::imarga::within_job $context {
            ::imarga::crosscheck::liberty_latch_delays $library [dict get $context cell] $cell \
                $point_slew [lindex [::imarga::kit::loads $context] 0]
        }]
    }

    set pass 1
    set title "second methods for [dict get $context cell] at [dict get $context corner]\
        (bound $bound_pct %, constraints $constraint_bound_pct % or $constraint_bound_ps ps"
    if {$inverted} {
        append title ", [dict get $cell inverted_output] $inverted_bound_pct %"
    }
    if {$template eq "latch"} {
        append title ", [dict get $cell data]->[dict get $cell output] $latch_delay_bound_pct %"
    }
    set lines [list "$title)"]
    if {$source ne ""} {
        lappend lines "constraints of the product from its search at this point alone (stages ${source}ARC),\
            because this corner's Liberty has no constraint tables"
    }
    lappend lines [format "%-40s %12s %12s %8s %s" figure Liberty second error result]

    # data pin capacitance, charge over swing against small signal
    set pin_group [::imarga::libread::child $cell_group pin [dict get $cell data]]
    set liberty_capacitance [expr {([::imarga::libread::attribute $pin_group rise_capacitance]
        + [::imarga::libread::attribute $pin_group fall_capacitance]) / 2.0}]
    set second [expr {[::imarga::crosscheck::capacitance $context $header] / [dict get $units capacitance]}]
    lassign [::imarga::crosscheck::agree $liberty_capacitance $second] percent ok
    set pass [expr {$pass && $ok}]
    lappend lines [format "%-40s %12.6g %12.6g %7.2f%% %s" "[dict get $cell data] capacitance ([lindex [dict get $header capacitive_load_unit] 1]), AC over $bias_steps biases" \
        $liberty_capacitance $second $percent [expr {$ok ? "pass" : "MISS"}]]

    # leakage, operating point against transient average
    set states {}
    foreach group [::imarga::libread::children $cell_group leakage_power] {
        dict set states [::imarga::libread::attribute $group when] [::imarga::libread::attribute $group value]
    }
    foreach entry [::imarga::crosscheck::leakage $context $header] {
        lassign $entry state watts
        set when [::imarga::crosscheck::when $state]
        if {![dict exists $states $when]} {
            ::imarga::fail $context "Liberty has no leakage_power when \"$when\""
        }
        set second [expr {$watts / [dict get $units power]}]
        lassign [::imarga::crosscheck::agree [dict get $states $when] $second] percent ok
        set pass [expr {$pass && $ok}]
        lappend lines [format "%-40s %12.6g %12.6g %7.2f%% %s" "leakage $when ([string trimleft [dict get $header leakage_power_unit] 1]), transient" \
            [dict get $states $when] $second $percent [expr {$ok ? "pass" : "MISS"}]]
    }

    # CLK's edges in every state, and the scan flop's SCE with CLK high,
    # against the Liberty as read by its when conditions
    if {$template in {flop_clear flop_scan}} {
        lassign [::imarga::crosscheck::energy $context $header $library] ok energy_lines
        set pass [expr {$pass && $ok}]
        lappend lines {*}$energy_lines
    }

    # D to Q, setup, hold and the GATE pulse, against the latch deck
    if {$template eq "latch"} {
        lassign [::imarga::crosscheck::latch_lines $context $header $product_results $latch_liberty] \
            ok latch_lines
        set pass [expr {$pass && $ok}]
        lappend lines {*}$latch_lines "result: [expr {$pass ? "pass" : "MISS"}]"
        return [dict create pass $pass text [join $lines \n]]
    }

    # setup and hold of every mux pin and the CLK pulses, against the scan deck
    if {$template eq "flop_scan"} {
        lassign [::imarga::crosscheck::scan_lines $context $header $product_results] ok scan_lines
        set pass [expr {$pass && $ok}]
        lappend lines {*}$scan_lines "result: [expr {$pass ? "pass" : "MISS"}]"
        return [dict create pass $pass text [join $lines \n]]
    }

    # setup and hold, the product's search against the second deck
    set search [::imarga::crosscheck::setup_hold $context $header]
    set product {}
    foreach {arc table -} $constraint_cases {
        foreach criterion $constraint_criteria {
            dict set product $arc $table $criterion [::imarga::within_job $context {
                ::imarga::crosscheck::product_constraint [dict get $product_results $arc] \
                    [dict get $search clock_slew] [dict get $search data_slew] $table $criterion
            }]
        }
    }
    set rows [::imarga::within_job $context {
        ::imarga::crosscheck::constraint_rows $product [dict get $search values] $time
    }]
    foreach row $rows {
        lassign $row label product_value second_value error_ps ok
        set pass [expr {$pass && $ok}]
        lappend lines [format "%-40s %12.6g %12.6g %6.2fps %s" "$label (ns)" \
            $product_value $second_value $error_ps [expr {$ok ? "pass" : "MISS"}]]
    }
    lappend lines [format "setup and hold at clock slew %g ns, data slew %g ns: %d transients, %.1f s" \
        [dict get $search clock_slew] [dict get $search data_slew] \
        [dict get $search transients] [dict get $search seconds]]

    # recovery, removal and pulse widths, the product's search against the second deck
    set pulses [::imarga::crosscheck::recovery_pulse $context $header]
    lassign [::imarga::crosscheck::figure_lines $context $product_results $pulses \
        $recovery_pulse_figures $time] ok figure_lines
    set pass [expr {$pass && $ok}]
    lappend lines {*}$figure_lines
    lappend lines [format "recovery, removal and pulse width at clock slew %g ns, RESET_B slew %g ns,\
        pulse slew %g ns: %d transients, %.1f s" \
        [dict get $pulses clock_slew] [dict get $pulses clear_slew] [dict get $pulses pulse_slew] \
        [dict get $pulses transients] [dict get $pulses seconds]]

    # Q_N's delays and transitions, the written Liberty against the second deck
    if {$inverted} {
        set inverted_second [::imarga::crosscheck::inverted_output $context $header]
        set rows [::imarga::within_job $context {
            ::imarga::crosscheck::inverted_rows $inverted_liberty [dict get $inverted_second values]
        }]
        foreach row $rows figure $inverted_figures {
            lassign $row - liberty_value second_value percent ok
            lassign $figure role - table
            set pass [expr {$pass && $ok}]
            set label "[dict get $cell $role]->[dict get $cell inverted_output] $table (ns)"
            lappend lines [format "%-40s %12.6g %12.6g %7.2f%% %s" $label \
                $liberty_value $second_value $percent [expr {$ok ? "pass" : "MISS"}]]
        }
        lappend lines [format "%s at slew %g ns, load %g %s, %s at the smallest load: 1 transient, %.1f s" \
            [dict get $cell inverted_output] [dict get $inverted_second slew] \
            [dict get $inverted_second load] [lindex [dict get $header capacitive_load_unit] 1] \
            [dict get $cell output] [dict get $inverted_second seconds]]
    }
    lappend lines "result: [expr {$pass ? "pass" : "MISS"}]"
    return [dict create pass $pass text [join $lines \n]]
}
