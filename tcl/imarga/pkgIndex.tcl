# ==========================================================================
# pkgIndex.tcl  Package index of imarga
# ==========================================================================

package ifneeded imarga 0.1 [list apply {{dir} {
    foreach file {util kit header netlist deck ngspice session search table measure constraint liberty libread check pending misses crosscheck path mapping report} {
        source [file join $dir $file.tcl]
    }
    package provide imarga 0.1
}} $dir]
