# ==========================================================================
# probe.test  Mismatch probe sections, deck and judging
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

proc probe_context {} {
    return [dict create kit sky130A corner tt_025C_1v80 cell sky130_fd_sc_hd__inv_1 stage probe_tt_mm]
}

# Points as ngspice::parse returns them, one per difference, with the
# second delay set so that it agrees with the difference.
proc points {differences} {
    set points {}
    set index 0
    foreach difference $differences {
        incr index
        dict set points $index [dict create delay_first 4.5e-11 \
            delay_second [expr {4.5e-11 + $difference}] difference $difference]
    }
    return $points
}

proc judged {kind differences} {
    set verdict [::imarga::probe::judge [probe_context] $kind [llength $differences] [points $differences]]
    return [list [dict get $verdict pass] [dict get $verdict largest] [dict get $verdict offending]]
}

# ==========================================================================
# Judging
# ==========================================================================

test probe-1 {a mismatch section with some difference in every sample passes} -body {
    judged mismatch {1e-12 -2e-12 5e-13}
} -result {1 2e-12 {}}

test probe-2 {a mismatch sample without difference fails} -body {
    judged mismatch {1e-12 0 5e-13}
} -result {0 1e-12 {sample 2 difference 0 s}}

test probe-3 {a plain section with exactly no difference passes} -body {
    judged plain {0 0 0}
} -result {1 0.0 {}}

test probe-4 {a plain difference of 1e-15 s fails} -body {
    judged plain {0 1e-15 0}
} -result {0 1e-15 {sample 2 difference 1e-15 s}}

test probe-5 {the largest difference is taken whichever sample holds it} -body {
    list [lindex [judged mismatch {1e-12 -3e-12}] 1] [lindex [judged mismatch {-3e-12 1e-12}] 1]
} -result {3e-12 3e-12}

test probe-6 {the standard deviation is the sample one} -body {
    set verdict [::imarga::probe::judge [probe_context] mismatch 2 [points {1e-12 3e-12}]]
    format %.6g [dict get $verdict sigma]
} -result 1.41421e-12

test probe-7 {a sample without its difference fails} -body {
    set points [points {1e-12 2e-12}]
    dict unset points 2 difference
    ::imarga::probe::judge [probe_context] mismatch 2 $points
} -returnCodes error -result {imarga: sky130_fd_sc_hd__inv_1 tt_025C_1v80 probe_tt_mm: sample 2 has no difference}

test probe-8 {a missing sample fails} -body {
    ::imarga::probe::judge [probe_context] mismatch 3 [points {1e-12 2e-12}]
} -returnCodes error -match glob -result {*2 samples reported, 3 expected}

test probe-9 {a garbled value fails} -body {
    set points [points {1e-12 2e-12}]
    dict set points 1 difference 1e-1z
    ::imarga::probe::judge [probe_context] mismatch 2 $points
} -returnCodes error -match glob -result {*sample 1: difference is not a number ('1e-1z')}

test probe-10 {a value that is not finite fails} -body {
    set points [points {1e-12 2e-12}]
    dict set points 2 delay_second NaN
    ::imarga::probe::judge [probe_context] mismatch 2 $points
} -returnCodes error -match glob -result {*sample 2: delay_second is not a number ('NaN')}

test probe-11 {a difference that disagrees with its delays fails} -body {
    set points [points {1e-12 2e-12}]
    dict set points 2 difference 3e-12
    ::imarga::probe::judge [probe_context] mismatch 2 $points
} -returnCodes error -match glob -result {*sample 2: difference 3e-12 s disagrees with its delays*}

test probe-12 {one sample gives no standard deviation and fails} -body {
    ::imarga::probe::judge [probe_context] mismatch 1 [points {1e-12}]
} -returnCodes error -match glob -result {*1 samples give no standard deviation}

# ==========================================================================
# Sections and report
# ==========================================================================

test probe-13 {each process gives its plain section, then its mismatch section} -body {
    ::imarga::probe::sections [probe_context] [::imarga::kit::load ihp-sg13g2]
} -result {{tt plain mos_tt} {tt mismatch mos_tt_mismatch} {ss plain mos_ss} {ss mismatch mos_ss_mismatch}}

