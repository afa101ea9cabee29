# ==========================================================================
# constraint.test  Stimulus, criteria and the point and grid searches
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

# Times in ns and levels in V, in the order of the points.
proc ns {points} {
    return [lmap {time value} $points {list [format %.4f [expr {$time * 1e9}]] [format %.4f $value]}]
}

# ==========================================================================
# Stimulus
# ==========================================================================

test constraint-1.1 {a rising ramp is centred on its threshold crossing} -body {
    ns [::imarga::constraint::pwl 0 {{1e-9 rise 0.5e-9}} 1.0 0.5 0.5]
} -result {{0.0000 0.0000} {0.7500 0.0000} {1.2500 1.0000}}

test constraint-1.2 {a falling ramp crosses its own threshold at t50} -body {
    # 30 % fall threshold: the ramp has fallen 70 % of 1 ns when it crosses
    ns [::imarga::constraint::pwl 1 {{2e-9 fall 1e-9}} 1.0 0.5 0.3]
} -result {{0.0000 1.0000} {1.3000 1.0000} {2.3000 0.0000}}

test constraint-1.3 {a pulse shorter than its ramps is cut where they meet} -body {
    # rise from 0.75 ns, fall from 0.95 ns, both over 0.5 ns: they meet at
    # 1.1 ns and 0.7 V, and the fall ends at 1.45 ns
    ns [::imarga::constraint::pwl 0 {{1.2e-9 fall 0.5e-9} {1.0e-9 rise 0.5e-9}} 1.0 0.5 0.5]
} -result {{0.0000 0.0000} {0.7500 0.0000} {1.1000 0.7000} {1.4500 0.0000}}

test constraint-1.4 {an edge that does not change the level fails} -body {
    ::imarga::constraint::pwl 1 {{1e-9 rise 0.5e-9}} 1.0 0.5 0.5
} -returnCodes error -match glob -result {*does not change level 1*}

test constraint-1.5 {an edge that starts before time 0 fails} -body {
    ::imarga::constraint::pwl 0 {{0.2e-9 rise 0.5e-9}} 1.0 0.5 0.5
} -returnCodes error -match glob -result {*starts at or before time 0*}

# ==========================================================================
# Scenarios
# ==========================================================================

proc event_edges {arc table offset} {
    set scenario [::imarga::constraint::scenario flop_clear $arc $table $offset 0.2e-9 0.3e-9 0.02e-9 2e-9]
    set clock [lindex [dict get $scenario edges clock] end]
    set pin [dict get [::imarga::constraint::arc flop_clear $arc] pin]
    set constrained [lindex [dict get $scenario edges $pin] end]
    return [list [format %.1f [expr {([lindex $clock 0] - [lindex $constrained 0]) * 1e12}]] \
        [lindex $constrained 1] [dict get $scenario before] [dict get $scenario after] \
        [expr {[dict get $scenario check] < [lindex $clock 0] - 0.5 * 0.2e-9
               && [dict get $scenario check] < [lindex $constrained 0] - 0.5 * 0.3e-9}] \
        [expr {[dict get $scenario stop] > max([lindex $clock 0], [lindex $constrained 0]) + 2e-9}]]
}

test constraint-2.1 {setup: data leads the clock by the offset, Q opposite beforehand} -body {
    list [event_edges setup rise_constraint 150e-12] [event_edges setup fall_constraint -40e-12]
} -result {{150.0 rise 0 1 1 1} {-40.0 fall 1 0 1 1}}

test constraint-2.2 {hold: data trails the clock by the offset, Q opposite beforehand} -body {
    list [event_edges hold rise_constraint 30e-12] [event_edges hold fall_constraint -450e-12]
} -result {{-30.0 rise 1 0 1 1} {450.0 fall 0 1 1 1}}

test constraint-2.3 {recovery leads and removal trails, with D opposite to the reset value} -body {
    list [event_edges recovery rise_constraint 100e-12] [event_edges removal rise_constraint 300e-12] \
         [dict get [::imarga::constraint::scenario flop_clear removal rise_constraint 1e-10 2e-10 2e-10 2e-11 2e-9] levels data]
} -result {{100.0 rise 0 1 1 1} {-300.0 rise 0 0 1 1} 1}

test constraint-2.4 {pulse widths put both edges on the related pin} -body {
    set scenario [::imarga::constraint::scenario flop_clear pulse_clock fall_constraint 250e-12 0.2e-9 0.2e-9 0.02e-9 2e-9]
    set edges [lrange [dict get $scenario edges clock] end-1 end]
    list [dict get $scenario levels clock] [lmap edge $edges {lindex $edge 1}] \
         [format %.1f [expr {([lindex $edges 1 0] - [lindex $edges 0 0]) * 1e12}]]
} -result {1 {fall rise} 250.0}

test constraint-2.5 {a pulse width that is not positive fails} -body {
    ::imarga::constraint::scenario flop_clear pulse_clear fall_constraint 0 0.2e-9 0.2e-9 0.02e-9 2e-9
} -returnCodes error -match glob -result {*is not positive*}

test constraint-2.6 {an arc and table without a stimulus fail} -body {
    ::imarga::constraint::scenario flop_clear removal fall_constraint 1e-10 2e-10 2e-10 2e-11 2e-9
} -returnCodes error -match glob -result {*no stimulus for fall_constraint of arc removal of template flop_clear*}

# The level D holds at the pulse, and Q before and after it, of each
# captured value of a pulse table
proc pulse_capture {template arc table capture} {
    set scenario [::imarga::constraint::scenario $template $arc $table 3e-10 2e-10 2e-10 2e-11 2e-9 $capture]
    set event [lindex [lsort -real -index 0 [dict get $scenario edges clock]] end 0]
    list [::imarga::constraint::level_at $scenario data $event] \
         [dict get $scenario before] [dict get $scenario after]
}

test constraint-2.6.1 {every clock pulse is searched capturing a one and a zero, D at the captured value} -body {
    set result {}
    foreach {template arc table} {
        flop_clear pulse_clock rise_constraint flop_clear pulse_clock fall_constraint
        flop_scan  pulse_clock rise_constraint flop_scan  pulse_clock fall_constraint
        latch      pulse_clock rise_constraint
    } {
        lappend result [dict get [::imarga::constraint::arc $template $arc] captures] \
            [pulse_capture $template $arc $table 1] [pulse_capture $template $arc $table 0]
    }
    set result
} -result {{1 0} {1 0 1} {0 1 0} {1 0} {1 0 1} {0 1 0} {1 0} {1 0 1} {0 1 0} {1 0} {1 0 1} {0 1 0} {1 0} {1 0 1} {0 1 0}}

