=============
imarga method
=============

1. Design
=========

imarga characterises a flop or latch in ngspice on the kit's own transistor
netlist, the extraction for sky130A and the kit's plain netlist for
ihp-sg13g2, and writes its tables as Liberty. Each ngspice session belongs
to one stage of one cell at one corner, and its deck loops over slews,
loads and bisection steps inside the session, so that the kit's models are
parsed once per session. Inputs are straight ramps timed by the
thresholds of the kit's Liberty header. Constraints are bisected on the offset between the
constrained edge and the clock edge and judged by two criteria, and every
table's grid is placed so that bilinear lookup between its points stays
within its bound.

The hold tables then carry the hold-margin method of Sequential Cell Hold
Margin (section Proposed Solution). The hold time of a flop or latch is set
by the delays of its data and clock paths to the node where they meet.
imarga traces both paths in the cell's netlist, runs mismatch Monte Carlo
on the path devices alone, and fits a five-term margin to the true hold
spread of the whole cell, which it measures in full-flop Monte Carlo at a
few points of each hold table. The prior-art formula of the same document
(section Prior Art / Existing Methodology) is fitted on the same data for
comparison. The stages built so far are the trace, the path Monte Carlo
with the second simulation of its spread, and the calibration and held-out
points with their statistics. The fits, the margined Liberty and its proof
by playback arrive in later steps, and their rows stand on signoff/pending.

A deck names the kit's model library and section as ngspice's ``.lib``
does, and imarga writes the lines of that section into the deck in its
place, each ``.include`` and nested ``.lib`` path made absolute from the
library's folder. ngspice's ``.lib`` reads every section of the library
before it keeps the one named: for sky130A's combined library that took
about 10 s of each session, and the section's own files take under one
second. The same files are read in the same order, and a timing, leakage,
hold point, input energy and clock-path Monte Carlo stage of sky130A
(sky130_fd_sc_hd__dfrtp_4 and sky130_fd_sc_hd__sdfxtp_1, tt_025C_1v80 and
ss_150C_1v40) and a hold point of sg13g2_dfrbp_2 wrote results equal in
every digit both ways, in the repairs after step 3.

Every stage of the method reads the committed files of the target before
it (section 11, Hand-off files), so that ``make calibrate`` starts from a
fresh clone without running ``make characterise`` again. Every figure
below names the run that made it.

2. Stimulus
===========

Every input is a straight ramp between the rails. Its full swing takes the
table slew multiplied by slew_derate_from_library and divided by the
header's slew span (upper less lower slew threshold), and a measured
transition is divided by the same derate before it is written. No driver
waveform is written to Liberty.

The timing deck runs one transient at every slew and load of the grid.
Each transient applies a fixed sequence of input events, and every event
is followed by a quiet window. The output must lie within
1 % of vdd of its rail at the start of every quiet window, or the point is
void, because an output still moving there would put its tail into the
next period's leakage and energy. The settle times per corner, the
spacing of the events of a constraint run and the time steps are given
below, as each kit file sets them.

.. list-table::
   :header-rows: 1
   :widths: 16 20 22 22 20

   * - Kit
     - Corner
     - Quiet window (ns)
     - Constraint settle (ns)
     - Largest time step (ps)
   * - sky130A
     - tt_025C_1v80
     - 8
     - 1
     - 50
   * - sky130A
     - ss_125C_1v60
     - 12
     - 1.5
     - 50
   * - sky130A
     - ss_150C_1v40
     - 16
     - 2
     - 50
   * - ihp-sg13g2
     - typ_1p20V_25C
     - 10
     - 1
     - 200
   * - ihp-sg13g2
     - slow_1p08V_125C
     - 14
     - 1.5
     - 200
   * - ihp-sg13g2
     - slow_1p08V_150C
     - 14
     - 1.5
     - 200

ihp-sg13g2 allows 200 ps steps because its PSP transients cost twice those
of sky130A at 50 ps (4.7 s for a timing transient of sg13g2_dfrbp_2 at
slow_1p08V_150C in step 2a). The longer step moved clock-to-Q by less than
0.01 % and its slew by 0.2 %, with 2.5 times fewer time points. sky130A
keeps 50 ps, because its extracted netlist gained only 7 %. Both kits print
every 10 ps.

Each output of a cell with Q and Q_N is timed in a session of its own, with
the other output at the smallest load of the grid, because Q's clock-to-Q
at 100 fF fell by 5 % (567 ps to 538 ps at slow_1p08V_150C) when Q_N's
load rose from 1 fF to 300 fF. The energy at that smallest load is common
to both outputs, so each output's internal power table carries half of it.
The clear is timed with the clock low and with the clock high, and the
table takes the slower, because with CLK high the clear reaches Q through
the master latch and the open slave. The scan flop's clock-to-Q is timed
through both inputs of its scan mux, and each table takes the slower. The
latch's timing deck opens with GATE high and D low, times D to Q on both
edges while GATE is high, then closes GATE, moves D and times GATE to Q on
the opening edge for both values. Q's level is checked before every event,
so a deck whose GATE closes before D's first edge stops instead of giving
the delay to GATE's next opening.

Pin capacitance is the charge drawn through the input source over the
swing, per edge. Internal power is the supply energy of an event's period
less the leakage over that period, taken as the mean of the quiet currents
before the event and before the next. Each output arc's internal power is
the event's energy less that of the group of its input pin that holds in
the state of the timing deck's event (for clock-to-Q, RESET_B high with D
at the captured value and Q at the other, and for the clear, CLK low with
D and Q high), so that the group and the arc add up to the edge's energy,
as a power tool adds them. Leakage is the
supply current at a DC operating point in every state of the cell's
``when`` list. The leakage deck keeps ngspice's default reltol and allows
500 Newton steps, with which every state of sg13g2_dfrbp_2 converged
without gmin stepping at its three corners, and a log that reports failed
source stepping voids the session.

An input pin's internal_power is measured in every state of its cell's
list in tcl/imarga/power.tcl, with the output steady: for the flops, CLK
low and high and the clear held, and for the scan flop, CLK low with the
mux selecting the pin, CLK low with the mux not selecting it, and CLK
high. Each state has a rise and a fall edge of its own, each over a
period of its own, and every state of every pin of a cell is one
sequence of events in one transient per slew. A state's free inputs take
the levels that let the pin's edge reach furthest into the cell, and a
run whose output switches or leaves its rail stops. Where a pin's rise
plus fall energies lie within a factor of 1.35 of each other at every
slew, one group without ``when`` holds the larger at each slew; where
they do not, each state is written as its own group with its ``when``
condition. The states of each pin cover every state of the cell's leakage
list, and the stage stops unless exactly one group of each pin holds in
each. In ``make characterise KIT=sky130A`` at a99cfe8, which wrote the
committed sky130A product libraries, the scan flop's energies (rise plus
fall at slew 10 ps, in fJ) were, in the order CLK low with the mux
selecting the pin, CLK low not selecting it, CLK high:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Pin
     - tt_025C_1v80
     - ss_125C_1v60
     - ss_150C_1v40
   * - D
     - 35.26, 0.96, 10.07
     - 28.23, 0.82, 8.32
     - 21.50, 0.63, 6.37
   * - SCD
     - 42.24, 0.04, 16.72
     - 34.09, 0.05, 13.96
     - 25.92, 0.04, 10.69

The state in which the master follows the pin costs 2.4 to 3.5 times the
state with CLK high and 34 to 1,060 times the other. SCE is measured in
eight states, each level of D and SCD with CLK low and with CLK high, the
states with CLK high after one toggle of SCE. Its edge costs most where D
and SCD differ with CLK low (51.10 and 49.46 fJ at tt_025C_1v80, 31.18 and
30.48 fJ at ss_150C_1v40), 3.7 to 4.1 times as much as where they are
equal. With CLK high it costs 26.40 and 23.18 fJ where D and SCD differ
against 12.67 and 11.70 fJ where they are equal at tt_025C_1v80 (16.28,
14.75, 7.90 and 7.37 fJ at ss_150C_1v40), so each state is its own group.
The timing deck, which
moves D with CLK low and SCE low and SCD with SCE high, gave 14.65 and
20.92 fJ for D's rise and fall at tt_025C_1v80 (slew 10 ps, load 0.5 fF)
against 14.40 and 20.86 fJ here, and 16.80 and 25.63 fJ for SCD's against
16.86 and 25.38 fJ.

The clock's states cover the cell. With RESET_B high, and for the scan
flop on each side of its mux, CLK is measured with D equal to Q at both
values and with D different from Q, the latter reached as in use: a
rising edge captures Q's value, D moves while CLK is high, and the
falling edge, where the master takes the new value, is measured. The
rising edge of such a state switches Q, so the state takes the rising
energy of the state with the same D and Q at its value, and Q's arc
carries the slave's flip and the output's edge. In reset CLK is measured
with D high and with D low, each right after RESET_B falls with Q high,
which the pin energy bench of section 12.1 found costlier than after a
clock cycle in reset (18.49 against 17.21 fJ rising with D low, 38.97
against 35.49 fJ with D high, tt_025C_1v80). The fall with D different
from Q costs 1.49 to 1.75 times the fall with D equal to Q, so every state
is its own group. CLK's rise plus fall at slew 10 ps (fJ) in the same
run, the scan flop with SCE low, were:

