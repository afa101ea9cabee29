# ==========================================================================
# measure.test  State checks and energies of the timing stage
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set expected {q_a 0 q_b 1}

test measure-1 {states on their rails pass} -body {
    ::imarga::measure::check_states [test_context] "point p" 1.8 {q_a 0.01 q_b 1.79} $expected
} -result {}

test measure-2 {a low state just past 10 % of vdd fails} -body {
    ::imarga::measure::check_states [test_context] "point p" 1.8 {q_a 0.181 q_b 1.8} $expected
} -returnCodes error -match glob -result {*state q_a at point p is 0.181 V, expected 0.0 V*}

test measure-3 {a high state just past 10 % of vdd fails, just inside passes} -body {
    list [catch {::imarga::measure::check_states [test_context] "point p" 1.8 {q_a 0 q_b 1.619} $expected}] \
         [catch {::imarga::measure::check_states [test_context] "point p" 1.8 {q_a 0 q_b 1.621} $expected}]
} -result {1 0}

test measure-4 {a missing state fails} -body {
    ::imarga::measure::check_states [test_context] "point p" 1.8 {q_a 0} $expected
} -returnCodes error -match glob -result {*no state q_b*}

test measure-4b {an output not settled to 1 % of vdd fails, one within passes} -body {
    set tolerance $::imarga::measure::settled_tolerance
    list [catch {::imarga::measure::check_states [test_context] "point p" 1.8 {q_a 0 q_b 1.7819} $expected $tolerance}] \
         [catch {::imarga::measure::check_states [test_context] "point p" 1.8 {q_a 0.0179 q_b 1.8} $expected $tolerance}]
} -result {1 0}

test measure-4c {the timing deck reports every quiet-window state that is checked} -body {
    set template [::imarga::deck::template flop_clear]
    lmap name [dict keys $::imarga::measure::flop_clear_states] {
        expr {[string first "echo \"$name = \$&$name\"" $template] >= 0}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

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
