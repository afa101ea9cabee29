# ==========================================================================
# misses.test  Miss list, product libraries and present rows
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set flop  sky130_fd_sc_hd__dfrtp_4
set latch sky130_fd_sc_hd__dlxtp_1
set committed [file join $::imarga::root liberty sky130A imarga_sky130A_tt_025C_1v80.lib]

# ==========================================================================
# Check reports
# ==========================================================================

test misses-1.1 {a passing report has no error line} -body {
    ::imarga::misses::judge "unseen points\nworst: a at (1, 2) 1.00 %\nresult: pass\n" r
} -result {pass {}}

test misses-1.2 {a missed report gives its worst line} -body {
    ::imarga::misses::judge "unseen points\nworst: a at (1, 2) 6.00 %\nresult: MISS\n" r
} -result {MISS {worst: a at (1, 2) 6.00 %}}

test misses-1.3 {a missed report without a worst line gives its first missed row} -body {
    ::imarga::misses::judge "second methods\nD capacitance   1.0   1.2   -16.67% MISS\nleakage   1 1 0.00% pass\nresult: MISS\n" r
} -result {MISS {D capacitance 1.0 1.2 -16.67% MISS}}

test misses-1.4 {a report without a result line fails} -body {
    ::imarga::misses::judge "unseen points\nworst: a at (1, 2) 6.00 %\n" r
} -returnCodes error -match glob -result {*not a result line*}

test misses-1.5 {a garbled result fails} -body {
    ::imarga::misses::judge "unseen points\nresult: maybe\n" r
} -returnCodes error -match glob -result {*not a result line*}

test misses-1.6 {a miss that names no error fails} -body {
    ::imarga::misses::judge "unseen points\nresult: MISS\n" r
} -returnCodes error -match glob -result {*names no worst point*}

# ==========================================================================
# Miss list
# ==========================================================================

set folder [makeDirectory misses_reports]
foreach {cell check text} [list \
        $flop  unseen      "unseen points\nworst: CLK->Q cell_rise at (1, 2) 6.20 %\nresult: MISS" \
        $flop  second      "second methods\nresult: pass" \
        $latch unseen_last "unseen points\nworst: D->Q cell_rise at (1, 2) 1.00 %\nresult: pass"] {
    file mkdir [file join $folder $cell]
    makeFile $text $check.txt [file join $folder $cell]
}
set reports [list [file join $folder $flop unseen.txt] [file join $folder $flop second.txt] \
    [file join $folder $latch unseen_last.txt]]

test misses-2.1 {one missed cell among two} -body {
    ::imarga::misses::list_text sky130A tt_025C_1v80 [list $flop $latch] $reports
} -result "miss list of sky130A at tt_025C_1v80 from 3 check reports\ncells: $flop $latch\nmiss: $flop unseen worst: CLK->Q cell_rise at (1, 2) 6.20 %\nmisses: 1\n"

test misses-2.2 {a cell without a report fails} -body {
    ::imarga::misses::list_text sky130A tt_025C_1v80 [list $flop $latch] [lrange $reports 0 1]
} -returnCodes error -match glob -result "*no check report of $latch*"

test misses-2.3 {a report that is no cell check fails} -body {
    ::imarga::misses::list_text sky130A tt_025C_1v80 [list $flop] [list [file join $folder $flop path.txt]]
} -returnCodes error -match glob -result {*is not a check report of one cell*}

test misses-2.4 {a missing report fails} -body {
    ::imarga::misses::list_text sky130A tt_025C_1v80 [list $flop] [list [file join $folder $flop unseen_constraints.txt]]
} -returnCodes error -match glob -result {*is missing*}

test misses-2.5 {a list reads back} -body {
    set list [::imarga::misses::parse [::imarga::misses::list_text sky130A tt_025C_1v80 \
        [list $flop $latch] $reports] list]
    list [dict get $list corner] [::imarga::misses::missed_cells $list] [lindex [dict get $list misses] 0 2]
} -result [list tt_025C_1v80 $flop {worst: CLK->Q cell_rise at (1, 2) 6.20 %}]

