# ==========================================================================
# scan_enable_data_high.tcl  SCE setup with D high and SCD low
# ==========================================================================
# Setup of rising SCE at CLK and SCE slews of 0.01 ns, with D high and
# SCD low, so that SCE's edge moves the captured value from D's one to
# SCD's zero. With SCE rising 147.9 ps before CLK, the value that the
# search with D low and SCD high alone had written, and 250 ps before
# it, the flop keeps D's one; 290 ps before it, it captures SCD's zero.
kit          sky130A
corner       tt_025C_1v80
cell         sky130_fd_sc_hd__sdfxtp_1
arc          enable_setup
table        rise_constraint
related      0.01
constrained  0.01
state        data_high
offsets_ps   {147.9 250.0 290.0}
pass_fail    {0 0 1}
