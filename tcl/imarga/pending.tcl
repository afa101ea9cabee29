# ==========================================================================
# pending.tcl  Rows of the list of unmet figures
# ==========================================================================

namespace eval ::imarga::pending {}

# A row is a key and its reason. Keys are NAME:CHECK or NAME:CHECK:ITEM.
proc ::imarga::pending::parse {text {source pending}} {
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "imarga: $source line $number: a row needs a key and a reason: '$line'"
        }
        if {![regexp {^[A-Za-z0-9_*.\-]+:[A-Za-z0-9_]+(:\S+)?$} $key]} {
            error "imarga: $source line $number: '$key' is not NAME:CHECK or NAME:CHECK:ITEM"
        }
        lappend rows [list $key [string trim $reason]]
    }
    return $rows
}

proc ::imarga::pending::read {path} {
    if {![file exists $path]} {
        error "imarga: $path is missing"
    }
    return [::imarga::pending::parse [::imarga::read_file $path] $path]
}

# Rows that would excuse a missed accuracy figure: signoff's reference
# check, or the project's own accuracy keys. Neither may stand on the list.
proc ::imarga::pending::waivers {rows} {
    set waived {}
    foreach row $rows {
        set parts [split [lindex $row 0] :]
        if {[lindex $parts 1] eq "reference" || [string match imarga:accuracy* [lindex $row 0]]} {
            lappend waived [lindex $row 0]
        }
    }
    return $waived
}
