# ==========================================================================
# check.test  Unseen-point comparison against its bound
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

test check-1 {just inside 5 % passes, just past fails, both signs} -body {
    list [::imarga::check::within 1.0499 1.0 1e-9] [::imarga::check::within 1.0501 1.0 1e-9] \
         [::imarga::check::within 0.9501 1.0 1e-9] [::imarga::check::within 0.9499 1.0 1e-9]
} -result {1 0 1 0}

test check-2 {small values pass on 2 ps, and fail just past it} -body {
    list [::imarga::check::within 0.0119 0.010 1e-9] [::imarga::check::within 0.0121 0.010 1e-9] \
         [::imarga::check::within 0.0081 0.010 1e-9] [::imarga::check::within 0.0079 0.010 1e-9]
} -result {1 0 1 0}

test check-3 {the larger of the two bounds applies} -body {
    # 5 % of 0.03 ns is 1.5 ps, so 2 ps is the bound here
    list [::imarga::check::within 0.0319 0.030 1e-9] [::imarga::check::within 0.0321 0.030 1e-9]
} -result {1 0}

test check-4 {the worst point is found whichever comes first} -body {
    set a {arc-a 0.1 0.01 1.02 1.0}
    set b {arc-b 0.2 0.02 0.96 1.0}
    list [lindex [dict get [::imarga::check::compare [list $a $b] 1e-9] worst] 0] \
         [lindex [dict get [::imarga::check::compare [list $b $a] 1e-9] worst] 0]
} -result {arc-b arc-b}

test check-5 {one miss fails the whole check and is named} -body {
    set result [::imarga::check::compare {
        {arc-a 0.1 0.01 1.02 1.0}
        {arc-b 0.2 0.02 1.06 1.0}
        {arc-c 0.3 0.03 1.01 1.0}
    } 1e-9]
    list [dict get $result pass] [lindex [dict get $result worst_failed] 0]
} -result {0 arc-b}

test check-6 {a zero simulated value fails} -body {
    ::imarga::check::compare {{arc-a 0.1 0.01 1.0 0}} 1e-9
} -returnCodes error -match glob -result {*is zero*}

test check-7 {nothing to compare fails} -body {
    ::imarga::check::compare {} 1e-9
} -returnCodes error -match glob -result {*no unseen point*}

test check-8 {a garbled value fails} -body {
    ::imarga::check::compare {{arc-a 0.1 0.01 1.0 x}} 1e-9
} -returnCodes error -match glob -result {*}

# ==========================================================================
# Constraints at unseen points
# ==========================================================================

test check-9 {a constraint just past 2 ps misses, just inside passes, both signs} -body {
    set result [::imarga::check::constraint_compare {
        {a 0.1 0.1 0.0119 0.010 push_out}
        {b 0.1 0.1 0.0121 0.010 push_out}
        {c 0.1 0.1 -0.0121 -0.010 pass_fail}
        {d 0.1 0.1 -0.0119 -0.010 pass_fail}
    } 1e-9]
    list [lmap row [dict get $result rows] {lindex $row 8}] [dict get $result pass]
} -result {{1 0 0 1} 0}

test check-10 {a large constraint is judged on 5 %} -body {
    set result [::imarga::check::constraint_compare {
        {a 0.1 0.1 -0.5249 -0.5 push_out}
        {b 0.1 0.1 -0.5251 -0.5 push_out}
    } 1e-9]
    lmap row [dict get $result rows] {lindex $row 8}
} -result {1 0}

test check-11 {the worst row is the one nearest its bound, in either order} -body {
    # 1.5 ps on a 2 ps bound is 0.75 of it, 20 ps on a 25 ps bound is 0.80
    set a {a 0.1 0.1 0.0115 0.010 push_out}
    set b {b 0.1 0.1 -0.520 -0.5 push_out}
    list [lindex [dict get [::imarga::check::constraint_compare [list $a $b] 1e-9] worst] 0] \
         [lindex [dict get [::imarga::check::constraint_compare [list $b $a] 1e-9] worst] 0]
} -result {b b}

test check-12 {a garbled constraint value, or none, stops the check} -body {
    list [catch {::imarga::check::constraint_compare {{a 0.1 0.1 x 0.01 push_out}} 1e-9}] \
         [catch {::imarga::check::constraint_compare {} 1e-9}]
} -result {1 1}