.. list-table::
   :header-rows: 1
   :widths: 16 24 20 20 20

   * - Cell
     - State
     - tt_025C_1v80
     - ss_125C_1v60
     - ss_150C_1v40
   * - dfrtp_4
     - D low, Q low
     - 43.57
     - 34.55
     - 26.49
   * - dfrtp_4
     - D high, Q high
     - 43.56
     - 34.56
     - 26.50
   * - dfrtp_4
     - D high, Q low
     - 56.50
     - 44.77
     - 34.30
   * - dfrtp_4
     - D low, Q high
     - 61.87
     - 48.11
     - 36.69
   * - dfrtp_4
     - RESET_B low, D high
     - 77.87
     - 62.39
     - 47.65
   * - dfrtp_4
     - RESET_B low, D low
     - 44.85
     - 35.66
     - 27.28
   * - sdfxtp_1
     - D low, Q low
     - 42.65
     - 33.83
     - 25.92
   * - sdfxtp_1
     - D high, Q high
     - 42.64
     - 33.83
     - 25.90
   * - sdfxtp_1
     - D high, Q low
     - 55.74
     - 44.21
     - 33.83
   * - sdfxtp_1
     - D low, Q high
     - 60.28
     - 46.50
     - 35.39

With SCE high and SCD in D's place the scan flop's four states lie within
0.04 fJ of these. The rows with D different from Q hold the rising energy
of the state with the same D. dfrtp_4 is left out of the product library
of ss_125C_1v60 (signoff/pending), so its column there is the stage's
alone.

Against the tt_025C_1v80 library of ``make characterise KIT=sky130A`` at
b380421, which measured CLK where D equalled Q and in reset with D high
only, the same bench found no CLK group of dfrtp_4 holding on CLK's fall
with D different from Q (0 against 39.74 and 43.24 fJ), the rising
edges that switch Q short by 17.2 fJ, and the reset group over D low by
up to 126 %. At a99cfe8 every row of the bench at tt_025C_1v80 passed,
the largest shortfalls being 0.84 fJ of 24.30 fJ (sdfxtp_1, CLK falling
with D and Q high after Q rose) and 0.82 of 23.91 fJ (the same with SCE
high), and the largest excess 3.44 fJ over 35.49 fJ (dfrtp_4 in reset
with D high, after D rose in reset). In one-cell signoff
runs of sky130_fd_sc_hd__sdfxtp_1 with the groups of b380421 (``--only arcs``),
signoff compared one group of each pin: at ss_125C_1v60 SCD's
``!CLK&SCE`` gave 34.09 fJ against its 34.02 fJ and D's ``CLK`` 8.317
against 8.359 fJ; at ss_150C_1v40 D's ``!CLK&!SCE`` gave 21.5 against
21.65 fJ and SCD's ``CLK`` 10.69 against 10.12 fJ. The signoff run of
``make characterise`` at a99cfe8 (signoff/sky130.toml) passed every
energy item of the product libraries, with each arc item of the three
cells at the corners where they are written (258 of 258).

In the same run, sky130_fd_sc_hd__dfrtp_4's D costs 5.52 fJ with CLK
high against 32.41 fJ with CLK low at tt_025C_1v80 (3.65 against 19.94 fJ
at ss_150C_1v40), so it is written per state; its RESET_B gives -0.02 to
0.03 fJ in every state. At slow_1p08V_125C, in the CI sample built at
703d5dc (rise plus fall at slew 10 ps), sg13g2_dfrbp_2's RESET_B costs
16.26 fJ with CLK low and D high against 0.12 and 3.72 fJ in its other
states, and its CLK 15.90 to 16.28 fJ where D equals Q and in reset
against 22.16 and 22.69 fJ where D differs from Q, so each state is its
own group. The latches' D has one state, GATE low, and their GATE one
group.

Every constraint run starts from a known state, with the output at the
opposite of the value to be captured, and checks it before the event under
test. A run that needs the output low releases the reset once,
and one that needs it high takes one clock pulse with D high, because each
initialising edge costs about as much simulation as the event itself. An
operating point with nodesets on the storage nodes would run about three
times faster, but in step 1b it moved setup fall by 16 ps and hold fall by
7 ps at tt_025C_1v80, because stacked internal nodes hold the charge of
the last transition for nanoseconds and an operating point sets them to
their leakage equilibrium. A flop's run therefore starts from its
initialising edges alone.

A latch's setup and hold runs start from the operating point of the open
latch, GATE high with D at the level that GATE's low phase is to hold.
GATE then falls, stays low for one gap and opens again one gap before the
state is checked, and the event under test follows while GATE is open.
Each point is searched after two histories of the low phase. In the held
history D stays at the value before the event throughout. In the written
history the opposite value is held through the low phase and D moves to
the value before the event one gap before GATE opens, so that the opening
edge writes it. The larger value of the two is written, as a pulse width
takes the longer of its captured values, and reports/KIT/constraints*.md
give both with the one that governs. A gap is the corner's constraint
settling time (1, 1.5 and 2 ns at the sky130A corners, 1, 1.5 and 1.5 ns
at the ihp-sg13g2 ones) plus two ramps of the smallest slew. The latch's
second deck runs both histories with a low phase from 1 to 3 ns and the
closing edge at 10 ns. Section 4 Criteria gives the figures.

The scan flop's arcs hold the pins that do not take part at fixed levels.
The setup and hold of D are searched with SCE low and those of SCD with SCE
high, each with the other data pin at the opposite of the captured value,
so that a select that took the wrong pin would capture the wrong value.
Each carries its level of SCE as its ``when`` condition, and the writer
stops when a condition is not the state of every table's stimulus at the
clock edge. The setup and hold of SCE are searched in both states where
SCE's edge changes the captured value, D low with SCD high (data_low) and
D high with SCD low (data_high), each on a grid of its own with its own
push-out reference, and are written without ``when``, each point holding
the larger of the two, so that STA checks the longer requirement whatever
D and SCD hold. In the other states, D and SCD equal, SCE's edge moves
nothing and the arcs over-state the need. The kit's own library writes
SCE's arcs without ``when`` too, and marks the scan pins the same way
(nextstate_type data, scan_in and scan_enable, and a test_cell group with
the flop seen without its mux). The states differ widely, so neither
covers the other, as ``make rebuild KIT=sky130A
CELL=sky130_fd_sc_hd__sdfxtp_1 ARCS="enable_setup enable_hold"`` at
782936e gave, and ``make characterise KIT=sky130A`` at b380421 again in
every written value (setup at CLK and SCE slews of 0.01 ns, and the points
of each 90-point table where data_high sets the value):

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 44

   * - Corner
     - Setup rise, data_low / data_high (ps)
     - Setup fall, data_low / data_high (ps)
     - data_high governs: setup rise, setup fall, hold rise, hold fall
   * - tt_025C_1v80
     - 147.9 / 275.9
     - 218.8 / 212.9
     - 63, 63, 54, 0
   * - ss_125C_1v60
     - 293.5 / 439.5
     - 348.1 / 384.8
     - 62, 87, 68, 0
   * - ss_150C_1v40
     - 412.6 / 617.9
     - 502.6 / 533.7
     - 81, 90, 69, 0

Where data_high governs, it lies up to 132, 208 and 249 ps above
data_low in setup (tt_025C_1v80, ss_125C_1v60, ss_150C_1v40) and up to
133, 196 and 200 ps in SCE's rising hold, at the larger SCE slews. The
case tests/cases/constraint/scan_enable_data_high.tcl keeps the first row:
with D high and SCD low, SCE rising 147.9 or 250 ps before CLK leaves Q
at D's one, and 290 ps before it captures SCD's zero. Each unseen point of
the rebuilt tables passed (worst 0.74 of its bound, SCE setup rise at
ss_125C_1v60), and so did the scan flop's second deck, which runs SCE's
four cases in both states at 0.3336 ns (within 1.46 ps). The signoff run
of ``make characterise KIT=sky130A`` at b380421 passed SCE's setup and
hold, rise and fall, at every corner.

3. Thresholds
=============

Units, thresholds and slew derating are read from each kit's Liberty
header, and a header without one of them stops the job. A unit must carry
the base of its quantity (s, V, A, W, F). The values of both kits' headers
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Header attribute
     - sky130A
     - ihp-sg13g2
   * - input_threshold_pct, output_threshold_pct (rise and fall)
     - 50
     - 50
   * - slew_lower_threshold_pct, slew_upper_threshold_pct
     - 20, 80
     - 20, 80
   * - slew_derate_from_library
     - 1
     - 1
   * - default_max_transition (ns)
     - 1.5
     - 2.5074
   * - time_unit, capacitive_load_unit
     - 1ns, 1pf
     - 1ns, 1pf
   * - current_unit, leakage_power_unit
     - 1mA, 1nW
     - 1uA, 1pW

