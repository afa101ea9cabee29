# ==========================================================================
# mapping.test  Yosys statistics, mapping decision and one real run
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

# Result of a mapping run
proc mapping_result {mapped flops unmapped} {
    return [dict create library one_flop liberty [file join $::cases one_flop.lib] \
        design [file join $::cases small_design.v] top small_design \
        mapped $mapped flops $flops unmapped $unmapped \
        unmapped_count [tcl::mathop::+ 0 {*}[dict values $unmapped]] \
        refused {} gates {$_XOR_ 3} sessions 2 seconds 0.3]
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

# ==========================================================================
# Decision
# ==========================================================================

test mapping-2.1 {mapped flops and nothing unmapped pass} -body {
    dict get [::imarga::mapping::report [mapping_result {test_dfrtp 9} 9 {}]] pass
} -result 1

test mapping-2.2 {one unmapped flop fails} -body {
    set report [::imarga::mapping::report [mapping_result {test_dfrtp 8} 8 {$_DFFSR_PPN_ 1}]]
    list [dict get $report pass] [lindex [split [dict get $report text] \n] end]
} -result {0 {result: FAIL (1 sequential cell unmapped)}}

test mapping-2.3 {no library flop mapped fails} -body {
    set report [::imarga::mapping::report [mapping_result {} 0 {}]]
    list [dict get $report pass] [lindex [split [dict get $report text] \n] end]
} -result {0 {result: FAIL (no library flop or latch mapped)}}

# ==========================================================================
# Yosys
# ==========================================================================

test mapping-3.1 {a flop with set and clear stays unmapped on one_flop.lib} -body {
    set folder [file join $::imarga::root build test mapping unmappable_flop]
    file delete -force $folder
    set result [::imarga::mapping::run [file join $cases one_flop.lib] \
        [file join $cases unmappable_flop.v] unmappable_flop $folder]
    list [dict get $result mapped] [dict get $result unmapped] \
        [dict get [::imarga::mapping::report $result] pass]
} -result {{} {{$_DFFSR_PPN_} 1} 0}

cleanupTests