test constraint-2.6.2 {the clear's pulse captures a zero alone, and a value no arc captures stops} -body {
    list [dict get [::imarga::constraint::arc flop_clear pulse_clear] captures] \
         [catch {::imarga::constraint::scenario flop_clear pulse_clear fall_constraint 3e-10 2e-10 2e-10 2e-11 2e-9 1} message] \
         $message \
         [catch {::imarga::constraint::scenario latch pulse_clock rise_constraint 3e-10 2e-10 2e-10 2e-11 2e-9 2} message] \
         $message
} -result {0 1 {imarga: pulse_clear takes capture 0, not '1'} 1 {imarga: pulse_clock takes capture 1 or 0, not '2'}}

test constraint-2.6.3 {the longer captured width is written, whichever capture comes first} -body {
    set one  {value 2.0e-10 transients 12 governing pass_fail criteria {pass_fail {pass 2.0e-10}}}
    set zero {value 2.2e-10 transients 13 governing pass_fail criteria {pass_fail {pass 2.2e-10}}}
    set first [::imarga::constraint::longest [dict create 1 $one 0 $zero]]
    set second [::imarga::constraint::longest [dict create 0 $zero 1 $one]]
    lmap result [list $first $second] {
        list [dict get $result value] [dict get $result captured] [dict get $result transients] \
            [dict get $result captures]
    }
} -result {{2.2e-10 0 25 {1 2.0e-10 0 2.2e-10}} {2.2e-10 0 25 {0 2.2e-10 1 2.0e-10}}}

test constraint-2.6.4 {no captured value searched stops} -body {
    ::imarga::constraint::longest {}
} -returnCodes error -result {imarga: no captured value was searched}

# D's level at each GATE edge, the GATE edges, Q before and after, and
# D's edges of one latch table after a history
proc latch_history {arc table history} {
    set scenario [::imarga::constraint::scenario latch $arc $table 50e-12 0.2e-9 0.3e-9 0.02e-9 2e-9 "" $history]
    set gate [lsort -real -index 0 [dict get $scenario edges clock]]
    set levels [lmap edge $gate {::imarga::constraint::level_at $scenario data [lindex $edge 0]}]
    set opened [lindex $gate 1 0]
    list [dict get $scenario levels clock] [lmap edge $gate {lindex $edge 1}] $levels \
         [dict get $scenario before] [dict get $scenario after] \
         [lmap edge [lsort -real -index 0 [dict get $scenario edges data]] {lindex $edge 1}] \
         [expr {$opened < [dict get $scenario check]}]
}

test constraint-2.6.5 {a latch's setup and hold start with GATE high, hold D's level through GATE's low phase and open before the check} -body {
    set result {}
    foreach {arc table} {setup rise_constraint setup fall_constraint hold rise_constraint hold fall_constraint} {
        lappend result [latch_history $arc $table held]
    }
    set result
} -result {{1 {fall rise fall} {0 0 1} 0 1 rise 1} {1 {fall rise fall} {1 1 0} 1 0 fall 1} {1 {fall rise fall} {0 0 0} 0 0 rise 1} {1 {fall rise fall} {1 1 1} 1 1 fall 1}}

test constraint-2.6.6 {after a written history GATE's low phase holds the opposite level and its opening writes D's} -body {
    set result {}
    foreach {arc table} {setup rise_constraint setup fall_constraint hold rise_constraint hold fall_constraint} {
        lappend result [latch_history $arc $table written]
    }
    set result
} -result {{1 {fall rise fall} {1 0 1} 0 1 {fall rise} 1} {1 {fall rise fall} {0 1 0} 1 0 {rise fall} 1} {1 {fall rise fall} {1 0 0} 0 0 {fall rise} 1} {1 {fall rise fall} {0 1 1} 1 1 {rise fall} 1}}

test constraint-2.6.7 {a history unknown or given to an arc without histories stops, and none given takes held} -body {
    list [catch {::imarga::constraint::scenario latch hold rise_constraint 5e-11 2e-10 2e-10 2e-11 2e-9 "" stored} message] \
         $message \
         [catch {::imarga::constraint::scenario flop_clear hold rise_constraint 5e-11 2e-10 2e-10 2e-11 2e-9 "" held} message] \
         $message \
         [expr {[::imarga::constraint::scenario latch hold rise_constraint 5e-11 2e-10 2e-10 2e-11 2e-9] eq
                [::imarga::constraint::scenario latch hold rise_constraint 5e-11 2e-10 2e-10 2e-11 2e-9 "" held]}] \
         [dict get [::imarga::constraint::arc latch setup] histories] \
         [dict exists [::imarga::constraint::arc latch pulse_clock] histories]
} -result {1 {imarga: hold takes history held or written, not 'stored'} 1 {imarga: hold has no variants, so variant 'held' does not apply} 1 {held written} 0}

# Levels of one SCE arc's stimulus in one state: D, SCD, and per clock
# rise the input that SCE selects there, then the output before and
# after the event, and whether each is the value selected at its clock
# rise (the init clock's for before, the event clock's for after)
proc scan_enable_state {arc table state} {
    set scenario [::imarga::constraint::scenario flop_scan $arc $table 50e-12 0.2e-9 0.3e-9 0.02e-9 2e-9 "" $state]
    set rises [lmap edge [lsort -real -index 0 [dict get $scenario edges clock]] {
        if {[lindex $edge 1] ne "rise"} continue
        lindex $edge 0
    }]
    set selected [lmap time $rises {
        ::imarga::constraint::level_at $scenario [expr {[::imarga::constraint::level_at $scenario scan_enable $time]
            ? "scan_data" : "data"}] $time
    }]
    list [dict get $scenario levels data] [dict get $scenario levels scan_data] $selected \
         [dict get $scenario before] [dict get $scenario after] \
         [expr {[dict get $scenario before] == [lindex $selected 0] && [dict get $scenario after] == [lindex $selected end]}]
}

test constraint-2.6.7.1 {SCE's arcs hold D and SCD opposite in either state, and the clock captures what SCE selects} -body {
    set result {}
    foreach state {data_low data_high} {
        foreach arc {enable_setup enable_hold} {
            foreach table {rise_constraint fall_constraint} {
                lappend result [scan_enable_state $arc $table $state]
            }
        }
    }
    set result
} -result {{0 1 {0 1} 0 1 1} {0 1 {1 0} 1 0 1} {0 1 {1 0} 1 0 1} {0 1 {0 1} 0 1 1} {1 0 {1 0} 1 0 1} {1 0 {0 1} 0 1 1} {1 0 {0 1} 0 1 1} {1 0 {1 0} 1 0 1}}

