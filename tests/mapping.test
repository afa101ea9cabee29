# ==========================================================================
# mapping.test  Yosys statistics, mapping decision and Yosys runs
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]
if {[namespace which ::imarga::mapping::run] eq ""} {
    source [file join $::imarga::root tcl imarga mapping.tcl]
}

set cases [file join $::imarga::root tests cases]

# Statistics text
proc statistics_text {lines {total 12}} {
    return [join [list \
        "\{" \
        "   \"modules\": \{" \
        "      \"\\\\small_design\": \{" \
        "         \"num_cells\":         $total," \
        "         \"num_cells_by_type\": \{" \
        "            \"\$_XOR_\": 3" \
        "         \}" \
        "      \}" \
        "   \}," \
        "      \"design\": \{" \
        "         \"num_wires\":         14," \
        "         \"num_cells\":         $total," \
        "         \"num_submodules\":       0," \
        "         \"num_cells_by_type\": \{" \
        {*}$lines \
        "         \}" \
        "      \}" \
        "\}"] \n]
}

# Result of a mapping run, classified on a library of one flop and one
# latch, or on the cells given
proc mapping_result {counts design_state {cells {test_dfrtp flop test_dlxtp latch}}
        {info {matches {} skipped {}}}} {
    set result [::imarga::mapping::classify $counts $cells]
    dict set result unused [::imarga::mapping::unused $cells [dict get $result mapped] \
        [dict get $result unmapped] $info]
    return [dict merge $result [dict create library two_cells \
        liberty [file join $::cases one_flop.lib] design [file join $::cases small_design.v] \
        top small_design design_state $design_state refused {} sessions 2 seconds 0.3]]
}

# What dfflibmap -info prints for scan_flop.lib, its list of mappings cut
# short
set info_text [join {
    ""
    "4. Executing DFFLIBMAP pass (mapping DFF/DLATCH cells to sequential cells from liberty file)."
    "Inference failed on expression '(D&!SCE) | (SCD&SCE)' in next_state attribute of cell 'test_sdfxtp' because it does not contain ff output 'IQ' - skipping."
    "  cell test_dfrtp (noninv, pins=4, area=0.00) is a direct match for cell type $_DFF_PN0_."
    "  cell test_dfstp (noninv, pins=4, area=0.00) is a direct match for cell type $_DFF_PN1_."
    "  cell test_dlxtp (noninv, pins=3, area=0.00) is a direct match for cell type $_DLATCH_P_."
    "  final dff/dlatch cell mappings:"
    "    unmapped dff/dlatch cell: $_DFF_P_"
    "    \\test_dfrtp _DFF_PN0_ (.CLK( C), .D( D), .Q( Q), .RESET_B( R));"
    "    \\test_dfstp _DFF_PN1_ (.CLK( C), .D( D), .Q( Q), .SET_B( R));"
    "    \\test_dlxtp _DLATCH_P_ (.D( D), .GATE( E), .Q( Q));"
    "dfflegalize command line: dfflegalize -cell $_DFF_PN0_ 01 -cell $_DFF_PN1_ 01 -cell $_DLATCH_P_ 01 t:$_DFF* t:$_SDFF* t:$_DLATCH*"
    ""
} \n]

set scan_message "Inference failed on expression '(D&!SCE) | (SCD&SCE)' in next_state attribute\
    of cell 'test_sdfxtp' because it does not contain ff output 'IQ' - skipping."

proc last_line {report} {
    return [lindex [split [dict get $report text] \n] end]
}

# ==========================================================================
# Statistics
# ==========================================================================

test mapping-1.1 {the design section gives counts by cell type} -body {
    ::imarga::mapping::statistics [statistics_text {
        {            "$_XOR_": 3,}
        {            "test_dfrtp": 9}
    }]
} -result {{$_XOR_} 3 test_dfrtp 9}

test mapping-1.2 {a count line that does not read stops the parse} -body {
    ::imarga::mapping::statistics [statistics_text {
        {            "$_XOR_": 3,}
        {            "test_dfrtp": nine}
    }]
} -returnCodes error -match glob -result {imarga: *cannot read cell count line*}

test mapping-1.3 {counts that miss the cell total stop the parse} -body {
    ::imarga::mapping::statistics [statistics_text {
        {            "test_dfrtp": 9}
    }]
} -returnCodes error -match glob -result {imarga: *add up to 9, not num_cells 12}

test mapping-1.4 {statistics without a design section stop the parse} -body {
    set text [statistics_text {{            "test_dfrtp": 12}}]
    ::imarga::mapping::statistics [string map {{"design":} {"summary":}} $text]
} -returnCodes error -result {imarga: statistics has no design section}

