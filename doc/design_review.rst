=====================
imarga design review
=====================

1. Design
=========

The tables below list each finding of the design review of the
architecture, with its failing case, its severity, the fix adopted and the
test or run that covers it. A row whose part is not built yet names the
step of the order of work (the architecture, section 12) that will cover
it. Step 1a builds the skeleton and the nominal tables of
sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80 and ss_150C_1v40, with the
unseen-point, flop-to-flop path and mapping checks, signoff/ci_sky130.toml,
signoff/pending and CI. Step 1b adds the constraint search with both
criteria and the setup, hold, recovery, removal and pulse-width tables of
the same cell and corners. Step 2a adds the ihp-sg13g2 kit and
sg13g2_dfrbp_2 (outputs Q and Q_N) at typ_1p20V_25C, slow_1p08V_125C and
slow_1p08V_150C, with every figure of steps 1a and 1b.

The plan was reviewed once more after the fixes of the second review, and
section 4 lists the findings of that review of the revised plan. After
step 2b the budgets were recomputed from measured costs and the CI sample
was planned again, and section 9 lists the findings of the review of that
revision. Section numbers in the tables below refer to the architecture.

2. Findings of the design review
================================

The findings R1 to R7 are listed below with the step that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 14 7 27 27 21

   * - Id
     - Title
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - Calibration points made both fits singular
     - High
     - Calibration rows taken only at the smallest and the largest slew
       pairs lie on one line, so data slew, clock slew and the constant
       are dependent and the five-term fit loses rank. The least-squares
       solve then returns huge slew factors without an error, and the
       off-diagonal table points receive absurd margins.
     - Calibration uses the four corners of the constraint grid on at
       least two cells and two corners per kit (section 5.3). The fit
       scales its columns and stops on a singular-value ratio below 1e-6,
       on fewer than three points per term and on a negative or absurd
       margin (section 5.4).
     - Step 4, with a collinear set of rows that must stop the fit and a
       margin check at an off-diagonal point.
   * - R2
     - Push-out had no output edge in several arcs
     - High
     - On a passing hold at a latch's closing edge Q does not switch, so
       no GATE-to-Q push-out can be measured at either end of the bracket
       and the job stops. Removal (Q stays in reset) and samples that
       start in the captured state fail in the same way.
     - Each arc names the delay its push-out is measured on, removal and
       latch hold are judged by pass-fail only, and a known initial state
       is checked before every event. A missing output edge after a
       checked state counts as a failed criterion (section 4.3).
     - Step 1b for dfrtp_4. Removal and pulse width are searched by
       pass-fail alone, every run checks the output before its event, and
       constraint.test holds a run started in the captured state (which
       stops the job) and a missing output edge (which fails both
       criteria and is no error). The dlxtp_1 hold and setup arcs follow
       with the latch in step 2.
   * - R3
     - The channel-connected trace gave an empty data path
     - High
     - In dfrtp_4 the output of the D inverter (a_448_47) is also the
       source of the clocked transmission gate into a_543_47, so both fall into one
       channel-connected component that already takes clock nets and the
       data path comes out empty instead of D, a_448_47, a_543_47.
       sdfxtp_1 and sg13g2_dfrbp_2 merge in the same way, and the path
       decks left side gates floating and loaded only the last net.
     - The trace follows devices and nets up to the clocked devices
       (section 5.1). Path decks hold side gates with ideal sources and
       load every path net with all the gates it drives (section 5.2).
     - Step 3, with the expected traces of the five cells in tests/cases/.
   * - R4
     - Monte Carlo references were noisier than the gates that judge them
     - High
     - The true margin, mean plus 3σ of 50 samples, has a standard error
       of 0.33σ, about 11 % of a 3σ margin, against a bound of 5 % or
       2 ps. Raising the constant by the largest calibration shortfall
       adds a bias of its own, and a closure band of a factor 1.55 cannot
       see a half-missing clock path.
     - The margin check judges the least-squares prediction, and the guard
       band is reported on its own line (section 5.4). The standard error
       of every Monte Carlo reference is computed, reported and held to a
       third of its bound, which for the margin class means 550 samples
       against a class bound of 10 % (section 8). A clock path with no
       mismatch gives an unbounded closure ratio and is caught (section
       6.3), and a partial loss is not claimed.
     - Step 4 for the margin check and its sample count, step 5 for the
       closure check and the deliberate fault.
   * - R5
     - A playback of 50 or 200 clean samples does not show 3σ
     - Medium
     - Zero failures in 200 samples bounds the failure rate at 1.5 %,
       which is about 2.2σ and not 3σ. Per-point limits at a 0.27 % rate
       with no correction for the 378 points of a full run give about a
       64 % chance of at least one false miss.
     - Binomial thresholds are computed in code for a 1 % false-miss rate
       over the run (Bonferroni), and the σ that the playback demonstrates
       is reported (section 6.1). The playback at two thirds of the margin
       first adopted here was replaced by the fix of S3.
     - Step 5, with a hand-computed limit case and a planted zero margin.
   * - R6
     - Left-out cells did not match the signoff configurations
     - Medium
     - signoff judges every listed cell at every corner, and a project key
       such as imarga:cell:NAME excuses no signoff item, so a cell dropped
       after a miss turned the verdict to FAIL. A CI configuration that
       listed a latch at a corner CI never builds failed in the same way.
     - Each configuration holds one set of cells that share corners, and a
       miss is listed under signoff's own present key, generated from the
       miss list of the run (section 9.1). CI fails only on a row that
       waives an accuracy check (section 9.3).
     - Step 1a in part. signoff/ci_sky130.toml holds only the cell and
       corners CI builds, and generated present rows arrive with the first
       miss.
   * - R7
     - The CI sample and the full run overran their budgets
     - High
     - Calibration by full-flop bisection in CI, with two criteria and a
       4 ns bracket per sample, came to 45 to 94 minutes on two cores by
       itself, and six cell-corners with playback of both formulas came to
       about 114 minutes. The scan-flop chain of the full run was 2.4 hours
       at any core count.
     - Calibration runs in the full run only, with the governing criterion
       of each point (S1) on a bracket of the nominal hold ±6σ (about
       eight steps), with the grid points
       looped inside each sample (section 5.3). CI refits the committed
       calibration table and plays back the path method only, jobs are
       split per cell, corner and hold edge, and the CI sample, its counts
       and both budgets are fixed (section 10.3).
     - Step 1a in part, with a CI sample of one cell at two corners whose
       wall time is measured in the closing note of step 1a. Step 6 in
       full, with ``make bench``.

3. Cases of the second review
=============================

A second review of the architecture raised four further cases from the text
alone. Each case held when checked against the architecture and was fixed
in it, and the table gives the fix adopted with the sections that state it.
The figures of each case were recomputed and agree. Step 1b built the
constraint search, so every constraint point now records its governing
criterion. Calibration, playback, path closure and the full-run budget
land in steps 4 to 6, and each case stands on signoff/pending until its
part is built.

The four cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 12 12 28 30 14

   * - Id
     - Title
     - Part
     - Case
     - Fix
     - Status
   * - S1
     - Hold margin calibrated and proved on pass-fail while push-out sets
       the table
     - Constraints, calibration, outputs and playback (sections 4.3, 5.3,
       5.5, 6.1), steps 1b, 4a and 5a
     - The dfrtp_4 hold at ss_150C_1v40 has a pass-fail mean of -148 ps and
       σ 22.6 ps, and push-out is supposed to set the table at -128 ps. If
       the nominal subtracted is the table value, the written hold is
       -80 ps, only 48 ps or 2.1σ beyond the push-out centre, so about
       1.7 % of samples push clock-to-Q past 110 % while a pass-fail
       playback passes. If it is the pass-fail value, the written hold
       lands 20 ps late and a margin one third short still passes.
     - Each table point records its governing criterion (section 4.3).
       Calibration, the held-out margin points and playback judge every
       Monte Carlo sample at that point by that criterion alone, and a
       push-out sample is judged against its own reference delay. A margin
       is measured from the nominal value found by the same criterion
       (sections 5.3, 6.1).
     - In part. Since step 1b every constraint point records its governing
       criterion in reports/sky130A/constraints.md, and from step 2a also
       in reports/ihp-sg13g2/constraints.md. Calibration, the held-out
       points and playback by that criterion are not built yet, so the
       case stands on signoff/pending as imarga:review:1.
   * - S2
     - The closure check needs a data-path delay that does not exist when
       hold passes
     - Path closure with path tracing (sections 6.2, 5.1), step 5b
     - At the margined hold a correct flop keeps its old value, so the
       clocked devices shut before the new value completes its transition
       at a_543_47 and the delay from D cannot be measured in nearly every
       sample. A failed measure stops the job (section 11). Ending the
       measurement at a_448_47 instead would leave the clocked devices out
       of the in-flop σ but not out of the path-deck σ, so missing
       mismatch in them could go unseen. The node qint of sg13g2_dlhq_1
       behaves the same.
     - The data-path delay is taken on a separate data edge, applied
       earlier in the same transient while the clock holds the clocked
       devices open. The clock-path delay is still taken on the clock edge
       of the playback (section 6.2).
     - Not built yet, listed on signoff/pending as imarga:review:2.
   * - S3
     - Playback limits accept a 2.2σ margin as a 3σ margin
     - Full-flop playback (section 6.1), step 5a, with the full-run counts
       of step 6
     - The 378 hold-table points of the full run were to be played twice.
       A 1 % false-miss rate over 756 tests sets the miss limits at 5
       failures in 200 at the margined hold and 17 at two thirds. A margin
       of 2.2σ fails 1.4 % of samples at the margined hold (about 3) and
       7.1 % at two thirds (about 14), so a point passes both with a
       probability of about 0.63. A margin 10 % short (2.7σ) is caught at
       one point with a probability of only about 0.2 %. Every added cell
       loosens the limits, and CI, with 50 samples and no two-thirds run,
       is weaker.
     - Each point is played at fractions 0, 1/2 and 1 of its margin. The
       demonstrated level 2·q(p1/2) − q(p0) is pooled per arc by inverse
       variance and gated at 3 less k standard errors, with k set for a
       1 % false-miss rate over the arcs. The probability of catching a
       margin 10 % short is computed and reported (section 6.1). The
       probabilities first stated with this fix assumed independent points
       and were corrected after T2.
     - Not built yet, listed on signoff/pending as imarga:review:3.
   * - S4
     - The full run needs more simulation than its budget allows
     - Budgets with calibration, playback and the margin check (sections
       10.3, 5.3, 6.1, 8), steps 4 to 6
     - Ninety minutes on eight cores give 43,200 core-seconds. Playback
       takes 378 points × 200 samples × 3 (margined, two thirds, prior
       art), or 226,800 transients. The smallest allowed margin-check set
       (16 arc-corners, 2 points, 550 samples, 8 steps) takes 140,800, and
       calibration at 200 samples on the four grid corners takes 102,400.
       The 470,000 transients cost 47,000 to 94,000 core-seconds at 0.1 to
       0.2 s each, before nominal tables, constraint searches, unseen
       points and path Monte Carlo. The 0.3 s of each ``mc_source`` call
       comes on top.
     - N_cal = 200 is stated (section 5.3). A sample's bisection starts
       from the result of its neighbouring point, and playback runs the
       earliest offset first and replays only the failing samples (section
       6.1). The full run is split into ``make library`` and
       ``make verify``, and the budget table is recomputed from the
       measurements of step 3 before step 4 starts (section 10.3).
     - Not built yet, listed on signoff/pending as imarga:review:4.

