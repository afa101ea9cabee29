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

cleanupTests