test constraint-2.6.7.2 {SCE's arcs take a state, none given takes data_low, and a history or unknown state stops} -body {
    list [expr {[::imarga::constraint::scenario flop_scan enable_setup rise_constraint 5e-11 2e-10 2e-10 2e-11 2e-9] eq
                [::imarga::constraint::scenario flop_scan enable_setup rise_constraint 5e-11 2e-10 2e-10 2e-11 2e-9 "" data_low]}] \
         [catch {::imarga::constraint::scenario flop_scan enable_hold rise_constraint 5e-11 2e-10 2e-10 2e-11 2e-9 "" held} message] \
         $message \
         [catch {::imarga::constraint::scenario flop_scan setup rise_constraint 5e-11 2e-10 2e-10 2e-11 2e-9 "" data_high} message] \
         $message \
         [::imarga::constraint::variants [::imarga::constraint::arc flop_scan enable_hold]] \
         [::imarga::constraint::variants [::imarga::constraint::arc latch hold]] \
         [::imarga::constraint::variants [::imarga::constraint::arc flop_scan scan_hold]] \
         [::imarga::constraint::variant_words [::imarga::constraint::arc flop_scan enable_hold] data_high] \
         [::imarga::constraint::variant_words [::imarga::constraint::arc latch hold] written]
} -result {1 1 {imarga: enable_hold takes state data_low or data_high, not 'held'} 1 {imarga: setup has no variants, so variant 'data_high' does not apply} {states state {data_low data_high}} {histories history {held written}} {} {in the data_high state} {after the written history}}

test constraint-2.6.8 {the larger history's value is written, whichever comes first, with each history's criteria} -body {
    set held    {value 1.25e-10 transients 30 governing push_out criteria {push_out {pass 1.25e-10} pass_fail {pass 0.93e-10}}}
    set written {value 1.05e-10 transients 31 governing push_out criteria {push_out {pass 1.05e-10} pass_fail {pass 0.80e-10}}}
    set hold_held    {value -4.9e-11 transients 8 governing pass_fail criteria {pass_fail {pass -4.9e-11}}}
    set hold_written {value -3.5e-11 transients 9 governing pass_fail criteria {pass_fail {pass -3.5e-11}}}
    lmap searches [list [dict create held $held written $written] [dict create written $written held $held] \
                        [dict create held $hold_held written $hold_written] [dict create written $hold_written held $hold_held]] {
        set result [::imarga::constraint::longest $searches histories history]
        list [dict get $result value] [dict get $result history] [dict get $result transients] \
            [dict get $result criteria_by written pass_fail pass]
    }
} -result {{1.25e-10 held 61 0.80e-10} {1.25e-10 held 61 0.80e-10} {-3.5e-11 written 17 -3.5e-11} {-3.5e-11 written 17 -3.5e-11}}

# A latch is checked at GATE's closing edge.
proc latch_edges {arc table offset} {
    set scenario [::imarga::constraint::scenario latch $arc $table $offset 0.2e-9 0.3e-9 0.02e-9 2e-9]
    set gate [lindex [dict get $scenario edges clock] end]
    set data [lindex [dict get $scenario edges data] end]
    return [list [format %.1f [expr {([lindex $gate 0] - [lindex $data 0]) * 1e12}]] \
        [lindex $gate 1] [lindex $data 1] [dict get $scenario levels clock] \
        [dict get $scenario before] [dict get $scenario after] [dict get $scenario trigger] \
        [dict get $scenario stray] [dict exists $scenario levels clear]]
}

test constraint-2.7 {latch setup: D leads GATE's falling edge, push-out timed from D} -body {
    list [latch_edges setup rise_constraint 120e-12] [latch_edges setup fall_constraint -30e-12]
} -result {{120.0 fall rise 1 0 1 {data rise} none 0} {-30.0 fall fall 1 1 0 {data fall} none 0}}

test constraint-2.8 {latch hold: D trails GATE's falling edge, Q keeps its level, no push-out} -body {
    list [latch_edges hold rise_constraint 80e-12] [latch_edges hold fall_constraint -25e-12]
} -result {{-80.0 fall rise 1 0 0 {} check 0} {25.0 fall fall 1 1 1 {} check 0}}

test constraint-2.9 {a GATE pulse follows an init that leaves Q low and D high} -body {
    set scenario [::imarga::constraint::scenario latch pulse_clock rise_constraint 300e-12 0.2e-9 0.2e-9 0.02e-9 2e-9]
    set edges [dict get $scenario edges clock]
    set pulse [lrange $edges end-1 end]
    list [dict get $scenario levels clock] [lmap edge $edges {lindex $edge 1}] \
         [lmap edge [dict get $scenario edges data] {lindex $edge 1}] \
         [format %.1f [expr {([lindex $pulse 1 0] - [lindex $pulse 0 0]) * 1e12}]] \
         [dict get $scenario before] [dict get $scenario after] \
         [expr {[dict get $scenario check] < [lindex $pulse 0 0] - 0.1e-9}]
} -result {0 {rise fall rise fall} rise 300.0 0 1 1}

test constraint-2.10 {a latch has no recovery, and a GATE pulse no fall table} -body {
    list [catch {::imarga::constraint::scenario latch recovery rise_constraint 1e-10 2e-10 2e-10 2e-11 2e-9} message] \
         [string match {*unknown constraint arc 'recovery' of template 'latch'*} $message] \
         [catch {::imarga::constraint::scenario latch pulse_clock fall_constraint 1e-10 2e-10 2e-10 2e-11 2e-9} message] \
         [string match {*no stimulus for fall_constraint of arc pulse_clock of template latch*} $message]
} -result {1 1 1 1}

test constraint-2.11 {the arcs of each template and their timing types} -body {
    list [lmap arc [::imarga::constraint::arcs latch] {dict get [::imarga::constraint::arc latch $arc] timing_type}] \
         [lmap arc [::imarga::constraint::arcs flop_clear] {dict get [::imarga::constraint::arc flop_clear $arc] timing_type}] \
         [catch {::imarga::constraint::arcs nolatch}]
} -result {{setup_falling hold_falling min_pulse_width} {setup_rising hold_rising recovery_rising removal_rising min_pulse_width min_pulse_width} 1}

# ==========================================================================
# Criteria
# ==========================================================================

set hold_rise [::imarga::constraint::scenario flop_clear hold rise_constraint 0 0.2e-9 0.2e-9 0.02e-9 2e-9]
set removal [::imarga::constraint::scenario flop_clear removal rise_constraint 0 0.2e-9 0.2e-9 0.02e-9 2e-9]

