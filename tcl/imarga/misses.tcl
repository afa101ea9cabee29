# ==========================================================================
# misses.tcl  Miss list, product libraries and their pending rows
# ==========================================================================

namespace eval ::imarga::misses {
    # Check reports that judge one cell at one corner
    variable checks {unseen unseen_last unseen_constraints unseen_last_constraints second}
}

# ==========================================================================
# Check reports
# ==========================================================================

# The result of one check report and the line that gives its error: the
# worst line where the report has one, else its first missed row.
proc ::imarga::misses::judge {text source} {
    set lines [split [string trimright $text \n] \n]
    set last [lindex $lines end]
    if {![regexp {^result: (pass|MISS)$} $last -> result]} {
        error "imarga: $source ends with '$last', not a result line"
    }
    if {$result eq "pass"} {
        return {pass {}}
    }
    foreach line $lines {
        if {[regexp {^worst: } $line]} {
            return [list MISS $line]
        }
    }
    foreach line [lrange $lines 0 end-1] {
        if {[regexp {\sMISS$} $line]} {
            return [list MISS [regsub -all {\s+} [string trim $line] " "]]
        }
    }
    error "imarga: $source misses but names no worst point and no missed row"
}

# ==========================================================================
# Miss list
# ==========================================================================

# Text of the miss list of one corner from its check reports, each at
# build/reports/KIT/CORNER/CELL/CHECK.txt. Every cell of the corner must
# have at least one report.
proc ::imarga::misses::list_text {kit corner cells reports} {
    variable checks
    set seen {}
    set misses {}
    foreach path $reports {
        set check [file rootname [file tail $path]]
        set cell [file tail [file dirname $path]]
        if {$check ni $checks} {
            error "imarga: $path is not a check report of one cell (known: $checks)"
        }
        if {$cell ni $cells} {
            error "imarga: $path belongs to no cell of $kit at $corner"
        }
        if {![file exists $path]} {
            error "imarga: check report $path is missing"
        }
        lassign [::imarga::misses::judge [::imarga::read_file $path] $path] result line
        dict set seen $cell 1
        if {$result eq "MISS"} {
            lappend misses "miss: $cell $check $line"
        }
    }
    foreach cell $cells {
        if {![dict exists $seen $cell]} {
            error "imarga: no check report of $cell at $corner"
        }
    }
    set lines [list "miss list of $kit at $corner from [llength $reports] check reports"]
    lappend lines "cells: [join $cells]"
    lappend lines {*}$misses
    lappend lines "misses: [llength $misses]"
    return "[join $lines \n]\n"
}

# The cells of a miss list and its misses as {cell check error} rows.
# Any line that is not one of the list's own stops the reader.
proc ::imarga::misses::parse {text source} {
    set lines [split [string trimright $text \n] \n]
    if {![regexp {^miss list of (\S+) at (\S+) from \d+ check reports$} [lindex $lines 0] -> kit corner]} {
        error "imarga: $source does not open with a miss list's title"
    }
    if {![regexp {^cells: (\S.*)$} [lindex $lines 1] -> cells]} {
        error "imarga: $source names no cells on its second line"
    }
    if {![regexp {^misses: (\d+)$} [lindex $lines end] -> count]} {
        error "imarga: $source does not end with its count of misses"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end-1] {
        incr number
        if {![regexp {^miss: (\S+) (\S+) (\S.*)$} $line -> cell check error]} {
            error "imarga: $source line $number is not a miss: '$line'"
        }
        if {$cell ni $cells} {
            error "imarga: $source line $number names $cell, which is not among its cells"
        }
        lappend rows [list $cell $check $error]
    }
    if {[llength $rows] != $count} {
        error "imarga: $source counts $count misses but lists [llength $rows]"
    }
    return [dict create kit $kit corner $corner cells $cells misses $rows]
}

proc ::imarga::misses::missed_cells {list} {
    return [lsort -unique [lmap row [dict get $list misses] {lindex $row 0}]]
}

# ==========================================================================
# Product library
# ==========================================================================

