# ==========================================================================
# search.tcl  Bisection of constraint offsets
# ==========================================================================

namespace eval ::imarga::search {
    # Resolution of every search, in seconds, and the counts that bound it.
    variable resolution    0.5e-12
    variable max_steps     16
    variable max_widenings 4

    # Bracket widths, in seconds: around the nearest searched neighbour,
    # around a prediction from searched neighbours, and around the table's
    # interpolated value at an unseen point.
    variable widths {
        neighbour    100e-12
        predicted    16e-12
        interpolated 8e-12
    }
}

# ==========================================================================
# Step count
# ==========================================================================

# The least number of halvings that bring the width to the resolution,
# the search's own unless one is given.
proc ::imarga::search::steps {width {resolution ""}} {
    if {$resolution eq ""} {
        set resolution $::imarga::search::resolution
    }
    if {![::imarga::is_number $resolution] || $resolution <= 0} {
        error "imarga: resolution '$resolution' is not a positive number"
    }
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
# first. A bracket whose ends agree is widened away from the side they
# share to three times its width, at most max_widenings times, and the
# halvings are counted from the final width down to the resolution, the
# search's own unless one is given. Returns the passing end, the failing
# end, the number of judged offsets, the final bracket and the number of
# widenings.
proc ::imarga::search::bisect {judge low high where {resolution ""}} {
    variable max_steps
    variable max_widenings
    if {![::imarga::is_number $low] || ![::imarga::is_number $high] || $low >= $high} {
        error "imarga: $where: bracket \[$low, $high\] is not an interval"
    }
    set calls 0
    set low_pass [::imarga::search::outcome $judge $low $where]
    set high_pass [::imarga::search::outcome $judge $high $where]
    incr calls 2
    set widenings 0
    while {$low_pass == $high_pass} {
        if {$widenings == $max_widenings} {
            set side [expr {$low_pass ? "pass" : "fail"}]
            error "imarga: $where: bracket \[[::imarga::search::ps $low],\
                [::imarga::search::ps $high]\] ps does not bracket: both ends $side\
                after $max_widenings widenings"
        }
        incr widenings
        set width [expr {3.0 * ($high - $low)}]
        if {$low_pass} {
            set high $low
            set low [expr {$low - $width}]
            set low_pass [::imarga::search::outcome $judge $low $where]
        } else {
            set low $high
            set high [expr {$high + $width}]
            set high_pass [::imarga::search::outcome $judge $high $where]
        }
        incr calls
    }
    if {$low_pass} {
        error "imarga: $where: outcomes fall with the offset: \
            [::imarga::search::ps $low] ps passes, [::imarga::search::ps $high] ps fails"
    }
    set bracket [list $low $high]
    set steps [::imarga::search::steps [expr {$high - $low}] $resolution]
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
    return [dict create pass $high fail $low calls $calls bracket $bracket widenings $widenings]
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

# ==========================================================================
# Brackets
# ==========================================================================

# A bracket of the width of its kind (neighbour, predicted, interpolated)
# centred on a value in seconds.
proc ::imarga::search::around {kind centre} {
    variable widths
    if {![dict exists $widths $kind]} {
        error "imarga: unknown bracket kind '$kind' (known: [dict keys $widths])"
    }
    if {![::imarga::is_number $centre]} {
        error "imarga: a $kind bracket needs a number for its centre, got '$centre'"
    }
    set half [expr {[dict get $widths $kind] / 2.0}]
    return [list [expr {$centre - $half}] [expr {$centre + $half}]]
}