4. Findings of the review of the revised plan
=============================================

The revised plan, with the fixes of section 3, was reviewed once more for
faults at limits, errors and budgets. Five faults were shown, and each was
checked against the architecture and fixed in it. The findings T1 to T5 are
listed below with the step that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 14 7 27 27 21

   * - Id
     - Title
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - Seeded brackets could not reach the next grid point
     - High
     - Calibration points sit at the ends of the slew axes. In the kits'
       own tables the dfrtp_4 hold at tt moves from -36 ps to -485 ps along
       the data-slew axis, and the sg13g2_dfrbp_2 hold by 424 to 514 ps. A
       bracket of ±2σ around the sample's result at the neighbour (σ about
       7.5 ps at tt, estimated) reaches at most about 225 ps after three
       widenings, so every sample would stop at its second point. The
       nominal search, seeded from its neighbour with no widening, fails in
       the same way.
     - A sample's bracket is centred on the nominal hold of its point plus
       the neighbour's deviation from nominal, and every bracket is doubled
       at most four times before the search fails. The nominal search
       starts from a bracket at least 100 ps wide (sections 4.3, 5.3).
     - Step 1b for the nominal search, whose brackets step 2c replaced
       by the predicted ones of U4 (section 9). A point without two
       searched neighbours on its row or column still starts from 100 ps
       around its nearest neighbour. A bracket that does not bracket is
       widened to three times its width at most four times, and the
       search then stops with the cell, corner, arc, table, point and
       bracket (tests/search.test, tests/constraint.test). The sample
       brackets of calibration land in step 4a.
   * - T2
     - Pooled playback levels treated points sharing a draw as independent
     - High
     - The nine points of an arc-corner were looped inside each sample and so
       saw the same 200 mismatch draws. With the hold correlated at about
       0.8 between points, the pooled standard error is 0.09 to 0.10 and
       not 0.055. An arc at exactly 3σ then misses falsely in about 4 % of
       runs (46 % of full runs over 14 arcs), and a margin 10 % short is
       caught about half as often as stated.
     - The playback deck holds one flop instance per table point, so each
       draw gives every point its own mismatch. The cost is that every
       instance runs at each offset (sections 6.1, 10.3).
     - Step 5a, with one flop instance per table point in the playback
       deck and a check that the spread of the level across points matches
       its standard error. Not built yet, listed on signoff/pending under
       the playback stage.
   * - T3
     - A pooled normal-model level missed part-table and tail shortfalls
     - Medium to high
     - With the data-slew columns at 3.3σ, 3.0σ and 2.5σ, the arc pools to
       2.88 with a standard error of 0.054 and passes, while the 2.5σ
       points fail at 4.6 times the target rate. A lognormal hold of
       skewness 0.3 with a margin of exactly mean plus 3σ gives z = 2.85
       but a true failure rate of 0.37 %.
     - Levels are also gated per slew row and column, and the counts at
       fraction 1 are pooled per arc in a test that assumes no
       distribution (section 6.1). Calibration reports the skewness of
       each point with its standard error (section 5.3).
     - Step 5a for the row and column gates and the pooled count at
       fraction 1, with a planted margin short along one slew axis. Step
       4a for the reported skewness. Not built yet.
   * - T4
     - The budgets left out overheads, and CI stayed over its limit after
       the cut
     - High
     - The budget did not count ``mc_source`` per sample, the two
       bracket-end checks of each search or the own-reference runs of
       push-out samples. With them the CI sample takes about 70 minutes on
       two cores after its only cut, and ``make library`` about 2.03 hours
       on eight cores against 2 hours.
     - The budget counts every overhead. ``make library`` and
       ``make verify`` are each given 2.5 hours on eight cores, and four
       ordered cuts, each keeping every check, bring CI under 50 minutes on
       two cores (section 10.3).
     - Step 6, with ``make bench``. Not built yet. Step 1b measured 17 to
       23 transients per constraint point on grids of 90 to 110 points per
       table, so the constraint budget is already above the estimate of
       section 10.3. The imarga:review:4 row of signoff/pending notes it.
   * - T5
     - A point with no failure at fraction 1/2 broke the pooled gate
     - Medium
     - The guard band, the largest calibration shortfall in ps, is mostly
       Monte Carlo noise (about 6 ps at the hot corners) and pushes tt
       points, where σ is 5 to 7.5 ps, to about 4σ. Such a point often has
       no failure at fraction 1/2 in 200 draws. Its variance is then zero
       and its weight infinite, and the undecided gate fails the run.
     - Failure fractions are taken as (failures + 1/2)/(draws + 1), and the
       guard band counts only the part of a shortfall beyond two standard
       errors of its reference (sections 5.4, 6.1).
     - Steps 4b and 5a, with a unit test of a zero count at fraction 1/2.
       Not built yet.

5. Findings of step 1a
======================