test constraint-3.1 {a run that starts in the captured state stops the job} -body {
    ::imarga::constraint::outcomes [test_context] here $hold_rise {q_before 0.01 q_end 0.0} 1.8 0.5e-9
} -returnCodes error -match glob -result {*here: output at 0.01 V before the event, expected 1.8 V*}

test constraint-3.2 {a missing output edge fails both criteria and is no error} -body {
    ::imarga::constraint::outcomes [test_context] here $hold_rise {q_before 1.8 q_end 1.79} 1.8 0.5e-9
} -result {pass_fail 0 push_out 0}

test constraint-3.3 {push-out just inside 110 % passes, just past fails} -body {
    lmap delay {0.5499e-9 0.5501e-9} {
        dict get [::imarga::constraint::outcomes [test_context] here $hold_rise \
            [dict create q_before 1.8 q_end 0.0 delay $delay q_stray 0.05] 1.8 0.5e-9] push_out
    }
} -result {1 0}

test constraint-3.4 {an output that ends just past 10 % of vdd fails both} -body {
    lmap end {0.179 0.181} {
        set outcome [::imarga::constraint::outcomes [test_context] here $hold_rise \
            [dict create q_before 1.8 q_end $end delay 0.5e-9 q_stray 0.1] 1.8 0.5e-9]
        list [dict get $outcome pass_fail] [dict get $outcome push_out]
    }
} -result {{1 1} {0 0}}

test constraint-3.5 {a hold stray just past the band fails pass-fail only} -body {
    # the band is 0.18 V
    lmap stray {0.1799 0.1801} {
        set outcome [::imarga::constraint::outcomes [test_context] here $hold_rise \
            [dict create q_before 1.8 q_end 0.0 delay 0.5e-9 q_stray $stray] 1.8 0.5e-9]
        list [dict get $outcome pass_fail] [dict get $outcome push_out]
    }
} -result {{1 1} {0 1}}

test constraint-3.6 {removal has pass-fail only, judged on any stray} -body {
    list [::imarga::constraint::outcomes [test_context] here $removal {q_before 0 q_end 0 q_stray 0.17} 1.8 ""] \
         [::imarga::constraint::outcomes [test_context] here $removal {q_before 0 q_end 0 q_stray 0.19} 1.8 ""]
} -result {{pass_fail 1} {pass_fail 0}}

test constraint-3.7 {a switched output without its delay stops the job} -body {
    ::imarga::constraint::outcomes [test_context] here $hold_rise {q_before 1.8 q_end 0 q_stray 0} 1.8 0.5e-9
} -returnCodes error -match glob -result {*here: no delay*}

test constraint-3.8 {a run without its end level stops the job} -body {
    ::imarga::constraint::outcomes [test_context] here $removal {q_before 0} 1.8 ""
} -returnCodes error -match glob -result {*here: no q_end*}

# A cell with Q_N: hold rise ends with Q low and Q_N high.
set hold_rise_n [dict replace $hold_rise inverted 1]
set removal_n [dict replace $removal inverted 1]
set hold_good {q_before 1.8 q_end 0.0 delay 0.5e-9 q_stray 0.05 qn_before 0.0 qn_end 1.8 qn_stray 1.75}

test constraint-3.9 {Q_N that ends just past 10 % of vdd from its level fails both} -body {
    lmap end {1.621 1.619} {
        set outcome [::imarga::constraint::outcomes [test_context] here $hold_rise_n \
            [dict replace $hold_good qn_end $end] 1.8 0.5e-9]
        list [dict get $outcome pass_fail] [dict get $outcome push_out]
    }
} -result {{1 1} {0 0}}

test constraint-3.10 {a Q_N stray past the band fails pass-fail only} -body {
    lmap stray {1.6201 1.6199} {
        set outcome [::imarga::constraint::outcomes [test_context] here $hold_rise_n \
            [dict replace $hold_good qn_stray $stray] 1.8 0.5e-9]
        list [dict get $outcome pass_fail] [dict get $outcome push_out]
    }
} -result {{1 1} {0 1}}

test constraint-3.11 {Q_N in the captured state before the event stops the job} -body {
    ::imarga::constraint::outcomes [test_context] here $hold_rise_n \
        [dict replace $hold_good qn_before 1.8] 1.8 0.5e-9
} -returnCodes error -match glob -result {*here: inverted output at 1.8 V before the event, expected 0.0 V*}

test constraint-3.12 {a cell with Q_N needs its levels and its stray} -body {
    list [catch {::imarga::constraint::outcomes [test_context] here $hold_rise_n \
              [dict remove $hold_good qn_end] 1.8 0.5e-9} message] [string match *no\ qn_end* $message] \
         [catch {::imarga::constraint::outcomes [test_context] here $hold_rise_n \
              [dict remove $hold_good qn_stray] 1.8 0.5e-9} message] [string match *no\ qn_stray* $message] \
         [catch {::imarga::constraint::outcomes [test_context] here $removal_n \
              {q_before 0 q_end 0 q_stray 0.1 qn_end 1.8 qn_stray 1.7} 1.8 ""} message] \
         [string match *no\ qn_before* $message]
} -result {1 1 1 1 1 1}

test constraint-3.13 {removal of a cell with Q_N is judged on the stray of either output} -body {
    list [::imarga::constraint::outcomes [test_context] here $removal_n \
              {q_before 0 q_end 0 q_stray 0.1 qn_before 1.8 qn_end 1.8 qn_stray 1.63} 1.8 ""] \
         [::imarga::constraint::outcomes [test_context] here $removal_n \
              {q_before 0 q_end 0 q_stray 0.1 qn_before 1.8 qn_end 1.8 qn_stray 1.61} 1.8 ""] \
         [::imarga::constraint::outcomes [test_context] here $removal_n \
              {q_before 0 q_end 0 q_stray 0.19 qn_before 1.8 qn_end 1.8 qn_stray 1.7} 1.8 ""]
} -result {{pass_fail 1} {pass_fail 0} {pass_fail 0}}

test constraint-3.14 {the commands of a cell with Q_N measure both outputs} -body {
    set job [dict create vdd 1.8 print_step 1e-11 max_step 5e-11 input_rise 0.5 input_fall 0.5 \
        output_rise 0.5 output_fall 0.5 pins {clock CLK data D clear RESET_B output Q inverted_output Q_N}]
    set commands [concat [::imarga::constraint::run_commands $job $hold_rise_n] \
        [::imarga::constraint::edge_commands $job $hold_rise_n]]
    lmap name {q_end qn_before qn_end q_stray qn_stray} {
        expr {[lsearch -glob $commands "echo \"$name = *"] >= 0}
    }
} -result {1 1 1 1 1}

