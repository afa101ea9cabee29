# ==========================================================================
# latch_written_hold.tcl  Latch hold after a written GATE low phase
# ==========================================================================
# Hold of falling data at GATE and D slews of 1.5 ns, where the latch
# held a zero through GATE's low phase and GATE's opening wrote D's one.
# With D falling 44.0 ps before GATE's closing edge, the value that the
# search from an operating point with GATE high had written, the latch
# loses its one.
kit          sky130A
corner       ss_150C_1v40
cell         sky130_fd_sc_hd__dlxtp_1
arc          hold
table        fall_constraint
related      1.5
constrained  1.5
history      written
offsets_ps   {-44.0}
pass_fail    {0}
