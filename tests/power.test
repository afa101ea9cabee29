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
                dict for {role level} [dict get $state levels] {
                    if {[dict get $levels $role] != $level} {
                        lappend failures "$template $pin $index $role"
                    }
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

cleanupTests