test constraint-3.14.1 {the stray window opens one print step after each output arrives} -body {
    set job [dict create vdd 1.8 print_step 1e-11 max_step 5e-11 input_rise 0.5 input_fall 0.5 \
        output_rise 0.5 output_fall 0.5 pins {clock CLK data D clear RESET_B output Q inverted_output Q_N}]
    set commands [::imarga::constraint::edge_commands $job $hold_rise_n]
    list [lsearch -inline -glob $commands "let t_q_open*"] \
         [regexp {^meas tran q_stray max v\(Q\) from=\$&t_q_open to=} [lsearch -inline -glob $commands "meas tran q_stray*"]] \
         [lsearch -inline -glob $commands "let t_qn_open*"] \
         [regexp {^meas tran qn_stray min v\(Q_N\) from=\$&t_qn_open to=} [lsearch -inline -glob $commands "meas tran qn_stray*"]]
} -result {{let t_q_open = t_q_arrive + 1.000000000e-11} 1 {let t_qn_open = t_qn_arrive + 1.000000000e-11} 1}

# A latch's hold: Q does not switch on a passing hold, so push-out never
# applies, even when a delay was measured.
set latch_hold [::imarga::constraint::scenario latch hold rise_constraint 0 0.2e-9 0.2e-9 0.02e-9 2e-9]

test constraint-3.15 {a latch hold is judged by pass-fail alone, a measured delay is ignored} -body {
    list [::imarga::constraint::outcomes [test_context] here $latch_hold \
              {q_before 0.0 q_end 0.0 q_stray 0.17 delay 0.3e-9} 1.8 0.2e-9] \
         [::imarga::constraint::outcomes [test_context] here $latch_hold \
              {q_before 0.0 q_end 0.0 q_stray 0.19 delay 0.1e-9} 1.8 0.2e-9]
} -result {{pass_fail 1} {pass_fail 0}}

test constraint-3.16 {a latch hold with a Q that switched fails, and without its stray stops} -body {
    list [::imarga::constraint::outcomes [test_context] here $latch_hold {q_before 0.0 q_end 1.8 delay 0.3e-9} 1.8 ""] \
         [catch {::imarga::constraint::outcomes [test_context] here $latch_hold {q_before 0.0 q_end 0.0} 1.8 ""} message] \
         [string match {*no q_stray*} $message]
} -result {{pass_fail 0} 1 1}

test constraint-3.17 {a latch setup times push-out from D, not from GATE} -body {
    set job [dict create vdd 1.8 print_step 1e-11 max_step 5e-11 input_rise 0.5 input_fall 0.5 \
        output_rise 0.5 output_fall 0.5 pins {clock GATE data D output Q}]
    set scenario [::imarga::constraint::scenario latch setup fall_constraint 1e-10 0.2e-9 0.2e-9 0.02e-9 2e-9]
    set commands [concat [::imarga::constraint::run_commands $job $scenario] \
        [::imarga::constraint::edge_commands $job $scenario]]
    list [llength [lsearch -all -glob $commands "alter @vrst*"]] [llength [lsearch -all -glob $commands "alter @v*"]] \
         [regexp {meas tran delay trig v\(D\) val=0\.9 td=\S+ fall=1 targ v\(Q\) val=0\.9 td=\S+ fall=1} \
             [lsearch -inline -glob $commands "meas tran delay*"]]
} -result {0 2 1}

# ==========================================================================
# Governing criterion
# ==========================================================================

test constraint-4.1 {the larger value governs, in either order} -body {
    list [::imarga::constraint::govern {push_out 0.2 pass_fail 0.1}] \
         [::imarga::constraint::govern {push_out 0.1 pass_fail 0.2}] \
         [::imarga::constraint::govern {pass_fail -0.3 push_out -0.25}] \
         [::imarga::constraint::govern {pass_fail -0.25 push_out -0.3}]
} -result {{push_out 0.2} {pass_fail 0.2} {push_out -0.25} {pass_fail -0.25}}

test constraint-4.2 {one criterion governs alone} -body {
    ::imarga::constraint::govern {pass_fail 0.4}
} -result {pass_fail 0.4}

test constraint-4.3 {a garbled value fails, and so does no value} -body {
    list [catch {::imarga::constraint::govern {push_out x pass_fail 0.1}}] \
         [catch {::imarga::constraint::govern {}}]
} -result {1 1}

# ==========================================================================
# Point and grid with a stub simulator
# ==========================================================================

proc stub_outcomes {push_out_at pass_fail_at offset} {
    incr ::stub_runs
    return [dict create push_out [expr {$offset >= $push_out_at}] pass_fail [expr {$offset >= $pass_fail_at}]]
}

test constraint-5.1 {both criteria are found, the larger governs, transients are shared} -body {
    set ::stub_runs 0
    set result [::imarga::constraint::point {stub_outcomes 40e-12 25e-12} {push_out pass_fail} \
        {-500e-12 500e-12} {} -1 stub]
    set calls [expr {[dict get $result criteria push_out calls] + [dict get $result criteria pass_fail calls]}]
    set push_out [dict get $result criteria push_out pass]
    set pass_fail [dict get $result criteria pass_fail pass]
    list [dict get $result governing] [expr {[dict get $result value] == $push_out}] \
         [expr {$push_out >= 40e-12 && $push_out - 40e-12 <= 0.5e-12}] \
         [expr {$pass_fail >= 25e-12 && $pass_fail - 25e-12 <= 0.5e-12}] \
         [expr {[dict get $result transients] == $::stub_runs}] [expr {$::stub_runs < $calls}]
} -result {push_out 1 1 1 1 1}

test constraint-5.2 {with the thresholds swapped pass-fail governs} -body {
    set result [::imarga::constraint::point {stub_outcomes 25e-12 40e-12} {push_out pass_fail} \
        {-500e-12 500e-12} {} -1 stub]
    list [dict get $result governing] [expr {abs([dict get $result value] - 40e-12) <= 0.5e-12}]
} -result {pass_fail 1}

test constraint-5.3 {overlapping brackets are joined and keep their kinds} -body {
    set result [::imarga::constraint::point {stub_outcomes 25e-12 35e-12} {push_out pass_fail} \
        {-500e-12 500e-12} {push_out {predicted {10e-12 30e-12}} pass_fail {neighbour {20e-12 40e-12}}} -1 stub]
    list [dict get $result criteria push_out bracket] [dict get $result criteria pass_fail bracket] \
         [dict get $result criteria push_out kind] [dict get $result criteria pass_fail kind]
} -result {{1e-11 4e-11} {1e-11 4e-11} predicted neighbour}

