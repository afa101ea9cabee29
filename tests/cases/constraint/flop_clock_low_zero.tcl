# ==========================================================================
# flop_clock_low_zero.tcl  CLK low pulse of the flop with clear, capturing a zero
# ==========================================================================
# CLK low pulse at CLK slew 0.01 ns, where the flop holds D's one with CLK
# high, D falls, and the pulse's rising edge must capture the zero. The
# product library of make characterise at 3bd2978 wrote 175.6 ps, searched
# capturing a one only. Pulses of 175.6, 200 and 220 ps leave Q high,
# and 230 ps captures the zero.
kit          sky130A
corner       tt_025C_1v80
cell         sky130_fd_sc_hd__dfrtp_4
arc          pulse_clock
table        fall_constraint
related      0.01
constrained  0.01
capture      0
offsets_ps   {175.6 200.0 220.0 230.0}
pass_fail    {0 0 0 1}