4. Criteria
===========

Setup, hold, recovery and removal are judged by two criteria, and each arc
uses those that have an output edge to judge. Push-out passes while the
delay of the captured value is at most 110 % of its reference delay, taken
with the constrained edge 10 reference delays away. Pass-fail passes while
every output ends within 10 % of vdd of its expected level and, for hold
and removal, never strays further from it after it has arrived. A missing
output edge after a checked state counts as a failed criterion, not as an
error. The arcs and their criteria are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 30 26 22

   * - Arc
     - Timing type
     - Push-out measured on
     - Criteria
   * - flop setup, hold
     - setup_rising, hold_rising
     - clock-to-Q of the captured value
     - push-out, pass-fail
   * - scan flop setup, hold of D, SCD, SCE
     - setup_rising, hold_rising, with ``when`` on D and SCD, none on
       SCE (the larger of both states)
     - clock-to-Q of the captured value
     - push-out, pass-fail
   * - recovery of RESET_B
     - recovery_rising
     - clock-to-Q after the release
     - push-out, pass-fail
   * - removal of RESET_B
     - removal_rising
     - not applicable (Q stays in reset)
     - pass-fail
   * - latch setup at GATE's closing edge
     - setup_falling
     - D-to-Q of the data edge
     - push-out, pass-fail
   * - latch hold at GATE's closing edge
     - hold_falling
     - not applicable (Q does not switch)
     - pass-fail
   * - pulse width of CLK, RESET_B, GATE
     - min_pulse_width
     - not applicable
     - pass-fail

A pulse width is searched twice, once capturing a one and once capturing
a zero, each from the opposite stored value and each on a grid of its own,
whose brackets come from its own neighbours, and the longer is written;
reports/KIT/constraints.md gives both. The clear's pulse captures a zero
alone. Measured at the slew 0.3336 ns in the point stages of the repairs
after step 3, in ps, capturing a one and a zero:

.. list-table::
   :header-rows: 1
   :widths: 34 26 20 20

   * - Cell
     - Corner, pulse
     - One
     - Zero
   * - sky130_fd_sc_hd__dfrtp_4
     - tt_025C_1v80, CLK high
     - 256.6
     - 228.8
   * - sky130_fd_sc_hd__dfrtp_4
     - tt_025C_1v80, CLK low
     - 395.6
     - 412.2
   * - sky130_fd_sc_hd__sdfxtp_1
     - tt_025C_1v80, CLK high
     - 244.9
     - 221.5
   * - sky130_fd_sc_hd__sdfxtp_1
     - tt_025C_1v80, CLK low
     - 401.0
     - 413.2
   * - sky130_fd_sc_hd__dlxtp_1
     - tt_025C_1v80, GATE high
     - 217.6
     - 174.2
   * - sg13g2_dfrbp_2
     - slow_1p08V_125C, CLK high
     - 314.7
     - 258.1
   * - sg13g2_dfrbp_2
     - slow_1p08V_125C, CLK low
     - 302.0
     - 282.0
   * - sg13g2_dlhq_1
     - slow_1p08V_125C, GATE high
     - 259.0
     - 222.0

The CLK low pulse of both sky130A flops is longer capturing a zero, which
the search before these repairs did not try. The second decks found each
captured value within 0.55 ps of the search. In ``make characterise
KIT=sky130A`` at b380421 the CLK low pulse at slew 10 ps was, in ps,
capturing a one and a zero, the zero written:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Cell
     - tt_025C_1v80
     - ss_125C_1v60
     - ss_150C_1v40
   * - sky130_fd_sc_hd__dfrtp_4
     - 175.6, 222.0
     - 299.0, 363.9
     - 407.3, 515.6
   * - sky130_fd_sc_hd__sdfxtp_1
     - 184.4, 246.4
     - 314.2, 377.6
     - 431.7, 528.8

The product libraries written before this run held the value capturing a
one. The case tests/cases/constraint/flop_clock_low_zero.tcl keeps the
first row's check: from D's one stored with CLK high and D fallen, CLK low
pulses of 175.6, 200 and 220 ps leave Q high and 230 ps captures the zero.
dfrtp_4 at ss_125C_1v60 is not in that corner's product library (section
12.1), so its widths stand in reports/sky130A/constraints.md alone. The
run's signoff (signoff/sky130.toml) passed every pulse-width item of the
product libraries.

A latch's setup and hold are searched after both histories of GATE's low
phase (section 2 Stimulus). In ``make rebuild KIT=sky130A
CELL=sky130_fd_sc_hd__dlxtp_1 ARCS="setup hold"`` at 75c9123, whose
written values ``make characterise KIT=sky130A`` at b380421 gave again in
every digit, the held history set every setup point and the written one every hold point of
sky130_fd_sc_hd__dlxtp_1, 660 points of each at its three corners. The two
histories lie 2.0 to 7.6 ps apart at tt_025C_1v80, 3.9 to 14.8 ps at
ss_125C_1v60 and 4.7 to 21.0 ps at ss_150C_1v40. Against the tables
searched from an operating point with GATE high (``make characterise`` at
3bd2978), setup rise moved by -0.7 to 0.6 ps, setup fall by 1.5 to 11.7 ps
and hold by 1.6 to 10.5 ps, each toward a longer constraint. The points
below compare the product library before and after the rebuild with a
direct search of the same point with a gap of 12 ns, in ps. That search
and the gap sweep below are the point search of ef3652f run alone on one
point, with the corner's constraint settling time set to the gap, outside
``make``.

.. list-table::
   :header-rows: 1
   :widths: 22 42 12 12 12

   * - Corner
     - Table, point (GATE slew, D slew) and history
     - Before
     - After
     - 12 ns gap
   * - ss_150C_1v40
     - hold_falling fall_constraint (1.5, 1.5) ns, written
     - -44.0
     - -35.3
     - -37.1
   * - ss_150C_1v40
     - setup_falling fall_constraint (0.01, 0.01) ns, held
     - 113.8
     - 125.0
     - 127.0
   * - ss_150C_1v40
     - setup_falling fall_constraint (0.05265, 0.03) ns, held
     - 104.5
     - 115.4
     - not run
   * - ss_125C_1v60
     - hold_falling fall_constraint (1.5, 1.5) ns, written
     - -20.0
     - -13.0
     - -14.2
   * - ss_125C_1v60
     - setup_falling fall_constraint (0.01, 0.01) ns, held
     - 79.6
     - 87.4
     - 88.4
   * - tt_025C_1v80
     - setup_falling fall_constraint (0.01, 0.01) ns, held
     - 33.2
     - 36.6
     - 37.1
   * - tt_025C_1v80
     - hold_falling rise_constraint (1.5, 1.5) ns, written
     - -32.8
     - -27.9
     - -29.8

The third row lies at the centre of the first table cell, where the
unseen-point search gave 114.9 ps. The case
tests/cases/constraint/latch_written_hold.tcl runs the first row's point
after the written history at -44.0 ps and expects the latch to lose its
one, which it does (Q reaches the other rail). The gap sets how long the
keeper's stacked nodes hold the charge of the last edge. Over gaps of 1,
2, 5 and 12 ns the written hold at ss_150C_1v40, (1.5, 1.5) ns, is -34.7,
-35.2, -36.1 and -37.1 ps and the held setup at (0.01, 0.01) ns is 124.5,
125.0, 126.0 and 127.0 ps, and at tt_025C_1v80 (1, 5 and 12 ns) -27.8,
-28.8 and -29.8 ps and 36.6, 37.1 and 37.1 ps. The corner's gap therefore
gives the hold of a short low phase, the more pessimistic, and a setup at
most 2.0 ps (1.6 %) below that of a 12 ns phase, inside the bound of 5 %
or 2 ps. Every unseen constraint point of the rebuilt tables passed, the
worst at 0.52 of its bound (tt_025C_1v80, hold fall at (0.05265,
0.1758) ns, 2.00 ps), and the latch's second deck at tt_025C_1v80 agreed
with the point stages within 0.98 ps after both histories. The held and
written setup fall and hold fall lie 4.9 to 5.4 ps apart there, so a
search that took one history for the other misses that check.

``make rebuild KIT=ihp-sg13g2 CELL=sg13g2_dlhq_1 ARCS="setup hold"`` at
4aad899 searched sg13g2_dlhq_1 the same way. Again the held history set
every setup point and the written one every hold point, 924 of each, with
the histories 2.0 to 16.6 ps apart. Its hold tables moved 1.9 to 11.6 ps
later and its setup fall by -0.1 to 4.1 ps. At slow_1p08V_150C the hold
fall at (1.5, 1.5) ns went from -29.0 to -22.7 ps and the setup fall at
(0.01, 0.01) ns from 75.2 to 79.1 ps. Every unseen point passed, the worst
at 0.57 of its bound, and the second deck at typ_1p20V_25C agreed with the
point stages within 1.47 ps after both histories. One-cell signoff runs of
each latch's libraries from its rebuild, at the three corners of its kit,
ended SIGNOFF PASS, with every setup and hold item of the arcs check
passing. The flop-to-latch-to-flop check (``bin/imarga check
latch_path``), run on the rebuilt product libraries copied into
build/liberty/ of a clone at ab24aa3, passed at tt_025C_1v80,
ss_150C_1v40 and the three ihp-sg13g2 corners. Its chain opens GATE long
before the launch, and OpenSTA's setup slack of the latch now lies below
ngspice's by 6.4 and 19.1 ps at the two sky130A corners (1.2 and 1.5 % of
T_min, against 2.4 and 8.8 ps at 3bd2978) and by 3.6 to 7.2 ps at the
ihp-sg13g2 ones. At ss_125C_1v60 the product library has no
sky130_fd_sc_hd__dfrtp_4 (signoff/pending), so the path was not run
there.

