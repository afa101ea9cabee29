# ==========================================================================
# search.test  Bisection against stub outcomes
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

# A stub simulator whose outcome flips at a known offset, counting calls.
proc flips_at {threshold offset} {
    incr ::stub_calls
    return [expr {$offset >= $threshold}]
}

# ==========================================================================
# Step count
# ==========================================================================

test search-1.1 {a width of 2^k resolutions needs k steps, a hair more needs k+1} -body {
    list [::imarga::search::steps 200e-12] [::imarga::search::steps 256e-12] \
         [::imarga::search::steps 256.1e-12] [::imarga::search::steps 0.5e-12]
} -result {9 9 10 0}

test search-1.2 {a width that is not positive fails} -body {
    ::imarga::search::steps 0
} -returnCodes error -match glob -result {*not positive*}

# ==========================================================================
# Bisection
# ==========================================================================

test search-2.1 {the stub's flip is found within the resolution, from the passing side} -body {
    set ::stub_calls 0
    set result [::imarga::search::bisect {flips_at 123.4e-12} -100e-12 300e-12 stub]
    set pass [dict get $result pass]
    set fail [dict get $result fail]
    list [expr {$pass >= 123.4e-12}] [expr {$fail < 123.4e-12}] \
         [expr {$pass - $fail <= 0.5e-12 * (1 + 1e-9)}] [dict get $result calls] $::stub_calls
} -result {1 1 1 12 12}

test search-2.2 {a negative flip is found as well} -body {
    set result [::imarga::search::bisect {flips_at -457.3e-12} -500e-12 500e-12 stub]
    format %.2f [expr {[dict get $result pass] * 1e12}]
} -result -457.03

test search-2.3 {a bracket whose ends both fail is doubled upward until it brackets} -body {
    set ::stub_calls 0
    set result [::imarga::search::bisect {flips_at 250e-12} -50e-12 50e-12 stub]
    list [dict get $result doubles] [dict get $result bracket] \
         [expr {abs([dict get $result pass] - 250e-12) <= 0.5e-12}]
} -result {1 {50e-12 2.5e-10} 1}

test search-2.4 {a bracket whose ends both pass is doubled downward} -body {
    set result [::imarga::search::bisect {flips_at -300e-12} -50e-12 50e-12 stub]
    list [dict get $result doubles] [dict get $result bracket]
} -result {2 {-6.5e-10 -2.5e-10}}

test search-2.5 {four doublings that never bracket fail with the point and bracket} -body {
    ::imarga::search::bisect {flips_at 4e-9} -50e-12 50e-12 "dfrtp_4 tt setup rise_constraint at (0.01, 0.01)"
} -returnCodes error -match glob \
  -result {*dfrtp_4 tt setup rise_constraint at (0.01, 0.01): bracket \[1450.00, 3050.00\] ps does not bracket: both ends fail after 4 doublings*}

test search-2.6 {a flip reached by the fourth doubling is still found} -body {
    set result [::imarga::search::bisect {flips_at 3e-9} -50e-12 50e-12 stub]
    list [dict get $result doubles] [expr {abs([dict get $result pass] - 3e-9) <= 0.5e-12}]
} -result {4 1}

test search-2.7 {a bracket given upside down fails} -body {
    ::imarga::search::bisect {flips_at 0} 100e-12 -100e-12 stub
} -returnCodes error -match glob -result {*is not an interval*}

test search-2.8 {outcomes that fall with the offset fail} -body {
    ::imarga::search::bisect {apply {{offset} {expr {$offset < 0}}}} -100e-12 100e-12 stub
} -returnCodes error -match glob -result {*outcomes fall with the offset*}

test search-2.9 {a judge that answers neither 0 nor 1 fails} -body {
    ::imarga::search::bisect {apply {{offset} {return maybe}}} -100e-12 100e-12 stub
} -returnCodes error -match glob -result {*the judge gave 'maybe'*}

# ==========================================================================
# Step limit
# ==========================================================================

test search-3.1 {a bracket that needs exactly the step limit runs} -body {
    set width [expr {0.5e-12 * 2 ** $::imarga::search::max_steps}]
    set result [::imarga::search::bisect {flips_at 1e-9} 0 $width stub]
    expr {abs([dict get $result pass] - 1e-9) <= 0.5e-12}
} -result 1

test search-3.2 {a bracket just past the step limit fails before any step} -body {
    set width [expr {0.5e-12 * 2 ** $::imarga::search::max_steps * 1.001}]
    set ::stub_calls 0
    list [catch {::imarga::search::bisect {flips_at 1e-9} 0 $width stub} message] $::stub_calls \
         [string match "*needs 17 steps, more than 16*" $message]
} -result {1 2 1}

# ==========================================================================
# Seeds
# ==========================================================================

test search-4.1 {a seeded bracket reaches 50 ps beyond its lowest and highest seed} -body {
    list [lmap value [::imarga::search::seeded -0.2e-9] {format %.1f [expr {$value * 1e12}]}] \
         [lmap value [::imarga::search::seeded {-0.1e-9 -0.3e-9 -0.2e-9}] {format %.1f [expr {$value * 1e12}]}]
} -result {{-250.0 -150.0} {-350.0 -50.0}}

test search-4.2 {a seeded bracket without a seed fails} -body {
    ::imarga::search::seeded {}
} -returnCodes error -match glob -result {*at least one value*}

cleanupTests
