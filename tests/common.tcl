# ==========================================================================
# common.tcl  Package path and helpers for the test files
# ==========================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require imarga

# A context for tests that never reaches ngspice.
proc test_context {} {
    return [dict create kit sky130A corner tt_025C_1v80 cell sky130_fd_sc_hd__dfrtp_4 stage test]
}
