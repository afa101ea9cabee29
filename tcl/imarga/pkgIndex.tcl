# ==========================================================================
# pkgIndex.tcl  Package index of imarga
# ==========================================================================

package ifneeded imarga 0.1 [list apply {{dir} {
    foreach file {util kit header netlist trace deck ngspice session search table measure constraint power liberty libread check pending misses crosscheck timed_path timed_spice timed_sta timed_lookup timed_check montecarlo mapping report probe bench calibrate handoff} {
        source [file join $dir $file.tcl]
    }
    package provide imarga 0.1
}} $dir]