test probe-14 {a kit without a mismatch section for a process fails and names it} -body {
    ::imarga::probe::sections [dict create kit nokit stage probe] \
        {name nokit sections {tt tt ss ss} mismatch {tt tt_mm}}
} -returnCodes error -result {imarga: - - probe: kit nokit has no mismatch section for process ss}

test probe-15 {a kit without mismatch sections fails and names it} -body {
    ::imarga::probe::sections [dict create kit nokit stage probe] {name nokit sections {tt tt}}
} -returnCodes error -result {imarga: - - probe: kit nokit names no mismatch section}

test probe-16 {an unknown kit fails and names it} -body {
    ::imarga::probe::run nokit
} -returnCodes error -match glob -result {imarga: - - probe: unknown kit 'nokit'*}

test probe-17 {the reference corner is the first whose role is reference} -body {
    ::imarga::probe::reference_corner [probe_context] [::imarga::kit::load ihp-sg13g2]
} -result typ_1p20V_25C

test probe-18 {one failed row fails the report and names its sample} -body {
    set rows [list \
        [dict create section tt kind plain seed 1 samples 2 largest 0.0 sigma 0.0 pass 1 offending ""] \
        [dict create section tt_mm kind mismatch seed 2 samples 2 largest 1e-12 sigma 1e-12 pass 0 \
            offending "sample 2 difference 0 s"]]
    set report [::imarga::probe::report heading library $rows]
    list [dict get $report pass] [lrange [split [dict get $report text] \n] end-1 end]
} -result {0 {{failed tt_mm: sample 2 difference 0 s} {result: FAIL}}}

test probe-19 {the seed comes from the job's name alone} -body {
    set first [::imarga::probe::seed sky130A tt_025C_1v80 sky130_fd_sc_hd__inv_1 probe_tt_mm]
    set again [::imarga::probe::seed sky130A tt_025C_1v80 sky130_fd_sc_hd__inv_1 probe_tt_mm]
    set other [::imarga::probe::seed sky130A tt_025C_1v80 sky130_fd_sc_hd__inv_1 probe_ss_mm]
    list [expr {$first == $again}] [expr {$first != $other}] [expr {$first >= 1 && $first < 2147483647}]
} -result {1 1 1}

# ==========================================================================
# Deck
# ==========================================================================

test probe-20 {inverter pins that miss a port of the netlist fail} -body {
    set kit_data [::imarga::kit::load ihp-sg13g2]
    dict set kit_data inverter_pins {input A output Z}
    ::imarga::probe::deck [::imarga::probe::context ihp-sg13g2 $kit_data typ_1p20V_25C mos_tt]
} -returnCodes error -match glob -result {*port Y of sg13g2_inv_1 is neither a pin nor a supply*}

# The kit's own model library and inverter netlist must be under
# $PDK_ROOT. The deck is expanded and never simulated.
foreach {kit section expected} {
    sky130A    tt_mm           {xfirst  in VGND VNB VPB VPWR out_first sky130_fd_sc_hd__inv_1}
    ihp-sg13g2 mos_ss_mismatch {xsecond out_second in VDD VSS sg13g2_inv_1}
} {
    test probe-deck-$kit "the deck of $kit has every placeholder filled" -body {
        set kit_data [::imarga::kit::load $kit]
        set corner [::imarga::probe::reference_corner [probe_context] $kit_data]
        set deck [::imarga::probe::deck [::imarga::probe::context $kit $kit_data $corner $section]]
        list [regexp -all {\{[a-z_]+\}} $deck] \
            [expr {[string first $expected $deck] >= 0}] \
            [regexp -line "^\\* section $section of \\S+, its lines inlined by imarga\$" $deck] \
            [regexp -line {^setseed [0-9]+$} $deck] \
            [regexp -line {^while sample <= 5$} $deck]
    } -result {0 1 1 1 1}
}

cleanupTests
