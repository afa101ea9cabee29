# ==========================================================================
# power.test  Input pin energy per state
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

# ==========================================================================
# Stimulus
# ==========================================================================

test power-1.1 {a latch's events, counted by hand} -body {
    # D with GATE low: 2 measured edges. GATE with D low: its own pulse,
    # then 2 measured edges. GATE with D high: D rises, the pulse, then 2
    # measured edges. 11 events, measured at 1, 2, 5, 6, 10 and 11.
    set events [::imarga::power::events latch]
    set measured {}
    set k 0
    foreach event $events {
        incr k
        if {[lindex $event 1] ne ""} {
            lappend measured $k [lindex $event 1]
        }
    }
    list [llength $events] $measured [lindex $events 6]
} -result {11 {1 {data rise 0} 2 {data fall 0} 5 {clock rise 0} 6 {clock fall 0} 10 {clock rise 1} 11 {clock fall 1}} {{{data rise}} {}}}

test power-1.2 {the clear is measured falling first, from its rest level high} -body {
    set events [::imarga::power::events flop_clear]
    lmap event $events {
        expr {[lindex $event 1 0] eq "clear" ? [lrange [lindex $event 1] 1 2] : [continue]}
    }
} -result {{fall 0} {rise 0} {fall 1} {rise 1} {fall 2} {rise 2}}

test power-1.3 {every state of every template reaches its levels before its measured edges} -body {
    set failures {}
    foreach template {flop_clear flop_scan latch} {
        set levels [dict get $::imarga::power::rest $template]
        foreach event [::imarga::power::events $template] {
            lassign $event edges measured
            foreach edge $edges {
                lassign $edge role direction
                dict set levels $role [expr {$direction eq "rise"}]
            }
            if {$measured ne ""} {
                lassign $measured pin direction index
                set state [lindex [dict get $::imarga::power::states $template $pin] $index]
                set expected [dict get $state levels]
                if {[dict exists $state between]} {
                    set expected [dict merge $expected [dict get $state between]]
                }
                dict for {role level} [dict remove [dict get $state when] output] {
                    if {[dict get $expected $role] != $level} {
                        lappend failures "$template $pin $index when $role"
                    }
                }
                dict for {role level} [dict remove $expected $pin] {
                    if {[dict get $levels $role] != $level} {
                        lappend failures "$template $pin $index $role"
                    }
                }
            }
        }
    }
    set failures
} -result {}

test power-1.7 {a clock state with D different from Q: capture, D moves while CLK is high, CLK falls} -body {
    # State 3 of the flop's clock (RESET_B high, D high, Q low) follows
    # the two measured edges of state 2 (RESET_B low, D high, CLK low):
    # RESET_B rises and D falls with CLK low, CLK rises unmeasured
    # capturing the zero, D rises with CLK high, and CLK's fall alone is
    # measured.
    set events [::imarga::power::events flop_clear]
    set first [lsearch -exact [lmap event $events {lindex $event 1}] {clock fall 2}]
    lrange $events [expr {$first + 1}] [expr {$first + 4}]
} -result {{{{clear rise} {data fall}} {}} {{{clock rise}} {}} {{{data rise}} {}} {{{clock fall}} {clock fall 3}}}

test power-1.8 {a state with inputs between its edges needs an away state and a move} -setup {
    set saved $::imarga::power::states
} -body {
    dict set ::imarga::power::states latch clock {{when {data 1 output 0} levels {data 0} between {data 1}}}
    set first [list [catch {::imarga::power::events latch} message] $message]
    dict set ::imarga::power::states latch clock {{when {data 0 output 0} levels {data 0} between {data 0} away {data 0 output 0}}}
    set second [list [catch {::imarga::power::events latch} message] $message]
    dict set ::imarga::power::states latch clock {{when {data 0 output 0} levels {data 0} between {clock 0} away {data 0 output 0}}}
    list {*}$first {*}$second [catch {::imarga::power::events latch} message] $message
} -cleanup {
    set ::imarga::power::states $saved
} -match glob -result {1 {*names no away state} 1 {*moves no input between its edges} 1 {*sets 'clock', which is no input}}

