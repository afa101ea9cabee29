=====================
imarga design review
=====================

1. Design
=========

The design review tests the plan of imarga against the cases in which it
would write a wrong library or pass a check wrongly, before each part is
built, and records the faults that the building of each step found. Every
row gives the failing case, the fix adopted and the test, check or run that
now guards it, so that a later change can be judged against the case it
must not reopen. A row whose part is not built yet names the step of the
order of work (architecture, section 12 Order of work) that covers it, and
every case that stays open stands on signoff/pending.

The plan was read five times, and each review has its table: the first
review of the architecture (R), a second review of its text alone (S), a
review of the revised plan (T), a review of the budgets recomputed after
step 2b (U) and a review of the calibration resolution after step 3 (V).
Section numbers in the review tables are those of the architecture. The
faults found while building are listed in section 7 (Faults found while
building). The method and its measured figures are given in the imarga
method, and the budgets and CI times in the bench report.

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
     - Rows taken only at the smallest and the largest slew pairs lie on
       one line, so data slew, clock slew and the constant are dependent
       and the five-term fit loses rank. The solve then returns huge slew
       factors without an error, and off-diagonal points receive absurd
       margins.
     - Calibration uses the four corners of the constraint grid on at
       least two cells and two corners per kit (section 5.3 Calibration).
       The fit scales its columns and stops on a singular-value ratio
       below 1e-6, on fewer than three points per term and on a negative
       or absurd margin (section 5.4 Fit).
     - Step 4, with a collinear set of rows that must stop the fit and a
       margin check at an off-diagonal point.
   * - R2
     - Push-out had no output edge in several arcs
     - High
     - On a passing hold at a latch's closing edge Q does not switch, so
       no GATE-to-Q push-out can be measured and the job stops. Removal
       (Q stays in reset) and samples that start in the captured state
       fail in the same way.
     - Each arc names the delay its push-out is measured on, removal and
       latch hold are judged by pass-fail only, and a known initial state
       is checked before every event. A missing output edge after a
       checked state counts as a failed criterion (section 4.3
       Constraints).
     - Step 1b for dfrtp_4. Removal and pulse width are searched by
       pass-fail alone, every run checks the output before its event, and
       constraint.test holds a run started in the captured state (which
       stops the job) and a missing output edge (which fails both
       criteria and is no error). The dlxtp_1 arcs followed in step 2b.
   * - R3
     - The channel-connected trace gave an empty data path
     - High
     - In dfrtp_4 the output of the D inverter (a_448_47) is also the
       source of the clocked transmission gate into a_543_47, so both fall
       into one channel-connected component that already takes clock
       nets, and the data path comes out empty instead of D, a_448_47,
       a_543_47. sdfxtp_1 and sg13g2_dfrbp_2 merge in the same way, and
       the path decks left side gates floating and loaded only the last
       net.
     - The trace follows devices and nets up to the clocked devices
       (section 5.1 Path tracing). Path decks hold side gates with ideal
       sources and load every path net with all the gates it drives
       (section 5.2 Path Monte Carlo).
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
       band is reported on its own line (section 5.4 Fit). Every Monte
       Carlo reference reports its standard error, held to a third of its
       bound, which for the margin class means 550 samples against a class
       bound of 10 % (section 8 Accuracy and checks). A clock path with no
       mismatch gives an unbounded closure ratio and is caught (section
       6.3 Deliberate fault), and a partial loss is not claimed.
     - Step 4 for the margin check and its sample count, step 5 for the
       closure check and the deliberate fault.
   * - R5
     - A playback of 50 or 200 clean samples does not show 3σ
     - Medium
     - Zero failures in 200 samples bound the failure rate at 1.5 %, about
       2.2σ and not 3σ. Per-point limits at a 0.27 % rate with no
       correction for the 378 points of a full run give about a 64 %
       chance of at least one false miss.
     - Binomial thresholds are computed in code for a 1 % false-miss rate
       over the run (Bonferroni), and the σ that the playback demonstrates
       is reported (section 6.1 Full-flop playback). The playback at two
       thirds of the margin first adopted here was replaced by the fix of
       S3.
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
       miss list of the run (section 9.1 Configurations). CI fails only on
       a row that waives an accuracy check (section 9.3 Unmet figures).
     - Step 1a in part (signoff/ci_sky130.toml holds only the cells and
       corners CI builds). Generated present rows since step 2d.
   * - R7
     - The CI sample and the full run overran their budgets
     - High
     - Calibration by full-flop bisection in CI, with two criteria and a
       4 ns bracket per sample, came to 45 to 94 minutes on two cores by
       itself, and six cell-corners with playback of both formulas to
       about 114 minutes. The scan-flop chain of the full run was 2.4
       hours at any core count.
     - Calibration runs in the full run only, with the governing criterion
       of each point (S1) on a bracket of the nominal hold ±6σ (about
       eight steps), with the grid points looped inside each sample
       (section 5.3 Calibration). CI refits the committed calibration
       table and plays back the path method only, jobs are split per
       cell, corner and hold edge, and the CI sample, its counts and both
       budgets are fixed (section 10.3 Budgets).
     - Step 1a in part, with a CI sample of one cell at two corners. Step
       6 in full, with ``make bench``.

3. Cases of the second review
=============================