The written value is the more pessimistic of the criteria that apply, and
reports/KIT/constraints.md gives both per point with the one that governs.
The governing criterion of every hold point is committed for the later
targets. Push-out governs 2,160 hold points of sky130A and pass-fail 660
(``make characterise KIT=sky130A`` at b380421, as at 3bd2978), and 726 and
924 of ihp-sg13g2 (``make characterise`` at 3bd2978 with the latch's
rebuild at 4aad899).

The stray window of pass-fail opens one print step after the output crosses
into its band, and the band is compared exactly. Before, it opened at the
crossing with a rounding allowance of 0.1 % of the band, and the value that
ngspice interpolates at the crossing could be judged a stray: the case
tests/cases/constraint/stray_window.tcl (sg13g2_dfrbp_2's hold at
slow_1p08V_150C, rising data at 0.01 and 2.0 ns, offsets -518.50, -518.52
and -518.54 ps, all expected to pass) gave pass, fail, pass with Q's
largest stray at 65.6, 108.2 and 107.4 mV against a band of 108.0 mV, and
with the window opened a print step later it passes with 27.6, 27.4 and
27.1 mV (``bin/imarga check case``, run in the repairs after step 3). The
search of that point with the fix gives -542.1 ps for pass-fail, between
the bounds of -544 and -542 ps found by a probe of step 2c, where step 2a
had written -518.2 ps; push-out, -344.2 ps, governs, as before. Falling
data at the same point gives -388.2 ps for push-out and -579.1 ps for
pass-fail. Each search took 29 transients.

5. Search
=========

5.1 Bisection and resolution
----------------------------

A search first checks that its two bracket ends give opposite outcomes. It
then halves the bracket until it is no wider than 0.5 ps, so the number of
halvings is set by the final bracket's width. The brackets of the two
criteria are joined only where they overlap, because the criteria of
recovery lie up to 1 ns apart. A table is searched row by row along the
constrained pin's slew, turning at each end.

5.2 Brackets
------------

Each point's bracket comes from the points searched before it, as listed
below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Point
     - Bracket
   * - first point of a table
     - the kit file's bracket (-0.5 to 0.5 ns for a constraint, 1 ps to
       1 ns for a pulse width)
   * - fewer than two searched neighbours on its row or column
     - 100 ps around its nearest searched neighbour
   * - three searched neighbours
     - 16 ps around v(i-1, j) + v(i, j') - v(i-1, j'), with j' the point
       before it on its row
   * - otherwise
     - 16 ps around the line in slew through the two points before it on
       its row or column
   * - unseen point
     - 8 ps around the table's interpolated value

A bracket whose ends agree is widened away from the side they share to
three times its width, so that its reach grows as 3, 9, 27 and 81 widths,
at most four times, and the search then stops with the cell, arc, point and
bracket. A widening costs transients but never changes the result.

5.3 Predicted brackets before and after
---------------------------------------

The tables of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80 and of
sg13g2_dfrbp_2 at slow_1p08V_150C were built with the search of step 2a
(a clone at 8dbc639) and with the predicted brackets (the first
``make characterise`` of step 2c, at 370ab7f, before the recovery grid
gained 0.15 ns). reports/sky130A/search_comparison_*.md and
reports/ihp-sg13g2/search_comparison_*.md compare every arc, and the totals
are given below. ``bin/imarga report bench KIT`` writes the points,
transients and hit rates of every arc of a kit to build/reports/KIT/bench.md,
and reports/KIT/bench.md holds those of the kit's last ``make
characterise``, at a99cfe8 for sky130A and at 3bd2978 for ihp-sg13g2.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Cell and corner
     - Transients before
     - After
     - Predicted hits
     - Largest change of a written value
   * - sky130_fd_sc_hd__dfrtp_4, tt_025C_1v80
     - 9,997
     - 7,923 (-20.7 %)
     - 965/1,018 (95 %)
     - 0.46 ps (recovery)
   * - sg13g2_dfrbp_2, slow_1p08V_150C
     - 13,294
     - 10,618 (-20.1 %)
     - 1,200/1,325 (91 %)
     - 0.48 ps (setup and hold)

Setup, hold and recovery fell from 17 to 22 transients a point to 14.7 to
15.6, and removal, which has pass-fail alone, from 10.6 and 10.8 to 7.3.
Every written value moved by less than the resolution, and every criterion
did too except the pass-fail value of the stray window (section 4,
Criteria). The pulse-width tables have one axis, so every point after the
second is predicted by the line through the two before it. The width grows
faster than that line, and only 0 to 29 % of those predictions bracketed
without widening, but the pulse widths still took 10.0 to 10.3 transients
a point against 11.1 to 12.1 before. In ``make characterise`` at 741c772
the predicted brackets hit 91 to 99 % of the time for setup, hold,
recovery and removal, and 88 to 100 % at the unseen points. Each captured
value of a pulse width now runs its own grid, so its brackets come from
its own neighbours; where both shared the neighbours' longer value, the
shorter one's bracket could widen below the 1 ps floor and stop the stage,
as it did at four cell-corners of both kits before b380421.

6. Grids
========

Delay and transition tables are 7 slews by 7 loads, both geometric. The
largest slew is the header's default_max_transition, and the largest load
is the load at which the cell's rise transition reaches that slew at the
kit's slowest corner, so each cell has its own loads. The tables written
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 40 24

   * - Figure
     - Liberty groups
     - Grid
   * - clock to Q and Q_N, clear to Q, preset of Q_N
     - cell_rise, cell_fall, rise_transition, fall_transition
     - 7 slews by 7 loads
   * - latch D to Q while GATE is high, GATE to Q on the opening edge
     - combinational (positive_unate) and rising_edge, the same four
       tables
     - 7 slews by 7 loads
   * - pin capacitance, internal power, leakage
     - capacitance, internal_power, leakage_power per state
     - 7 slews
   * - setup and hold
     - setup_rising, hold_rising (a latch setup_falling, hold_falling),
       rise_constraint and fall_constraint
     - per cell and arc
   * - recovery and removal of RESET_B
     - recovery_rising, removal_rising, rise_constraint
     - per cell and arc
   * - pulse width of CLK high and low, RESET_B low, GATE high
     - min_pulse_width, rise_constraint (high) and fall_constraint (low)
     - per cell and arc

The index values of every table are given below. The smallest load is
0.5 fF for every cell.

.. list-table::
   :header-rows: 1
   :widths: 18 42 20 20

   * - Kit
     - Cell
     - Slews (ns)
     - Largest load (pF)
   * - sky130A
     - sky130_fd_sc_hd__dfrtp_4
     - 0.01 to 1.5
     - 0.33
   * - sky130A
     - sky130_fd_sc_hd__sdfxtp_1, sky130_fd_sc_hd__dlxtp_1
     - 0.01 to 1.5
     - 0.084
   * - ihp-sg13g2
     - sg13g2_dfrbp_2
     - 0.01 to 2.5074
     - 0.81
   * - ihp-sg13g2
     - sg13g2_dlhq_1
     - 0.01 to 2.5074
     - 0.405

Each constraint arc has its own grid of related (clock) slews by slews of
the constrained pin, written in the kit file. Bilinear lookup between
points must stay within 5 % or 2 ps at the centre of every cell, and
constraints cross zero, where 2 ps applies, and bend at large slews. The
planned grid of 3 by 3 slews (0.01, 0.1225 and 1.5 ns) missed that bound at
19 of 30 centres at tt_025C_1v80 in step 1b, worst a setup fall 31 ps off,
15.7 times its bound. The points were therefore placed from 9-point sweeps
of every arc at the reference and the hottest corner, and points were added
where an 8 by 6, a 9 by 9 and a shared 9 by 10 grid still missed. The
grids are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 26 30 14 14

   * - Kit
     - Cell
     - Arcs
     - Related slews
     - Constrained slews
   * - sky130A
     - sky130_fd_sc_hd__dfrtp_4
     - setup, hold, removal
     - 9
     - 10
   * - sky130A
     - sky130_fd_sc_hd__dfrtp_4
     - recovery
     - 12
     - 10
   * - sky130A
     - sky130_fd_sc_hd__sdfxtp_1
     - setup and hold of D, SCD and SCE
     - 9
     - 10
   * - sky130A
     - sky130_fd_sc_hd__dlxtp_1
     - setup, hold
     - 11
     - 10
   * - sky130A
     - every cell
     - pulse widths
     - 9
     -
   * - ihp-sg13g2
     - sg13g2_dfrbp_2
     - setup, hold, recovery, removal
     - 11
     - 11
   * - ihp-sg13g2
     - sg13g2_dlhq_1
     - setup, hold
     - 14
     - 11
   * - ihp-sg13g2
     - every cell
     - pulse widths
     - 11
     -