# The checked Liberty without the cell groups of the missed cells and
# without their templates. A cell that is not in the library stops it.
proc ::imarga::misses::product_text {text missed reason} {
    set lines [split $text \n]
    foreach cell $missed {
        set start [lsearch -exact $lines "    cell ($cell) \{"]
        if {$start < 0} {
            error "imarga: the checked Liberty has no cell $cell"
        }
        set end [lsearch -exact -start $start $lines "    \}"]
        if {$end < 0} {
            error "imarga: the cell group of $cell in the checked Liberty is not closed"
        }
        set lines [lreplace $lines $start $end]
        set kept {}
        set skip 0
        foreach line $lines {
            if {[regexp {^    (?:lu_table_template|power_lut_template) \((\S+)\) \{$} $line -> template]
                && [string match *_$cell $template]} {
                set skip 1
            }
            if {!$skip} {
                lappend kept $line
            } elseif {$line eq "    \}"} {
                set skip 0
            }
        }
        set lines $kept
    }
    if {[llength $missed] > 0} {
        set lines [linsert $lines 1 "/* Left out by the miss list: $reason. */"]
    }
    return [join $lines \n]
}

# Writes the miss list of a corner and its product Liberty, which is the
# checked Liberty less every missed cell. A corner whose every cell
# missed has no product Liberty, and an older one is removed.
proc ::imarga::misses::write {kit corner cells reports} {
    set folder [file join $::imarga::root build reports $kit $corner]
    set list_path [file join $folder misses.txt]
    set text [::imarga::misses::list_text $kit $corner $cells $reports]
    set list [::imarga::misses::parse $text $list_path]
    set missed [::imarga::misses::missed_cells $list]
    set product [::imarga::misses::product_path $kit $corner]
    set checked [::imarga::liberty::path $kit $corner]
    if {![file exists $checked]} {
        error "imarga: Liberty $checked is missing"
    }
    if {[llength $missed] == [llength $cells]} {
        file delete $product
    } else {
        set reason [join [lmap row [dict get $list misses] {join $row " "}] "; "]
        ::imarga::write_atomic $product [::imarga::misses::product_text \
            [::imarga::read_file $checked] $missed $reason]
    }
    ::imarga::write_atomic $list_path $text
    return [list $list_path $missed]
}

proc ::imarga::misses::product_path {kit corner} {
    return [file join $::imarga::root build product $kit $corner [::imarga::liberty::name $kit $corner].lib]
}

# ==========================================================================
# Pending rows
# ==========================================================================

# Rows under signoff's present keys for one configuration, from the miss
# lists of its corners: one per corner whose every cell missed, else one
# per missed cell, each with its measured errors.
proc ::imarga::misses::rows {config lists} {
    set rows {}
    foreach list $lists {
        set corner [dict get $list corner]
        set missed [::imarga::misses::missed_cells $list]
        if {[llength $missed] == 0} {
            continue
        }
        set generated "generated by bin/imarga pending from the miss list of [dict get $list kit] at $corner"
        if {[llength $missed] == [llength [dict get $list cells]]} {
            set errors [lmap row [dict get $list misses] {join $row " "}]
            lappend rows [list "$config:liberty:$corner/present" \
                "left out, every cell missed: [join $errors {; }] ($generated)"]
            continue
        }
        foreach cell $missed {
            set errors {}
            foreach row [dict get $list misses] {
                lassign $row name check error
                if {$name eq $cell} {
                    lappend errors "$check $error"
                }
            }
            lappend rows [list "$config:liberty:$cell/$corner/present" \
                "left out: [join $errors {; }] ($generated)"]
        }
    }
    return $rows
}

# The pending list with the configuration's present rows replaced by the
# given ones, every other row kept in its place and the new rows last.
proc ::imarga::misses::pending_text {text config rows} {
    set kept {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp "^[string map {. \\. * \\*} $config]:liberty:\\S+/present\\s" $line]} {
            continue
        }
        lappend kept $line
    }
    foreach row $rows {
        lassign $row key reason
        lappend kept [format "%-46s %s" $key $reason]
    }
    ::imarga::pending::parse [join $kept \n] pending
    return "[join $kept \n]\n"
}
