#!/usr/bin/env tclsh
# ==========================================================================
# energy_before.tcl  Power groups of one cell cut from a library
# ==========================================================================

# tclsh tests/cases/energy_before.tcl LIBERTY CELL OUT CORNER wrote
# tests/cases/energy_before.lib from the committed tt_025C_1v80 product
# library of b380421.

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require imarga
lassign $argv lib cell out corner
set text [::imarga::read_file $lib]
set lines [list "/* Generated from liberty/sky130A/product/imarga_sky130A_${corner}.lib of make characterise at b380421 by" \
  "   tests/cases/energy_before.tcl: the power templates and the internal_power groups of $cell's" \
  "   CLK and Q pins, as that library wrote them before CLK's energy was measured with D different from Q. */" \
  "library (energy_before) \{"]
foreach pattern [list "power_lut_template \\(energy_$cell\\) \\\{" "power_lut_template \\(pin_energy_$cell\\) \\\{"] {
    lappend lines "    [string range $text {*}[::imarga::liberty::group_span $text $pattern 0 [string length $text]]]"
}
set cell_span [::imarga::liberty::group_span $text "cell \\($cell\\) \\\{" 0 [string length $text]]
lappend lines "    cell ($cell) \{"
foreach pin {CLK Q} {
    set pin_span [::imarga::liberty::group_span $text "pin \\($pin\\) \\\{" {*}$cell_span]
    lappend lines "        pin ($pin) \{"
    set start [lindex $pin_span 0]
    while {[set span [::imarga::liberty::group_span $text {internal_power \(\) \{} $start [lindex $pin_span 1]]] ne ""} {
        lappend lines "            [string range $text {*}$span]"
        set start [expr {[lindex $span 1] + 1}]
    }
    lappend lines "        \}"
}
lappend lines "    \}" "\}"
::imarga::write_atomic $out [join $lines \n]\n