test mapping-1.5 {dfflibmap -info gives the types of each cell and the cells it skipped} -body {
    set info [::imarga::mapping::dfflibmap_info $info_text]
    list [dict get $info matches] [expr {[dict get $info skipped] eq [list test_sdfxtp $scan_message]}] \
        [dict get $info legalize selection]
} -result {{test_dfrtp {{$_DFF_PN0_}} test_dfstp {{$_DFF_PN1_}} test_dlxtp {{$_DLATCH_P_}}} 1 {{t:$_DFF*} {t:$_SDFF*} {t:$_DLATCH*}}}

test mapping-1.6 {a dfflibmap line of no known form stops the read} -body {
    ::imarga::mapping::dfflibmap_info [string map {{is a direct match} {matches}} $info_text]
} -returnCodes error -match glob -result {imarga: dfflibmap -info: cannot read line '  cell test_dfrtp *matches*'}

test mapping-1.7 {dfflibmap output cut before its list of mappings stops the read} -body {
    ::imarga::mapping::dfflibmap_info [string range $info_text 0 [string first "  final" $info_text]-1]
} -returnCodes error -result {imarga: dfflibmap -info has no list of final cell mappings}

test mapping-1.8 {empty dfflibmap output stops the read} -body {
    ::imarga::mapping::dfflibmap_info "\n"
} -returnCodes error -result {imarga: dfflibmap -info holds 0 dfflibmap headers, not 1}

# ==========================================================================
# Decision
# ==========================================================================

test mapping-2.1 {mapped flops and latches and nothing unmapped pass} -body {
    set report [::imarga::mapping::report [mapping_result {test_dfrtp 9 test_dlxtp 4 {$_XOR_} 3} {flop 9 latch 4}]]
    list [dict get $report pass] [last_line $report]
} -result {1 {result: pass}}

test mapping-2.2 {one unmapped flop fails} -body {
    set report [::imarga::mapping::report [mapping_result {test_dfrtp 8 {$_DFFSR_PPN_} 1} {flop 9 latch 0}]]
    list [dict get $report pass] [last_line $report]
} -result {0 {result: FAIL (1 sequential cell unmapped)}}

test mapping-2.3 {no library flop or latch mapped fails} -body {
    set report [::imarga::mapping::report [mapping_result {{$_XOR_} 3} {flop 0 latch 0}]]
    list [dict get $report pass] [last_line $report]
} -result {0 {result: FAIL (no library flop or latch mapped)}}

test mapping-2.4 {a latch left as a Yosys cell fails and is named} -body {
    set report [::imarga::mapping::report [mapping_result {test_dfrtp 9 test_dlxtp 3 {$_DLATCH_P_} 1} {flop 9 latch 4}]]
    set lines [split [dict get $report text] \n]
    list [dict get $report pass] [lsearch -inline -regexp $lines {^unmapped}] [lindex $lines end]
} -result {0 {unmapped     $_DLATCH_P_                      latch       1} {result: FAIL (1 sequential cell unmapped)}}

test mapping-2.5 {a design of only latches, all mapped, passes} -body {
    dict get [::imarga::mapping::report [mapping_result {test_dlxtp 2} {flop 0 latch 2}]] pass
} -result 1

test mapping-2.6 {the report names how many flops and latches went onto which cell} -body {
    set report [::imarga::mapping::report [mapping_result {test_dfrtp 9 test_dlxtp 4} {flop 9 latch 4}]]
    lrange [split [dict get $report text] \n] 2 4
} -result {{design       9 flops, 4 latches} {mapped       test_dfrtp                       flop        9} {             test_dlxtp                       latch       4}}

test mapping-2.7 {one latch fewer after mapping than in the design fails} -body {
    set report [::imarga::mapping::report [mapping_result {test_dfrtp 9 test_dlxtp 3} {flop 9 latch 4}]]
    list [dict get $report pass] [last_line $report]
} -result {0 {result: FAIL (3 latches after mapping for 4 latches in the design)}}

test mapping-2.8 {one latch more after mapping than in the design fails} -body {
    set report [::imarga::mapping::report [mapping_result {test_dfrtp 9 test_dlxtp 5} {flop 9 latch 4}]]
    list [dict get $report pass] [last_line $report]
} -result {0 {result: FAIL (5 latches after mapping for 4 latches in the design)}}

test mapping-2.9 {flop counts that differ fail in either order} -body {
    lmap counts {{test_dfrtp 8 test_dlxtp 4} {test_dfrtp 10 test_dlxtp 4}} {
        last_line [::imarga::mapping::report [mapping_result $counts {flop 9 latch 4}]]
    }
} -result {{result: FAIL (8 flops after mapping for 9 flops in the design)} {result: FAIL (10 flops after mapping for 9 flops in the design)}}

test mapping-2.10 {a latch mapped for a flop of the design fails} -body {
    last_line [::imarga::mapping::report [mapping_result {test_dfrtp 8 test_dlxtp 5} {flop 9 latch 4}]]
} -result {result: FAIL (8 flops after mapping for 9 flops in the design and 5 latches after mapping for 4 latches in the design)}

