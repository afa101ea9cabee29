# ==========================================================================
# measure.test  State checks and energies of the timing stage
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set good_states {q_t1 0.01 q_t3 0.0 q_t4 1.79 q_t6 1.8 q_t7 0.0 q_t8 0.0 q_t9 0.02 q_t13 1.8 q_t14 0.0}

test measure-1 {states on their rails pass} -body {
    ::imarga::measure::check_states [test_context] "point p" 1.8 $good_states $::imarga::measure::flop_clear_states
} -result {}

test measure-2 {a low state just past 10 % of vdd fails} -body {
    ::imarga::measure::check_states [test_context] "point p" 1.8 [dict replace $good_states q_t3 0.181] $::imarga::measure::flop_clear_states
} -returnCodes error -match glob -result {*state q_t3 at point p is 0.181 V, expected 0.0 V*}

test measure-3 {a high state just past 10 % of vdd fails, just inside passes} -body {
    list [catch {::imarga::measure::check_states [test_context] "point p" 1.8 [dict replace $good_states q_t13 1.619] $::imarga::measure::flop_clear_states}] \
         [catch {::imarga::measure::check_states [test_context] "point p" 1.8 [dict replace $good_states q_t13 1.621] $::imarga::measure::flop_clear_states}]
} -result {1 0}

test measure-4 {a missing state fails} -body {
    ::imarga::measure::check_states [test_context] "point p" 1.8 [dict remove $good_states q_t9] $::imarga::measure::flop_clear_states
} -returnCodes error -match glob -result {*no state q_t9*}

test measure-5 {event energy against a hand calculation} -body {
    # 1.8 V * (30 fC drawn - 2 uA mean quiet current * 5 ns) = 36 fJ
    set results [dict create points [dict create p [dict create \
        per 5e-9 qs_t3 -30e-15 il_t3 -1e-6 il_t4 -3e-6]]]
    format %.6e [::imarga::measure::event_energy [test_context] $results p 3 1.8]
} -result 3.600000e-14

test measure-6 {event energy needs the quiet current after the event} -body {
    set results [dict create points [dict create p [dict create per 5e-9 qs_t3 -30e-15 il_t3 -1e-12]]]
    ::imarga::measure::event_energy [test_context] $results p 3 1.8
} -returnCodes error -match glob -result {*no value of il_t4*}

cleanupTests
