# ==========================================================================
# sg13g2_dlhq_1.tcl  High-transparent latch
# ==========================================================================

variable cell {
    name      sg13g2_dlhq_1
    kit       ihp-sg13g2
    kind      latch_high
    template  latch
    footprint dlhq
    clock     GATE
    data      D
    output    Q
    latch     {IQ IQN}
    function  IQ
}

# ==========================================================================
# Storage nodes
# ==========================================================================

# qint follows D while GATE is high and drives Q through two inverters.

dict set cell storage {
    qint   Q
    qint_b !Q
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
