# ==========================================================================
# sky130_fd_sc_hd__sdfxtp_1.tcl  Rising-edge scan flop
# ==========================================================================

variable cell {
    name        sky130_fd_sc_hd__sdfxtp_1
    kit         sky130A
    kind        flop_rising_scan
    template    flop_scan
    footprint   sky130_fd_sc_hd__sdfxtp
    clock       CLK
    data        D
    scan_data   SCD
    scan_enable SCE
    output      Q
    ff          {IQ IQ_N}
    function    IQ
}

# ==========================================================================
# Storage nodes
# ==========================================================================

# Values that hold Q in either latch, used as nodesets for the leakage
# operating points. a_556_369 is the inverted output of the scan mux, and
# the master follows it while CLK is low, so the master's pair is only a
# starting guess there.

dict set cell storage {
    a_1349_413 Q
    a_1520_315 !Q
    a_1092_183 Q
    a_933_413  !Q
}

# ==========================================================================
# Leakage states
# ==========================================================================

# Every combination of CLK, D, SCD, SCE and Q. Q holds its value whatever
# the inputs, so all 32 are reachable.

set states {}
foreach clk {0 1} {
    foreach d {0 1} {
        foreach scd {0 1} {
            foreach sce {0 1} {
                foreach q {0 1} {
                    lappend states [list CLK $clk D $d SCD $scd SCE $sce Q $q]
                }
            }
        }
    }
}
dict set cell leakage_states $states
unset states clk d scd sce q
