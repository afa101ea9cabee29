# ==========================================================================
# table.tcl  Table lookup as static timing reads Liberty
# ==========================================================================

namespace eval ::imarga::table {}

# Index of a slew on an axis, matched by value, or -1
proc ::imarga::table::slew_index {axis slew} {
    set index 0
    foreach value $axis {
        if {abs($value - $slew) <= 1e-9 * max(abs($slew), 1e-12)} {
            return $index
        }
        incr index
    }
    return -1
}

# Index of the interval that holds x: the first or last interval when x
# lies outside, so that lookups there extrapolate linearly.
proc ::imarga::table::interval {axis x} {
    set count [llength $axis]
    if {$count < 2} {
        error "imarga: a table axis needs two points, has $count"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $axis $i] <= [lindex $axis $i-1]} {
            error "imarga: table axis is not increasing: $axis"
        }
    }
    for {set i 0} {$i < $count - 2} {incr i} {
        if {$x < [lindex $axis $i+1]} {
            return $i
        }
    }
    return [expr {$count - 2}]
}

proc ::imarga::table::lookup1 {axis values x} {
    if {[llength $values] != [llength $axis]} {
        error "imarga: table has [llength $values] values for [llength $axis] index points"
    }
    set i [::imarga::table::interval $axis $x]
    set x0 [lindex $axis $i]
    set x1 [lindex $axis $i+1]
    set f [expr {($x - $x0) / double($x1 - $x0)}]
    return [expr {(1 - $f) * [lindex $values $i] + $f * [lindex $values $i+1]}]
}

# Bilinear lookup of rows indexed [index_1][index_2].
proc ::imarga::table::lookup2 {axis1 axis2 rows x1 x2} {
    if {[llength $rows] != [llength $axis1]} {
        error "imarga: table has [llength $rows] rows for [llength $axis1] index_1 points"
    }
    set i [::imarga::table::interval $axis1 $x1]
    set a [lindex $axis1 $i]
    set b [lindex $axis1 $i+1]
    set f [expr {($x1 - $a) / double($b - $a)}]
    set low [::imarga::table::lookup1 $axis2 [lindex $rows $i] $x2]
    set high [::imarga::table::lookup1 $axis2 [lindex $rows $i+1] $x2]
    return [expr {(1 - $f) * $low + $f * $high}]
}

# ==========================================================================
# Unseen points
# ==========================================================================

proc ::imarga::table::centres {axis} {
    set centres {}
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        lappend centres [::imarga::format_number [expr {($low + $high) / 2.0}]]
    }
    return $centres
}
