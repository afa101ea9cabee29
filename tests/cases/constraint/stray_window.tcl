# ==========================================================================
# stray_window.tcl  Pass-fail just after the output arrives
# ==========================================================================
# Hold of rising data at CLK slew 0.01 ns and D slew 2.0 ns, where the
# pass-fail boundary lies between -544 and -542 ps, so that every offset
# below passes. Q arrives in its band late in the D ramp, and ngspice's
# value at the crossing lies on the band's edge.
kit          ihp-sg13g2
corner       slow_1p08V_150C
cell         sg13g2_dfrbp_2
arc          hold
table        rise_constraint
related      0.01
constrained  2.0
offsets_ps   {-518.50 -518.52 -518.54}
pass_fail    {1 1 1}