Three axes gained points where a centre reached its bound. The recovery of
sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80 bends along CLK's slew between
0.0953 and 0.2021 ns, and its centre at (0.1487, 0.8287) came to 0.97 of
the bound in step 2a and to 1.00, a miss, at 370ab7f, so CLK's axis gained
0.15 ns. The latches' setup and hold fall bend along GATE's slew where they
cross zero. On the flop's grid their centres reached 1.00 and 0.98 of the
bound at ss_150C_1v40 and 0.95 and 0.94 at slow_1p08V_125C, so GATE's axis
gained 0.27 and 0.44 ns, which brought the worst centres to 0.42 and 0.48
and to 0.60 and 0.67. At typ_1p20V_25C the IHP latch still reached 0.88
and 0.81 at (0.15, 0.03), so its GATE axis gained 0.15 ns as well, and the
worst centre of every IHP latch table is then at most 0.62 of its bound.

Every table is checked between its points at cell centres (section 12.1,
Nominal tables). ``make characterise`` at 741c772 (10 cell-corners) passed
every unseen-point check, and both product configurations ended SIGNOFF
PASS. ``make characterise`` at 3bd2978 (15
cell-corners) passed every one but the fall transition of RESET_B to Q of
sky130_fd_sc_hd__dfrtp_4 at ss_125C_1v60, which missed at the centres of
the last slew interval (0.6522 to 1.5 ns) at the two lightest loads by
6.78 % and 5.63 %, against 3.43 % at most at tt_025C_1v80. ``make
characterise KIT=sky130A`` at b380421 gave the same two misses and passed
every other check. The worst unseen constraint point of the scan flop lies
at 0.75 of its bound (D hold at ss_125C_1v60 and at tt_025C_1v80), and its
worst delay and slew point at 0.32, in both runs.

The constraint tables dominate the cost of characterisation, and their
measured costs are given below in seconds of one core.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Tables of one corner
     - Core-seconds
     - Run
   * - sky130_fd_sc_hd__dfrtp_4, constraint tables
     - 2,300 to 2,500
     - full run of step 2a
   * - sky130_fd_sc_hd__dfrtp_4, their unseen centres
     - 1,600 to 2,100
     - full run of step 2a
   * - sg13g2_dfrbp_2, constraint tables
     - 7,000 to 7,300
     - full run of step 2a
   * - sg13g2_dfrbp_2, their unseen centres
     - 5,500 to 5,700
     - full run of step 2a
   * - sky130_fd_sc_hd__dfrtp_4, every stage
     - 3,135 to 3,668
     - ``make characterise`` at 3bd2978
   * - sky130_fd_sc_hd__sdfxtp_1, every stage
     - 7,409 to 8,846
     - ``make characterise`` at 3bd2978

An IHP point costs 11 to 19 transients of 0.35 to 0.7 s. A latch
transient costs 0.05 to 0.09 s against 0.12 to 0.7 s for a flop, so the
tables of a latch at one corner took 5 to 12 minutes, against about an
hour (sky130A) or two (ihp-sg13g2) for a flop with the search of step 2a.
A latch's setup and hold points are searched once per history, so in
``make rebuild`` at 75c9123 the setup tables of sky130_fd_sc_hd__dlxtp_1
took 6,296 to 6,774 transients a corner in 509 to 600 s and its hold
tables 3,155 to 3,194 in 237 to 263 s, with other jobs sharing the cores,
twice the transients of ``make characterise`` at 3bd2978. SCE's setup
and hold points are searched once per state, so in ``make rebuild`` at
782936e the enable_setup tables of sky130_fd_sc_hd__sdfxtp_1 took 5,414
to 5,618 transients a corner in 684 to 761 s and the enable_hold tables
5,289 to 5,477 in 829 to 914 s, with six jobs sharing eight cores.
The scan flop costs 2.2 to 2.4 times the flop with clear, against the 1.5
times first estimated, because 12 of its 14 constraint tables are setup and
hold tables, the longest kind, against 4 of the flop's 9. ``make
characterise KIT=sky130A`` at b380421 took 28,299 core-seconds (4.12
core-hours in constraint tables, 3.20 at unseen constraint points, 0.31 in
timing, energy and leakage, the rest in checks and two signoff runs) in 87
minutes on eight cores, on a host about twice as fast as that of 3bd2978.
At 428a9b1, with CLK measured in every state, the same target took 31,198
core-seconds in about 80 minutes on eight cores of a like host, and at
a99cfe8, which repeated its stages with the same results, 45,500
core-seconds in 132 minutes on six cores of a host on which they ran
about 1.5 times as long (reports/budgets.txt).

7. Paths
========

7.1 Tracing
-----------

``bin/imarga`` traces the data and clock paths in the cell's own netlist,
the extraction for sky130A and the kit's plain netlist for ihp-sg13g2. A
clock net is one driven by a stage whose gates are the clock pin or other
clock nets only, and a clocked device has a clock net on its gate and a
signal on both sides. From each data pin of a hold arc the trace follows
gate-to-drain hops, across nodes between devices of one stage, until it
reaches the clocked devices. The node beyond them, where the storage loop's
own clocked devices also land, is the intersection node, and the clock path
runs from the clock pin to the gates of those clocked devices. The traces
of the five cells are listed below, and tests/cases/traces/ holds them as
expected results, one file per cell.

.. list-table::
   :header-rows: 1

   * - cell
     - data pin
     - data path
     - clock path
     - intersection node
   * - sky130_fd_sc_hd__dfrtp_4
     - D
     - D, a_448_47, a_543_47
     - CLK, a_27_47, a_193_47
     - a_543_47
   * - sky130_fd_sc_hd__sdfxtp_1
     - D
     - D, a_556_369, a_933_413
     - CLK, a_27_47, a_193_47
     - a_933_413
   * - sky130_fd_sc_hd__sdfxtp_1
     - SCD
     - SCD, a_556_369, a_933_413
     - CLK, a_27_47, a_193_47
     - a_933_413
   * - sky130_fd_sc_hd__sdfxtp_1
     - SCE
     - SCE, a_299_47, a_556_369, a_933_413
     - CLK, a_27_47, a_193_47
     - a_933_413
   * - sky130_fd_sc_hd__dlxtp_1
     - D
     - D, a_299_47, a_465_47 and a_465_369, a_560_47
     - GATE, a_27_47, a_193_47
     - a_560_47
   * - sg13g2_dfrbp_2
     - D
     - D, Db, net6
     - CLK, clkneg, clkpos
     - net6
   * - sg13g2_dlhq_1
     - D
     - D, Db, net4 and net7, qint
     - GATE, GATE_B, GATE_BB
     - qint

7.2 Path decks
--------------

A path deck (decks/path_clock.sp, decks/path_data.sp) holds the devices of
one path copied from the netlist. Every gate that a path net drives is a
load whose source and drain lie on its bulk rail, and every other gate is
held by an ideal source at its level in the state under test, read from an
operating point of the whole cell (decks/path_levels.sp). Only the held
gates must lie at a rail. A path net must lie clear of half of vdd, so that
it has a side from which to switch, and a node inside a stack may lie
between the rails (a_1217_47 of sky130_fd_sc_hd__dfrtp_4 sat at 1.006 V of
1.40 V). A device on a path net's channel is held the same way, and one
that the held state turns on brings the node behind it into the deck, so
that the deck's channels end where the cell's are off (in SCD's path of
sky130_fd_sc_hd__sdfxtp_1 with SCE high, X2 brings in a_467_369 up to X9,
which is off). A device that is on with a rail behind it stops the job.
The data path's clock nets hold the clocked devices open, as the clock does
before the capturing edge (low before a rising edge, high before a latch's
closing edge). The scan flop's data paths take SCE at the level that
selects their pin, as their constraint arcs do, and SCE's own take D low
and SCD high, the first of the two states that SCE's constraint arcs
search. The clear is released.

7.3 Path Monte Carlo
--------------------

Each path run is one ngspice session for one cell, corner and path in the
kit's mismatch section. It draws N_path = 200 samples with ``mc_source``
under a seed, the CRC-32 of the run's name below 2^31, because ``setseed``
ignores a larger seed. ``setseed`` is sent once and ``mc_source`` opens
every sample, the first included, so that two runs of one deck give
identical figures. Every sample after the first removes the circuit of the
one before (``remcirc``) before it draws, and every transient is preceded
by ``destroy all``, which keeps a session of 300 samples at 83 MB against
969 MB without them. In every sample the run changes the pin's ramp with
``alter`` over every slew of the arc's axis (the clock slews for the clock
path, the data slews for a data path).