test power-1.9 {a state with an away state takes that state's rising energy and its own falling one} -body {
    # flop clock states: 0 D0Q0, 1 D1Q1, 2 in reset with D high, 3 D1Q0
    # (away 1), 4 D0Q1 (away 0), 5 in reset with D low; energies 10 x
    # index + 1 rising, + 2 falling
    set measured {}
    foreach index {0 1 2 3 4 5} {
        dict set measured [list clock $index rise] [list [expr {10 * $index + 1}]]
        dict set measured [list clock $index fall] [list [expr {10 * $index + 2}]]
    }
    dict unset measured {clock 3 rise}
    dict unset measured {clock 4 rise}
    set energies [::imarga::power::state_energies flop_clear clock $measured]
    dict unset measured {clock 4 fall}
    list $energies [catch {::imarga::power::state_energies flop_clear clock $measured} message] $message
} -match glob -result {{{1 11 21 11 1 51} {2 12 22 32 42 52}} 1 {*no fall energy of clock state 4}}

test power-1.10 {the states of every pin of each flop template cover the cell's states once} -body {
    # every combination of the template's inputs and Q, Q low in reset. A
    # latch's pins cover its states only as one group without a condition
    # each, which the stage checks on its groups.
    set failures {}
    foreach template {flop_clear flop_scan} {
        set roles [dict keys [dict get $::imarga::power::rest $template]]
        set cell_states {}
        for {set code 0} {$code < (1 << ([llength $roles] + 1))} {incr code} {
            set state {}
            set bit 0
            foreach role [concat $roles output] {
                dict set state $role [expr {($code >> $bit) & 1}]
                incr bit
            }
            if {[dict exists $state clear] && ![dict get $state clear] && [dict get $state output]} {
                continue
            }
            lappend cell_states $state
        }
        dict for {pin list} [dict get $::imarga::power::states $template] {
            set groups [lmap state $list {list [dict get $state when] {1} {1}}]
            foreach entry [::imarga::power::holding $groups $cell_states] {
                lassign $entry state indexes
                if {[llength $indexes] != 1} {
                    lappend failures "$template $pin {$state} [llength $indexes]"
                }
            }
        }
    }
    set failures
} -result {}

test power-1.4 {a state that sets no input of the template stops} -setup {
    set saved $::imarga::power::states
    dict set ::imarga::power::states latch data {{when {clear 0} levels {clear 0}}}
} -body {
    ::imarga::power::events latch
} -cleanup {
    set ::imarga::power::states $saved
} -returnCodes error -match glob -result {*sets 'clear', which is no input*}

test power-1.5 {sources ramp from each event's start, full swing} -body {
    set events {{{{data rise}} {data rise 0}} {{{data fall}} {data fall 0}}}
    lmap value [dict get [::imarga::power::sources latch $events 10e-9 1e-9 1.8] data] {format %.3g $value}
} -result {0 0 1e-08 0 1.1e-08 1.8 2e-08 1.8 2.1e-08 0}

test power-1.6 {an unknown template stops} -body {
    ::imarga::power::events nolatch
} -returnCodes error -match glob -result {*no pin energy states for template 'nolatch'*}

# ==========================================================================
# Energies
# ==========================================================================

set one_edge {{{{data rise}} {data rise 0}}}
set good_values {per 1e-8 qs_t1 -1e-14 il_t1 -1e-9 il_t2 -3e-9 q_w1 0.001 q_w2 0.002}

test power-2.1 {energy of an edge against a hand calculation} -body {
    # 10 fC drawn over a 10 ns period, less a leakage of 2 nA over it
    # (20 aC): 1.8 V x 9.98 fC = 17.964 fJ
    set entry [lindex [::imarga::power::energies [test_context] $one_edge $good_values 1.8 0.02] 0]
    list [lrange $entry 0 2] [format %.4e [lindex $entry 3]]
} -result {{data rise 0} 1.7964e-14}

