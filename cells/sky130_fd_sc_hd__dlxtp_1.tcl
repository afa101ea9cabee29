# ==========================================================================
# sky130_fd_sc_hd__dlxtp_1.tcl  High-transparent latch
# ==========================================================================

variable cell {
    name      sky130_fd_sc_hd__dlxtp_1
    kit       sky130A
    kind      latch_high
    template  latch
    footprint sky130_fd_sc_hd__dlxtp
    clock     GATE
    data      D
    output    Q
    latch     {IQ IQ_N}
    function  IQ
}

# ==========================================================================
# Storage nodes
# ==========================================================================

# a_560_47 follows D while GATE is high and drives Q through two inverters.

dict set cell storage {
    a_560_47 Q
    a_713_21 !Q
}

# ==========================================================================
# Leakage states
# ==========================================================================

# Every reachable combination of GATE, D and Q (Q equals D while GATE is
# high).

dict set cell leakage_states {
    {GATE 1 D 0 Q 0}
    {GATE 1 D 1 Q 1}
    {GATE 0 D 0 Q 0}
    {GATE 0 D 1 Q 0}
    {GATE 0 D 0 Q 1}
    {GATE 0 D 1 Q 1}
}
