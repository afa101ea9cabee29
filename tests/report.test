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
         [::imarga::report::file_name sky130A accuracy {sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dlxtp_1}] \
         [::imarga::report::file_name sky130A constraints sky130_fd_sc_hd__dlxtp_1] \
         [::imarga::report::cells_option [::imarga::kit::load sky130A] sky130_fd_sc_hd__dlxtp_1]
} -result {accuracy.md accuracy.md constraints_sky130_fd_sc_hd__dlxtp_1.md {-cells "sky130_fd_sc_hd__dlxtp_1" }}

test report-6 {a cell that is not the kit's stops the report} -body {
    ::imarga::report::file_name ihp-sg13g2 accuracy sky130_fd_sc_hd__dlxtp_1
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__dlxtp_1 is not a cell of kit ihp-sg13g2*}

cleanupTests
