#!/usr/bin/env tclsh
# ==========================================================================
# pending.tcl  Prints the list of unmet figures and judges its rows
# ==========================================================================

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require imarga

if {[llength $argv] != 1} {
    puts stderr "usage: pending.tcl signoff/pending"
    exit 2
}
set path [lindex $argv 0]
if {[catch {::imarga::pending::read $path} rows]} {
    puts stderr $rows
    exit 1
}
puts "signoff/pending: [llength $rows] open rows"
foreach row $rows {
    lassign $row key reason
    puts [format "  %-46s %s" $key $reason]
}
set waived [::imarga::pending::waivers $rows]
if {[llength $waived] > 0} {
    puts stderr "pending rows waive an accuracy check: [join $waived {, }]"
    exit 1
}