test constraint-5.3b {brackets far apart stay apart} -body {
    set result [::imarga::constraint::point {stub_outcomes 40e-12 -420e-12} {push_out pass_fail} \
        {-500e-12 500e-12} {push_out {predicted {32e-12 48e-12}} pass_fail {predicted {-428e-12 -412e-12}}} -1 stub]
    lmap criterion {push_out pass_fail} {
        list [lmap end [dict get $result criteria $criterion bracket] {format %.1f [expr {$end * 1e12}]}] \
             [dict get $result criteria $criterion widenings]
    }
} -result {{{32.0 48.0} 0} {{-428.0 -412.0} 0}}

test constraint-5.3c {a criterion without a bracket starts from the first bracket, which takes in the other} -body {
    set result [::imarga::constraint::point {stub_outcomes 40e-12 -420e-12} {push_out pass_fail} \
        {-500e-12 500e-12} {push_out {predicted {32e-12 48e-12}}} -1 stub]
    list [dict get $result criteria push_out bracket] [dict get $result criteria pass_fail bracket] \
         [dict get $result criteria pass_fail kind]
} -result {{-5e-10 5e-10} {-5e-10 5e-10} first}

test constraint-5.3d {a prediction far off widens and ends on the value of a wide bracket, at the same resolution} -body {
    set wide [::imarga::constraint::point {stub_outcomes 40e-12 143.3e-12} {pass_fail} \
        {-500e-12 500e-12} {} -1 stub]
    set far [::imarga::constraint::point {stub_outcomes 40e-12 143.3e-12} {pass_fail} \
        {-500e-12 500e-12} {pass_fail {predicted {-8e-12 8e-12}}} -1 stub]
    set searches [lmap result [list $wide $far] {dict get $result criteria pass_fail}]
    list [lmap search $searches {dict get $search widenings}] \
         [expr {abs([dict get $wide value] - [dict get $far value]) <= 0.5e-12}] \
         [lmap search $searches {expr {[dict get $search pass] - [dict get $search fail] <= 0.5e-12 * (1 + 1e-9)}}] \
         [lmap search $searches {expr {[dict get $search pass] >= 143.3e-12 && [dict get $search fail] < 143.3e-12}}]
} -result {{0 2} 1 {1 1} {1 1}}

test constraint-5.3e {a prediction that never brackets fails after four widenings, naming the point} -body {
    ::imarga::constraint::point {stub_outcomes 40e-12 40e-9} {pass_fail} {-500e-12 500e-12} \
        {pass_fail {predicted {-8e-12 8e-12}}} -1 "sky130_fd_sc_hd__dfrtp_4 ss_150C_1v40 hold rise_constraint at (0.5506, 0.95)"
} -returnCodes error -match glob \
  -result {*sky130_fd_sc_hd__dfrtp_4 ss_150C_1v40 hold rise_constraint at (0.5506, 0.95), pass_fail: bracket \[632.00, 1928.00\] ps does not bracket: both ends fail after 4 widenings*}

test constraint-5.4 {a pulse search may not double below its floor} -body {
    ::imarga::constraint::point {stub_outcomes 0 0} {pass_fail} {1e-12 1e-9} {} 1e-12 stub
} -returnCodes error -match glob -result {*below the least offset that can be simulated*}

test constraint-5.5 {a search of pass-fail alone ignores a push-out outcome that the stub also gives} -body {
    set result [::imarga::constraint::point {stub_outcomes 90e-12 -60e-12} {pass_fail} \
        {-500e-12 500e-12} {} -1 stub]
    list [dict keys [dict get $result criteria]] [dict get $result governing] \
         [expr {abs([dict get $result value] + 60e-12) <= 0.5e-12}]
} -result {pass_fail pass_fail 1}

# A stub point whose value, in seconds, is 100 ps per unit of related slew
# and 2 ps per unit of constrained slew, so that every plane and line
# prediction is exact. Each call records the bracket kind and centre in ps.
proc stub_point {calls_name related constrained brackets} {
    upvar #0 $calls_name calls
    set seen {}
    dict for {criterion bracket} $brackets {
        lassign $bracket kind ends
        lappend seen $kind [format %.1f [expr {([lindex $ends 0] + [lindex $ends 1]) / 2e-12}]] \
            [format %.1f [expr {([lindex $ends 1] - [lindex $ends 0]) / 1e-12}]]
    }
    lappend calls [list $related $constrained $seen]
    set value [expr {(100.0 * $related + 2.0 * $constrained) * 1e-12}]
    return [dict create criteria [dict create pass_fail [dict create pass $value]]]
}

test constraint-6.1 {the grid walks each row and turns, with neighbour, line and plane brackets} -body {
    set ::calls {}
    ::imarga::constraint::grid {1 2 3} {10 20 30} {stub_point ::calls}
    set ::calls
} -result {{1 10 {}} {1 20 {neighbour 120.0 100.0}} {1 30 {row 160.0 16.0}} {2 30 {neighbour 160.0 100.0}} {2 20 {plane 240.0 16.0}} {2 10 {plane 220.0 16.0}} {3 10 {column 320.0 16.0}} {3 20 {plane 340.0 16.0}} {3 30 {plane 360.0 16.0}}}

test constraint-6.2 {results are keyed by related and constrained slew} -body {
    set ::calls {}
    set results [::imarga::constraint::grid {1 2} {10 20} {stub_point ::calls}]
    format %.1f [expr {[dict get $results {2 10} criteria pass_fail pass] * 1e12}]
} -result 220.0

test constraint-6.3 {lines extrapolate in slew, not in index, on an uneven axis} -body {
    set ::calls {}
    ::imarga::constraint::grid {1 2 4} {10} {stub_point ::calls}
    lindex $::calls 2
} -result {4 10 {column 420.0 16.0}}

test constraint-6.4 {a one-column grid, as of a pulse width, takes first, neighbour and column brackets} -body {
    set ::calls {}
    ::imarga::constraint::grid {1 2 3 5} {10} {stub_point ::calls}
    lmap call $::calls {lindex $call 2 0}
} -result {{} neighbour column column}

# Stubs whose value rises and falls along both axes, in ps, for the
# prediction checks below.
proc stub_value {sense related constrained} {
    return [expr {$sense * (100.0 * $related + 2.0 * $constrained) + ($sense < 0 ? 900.0 : 0.0)}]
}

