# ==========================================================================
# check.test  Unseen-point comparison against its bound
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

test check-1 {just inside 5 % passes, just past fails, both signs} -body {
    list [::imarga::check::within 1.0499 1.0] [::imarga::check::within 1.0501 1.0] \
         [::imarga::check::within 0.9501 1.0] [::imarga::check::within 0.9499 1.0]
} -result {1 0 1 0}

test check-2 {small values pass on 2 ps, and fail just past it} -body {
    list [::imarga::check::within 0.0119 0.010] [::imarga::check::within 0.0121 0.010] \
         [::imarga::check::within 0.0081 0.010] [::imarga::check::within 0.0079 0.010]
} -result {1 0 1 0}

test check-3 {the larger of the two bounds applies} -body {
    # 5 % of 0.03 ns is 1.5 ps, so 2 ps is the bound here
    list [::imarga::check::within 0.0319 0.030] [::imarga::check::within 0.0321 0.030]
} -result {1 0}

test check-4 {the worst point is found whichever comes first} -body {
    set a {arc-a 0.1 0.01 1.02 1.0}
    set b {arc-b 0.2 0.02 0.96 1.0}
    list [lindex [dict get [::imarga::check::compare [list $a $b]] worst] 0] \
         [lindex [dict get [::imarga::check::compare [list $b $a]] worst] 0]
} -result {arc-b arc-b}

test check-5 {one miss fails the whole check and is named} -body {
    set result [::imarga::check::compare {
        {arc-a 0.1 0.01 1.02 1.0}
        {arc-b 0.2 0.02 1.06 1.0}
        {arc-c 0.3 0.03 1.01 1.0}
    }]
    list [dict get $result pass] [lindex [dict get $result worst_failed] 0]
} -result {0 arc-b}

test check-6 {a zero simulated value fails} -body {
    ::imarga::check::compare {{arc-a 0.1 0.01 1.0 0}}
} -returnCodes error -match glob -result {*is zero*}

test check-7 {nothing to compare fails} -body {
    ::imarga::check::compare {}
} -returnCodes error -match glob -result {*no unseen point*}

test check-8 {a garbled value fails} -body {
    ::imarga::check::compare {{arc-a 0.1 0.01 1.0 x}}
} -returnCodes error -match glob -result {*}

cleanupTests
