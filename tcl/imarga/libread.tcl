# ==========================================================================
# libread.tcl  Reader of Liberty groups and tables
# ==========================================================================

namespace eval ::imarga::libread {}

# A group is a dictionary: type, name, attributes (a list of key and value
# pairs, in order) and groups (child groups, in order).
proc ::imarga::libread::parse {text {source Liberty}} {
    set text [regsub -all {/\*.*?\*/} $text " "]
    set text [regsub -all {\\\n} $text " "]
    set tokens [regexp -all -inline {"[^"]*"|[A-Za-z_0-9.+\-!&|^']+|[(){}:;,]} $text]
    set position 0
    set root [::imarga::libread::group tokens position $source]
    if {$position != [llength $tokens]} {
        error "imarga: $source: text after the library group"
    }
    return $root
}

proc ::imarga::libread::group {tokens_name position_name source} {
    upvar 1 $tokens_name tokens $position_name position
    set header [::imarga::libread::head tokens position $source]
    lassign $header type arguments
    if {[lindex $tokens $position] ne "\{"} {
        error "imarga: $source: group $type has no body"
    }
    incr position
    set attributes {}
    set groups {}
    while {1} {
        if {$position >= [llength $tokens]} {
            error "imarga: $source: group $type ($arguments) is not closed"
        }
        set token [lindex $tokens $position]
        if {$token eq "\}"} {
            incr position
            break
        }
        set next [lindex $tokens $position+1]
        if {$next eq ":"} {
            set value [string trim [lindex $tokens $position+2] \"]
            if {[lindex $tokens $position+3] ne ";"} {
                error "imarga: $source: attribute $token is not ended by ';'"
            }
            lappend attributes $token $value
            incr position 4
        } elseif {$next eq "("} {
            set save $position
            lassign [::imarga::libread::head tokens position $source] name values
            if {[lindex $tokens $position] eq "\{"} {
                set position $save
                lappend groups [::imarga::libread::group tokens position $source]
            } else {
                if {[lindex $tokens $position] eq ";"} {
                    incr position
                }
                lappend attributes $name $values
            }
        } else {
            error "imarga: $source: cannot read '$token' in group $type"
        }
    }
    return [dict create type $type name [lindex $arguments 0] arguments $arguments \
        attributes $attributes groups $groups]
}

proc ::imarga::libread::head {tokens_name position_name source} {
    upvar 1 $tokens_name tokens $position_name position
    set type [lindex $tokens $position]
    if {[lindex $tokens $position+1] ne "("} {
        error "imarga: $source: '$type' is not followed by '('"
    }
    incr position 2
    set arguments {}
    while {[lindex $tokens $position] ne ")"} {
        if {$position >= [llength $tokens]} {
            error "imarga: $source: '$type (' is not closed"
        }
        set token [lindex $tokens $position]
        if {$token ne ","} {
            lappend arguments [string trim $token \"]
        }
        incr position
    }
    incr position
    return [list $type $arguments]
}

# ==========================================================================
# Lookups
# ==========================================================================

proc ::imarga::libread::attribute {group key} {
    foreach {name value} [dict get $group attributes] {
        if {$name eq $key} {
            return $value
        }
    }
    error "imarga: group [dict get $group type] ([dict get $group name]) has no $key"
}

proc ::imarga::libread::children {group type {name *}} {
    return [lmap child [dict get $group groups] {
        if {[dict get $child type] ne $type || ![string match $name [dict get $child name]]} {
            continue
        }
        set child
    }]
}

proc ::imarga::libread::child {group type {name *}} {
    set found [::imarga::libread::children $group $type $name]
    if {[llength $found] != 1} {
        error "imarga: group [dict get $group type] ([dict get $group name]) has\
            [llength $found] $type groups named '$name'"
    }
    return [lindex $found 0]
}

# A complex attribute's arguments, each a quoted list, as one list of numbers.
proc ::imarga::libread::numbers {arguments} {
    set values [split [string map {" " "" "\t" ""} [join $arguments ,]] ,]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "imarga: '$value' in a table is not a number"
        }
    }
    return $values
}

# A table as index_1, index_2 and rows, with the index taken from the
# template where the table gives none.
proc ::imarga::libread::table {library group} {
    set template [dict get $group name]
    set axes {}
    foreach key {index_1 index_2} {
        set found [lsearch -exact [dict get $group attributes] $key]
        if {$found >= 0 && $found % 2 == 0} {
            lappend axes [::imarga::libread::numbers [lindex [dict get $group attributes] $found+1]]
        } elseif {$template ne "scalar"} {
            set template_group [lindex [concat \
                [::imarga::libread::children $library lu_table_template $template] \
                [::imarga::libread::children $library power_lut_template $template]] 0]
            if {$template_group eq ""} {
                error "imarga: no template $template"
            }
            set index [lsearch -exact [dict get $template_group attributes] $key]
            if {$index >= 0} {
                lappend axes [::imarga::libread::numbers [lindex [dict get $template_group attributes] $index+1]]
            } else {
                lappend axes {}
            }
        }
    }
    set rows [lmap row [::imarga::libread::attribute $group values] {::imarga::libread::numbers [list $row]}]
    lassign $axes axis1 axis2
    if {$axis2 eq ""} {
        set rows [concat {*}$rows]
    } else {
        if {[llength $rows] != [llength $axis1]} {
            error "imarga: table $template has [llength $rows] rows for [llength $axis1] index_1 points"
        }
        foreach row $rows {
            if {[llength $row] != [llength $axis2]} {
                error "imarga: table $template has a row of [llength $row] for [llength $axis2] index_2 points"
            }
        }
    }
    return [dict create index_1 $axis1 index_2 $axis2 rows $rows]
}

# The table of one arc: cell, output pin, related pin, timing type, group.
proc ::imarga::libread::arc_table {library cell pin related timing_type table} {
    set cell_group [::imarga::libread::child $library cell $cell]
    set pin_group [::imarga::libread::child $cell_group pin $pin]
    foreach timing [::imarga::libread::children $pin_group timing] {
        if {[::imarga::libread::attribute $timing related_pin] eq $related
            && [::imarga::libread::attribute $timing timing_type] eq $timing_type} {
            return [::imarga::libread::table $library [::imarga::libread::child $timing $table]]
        }
    }
    error "imarga: $cell has no $timing_type arc from $related to $pin"
}
