#!/usr/bin/env tclsh
# ==========================================================================
# all.tcl  Runs every tcltest file under tests/
# ==========================================================================

# Each file runs in its own tclsh. A file that stops early, or prints no
# totals line, counts as a failed file, never as a pass.
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set broken {}

foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output \
            -> total file_passed file_skipped file_failed]} {
        lappend broken $name
        puts "$name: no totals\n$output"
        continue
    }
    incr passed $file_passed
    incr failed $file_failed
    incr skipped $file_skipped
    if {$file_failed > 0 || ($status && $file_failed == 0)} {
        puts $output
    }
    if {$status && $file_failed == 0} {
        lappend broken $name
    }
    puts [format "%-20s %3d passed, %d failed, %d skipped" $name $file_passed $file_failed $file_skipped]
}

if {[llength $broken] > 0} {
    puts "files that did not finish: [join $broken {, }]"
}
puts "$passed passed, $failed failed, $skipped skipped"
if {$failed > 0 || $passed == 0 || $skipped > 0 || [llength $broken] > 0} {
    exit 1
}