proc stub_sensed {sense calls_name related constrained brackets} {
    upvar #0 $calls_name calls
    set centre ""
    set kind first
    if {[dict exists $brackets pass_fail]} {
        lassign [dict get $brackets pass_fail] kind ends
        set centre [expr {([lindex $ends 0] + [lindex $ends 1]) / 2e-12}]
    }
    lappend calls [list $kind $centre [stub_value $sense $related $constrained]]
    return [dict create criteria [dict create pass_fail [dict create \
        pass [expr {[stub_value $sense $related $constrained] * 1e-12}]]]]
}

test constraint-6.6 {plane and line predictions land on the value whether it rises or falls} -body {
    lmap sense {1 -1} {
        set ::calls {}
        ::imarga::constraint::grid {0.01 0.1 0.3 0.8} {0.02 0.05 0.4} [list stub_sensed $sense ::calls]
        set off {}
        set kinds {}
        foreach call $::calls {
            lassign $call kind centre value
            dict incr kinds $kind
            if {$kind in {plane row column} && abs($centre - $value) > 1e-6} {
                lappend off $call
            }
        }
        list $kinds $off
    }
} -result {{{first 1 neighbour 2 row 1 plane 6 column 2} {}} {{first 1 neighbour 2 row 1 plane 6 column 2} {}}}

proc stub_predictor {related constrained} {
    return [dict create pass_fail [expr {(100.0 * $related + 2.0 * $constrained + 1.0) * 1e-12}]]
}

test constraint-6.5 {with a predictor every point takes an interpolated bracket around its value} -body {
    set ::calls {}
    ::imarga::constraint::grid {1.5 2.5} {15} {stub_point ::calls} stub_predictor
    set ::calls
} -result {{1.5 15 {interpolated 181.0 8.0}} {2.5 15 {interpolated 281.0 8.0}}}

# ==========================================================================
# Interpolated values at unseen points
# ==========================================================================

# A 3 by 3 table, in ns, whose corners all differ; na marks a criterion
# that does not apply.
set searched_results {
    index_1 {0.1 0.2 0.4} index_2 {0.01 0.05 0.25}
    tables {
        rise_constraint {
            push_out  {{0.10 0.12 0.20} {0.08 0.11 0.22} {0.05 0.09 0.30}}
            pass_fail {{0.01 0.02 0.03} {0.04 0.05 0.06} {0.07 0.08 0.10}}
        }
    }
}

test constraint-7.1 {the interpolated value at the centre of the last cell, off the grid in both axes} -body {
    # (0.3, 0.15): rows 0.2 and 0.4 at 0.15 give 0.165 and 0.195, whose
    # middle is 0.18 ns; pass-fail gives 0.055 and 0.09, middle 0.0725.
    set values [::imarga::constraint::interpolated [test_context] $searched_results rise_constraint \
        {push_out pass_fail} 0 1e-9 "" 0.3 0.15]
    dict map {criterion value} $values {format %.4f [expr {$value * 1e9}]}
} -result {push_out 0.1800 pass_fail 0.0725}

test constraint-7.2 {a pulse width interpolates along its one axis, in the last interval} -body {
    set pulse {index_1 {0.1 0.2 0.4} tables {rise_constraint {pass_fail {0.30 0.34 0.50}}}}
    set values [::imarga::constraint::interpolated [test_context] $pulse rise_constraint \
        {pass_fail} 1 1e-9 "" 0.3 0.3]
    format %.4f [expr {[dict get $values pass_fail] * 1e9}]
} -result 0.4200

test constraint-7.3 {a missing table, a missing criterion and a garbled value fail} -body {
    set garbled $searched_results
    dict set garbled tables rise_constraint pass_fail {{0.01 0.02 0.03} {0.04 x 0.06} {0.07 0.08 0.10}}
    list [catch {::imarga::constraint::interpolated [test_context] $searched_results fall_constraint \
              {pass_fail} 0 1e-9 "" 0.3 0.15} first] [string match "*no fall_constraint*" $first] \
         [catch {::imarga::constraint::interpolated [test_context] [dict remove $searched_results index_2] \
              rise_constraint {pass_fail} 0 1e-9 "" 0.3 0.15} second] \
         [catch {::imarga::constraint::interpolated [test_context] $searched_results rise_constraint \
              {push_out recovery} 0 1e-9 "" 0.3 0.15} third] [string match "*no recovery values*" $third] \
         [catch {::imarga::constraint::interpolated [test_context] $garbled rise_constraint \
              {pass_fail} 0 1e-9 "" 0.3 0.15} fourth] [string match "*'x'*" $fourth]
} -result {1 1 1 1 1 1 1}

test constraint-7.4 {a latch's history reads its own rows, and a history without rows fails} -body {
    # Pass-fail after the written history lies 0.005 ns above the held
    # one at every point, so its middle is 0.0775 where the held 0.0725.
    set latch $searched_results
    dict set latch tables rise_constraint pass_fail_held [dict get $searched_results tables rise_constraint pass_fail]
    dict set latch tables rise_constraint pass_fail_written [lmap row [dict get $searched_results tables rise_constraint pass_fail] {
        lmap value $row {expr {$value + 0.005}}
    }]
    list {*}[lmap history {held written} {
        format %.4f [expr {[dict get [::imarga::constraint::interpolated [test_context] $latch rise_constraint \
            {pass_fail} 0 1e-9 $history 0.3 0.15] pass_fail] * 1e9}]
    }] [catch {::imarga::constraint::interpolated [test_context] $latch rise_constraint \
            {push_out} 0 1e-9 held 0.3 0.15} message] [string match "*no push_out_held values*" $message]
} -result {0.0725 0.0775 1 1}

# ==========================================================================
# Scan flop
# ==========================================================================

# Levels of every pin role at the clock edge of one scan scenario, the
# value that the cell's next_state captures from them, and the value that
# a mux with its select swapped would capture.
proc scan_capture {arc table} {
    set scenario [::imarga::constraint::scenario flop_scan $arc $table 150e-12 0.2e-9 0.3e-9 0.02e-9 2e-9]
    set edge [lindex [lsort -real -index 0 [dict get $scenario edges clock]] end 0]
    # a hold edge lands after the clock, so the captured level is the one before it
    set levels {}
    foreach role {data scan_data scan_enable} {
        dict set levels $role [::imarga::constraint::level_at $scenario $role $edge]
    }
    dict with levels {
        set captured [expr {$scan_enable ? $scan_data : $data}]
        set swapped  [expr {$scan_enable ? $data : $scan_data}]
    }
    return [list [dict values $levels] $captured $swapped [dict get $scenario before] [dict get $scenario after]]
}