test mapping-2.11 {a result without the design's counts stops the report} -body {
    set result [mapping_result {test_dfrtp 9 test_dlxtp 4} {flop 9 latch 4}]
    ::imarga::mapping::report [dict remove $result design_state]
} -returnCodes error -match glob -result {key "design_state" not known in dictionary}

test mapping-2.12 {a library cell without instance is named with its reason and does not fail} -body {
    set info [::imarga::mapping::dfflibmap_info $info_text]
    set result [mapping_result {test_dfrtp 10 test_dlxtp 4} {flop 10 latch 4} \
        {test_dfrtp flop test_dfstp flop test_dlxtp latch test_sdfxtp flop test_inv {}} $info]
    set report [::imarga::mapping::report $result]
    set lines [split [dict get $report text] \n]
    list [dict get $report pass] [lindex $lines 5] \
        [expr {[lindex $lines 6] eq [format "%-12s %-32s %-6s %6d  %s" "" test_sdfxtp flop 0 \
            "dfflibmap skipped it: \"$scan_message\""]}] [lindex $lines 7]
} -result {1 {unused       test_dfstp                       flop        0  dfflibmap chose it for $_DFF_PN1_, which no cell of the design became} 1 {unmapped     none}}

# ==========================================================================
# Cell kinds
# ==========================================================================

test mapping-3.1 {Yosys cell types by state kind} -body {
    lmap type {{$_DFF_PN0_} {$_DFFSR_PPN_} {$_SDFFE_PP0P_} {$_ALDFF_PP_} {$adff}
               {$_DLATCH_P_} {$_DLATCH_N_} {$_DLATCH_PN0_} {$_DLATCHSR_PPP_} {$_SR_PN_} {$dlatch}
               {$mem_v2} {$_XOR_} {$_MUX_} {$and}} {
        ::imarga::mapping::state_kind $type
    }
} -result {flop flop flop flop flop latch latch latch latch latch latch memory {} {} {}}

test mapping-3.2 {library cells are read with their state kind} -body {
    list [::imarga::mapping::library_cells [file join $cases one_flop.lib]] \
         [::imarga::mapping::library_cells [file join $cases one_latch.lib]]
} -result {{name one_flop cells {test_dfrtp flop}} {name one_latch cells {sky130_fd_sc_hd__dlxtp_1 latch}}}

test mapping-3.3 {a cell with both an ff and a latch group stops the read} -body {
    set path [file join $::imarga::root build test mapping both_groups.lib]
    ::imarga::write_atomic $path [string map {{latch (IQ, IQ_N)} {ff (IQ, IQ_N) { clocked_on : "GATE"; next_state : "D"; }
        latch (IQ, IQ_N)}} [::imarga::read_file [file join $cases one_latch.lib]]]
    ::imarga::mapping::library_cells $path
} -returnCodes error -match glob -result {imarga: *cell sky130_fd_sc_hd__dlxtp_1 is both flop and latch}

test mapping-3.4 {a missing library stops the read} -body {
    ::imarga::mapping::library_cells [file join $cases no_such.lib]
} -returnCodes error -match glob -result {imarga: Liberty */no_such.lib is missing}

test mapping-3.5 {a garbled library stops the read} -body {
    set path [file join $::imarga::root build test mapping garbled.lib]
    set text [::imarga::read_file [file join $cases one_latch.lib]]
    ::imarga::write_atomic $path [string range $text 0 [string first "latch (IQ" $text]+10]
    ::imarga::mapping::library_cells $path
} -returnCodes error -match glob -result {imarga: */garbled.lib: *}

test mapping-3.6 {a library cell without state and Yosys cells are told apart} -body {
    set result [::imarga::mapping::classify {test_dlxtp 2 test_inv 1 {$_DLATCH_N_} 1 {$_NOT_} 1} \
        {test_dlxtp latch test_inv {}}]
    lmap key {mapped unmapped gates kinds state mapped_state} {dict get $result $key}
} -result {{test_dlxtp 2 test_inv 1} {{$_DLATCH_N_} 1} {{$_NOT_} 1} {test_dlxtp latch {$_DLATCH_N_} latch} {flop 0 latch 3} {flop 0 latch 2}}

test mapping-3.7 {a cell type that is neither stops the count} -body {
    ::imarga::mapping::classify {test_dlxtp 2 {$paramod\\sub\\W=4} 1} {test_dlxtp latch}
} -returnCodes error -match glob -result {imarga: cell type * is neither a library cell nor a Yosys cell}