# A written setup table whose corners all differ, against unseen results
# at the centres of both axes.
set constraint_liberty {library (t) {
    lu_table_template (c) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 0.1, 1.0");
        index_2 ("0.01, 0.1, 1.0");
    }
    cell (x) {
        pin (D) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (c) {
                    values ("0.10, 0.13, 0.30", "0.12, 0.16, 0.35", "0.20, 0.25, 0.50");
                }
                fall_constraint (c) {
                    values ("1.10, 1.13, 1.30", "1.12, 1.16, 1.35", "1.20, 1.25, 1.50");
                }
            }
        }
    }
}}

test check-13 {unseen constraints are looked up off the grid in both axes and in the last interval} -body {
    set library [::imarga::libread::parse $constraint_liberty]
    # by hand, each point half way along its intervals:
    # (0.055, 0.055): rows 0.115 and 0.14, so 0.1275
    # (0.055, 0.55), last constrained interval: rows 0.215 and 0.255, so 0.235
    # (0.55, 0.055), last related interval: rows 0.14 and 0.225, so 0.1825
    # (0.55, 0.55), last interval of both: rows 0.255 and 0.375, so 0.315
    set unseen [dict create setup [dict create pin D related_pin CLK index_1 {0.055 0.55} index_2 {0.055 0.55} \
        tables [dict create \
            rise_constraint [dict create value {{0.1275 0.235} {0.1825 0.315}} \
                governing {{push_out push_out} {pass_fail push_out}}] \
            fall_constraint [dict create value {{1.1275 1.235} {1.1825 1.315}} \
                governing {{push_out push_out} {push_out push_out}}]]]]
    set context [dict create kit sky130A corner tt_025C_1v80 cell x stage test cell_data {template flop_clear}]
    lmap point [lrange [::imarga::check::constraint_points $context $unseen $library] 0 3] {
        list [lindex $point 1] [lindex $point 2] [format %.4f [lindex $point 3]] [lindex $point 5]
    }
} -result {{0.055 0.055 0.1275 push_out} {0.055 0.55 0.2350 push_out} {0.55 0.055 0.1825 pass_fail} {0.55 0.55 0.3150 push_out}}

test check-14 {unseen results without a table of the arc stop the check} -body {
    set library [::imarga::libread::parse $constraint_liberty]
    set unseen [dict create setup [dict create pin D related_pin CLK index_1 {0.055} index_2 {0.055} tables {}]]
    ::imarga::check::constraint_points [dict create kit sky130A corner tt cell x stage test cell_data {template flop_clear}] $unseen $library
} -returnCodes error -match glob -result {*unseen results of setup have no rise_constraint*}

test check-15 {the last cell's centre lies in the last interval of both axes, off the grid} -body {
    list [::imarga::check::unseen_axes {0.01 0.1 1.0} {0.001 0.01 0.1} every] \
         [::imarga::check::unseen_axes {0.01 0.1 1.0} {0.001 0.01 0.1} last]
} -result {{{0.055 0.55} {0.0055 0.055}} {0.55 0.055}}

test check-16 {a set of cells that is neither every nor last fails} -body {
    ::imarga::check::unseen_axes {0.01 0.1 1.0} {0.001 0.01 0.1} first
} -returnCodes error -match glob -result {*neither every nor last*}

# ==========================================================================
# Cases of single transients
# ==========================================================================

set case_text {# a case
kit          ihp-sg13g2
corner       slow_1p08V_150C
cell         sg13g2_dfrbp_2
arc          hold
table        rise_constraint
related      0.01
constrained  2.0
offsets_ps   {-518.50 -518.52}
pass_fail    {1 0}
}

test check-17 {a case file is read with its offsets and outcomes} -body {
    set path [makeFile $case_text case_good.tcl]
    set case [::imarga::check::case_read $path]
    list [dict get $case offsets_ps] [dict get $case pass_fail] [dict get $case related]
} -result {{-518.50 -518.52} {1 0} 0.01}

