# ==========================================================================
# sky130_fd_sc_hd__dfrtp_4.tcl  Rising-edge flop with active-low clear
# ==========================================================================

variable cell {
    name      sky130_fd_sc_hd__dfrtp_4
    kit       sky130A
    kind      flop_rising_clear
    template  flop_clear
    footprint sky130_fd_sc_hd__dfrtp
    clock     CLK
    data      D
    clear     RESET_B
    output    Q
    ff        {IQ IQ_N}
    function  IQ
}

# ==========================================================================
# Storage nodes
# ==========================================================================

# Values that hold Q in either latch, used as nodesets for the leakage
# operating points. The master follows D while CLK is low, so its pair is
# only a starting guess there.

dict set cell storage {
    a_1108_47 Q
    a_1283_21 !Q
    a_761_289 Q
    a_543_47  !Q
}

# ==========================================================================
# Leakage states
# ==========================================================================

# Every reachable combination of RESET_B, CLK, D and Q (Q is 0 in reset).

dict set cell leakage_states {
    {RESET_B 1 CLK 1 D 1 Q 0}
    {RESET_B 1 CLK 0 D 0 Q 0}
    {RESET_B 0 CLK 1 D 0 Q 0}
    {RESET_B 1 CLK 1 D 0 Q 1}
    {RESET_B 1 CLK 0 D 1 Q 1}
    {RESET_B 0 CLK 1 D 1 Q 0}
    {RESET_B 1 CLK 0 D 1 Q 0}
    {RESET_B 1 CLK 1 D 0 Q 0}
    {RESET_B 0 CLK 0 D 0 Q 0}
    {RESET_B 1 CLK 1 D 1 Q 1}
    {RESET_B 1 CLK 0 D 0 Q 1}
    {RESET_B 0 CLK 0 D 1 Q 0}
}
