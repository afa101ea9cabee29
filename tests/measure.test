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

# ==========================================================================
# Latch timing
# ==========================================================================

test measure-6 {the latch deck reports every quiet-window state that is checked} -body {
    set template [::imarga::deck::template latch]
    lmap name [dict keys $::imarga::measure::latch_states] {
        expr {[string first "echo \"$name = \$&$name\"" $template] >= 0}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

# The planted deck is a copy of decks/latch.sp with the patch of
# tests/faults applied, read in place of the template for this test only.
proc with_latch_deck {patch script} {
    set folder [file join $::imarga::root build test_decks [file rootname [file tail $patch]]]
    file delete -force $folder
    file mkdir [file join $folder decks]
    file copy [file join $::imarga::root decks latch.sp] [file join $folder decks latch.sp]
    exec patch -s -d $folder -p1 < $patch
    rename ::imarga::deck::template ::imarga::deck::template_kept
    proc ::imarga::deck::template {name} "::imarga::read_file \[file join [list $folder] decks \$name.sp\]"
    try {
        uplevel 1 $script
    } finally {
        rename ::imarga::deck::template {}
        rename ::imarga::deck::template_kept ::imarga::deck::template
    }
}

test measure-7 {D to Q through the open latch at one point of dlhq_1} -body {
    set context [::imarga::kit::context ihp-sg13g2 typ_1p20V_25C sg13g2_dlhq_1 test_latch]
    set tables [dict get [::imarga::measure::latch_timing $context {0.1583} {0.01423}] tables]
    lmap name {data_cell_rise data_cell_fall cell_rise cell_fall} {
        set value [lindex [dict get $tables $name] 0 0]
        expr {$value > 0.02 && $value < 0.5}
    }
} -result {1 1 1 1}

test measure-8 {a D to Q measure taken after GATE has closed stops the stage} -body {
    set context [::imarga::kit::context ihp-sg13g2 typ_1p20V_25C sg13g2_dlhq_1 test_latch_closed]
    with_latch_deck [file join $::imarga::root tests faults latch_closed_before_data.patch] {
        ::imarga::measure::latch_timing $context {0.1583} {0.01423}
    }
} -returnCodes error -match glob -result {*state q_w2 at point * is * V, expected 1.2 V*}

cleanupTests
