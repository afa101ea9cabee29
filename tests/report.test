# ==========================================================================
# report.test  Lines taken into the committed reports
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set folder [makeDirectory report_lines]
set passing [makeFile "worst: x at (1, 2) 3.51 %\npoints: 216\nresult: pass" passing.txt $folder]
set missing [makeFile "worst: x at (1, 2) 6.20 %\npoints: 216\nresult: MISS" missing.txt $folder]

test report-1 {matching lines of a passing report are taken} -body {
    ::imarga::report::lines $passing {^worst ^points}
} -result {{worst: x at (1, 2) 3.51 %} {points: 216}}

test report-2 {a report that misses stops the report} -body {
    ::imarga::report::lines $missing {^worst}
} -returnCodes error -match glob -result {*does not end in a pass*}

test report-3 {a missing report stops the report} -body {
    ::imarga::report::lines [file join $folder absent.txt] {^worst}
} -returnCodes error -match glob -result {*is missing*}

test report-4 {a report without the section asked for stops the report} -body {
    ::imarga::report::lines $passing {^arrival}
} -returnCodes error -match glob -result {*no line matching*}

test report-5 {a report of some cells is named for them, one of every cell is not} -body {
    list [::imarga::report::file_name sky130A accuracy {}] \
         [::imarga::report::file_name sky130A accuracy {sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__dlxtp_1}] \
         [::imarga::report::file_name sky130A constraints sky130_fd_sc_hd__dlxtp_1] \
         [::imarga::report::cells_option [::imarga::kit::load sky130A] sky130_fd_sc_hd__dlxtp_1]
} -result {accuracy.md accuracy.md constraints_sky130_fd_sc_hd__dlxtp_1.md {-cells "sky130_fd_sc_hd__dlxtp_1" }}

test report-6 {a cell that is not the kit's stops the report} -body {
    ::imarga::report::file_name ihp-sg13g2 accuracy sky130_fd_sc_hd__dlxtp_1
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__dlxtp_1 is not a cell of kit ihp-sg13g2*}

# ==========================================================================
# Searches and their changes
# ==========================================================================

# Hold results of a flop on 2 by 2 slews, in ns, with a bracket record per
# point as the constraint stage writes it.
proc hold_results {push_out pass_fail {search ""}} {
    set value [lmap push $push_out fail $pass_fail {
        lmap a $push b $fail {expr {max($a, $b)}}
    }]
    if {$search eq ""} {
        set search {{{push_out {kind first widenings 0} pass_fail {kind first widenings 0}}
                     {push_out {kind neighbour widenings 1} pass_fail {kind neighbour widenings 0}}}
                    {{push_out {kind column widenings 0} pass_fail {kind column widenings 2}}
                     {push_out {kind plane widenings 0} pass_fail {kind plane widenings 0}}}}
    }
    set table [dict create push_out $push_out pass_fail $pass_fail value $value search $search]
    return [dict create index_1 {0.01 0.5} index_2 {0.01 1.5} transients 40 seconds 12.5 \
        tables [dict create rise_constraint $table fall_constraint $table]]
}

set before [hold_results {{-0.100 -0.300} {-0.050 -0.250}} {{-0.120 -0.320} {-0.070 -0.270}}]

test report-7 {search figures count points, hits and widenings per kind} -body {
    set figures [::imarga::report::search_figures flop_clear hold $before]
    list [dict get $figures points] [::imarga::report::hits $figures {plane row column}] \
         [::imarga::report::hits $figures neighbour] [::imarga::report::hits $figures interpolated] \
         [dict get $figures kinds column widenings]
} -result {8 {6/8 (75 %)} {2/4 (50 %)} none 4}

test report-8 {results without a bracket record or with garbled widenings stop the figures} -body {
    set old [hold_results {{0 0} {0 0}} {{0 0} {0 0}}]
    dict unset old tables rise_constraint search
    set garbled [hold_results {{0 0} {0 0}} {{0 0} {0 0}} \
        {{{pass_fail {kind first widenings x}} {pass_fail {kind first widenings 0}}} {{pass_fail {kind first widenings 0}} {pass_fail {kind first widenings 0}}}}]
    list [catch {::imarga::report::search_figures flop_clear hold $old} first] \
         [string match "*no bracket record of rise_constraint*" $first] \
         [catch {::imarga::report::search_figures flop_clear hold $garbled} second] \
         [string match "*widenings 'x'*" $second]
} -result {1 1 1 1}

# The pass-fail value at (0.5, 1.5) moves by +0.6 ps and the push-out value
# at (0.01, 0.01) by -0.4 ps, then the other way round.
test report-9 {the largest change is found whichever sign and criterion holds it} -body {
    set up [hold_results {{-0.1004 -0.300} {-0.050 -0.250}} {{-0.120 -0.320} {-0.070 -0.2694}}]
    set down [hold_results {{-0.0994 -0.300} {-0.050 -0.250}} {{-0.120 -0.320} {-0.070 -0.2706}}]
    lmap after [list $up $down] {
        set largest [::imarga::report::changes flop_clear hold $before $after]
        lmap name {push_out pass_fail value} {
            set change [dict get $largest $name]
            list [format %+.1f [expr {[dict get $change change] * 1e3}]] \
                 [dict get $change related] [dict get $change constrained]
        }
    }
} -result {{{-0.4 0.01 0.01} {+0.6 0.5 1.5} {-0.4 0.01 0.01}} {{+0.6 0.01 0.01} {-0.6 0.5 1.5} {+0.6 0.01 0.01}}}

