# ==========================================================================
# header.tcl  Thresholds and units from a kit Liberty header
# ==========================================================================

namespace eval ::imarga::header {
    variable required_numbers {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library default_max_transition
    }
    variable required_units {
        time_unit voltage_unit current_unit pulling_resistance_unit
        leakage_power_unit
    }
}

# Only library-level attributes before the first cell group are read. No
# table or cell value of a kit Liberty is ever taken.
proc ::imarga::header::read {path} {
    if {![file exists $path]} {
        error "imarga: Liberty header $path is missing"
    }
    set channel [open $path r]
    set text ""
    set found_cell 0
    try {
        while {[gets $channel line] >= 0} {
            if {[regexp {^\s*cell\s*\(} $line]} {
                set found_cell 1
                break
            }
            append text $line \n
        }
    } finally {
        close $channel
    }
    return [::imarga::header::parse $text $path $found_cell]
}

proc ::imarga::header::parse {text path {found_cell 1}} {
    variable required_numbers
    variable required_units

    # Comments may span lines, as a licence block above the library does.
    set text [string trimleft [regsub -all {/\*.*?\*/} $text ""]]
    if {![regexp {^\s*library\s*\(\s*"?([^")]+)"?\s*\)\s*\{} $text -> library]} {
        error "imarga: $path: no library group at the head of the file"
    }
    if {!$found_cell} {
        error "imarga: $path: the header never reaches a cell group"
    }

    # top-level attributes
    set header [dict create library $library]
    set depth 0
    foreach line [lrange [split $text \n] 1 end] {
        set line [regsub {/\*.*?\*/} $line ""]
        if {$depth == 0} {
            if {[regexp {^\s*([A-Za-z_0-9]+)\s*:\s*"?([^";]*?)"?\s*;\s*$} $line -> key value]} {
                dict set header $key $value
            } elseif {[regexp {^\s*capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?([A-Za-z]+)"?\s*\)} $line -> scale unit]} {
                dict set header capacitive_load_unit [list $scale $unit]
            }
        }
        incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
        if {$depth < 0} {
            error "imarga: $path: unbalanced braces in the header"
        }
    }
    if {$depth != 0} {
        error "imarga: $path: unbalanced braces in the header"
    }

    # required values
    foreach key $required_numbers {
        if {![dict exists $header $key]} {
            error "imarga: $path: header has no $key"
        }
        if {![string is double -strict [dict get $header $key]]} {
            error "imarga: $path: $key is not a number: '[dict get $header $key]'"
        }
    }
    foreach key $required_units {
        if {![dict exists $header $key]} {
            error "imarga: $path: header has no $key"
        }
    }
    if {![dict exists $header capacitive_load_unit]} {
        error "imarga: $path: header has no capacitive_load_unit"
    }
    foreach key {input_threshold_pct_rise input_threshold_pct_fall
                 output_threshold_pct_rise output_threshold_pct_fall
                 slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                 slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        set value [dict get $header $key]
        if {$value <= 0 || $value >= 100} {
            error "imarga: $path: $key is $value, outside 0 to 100"
        }
    }
    foreach edge {rise fall} {
        if {[dict get $header slew_upper_threshold_pct_$edge] <= [dict get $header slew_lower_threshold_pct_$edge]} {
            error "imarga: $path: slew thresholds of the $edge edge are not ordered"
        }
    }
    if {[dict get $header input_threshold_pct_rise] != [dict get $header input_threshold_pct_fall]} {
        error "imarga: $path: unequal rise and fall input thresholds are not supported"
    }
    if {[dict get $header slew_lower_threshold_pct_rise] != [dict get $header slew_lower_threshold_pct_fall]
        || [dict get $header slew_upper_threshold_pct_rise] != [dict get $header slew_upper_threshold_pct_fall]} {
        error "imarga: $path: unequal rise and fall slew thresholds are not supported"
    }
    return $header
}

# ==========================================================================
# Units
# ==========================================================================

# The factor of a unit such as "1ns" or "10kohm". Where a base unit is
# given, the text must be in that unit (s, V, A, W, ohm or F).
proc ::imarga::header::scale {text {base ""}} {
    if {![regexp {^\s*([0-9]+(?:\.[0-9]*)?)\s*([a-zA-Z]+)\s*$} $text -> number unit]
        || $number <= 0} {
        error "imarga: unit '$text' cannot be read"
    }
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 M 1e6}
    set bases {s V A W ohm F}
    if {$unit in $bases} {
        set found $unit
        set factor 1
    } elseif {[dict exists $prefixes [string index $unit 0]]
              && [string range $unit 1 end] in $bases} {
        set found [string range $unit 1 end]
        set factor [dict get $prefixes [string index $unit 0]]
    } else {
        error "imarga: unit '$text' cannot be read"
    }
    if {$base ne "" && $found ne $base} {
        error "imarga: unit '$text' is not in $base"
    }
    return [expr {$number * $factor}]
}

# SI factors of the library's units. Energy follows the capacitance and
# voltage units, as Liberty defines internal power. Liberty writes the
# capacitance unit in lower case (pf, ff).
proc ::imarga::header::units {header} {
    lassign [dict get $header capacitive_load_unit] scale unit
    if {![regexp {^([fpnum])f$} [string tolower $unit] -> prefix]} {
        error "imarga: capacitive_load_unit '$unit' cannot be read"
    }
    set capacitance [::imarga::header::scale "$scale${prefix}F" F]
    set voltage [::imarga::header::scale [dict get $header voltage_unit] V]
    return [dict create \
        time        [::imarga::header::scale [dict get $header time_unit] s] \
        voltage     $voltage \
        current     [::imarga::header::scale [dict get $header current_unit] A] \
        power       [::imarga::header::scale [dict get $header leakage_power_unit] W] \
        capacitance $capacitance \
        energy      [expr {$capacitance * $voltage * $voltage}]]
}

# Full-swing time of a straight ramp whose Liberty slew is one unit.
proc ::imarga::header::ramp_per_slew {header} {
    set span [expr {([dict get $header slew_upper_threshold_pct_rise]
                   - [dict get $header slew_lower_threshold_pct_rise]) / 100.0}]
    return [expr {[dict get $header slew_derate_from_library] / $span}]
}