A second review raised four further cases from the architecture's text
alone. Each case held when checked, its figures were recomputed and agree,
and it was fixed in the architecture. The cases are listed below with the
sections that state each fix.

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
     - Sections 4.3 Constraints, 5.3 Calibration, 5.5 Outputs and 6.1
       Full-flop playback, steps 1b, 4a and 5a
     - The dfrtp_4 hold at ss_150C_1v40 has a pass-fail mean of -148 ps
       and σ 22.6 ps, and push-out sets the table at -128 ps. If the
       nominal subtracted is the table value, the written hold is -80 ps,
       only 48 ps or 2.1σ beyond the push-out centre, so about 1.7 % of
       samples push clock-to-Q past 110 % while a pass-fail playback
       passes. If it is the pass-fail value, the written hold lands 20 ps
       late and a margin one third short still passes.
     - Each table point records its governing criterion. Calibration, the
       held-out points and playback judge every Monte Carlo sample at
       that point by that criterion alone, a push-out sample against its
       own reference delay, and a margin is measured from the nominal
       value found by the same criterion.
     - In part. Every constraint point records its governing criterion
       in reports/KIT/constraints.md (sky130A since step 1b, ihp-sg13g2
       since step 2a), and the calibration and held-out stages of step 4a
       read it. Playback is not built, so the case stands on
       signoff/pending as imarga:review:1.
   * - S2
     - The closure check needs a data-path delay that does not exist when
       hold passes
     - Sections 6.2 Path closure and 5.1 Path tracing, step 5b
     - At the margined hold a correct flop keeps its old value, so the
       clocked devices shut before the new value completes its transition
       at a_543_47, and the delay from D cannot be measured in nearly
       every sample. A failed measure stops the job (section 11 Errors
       and bad input). Ending the measurement at a_448_47 would leave the
       clocked devices out of the in-flop σ but not out of the path-deck
       σ, so missing mismatch in them could go unseen. The node qint of
       sg13g2_dlhq_1 behaves the same.
     - The data-path delay is taken on a separate data edge, applied
       earlier in the same transient while the clock holds the clocked
       devices open. The clock-path delay is still taken on the clock edge
       of the playback.
     - Not built yet, listed on signoff/pending as imarga:review:2.
   * - S3
     - Playback limits accept a 2.2σ margin as a 3σ margin
     - Section 6.1 Full-flop playback, step 5a, with the full-run counts
       of step 6
     - The 378 hold-table points of the full run were to be played twice.
       A 1 % false-miss rate over 756 tests sets the limits at 5 failures
       in 200 at the margined hold and 17 at two thirds. A 2.2σ margin
       fails 1.4 % of samples at the margined hold (about 3) and 7.1 % at
       two thirds (about 14), so a point passes both with a probability
       of about 0.63, and a margin 10 % short (2.7σ) is caught at one
       point with a probability of only about 0.2 %. Every added cell
       loosens the limits, and CI, with 50 samples and no two-thirds run,
       is weaker.
     - Each point is played at fractions 0, 1/2 and 1 of its margin. The
       demonstrated level 2·q(p1/2) − q(p0) is pooled per arc by inverse
       variance and gated at 3 less k standard errors, with k set for a
       1 % false-miss rate over the arcs, and the probability of catching
       a margin 10 % short is reported. The probabilities first stated
       with this fix assumed independent points and were corrected after
       T2.
     - Not built yet, listed on signoff/pending as imarga:review:3.
   * - S4
     - The full run needs more simulation than its budget allows
     - Sections 10.3 Budgets, 5.3 Calibration, 6.1 Full-flop playback and
       8 Accuracy and checks, steps 4 to 6
     - Ninety minutes on eight cores give 43,200 core-seconds. Playback
       takes 378 points × 200 samples × 3 (margined, two thirds, prior
       art), or 226,800 transients. The smallest allowed margin-check set
       (16 arc-corners, 2 points, 550 samples, 8 steps) takes 140,800, and
       calibration at 200 samples on the four grid corners 102,400. The
       470,000 transients cost 47,000 to 94,000 core-seconds at 0.1 to
       0.2 s each, before nominal tables, constraint searches, unseen
       points and path Monte Carlo, and each ``mc_source`` call adds
       0.3 s.
     - N_cal = 200 is stated. A sample's bisection starts from the result
       of its neighbouring point, and playback runs the earliest offset
       first and replays only the failing samples. The full run is split
       into ``make library`` and ``make verify``, and the budget is
       recomputed from the measurements of step 3 before step 4 starts.
     - In part. Step 4a's calibration brackets start from the neighbour's
       deviation and ``make bench`` costs the measured calibration stages.
       The playback order lands in step 5a, so the case stands on
       signoff/pending as imarga:review:4.

4. Findings of the review of the revised plan
=============================================

The revised plan, with the fixes of section 3 (Cases of the second
review), was reviewed once more for
faults at limits, errors and budgets. The five faults shown were each
checked against the architecture and fixed in it, and they are listed
below with the step that covers each.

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
       own tables the dfrtp_4 hold at tt moves from -36 ps to -485 ps
       along the data-slew axis, and the sg13g2_dfrbp_2 hold by 424 to
       514 ps. A bracket of ±2σ around the neighbour's result (σ about
       7.5 ps at tt, estimated) reaches at most about 225 ps after three
       widenings, so every sample would stop at its second point. The
       nominal search, seeded from its neighbour with no widening, fails
       in the same way.
     - A sample's bracket is centred on the nominal hold of its point plus
       the neighbour's deviation from nominal, and every bracket is
       doubled at most four times before the search fails. The nominal
       search starts from a bracket at least 100 ps wide (sections 4.3
       Constraints and 5.3 Calibration).
     - Step 1b for the nominal search, whose brackets step 2c replaced by
       the predicted ones of U4. A point without two searched neighbours
       on its row or column still starts from 100 ps around its nearest
       neighbour, and a bracket that never brackets after four widenings
       to three times its width stops with the cell, corner, arc, table,
       point and bracket (search.test, constraint.test). The sample
       brackets of calibration landed in step 4a.
   * - T2
     - Pooled playback levels treated points sharing a draw as independent
     - High
     - The nine points of an arc-corner were looped inside each sample and
       so saw the same 200 mismatch draws. With the hold correlated at
       about 0.8 between points, the pooled standard error is 0.09 to 0.10
       and not 0.055. An arc at exactly 3σ then misses falsely in about
       4 % of runs (46 % of full runs over 14 arcs), and a margin 10 %
       short is caught about half as often as stated.
     - The playback deck holds one flop instance per table point, so each
       draw gives every point its own mismatch, and every instance runs at
       each offset (sections 6.1 Full-flop playback and 10.3 Budgets).
     - Step 5a, with a check that the spread of the level across points
       matches its standard error. Not built yet, listed on
       signoff/pending under the playback stage.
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
       distribution (section 6.1 Full-flop playback). Calibration reports
       the skewness of each point with its standard error (section 5.3
       Calibration).
     - Step 5a for the row and column gates and the pooled count, with a
       planted margin short along one slew axis. The skewness has been
       reported since step 4a.
   * - T4
     - The budgets left out overheads, and CI stayed over its limit after
       the cut
     - High
     - The budget did not count ``mc_source`` per sample, the two
       bracket-end checks of each search or the own-reference runs of
       push-out samples. With them the CI sample takes about 70 minutes on
       two cores after its only cut, and ``make library`` about 2.03 hours
       on eight cores against 2 hours.
     - The budget counts every overhead, ``make library`` and
       ``make verify`` are each given 2.5 hours on eight cores, and four
       ordered cuts, each keeping every check, bring CI under 50 minutes
       on two cores (section 10.3 Budgets).
     - Step 6, with ``make bench``. Step 1b measured 17 to 23 transients
       per constraint point on grids of 90 to 110 points a table, above
       the estimate of section 10.3 Budgets, which the imarga:review:4
       row of signoff/pending notes.
   * - T5
     - A point with no failure at fraction 1/2 broke the pooled gate
     - Medium
     - The guard band, the largest calibration shortfall in ps, is mostly
       Monte Carlo noise (about 6 ps at the hot corners) and pushes tt
       points, where σ is 5 to 7.5 ps, to about 4σ. Such a point often
       has no failure at fraction 1/2 in 200 draws, so its variance is
       zero, its weight infinite, and the undecided gate fails the run.
     - Failure fractions are taken as (failures + 1/2)/(draws + 1), and
       the guard band counts only the part of a shortfall beyond two
       standard errors of its reference (sections 5.4 Fit and 6.1
       Full-flop playback).
     - Steps 4b and 5a, with a unit test of a zero count at fraction 1/2.
       Not built yet.