test constraint-8.1 {D and SCD take unequal levels in both orders, so a swapped select captures the wrong value} -body {
    set rows {}
    foreach arc {setup hold scan_setup scan_hold} {
        foreach table {rise_constraint fall_constraint} {
            lassign [scan_capture $arc $table] levels captured swapped before after
            lappend rows [list $arc $table $levels [expr {$captured == $after}] [expr {$swapped != $after}] \
                [expr {$before != $after}]]
        }
    }
    join $rows \n
} -result [join {
    {setup rise_constraint {1 0 0} 1 1 1}
    {setup fall_constraint {0 1 0} 1 1 1}
    {hold rise_constraint {0 1 0} 1 1 1}
    {hold fall_constraint {1 0 0} 1 1 1}
    {scan_setup rise_constraint {0 1 1} 1 1 1}
    {scan_setup fall_constraint {1 0 1} 1 1 1}
    {scan_hold rise_constraint {1 0 1} 1 1 1}
    {scan_hold fall_constraint {0 1 1} 1 1 1}
} \n]

test constraint-8.2 {SCE's edges switch the mux between D low and SCD high, each capturing the other value} -body {
    set rows {}
    foreach {arc table} {enable_setup rise_constraint enable_setup fall_constraint
                         enable_hold rise_constraint enable_hold fall_constraint} {
        lassign [scan_capture $arc $table] levels captured swapped before after
        lappend rows [list $arc $table $levels $captured $before $after]
    }
    join $rows \n
} -result [join {
    {enable_setup rise_constraint {0 1 1} 1 0 1}
    {enable_setup fall_constraint {0 1 0} 0 1 0}
    {enable_hold rise_constraint {0 1 0} 0 1 0}
    {enable_hold fall_constraint {0 1 1} 1 0 1}
} \n]

test constraint-8.3 {setup leads and hold trails the clock on every scan pin} -body {
    lmap arc {setup scan_setup enable_setup hold scan_hold enable_hold} {
        set scenario [::imarga::constraint::scenario flop_scan $arc rise_constraint 150e-12 0.2e-9 0.3e-9 0.02e-9 2e-9]
        set pin [dict get [::imarga::constraint::arc flop_scan $arc] pin]
        set clock [lindex [dict get $scenario edges clock] end 0]
        set constrained [lindex [dict get $scenario edges $pin] end 0]
        format %.1f [expr {($clock - $constrained) * 1e12}]
    }
} -result {150.0 150.0 150.0 -150.0 -150.0 -150.0}

test constraint-8.4 {every scan arc's when condition holds in each of its tables' stimulus} -body {
    lmap arc [::imarga::constraint::arcs flop_scan] {::imarga::constraint::when flop_scan $arc}
} -result {{scan_enable 0} {scan_enable 0} {scan_enable 1} {scan_enable 1} {} {} {}}

test constraint-8.5 {a when condition that no measured state satisfies fails} -body {
    list [catch {::imarga::constraint::when flop_scan setup {scan_enable 1}} first] \
         [string match "*asks scan_enable at 1*measured with scan_enable at 0*" $first] \
         [catch {::imarga::constraint::when flop_scan enable_hold {data 1 scan_data 0}} second] \
         [string match "*asks data at 1*" $second] \
         [catch {::imarga::constraint::when flop_scan enable_setup {scan_enable 1}} third] \
         [string match "*own constrained pin*" $third] \
         [catch {::imarga::constraint::when flop_scan setup {clear 1}} fourth] \
         [string match "*names clear*" $fourth]
} -result {1 1 1 1 1 1 1 1}

test constraint-8.6 {a level follows only the edges that cross before the time asked} -body {
    set scenario [dict create levels {data 0} edges {data {{3e-9 fall 1e-10} {1e-9 rise 1e-10}}}]
    lmap time {0.5e-9 1e-9 2e-9 4e-9} {::imarga::constraint::level_at $scenario data $time}
} -result {0 0 1 0}

# A pulse-width stage with ngspice replaced: each point's search returns
# a width that grows with the pulse slew, 200 ps plus the slew capturing a
# one and 20 ps plus a tenth of it capturing a zero, and records the
# captured value and the centre of each bracket it was given.
test constraint-9.1 {each captured value of a pulse width takes its brackets from its own neighbours, and the longer is written} -setup {
    set saved {}
    foreach name {::imarga::session::open ::imarga::session::close ::imarga::session::transients
                  ::imarga::constraint::deck ::imarga::constraint::search_point} {
        rename $name ${name}_saved
        lappend saved $name
    }
    proc ::imarga::session::open {args} { return handle }
    proc ::imarga::session::close {args} {}
    proc ::imarga::session::transients {args} { return 0 }
    proc ::imarga::constraint::deck {args} { return deck }
    proc ::imarga::constraint::search_point {job handle arc table criteria first floor pulse related constrained brackets} {
        set capture [dict get $job capture]
        set width [expr {$capture ? 200e-12 + $related * 1e-9 : 20e-12 + $related * 1e-10}]
        set centres [lmap {criterion bracket} $brackets {
            lassign [lindex $bracket 1] low high
            format %.1f [expr {($low + $high) / 2.0 * 1e12}]
        }]
        lappend ::pulse_calls [list $capture $related $centres]
        return [dict create value $width governing pass_fail transients 1 \
            criteria [dict create pass_fail [dict create pass $width kind first calls 1 widenings 0]]]
    }
    set ::pulse_calls {}
} -body {
    set context [::imarga::kit::context sky130A tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4 test]
    set result [::imarga::constraint::stage $context pulse_clock {0.01 0.1 1.0} {}]
    set table [dict get $result tables fall_constraint]
    list [lrange $::pulse_calls 0 5] \
         [lmap value [dict get $table capture_one] {format %.1f [expr {$value * 1e3}]}] \
         [lmap value [dict get $table capture_zero] {format %.1f [expr {$value * 1e3}]}] \
         [lmap value [dict get $table value] {format %.1f [expr {$value * 1e3}]}] \
         [dict get $table captured]
} -cleanup {
    foreach name $saved {
        rename $name {}
        rename ${name}_saved $name
    }
    unset ::pulse_calls
} -result {{{1 0.01 {}} {1 0.1 210.0} {1 1.0 1200.0} {0 0.01 {}} {0 0.1 21.0} {0 1.0 120.0}} {210.0 300.0 1200.0} {21.0 30.0 120.0} {210.0 300.0 1200.0} {1 1 1}}

cleanupTests