Each net is timed from the pin's crossing of the input threshold to its own
crossing of half of vdd, searched from the start of the pin's ramp, so a
delay may be negative where the first stage switches below half of vdd on
a slow ramp. A net must start within a tenth of vdd of its voltage before
the edge and end within a tenth of vdd of the other rail, or the run stops
naming the sample and slew. A net is timed only where path devices of both
kinds drive it, and the path's end always, so a node between a data device
and a clocked device of one kind (net4 and net7 of sg13g2_dlhq_1) is not
timed. The path delay is the delay to the intersection node for a data
path and to the deepest clock net that gates the clocked devices for the
clock path. Every cell has one clock path run and one data path run per
data pin of a hold arc and per data edge, 19 runs per corner.

The outputs of the path runs are listed below.

.. list-table::
   :header-rows: 1

   * - output
     - path
   * - path run: per slew the sample count, mean and standard deviation of the
       path delay, the same per timed net, and every sample's path delay
     - build/run/KIT/CORNER/CELL/montecarlo_RUN/results.tcl and spreads.txt
   * - committed path spreads of the full run, read by calibration
     - liberty/KIT/imarga_KIT_path_spreads.txt
   * - whole cell in the mismatch section at the point of the second simulation
     - build/run/KIT/CORNER/CELL/spread/results.tcl
   * - second simulation of the path spread
     - build/reports/KIT/CORNER/CELL/spread.txt
   * - mismatch probe of a kit
     - build/reports/KIT/probe.txt

``make calibrate`` at 73bbd30 ran the 57 path runs of the full run (19 a
corner, 200 samples each) and wrote the committed path spreads. The spread
of every path grows with the slew of its pin, because a slow ramp turns a
shift of the first stage's threshold into a shift of time. The ranges over
the slews of each axis are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cell and corner
     - Clock path (ps)
     - Rising D (ps)
     - Falling D (ps)
   * - sky130_fd_sc_hd__dfrtp_4, ss_150C_1v40
     - 21.0 to 106.6
     - 11.6 to 105.9
     - 14.3 to 33.8
   * - sg13g2_dfrbp_2, slow_1p08V_150C
     - 2.1 to 35.0
     - 4.2 to 54.5
     - 3.7 to 35.6

The mismatch probe places two copies of the kit's smallest inverter in one
deck. In a mismatch section their delay difference must be nonzero in every
sample, and in a plain section exactly zero. The kit datasheet (section 2,
Mismatch probe) gives its figures.

7.4 Second simulation
---------------------

The spread of each path is checked once against a second simulation. The
whole cell runs in the mismatch section, 200 samples, at the grid slews of
the D hold (rising data) nearest 100 ps, with the data edge first while the
clock holds the clocked devices open and the capturing clock edge after it,
and every timed net of both paths is timed inside the cell. A net passes
while the log of the ratio of its standard deviation in the path deck to
the one in the cell is at most three standard errors of that log for the
two sample counts plus 0.10, the rule of the closure check, so that a
factor of 2 fails at any count of 100 or more. The mean delay of every net
in the path deck must also lie within 0.10 in log of the cell's, because
the rising and falling data edges of sky130_fd_sc_hd__dfrtp_4 give sigmas
within a factor of two at some slews and a swapped edge would pass on the
sigma alone. ``make calibrate`` runs the check for
sky130_fd_sc_hd__dfrtp_4 at ss_150C_1v40 and sg13g2_dfrbp_2 at
slow_1p08V_150C, and CI for the first. CI's path runs draw 100 samples
instead of 200, the first cut of the CI budget (architecture, section 10.3
Budgets), and the rule takes the sample counts into account. The whole
cell's run keeps its 200 samples.

The second simulations of ``make calibrate`` at 73bbd30 are listed below,
each path deck at 200 samples against the whole cell at 200 samples. Every
net passed, with the limit of 0.313 on the log of the ratio of sigmas.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 16 16

   * - Cell, corner and point
     - Net
     - Deck sigma (ps)
     - Cell sigma (ps)
     - Ratio of sigmas
     - Deck and cell mean (ps)
   * - sky130_fd_sc_hd__dfrtp_4, ss_150C_1v40, CLK 0.0953 ns, D rising 0.1225 ns
     - a_448_47
     - 9.515
     - 9.281
     - 1.025
     - 89.76, 89.68
   * -
     - a_543_47
     - 15.149
     - 14.150
     - 1.071
     - 187.02, 187.46
   * -
     - a_27_47
     - 14.394
     - 13.594
     - 1.059
     - 129.53, 123.76
   * -
     - a_193_47
     - 23.286
     - 21.725
     - 1.072
     - 344.84, 322.60
   * - sg13g2_dfrbp_2, slow_1p08V_150C, CLK 0.1 ns, D rising 0.1 ns
     - Db
     - 3.611
     - 3.544
     - 1.019
     - 100.36, 99.24
   * -
     - net6
     - 4.941
     - 4.835
     - 1.022
     - 167.44, 164.75
   * -
     - clkneg
     - 1.940
     - 2.035
     - 0.953
     - 78.99, 76.51
   * -
     - clkpos
     - 2.538
     - 2.336
     - 1.087
     - 127.11, 120.44

The clock decks are slower than the cell by 2 to 7 % and spread 5 to 9 %
more, which the load model explains, because a load's channel sits on its
bulk rail in the deck and the extracted coupling to nets outside the deck
is put on ground. The planning runs before step 3 gave 12.4 against
14.4 ps and 21.4 against 23.2 ps on the clock nets of
sky130_fd_sc_hd__dfrtp_4, at other slews.

7.5 Simulation costs
--------------------

``make bench`` at 2cadea7 measured the unit costs of the method on each
kit's flop at its hottest corner. The stage ``bench_hold`` bisects the hold
of the D hold table of rising data at its last slew on both axes in 10
Monte Carlo samples of the whole flop, each with its own reference delay
and the point's governing criterion alone, from the nominal hold plus or
minus six sigmas of the path model. The unit costs are given below in
seconds of one core.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Unit cost
     - sky130A
     - ihp-sg13g2
   * - Path deck transient, a sample and slew
     - 0.032
     - 0.044
   * - ``mc_source`` of a path deck
     - 0.067
     - 0.029
   * - Monte Carlo flop transient of two events
     - 0.169
     - 0.371
   * - ``mc_source`` of the whole flop
     - 0.202
     - 0.117
   * - Hold bisection at one calibration point, a sample
     - 4.73 (15 transients)
     - 8.05 (14 transients)

A path transient costs a quarter of the 0.13 s that the budget before
step 3 assumed. At the last
slews the path sigma is 65 to 150 ps, so a six-sigma bracket needs 10 to 12
halvings to reach 0.5 ps. The unit costs of the host varied by 20 to 35 %
between runs of the same samples. Over the D hold table the path method
needs 64 times fewer transients than full-flop bisection for
sky130_fd_sc_hd__dfrtp_4 (379 times fewer seconds), and 68 times fewer for
sg13g2_dfrbp_2 (614). The 57 path runs of ``make calibrate`` at 73bbd30
took about 14 minutes on eight cores, 5,975 core-seconds with the two
spread runs and their checks. In CI at 04ae578 the sample's path runs and
second simulation took 189 core-seconds.

8. Calibration
==============

The fit needs the true spread of the hold, which only the whole cell
gives. A calibration stage runs the cell's own constraint deck, with the
stimulus of the nominal hold search, in the kit's mismatch section. Each
sample draws its mismatch with ``mc_source`` under a seed taken from the
stage's name, and bisects the hold at every calibration point of its
arc-corner with the governing criterion of that point (P push-out, F
pass-fail) and, for a latch, after the history of GATE's low phase that
set it (H held, W written), both read from the committed governing table.
Where push-out
governs, the sample first takes its own reference delay, with the data
edge 10 reference delays away from the clock edge, and judges its
push-out against it. The points of one sample are looped inside that
sample.

The calibration points are the four corners of the grid of the D hold
tables, both data edges, of the flop and the latch of each kit at its
reference corner and its hottest corner, as listed below. Each
arc-corner is one stage of 200 samples.

.. list-table::
   :header-rows: 1
   :widths: 14 30 36 10 10

   * - Kit
     - Corners
     - Cells
     - Arc-corners
     - Points
   * - sky130A
     - tt_025C_1v80, ss_150C_1v40
     - sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__dlxtp_1
     - 8
     - 32
   * - ihp-sg13g2
     - typ_1p20V_25C, slow_1p08V_150C
     - sg13g2_dfrbp_2, sg13g2_dlhq_1
     - 8
     - 32

Each point's path sigma is the root sum of squares of the clock path's
sigma at the point's clock slew and the data path's at its data slew,
both from the committed path spreads, and its nominal hold is the value
of the committed product Liberty. A sample visits its points in order of
rising path sigma. Its brackets and resolution are given below, where
H_nom is the nominal hold, h the sample's hold and k the point's
neighbour, the latest point visited before it that shares a slew with it,
or else the latest.