The faults below were found while step 1a was built, by its tests and by a
probe of the first libraries, and were fixed in the same step. Each row
names the test or check that now guards the fix.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Finding
     - Failing case
     - Fix and guard
   * - Output energy cut short at large loads
     - At 0.33 pF the output was still moving when the quiet window
       before the next event began, so its current was subtracted as
       leakage. The Q rise_power related to CLK came out at -0.167 pJ at
       tt_025C_1v80 and -0.081 pJ at ss_150C_1v40.
     - The settle time per corner was raised to 8, 12 and 16 ns, and Q
       must lie within 1 % of vdd of its rail at the start of every quiet
       window, or the point is void. Guarded by measure.test (the settled
       tolerance just past and just inside 1 %).
   * - RESET_B energy split
     - RESET_B had a rise_power only, and its fall energy sat inside the
       clear arc, so static analysis booked a reset pulse that leaves Q
       alone at about -6 fJ.
     - A quiet RESET_B fall is simulated, written as the pin's
       fall_power and taken out of the clear arc's energy, as the CLK
       pin's energy is taken out of the clock-to-Q energy. Guarded by
       liberty.test.
   * - Leakage by transient average
     - Stacked internal nodes settle through leakage alone. Averaged over
       tens of nanoseconds, the supply current read about 100 times the
       operating-point figure.
     - The second method holds each state for 500 us and averages the
       last fifth, where it agrees with the operating point within 1 %.
   * - Operating point by pseudo-transient
     - With reltol at 1e-6, the twelve-state leakage operating point
       failed gmin and source stepping, and ngspice fell back to a
       transient operating point with 0.5 mA in two states.
     - The leakage deck keeps the default reltol, and a log that reports
       failed source stepping voids the session. Guarded by ngspice.test.
   * - Error lines unseen
     - The pattern for ngspice's error lines used ``\b``, which is a
       backspace in Tcl's regular expressions, so no error line matched.
     - The pattern uses ``\y``. Guarded by ngspice.test.
   * - Ideal clock slew in OpenSTA
     - With an ideal clock, set_input_transition on the clock port does
       not reach the register pins, so OpenSTA timed the path at zero
       clock slew, 8.6 % early.
     - The timed-path script also sets the clock transition, and the
       check fails unless OpenSTA reports the intended slew at ff1/CLK.
   * - Stale results
     - The make rules did not depend on the package's code, so a fixed
       measurement could leave old tables in place.
     - Every stage and check depends on ``bin/imarga`` and ``tcl/imarga/*.tcl``.

6. Findings of step 1b
======================

The faults below were found while the constraint search of step 1b was
built, by its checks and by sweeps of every arc, and were fixed in the
same step. Each row names the check or test that now guards the fix.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Finding
     - Failing case
     - Fix and guard
   * - Constraint grids of 3 by 3 points
     - With the planned 3 by 3 grid (0.01, 0.1225 and 1.5 ns on both
       axes), bilinear lookup at the cell centres missed the bound of
       5 % or 2 ps at 19 of 30 points at tt_025C_1v80, worst a setup
       fall at 31 ps, 15.7 times its bound. Constraints cross zero where
       the 2 ps bound governs and bend at large clock and data slews.
     - The kit file gives each arc its own grid, 9 clock slews (11 for
       recovery) by 10 slews of the constrained pin (D, RESET_B), placed
       from 9-point sweeps of every arc at both corners, with points added
       where an 8 by 6, a 9 by 9 and a shared 9 by 10 grid still missed.
       Guarded by the unseen constraint check, which fails CI on a miss.
   * - Constraint budget
     - A grid point costs about 18 transients (one reference run, both
       bracket ends, about 8 halvings per criterion, shared where the
       criteria agree) and 22 for recovery, whose criteria lie up to 1 ns
       apart. The denser grids make the tables of one cell at two corners
       about 18,000 transients, several times the estimate of the
       architecture (section 10.3) for its 3 by 3 grids.
     - CI builds the constraint tables at tt_025C_1v80 only and bisects
       the centre of the last cell of each table, the third cut of the CI
       budget in the architecture (section 10.3). ``make library`` builds
       them at every corner and bisects every centre. The missing tables
       of the CI sample at ss_150C_1v40 stand on signoff/pending, and the
       budget of later steps has to be recomputed with this cost.
   * - Shared bracket of both criteria
     - Joining the brackets of push-out and pass-fail always let their
       ends be shared, but for recovery, whose two criteria lie up to
       1 ns apart, it made every search about 1 ns wide.
     - Brackets of the two criteria are joined only where they overlap.
       Guarded by constraint.test.
   * - Init edges
     - Every edge of the initialising sequence costs about as much
       simulation as the event under test.
     - A run that needs the output low releases the reset once, and one
       that needs it high takes one clock pulse with D high and no reset
       edge. The state before the event is still checked in every run.
   * - Initial state by nodesets
     - Starting every run from an operating point with nodesets on the
       storage nodes, instead of a reset or clock sequence, made runs
       about three times faster but moved setup fall by 16 ps and hold
       fall by 7 ps at tt_025C_1v80. Stacked internal nodes hold the
       charge of the last transition for nanoseconds, and an operating
       point sets them to their leakage equilibrium instead.
     - Rejected. Every run keeps its reset or clock sequence, whose values
       the second simulations, with their own sequences and 8 ns of
       settling, reproduce within 0.5 ps.

7. Findings of step 2a
======================

The faults below were found while the ihp-sg13g2 kit and sg13g2_dfrbp_2
were built, by the project's checks, by signoff and by sweeps of every
arc, and were fixed in the same step. Each row names the check or test
that now guards the fix.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Finding
     - Failing case
     - Fix and guard
   * - Licence block above the library group
     - The IHP Liberty opens with a comment of several lines, so the
       header reader found no library group and stopped every job.
     - Comments are removed before the header is parsed. Guarded by
       header.test with both kits' own headers.
   * - Units of the wrong quantity
     - The unit reader took any base unit after a prefix and only the
       first letter of the capacitance unit, so a current unit of 1nW or
       a capacitance unit of "pizza" gave a factor without an error.
     - Each unit must carry the base of its quantity (s, V, A, W, F).
       Guarded by header.test.
   * - Leakage state lost to gmin stepping
     - At slow_1p08V_125C the operating point of the state with CLK and
       D high and Q low needed more than 100 Newton steps. ngspice fell
       back on gmin stepping, which starts far from the nodesets, and the
       master latch settled with Q high. The state check stopped the job.
     - The leakage deck allows 500 Newton steps, and every state has
       converged without gmin stepping at the three corners. The state
       check of the leakage stage still guards every state.
   * - Load of the other output
     - Q's clock-to-Q delay at 100 fF fell by 5 % (567 ps to 538 ps at
       slow_1p08V_150C) when Q_N's load rose from 1 fF to 300 fF, through
       the Miller charge of Q_N's driver on the slave node.
     - Each output's load is swept in a session of its own while the other
       output carries the smallest load of the grid. The energy at that
       smallest load is common to both tables, so each output carries half
       of it. Guarded by signoff's arcs items of Q and Q_N and by
       liberty.test.
   * - Clear timed in one clock state only
     - signoff found RESET_B to Q 11 % slower than the table at
       slow_1p08V_125C (963 ps against 857 ps at a 1.75 ns slew), because
       with CLK high the clear reaches Q through the master latch and the
       open slave, and the timing deck cleared with CLK low only.
     - The timing deck clears in both clock states and the table takes the
       slower, for Q's clear and Q_N's preset and for sky130_fd_sc_hd__dfrtp_4
       as well. Guarded by signoff's arcs items.
   * - Long measure names
     - ngspice prints a measure whose name has 19 characters or more as
       "name = value targ=...", which the parser read as a garbled value
       and stopped the timing job.
     - Measure names stay below 19 characters. The parser's stop on a
       garbled value still guards the case (ngspice.test).
   * - Missing compiled device model
     - A .spiceinit that names a missing OSDI file makes ngspice print an
       error and then drop every PSP device as an unknown model.
     - Every osdi line of the kit's .spiceinit is checked before a job
       starts, and the job stops naming the kit and the file. Guarded by
       kit.test and badinput.test.
   * - Cost of PSP transients
     - A timing transient of the IHP flop took 4.7 s at slow_1p08V_150C
       with a 50 ps step limit, twice that of sky130.
     - The IHP kit allows 200 ps steps. Clock-to-Q changed by less than
       0.01 % and its slew by 0.2 %, with 2.5 times fewer time points.
       sky130 keeps 50 ps, because its extracted netlist gained only 7 %.
       Guarded by the unseen-point check and signoff's arcs items.
   * - Supply node named like a deck variable
     - The IHP cell's supply port VDD becomes a node vector vdd in every
       transient plot, and ngspice looks a name up in the current plot
       first. The second decks' control variable vdd therefore turned
       into a waveform after the first transient, and the setup and hold
       deck's hold measure failed at slow_1p08V_125C. The product's decks
       were not hit, because they either destroy each plot before using
       the name again or take their levels from Tcl.
     - The control variable is named rail in every deck. Guarded by the
       second simulations of sg13g2_dfrbp_2 in CI.
   * - Cost of the IHP constraint tables
     - Sweeps of setup, recovery, removal and the pulse widths at
       slow_1p08V_125C and slow_1p08V_150C on 11 by 11 slews kept 9 to 11
       slews per axis under a greedy thinning to 60 % of the bound, because
       the constraints cross zero at large slews, where 2 ps applies. A
       point costs 11 to 19 transients of 0.35 to 0.7 s. In the full run
       the tables of one corner took 7,000 to 7,300 s of one core and their
       unseen centres 5,500 to 5,700 s, against 2,300 to 2,500 s and 1,600
       to 2,100 s for sky130_fd_sc_hd__dfrtp_4.
     - ``make library`` builds the 11 by 11 tables at every corner and
       bisects every centre. CI builds no IHP constraint tables. It runs
       the product's search at the second decks' point alone (the point
       stages) and compares it with those decks, and both CI corners stand
       on signoff/pending.

8. Findings of step 2b
======================

The faults below were found while the latches sky130_fd_sc_hd__dlxtp_1
and sg13g2_dlhq_1 were built, by the project's checks, by signoff and by
sweeps of their arcs, and were fixed in the same step. Each row names the
check or test that now guards the fix.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Finding
     - Failing case
     - Fix and guard
   * - Arcs fixed to the flop
     - The constraint arcs, their stimulus, the timing tables of the
       unseen-point check and the Liberty writer named the flop's arcs
       only, so a latch would have been searched at a rising clock edge
       with recovery and removal it does not have.
     - Each cell names a template (flop_clear or latch), and the arcs,
       decks, unseen-point tables and writer are chosen by it. A latch
       has setup_falling, hold_falling and the GATE high pulse. Guarded by
       constraint.test and liberty.test, and by the one-cell library
       tests/cases/one_latch.lib.
   * - Latch hold has no output edge
     - At GATE's closing edge Q does not switch when the hold is met, so
       a push-out of the hold has no delay to measure.
     - The latch's hold is judged by pass-fail alone, and a delay that a
       run happens to report is ignored. Guarded by constraint.test.
   * - D to Q measured with GATE closed
     - A timing deck whose GATE closes before D's first edge still gives
       a D to Q figure, the delay to GATE's next opening.
     - Q's level is checked before every event, and the stage stops.
       Guarded by measure.test with the planted deck of tests/faults.
   * - One load grid for a weaker output
     - The latches drive Q with one small inverter, and their rise
       transition reaches the largest slew near 0.084 pF (sky130A,
       ss_150C_1v40) and 0.405 pF (ihp-sg13g2, slow_1p08V_150C), against
       0.33 and 0.81 pF for the flops.
     - Each cell has its own load grid up to that load. Guarded by the
       unseen-point check and signoff's arcs items.
   * - Zero crossing of the latch's setup and hold fall
     - On the flop's constraint grid, the latch's setup and hold fall
       bend along GATE's slew where they cross zero, and their cell
       centres reached 1.00 and 0.98 of the bound at ss_150C_1v40 and
       0.95 and 0.94 at slow_1p08V_125C.
     - Constraint grids are per cell, and the latch's GATE axis gains
       0.27 and 0.44 ns. The worst centres then came to 0.42 and 0.48 at
       ss_150C_1v40 and 0.60 and 0.67 at slow_1p08V_125C. At
       typ_1p20V_25C setup and hold fall still reached 0.88 and 0.81 at
       (0.15, 0.03), so the IHP latch's GATE axis gains 0.15 as well, and
       the worst centre of every IHP latch table is then at most 0.62 of
       its bound. Guarded by the unseen constraint check.
   * - Closed latch at mid-rail in the AC deck
     - With GATE low and no initial state, ngspice settled the latch's
       storage nodes near 0.8 V in the operating point of the second
       capacitance deck.
     - The deck sets nodesets for Q low and checks Q's level in an
       operating point before the AC sweep. Guarded by crosscheck.test.

8.1 CI estimate of the sample
-----------------------------

The CI sample now holds the flop and the latch of each kit at both CI
corners, 8 cell-corners. ``.ci/run`` on a clean clone at 3c4b85c, pinned
to two cores, ended green in 27:49 (1669 s). Its stages took 2667 s of
one core, 546 s of them the latches' and 433 s the latches' at the
reference corners tt_025C_1v80 and slow_1p08V_125C.

The stages of the sample that later steps add are estimated below from
the unit costs of the full-run budget in the architecture (section
10.3), scaled to this project's hold tables: 90 points for
sky130_fd_sc_hd__dfrtp_4 and 121 points for sg13g2_dfrbp_2, where the
budget assumed 9. The IHP flop's transients cost about 4.6 times those
of sky130 in the constraint searches, which those unit costs do not
include, so the playback figure is a lower bound.

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Stage
     - Basis
     - Core-seconds
   * - Built stages and checks
     - measured, two-core run at 3c4b85c
     - 3338 (1669 s on two cores)
   * - Path Monte Carlo
     - 2 arc-corners at 120 s each
     - 240
   * - Playback and closure
     - 211 table points at 104.8 s each
     - 22110
   * - Held-out margin
     - 2 grid centres at 1080 s each
     - 2160
   * - Signoff of the margined configurations
     - 2 runs at about 120 s each
     - 240

The estimate comes to about 234 minutes on two cores. The cut order of
the architecture (section 10.3), applied to it in turn, gives the
figures below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Cut
     - Saves (min on two cores)
     - Estimate after it (min)
   * - 1. The latches at the reference corners leave the CI sample
     - 5
     - 229
   * - 2. The held-out margin point runs on the sky130 flop only
     - 9
     - 220
   * - 3. Unseen constraint points at the centre of the last cell only
     - already in force
     - 220
   * - 4. CI playback at N_ver = 100
     - 92
     - 128

After all four cuts the estimate stays above the hour, because playback
at every point of the hold tables grows with the grids that the unseen
checks needed. The sample must therefore be planned again before the
playback lands, and the budget row of signoff/pending says so. Cut 1 is
not taken in the CI of this step. The CI as built ends in 28 minutes on
two cores, and the cut would remove the latches' only constraint tables,
second methods and setup-slack paths from CI while bringing the estimate
nowhere near the hour.


9. Findings of the review of the recomputed budgets
===================================================

The constraint grids grew to 90 to 121 points a table for the unseen
check to hold, so the budgets of the architecture (section 10.3) were
recomputed from measured costs, playback moved to a fixed 3 by 3 subgrid
of each hold table, the full run was split into three resumable targets,
the constraint search gained predicted brackets and the CI sample was
planned again. One reviewer read the revision, and the findings U1 to U5
are listed below with the step, test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 14 7 27 27 21

   * - Id
     - Title
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1
     - The path Monte Carlo was costed at one slew
     - High
     - 42 arc-corners, 2 paths, 200 samples and 0.43 s a sample come to
       2.0 core-hours, but every sample loops 9 to 11 slews, so a
       path-sample costs 1.5 to 1.7 s and the line is 7 to 11.5
       core-hours, which put ``make calibrate`` at 3.3 to 3.9 hours on
       eight cores.
     - The clock path is shared by a pin's two data edges, so the full
       run has 57 path runs, costed at ``mc_source`` plus about 10 slews
       a sample with IHP at 2.5 times (7.5 core-hours). The budget of
       the held-out margin points counts ``mc_source``, and each target
       has 4 hours on eight cores (section 10.3).
     - Step 3, whose ``make bench`` measures the path deck per sample and
       slew on both kits. Not built yet, listed on signoff/pending under
       the path Monte Carlo and bench stages.
   * - U2
     - One CI configuration could not hold cells at different corners
     - High
     - signoff judges every cell of a configuration at every corner. With
       both sky130A cells at tt_025C_1v80 and the flop alone at
       ss_150C_1v40, one configuration either looks for a latch that CI
       never builds at ss_150C_1v40, or leaves the hot library with the
       hold tables unread by OpenSTA and uncompared by ``[[rebuilt]]``.
     - One CI configuration per set of cells that share corners (sections
       9.1 and 10.3).
     - Step 2c: signoff/ci_sky130.toml (both sky130A cells at
       tt_025C_1v80), ci_sky130_hot.toml (the flop at ss_150C_1v40, with
       its D hold tables) and ci_sg13g2.toml (both IHP cells at
       slow_1p08V_125C), each with its committed library and a
       ``[[rebuilt]]`` entry, all run by ``make test``. The margined
       configuration follows in step 5.
   * - U3
     - The CI margined library had a falling-data hold table without path
       spreads
     - Medium
     - CI built both D hold tables of dfrtp_4 at ss_150C_1v40 but ran the
       path Monte Carlo for rising data only, so the writer would have to
       stop or write a falling-data table without a margin.
     - CI's path Monte Carlo runs the clock path and both data paths, and
       only playback stays at rising data (section 10.3).
     - Step 2c builds both D hold tables of dfrtp_4 at ss_150C_1v40 in CI.
       The path Monte Carlo of both data paths lands in step 3 and the
       margined tables in step 4b. Not built yet.
   * - U4
     - A widened bracket lost resolution or cost more than the old search
     - Medium
     - With a fixed 4 halvings from an 8 ps bracket, one widening to 24 ps
       ends at 1.5 ps and two at 4.5 ps, past the 2 ps bound near a zero
       crossing. Counting halvings from the final width instead, each
       widening costs about 2.6 transients, and linear extrapolation in
       index missed a linear hold by 28 to 78 ps on an uneven axis.
     - Halvings are counted from the final width. Predictions are in
       slew, and from the second row on use three searched neighbours. A
       point with fewer than two searched neighbours on its row or column
       keeps the 100 ps bracket, the predicted bracket is about 16 ps and
       the unseen one about 8 ps, and ``make bench`` reports the hit rate
       and the transients per point (sections 4.3 and 10.3).
     - Step 2c. tests/search.test holds the widths of each kind, the
       widening to three times the width just inside and just past its
       third end, a bracket that never brackets after four widenings
       (which fails naming the point) and the count of judged offsets
       from the final width. tests/constraint.test holds the walk with
       its neighbour, row, column and plane brackets on exact values, a
       column line on an uneven axis, a one-column grid, the interpolated
       brackets of unseen points, and a prediction far off that widens and
       ends on the value found from a near one. The tables built with the
       old and the new search are compared in section 10.
   * - U5
     - Characterisation figures below the slower costs, and the longest job
     - Medium
     - At the slower unit costs sky130A characterisation is about 10.7
       core-hours, not 9.8, and an IHP constraint job of two 11 by 11
       tables with unseen points runs for hours.
     - sky130A characterisation is costed at 11.0 core-hours with the
       latch at 1,000 s a corner, and the longest job, an IHP constraint
       stage of about 1.3 hours, bounds a target's wall time from below
       (section 10.3).
     - Step 2c measures ``make characterise`` of the cells and corners
       built so far with the time of each stage (section 10), and step
       2d measures it for the 15 cell-corners.


10. Findings of step 2c
=======================

Step 2c gave the constraint search its predicted brackets, split the full
run into the targets ``make characterise``, ``make calibrate`` and
``make verify``, and built the characterisation part of the CI sample of
the architecture (section 10.3). The faults below were found while it was
built, by its runs and by its tests, and were fixed in the same step.
Each row names the check, test or run that now guards the fix.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Finding
     - Failing case
     - Fix and guard
   * - Widening by twice the width
     - The old search moved a bracket whose ends agreed to the far side
       of its shared end with twice its width, so its reach grew as 2, 4,
       8 and 16 widths, against 3, 9, 27 and 81 in the architecture
       (section 4.3), and a 16 ps prediction that missed by 150 ps needed
       three widenings instead of two.
     - Each widening moves the bracket to three times its width, beside
       the shared end, and the halvings follow the final width. Guarded
       by search.test (a flip just inside and just past the end of the
       third widening, and the judged offsets of one widening).
   * - The longest stage started last
     - In the first CI run of the new sample on two cores, make filled
       both job slots with the IHP timing and unseen stages while the
       extracted netlists were made, and started the D hold tables of
       sky130_fd_sc_hd__dfrtp_4 at ss_150C_1v40, the longest stage of the
       sample, only after the reference corners were done.
     - The netlists are made in a step of their own, and the checks name
       the setup and hold tables first, those of ihp-sg13g2 before those
       of sky130A, so that make starts them first. Guarded by the
       two-core CI time, measured at the close of each step.
   * - Signoff waited for every library
     - One recipe ran every configuration after the last library of the
       sample was written, so the configurations of the reference corners
       waited for the hold tables at ss_150C_1v40.
     - Each configuration is a target of its own that depends on its own
       libraries.
   * - A library without the latch
     - The CI library of ss_150C_1v40 holds the flop alone, so
       tests/cases/small_design.v, which holds a latch, cannot map onto
       it, and the flop-to-latch-to-flop path cannot be built.
     - The mapping and the latch path run only where the kit's latch is
       built beside its flop, and the accuracy report of a configuration
       without a latch says so in place of those sections.
   * - A sample library that looks complete
     - A CI library with the hold tables alone, or with no constraint
       tables, read like a product library with the setup and recovery
       checks of its cells missing.
     - The library comment names the constraint timing types that it
       holds whenever some of its cells' arcs are left out, and the
       generator line names the arcs that were asked for. Guarded by
       liberty-22.
   * - A stage stopped part-way
     - A stage killed inside its ngspice session, or an output left under
       its temporary name, must never be taken as a complete result by
       make or by the Liberty writer.
     - Outputs are written under a temporary name and renamed when
       complete, as before. Guarded by badinput-15 (a stage whose
       stand-in ngspice kills it: no output, no temporary file, and
       ``make -q`` asks for the stage again) and badinput-16 (a
       half-written temporary file, which make and the writer both
       refuse).
   * - Recovery centre at the bound
     - The first ``make characterise`` of this step found the recovery of
       sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80 2.00 ps off at the centre
       (0.1487, 0.8287), 1.00 of its bound, a miss. The full run of step
       2a had 1.93 ps, 0.97 of the bound, at the same point. The table
       there moved by less than 0.15 ps between the searches, and the
       errors of the whole CLK column at 0.1487 ns lie at 0.3 to 0.64 of
       the bound, while the columns on either side lie near zero, so the
       recovery bends along CLK's slew between 0.0953 and 0.2021 ns.
     - CLK's axis of the sky130A recovery grid gains 0.15 ns. Guarded by
       the unseen constraint check of ``make characterise``.
   * - Stray window opened on the band edge
     - Pass-fail of a hold or removal run fails when an output strays more
       than 10 % of vdd toward the other rail after it has arrived, and
       the window opens where the output crosses into its band, with a
       rounding allowance of 0.1 % of the band. A probe of
       sg13g2_dfrbp_2's hold at slow_1p08V_150C, rising data at (0.01,
       2.0), gave a maximum of 65.6 mV after arrival at -518.50 ps, but
       108.2 mV at -518.52 ps, 107.4 mV at -518.54 ps and 103.2 mV at
       -518.60 ps against a band of 108 mV: at those offsets ngspice
       returned the interpolated value at the window's first point. The
       search of step 2a judged -518.52 ps a failure and wrote -518.2 ps
       for pass-fail, where the search of this step found -542.4 ps and a
       probe in 2 ps steps finds the boundary between -544 and -542 ps.
       Push-out governs at that point, and no written value of the two
       compared tables moved by more than 0.48 ps.
     - Not fixed in this step. Opening the window one print step after
       the crossing would measure the output only once it has arrived,
       without widening the allowance, but it changes pass-fail values
       and so needs a full run. It stands on signoff/pending as
       imarga:fault:stray_window.
   * - Pulse widths seldom predicted
     - The pulse-width tables have one axis, so every point after the
       second is predicted by the line through the two before it. The
       width grows faster than that line along the slew axis, and only 0
       to 29 % of those predictions bracketed without widening.
     - Kept, because a widening still ends on the same value and the
       pulse widths took 10.0 to 10.3 transients a point against 11.1 to
       12.1 before. Reported by ``make bench``.

10.1 Predicted brackets, before and after
-----------------------------------------

The tables of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80 and of
sg13g2_dfrbp_2 at slow_1p08V_150C were built with the search of step 2a
(a clone at 8dbc639) and with the predicted brackets (the first
``make characterise`` of this step, at 370ab7f, on the recovery grid
before it gained 0.15 ns). reports/sky130A/search_comparison_*.md and
reports/ihp-sg13g2/search_comparison_*.md hold the comparison of every
arc, and the totals are below.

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

Setup, hold and recovery fell from 17 to 22 transients a point to 14.7
to 15.6, and removal, which has pass-fail alone, from 10.6 and 10.8 to
7.3. The saving is about a fifth, against the quarter that the
architecture expected (section 10.3). Every written value moved by less
than the resolution, and every criterion did too except the pass-fail
value of the stray window finding above.

10.2 CI on two cores
--------------------

``.ci/run`` on a clean clone at 370ab7f, pinned with ``taskset -c 6,7``,
ended green in 29:05 (55.9 core-minutes), with every centre of the delay
and slew tables in the sample. Its stages took 2,651 s of one core, the D
hold tables at ss_150C_1v40 876 s of them and the unseen delay and slew
points 603 s. The unit costs of this machine were those of the full runs
of step 2a (sky130A hold at tt_025C_1v80 1,007 s against 857 s), and a
host twice as slow would take about 58 minutes, past the 50 of the
architecture (section 10.3). The first cut, a path Monte Carlo of 100
samples, has nothing to cut before step 3, so the second was taken: the
unseen delay and slew points of the sample are the centre of the last
cell of each table.


10.3 ``make characterise`` on eight cores
-----------------------------------------

``make characterise`` at 741c772, on the eight cores of this machine with
nothing else running, built both cells of each kit at every corner (10
cell-corners) with every constraint table and every unseen centre, ran
the checks and signoff on both product configurations, and ended green
in 85:31, 637 core-minutes. Both configurations ended SIGNOFF PASS, and
every unseen-point check passed. Its stages are summed below.

.. list-table::
   :header-rows: 1
   :widths: 14 22 10 14 40

   * - Kit
     - Stage
     - Jobs
     - Core-seconds
     - Longest job (s)
   * - ihp-sg13g2
     - constraint tables
     - 27
     - 16,752
     - 2,086 (hold of sg13g2_dfrbp_2 at typ_1p20V_25C)
   * - ihp-sg13g2
     - unseen constraint points
     - 27
     - 10,528
     - 1,349 (its unseen centres)
   * - ihp-sg13g2
     - timing, unseen delay and slew, leakage
     - 18
     - 1,950
     - 330 (timing of sg13g2_dfrbp_2 at slow_1p08V_150C)
   * - sky130A
     - constraint tables
     - 18
     - 3,848
     - 731 (hold of sky130_fd_sc_hd__dfrtp_4 at ss_150C_1v40)
   * - sky130A
     - unseen constraint points
     - 18
     - 2,940
     - 516 (its unseen centres)
   * - sky130A
     - timing, unseen delay and slew, leakage
     - 12
     - 670
     - 151 (timing of sky130_fd_sc_hd__dfrtp_4 at ss_150C_1v40)

The stages took 36,687 core-seconds, and the checks and signoff the rest.
The longest chain is the hold table of sg13g2_dfrbp_2 at typ_1p20V_25C and
its unseen centres, 57 minutes, which bounds the target's wall time from
below. The first run of the target, at 370ab7f, stopped after 97:41 on
the recovery miss above, and the order in which make starts the tables
was changed after it (every constraint table heads the checks, not only
setup and hold), which the run at 741c772 already had. The predicted
brackets hit 91 to 99 % of the time for setup, hold, recovery and
removal, and 88 to 100 % at the unseen points (reports/KIT/bench.md).


11. Findings of step 2d
=======================

Step 2d added the scan flop sky130_fd_sc_hd__sdfxtp_1, the corner
ss_125C_1v60 for every sky130A cell, the miss list with the product
libraries and their present rows, and the committed product libraries of
``make characterise``. The findings below came from its runs, its tests
and its probes. Each row names the check, test or run that guards the
fix, or says that no fix was made.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Finding
     - Failing case
     - Fix and guard
   * - A long measure name read as garbled
     - The scan flop's timing deck first named the charge of SCE's rising
       edge qi_scan_enable_rise, 19 characters, and ngspice printed it as
       "name = value from=... to=...", which the parser refused.
     - The scan pins' charges go by short measure names (qi_scd_rise,
       qi_sce_rise and their falls) and are mapped to the table names in
       the timing stage. The parser's refusal of a garbled value guards
       the rule.
   * - Yosys cannot map onto the scan flop
     - dfflibmap skips a cell whose next_state holds neither one pin nor
       an enable loop through the cell's own state, and says so only under
       ``debug``: "Inference failed on expression '(D&!SCE) | (SCD&SCE)'
       in next_state attribute of cell 'sky130_fd_sc_hd__sdfxtp_1' because
       it does not contain ff output 'IQ' - skipping." The capture flop
       without reset that tests/cases/small_design.v gained lands on
       sky130_fd_sc_hd__dfrtp_4 with RESET_B tied high.
     - No fix is possible in the library. The mapping check runs
       dfflibmap under ``debug`` and names every sequential cell that
       received no instance with the reason that Yosys printed. Guarded
       by mapping.test (1.5 to 1.8, 2.12, 3.8 and 4.8).
   * - A dead stand-in session failed at the write
     - session-4 failed once while the full run loaded the machine. The
       pipe to ngspice is line-buffered, so a stand-in that exits after
       its first line may end before the batch's marker is written, and
       the job then stops at the write with "ngspice session closed"
       instead of at the read with "ngspice session ended".
     - Both stop the job and name the session. The test accepts either
       message. The product's two messages were left as they are, because
       session.tcl is code that every stage result depends on and the
       full run was under way.
   * - Every stage was stale after any code change
     - Every stage result and Liberty hung on every file of the package,
       so a change to a check, a report or the mapping made make rebuild
       every table of both kits.
     - A stage's results and the checked Liberty hang on the code that
       measures and writes them (the stage driver and the measuring
       files of the package, and for the point stages the second methods'
       point). Checks, miss lists and reports hang on all of it.
   * - A product library that the checks had not judged
     - The checks read the Liberty that holds every cell, and a cell that
       missed had to stay in the library that signoff reads.
     - The checks read build/liberty/, and the product library of
       build/product/ is that Liberty less every cell of the corner's miss
       list. Signoff and the committed copies read the product. Guarded
       by misses.test (5.1, a delay planted 6 % off in a copy of the
       unseen results).
   * - A hold that depends on the age of the scan input's last edge
     - The scan deck put the hold of SCD, and that of SCE's falling edge,
       0.98 to 1.95 ps more negative than the product's search at
       tt_025C_1v80 (0.3336 ns on both axes), while every setup, the
       holds captured with SCE low and both pulse widths agreed within
       0.5 ps. The deck sets the input's level 7 ns
       before the clock edge, the product one constraint settle time
       before it (1 ns at tt_025C_1v80). With that time set to 3 ns and
       6 ns in a probe, the product's values moved to within 1 ps of the
       deck's and then onto them. At ss_150C_1v40, 2 ns against 8 ns moved
       the push-out value of SCD's hold fall by 4.4 ps (-252.9 to
       -257.3 ps) and of SCE's hold fall by 3.4 ps. The node that carries
       the history was not traced.
     - No fix. The product's value is the less negative, so the more
       pessimistic, and an input that changed within the cycle before the
       clock edge is the usual case. The difference lies within the
       bound of 5 % or 2 ps at every point compared, and the scan deck
       compares the two at tt_025C_1v80 in every CI run.
   * - The CLK low pulse width of the scan flop captured a one only
     - Signoff's arcs check found sky130_fd_sc_hd__sdfxtp_1 at
       tt_025C_1v80 still failing at 193.6 ps of CLK low, past the table's
       184.4 ps at CLK slew 10 ps, when the pulse captures a zero
       (CLK=1 D=0 SCD=1 SCE=0 Q=1). The search captures a one, with D high
       and Q low before the pulse, as for the flop with clear.
     - Not fixed in this step. The pulse-width search must take the
       longer of both captured values, which changes code that every
       stage result depends on and needs a full run. The item stands on
       signoff/pending.
   * - Signoff's sample of side states leaves out the master's state
     - The table's internal energy of an input of the scan flop is taken
       with CLK low, where the master follows the selected input, which
       is the costliest state. Signoff's range for SCD at ss_125C_1v60
       reached 14.27 fJ against the table's 34.27 fJ, and for D at
       ss_150C_1v40 14.17 fJ against 21.68 fJ, while at the other corners
       its range reached the table's value within 0.2 % (D 35.52 against
       35.57 fJ and SCD 42.35 against 42.42 fJ at tt_025C_1v80, D 28.41
       against 28.47 fJ at ss_125C_1v60). Its sample of the side states
       varies by corner.
     - Both items stand on signoff/pending with reasons that start with
       "tool:". Signoff's own agreement in that state at the other
       corners stands in.
   * - A clear transition that bends in the last slew interval
     - At ss_125C_1v60 the fall transition of RESET_B to Q of
       sky130_fd_sc_hd__dfrtp_4 missed at the centres of the last slew
       interval (0.6522 to 1.5 ns) at the two lightest loads, 6.78 % and
       5.63 %, against 3.43 % at most at tt_025C_1v80.
     - The miss list left the cell out of the product library of
       ss_125C_1v60, and ``make present`` wrote its row. A slew between
       0.6522 and 1.5 ns on the kit's grid would close it, and changes
       every sky130A stage.


11.1 ``make characterise`` of the 15 cell-corners
-------------------------------------------------

The full run built the three sky130A cells at tt_025C_1v80, ss_125C_1v60
and ss_150C_1v40 and the two ihp-sg13g2 cells at their three corners, 15
cell-corners, with every constraint table and every unseen centre. Its
stages ran as ``make -k checks`` at cda4e01, whose stage code is that of
every later commit of the step, on the eight cores of this machine from
19:40 to 22:33 (2 h 52 min). For its first 70 minutes the machine also ran
two CI runs of eight jobs, the helpers' point stages and the settle
probes above, so its wall time and the times of its early jobs are longer
than on an idle machine (the hold table of sg13g2_dfrbp_2 at typ_1p20V_25C
took 3,126 s against 2,086 s at 741c772). ``make characterise`` then had
nothing to build and ran the present rows and signoff. It stopped twice:
on signoff's three failed items of the scan flop, which now stand on
signoff/pending, and on the accuracy report, which refused a missed cell
check until 3bd2978. At 3bd2978 it ran the checks again, because their
code had changed, wrote the present rows, ran signoff on both product
configurations, the reports and the committed copies, and ended in 13:31
on six cores. Its stages are summed below.

.. list-table::
   :header-rows: 1
   :widths: 14 22 10 14 40

   * - Kit
     - Stage
     - Jobs
     - Core-seconds
     - Longest job (s)
   * - ihp-sg13g2
     - constraint tables
     - 27
     - 23,934
     - 3,126 (hold of sg13g2_dfrbp_2 at typ_1p20V_25C)
   * - ihp-sg13g2
     - unseen constraint points
     - 27
     - 13,020
     - 1,730 (its unseen centres)
   * - ihp-sg13g2
     - timing, unseen delay and slew, leakage
     - 18
     - 2,209
     - 367 (timing of sg13g2_dfrbp_2 at slow_1p08V_125C)
   * - sky130A
     - constraint tables
     - 48
     - 22,118
     - 1,005 (setup of sky130_fd_sc_hd__sdfxtp_1 at ss_125C_1v60)
   * - sky130A
     - unseen constraint points
     - 48
     - 13,671
     - 688 (unseen centres of SCE's hold at ss_150C_1v40)
   * - sky130A
     - timing, unseen delay and slew, leakage
     - 27
     - 1,910
     - 174 (timing of sky130_fd_sc_hd__dfrtp_4 at ss_150C_1v40)

The stages took 76,862 core-seconds (21.4 core-hours), against 23.3 in the
architecture's table (section 10.3). The scan flop's stages took 7,409
to 8,846 core-seconds a corner, 2.2 to 2.4 times those of
sky130_fd_sc_hd__dfrtp_4 (3,135 to 3,668), against the 1.5 times that
the architecture estimated, because 12 of its 14 constraint tables are
setup and hold tables, the longest kind, against 4 of the flop's 9. Every unseen delay, slew and
constraint check passed but one: the fall transition of RESET_B to Q of
sky130_fd_sc_hd__dfrtp_4 at ss_125C_1v60 (6.78 %, above), so that cell is
left out of the product library of that corner. The worst unseen
constraint point of the scan flop lies at 0.75 of its bound (D hold at
ss_125C_1v60 and at tt_025C_1v80), and its worst delay and slew point at
0.32. signoff/sky130.toml ended SIGNOFF OPEN with only listed items and
signoff/sg13g2.toml SIGNOFF PASS. The product libraries under
liberty/KIT/product/ take 65 to 93 kB each, 453 kB for the six, and the
governing tables of the hold points 9.0 kB (sky130A, 2,160 points set by
push-out and 660 by pass-fail) and 4.2 kB (ihp-sg13g2, 726 and 924).


11.2 CI on two cores
--------------------

``.ci/run`` on a clean clone at 1393cd7, pinned with ``taskset -c 6,7``,
ended green in 28:17, while ``make characterise`` ran its checks and
signoff on the other six cores for the first 20 minutes. The sample
gained the scan flop at tt_025C_1v80, whose stages took 314 s of one core
and whose scan deck 181 s. A host twice as slow would take about 57
minutes, past the 50 of the architecture (section 10.3). The second cut
is taken, and the first, third and fourth cut stages that steps 3 and 5
build, so the figure stands on signoff/pending until the budget of step 3
is recomputed.

After the run, the timing stages of the latch and the scan flop were
merged into one procedure driven by a table of figures per deck, and the
Liberty writer's cell and output-pin openings into two. Both timing
stages of sky130A at tt_025C_1v80, run again, and all six checked
libraries, written again from the run's stage results, came out
identical to the run's.


12. Findings of step 3
======================

Step 3 added the path tracer, the path decks and the path Monte Carlo of
the hold-margin method, the second simulation of the path spread, the
mismatch probe with doc/kits.rst, and the unit costs and budgets of
``make bench``. The timed-path checks moved from tcl/imarga/path.tcl into
tcl/imarga/timed_path.tcl, timed_spice.tcl, timed_sta.tcl,
timed_lookup.tcl and timed_check.tcl (the ngspice side, the STA side, the
hand lookup and the comparison), with their printed and written text
unchanged (the four checks of sky130A at tt_025C_1v80 and ss_150C_1v40
and of ihp-sg13g2 at slow_1p08V_125C, run before and after, wrote
byte-identical reports apart from wall-clock seconds). The findings below
came from the step's runs, tests and probes. Each row names the check,
test or run that guards the fix.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Finding
     - Failing case
     - Fix and guard
   * - Draws that did not repeat
     - A seed set with ``set rndseed`` in the run folder's .spiceinit
       gave other delay differences in every run of the same deck, in
       both kits.
     - ``setseed`` is sent once, and ``mc_source`` opens every sample,
       the first included, so the first sample is drawn under the seed
       too. Two runs of the probe and of a path run gave identical
       figures. Guarded by montecarlo.test (3.4 and 3.5) and probe.test.
   * - A seed that ngspice ignores
     - ``setseed`` with a seed of 2^31 or more prints "Cannot use N as
       seed" and goes on with the generator as it stands.
     - Seeds are the CRC-32 of the job's name below 2^31, and the line is
       one of the session's fatal patterns.
   * - Memory that grew with every sample
     - ``mc_source`` sources the deck as a new circuit and keeps the one
       before, about 3 MB of sky130A models a sample, and every transient
       kept its plot. A path run of 200 samples reached 900 MB after 1,000
       transients, and each transient took 120 ms instead of 24 ms. In a
       300-sample probe the session grew to 969 MB against 83 MB.
     - Every sample after the first removes the circuit of the one before
       (``remcirc``) before it draws, and every transient is preceded by
       ``destroy all``. The draws are those of a session without
       ``remcirc`` (identical delay differences over four samples), and a
       session of 300 samples stays at 83 MB.
   * - Nodes inside a stack lie between the rails
     - The operating point of sky130_fd_sc_hd__dfrtp_4 before the clock
       edge put a_1217_47, a node between two series devices, at 1.006 V
       of 1.40 V, and the first level check refused every net between the
       rails.
     - Only the gates that a deck holds must lie at a rail, and a path
       net must lie clear of half of vdd, so that it has a side from which
       to switch. Guarded by montecarlo.test (1.6, 2.10 and 2.11).
   * - A latch's data path has nodes that swing short of a rail
     - net4 and net7 of sg13g2_dlhq_1 (and a_465_369 and a_465_47 of
       sky130_fd_sc_hd__dlxtp_1) lie between a data device and a clocked
       device of the same kind. Before the edge net4 sat at 0.21 V of
       1.08 V, held through the open p-channel clocked device, and after
       it net7 ended at 0.74 V, so its crossing of half of vdd was not
       certain in every sample.
     - A net is timed only where path devices of both kinds drive it, and
       the path's end always. The traces keep such nodes, as the
       architecture's table does (section 5.1). Guarded by
       montecarlo.test (2.13).
   * - A side device that is on tied the path to a rail
     - In SCD's path of sky130_fd_sc_hd__sdfxtp_1 with SCE high, X2 (gate
       D, low) is on and joins the mux output a_556_369 to a_467_369. The
       first deck builder tied the far side of every side device to its
       bulk rail, so X2 would have pulled the mux output to vdd, and it
       refused the run.
     - A side device that the held state turns on brings its far node
       into the deck with the devices on it, until every branch ends in a
       device that is off (X9, gate SCE, high), and one that is on with a
       rail behind it stops the job. Guarded by montecarlo.test (1.7,
       1.10 and 1.11).
   * - A negative delay stopped a path run
     - The first path runs of ``make calibrate`` at tt_025C_1v80 stopped at
       sample 21 of D's rising path of sky130_fd_sc_hd__dfrtp_4 (slew
       1.1676 ns), where a_448_47 crossed half of vdd 16.9 ps before D
       reached its threshold, and at sample 40 of the scan flop's clock
       path (slew 1.5 ns), because the first inverter's switching point
       lies below half of vdd and the run refused a delay that was not
       positive.
     - A delay may be negative. Every net's crossing is searched from the
       start of the pin's ramp, so it cannot precede the edge. Guarded by
       montecarlo.test (2.5).
   * - A swapped edge would pass a check of sigma alone
     - The closure rule compares standard deviations, which the rising
       and falling data edges of sky130_fd_sc_hd__dfrtp_4 give within a
       factor of two at some slews.
     - The second simulation also holds the path deck's mean delay of
       every net within 0.10 in log of the cell's. Guarded by
       montecarlo.test (4.12 to 4.14).


12.1 Path Monte Carlo and its second simulation
-----------------------------------------------

``make calibrate`` at 73bbd30 ran the 57 path runs of the full run (19 a
corner, 200 samples each) and the second simulation of both kits' flops
on the eight cores of this machine in about 14 minutes, 5,975
core-seconds with the two spread runs and their checks, and wrote the
committed path spreads under liberty/KIT/. Its second simulations are
listed below, each path deck at 200 samples against the whole cell at 200
samples. Every net passed, with the limit of 0.313 on the log of the ratio
of sigmas.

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
more, which the load model explains: a load's channel sits on its bulk
rail in the deck, and the extracted coupling to nets outside the deck is
put on ground. The planning runs of the architecture (section 10.3) gave
12.4 against 14.4 ps and 21.4 against 23.2 ps on the clock nets of
sky130_fd_sc_hd__dfrtp_4, with other slews. The spread of every path
grows with the slew of its pin: at ss_150C_1v40 the path delay of
sky130_fd_sc_hd__dfrtp_4 spreads by 21.0 to 106.6 ps over the clock
slews (clock path), 11.6 to 105.9 ps over the data slews (rising D) and
14.3 to 33.8 ps (falling D), and at slow_1p08V_150C that of
sg13g2_dfrbp_2 by 2.1 to 35.0 ps, 4.2 to 54.5 ps and 3.7 to 35.6 ps,
because a slow ramp turns a shift of the first stage's threshold into a
shift of time.


12.2 Recomputed budget
----------------------

``make bench`` measured the unit costs of the method on each
kit's flop at its hottest corner. The path runs and the whole-cell spread
run record the time of each part of their session, and the stage
``bench_hold`` bisects the hold of the D hold table of rising data at its
last slew on both axes in 10 Monte Carlo samples of the whole flop in the
mismatch section. Each sample takes its own reference delay and searches
with the point's governing criterion alone, from the nominal hold plus or
minus six sigmas of the path model. The unit costs are given below in
seconds of one core, and reports/bench.md holds the whole report.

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

A path transient costs a quarter of the 0.13 s that the architecture
assumed (section 10.3), and a calibration point takes 14 to 15 transients
against about 9. At the last slews the path sigma is 65 to 150 ps, so a
six-sigma bracket needs 10 to 12 halvings to reach 0.5 ps. The unit costs
of this machine varied by 20 to 35 % between runs of the same samples. The
path method needs 64 times fewer transients than full-flop bisection over
the D hold table of sky130_fd_sc_hd__dfrtp_4 (379 times fewer seconds),
and 68 times fewer for sg13g2_dfrbp_2 (614). The budget below is computed
by ``bin/imarga report bench`` from these costs and the counts of the
architecture (section 10.3), with the architecture's figure beside each
row, as reports/bench.md gives it at 2cadea7. The first point of a
calibration sample is costed at the measured bisection, and every later
point, whose bracket is two sigmas against six, at that cost less the
log2(3) = 1.58 halvings that it saves.

.. list-table::
   :header-rows: 1
   :widths: 14 30 36 10 10

   * - Target
     - Stage
     - Basis
     - Core-hours
     - Before
   * - characterise
     - sky130A, 3 cells at 3 corners
     - constraint stages measured, timing stages from section 11.1
     - 10.5
     - 11.0
   * - characterise
     - ihp-sg13g2, 2 cells at 3 corners
     - constraint stages measured, timing stages from section 11.1
     - 10.9
     - 12.3
   * - calibrate
     - path Monte Carlo
     - 57 runs of 200 samples, measured unit costs (the run of section
       12.1 took 1.66 core-hours)
     - 1.5
     - 7.5
   * - calibrate
     - calibration
     - 16 arc-corners, 200 samples, 4 points, the later ones at a
       narrower bracket
     - 21.0
     - 11.7
   * - calibrate
     - held-out margin points
     - 8 arc-corners, 550 samples, 2 points
     - 14.9
     - 8.3
   * - verify
     - playback, path method
     - 42 decks of 9 instances, 200 draws, 2.5 runs a draw, estimated
     - 24.3
     - 16.0
   * - verify
     - playback, prior art
     - the same decks and draws, one run a draw, estimated
     - 8.2
     - 6.0

The whole run comes to 91.2 core-hours. ``make characterise`` needs 2.7
hours on eight cores, ``make calibrate`` 4.7 and ``make verify`` 4.05,
against 4 hours each. Calibration and the held-out points set the
calibrate figure, and their counts are fixed by the standard errors of
the architecture (section 8), so that target must be split before step 4
runs it. The verify figure sits at its limit within the spread of the
unit costs, because an earlier run of the same bench gave 3.96 hours.
Both stand on signoff/pending.


12.3 CI on two cores
--------------------

``.ci/run`` on a clean clone at 04ae578, pinned with ``taskset -c 0,1``,
ended green in 23:26, while ``make bench`` ran its two hold bisections on
two other cores for its first two minutes. Its 84 jobs took 2,688
core-seconds, so ``make bench`` estimates 22:24 on two cores of this
machine and 44:48 on a host twice as slow, under the 50 minutes of the
architecture (section 10.3), and the measured time doubled is 46:52.
The first two cuts are taken: the path runs of the sample draw 100
samples, and the unseen delay and slew points are the centres of the last
cell of each table. The third and fourth cut concern playback, which is
not built. The sample's path runs and second simulation took 189
core-seconds. A first run of the sample before the step's last changes,
on six cores while other runs loaded the machine, took 3,491
core-seconds, which gives 58:11 on a host twice as slow, so the margin
under 50 minutes holds only on a machine that CI has to itself.


13. Findings of the review of the calibration resolution
========================================================

Step 3's bench put ``make calibrate`` at 4.7 hours on eight cores, so the
plan changed: a calibration bisection stops at a quarter of the path
sigma with Sheppard's correction, the held-out points draw 1,000 samples,
prior-art playback moved to a target of its own (``make compare``) and
the budget was recomputed from measured unit costs (architecture, sections
5.3, 6.1 and 10.3). One reviewer read the revision, and the findings V1 to
V5 are listed below with the step, test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 14 7 27 27 21

   * - Id
     - Title
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - The budget left out the playback's push-out references and assumed
       the fastest host
     - High
     - Every push-out instance needs its own reference delay in every
       draw, which the 2.5 runs a draw did not count (5.3 core-hours),
       and hosts run 1.3 to 1.6 times slower than the developers'.
     - The reference is a first capture in the playback transient, costed
       as one more run, every target takes KIT= and each kit's run must
       end within 4 hours on eight cores at 1.6 times the measured costs
       (sections 6.1 and 10.3).
     - Step 4a: ``make bench`` counts one reference run per push-out
       instance of every playback deck (from the committed governing
       tables), moves the prior art to ``make compare`` and prints every
       target's estimate per kit at 1.6 times (section 14.2). Step 5a
       times one playback arc-corner.
   * - V2
     - The held-out gate failed sound formulas on sampling noise
     - High
     - 16 held-out points, each judged at 10 % with a reference standard
       error of 3.3 % (550 samples), fail a formula without error in
       4.2 % of runs and one 5 % off at every point in about 67 %.
     - 1,000 samples at every held-out point, with both figures computed
       by the code from the run's own standard errors (section 8).
     - Step 4a: calibrate.test (2.5) gives 4.2 % and 67 % for 16 points
       at 3.33 %, and reports/KIT/calibration.md prints both figures for
       the run's own standard errors. The gate itself follows in step 4b.
   * - V3
     - The second simulation of the bisection could not fail, or could
       not decide
     - Medium
     - Offsets spaced by the resolution replay the bracket's own ends, so
       a value stored at a bracket end, a margin measured from the other
       edge's nominal or a factor of 2 in sigma pass.
     - Offsets a quarter of the final bracket apart in a session that
       draws the same mismatch, the plain section's nominal within 1 ps
       of CI's table, and the point's mean and sigma against the
       committed row within three combined standard errors (section 5.3).
     - Step 4a: ``bin/imarga check calibration`` on the CI point, with
       tests/faults/calibration_failing_end.patch planted by
       signoff/ci_sky130_hot.toml. Section 14 gives the two changes that
       step 4a made to the check: 64 samples instead of 8, and eight
       samples replayed instead of two.
   * - V4
     - ``make compare`` would not draw the same mismatch
     - Medium
     - Seeds came from the job's name, and the compare and verify jobs
       have different names, so their draws would differ unnoticed.
     - The playback seed comes from the arc-corner deck's name, and
       compare reuses verify's reference delays, measures every tenth
       draw again and stops on a difference above 0.01 ps (sections 6.1
       and 10.2).
     - Step 5a. Not built yet; the playback rows stand on
       signoff/pending.
   * - V5
     - A later target could not start from a fresh clone, or would use
       stale hand-off files silently
     - Medium
     - On a fresh clone build/ is empty, so a make graph rooted in build/
       runs characterise again before calibrate, and a graph that trusts
       committed files uses them after a kit, cell or deck change.
     - A later target's graph starts at the committed hand-off files,
       each records its generator's commit and the hashes of its kit
       file, cell files and deck templates, a changed input writes an
       imarga:stale row, and CI runs ``make -n calibrate`` and ``make -n
       verify`` on a fresh clone (section 10.3).
     - Step 4a: tcl/imarga/handoff.tcl with handoff.test (an edited copy
       of the kit file writes the stale row), ``make stale`` in
       ``make test``, ``make calibrate`` and ``make verify``, and
       tests/fresh_clone.sh in ``make test``.


14. Findings of step 4a
=======================

Step 4a added the calibration and held-out stages of the hold-margin
method (doc/method.rst, sections 4 and 5), their statistics and committed
tables, the CI calibration point with its check and planted fault
(section 6), the input hashes of the hand-off files with their stale rows
and the fresh-clone dry run (section 7), and the calibration costs of
``make bench``. The findings below came from the step's runs, tests and
reasoning. Each row names the check, test or run that guards the fix, or
says that it stays open.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Finding
     - Failing case
     - Fix and guard
   * - Eight samples could neither pass nor catch
     - At the plan's 8 samples against a row of 200, three combined
       standard errors of the mean and sigma fail a correct point in
       5.6 % of runs and catch a sigma twice the row's in 2.2 %, by
       simulation of normal holds, because the standard error of an
       8-sample sigma is a quarter of it and grows with the sigma. With a
       fixed seed a false miss would repeat in every run.
     - The CI point draws 64 samples: 0.95 % and 99.85 %, and 100 % for a
       sigma half the row's. The check prints these figures for its own
       counts. It costs about 3 core-minutes more than the plan's point.
       Guarded by calibrate.test (4.2 to 4.4).
   * - A value at a bracket end escaped the replay half the time
     - The change of outcome lies anywhere inside a sample's final
       bracket, so a value stored at its failing end lies more than w/2
       from the change only where the change lies in the upper half, and
       a test of the change's nearer offset alone catches it in a quarter
       of the samples. Two replayed samples would miss it in 56 % of
       runs.
     - Both offsets around the change must lie within w/2 of the value,
       which the midpoint always meets, so each sample catches an end
       value with a chance of one half, and the check replays eight
       samples (a chance of 1/256 to miss). signoff/ci_sky130_hot.toml
       plants tests/faults/calibration_failing_end.patch and the check
       must miss. Guarded by calibrate.test (3.2 to 3.6) and the fault.
   * - A held-out point of 1,000 samples was one long job
     - 1,000 samples of the flop at two points take about 1.5 hours of
       one core at sky130A's costs and 3 at ihp-sg13g2's, which would
       bound ``make calibrate`` from below.
     - Five blocks of 200 samples run side by side, each under a seed of
       its own name, and the table writer stops on two blocks that share
       a seed or differ in a point's inputs. Guarded by calibrate.test
       (5.4).
   * - A slew written as 2 against 2.0
     - The product Liberty writes the ihp-sg13g2 slew 2.0 as 2, and the
       first comparison of its axes with the kit file's grid as strings
       refused every ihp-sg13g2 point.
     - Axes are compared as numbers, both against the Liberty and in the
       reader of the governing table, whose string comparison would have
       refused the Liberty's axes in the same way. Guarded by
       calibrate.test (6.5 and 6.6).
   * - The committed hand-off files recorded no inputs
     - The product libraries, governing tables and path spreads named
       their commit only, so a changed kit file went unnoticed.
     - They carry the hashes of their inputs at their commit, added by
       ``bin/imarga handoff stamp`` from git. The kit files gained their
       inverter lines after 3bd2978, so the six product libraries and both
       governing tables are stale, and eight imarga:stale rows stand on
       signoff/pending until ``make characterise`` runs again in step 6.
       The path spreads at 73bbd30 are fresh. Guarded by handoff.test.
   * - Input hashes cover part of the inputs
     - The device models, the netlists, the decks of the timed-path and
       second-method checks and the code are not hashed, and a hash is
       taken when its file is written, so ``make publish`` run alone
       after an input edit would record new hashes against old results.
     - Open. The commit names the code, and step 6 runs every target
       again in order.
   * - The CI estimate took a host twice as slow
     - ``make bench`` estimated CI on a host 2.0 times slower, while the
       hosts of this project differ by up to 1.6 times (architecture,
       section 10.3).
     - The estimate takes 1.6 times, as the architecture's limit does.
   * - CI on two cores over its margin
     - ``.ci/run`` at 4f127f7 took 31:59 on two cores of a quiet machine,
       51:10 at 1.6 times, against 50 minutes. Its jobs summed to 3,454
       core-seconds (46:03 at 1.6 times on two cores), and the rest was
       time that make did not count: the unit tests alone on one core,
       the reports and six dry runs of the fresh clone. The plan's
       remaining cuts concern playback, which is not built.
     - The unit tests run beside the CI sample after the netlists, the
       fresh clone is judged by one dry run of each later target (a run
       with KIT= lists a part of the same jobs), the planted fault runs
       the check's replay alone, and the reports, the dry runs and the
       stale rows are timed in the job file, so that ``make bench``
       counts them. Section 14.3 gives the run after these changes.


14.1 Calibration of sky130A
---------------------------

``make calibration KIT=sky130A`` at 514f7bf ran the 8 calibration stages
(200 samples at four points) and the 20 held-out blocks (200 samples at
two points) of sky130A on the eight cores of this machine in 63 minutes,
27,140 core-seconds, while a CI sample ran beside it. The tables are
committed as reports/sky130A/calibration.csv and heldout.csv with
reports/sky130A/calibration.md, and doc/method.rst (section 5) gives
their figures. The flop's first point took 9.0 transients a sample and
every later point 7.0 to 7.2, the latch's 8.0 and 6.0 to 6.2, the
figures that the architecture's budget assumed. Every skewness lies
within two standard errors of zero, and the standard error of a true
margin is 5.3 to 6.1 % of it at 200 samples and 2.5 to 2.6 % at 1,000.
The CI point, 64 samples at the last slews of the flop's rising-data
hold at ss_150C_1v40, gave a mean of -272.62 ps and a sigma of 138.46 ps
against the committed row's -292.22 ps and 135.37 ps, 0.99 and 0.22
combined standard errors apart. Its replay passed all eight samples, and
the planted fault missed six of them. The plain section bisected the
nominal hold at -277.24 ps against the table's -277.02 ps.


14.2 Recomputed budget
----------------------

``make bench`` now costs calibration and the held-out points from the
calibration stages under build/run, per kit and template, and a kit
without them at bench_hold's transient with the 9 and 7 transients of the
resolution rule. A kind of unit cost without runs under build/run takes
the figures of the bench report at 2cadea7, and every row says which.
The run of section 14.1 gave 0.42 s a flop transient and 0.13 s a latch
transient at four points, with the CI sample sharing the cores, against
bench_hold's 0.32 s on a quiet machine. The prior art's playback is the
target ``make compare``, and each push-out instance of a playback deck
counts one more run for its reference capture. reports/bench.md was
written by ``bin/imarga report bench`` at 914cb1d in the clean clone of
the CI run of section 14.3, with the job file of that run and the stage
results of section 14.1 copied into its build/run. The estimates per kit
at 1.6 times the costs on eight cores are given below from that report.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 22 14 16

   * - Kit
     - Target
     - Core-hours
     - Hours on eight cores at 1.6 times
     - Limit
     - Basis
   * - sky130A
     - characterise
     - 10.5
     - 2.09
     - 4
     - the run at 3bd2978
   * - sky130A
     - calibrate
     - 8.9
     - 1.78
     - 4
     - measured calibration stages
   * - sky130A
     - verify
     - 18.2
     - 3.64
     - 4
     - estimated, playback not built
   * - sky130A
     - compare
     - 7.7
     - 1.54
     - 4
     - estimated
   * - ihp-sg13g2
     - characterise
     - 10.9
     - 2.18
     - 4
     - the run at 3bd2978
   * - ihp-sg13g2
     - calibrate
     - 18.6
     - 3.72
     - 4
     - bench_hold's transient by the resolution rule
   * - ihp-sg13g2
     - verify
     - 11.1
     - 2.21
     - 4
     - estimated, playback not built
   * - ihp-sg13g2
     - compare
     - 4.3
     - 0.87
     - 4
     - estimated

Every target of every kit now lies within its limit, so the two budget
rows of step 3 leave signoff/pending. The whole run comes to 90.1
core-hours. sky130A's verify lies 9 % under its limit on an estimate,
and step 5a times one playback arc-corner before step 6 relies on it. ihp-sg13g2's calibrate rests on bench_hold's
transient until step 6 runs it.


14.3 CI on two cores
--------------------

``.ci/run`` on a clean clone, pinned with ``taskset -c 0,1`` while the
rest of the machine stood idle, ended green in 31:59 at 4f127f7, 51:10 at
1.6 times, and in 30:30 at 5440db0 after the changes of the finding "CI
on two cores over its margin", 48:48 at 1.6 times, under the 50 minutes
of the architecture (section 10.3). The 89 jobs of the second run took
3,425 core-seconds, so ``make bench`` estimates 28:32 on two cores and
45:40 at 1.6 times. The calibration point took 186 core-seconds, its
check 81, the configuration signoff/ci_sky130_hot.toml with the planted
fault 153, the unit tests 93, the dry run of the fresh clone 19 and the
stale rows 5. Every signoff configuration ended SIGNOFF PASS. The first
two cuts of the plan stay taken, and the third and fourth concern
playback, which is not built.