5. Findings of the review of the recomputed budgets
===================================================

The constraint grids grew to 90 to 121 points a table for the unseen check
to hold, so after step 2b the budgets were recomputed from measured costs,
playback moved to a fixed 3 by 3 subgrid of each hold table, the full run
was split into resumable targets, the constraint search gained predicted
brackets and the CI sample was planned again. One reviewer read the
revision, and the findings U1 to U5 are listed below.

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
       run has 57 path runs, costed at ``mc_source`` plus about 10 slews a
       sample with IHP at 2.5 times (7.5 core-hours). The held-out points
       count ``mc_source``, and each target has 4 hours on eight cores
       (section 10.3 Budgets).
     - Step 3: ``make bench`` measured the path deck per sample and slew
       on both kits, and the 57 runs at 73bbd30 took 1.66 core-hours.
   * - U2
     - One CI configuration could not hold cells at different corners
     - High
     - signoff judges every cell of a configuration at every corner. With
       both sky130A cells at tt_025C_1v80 and the flop alone at
       ss_150C_1v40, one configuration either looks for a latch that CI
       never builds at ss_150C_1v40, or leaves the hot library's hold
       tables unread by OpenSTA and uncompared by ``[[rebuilt]]``.
     - One CI configuration per set of cells that share corners (sections
       9.1 Configurations and 10.3 Budgets).
     - Step 2c: signoff/ci_sky130.toml (the sky130A cells at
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
       only playback stays at rising data (section 10.3 Budgets).
     - Step 2c built both D hold tables in CI and step 3 the path Monte
       Carlo of both data paths. The margined tables land in step 4b.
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
       and the transients per point (sections 4.3 Constraints and 10.3
       Budgets).
     - Step 2c. search.test holds the widths of each kind, the widening
       just inside and just past its third end, a bracket that never
       brackets after four widenings and the count of judged offsets from
       the final width. constraint.test holds the walk with its
       neighbour, row, column and plane brackets on exact values, a column
       line on an uneven axis, a one-column grid, the brackets of unseen
       points, and a prediction far off that widens and ends on the value
       found from a near one. The tables of both searches are compared in
       the imarga method, section 5.3 Predicted brackets before and after.
   * - U5
     - Characterisation figures below the slower costs, and the longest job
     - Medium
     - At the slower unit costs sky130A characterisation is about 10.7
       core-hours, not 9.8, and an IHP constraint job of two 11 by 11
       tables with unseen points runs for hours.
     - sky130A characterisation is costed at 11.0 core-hours with the
       latch at 1,000 s a corner, and the longest job, an IHP constraint
       stage of about 1.3 hours, bounds a target's wall time from below
       (section 10.3 Budgets).
     - ``make characterise`` measured at 741c772 (10 cell-corners) and at
       3bd2978 (15 cell-corners), with the time of each stage in the bench
       report.

6. Findings of the review of the calibration resolution
=======================================================

Step 3's bench put ``make calibrate`` at 4.7 hours on eight cores, so the
plan changed. A calibration bisection stops at a quarter of the path sigma
with Sheppard's correction, the held-out points draw 1,000 samples,
prior-art playback moved to a target of its own (``make compare``) and the
budget was recomputed from measured unit costs (sections 5.3 Calibration,
6.1 Full-flop playback and 10.3 Budgets). One reviewer read the revision,
and the findings V1 to V5 are listed below.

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
       draw, which the 2.5 runs a draw did not count (5.3 core-hours), and
       hosts run 1.3 to 1.6 times slower than the developers'.
     - The reference is a first capture in the playback transient, costed
       as one more run. Every target takes KIT=, and each kit's run must
       end within 4 hours on eight cores at 1.6 times the measured costs
       (sections 6.1 Full-flop playback and 10.3 Budgets).
     - Step 4a: ``make bench`` counts one reference run per push-out
       instance of every playback deck (from the committed governing
       tables), moves the prior art to ``make compare`` and prints every
       target's estimate per kit at 1.6 times (bench report at 914cb1d,
       whose estimates stand in reports/budgets.txt).
       Step 5a times one playback arc-corner.
   * - V2
     - The held-out gate failed sound formulas on sampling noise
     - High
     - 16 held-out points, each judged at 10 % with a reference standard
       error of 3.3 % (550 samples), fail a formula without error in
       4.2 % of runs and one 5 % off at every point in about 67 %.
     - 1,000 samples at every held-out point, with both figures computed
       by the code from the run's own standard errors (section 8 Accuracy
       and checks).
     - Step 4a: calibrate.test (2.5) gives 4.2 % and 67 % for 16 points at
       3.33 %, and reports/KIT/calibration.md prints both figures for the
       run's own standard errors. The gate itself follows in step 4b.
   * - V3
     - The second simulation of the bisection could not fail, or could
       not decide
     - Medium
     - Offsets spaced by the resolution replay the bracket's own ends, so
       a value stored at a bracket end, a margin measured from the other
       edge's nominal or a factor of 2 in sigma pass.
     - Offsets a quarter of the final bracket apart in a session that
       draws the same mismatch, the plain section's nominal within 1 ps
       of CI's table, and the point's mean and sigma against the committed
       row within three combined standard errors (section 5.3
       Calibration).
     - Step 4a: ``bin/imarga check calibration`` on the CI point, with
       tests/faults/calibration_failing_end.patch planted by
       signoff/ci_sky130_hot.toml. Step 4a raised the point to 64 samples
       and the replay to eight samples (faults 4a-1 and 4a-2 of section
       7, Faults found while building).
   * - V4
     - ``make compare`` would not draw the same mismatch
     - Medium
     - Seeds came from the job's name, and the compare and verify jobs
       have different names, so their draws would differ unnoticed.
     - The playback seed comes from the arc-corner deck's name, and
       compare reuses verify's reference delays, measures every tenth draw
       again and stops on a difference above 0.01 ps (sections 6.1
       Full-flop playback and 10.2 Jobs).
     - Step 5a. Not built yet, and the playback rows stand on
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
       imarga:stale row, and CI runs ``make -n calibrate`` and
       ``make -n verify`` on a fresh clone (section 10.3 Budgets).
     - Step 4a: tcl/imarga/handoff.tcl with handoff.test (an edited copy
       of the kit file writes the stale row), ``make stale`` in
       ``make test``, ``make calibrate`` and ``make verify``, and
       tests/fresh_clone.sh in ``make test``.

