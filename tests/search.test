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

test search-1.3 {a given resolution sets the steps: 12 sigmas to a quarter sigma take six, a hair more seven} -body {
    list [::imarga::search::steps 1200e-12 25e-12] [::imarga::search::steps 1600e-12 25e-12] \
         [::imarga::search::steps 1600.1e-12 25e-12] [::imarga::search::steps 200e-12 ""]
} -result {6 6 7 9}

test search-1.4 {a resolution that is no positive number fails} -body {
    list [catch {::imarga::search::steps 100e-12 0} first] [string match "*not a positive number*" $first] \
         [catch {::imarga::search::steps 100e-12 -1e-12}] [catch {::imarga::search::steps 100e-12 coarse}]
} -result {1 1 1 1}

test search-1.5 {a bisection at a given resolution ends with a bracket no wider than it} -body {
    set ::stub_calls 0
    set result [::imarga::search::bisect {flips_at 123.4e-12} -100e-12 300e-12 stub 10e-12]
    set pass [dict get $result pass]
    set fail [dict get $result fail]
    list [expr {$pass >= 123.4e-12 && $fail < 123.4e-12}] [expr {$pass - $fail <= 10e-12 * (1 + 1e-9)}] \
        [expr {$pass - $fail > 5e-12}] $::stub_calls
} -result {1 1 1 8}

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

test search-2.3 {a bracket whose ends both fail is widened upward to three times its width} -body {
    set ::stub_calls 0
    set result [::imarga::search::bisect {flips_at 250e-12} -50e-12 50e-12 stub]
    list [dict get $result widenings] [dict get $result bracket] \
         [expr {abs([dict get $result pass] - 250e-12) <= 0.5e-12}]
} -result {1 {50e-12 3.5e-10} 1}

test search-2.4 {a bracket whose ends both pass is widened downward, twice when once is short} -body {
    set result [::imarga::search::bisect {flips_at -500e-12} -50e-12 50e-12 stub]
    list [dict get $result widenings] [dict get $result bracket]
} -result {2 {-1.25e-9 -3.5e-10}}

test search-2.5 {four widenings that never bracket fail with the point and bracket} -body {
    ::imarga::search::bisect {flips_at 20e-9} -50e-12 50e-12 "dfrtp_4 tt setup rise_constraint at (0.01, 0.01)"
} -returnCodes error -match glob \
  -result {*dfrtp_4 tt setup rise_constraint at (0.01, 0.01): bracket \[3950.00, 12050.00\] ps does not bracket: both ends fail after 4 widenings*}

test search-2.6 {a flip reached by the fourth widening is still found} -body {
    set result [::imarga::search::bisect {flips_at 5e-9} -50e-12 50e-12 stub]
    list [dict get $result widenings] [expr {abs([dict get $result pass] - 5e-9) <= 0.5e-12}]
} -result {4 1}

# A predicted bracket of 16 ps around 0 widens to 48, 144, 432 and 1296 ps,
# so its upper end reaches 8, 56, 200, 632 and 1928 ps.
test search-2.6b {a flip just inside the third widening's end takes three, just past it four} -body {
    set inside [::imarga::search::bisect {flips_at 631e-12} -8e-12 8e-12 stub]
    set past [::imarga::search::bisect {flips_at 633e-12} -8e-12 8e-12 stub]
    list [dict get $inside widenings] [dict get $past widenings] \
         [format %.0f [expr {1e12 * ([lindex [dict get $past bracket] 1] - [lindex [dict get $past bracket] 0])}]] \
         [expr {abs([dict get $past pass] - 633e-12) <= 0.5e-12}]
} -result {3 4 1296 1}

test search-2.6c {each widening costs one judged offset, and the halvings follow the final width} -body {
    set ::stub_calls 0
    set result [::imarga::search::bisect {flips_at 30e-12} -8e-12 8e-12 stub]
    # 16 ps widened once to 48 ps: two ends, one widening, 7 halvings
    list [dict get $result widenings] [dict get $result calls] $::stub_calls
} -result {1 10 10}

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

test search-4.1 {brackets of each kind take their width around their centre} -body {
    lmap kind {neighbour predicted interpolated} {
        lmap value [::imarga::search::around $kind -200e-12] {format %.1f [expr {$value * 1e12}]}
    }
} -result {{-250.0 -150.0} {-208.0 -192.0} {-204.0 -196.0}}

test search-4.2 {an unknown kind and a garbled centre fail} -body {
    list [catch {::imarga::search::around wide 0} first] [string match "*unknown bracket kind 'wide'*" $first] \
         [catch {::imarga::search::around predicted na} second] [string match "*needs a number*'na'*" $second]
} -result {1 1 1 1}

cleanupTests