test check-18 {a missing or garbled case file fails with the file and line named} -body {
    set results [list [catch {::imarga::check::case_read [file join [temporaryDirectory] no_case.tcl]} message] \
        [string match "*no case file*no_case.tcl" $message]]
    foreach {name from to pattern} {
        unknown "arc          hold"             "arcs hold"         {*line 5: unknown key 'arcs'*}
        number  "-518.52"                       "-518.5x"           {*line 9: offsets_ps holds '-518.5x', not a number*}
        count   "{1 0}"                         "{1}"               {*1 pass_fail outcomes for 2 offsets*}
        outcome "{1 0}"                         "{1 2}"             {*outcome '2' is not 0 or 1*}
        missing "table        rise_constraint"  ""                  {*: no table}
        twice   "cell         sg13g2_dfrbp_2"   "kit nokit"         {*line 4: kit given twice*}
        values  "related      0.01"             "related 0.01 0.05" {*line 7: expected a key and one value*}
    } {
        set path [makeFile [string map [list $from $to] $::case_text] case_$name.tcl]
        lappend results [catch {::imarga::check::case_read $path} message] [string match $pattern $message]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test check-19 {a case passes when every outcome is as expected, and fails on one that differs} -body {
    set case [::imarga::check::case_read [makeFile $case_text case_good.tcl]]
    set good [dict create -5.185e-10 {pass_fail 1 push_out 0 values {q_stray 0.0276 qn_stray 1.0364}} \
                          -5.1852e-10 {pass_fail 0 push_out 0 values {q_stray 0.1082 qn_stray 1.0099}}]
    set bad [dict replace $good -5.1852e-10 {pass_fail 1 push_out 0 values {q_stray 0.0274 qn_stray 1.0364}}]
    set first [::imarga::check::case_report $case $good 1.08 0]
    set second [::imarga::check::case_report $case $bad 1.08 0]
    list [dict get $first pass] [dict get $second pass] \
         [string match "*| -518.52 | 0 | 0 | 0 | q 108.2, qn 70.1 |*" [dict get $first text]]
} -result {1 0 1}

test check-20 {a case without an outcome at one of its offsets fails} -body {
    set case [::imarga::check::case_read [makeFile $case_text case_good.tcl]]
    ::imarga::check::case_report $case [dict create -5.185e-10 {pass_fail 1 values {}}] 1.08 0
} -returnCodes error -match glob -result {*no outcome at -518.52 ps*}

test check-21 {a case's variant is read under its arc's own key, and under another key fails} -body {
    set hold [::imarga::check::case_read [makeFile $case_text case_good.tcl]]
    set latch [dict replace $hold arc hold history written]
    set scan [dict replace $hold arc enable_setup state data_high]
    list [::imarga::check::case_variant $hold flop_clear] \
         [::imarga::check::case_variant $latch latch] \
         [::imarga::check::case_variant $scan flop_scan] \
         [catch {::imarga::check::case_variant [dict replace $hold arc enable_setup history held] flop_scan} message] \
         [string match "*gives a history, which arc enable_setup of template flop_scan has not" $message] \
         [catch {::imarga::check::case_variant [dict replace $hold state data_low] flop_clear} message] \
         [string match "*gives a state, which arc hold of template flop_clear has not" $message]
} -result {{} written data_high 1 1 1 1}

test check-22 {a pulse width's case names the value it captures, and another arc's names none} -body {
    set hold [::imarga::check::case_read [makeFile $case_text case_good.tcl]]
    set pulse [dict replace $hold arc pulse_clock table fall_constraint capture 0]
    list [::imarga::check::case_capture $hold flop_clear] \
         [::imarga::check::case_capture $pulse flop_clear] \
         [::imarga::check::case_capture [dict replace $pulse capture 1] flop_clear] \
         [catch {::imarga::check::case_capture [dict remove $pulse capture] flop_clear} message] \
         [string match "*names the value it captures, one of 1 or 0" $message] \
         [catch {::imarga::check::case_capture [dict replace $pulse capture 2] flop_clear} message] \
         [catch {::imarga::check::case_capture [dict replace $pulse arc pulse_clear table fall_constraint capture 1] flop_clear} message] \
         [string match "*one of 0" $message] \
         [catch {::imarga::check::case_capture [dict replace $hold capture 1] flop_clear} message] \
         [string match "*gives a capture, which arc hold*" $message]
} -result {{} 0 1 1 1 1 1 1 1 1}

cleanupTests