test mapping-3.8 {each sequential cell without instance takes the reason dfflibmap gives} -body {
    set info [::imarga::mapping::dfflibmap_info $info_text]
    set unused [::imarga::mapping::unused \
        {test_dfrtp flop test_dfstp flop test_dfrbp flop test_dlxtp latch test_sdfxtp flop test_inv {}} \
        {test_dfrtp 10} {{$_DLATCH_P_} 4} $info]
    list [dict keys $unused] [dict get $unused test_dfrbp reason] [dict get $unused test_dlxtp reason] \
        [expr {[dict get $unused test_sdfxtp reason] eq "dfflibmap skipped it: \"$scan_message\""}]
} -result {{test_dfstp test_dfrbp test_dlxtp test_sdfxtp} {dfflibmap chose it for no Yosys cell type and printed no reason} {dfflibmap chose it for $_DLATCH_P_ but left $_DLATCH_P_ unmapped} 1}

# ==========================================================================
# Yosys
# ==========================================================================

proc mapping_run {library design} {
    set folder [file join $::imarga::root build test mapping $library.$design]
    file delete -force $folder
    return [::imarga::mapping::run [file join $::cases $library.lib] \
        [file join $::cases $design.v] $design $folder]
}

test mapping-4.1 {a flop with set and clear stays unmapped on one_flop.lib} -body {
    set result [mapping_run one_flop unmappable_flop]
    list [dict get $result mapped] [dict get $result unmapped] \
        [dict get [::imarga::mapping::report $result] pass]
} -result {{} {{$_DFFSR_PPN_} 1} 0}

test mapping-4.2 {the latches of small_design stay unmapped on a library without a latch} -body {
    set result [mapping_run one_flop small_design]
    set report [::imarga::mapping::report $result]
    list [dict get $result design_state] [dict get $result mapped] [dict get $result unmapped] \
        [dict get $result refused] [dict get $report pass] [last_line $report]
} -result {{flop 10 latch 4} {test_dfrtp 10} {{$_DLATCH_P_} 4} {{$_DLATCH_P_} {D latches are not supported}} 0 {result: FAIL (4 sequential cells unmapped)}}

test mapping-4.3 {a positive latch maps onto the latch cell} -body {
    set result [mapping_run one_latch positive_latch]
    list [dict get $result design_state] [dict get $result mapped] [dict get $result unmapped] \
        [dict get $result gates] [dict get [::imarga::mapping::report $result] pass]
} -result {{flop 0 latch 2} {sky130_fd_sc_hd__dlxtp_1 2} {} {} 1}

# dfflegalize puts an inverter on the enable of a latch whose polarity the
# library lacks, so a low-transparent latch maps onto the high one.
test mapping-4.4 {a negative latch maps onto the positive latch with an inverted enable} -body {
    set result [mapping_run one_latch negative_latch]
    list [dict get $result design_state] [dict get $result mapped] [dict get $result unmapped] \
        [dict get $result gates] [dict get [::imarga::mapping::report $result] pass]
} -result {{flop 0 latch 1} {sky130_fd_sc_hd__dlxtp_1 1} {} {{$_NOT_} 1} 1}

test mapping-4.5 {a latch design fails on a library with only a flop} -body {
    set result [mapping_run one_flop positive_latch]
    set report [::imarga::mapping::report $result]
    list [dict get $result unmapped] [dict get $report pass] [last_line $report]
} -result {{{$_DLATCH_P_} 2} 0 {result: FAIL (no library flop or latch mapped and 2 sequential cells unmapped)}}

test mapping-4.6 {the flops of small_design stay unmapped on a library of one latch} -body {
    set result [mapping_run one_latch small_design]
    list [dict get $result mapped] [dict get $result unmapped] \
        [dict get [::imarga::mapping::report $result] pass]
} -result {{sky130_fd_sc_hd__dlxtp_1 4} {{$_DFF_PN0_} 9 {$_DFF_P_} 1} 0}

test mapping-4.7 {a missing design stops the run} -body {
    mapping_run one_latch no_such_design
} -returnCodes error -match glob -result {imarga: design */no_such_design.v is missing}

# dfflegalize turns the flop without reset into a clear flop with RESET_B
# tied high. dfflibmap skips the scan flop, whose next_state is neither a
# single pin nor an enable loop through IQ.
test mapping-4.8 {small_design passes on scan_flop.lib and the scan flop is named with its reason} -body {
    set result [mapping_run scan_flop small_design]
    set report [::imarga::mapping::report $result]
    list [dict get $result design_state] [dict get $result mapped] [dict get $result unmapped] \
        [dict keys [dict get $result unused]] \
        [expr {[dict get $result unused test_sdfxtp reason] eq "dfflibmap skipped it: \"$scan_message\""}] \
        [dict get $report pass]
} -result {{flop 10 latch 4} {test_dfrtp 10 test_dlxtp 4} {} {test_dfrbp test_dfstp test_sdfxtp} 1 1}

cleanupTests
