# ==========================================================================
# deck.tcl  SPICE deck templates
# ==========================================================================

namespace eval ::imarga::deck {}

# Placeholders are {name} in lower case. Every placeholder must be given a
# value and every value must be used, so a renamed key cannot slip through.
proc ::imarga::deck::expand {template values} {
    set used [lsort -unique [regexp -all -inline {\{[a-z_]+\}} $template]]
    set mapping {}
    foreach placeholder $used {
        set key [string range $placeholder 1 end-1]
        if {![dict exists $values $key]} {
            error "imarga: deck template needs a value for {$key}"
        }
        lappend mapping $placeholder [dict get $values $key]
    }
    dict for {key value} $values {
        if {"{$key}" ni $used} {
            error "imarga: deck template has no placeholder {$key}"
        }
    }
    return [string map $mapping $template]
}

proc ::imarga::deck::template {name} {
    set path [file join $::imarga::root decks $name.sp]
    if {![file exists $path]} {
        error "imarga: no deck template decks/$name.sp"
    }
    return [::imarga::read_file $path]
}

# ==========================================================================
# Common values
# ==========================================================================

# Supply ports tied to vdd share one source, vsupply, so that one current
# gives the cell's whole supply energy.
proc ::imarga::deck::supply_sources {context} {
    set lines [list "vsupply supply 0 [dict get $context vdd]"]
    dict for {port level} [dict get $context kit_data supplies] {
        if {$level eq "vdd"} {
            lappend lines "vtie_$port $port supply 0"
        } elseif {$level eq "0"} {
            lappend lines "vtie_$port $port 0 0"
        } else {
            ::imarga::fail $context "supply $port has level '$level'"
        }
    }
    return [join $lines \n]
}
