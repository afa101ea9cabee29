=========================
imarga hold-margin method
=========================

1. Design
=========

The hold time of a flop or latch is set by the delays of its data and
clock paths to the node where they meet (Sequential Cell Hold Margin,
section Proposed Solution). imarga traces both paths in the cell's
netlist, runs mismatch Monte Carlo on the path devices alone, and fits a
five-term margin to the true hold spread of the whole cell, which it
measures in full-flop Monte Carlo at a few points of each hold table. The
prior-art formula of the same document (section Prior Art / Existing
Methodology) is fitted on the same data for comparison. The stages built
so far are the trace, the path Monte Carlo with the second simulation of
its spread, and the calibration and held-out points with their
statistics. The fits, the margined Liberty and its proof by playback
arrive in later steps, and their rows stand on signoff/pending.

Every stage reads the committed files of the target before it (section
7), so that ``make calibrate`` starts from a fresh clone without running
``make characterise`` again.

2. Paths
========

The hold time of a flop or latch is set by the delays of its data and clock
paths to the node where they meet (Sequential Cell Hold Margin, section
Proposed Solution). ``bin/imarga`` traces them in the cell's own netlist,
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

3. Path Monte Carlo
===================

A path deck (decks/path_clock.sp, decks/path_data.sp) holds the devices of
one path copied from the netlist. Every gate that a path net drives is a
load whose source and drain lie on its bulk rail, and every other gate is
held by an ideal source at its level in the state under test, read from an
operating point of the whole cell (decks/path_levels.sp). A device on a
path net's channel is held the same way, and one that the held state turns
on brings the node behind it into the deck, so that the deck's channels end
where the cell's are off. The data path's clock nets hold the clocked
devices open, as the clock does before the capturing edge (low before a
rising edge, high before a latch's closing edge). The scan flop's data
paths take SCE at the level that selects their pin, and SCE's own with D
low and SCD high, as their constraint arcs do. The clear is released.

Each path run is one ngspice session for one cell, corner and path in the
kit's mismatch section. It draws N_path = 200 samples with ``mc_source``
under a seed taken from the run's name, and in every sample it changes the
pin's ramp with ``alter`` over every slew of the arc's axis (the clock
slews for the clock path, the data slews for a data path). Each net is
timed from the pin's crossing of the input threshold to its own crossing of
half of vdd, and must start within a tenth of vdd of its voltage before the
edge and end within a tenth of vdd of the other rail, or the run stops
naming the sample and slew. A node between a data device and a clocked
device of one kind (net4 and net7 of sg13g2_dlhq_1, for example) swings
short of a rail and is not timed. The path delay is the delay to the
intersection node for a data path and to the deepest clock net that gates
the clocked devices for the clock path. Every cell has one clock path run
and one data path run per data pin of a hold arc and per data edge, 19 runs
per corner.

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


The spread of each path is checked once against a second simulation. The
whole cell runs in the mismatch section, 200 samples, at the grid slews of
the D hold (rising data) nearest 100 ps, with the data edge first while the
clock holds the clocked devices open and the capturing clock edge after it,
and every timed net of both paths is timed inside the cell. A net passes
while the log of the ratio of its standard deviation in the path deck to
the one in the cell is at most three standard errors of that log for the
two sample counts plus 0.10, the rule of the closure check, so that a
factor of 2 fails at any count of 100 or more. ``make calibrate`` runs it
for sky130_fd_sc_hd__dfrtp_4 at ss_150C_1v40 and sg13g2_dfrbp_2 at
slow_1p08V_150C, and CI for the first.

The mismatch probe places two copies of the kit's smallest inverter in one
deck. In a mismatch section their delay difference must be nonzero in every
sample, and in a plain section exactly zero. doc/kits.rst gives its
figures.

4. Calibration
==============

The fit needs the true spread of the hold, which only the whole cell
gives. A calibration stage runs the cell's own constraint deck, with the
stimulus of the nominal hold search, in the kit's mismatch section. Each
sample draws its mismatch with ``mc_source`` under a seed taken from the
stage's name, and bisects the hold at every calibration point of its
arc-corner with the governing criterion of that point (P push-out, F
pass-fail), read from the committed governing table. Where push-out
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

Each point of the committed table, reports/KIT/calibration.csv, gives
the figures below in the library's time unit. The table begins with its
generator's commit and the hashes of its inputs (section 7), and
reports/KIT/calibration.md gives the same figures in picoseconds.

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

5. Held-out margin points
=========================

The held-out points are never fitted. They are the grid centre and one
off-diagonal point (the middle clock slew with the last data slew) of the
D hold tables, both edges, of the flop and the latch of each kit at its
hottest corner, 8 arc-corners and 16 points in all. The middle of n slews
is slew ceil(n/2), counted from 1. Each point draws 1,000 samples, in
five stages of 200 that run side by side, each under a seed taken from
its own name, so that the blocks draw different mismatch. The table
writer joins the blocks of an arc-corner sample by sample, and stops when
two blocks share a seed or differ in a point's slews, criterion, nominal
hold or path sigmas. Each point is bisected as a calibration point, and
the figures of section 4 go to reports/KIT/heldout.csv.

The held-out gate (step 4b) takes the worst relative error of the 16
points against a bound of 10 %, where each true margin carries its own
standard error. reports/KIT/calibration.md gives the chance that the gate
misses a formula without error and one 5 % off at every point, computed
from the run's own standard errors. For 16 points at 3.33 % the code
gives 4.2 % and 67 %, the figures of the design review (finding V2).

``make calibration KIT=sky130A`` at 514f7bf ran the 8 calibration and
the 20 held-out stages of sky130A on the eight cores of this machine in
63 minutes (27,140 core-seconds, while a CI sample shared the cores).
Its figures are committed in reports/sky130A/calibration.csv,
heldout.csv and calibration.md, and summarised below per arc-corner. The
ratio is the hold sigma of the whole cell over the path sigma of the
point. ihp-sg13g2 is not run yet, and its tables stand on
signoff/pending.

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
     - 0.97 to 1.22
     - 21.5 to 232.2
     - -0.12 to 0.14
     - 8.0, 6.0 to 6.2
   * - tt_025C_1v80
     - dlxtp_1, fall
     - 4
     - 1.01 to 1.07
     - 21.0 to 111.0
     - -0.29 to 0.02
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
     - 64.5 to 336.5
     - -0.13 to 0.13
     - 8.0, 6.0 to 6.1
   * - ss_150C_1v40
     - dlxtp_1, fall
     - 4
     - 0.93 to 1.11
     - 61.3 to 145.0
     - -0.18 to 0.18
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
     - 0.96 to 1.08
     - 74.0 to 305.9
     - -0.05 to 0.03
     - 8.0, 6.0

The latch's hold spreads as its paths do. The flop's spreads by 0.54 to
0.59 of its path sigma where both slews are smallest and by 0.84 to 1.11
at the other corners of the grid, which the fitted factors must carry. The standard error of a
true margin is 5.3 to 6.1 % of it at 200 samples and 2.5 to 2.6 % at
1,000. Every skewness lies within two of its standard errors (0.17 at
200 samples, 0.08 at 1,000) of zero. The flop's first point takes 9
transients a sample (its reference, both bracket ends and six halvings)
and every later one 7, and the latch, which has no reference, 8 and 6,
the figures that the architecture's budget assumed (section 10.3). 74
widenings occurred in 14,400 point-samples. For the 8 held-out points of
sky130A the held-out gate would miss a formula without error with a
chance of 0.06 % and one 5 % off at every point with 17.3 %.

6. CI calibration point
=======================

CI runs one calibration point: the D hold of rising data of
sky130_fd_sc_hd__dfrtp_4 at ss_150C_1v40, at the last slew of both axes,
with 64 samples (stage calibration_point_rise). Its check,
``bin/imarga check calibration``, judges it three ways and misses when
any of them misses.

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

7. Hand-off files
=================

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

``make stale`` compares every line with the working tree and writes one
row imarga:stale:FILE on signoff/pending for each file with a changed or
missing input, naming the inputs and the target to run again. A file
that records no input hashes is stale too. The files committed before
the hashes existed carry the hashes of the inputs at their generator's
commit, added by ``bin/imarga handoff stamp`` from git. Input hashes do
not cover the device models, the netlists, the decks of the timed-path
and second-method checks, or the code, whose change is given by the
commit alone. ``tests/fresh_clone.sh`` clones the committed head and
fails when ``make -n calibrate`` or ``make -n verify`` there lists a job
of an earlier target.

8. Checks of the method's figures
=================================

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
   * - path sigma
     - the whole cell in the mismatch section, every traced net timed
       inside it
     - ``bin/imarga check spread`` (section 3)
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
