# ==========================================================================
# sg13g2_dfrbp_2.tcl  Rising-edge flop with clear and both outputs
# ==========================================================================

variable cell {
    name            sg13g2_dfrbp_2
    kit             ihp-sg13g2
    kind            flop_rising_clear
    template        flop_clear
    footprint       dfrbp
    clock           CLK
    data            D
    clear           RESET_B
    output          Q
    inverted_output Q_N
    ff              {IQ IQN}
    function        IQ
}

# ==========================================================================
# Storage nodes
# ==========================================================================

# The slave node net5 drives Q through two inverters and Q_N through one.

dict set cell storage {
    net4 Q
    net6 !Q
    net5 Q
    net2 !Q
}

# ==========================================================================
# Leakage states
# ==========================================================================

# Every reachable combination of RESET_B, CLK, D and Q (Q is 0 in reset).

dict set cell leakage_states {
    {RESET_B 1 CLK 1 D 1 Q 0 Q_N 1}
    {RESET_B 1 CLK 0 D 0 Q 0 Q_N 1}
    {RESET_B 0 CLK 1 D 0 Q 0 Q_N 1}
    {RESET_B 1 CLK 1 D 0 Q 1 Q_N 0}
    {RESET_B 1 CLK 0 D 1 Q 1 Q_N 0}
    {RESET_B 0 CLK 1 D 1 Q 0 Q_N 1}
    {RESET_B 1 CLK 0 D 1 Q 0 Q_N 1}
    {RESET_B 1 CLK 1 D 0 Q 0 Q_N 1}
    {RESET_B 0 CLK 0 D 0 Q 0 Q_N 1}
    {RESET_B 1 CLK 1 D 1 Q 1 Q_N 0}
    {RESET_B 1 CLK 0 D 0 Q 1 Q_N 0}
    {RESET_B 0 CLK 0 D 1 Q 0 Q_N 1}
}