.. list-table::
   :header-rows: 1
   :widths: 20 36 22 22

   * - Point
     - Bracket centre
     - Half-width
     - Resolution
   * - first visited
     - H_nom(j)
     - 6 sigma(j)
     - sigma(j)/4, at least 0.5 ps
   * - every later one
     - H_nom(j) + h(k) - H_nom(k)
     - 2 max(sigma(j), sigma(k))
     - sigma(j)/4, at least 0.5 ps

A bracket whose ends agree is widened as in the nominal search, three
times its width away from the side they share, at most four times, and
the stage then stops naming the sample, point and bracket. The sample's
hold is the midpoint of its final bracket. Rounding to a width w adds
w^2/12 to the variance, so the reported sigma is the sample's with the
mean of w^2/12 over the samples taken off (Sheppard's correction).

Each stage writes every sample's hold, bracket ends and reference to its
run folder, build/run/KIT/CORNER/CELL/calibration_EDGE/ (a held-out block
to heldout_EDGE_BLOCK/). Each point of the committed table,
reports/KIT/calibration.csv, gives
the figures below in the library's time unit. The table begins with its
generator's commit and the hashes of its inputs (section 11, Hand-off
files), and reports/KIT/calibration.md gives the same figures in
picoseconds.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - mean, std
     - sample mean of the hold, and its sigma with the rounding taken off
   * - skewness, skewness_error
     - adjusted Fisher-Pearson coefficient G1, and its standard error
       sqrt(6N(N-1)/((N-2)(N+1)(N+3))) for a normal hold
   * - margin, margin_error
     - mean + 3 std - H_nom, and its standard error
       std sqrt(1/N + 9/(2(N-1)))
   * - resolution
     - root mean square of the final brackets' widths
   * - transients, widenings
     - transients a sample at the point (the sample's reference run
       included), and widenings over all samples

9. Held-out margin points
=========================

The held-out points are never fitted. They are the grid centre and one
off-diagonal point (the middle clock slew with the last data slew) of the
D hold tables, both edges, of the flop and the latch of each kit at its
hottest corner, 8 arc-corners and 16 points in all. The middle of n slews
is slew ceil(n/2), counted from 1. Each point draws 1,000 samples, in
five stages of 200 that run side by side, each under a seed taken from
its own name, so that the blocks draw different mismatch. The table
writer joins the blocks of an arc-corner sample by sample, and stops when
two blocks share a seed or differ in a point's slews, criterion, history,
nominal hold or path sigmas. Each point is bisected as a calibration point, and
the figures of section 8 (Calibration) go to reports/KIT/heldout.csv.

The held-out gate (step 4b) takes the worst relative error of the 16
points against a bound of 10 %, where each true margin carries its own
standard error. reports/KIT/calibration.md gives the chance that the gate
misses a formula without error and one 5 % off at every point, computed
from the run's own standard errors. For 16 points at 3.33 % the code
gives 4.2 % and 67 %, the figures of finding V2 of the design review
(section 6, Findings of the review of the calibration resolution).

``make calibration KIT=sky130A`` at 514f7bf ran the 8 calibration and
the 20 held-out stages of sky130A on the eight cores of the host in
63 minutes (27,140 core-seconds, while a CI sample shared the cores).
The latch's 4 calibration and 10 held-out stages ran again after both
histories of GATE's low phase in ``make rebuild KIT=sky130A
CELL=sky130_fd_sc_hd__dlxtp_1 ARCS="setup hold"`` at 75c9123, each point
after the written history, which sets every hold point of the latch, and
its rows replaced the latch's rows of the committed tables. The figures
are committed in reports/sky130A/calibration.csv, heldout.csv and
calibration.md, and summarised below per arc-corner. The ratio is the
hold sigma of the whole cell over the path sigma of the point.
ihp-sg13g2 is not run yet, and its tables stand on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 14 24 10 12 14 12 14

   * - Corner
     - Cell, table
     - Points
     - Ratio of sigmas
     - Margin (ps)
     - Skewness
     - Transients a sample, first and later points
   * - tt_025C_1v80
     - dfrtp_4, rise
     - 4
     - 0.56 to 1.11
     - 10.5 to 306.8
     - -0.33 to -0.02
     - 9.0, 7.0 to 7.2
   * - tt_025C_1v80
     - dfrtp_4, fall
     - 4
     - 0.59 to 1.06
     - 14.3 to 228.8
     - -0.14 to 0.08
     - 9.0, 7.0 to 7.1
   * - tt_025C_1v80
     - dlxtp_1, rise
     - 4
     - 0.97 to 1.21
     - 21.6 to 232.1
     - -0.13 to 0.13
     - 8.0, 6.0 to 6.2
   * - tt_025C_1v80
     - dlxtp_1, fall
     - 4
     - 1.01 to 1.07
     - 21.3 to 110.9
     - -0.30 to 0.05
     - 8.0, 6.0 to 6.1
   * - ss_150C_1v40
     - dfrtp_4, rise
     - 4
     - 0.54 to 0.93
     - 37.3 to 390.9
     - -0.32 to -0.08
     - 9.0, 7.0 to 7.1
   * - ss_150C_1v40
     - dfrtp_4, fall
     - 4
     - 0.56 to 0.96
     - 44.2 to 315.4
     - -0.11 to 0.19
     - 9.0, 7.0
   * - ss_150C_1v40
     - dlxtp_1, rise
     - 4
     - 1.00 to 1.02
     - 64.7 to 336.8
     - -0.14 to 0.14
     - 8.0, 6.0 to 6.1
   * - ss_150C_1v40
     - dlxtp_1, fall
     - 4
     - 0.93 to 1.10
     - 60.7 to 145.2
     - -0.19 to 0.22
     - 8.0, 6.0
   * - ss_150C_1v40, held out
     - dfrtp_4, rise and fall
     - 4
     - 0.87 to 0.97
     - 117.3 to 330.1
     - -0.05 to 0.09
     - 9.0, 7.0
   * - ss_150C_1v40, held out
     - dlxtp_1, rise and fall
     - 4
     - 0.96 to 1.06
     - 73.5 to 306.7
     - -0.06 to 0.03
     - 8.0, 6.0

The latch's hold spreads as its paths do. The flop's spreads by 0.54 to
0.59 of its path sigma where both slews are smallest and by 0.84 to 1.11
at the other corners of the grid, which the fitted factors must carry. The
standard error of a true margin is 5.3 to 6.1 % of it at 200 samples and
2.5 to 2.6 % at 1,000. Every skewness lies within two of its standard
errors (0.17 at 200 samples, 0.08 at 1,000) of zero. The flop's first
point takes 9 transients a sample (its reference, both bracket ends and six
halvings) and every later one 7, and the latch, which has no reference, 8
and 6, the figures that the architecture's budget assumed (section 10.3
Budgets). 74 widenings occurred in 14,400 point-samples. A transient cost
0.42 s for the flop and 0.13 s for the latch, with the CI sample sharing
the cores, against the 0.32 s of ``bench_hold`` on a quiet host, and 0.10
to 0.14 s for the latch after its histories in ``make rebuild``, with the
ihp-sg13g2 latch's tables sharing the cores. Searched after the written
history, the latch's nominal holds at its calibration and held-out points
lie 1.8 to 10.5 ps later than from an operating point, and its margins
moved by -2.0 to 1.7 ps, each within the combined standard error of both
runs. For the 8 held-out points of sky130A the held-out gate would miss a
formula without error with a chance of 0.06 % and one 5 % off at every
point with 17.2 %.

10. CI calibration point
========================

CI runs one calibration point: the D hold of rising data of
sky130_fd_sc_hd__dfrtp_4 at ss_150C_1v40, at the last slew of both axes,
with 64 samples (stage calibration_point_rise, under
build/run/sky130A/ss_150C_1v40/sky130_fd_sc_hd__dfrtp_4/). Its check,
``bin/imarga check calibration``, judges it three ways and misses when
any of them misses, and writes its report to calibration_rise.txt under
build/reports/sky130A/ss_150C_1v40/sky130_fd_sc_hd__dfrtp_4/.

.. list-table::
   :header-rows: 1
   :widths: 28 44 28

   * - Part
     - Run
     - Passes when
   * - second simulation of the bisection
     - a fresh session draws the same mismatch and replays each of the
       first eight samples at offsets a quarter of its final bracket w
       apart, from 2w below the failing end to 2w above the passing end,
       with the sample's own reference delay
     - the outcome changes exactly once, from fail to pass, and both
       offsets around the change lie within w/2 of the sample's value
   * - nominal hold
     - the same deck in the plain section bisects the point at 0.5 ps
       from the table just built, plus or minus 6 path sigmas
     - it lies within 1 ps of that table, whose criterion is the
       committed one
   * - committed row
     - the point's mean and sigma against its row of
       reports/sky130A/calibration.csv
     - both differences are at most three combined standard errors