test report-10 {other slews, a criterion that applies on one side only and a garbled value stop the comparison} -body {
    set moved $before
    dict set moved index_2 {0.01 1.2}
    set one_sided $before
    dict set one_sided tables fall_constraint push_out {{na -0.300} {-0.050 -0.250}}
    set garbled $before
    dict set garbled tables fall_constraint pass_fail {{-0.120 -0.320} {x -0.270}}
    lmap after [list $moved $one_sided $garbled] {
        list [catch {::imarga::report::changes flop_clear hold $before $after} message] \
             [lindex [regexp -inline {other slews|'na' before|'-0.100' before|is not a number} $message] 0]
    }
} -result {{1 {other slews}} {1 {'-0.100' before}} {1 {is not a number}}}

set unseen_folder [makeDirectory report_unseen]
makeFile "unseen points of c at k, centre of every cell (bound)\nworst: a at (1, 2) 3.00 %\npoints: 36\nresult: pass" unseen.txt $unseen_folder
makeFile "unseen points of c at k, centre of the last cell (bound)\nworst: b at (3, 4) 1.00 %\npoints: 1\nresult: pass" unseen_last.txt $unseen_folder

test report-11 {the rows of one set of unseen points are read, never the other set's, and none where it did not run} -body {
    list [::imarga::report::unseen_rows $unseen_folder unseen_last "unseen points" k c] \
         [::imarga::report::unseen_rows $unseen_folder unseen_constraints "unseen constraint points" k c]
} -result {{{| k | c | centre of the last cell (bound) |} {| k | c | worst: b at (3, 4) 1.00 % |} {| k | c | points: 1 |}} {}}

test report-12 {the governing table gives one letter per point, a row per related slew} -body {
    set results [dict create index_1 {0.01 0.5} index_2 {0.01 0.2 1.5} tables [dict create \
        rise_constraint [dict create governing {{push_out push_out pass_fail} {pass_fail push_out push_out}}]]]
    ::imarga::report::governing_line c $results hold rise_constraint {ss c hold rise_constraint}
} -result {ss c hold rise_constraint {0.01 0.5} {0.01 0.2 1.5} {PPF FPP} -}

test report-12.1 {a latch's line names the history of every point after its criteria, and a garbled history fails} -body {
    set results [dict create index_1 {0.01 0.5} index_2 {0.01 1.5} tables [dict create \
        fall_constraint [dict create governing {{pass_fail pass_fail} {pass_fail pass_fail}} \
            history {{held written} {written held}}]]]
    list [::imarga::report::governing_line c $results hold fall_constraint {ss c hold fall_constraint} history] \
         [catch {::imarga::report::governing_line c [dict set results tables fall_constraint history \
             {{held stored} {written held}}] hold fall_constraint {} history} message] $message \
         [catch {::imarga::report::governing_line c $results hold fall_constraint {} state} message] $message
} -result {{ss c hold fall_constraint {0.01 0.5} {0.01 1.5} {FF FF} {HW WH}} 1 {imarga: the hold fall_constraint of c names history 'stored'} 1 {imarga: the hold fall_constraint results of c record no state}}

test report-13 {a garbled criterion, a short row, a missing table or axis fails} -body {
    set good [dict create index_1 {0.01 0.5} index_2 {0.01 0.2} tables [dict create \
        rise_constraint [dict create governing {{push_out pass_fail} {pass_fail push_out}}]]]
    set cases [list \
        [dict set good tables rise_constraint governing {{push_out maybe} {pass_fail push_out}}] \
        [dict set good tables rise_constraint governing {{push_out} {pass_fail push_out}}] \
        [dict set good tables rise_constraint governing {{push_out pass_fail}}] \
        [dict remove $good index_2] \
        [dict set good tables {}]]
    lmap results $cases {
        catch {::imarga::report::governing_line c $results hold rise_constraint {}} message
        regsub {^imarga: } $message ""
    }
} -result {{the hold rise_constraint of c names criterion 'maybe'} {a row of the hold rise_constraint of c has 1 points for 2 constrained slews} {the hold rise_constraint of c has 1 rows for 2 related slews} {the hold results of c have no index_2} {the hold results of c have no governing rise_constraint}}

test report-14 {a recorded miss of one cell is shown, and refused where a pass is needed} -body {
    set folder [makeDirectory report_missed]
    makeFile "unseen points of c at k, centre of every cell (bound)\nx 1 2 6.78% MISS\nworst: x at (1, 2) 6.78 %\npoints: 36\nresult: MISS" unseen.txt $folder
    list [::imarga::report::unseen_rows $folder unseen "unseen points" k c] \
         [catch {::imarga::report::lines [file join $folder unseen.txt] {^worst}} message] \
         [string match "*does not end in a pass*" $message]
} -result {{{| k | c | centre of every cell (bound) |} {| k | c | worst: x at (1, 2) 6.78 % |} {| k | c | points: 36 |} {| k | c | result: MISS, so the cell is left out of the product library |}} 1 1}

test report-15 {the second methods keep the pin energy bench's edges and its closing line, and not the report's header} -body {
    set second [makeFile [join {
        {second methods for sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80 (bound 10.0 %)}
        {D capacitance (pf), AC over 180 biases     0.00163645   0.00163075    0.35% pass}
        {CLK fall, RESET_B high, D high, Q low (fJ)                       39.122    39.740   -0.618 pass}
        {SCE rise, D low, SCD high, CLK high, Q high (fJ)                 3.753     3.721   +0.033 pass}
        {pin energies at slew 0.05318 ns, Q at 0.004346 pf: 1 transient of 40 steps, 3.8 s}
        {result: pass}
    } \n] second.txt $folder]
    lmap line [::imarga::report::lines $second $::imarga::report::second_patterns recorded] {lindex $line 0}
} -result {D CLK SCE pin}

cleanupTests
