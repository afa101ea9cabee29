# ==========================================================================
# search.tcl  Bisection of constraint offsets
# ==========================================================================

namespace eval ::imarga::search {
    # Resolution of every search, in seconds, and the counts that bound it.
    variable resolution  0.5e-12
    variable max_steps   16
    variable max_doubles 4

    # Margin of a seeded bracket beyond the values that seed it, in
    # seconds, so that every seeded bracket is at least 100 ps wide.
    variable seed_margin 50e-12
}

# ==========================================================================
# Step count
# ==========================================================================

# The least number of halvings that bring the width to the resolution.
proc ::imarga::search::steps {width} {
    variable resolution
    if {$width <= 0} {
        error "imarga: bracket width $width is not positive"
    }
    set steps 0
    while {$width > $resolution * (1 + 1e-9)} {
        set width [expr {$width / 2.0}]
        incr steps
    }
    return $steps
}

# ==========================================================================
# Bisection
# ==========================================================================

# Finds the least offset that passes, where outcomes pass above some
# offset and fail below it. The judge is a command prefix called with an
# offset that returns 1 (pass) or 0 (fail). The bracket ends are checked
# first. A bracket whose ends agree is doubled away from the side they
# share, at most max_doubles times. Returns the passing end, the failing
# end, the number of judged offsets and the final bracket.
proc ::imarga::search::bisect {judge low high where} {
    variable max_steps
    variable max_doubles
    if {![::imarga::is_number $low] || ![::imarga::is_number $high] || $low >= $high} {
        error "imarga: $where: bracket \[$low, $high\] is not an interval"
    }
    set calls 0
    set low_pass [::imarga::search::outcome $judge $low $where]
    set high_pass [::imarga::search::outcome $judge $high $where]
    incr calls 2
    set doubles 0
    while {$low_pass == $high_pass} {
        if {$doubles == $max_doubles} {
            set side [expr {$low_pass ? "pass" : "fail"}]
            error "imarga: $where: bracket \[[::imarga::search::ps $low],\
                [::imarga::search::ps $high]\] ps does not bracket: both ends $side\
                after $max_doubles doublings"
        }
        incr doubles
        set width [expr {$high - $low}]
        if {$low_pass} {
            set high $low
            set low [expr {$low - 2.0 * $width}]
            set low_pass [::imarga::search::outcome $judge $low $where]
        } else {
            set low $high
            set high [expr {$high + 2.0 * $width}]
            set high_pass [::imarga::search::outcome $judge $high $where]
        }
        incr calls
    }
    if {$low_pass} {
        error "imarga: $where: outcomes fall with the offset: \
            [::imarga::search::ps $low] ps passes, [::imarga::search::ps $high] ps fails"
    }
    set bracket [list $low $high]
    set steps [::imarga::search::steps [expr {$high - $low}]]
    if {$steps > $max_steps} {
        error "imarga: $where: bracket \[[::imarga::search::ps $low],\
            [::imarga::search::ps $high]\] ps needs $steps steps, more than $max_steps"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[::imarga::search::outcome $judge $middle $where]} {
            set high $middle
        } else {
            set low $middle
        }
        incr calls
    }
    return [dict create pass $high fail $low calls $calls bracket $bracket doubles $doubles]
}

proc ::imarga::search::outcome {judge offset where} {
    set result [{*}$judge $offset]
    if {$result ni {0 1}} {
        error "imarga: $where: the judge gave '$result' at [::imarga::search::ps $offset] ps"
    }
    return $result
}

proc ::imarga::search::ps {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

# The bracket over the values that seed a search: the results of a
# neighbouring point and any predictions, with the margin beyond both ends.
proc ::imarga::search::seeded {values} {
    variable seed_margin
    if {[llength $values] == 0} {
        error "imarga: a seeded bracket needs at least one value"
    }
    set sorted [lsort -real $values]
    return [list [expr {[lindex $sorted 0] - $seed_margin}] [expr {[lindex $sorted end] + $seed_margin}]]
}