test misses-2.6 {garbled lists fail} -body {
    set good "miss list of k at c from 1 check reports\ncells: a b\nmiss: a unseen worst: 6 %\nmisses: 1\n"
    lmap text [list \
        [string map {"miss: a" "missed a"} $good] \
        [string map {"misses: 1" "misses: 2"} $good] \
        [string map {"miss: a" "miss: z"} $good] \
        [string map {"cells: a b\n" ""} $good] \
        "" ] {
        catch {::imarga::misses::parse $text list} message
        regsub {^imarga: list } $message ""
    }
} -result {{line 3 is not a miss: 'missed a unseen worst: 6 %'} {counts 2 misses but lists 1} {line 3 names z, which is not among its cells} {names no cells on its second line} {does not open with a miss list's title}}

# ==========================================================================
# Product library
# ==========================================================================

test misses-3.1 {the product leaves out the missed cell and its templates} -body {
    set text [::imarga::misses::product_text [::imarga::read_file $committed] [list $latch] "planted"]
    set library [::imarga::libread::parse $text product]
    list [llength [::imarga::libread::children $library cell]] \
        [::imarga::libread::attribute [lindex [::imarga::libread::children $library cell] 0] area] \
        [regexp "cell \\($latch\\)|_$latch\\)" $text] [string match "*Left out by the miss list: planted*" $text]
} -result [list [expr {[llength [::imarga::libread::children [::imarga::libread::parse \
    [::imarga::read_file $committed] c] cell]] - 1}] [::imarga::libread::attribute [::imarga::libread::child \
    [::imarga::libread::parse [::imarga::read_file $committed] c] cell $flop] area] 0 1]

test misses-3.2 {no miss leaves the library as it is} -body {
    expr {[::imarga::misses::product_text [::imarga::read_file $committed] {} ""] eq [::imarga::read_file $committed]}
} -result 1

test misses-3.3 {a missed cell that the library lacks fails} -body {
    ::imarga::misses::product_text [::imarga::read_file $committed] sky130_fd_sc_hd__dfxtp_1 r
} -returnCodes error -match glob -result {*has no cell sky130_fd_sc_hd__dfxtp_1*}

# ==========================================================================
# Present rows
# ==========================================================================

proc miss_list {corner cells misses} {
    return [dict create kit sky130A corner $corner cells $cells misses $misses]
}

test misses-4.1 {one missed cell gives its cell row with the measured error} -body {
    ::imarga::misses::rows sky130 [list \
        [miss_list tt_025C_1v80 [list $flop $latch] {}] \
        [miss_list ss_125C_1v60 [list $flop $latch] [list [list $latch unseen {worst: D->Q cell_rise at (1, 2) 6.20 %}]]]]
} -result [list [list sky130:liberty:$latch/ss_125C_1v60/present "left out: unseen worst: D->Q cell_rise at (1, 2) 6.20 % (generated by bin/imarga pending from the miss list of sky130A at ss_125C_1v60)"]]

test misses-4.2 {a corner whose every cell missed gives its corner row} -body {
    ::imarga::misses::rows sky130 [list [miss_list ss_150C_1v40 [list $flop] \
        [list [list $flop unseen {worst: a 7 %}] [list $flop second {b MISS}]]]]
} -result [list [list sky130:liberty:ss_150C_1v40/present "left out, every cell missed: $flop unseen worst: a 7 %; $flop second b MISS (generated by bin/imarga pending from the miss list of sky130A at ss_150C_1v40)"]]

test misses-4.3 {new rows replace the configuration's own and keep every other row} -body {
    ::imarga::misses::pending_text [join [list \
        "imarga:cell:x                                  not built yet" \
        "sky130:liberty:old/tt/present                  left out" \
        "ci_sky130:liberty:other/tt/present             left out" \
        "sky130:arcs:y                                  tool: z"] \n] sky130 \
        [list [list sky130:liberty:new/tt/present "left out: 6 %"]]
} -result [join [list \
    "imarga:cell:x                                  not built yet" \
    "ci_sky130:liberty:other/tt/present             left out" \
    "sky130:arcs:y                                  tool: z" \
    "sky130:liberty:new/tt/present                  left out: 6 %"] \n]\n

# ==========================================================================
# Planted miss
# ==========================================================================

# The unseen results below are read off the committed Liberty at the
# centre of its last cell, so the check passes on them. The planted copy
# moves one delay 6 % away, past the bound of 5 % or 2 ps, as a
# deliberate test error.
proc unseen_from_liberty {context library} {
    set cell [dict get $context cell_data]
    set slews [lrange [::imarga::table::centres [::imarga::kit::slews $context]] end end]
    set loads [lrange [::imarga::table::centres [::imarga::kit::loads $context]] end end]
    set tables {}
    foreach arc [dict get $::imarga::check::arcs [dict get $cell template]] {
        lassign $arc group key pin_key timing_type output_key
        if {![dict exists $cell $output_key]} {
            continue
        }
        set table [::imarga::libread::arc_table $library [dict get $context cell] \
            [dict get $cell $output_key] [dict get $cell $pin_key] $timing_type $group]
        dict set tables $key [list [list [::imarga::table::lookup2 [dict get $table index_1] \
            [dict get $table index_2] [dict get $table rows] [lindex $slews 0] [lindex $loads 0]]]]
    }
    return [dict create slews $slews loads $loads tables $tables]
}

test misses-5.1 {a delay planted past the bound leaves its cell out with its measured error} -body {
    set context [::imarga::kit::context sky130A tt_025C_1v80 $flop test]
    set library [::imarga::libread::parse [::imarga::read_file $committed] $committed]
    set unseen [unseen_from_liberty $context $library]
    set clean [::imarga::check::unseen_report $context $unseen $committed "the last cell"]

    # deliberate test error: one delay of the copy moved by 6 %
    set planted $unseen
    dict set planted tables cell_rise [list [list [expr {[lindex [dict get $unseen tables cell_rise] 0 0] / 1.06}]]]
    set missed [::imarga::check::unseen_report $context $planted $committed "the last cell"]

    set planted_folder [makeDirectory misses_planted]
    foreach {cell text} [list $flop [dict get $missed text] $latch "unseen points\nresult: pass"] {
        file mkdir [file join $planted_folder $cell]
        makeFile $text unseen_last.txt [file join $planted_folder $cell]
    }
    set list [::imarga::misses::parse [::imarga::misses::list_text sky130A tt_025C_1v80 [list $flop $latch] \
        [list [file join $planted_folder $flop unseen_last.txt] [file join $planted_folder $latch unseen_last.txt]]] list]
    set product [::imarga::misses::product_text [::imarga::read_file $committed] \
        [::imarga::misses::missed_cells $list] planted]
    set rows [::imarga::misses::rows sky130 [list $list]]
    list [dict get $clean pass] [dict get $missed pass] \
        [expr {[string first "cell ($flop)" $product] < 0}] [expr {[string first "cell ($latch)" $product] > 0}] \
        [lindex $rows 0 0] [regexp {left out: unseen_last worst: CLK->Q cell_rise at \(\S+, \S+\) 6\.00 %} [lindex $rows 0 1]]
} -result [list 1 0 1 1 sky130:liberty:$flop/tt_025C_1v80/present 1]

cleanupTests
