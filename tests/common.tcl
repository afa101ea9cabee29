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

# Pin energy results as the power stage writes them, every state of a pin
# taking the timing tables' input energy at the first load, so that every
# pin's states fall into one group without a condition.
proc power_from_timing {template timing} {
    set column [list apply {{rows} {lmap row $rows {lindex $row 0}}}]
    set pins {}
    dict for {role states} [dict get $::imarga::power::states $template] {
        set tables [dict get $timing tables]
        set rise [{*}$column [dict get $tables energy_${role}_rise]]
        set fall [{*}$column [dict get $tables energy_${role}_fall]]
        set whens [lmap state $states {dict get $state when}]
        set rises [lrepeat [llength $whens] $rise]
        set falls [lrepeat [llength $whens] $fall]
        dict set pins $role [dict create \
            states [lmap when $whens r $rises f $falls {list $when $r $f}] \
            groups [::imarga::power::groups $whens $rises $falls]]
    }
    return [dict create slews [dict get $timing slews] pins $pins]
}