A value stored at one end of its final bracket lies more than w/2 from
the change wherever the change lies in the other half of the bracket,
so each replayed sample catches it with a chance of one half, and eight
samples miss it with a chance of 1/256. signoff/ci_sky130_hot.toml plants
that fault (tests/faults/calibration_failing_end.patch) in a copy of the
CI build, rebuilds the point with eight samples and runs the check's
replay alone (``bin/imarga check calibration ... rise replay``), which
must miss.

The sample count of the point is set by the third part. The check prints
the chance, by simulation of normal holds, that three combined standard
errors fail a correct point and catch a sigma twice or half the row's.
The figures below are those of ``::imarga::calibrate::agreement_power``
against a row of 200 samples.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Samples of the point
     - Correct point fails
     - Sigma twice the row's caught
     - Sigma half the row's caught
   * - 8
     - 5.6 %
     - 2.2 %
     - 66.5 %
   * - 64
     - 0.95 %
     - 99.85 %
     - 100 %

In the run of section 9 (Held-out margin points) at 514f7bf, the CI point
gave a mean of -272.62 ps and a sigma of 138.46 ps against the committed
row's -292.22 ps and 135.37 ps, 0.99 and 0.22 combined standard errors
apart. Its replay passed all eight samples, and the planted fault missed
six of them. The plain section bisected the nominal hold at -277.24 ps
against the table's -277.02 ps. In CI at 5440db0 the point took 186
core-seconds and its check 81.

11. Hand-off files
==================

A later target starts from the files that an earlier one committed, so
that it runs from a fresh clone. Each such file opens with its
generator's commit and one line per input, ``Input PATH sha1 HEX``, for
the kit file, the cell files and the deck templates it was built from.
The files and their inputs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - File
     - Written by
     - Deck templates hashed
   * - liberty/KIT/product/imarga_KIT_CORNER.lib
     - make characterise
     - every timing, constraint, leakage and capacitance deck of the
       cells' templates
   * - liberty/KIT/imarga_KIT_hold_governing.txt
     - make characterise
     - the same
   * - liberty/KIT/imarga_KIT_path_spreads.txt
     - make calibrate
     - path_clock, path_data, path_levels
   * - reports/KIT/calibration.csv, reports/KIT/heldout.csv
     - make calibrate
     - the constraint deck of each calibrated cell's template

The product libraries take 69 to 112 kB each, 508 kB for the six (sky130A's
from ``make characterise KIT=sky130A`` at a99cfe8, ihp-sg13g2's from
``make characterise`` at 3bd2978 with its latch's groups from ``make
rebuild`` at 4aad899), and the governing tables 11.9 kB (sky130A) and
6.5 kB (ihp-sg13g2). ``make stale`` compares every line with the
working tree and writes one row imarga:stale:FILE on signoff/pending for
each file with a changed or missing input, naming the inputs and the target
to run again. A file that records no input hashes is stale too. The files
committed before the hashes existed carry the hashes of the inputs at their
generator's commit, added by ``bin/imarga handoff stamp`` from git. The
kit files gained their inverter lines after 3bd2978, so the three
ihp-sg13g2 product libraries and its governing table stand stale until
``make characterise KIT=ihp-sg13g2`` runs again in step 6; sky130A's, and
the path spreads at 73bbd30, are fresh. Input hashes do not cover the device models, the netlists, the
decks of the timed-path and second-method checks, or the code, whose change
is given by the commit alone. ``tests/fresh_clone.sh`` clones the committed
head and fails when ``make -n calibrate`` or ``make -n verify`` there lists
a job of an earlier target.

12. Checks of figures
=====================

12.1 Nominal tables
-------------------

The nominal tables are checked by the project's own checks, each writing
its report whether it passes or misses, and by signoff. The checks are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 46 24

   * - Figure
     - Reference
     - Bound
   * - delay and slew between grid points
     - direct ngspice at the centre of every table cell, and in CI at the
       centre of the last cell only
     - 5 % or 2 ps
   * - constraint between grid points
     - direct bisection at the centre of every constraint-table cell, and
       in CI at the centre of the last cell only
     - 5 % or 2 ps
   * - constraint at the second decks' point (0.3336 ns) of every arc
     - a second deck of the arc, with its own initialising sequence and
       8 ns of settling, for a latch's setup and hold after each history
       of GATE's low phase, and for SCE's in both states of D and SCD
     - 5 % or 2 ps
   * - Q_N's delays and transitions, a latch's D to Q
     - a second deck at one grid point (Q_N) or at the point above
     - 2 %
   * - capacitance and leakage
     - second decks (an AC sweep for capacitance, each leakage state held
       for 500 us with the last fifth averaged)
     - 10 %
   * - CLK's energy in every state of a flop, and the scan flop's SCE
       with CLK high in each state of D and SCD
     - a bench of clocked steps at the third slew and load of the grid,
       each edge against the Liberty read by its ``when`` conditions in
       the state before the edge, with the arc of each output it switches
     - 5 % or 0.5 fJ short, 1.35 times or 0.5 fJ over
   * - timed paths
     - OpenSTA with the written Liberty against the same chain in ngspice,
       flop to flop and flop to latch to flop
     - 10 %
   * - mapping
     - Yosys maps tests/cases/small_design.v onto each written library
     - no unmapped flop or latch
   * - kit median
     - signoff against the kit's own tables at the reference corners
     - 10 % extracted, 25 % plain

The latch chain runs twice, once with GATE high while the data passes (the
latch's D to Q arc) and once with GATE opening after the data has arrived
(its GATE to Q arc and its setup at the closing edge). Arrivals are
compared at every corner, and the setup slacks of the second flop and of
the latch where the Liberty has constraint tables. The timed-path script
sets the clock transition as well, and the check fails unless OpenSTA
reports the intended slew at ff1/CLK. The flop-to-latch-to-flop path and
the mapping need the kit's latch beside its flop, so they run only where
it is built. Yosys's dfflibmap skips sky130_fd_sc_hd__sdfxtp_1, because its
next_state holds neither one pin nor an enable loop through the cell's own
state, and the mapping check names every sequential cell that received no
instance with the reason that Yosys printed.

In CI the unseen delay and slew points are the centre of the last cell of
each table, which lies off the grid in both axes and in the last interval,
the second cut of the CI budget (architecture, section 10.3 Budgets). A
Liberty of the CI sample holds only the cells and tables that CI built,
and ``make characterise`` builds all of them, so nothing that the sample
leaves out stands on signoff/pending. The sample's timed paths compare
arrivals only, because none of its libraries has setup tables, and the
flop-to-latch-to-flop path and the mapping run at the reference corners.
The timed-path netlists of each kit and the OpenSTA scripts are kept under
tests/paths/.

In ``make characterise`` a miss is recorded in its report and does not
stop the run. The miss list of each corner, build/reports/KIT/CORNER/misses.txt,
is read from those reports, and the product Liberty of the corner,
build/product/KIT/CORNER/, is the checked Liberty of build/liberty/ less
every cell that missed, with their misses named in a comment. A corner
whose every cell missed has no product Liberty. ``make present`` then
writes the rows of signoff/pending under signoff's own keys,
CONFIG:liberty:CELL/CORNER/present for a cell and
CONFIG:liberty:CORNER/present for a corner, each with the measured errors
from the miss list, and replaces the rows of the last run. No such row is
written by hand. In ``make test`` every check must pass, so the product
libraries of the CI sample hold every cell. The timed paths and the mapping
stay hard checks in both. ``make characterise`` ends with ``signoff run``
on the product configurations signoff/sky130.toml and signoff/sg13g2.toml,
which judge every built cell at every built corner. The accuracy and
constraint reports are written per configuration under build/reports/KIT/,
named for its cells when it holds some of the kit's.

12.2 Figures of the method
--------------------------

signoff does not simulate the method's figures again, so each kind is
compared once with a hand calculation or a second simulation, close
enough to catch a factor of 2 or a swapped edge, as listed below. A check
that cannot run (a missing table, row or stage result, an unparsed line,
an ngspice error) stops and fails, and a Monte Carlo reference reports
its standard error beside it. Deliberate faults are patches under
tests/faults/ that a test or a signoff fault applies to a copy of the
project, never switches in the product.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Figure
     - Second method
     - Covered by
   * - path sigma and mean
     - the whole cell in the mismatch section, every traced net timed
       inside it
     - ``bin/imarga check spread`` (section 7.4, Second simulation)
   * - a sample's hold at a calibration point
     - a fresh session of the same draws replays the bisection at a
       quarter of its bracket
     - ``bin/imarga check calibration``, with the planted fault
   * - nominal hold that the margin is measured from
     - the calibration deck in the plain section against the table just
       built
     - ``bin/imarga check calibration``
   * - mean and sigma of the hold
     - the CI point's 64 samples against the committed row
     - ``bin/imarga check calibration``
   * - sigma with Sheppard's correction, skewness and its error, margin
       and its error
     - hand calculation
     - calibrate.test (2.1 to 2.4)
   * - chance that the held-out gate misses
     - hand calculation for 16 points at 3.33 %
     - calibrate.test (2.5 and 2.6)