7. Faults found while building
==============================

The faults below were found while steps 1a to 4a and the repairs after
step 3 (Id 3r) were built, by their
tests, checks, runs and probes, and were fixed in the step that found them
unless the row says otherwise. A fault is serious where it wrote, or would
have written, a wrong number into a library or report or let a check pass
wrongly, moderate where it stopped a job or weakened a check, and minor
where it cost time alone. The Id names the step. Two refactors were proved
by running again: the timed-path checks split into five files in step 3
wrote byte-identical reports (apart from wall-clock seconds) for sky130A
at tt_025C_1v80 and ss_150C_1v40 and ihp-sg13g2 at slow_1p08V_125C, and
after the merged timing procedure of step 2d both timing stages of sky130A
at tt_025C_1v80 and all six checked libraries came out identical to the
CI run at 1393cd7.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1a-1
     - At 0.33 pF Q was still moving when the quiet window before the next
       event began, so its current was taken as leakage. Q's rise_power
       related to CLK came out at -0.167 pJ (tt_025C_1v80) and -0.081 pJ
       (ss_150C_1v40).
     - serious
     - Settle times of 8, 12 and 16 ns per corner, and a point is void
       unless Q lies within 1 % of vdd of its rail when each quiet window
       starts.
     - measure.test (the settled tolerance just inside and just past 1 %)
   * - 1a-2
     - RESET_B had a rise_power only and its fall energy sat inside the
       clear arc, so a reset pulse that leaves Q alone was booked at about
       -6 fJ.
     - serious
     - A quiet RESET_B fall is simulated, written as the pin's fall_power
       and taken out of the clear arc's energy.
     - liberty.test
   * - 1a-3
     - The leakage second method averaged the supply current over tens of
       nanoseconds and read about 100 times the operating point, because
       stacked internal nodes settle through leakage alone.
     - moderate
     - Each state is held for 500 us and the last fifth averaged, which
       agrees with the operating point within 1 %.
     - none of its own, because the fixed deck is itself the check that
       CI runs
   * - 1a-4
     - With reltol at 1e-6 the twelve-state leakage operating point failed
       gmin and source stepping, and ngspice fell back to a transient
       operating point with 0.5 mA in two states.
     - serious
     - The leakage deck keeps the default reltol, and a log that reports
       failed source stepping voids the session.
     - ngspice.test 9
   * - 1a-5
     - The pattern for ngspice's error lines used ``\b``, a backspace in
       Tcl's regular expressions, so no error line matched.
     - serious
     - The pattern uses ``\y``.
     - ngspice.test 4
   * - 1a-6
     - With an ideal clock, set_input_transition on the clock port did not
       reach the register pins, so OpenSTA timed the path at zero clock
       slew, 8.6 % early.
     - serious
     - The timed-path script also sets the clock transition.
     - the timed-path check, which fails unless OpenSTA reports the
       intended slew at ff1/CLK
   * - 1a-7
     - The make rules did not depend on the package's code, so a fixed
       measurement could leave old tables in place.
     - moderate
     - Every stage and check depended on the package's code (narrowed by
       2d-4).
     - none, because it is a Makefile dependency with no test of its own
   * - 1b-1
     - On the planned 3 by 3 constraint grid bilinear lookup missed 5 % or
       2 ps at 19 of 30 centres at tt_025C_1v80, worst a setup fall 31 ps
       off, 15.7 times its bound.
     - serious
     - Each arc has its own grid, placed from 9-point sweeps of every arc
       (imarga method, section 6 Grids).
     - the unseen constraint check, which fails CI on a miss
   * - 1b-2
     - A point costs about 18 transients, and 22 for recovery, so the
       tables of one cell at two corners took about 18,000 transients,
       several times the estimate for 3 by 3 grids.
     - moderate
     - CI built the constraint tables at one corner and bisects only the
       centre of the last cell of each table, and ``make library`` builds
       every table at every corner and every centre.
     - ``make bench`` (transients per point) and the CI time
   * - 1b-3
     - Joining the brackets of push-out and pass-fail made every recovery
       search about 1 ns wide, because its criteria lie up to 1 ns apart.
     - minor
     - The brackets are joined only where they overlap.
     - constraint.test
   * - 1b-4
     - Every edge of the initialising sequence cost about as much
       simulation as the event under test.
     - minor
     - One reset release for a low output, one clock pulse with D high for
       a high one, and the state still checked in every run.
     - none, because it saves time alone, and the state check of every
       run guards the state
   * - 1b-5
     - Nodesets on the storage nodes in place of a reset or clock sequence
       ran about three times faster but moved setup fall by 16 ps and hold
       fall by 7 ps at tt_025C_1v80.
     - moderate
     - Rejected. Every run keeps its sequence.
     - the second decks, with their own sequences and 8 ns of settling,
       which reproduce the values within 0.5 ps
   * - 2a-1
     - The IHP Liberty opens with a comment of several lines, so the
       header reader found no library group and stopped every job.
     - moderate
     - Comments are removed before the header is parsed.
     - header.test, with both kits' own headers
   * - 2a-2
     - The unit reader took any base unit after a prefix and only the
       first letter of the capacitance unit, so a current unit of 1nW or
       a capacitance unit of "pizza" gave a factor without an error.
     - serious
     - Each unit must carry the base of its quantity (s, V, A, W, F).
     - header.test
   * - 2a-3
     - At slow_1p08V_125C the leakage state with CLK and D high and Q low
       needed more than 100 Newton steps, gmin stepping settled the master
       latch with Q high, and the state check stopped the job.
     - moderate
     - 500 Newton steps, so every state converges without gmin stepping
       at the three corners.
     - the state check of the leakage stage
   * - 2a-4
     - Q's clock-to-Q at 100 fF fell by 5 % (567 ps to 538 ps at
       slow_1p08V_150C) when Q_N's load rose from 1 fF to 300 fF.
     - serious
     - Each output is swept in a session of its own with the other at the
       smallest load, and each carries half of the common energy.
     - signoff's arcs items of Q and Q_N, liberty.test
   * - 2a-5
     - signoff found RESET_B to Q 11 % slower than the table at
       slow_1p08V_125C (963 ps against 857 ps at a 1.75 ns slew), because
       the deck cleared with CLK low only.
     - serious
     - The clear is timed in both clock states and the table takes the
       slower, for both kits' flops.
     - signoff's arcs items
   * - 2a-6
     - ngspice prints a measure name of 19 characters or more as
       "name = value targ=...", which the parser read as a garbled value
       and stopped the timing job.
     - moderate
     - Measure names stay below 19 characters.
     - ngspice.test 7 (the parser's stop on a garbled value)
   * - 2a-7
     - A .spiceinit that names a missing OSDI file makes ngspice print an
       error and drop every PSP device as an unknown model.
     - moderate
     - Every osdi line is checked before a job starts, and the job stops
       naming the kit and the file.
     - kit.test, badinput.test
   * - 2a-8
     - An IHP timing transient took 4.7 s at slow_1p08V_150C with a 50 ps
       step limit, twice that of sky130A.
     - minor
     - The IHP kit allows 200 ps steps (clock-to-Q moved less than 0.01 %,
       its slew 0.2 %).
     - the unseen-point check and signoff's arcs items
   * - 2a-9
     - The IHP supply port VDD becomes a node vector vdd in every plot,
       which ngspice looks up first, so the second decks' control
       variable vdd turned into a waveform and the hold measure of the
       setup and hold deck failed at slow_1p08V_125C.
     - moderate
     - The control variable is named rail in every deck.
     - the second simulations of sg13g2_dfrbp_2 in CI
   * - 2a-10
     - The IHP constraint tables need 9 to 11 slews per axis at 11 to 19
       transients of 0.35 to 0.7 s a point, and a corner's tables took
       7,000 to 7,300 core-seconds and their unseen centres 5,500 to
       5,700, against 2,300 to 2,500 and 1,600 to 2,100 for
       sky130_fd_sc_hd__dfrtp_4.
     - minor
     - ``make library`` builds the 11 by 11 tables at every corner. CI
       builds none and runs the product's search at the second decks'
       point alone (the point stages).
     - the point stages against the second decks in CI
   * - 2b-1
     - The constraint arcs, their stimulus, the unseen-point tables and
       the Liberty writer named the flop's arcs only, so a latch would
       have been searched at a rising clock edge with recovery and
       removal.
     - serious
     - Each cell names a template, which chooses its arcs, decks,
       unseen-point tables and writer.
     - constraint.test, liberty.test and tests/cases/one_latch.lib
   * - 2b-2
     - At GATE's closing edge Q does not switch when the hold is met, so
       the latch's hold has no delay for push-out.
     - moderate
     - The latch's hold is judged by pass-fail alone.
     - constraint.test
   * - 2b-3
     - A timing deck whose GATE closes before D's first edge still gave a
       D to Q figure, the delay to GATE's next opening.
     - serious
     - Q's level is checked before every event, and the stage stops.
     - measure.test with tests/faults/latch_closed_before_data.patch
   * - 2b-4
     - The latches' rise transition reaches the largest slew near
       0.084 pF (sky130A) and 0.405 pF (ihp-sg13g2), against 0.33 and
       0.81 pF for the flops, so the flops' loads would run past it.
     - moderate
     - Each cell has its own load grid up to that load.
     - the unseen-point check and signoff's arcs items
   * - 2b-5
     - On the flop's grid the latch's setup and hold fall centres reached
       1.00 and 0.98 of the bound at ss_150C_1v40 and 0.95 and 0.94 at
       slow_1p08V_125C, and the IHP latch 0.88 and 0.81 at typ_1p20V_25C.
     - serious
     - GATE's axis gains 0.27 and 0.44 ns, and 0.15 ns for the IHP latch,
       which brings every worst centre to 0.67 of its bound or less.
     - the unseen constraint check
   * - 2b-6
     - With GATE low and no initial state, ngspice settled the latch's
       storage nodes near 0.8 V in the operating point of the second
       capacitance deck.
     - moderate
     - Nodesets for Q low, and Q's level checked in an operating point
       before the AC sweep.
     - crosscheck.test
   * - 2b-7
     - The CI sample of 8 cell-corners at 3c4b85c ended in 27:49 on two
       cores (2,667 core-seconds of stages, 546 of them the latches' and
       433 the latches' at the reference corners). The stages of later
       steps, costed from the full run's unit costs on hold tables of 90
       and 121 points, added 240 core-seconds of path Monte Carlo, 22,110
       of playback and closure (211 points at 104.8 s, a lower bound),
       2,160 of held-out margin and 240 of margined signoff, about 234
       minutes on two cores, and 128 after the four planned cuts (which
       save 5, 9, 0 and 92 minutes).
     - moderate
     - The CI sample was planned again (section 5, Findings of the
       review of the recomputed budgets). The first cut was not
       taken, because it would have removed the latches' only constraint
       tables from CI while leaving the estimate far above the hour.
     - the CI estimate of the bench report
   * - 2c-1
     - A bracket whose ends agreed was moved by twice its width, so its
       reach grew as 2, 4, 8 and 16 widths against 3, 9, 27 and 81, and a
       16 ps prediction 150 ps off needed three widenings instead of two.
     - minor
     - Each widening moves the bracket to three times its width beside the
       shared end, and the halvings follow the final width.
     - search.test (a flip just inside and just past the end of the third
       widening, and the judged offsets of one widening)
   * - 2c-2
     - In the first two-core CI run of the new sample make filled both job
       slots with IHP stages while the netlists were made, and started
       the longest stage, the D hold tables of sky130_fd_sc_hd__dfrtp_4 at
       ss_150C_1v40, last.
     - minor
     - The netlists are made in a step of their own, and every constraint
       table heads the checks, those of ihp-sg13g2 first.
     - the two-core CI time of each step
   * - 2c-3
     - One recipe ran every signoff configuration after the last library
       of the sample, so those of the reference corners waited for the
       hold tables at ss_150C_1v40.
     - minor
     - Each configuration is a target of its own on its own libraries.
     - none, because it is a Makefile dependency seen only in the CI time
   * - 2c-4
     - The CI library of ss_150C_1v40 holds the flop alone, so
       tests/cases/small_design.v, which holds a latch, cannot map onto
       it and the flop-to-latch-to-flop path cannot be built.
     - moderate
     - The mapping and the latch path run only where the kit's latch is
       built beside its flop, and the accuracy report says so.
     - the accuracy report of signoff/ci_sky130_hot.toml in every CI run
   * - 2c-5
     - A CI library with the hold tables alone, or with no constraint
       tables, read like a product library with checks missing.
     - moderate
     - The library comment names the constraint timing types it holds,
       and the generator line the arcs asked for.
     - liberty.test 22
   * - 2c-6
     - A stage killed inside its ngspice session, or an output left under
       its temporary name, could be taken as a complete result by make or
       by the Liberty writer.
     - moderate
     - Outputs are written under a temporary name and renamed when
       complete.
     - badinput.test 15 and 16
   * - 2c-7
     - The recovery of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80 missed by
       2.00 ps at the centre (0.1487, 0.8287), 1.00 of its bound (0.97 in
       step 2a), and stopped ``make characterise`` at 370ab7f after 97:41.
     - serious
     - CLK's axis of the recovery grid gains 0.15 ns.
     - the unseen constraint check of ``make characterise``
   * - 2c-8
     - The stray window of pass-fail opens on the band edge, where ngspice
       returned the value at the window's first point (108.2 mV against a
       band of 108 mV), so sg13g2_dfrbp_2's hold at slow_1p08V_150C,
       rising data at (0.01, 2.0), got -518.2 ps for pass-fail in step 2a
       and -542.4 ps in step 2c, against a boundary between -544 and
       -542 ps. Push-out governs there, and no written value of the
       compared tables moved by more than 0.48 ps.
     - serious
     - Fixed in the repairs after step 3: the window opens one print step
       after the crossing and the band is compared exactly. The case
       passes (27.6, 27.4 and 27.1 mV), and the point gives -542.1 ps for
       pass-fail. The product libraries take it when step 6 runs them
       again.
     - tests/cases/constraint/stray_window.tcl (``make checks``),
       constraint-3.14.1
   * - 2c-9
     - Only 0 to 29 % of the pulse-width predictions bracketed without
       widening, because the width grows faster than the line through
       the two points before.
     - minor
     - Kept, because a widening ends on the same value and the pulse widths
       took 10.0 to 10.3 transients a point against 11.1 to 12.1 before.
     - none, because it costs time alone, which ``make bench`` reports
   * - 2c-10
     - CI at 370ab7f ended in 29:05 on two cores (stages 2,651 core-seconds,
       876 of them the D hold tables at ss_150C_1v40 and 603 the unseen
       delay and slew points), about 58 minutes on a host twice as slow,
       past the 50 minutes of the plan.
     - moderate
     - The second cut is taken, so the unseen delay and slew points of the
       sample are the centre of the last cell of each table.
     - the CI time of each step and the CI estimate of the bench report
   * - 2d-1
     - The scan flop's measure qi_scan_enable_rise has 19 characters, was
       printed as "name = value from=... to=..." and refused by the parser.
     - minor
     - The scan pins' charges go by short measure names.
     - ngspice.test 7 (the parser's refusal of a garbled value)
   * - 2d-2
     - Yosys's dfflibmap skips sky130_fd_sc_hd__sdfxtp_1, whose next_state
       does not contain its ff output, and says so only under ``debug``.
       The capture flop without reset of tests/cases/small_design.v lands
       on sky130_fd_sc_hd__dfrtp_4 with RESET_B tied high.
     - moderate
     - None is possible in the library. The mapping check runs dfflibmap
       under ``debug`` and names every sequential cell left without an
       instance, with Yosys's reason.
     - mapping.test 1.5 to 1.8, 2.12, 3.8 and 4.8
   * - 2d-3
     - session.test 4 failed once under load, because a stand-in that exits
       after its first line may end before the batch's marker, so the job
       stops at the write instead of at the read.
     - minor
     - Both stop the job and name the session, and the test accepts
       either message.
     - session.test 4
   * - 2d-4
     - Every stage result and Liberty hung on every file of the package, so
       a change to a check or report rebuilt every table of both kits.
     - minor
     - Stage results and the checked Liberty hang on the code that
       measures and writes them, and checks, miss lists and reports on all
       of it.
     - none, because it is a Makefile dependency with no test of its own
   * - 2d-5
     - The checks read the Liberty that holds every cell, so a cell that
       missed had to stay in the library that signoff reads.
     - serious
     - The product library is the checked Liberty less every cell of the
       corner's miss list, and signoff and the committed copies read it.
     - misses.test 5.1 (a delay planted 6 % off)
   * - 2d-6
     - The scan deck put the holds of SCD and of SCE's falling edge 0.98 to
       1.95 ps more negative than the product's search at tt_025C_1v80,
       because it sets the input 7 ns before the clock edge and the
       product one constraint settle time (1 ns). At ss_150C_1v40, 2 ns
       against 8 ns moved SCD's hold fall by 4.4 ps (-252.9 to -257.3 ps)
       and SCE's by 3.4 ps.
     - moderate
     - None. The product's value is the more pessimistic, an input that
       changed within the cycle is the usual case, and the difference lies
       within 5 % or 2 ps at every point compared.
     - the scan deck against the product's search at tt_025C_1v80 in
       every CI run
   * - 2d-7
     - The CLK low pulse width of sky130_fd_sc_hd__sdfxtp_1 is searched
       capturing a one only, and signoff finds the cell failing at
       193.6 ps, past the table's 184.4 ps at CLK slew 10 ps, when it
       captures a zero.
     - serious
     - Fixed in the repairs after step 3: every pulse width is searched
       capturing a one and a zero and the longer is written (413.2 ps
       against 401.0 ps at slew 0.3336 ns here). The row stays on
       signoff/pending until step 6 rebuilds the product library.
     - constraint-2.6.1 to 2.6.4, the second decks' cases of each captured
       value (``make checks``)
   * - 2d-8
     - The table's input energy of the scan flop is taken with CLK low,
       the costliest state, which signoff's side states leave out at some
       corners: 14.27 fJ against 34.27 fJ (SCD, ss_125C_1v60) and
       14.17 fJ against 21.68 fJ (D, ss_150C_1v40), while elsewhere they
       reach the table within 0.2 %.
     - moderate
     - Fixed in the repairs after step 3: each input pin's internal_power
       is written per ``when`` state from a run of its own where the
       states differ by more than 1.35 (section Power of doc/method.rst).
       The rows stay on signoff/pending until step 6 rebuilds the product
       libraries.
     - power-1.1 to 1.14, liberty-26 and 27
   * - 2d-9
     - The fall transition of RESET_B to Q of sky130_fd_sc_hd__dfrtp_4 at
       ss_125C_1v60 missed at the centres of the last slew interval by
       6.78 % and 5.63 % at the two lightest loads.
     - serious
     - The cell is left out of the product library of that corner. A slew
       between 0.6522 and 1.5 ns would close it, and changes every sky130A
       stage.
     - open, on signoff/pending (present row generated from the miss
       list)
   * - 2d-10
     - The accuracy report refused a cell check that the full run had
       recorded as missed, and stopped ``make characterise`` until
       3bd2978.
     - moderate
     - The report shows a recorded miss, and refuses it where a pass is
       needed.
     - report.test 14
   * - 2d-11
     - CI at 1393cd7 ended in 28:17 on two cores with the scan flop (its
       stages 314 core-seconds, its scan deck 181), about 57 minutes on a
       host twice as slow, past the 50 minutes of the plan.
     - moderate
     - The second cut stays taken. The other three concern stages of
       steps 3 and 5, so the figure stood on signoff/pending until the
       budget of step 3.
     - the CI time of each step and the CI estimate of the bench report
   * - 3-1
     - A seed set with ``set rndseed`` in the run folder's .spiceinit gave
       other delay differences in every run of the same deck.
     - moderate
     - ``setseed`` is sent once, and ``mc_source`` opens every sample, the
       first included.
     - montecarlo.test 3.4 and 3.5, probe.test
   * - 3-2
     - ``setseed`` with a seed of 2^31 or more prints "Cannot use N as
       seed" and goes on with the generator as it stands.
     - moderate
     - Seeds are the CRC-32 of the job's name below 2^31, and the line is
       one of the session's fatal patterns.
     - montecarlo.test 3.4
   * - 3-3
     - ``mc_source`` kept every earlier circuit (about 3 MB of sky130A
       models a sample) and every transient its plot, so a path run
       reached 900 MB after 1,000 transients at 120 ms a transient
       against 24 ms.
     - moderate
     - ``remcirc`` before every later draw and ``destroy all`` before
       every transient keep a 300-sample session at 83 MB, with the same
       draws.
     - montecarlo.test 3.5
   * - 3-4
     - The first level check refused every net between the rails, and the
       stack node a_1217_47 of sky130_fd_sc_hd__dfrtp_4 lay at 1.006 V of
       1.40 V.
     - moderate
     - Only held gates must lie at a rail, and a path net clear of half of
       vdd.
     - montecarlo.test 1.6, 2.10 and 2.11
   * - 3-5
     - net4 and net7 of sg13g2_dlhq_1 (and a_465_369 and a_465_47 of
       sky130_fd_sc_hd__dlxtp_1) swing short of a rail, so their crossing
       of half of vdd was not certain in every sample.
     - moderate
     - A net is timed only where path devices of both kinds drive it, and
       the path's end always.
     - montecarlo.test 2.13
   * - 3-6
     - In SCD's path of sky130_fd_sc_hd__sdfxtp_1 the on device X2 joins
       the mux output to a_467_369, and a deck that tied its far side to
       its bulk rail would have pulled the mux output to vdd.
     - moderate
     - An on side device brings its far node into the deck until every
       branch ends in an off device, and one with a rail behind it stops
       the job.
     - montecarlo.test 1.7, 1.10 and 1.11
   * - 3-7
     - Path runs at tt_025C_1v80 stopped on a delay that was not positive
       (a_448_47 crossed half of vdd 16.9 ps before D reached its
       threshold at a 1.1676 ns slew).
     - moderate
     - A delay may be negative, and every crossing is searched from the
       start of the pin's ramp.
     - montecarlo.test 2.5
   * - 3-8
     - The second simulation compared sigmas alone, which the rising and
       falling data edges of sky130_fd_sc_hd__dfrtp_4 give within a factor
       of two at some slews, so a swapped edge would pass.
     - serious
     - The mean delay of every net must also lie within 0.10 in log of the
       cell's.
     - montecarlo.test 4.12 to 4.14
   * - 3-9
     - The bench at 2cadea7 put ``make calibrate`` at 4.7 hours on eight
       cores and ``make verify`` at 4.05 (3.96 in an earlier bench),
       against 4 hours.
     - moderate
     - The plan of section 6 (Findings of the review of the calibration
       resolution), with calibration at a quarter of
       the path sigma, the prior art in ``make compare`` and one kit a
       run.
     - the bench report at 914cb1d (its estimates in reports/budgets.txt),
       where every target of every kit lies
       within its limit, sky130A's verify 9 % under it on an estimate that
       step 5a times, and ihp-sg13g2's calibrate on bench_hold's transient
       until step 6 runs it
   * - 3-10
     - CI at 04ae578 ended in 23:26 on two cores (84 jobs, 2,688
       core-seconds, estimated at 22:24 and at 44:48 on a host twice as
       slow, 46:52 doubled), but a run of the sample on six loaded cores
       took 3,491 core-seconds, 58:11 on a host twice as slow.
     - minor
     - The first two cuts are taken (100 path samples, unseen delay and
       slew points at the last cell's centre), and the margin is claimed
       only for a machine that CI has to itself.
     - the CI time of each step and the CI estimate of the bench report
   * - 4a-1
     - At 8 samples against a row of 200, three combined standard errors
       fail a correct point in 5.6 % of runs and catch a sigma twice the
       row's in 2.2 %, and a fixed seed repeats a false miss.
     - serious
     - The CI point draws 64 samples (0.95 % and 99.85 %), about 3
       core-minutes more, and the check prints these figures.
     - calibrate.test 4.2 to 4.4
   * - 4a-2
     - A value stored at a bracket end escapes a test of the change's
       nearer offset in three quarters of the samples, so two replayed
       samples miss it in 56 % of runs.
     - serious
     - Both offsets around the change must lie within w/2 of the value,
       and eight samples are replayed (a chance of 1/256 to miss).
     - calibrate.test 3.2 to 3.6, and the fault planted by
       signoff/ci_sky130_hot.toml
   * - 4a-3
     - A held-out point of 1,000 samples at two points took about 1.5
       hours of one core at sky130A's costs and 3 at ihp-sg13g2's, which
       would bound ``make calibrate`` from below.
     - minor
     - Five blocks of 200 samples run side by side under seeds of their
       own, and the writer stops on two blocks that share a seed or differ
       in a point's inputs.
     - calibrate.test 5.4
   * - 4a-4
     - The product Liberty writes the IHP slew 2.0 as 2, and a string
       comparison with the kit file's grid refused every ihp-sg13g2 point.
     - moderate
     - Axes are compared as numbers, in the governing-table reader too.
     - calibrate.test 6.5 and 6.6
   * - 4a-5
     - The product libraries, governing tables and path spreads named
       their commit only, so a changed kit file went unnoticed.
     - moderate
     - They carry the hashes of their inputs, and eight imarga:stale rows
       stand until ``make characterise`` runs again in step 6.
     - handoff.test
   * - 4a-6
     - The input hashes leave out the device models, the netlists, the
       decks of the timed-path and second-method checks and the code, and
       ``make publish`` run alone after an input edit would record new
       hashes against old results.
     - moderate
     - Not fixed. The commit names the code, and step 6 runs every target
       again in order.
     - none, open and not on signoff/pending, because step 6 runs every
       target again
   * - 4a-7
     - ``make bench`` estimated CI on a host 2.0 times slower, while the
       hosts of this project differ by up to 1.6 times.
     - minor
     - The estimate takes 1.6 times, as the targets' limit does.
     - none, because it is a constant of the bench report
   * - 4a-8
     - CI at 4f127f7 took 31:59 on two cores, 51:10 at 1.6 times, against
       50 minutes. Its jobs summed to 3,454 core-seconds, and the rest was
       untimed (the unit tests alone on one core, the reports and six dry
       runs of the fresh clone).
     - moderate
     - The unit tests run beside the sample, one dry run judges each later
       target, the planted fault runs the replay alone, and every step is
       timed. At 5440db0 CI took 30:30, 48:48 at 1.6 times, and its 89
       jobs 3,425 core-seconds (the faulted configuration 153, the unit
       tests 93, the dry run 19 and the stale rows 5), every configuration
       ending SIGNOFF PASS.
     - the CI time of each step and the CI estimate of the bench report
       (28:32, and 45:40 at 1.6 times, at 5440db0)
   * - 3r-1
     - The power stage did not bring a pin to its rest level before its
       own states, so an edge could start at the level the pin already
       held: RESET_B's first edge rose from high, and SCE, left high by
       the states of D and SCD, gave its energies in the first run of
       sky130_fd_sc_hd__sdfxtp_1 at tt_025C_1v80 from edges that did not
       all move. No library was written from that run.
     - serious
     - Each pin is set to its rest level before its states, and its first
       measured edge moves away from that level.
     - power-1.2, power-1.3
   * - 3r-2
     - RESET_B's rise plus fall energy of sky130_fd_sc_hd__dfrtp_4 is
       -0.02, 0.04 and 0.03 fJ in its three states at tt_025C_1v80, and a
       sum at or below zero differs from any other, so three groups with
       ``when`` are written where one would do.
     - minor
     - Kept, because a factor can't judge sums that change sign, and the
       groups hold what was measured; signoff's arcs passed on them in the
       CI sample.
     - power-3.3
   * - 3r-3
     - CI at 420a803 took 32:59 on two cores, 52:46 at 1.6 times, against
       50 minutes: the input energies per state, the pulse widths of both
       captured values and their second decks added about 270
       core-seconds. ngspice's ``.lib`` read every section of sky130A's
       combined library in each session, about 10 s of each of some 70
       sessions.
     - moderate
     - Each deck's ``.lib`` line becomes the lines of its section, with
       results equal in every digit (doc/method.rst, section 1 Design);
       the CI calibration point and path runs start beside the longest
       table and the fresh clone's dry runs beside the sample; the latch's
       D->Q unit test replays the figures of CI's own second check. At
       5b349d8 CI took 32:36 on two cores, on a host that ran unchanged
       jobs 1.22 to 1.25 times slower than at 420a803, and at e3f89dc
       30:00, 48:00 at 1.6 times, with its 96 jobs at 3,448
       core-seconds, every configuration ending SIGNOFF PASS; on eight
       cores CI took 19:18 at 811ea83.
     - deck-7 to deck-10, and the CI time of each step in
       reports/ci_times.txt
   * - 3r-4
     - Latch runs started from an operating point; after a clocked history
       sky130_fd_sc_hd__dlxtp_1 needed -35.3 ps hold, library -44.0 ps
       (ss_150C_1v40, 1.5 ns slews).
     - serious
     - GATE low phase before each run; both histories searched.
     - latch_written_hold.tcl, constraint-2.6.5 to 2.6.8
   * - 3r-5
     - SCE's setup and hold searched with D low and SCD high only; with D
       high and SCD low sky130_fd_sc_hd__sdfxtp_1 needed 275.9 ps setup,
       library 147.9 ps (tt_025C_1v80, 0.01 ns slews).
     - serious
     - Both states searched; one arc without when holds the larger.
     - scan_enable_data_high.tcl, constraint-2.6.7.1, crosscheck-70.1
   * - 3r-6
     - sky130A product libraries predated the pulse and energy repairs;
       sky130_fd_sc_hd__dfrtp_4 needed 222.0 ps CLK low capturing zero,
       library 175.6 ps (tt_025C_1v80, 0.01 ns).
     - serious
     - Per-capture pulse grids; ``make characterise KIT=sky130A`` at
       b380421.
     - flop_clock_low_zero.tcl, check-22, constraint-9.1
   * - 3r-7
     - sky130_fd_sc_hd__dfrtp_4, RESET_B high, CLK falling with D high and
       Q low. No CLK group held, library 0 against 39.74 fJ
       (tt_025C_1v80).
     - serious
     - CLK measured in every state; arcs take out the holding group.
     - crosscheck-80.1, power-1.7 to 1.10, liberty-3.1