test power-2.2 {an output that switches across the edge, or leaves its rail, stops} -body {
    list [catch {::imarga::power::energies [test_context] $one_edge [dict replace $good_values q_w2 1.79] 1.8 0.02} message] \
         [string match "*switches the output (q from 0 to 1)*" $message] \
         [catch {::imarga::power::energies [test_context] $one_edge [dict replace $good_values q_w1 0.05] 1.8 0.02} message] \
         [string match "*q_w1 is 0.05 V, off its rail*" $message]
} -result {1 1 1 1}

test power-2.3 {a missing or garbled value stops, naming the edge} -body {
    list [catch {::imarga::power::energies [test_context] $one_edge [dict remove $good_values il_t2] 1.8 0.02} message] \
         [string match "*edge 1 (data rise 0) has no value of il_t2*" $message] \
         [catch {::imarga::power::energies [test_context] $one_edge [dict replace $good_values qs_t1 -1e-1x] 1.8 0.02} message] \
         [string match "*has no value of qs_t1*" $message]
} -result {1 1 1 1}

# ==========================================================================
# Groups
# ==========================================================================

test power-3.1 {states just within 1.35 share one group holding the larger energies} -body {
    # sums 1.0 and 1.349 at the first slew, 2.0 and 2.0 at the second
    ::imarga::power::groups {{clock 0} {clock 1}} {{0.4 1.0} {0.5 1.2}} {{0.6 1.0} {0.849 0.8}}
} -result {{{} {0.5 1.2} {0.849 1.0}}}

test power-3.2 {states just past 1.35 at one slew are written one by one, in both orders} -body {
    list [::imarga::power::groups {{clock 0} {clock 1}} {{0.4 1.0} {0.5 1.2}} {{0.6 1.0} {0.851 0.8}}] \
         [::imarga::power::groups {{clock 1} {clock 0}} {{0.5 1.2} {0.4 1.0}} {{0.851 0.8} {0.6 1.0}}]
} -result {{{{clock 0} {0.4 1.0} {0.6 1.0}} {{clock 1} {0.5 1.2} {0.851 0.8}}} {{{clock 1} {0.5 1.2} {0.851 0.8}} {{clock 0} {0.4 1.0} {0.6 1.0}}}}

test power-3.3 {a sum at or below zero beside another differs from it} -body {
    list [llength [::imarga::power::groups {a b} {{-0.1} {0.1}} {{0.05} {0.1}}]] \
         [llength [::imarga::power::groups {a b} {{-0.1} {-0.1}} {{0.05} {0.05}}]]
} -result {2 1}

test power-3.4 {one state is one group without a condition} -body {
    ::imarga::power::groups {{clock 0}} {{0.2 0.3}} {{0.4 0.5}}
} -result {{{} {0.2 0.3} {0.4 0.5}}}

test power-3.5 {garbled or uneven energies stop} -body {
    list [catch {::imarga::power::groups {a b} {{0.1} {0.l}} {{0.1} {0.1}}} message] $message \
         [catch {::imarga::power::groups {a b} {{0.1} {0.1 0.2}} {{0.1} {0.1}}} message] $message \
         [catch {::imarga::power::groups {a b} {{0.1}} {{0.1} {0.1}}} message] $message
} -match glob -result {1 {*energy '0.l' is not a number} 1 {*energies over 2 slews where others have 1} 1 {*2 states with 1 rise and 2 fall energies}}

test power-3.6 {groups that hold in a state: none, one, two, and a role the state leaves out} -body {
    set groups {{{clear 1 data 0} {1} {1}} {{clear 1 data 1} {1} {1}} {{clear 1} {1} {1}} {{} {1} {1}}}
    list [::imarga::power::holding [lrange $groups 0 1] {{clear 0 data 0} {clear 1 data 1}}] \
         [::imarga::power::holding $groups {{clear 1 data 0}}] \
         [catch {::imarga::power::holding $groups {{data 0}}} message] $message
} -match glob -result {{{{clear 0 data 0} {}} {{clear 1 data 1} 1}} {{{clear 1 data 0} {0 2 3}}} 1 {*gives no level of 'clear'}}

cleanupTests
