# ==========================================================================
# pending.test  Rows of the list of unmet figures
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

test pending-1 {rows are read} -body {
    ::imarga::pending::parse "imarga:cell:x   not built yet\n\nci_sky130:liberty:x/tt/present  left out, 6 % off\n"
} -result {{imarga:cell:x {not built yet}} {ci_sky130:liberty:x/tt/present {left out, 6 % off}}}

test pending-2 {a row without a reason fails} -body {
    ::imarga::pending::parse "imarga:cell:x\n"
} -returnCodes error -match glob -result {*needs a key and a reason*}

test pending-3 {a key without a check fails} -body {
    ::imarga::pending::parse "imarga   no check\n"
} -returnCodes error -match glob -result {*is not NAME:CHECK*}

test pending-4 {reference and accuracy rows are waivers, present rows are not} -body {
    ::imarga::pending::waivers [::imarga::pending::parse [join {
        "ci_sky130:reference:tt_025C_1v80/extracted  median 12 %"
        "imarga:accuracy:unseen  5.2 %"
        "ci_sky130:liberty:x/tt/present  left out"
        "imarga:cell:x  not built yet"
    } \n]]
} -result {ci_sky130:reference:tt_025C_1v80/extracted imarga:accuracy:unseen}

test pending-5 {the committed list reads and waives nothing} -body {
    set rows [::imarga::pending::read [file join $::imarga::root signoff pending]]
    list [expr {[llength $rows] > 0}] [::imarga::pending::waivers $rows]
} -result {1 {}}

cleanupTests
