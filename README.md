# imarga

imarga characterises sequential standard cells at the hot, slow and low-voltage corners that the sky130_fd_sc_hd and sg13g2_stdcell kits do not ship, and writes Liberty that OpenSTA and Yosys read. It is written in Tcl and drives ngspice in batch mode. Every number in its output comes from its own ngspice runs on the kit's transistor netlists and device models. On top of the nominal tables it applies the hold-margin method of Sequential Cell Hold Margin (section Proposed Solution). The data and clock paths of every hold arc are traced and run in mismatch Monte Carlo, and the hold of the whole flop or latch is bisected in mismatch Monte Carlo at the calibration and held-out points. The fits and the margined Liberty arrive in later steps. doc/method.rst describes the method and gives its figures.

## 1. Commands

Two commands set up and run everything on a fresh machine of this project's kind. Both install or check their tools first.

| command | what it does |
|---|---|
| `make library` | the full run: `make characterise`, then `make calibrate` |
| `make test` | what CI runs: unit tests, the CI sample, the project's checks, `signoff run` on every CI configuration, the accuracy reports and the list of unmet figures |

`.ci/run` calls `make test` with an empty HOME. The full run is split into targets, each a chain of file targets that resumes where it stopped. Every target takes KIT=NAME and then runs for that kit alone. A later target starts from the files that an earlier one committed (the product libraries, the governing table, the path spreads and the calibration tables), so it can start from a fresh clone, and `make test` checks with `tests/fresh_clone.sh` that `make -n calibrate` and `make -n verify` on a fresh clone list no job of an earlier target.

| target | what it does |
|---|---|
| `make characterise` | every built cell at every built corner with every constraint table, its Liberty, the project's own checks, `signoff run` on the product configurations and the reports |
| `make calibrate` | the stages of the hold-margin method: the path Monte Carlo of every cell at every corner with the second simulation of its spread, the path spreads committed under liberty/KIT/, and the calibration and held-out points with their tables committed under reports/KIT/; the fits and the margined libraries are not built yet, so it then prints their rows of signoff/pending |
| `make calibration` | the calibration and held-out stages of `make calibrate` alone, from the committed hand-off files, and their tables |
| `make verify` | the proof of the margined libraries; none exists yet, so it prints its rows of signoff/pending and fails |
| `make stale` | compares every committed hand-off file with the input hashes it records, and writes an imarga:stale row on signoff/pending for each file whose kit file, cell file or deck templates have changed since; `make calibrate`, `make verify` and `make test` run it first |
| `make bench` | per stage the transients, ngspice sessions, wall time and core-seconds, the constraint searches' hit rate and transients per point, the unit costs of the method's simulations, the budget of each target and the CI estimate on two cores |

## 2. Tools

The tools below must be on PATH. Debian's packages are installed by `tests/tools.sh` where missing. The others belong to the machine.

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib (Debian tcl8.6, tcllib) | imarga itself and its tests |
| ngspice | every simulation |
| sta (OpenSTA) | the timed-path check |
| yosys | the mapping check |
| signoff | the project's sign-off: it reads each written Liberty in OpenSTA and Yosys, compares it with the kit's own tables and simulates it again |
| make, git | job control, and the commit named in reports |
| GNU time (Debian time) | the wall and processor time of every job, which `make bench` reads |

`signoff` is the project's sign-off and imarga writes no check that it makes. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending.

The kits are read from `$PDK_ROOT` (sky130A with its sky130_fd_sc_hd cells, ihp-sg13g2 with its sg13g2_stdcell cells and compiled device models).

## 3. Built so far

The cells and corners built so far are listed below. Everything of the specification that is not built yet stands on signoff/pending, which `make test` prints.

| kit | cell | kind | outputs | corners |
|---|---|---|---|---|
| sky130A | sky130_fd_sc_hd__dfrtp_4 | flop, rising edge, clear | Q | tt_025C_1v80, ss_125C_1v60, ss_150C_1v40 |
| sky130A | sky130_fd_sc_hd__sdfxtp_1 | scan flop, rising edge, SCD taken while SCE is high | Q | tt_025C_1v80, ss_125C_1v60, ss_150C_1v40 |
| sky130A | sky130_fd_sc_hd__dlxtp_1 | latch, transparent while GATE is high | Q | tt_025C_1v80, ss_125C_1v60, ss_150C_1v40 |
| ihp-sg13g2 | sg13g2_dfrbp_2 | flop, rising edge, clear | Q, Q_N | typ_1p20V_25C, slow_1p08V_125C, slow_1p08V_150C |
| ihp-sg13g2 | sg13g2_dlhq_1 | latch, transparent while GATE is high | Q | typ_1p20V_25C, slow_1p08V_125C, slow_1p08V_150C |

A corner above 125 C, the highest model temperature that each kit file names, is extrapolated, and its Liberty says so in its library comment. doc/kits.rst gives what each kit states of its model range, its sections with and without mismatch as the probe measured them, and its corners. sky130A is characterised on the netlist that `signoff extract` writes (Magic C-only extraction of the kit's layout), ihp-sg13g2 on the kit's own plain SPICE netlist with the compiled PSP models that the kit's .spiceinit loads. Units, thresholds and slew derating come from each kit's Liberty header (1mA and 1nW for sky130A, 1uA and 1pW for ihp-sg13g2).

The tables written so far are listed below.

| figure | Liberty groups | grid |
|---|---|---|
| clock to Q and Q_N, clear to Q, preset of Q_N | cell_rise, cell_fall, rise_transition, fall_transition | 7 slews by 7 loads |
| latch D to Q while GATE is high, GATE to Q on the opening edge | combinational (positive_unate) and rising_edge, the same four tables | 7 slews by 7 loads |
| pin capacitance, internal power, leakage | capacitance, internal_power, leakage_power per state | 7 slews |
| setup and hold of a flop's D | setup_rising, hold_rising, rise_constraint and fall_constraint | per cell and arc, see kits/ |
| setup and hold of the scan flop's D (when !SCE), SCD (when SCE) and SCE (when !D&SCD) | setup_rising, hold_rising, rise_constraint and fall_constraint | per cell and arc |
| setup and hold of a latch's D at GATE's closing edge | setup_falling, hold_falling, rise_constraint and fall_constraint | per cell and arc |
| recovery and removal of RESET_B | recovery_rising, removal_rising, rise_constraint | per cell and arc |
| pulse width of CLK high and low, RESET_B low, GATE high | min_pulse_width, rise_constraint (high) and fall_constraint (low) | per cell and arc |

Each output of a cell with Q and Q_N is timed in a session of its own, with the other output at the smallest load of the grid. The energy at that smallest load is common to both outputs, so each output's internal power table carries half of it. The clear is timed with the clock low and with the clock high, and the table takes the slower.

Constraints are found by bisection to 0.5 ps, with the number of halvings set by the width of the final bracket. A table is searched row by row along the constrained pin's slew, turning at each end, and each point's bracket comes from the points searched before it. The first point of a table starts from the kit file's bracket, and a point with fewer than two searched neighbours on its row or column from 100 ps around its nearest searched neighbour. Every other point starts from 16 ps around the value predicted by three searched neighbours, v(i-1, j) + v(i, j') - v(i-1, j') with j' the point before it on its row, or else by the line in slew through the two points before it on its row or column. An unseen point starts from 8 ps around the table's interpolated value. A bracket whose ends agree is widened away from the side they share to three times its width, at most four times, and the search then stops with the cell, arc, point and bracket. A widening costs transients but never changes the result. Each run starts from a checked state, with the output at the opposite value of the one to be captured. Push-out passes while clock-to-Q is at most 110 % of its reference delay, taken with the constrained edge 10 reference delays away. Pass-fail passes while every output ends within 10 % of vdd of its expected level, and for hold and removal never strays further from it. Removal and pulse width have pass-fail only. The written value is the larger of the two, and reports/KIT/constraints.md gives both per point with the one that governs.

The scan flop's clock-to-Q is timed through both inputs of its scan mux, and each table takes the slower. The setup and hold of D are searched with SCE low and those of SCD with SCE high, each with the other data pin at the opposite of the captured value, so that a select that took the wrong pin would capture the wrong value. The setup and hold of SCE are searched with D low and SCD high, so that SCE's rising edge captures a one and its falling edge a zero. Each of these arcs carries the state it was measured under as its `when` condition, and the writer stops when a condition is not the state of every table's stimulus at the clock edge. The kit's own library marks the scan pins the same way: nextstate_type data, scan_in and scan_enable on the pins, and a test_cell group with the flop seen without its mux. The other opposite state of SCE's arcs, D high and SCD low, is not searched.

A latch is checked at GATE's closing edge, so its constraints are setup_falling and hold_falling. Its setup takes push-out on the D to Q delay of the data edge, which starts while GATE is still high, and pass-fail. Its hold has pass-fail only, because Q does not switch when the hold is met: Q must keep the value it held when GATE closed and never stray more than 10 % of vdd toward the other rail. The latch's timing deck opens with GATE high and D low, times D to Q on both edges while GATE is high, then closes GATE, moves D and times GATE to Q on the opening edge for both values.

Two timed paths per kit chain only imarga's cells and compare OpenSTA, with the written Liberty, against the same chain in ngspice (bound 10 %): flop to flop, and flop to latch to flop. The latch chain runs twice, once with GATE high while the data passes (the latch's D to Q arc) and once with GATE opening after the data has arrived (its GATE to Q arc and its setup at the closing edge). Arrivals are compared at every corner, and the setup slacks of the second flop and of the latch where the Liberty has constraint tables.

Every table is checked between its points by direct ngspice or direct bisection at cell centres (bound 5 % or 2 ps). Each constraint arc of each cell has its own grid in kits/, placed where bilinear lookup needs points to stay within the bound. The tables of a flop at one corner took about an hour of one core (sky130A) or about two hours (ihp-sg13g2) with the search of step 2a, those of a latch 5 to 12 minutes, because a latch transient costs 0.05 to 0.09 s against 0.12 to 0.7 s for a flop. `make characterise` therefore builds the constraint tables at every corner and bisects the centre of every cell.

`make test` builds the CI sample below, so that CI ends within its hour on two cores. Every cell is built at its kit's reference corner, where the kit's own tables judge it, and sky130_fd_sc_hd__dfrtp_4 also at ss_150C_1v40, the corner at which CI runs the hold-margin method: the path runs of its clock path and of both data edges of D, the second simulation of their spread, and one calibration point of its D hold of rising data with its check (doc/method.rst, section 6). The unit tests trace every cell against its expected trace, and CI probes both kits.

| kit | corner | cells | constraint tables | constraints checked |
|---|---|---|---|---|
| sky130A | tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__sdfxtp_1, sky130_fd_sc_hd__dlxtp_1 | none | the product's search at the second decks' point of every arc, against those decks |
| sky130A | ss_150C_1v40 | sky130_fd_sc_hd__dfrtp_4 | D hold, both edges | bisection at the centre of the last cell of each table |
| ihp-sg13g2 | slow_1p08V_125C | sg13g2_dfrbp_2, sg13g2_dlhq_1 | none | as at tt_025C_1v80 |

The unseen points of the sample's delay and slew tables are likewise the centre of the last cell of each table, which lies off the grid in both axes and in the last interval. That is the second cut of the CI budget in the architecture (section 10.3), taken because the sample with every centre took 29 minutes on two cores of this machine and would take more than 50 on a host twice as slow. The first cut is taken too: CI's path runs draw 100 samples instead of 200, and the second simulation's rule takes the sample counts into account. The whole cell's run of the second simulation keeps its 200 samples.

A Liberty of the CI sample holds only the cells and tables that CI built, and `make characterise` builds all of them, so nothing that the sample leaves out stands on signoff/pending. The timed paths of the sample compare arrivals only, because none of its corners has setup tables. The flop-to-latch-to-flop path and the mapping need the latch, so they run at the reference corners. The CI sample's libraries are committed under liberty/, and each CI configuration compares them with the ones just built.

The figures of both kits, with the run that made them, are in reports/KIT/accuracy.md, reports/KIT/constraints.md and reports/KIT/bench.md, from `make characterise` at 3bd2978, which built the five cells at every corner of their kits (15 cell-corners) with every constraint table and every unseen centre. Its stages took 76,862 core-seconds. Every unseen-point check passed but one, the fall transition of RESET_B to Q of sky130_fd_sc_hd__dfrtp_4 at ss_125C_1v60 (6.78 % at the centre of the last slew interval), so that cell is left out of the product library of that corner and its present row stands on signoff/pending. signoff/sky130.toml ended SIGNOFF OPEN with only listed items and signoff/sg13g2.toml SIGNOFF PASS. The kit median against the kit's own tables is 4.55 % at tt_025C_1v80 with the three sky130A cells (bound 10 %, extracted netlist), 2.84 % at typ_1p20V_25C and 3.07 % at slow_1p08V_125C (bound 25 %, plain netlist). The product libraries of that run are committed under liberty/KIT/product/, each naming its run, with the governing criterion of every hold point in liberty/KIT/imarga_KIT_hold_governing.txt. reports/KIT/search_comparison_*.md compare the constraint tables of one flop per kit searched with the brackets of step 2a and with the predicted brackets (from step 2c). The calibration and held-out tables of sky130A come from `make calibration KIT=sky130A` at 514f7bf (doc/method.rst, section 5), and those of ihp-sg13g2 stand on signoff/pending until step 6 runs them.

Each check of one cell at one corner (unseen delay and slew points, unseen constraint points, second methods) writes its report whether it passes or misses. In `make characterise` a miss is recorded there and does not stop the run. The miss list of each corner, build/reports/KIT/CORNER/misses.txt, is read from those reports, and the product Liberty of the corner, build/product/KIT/CORNER/, is the checked Liberty of build/liberty/ less every cell that missed, with their misses named in a comment. A corner whose every cell missed has no product Liberty. `make present` then writes signoff/pending's rows under signoff's own keys, CONFIG:liberty:CELL/CORNER/present for a cell and CONFIG:liberty:CORNER/present for a corner, each with the measured errors from the miss list, and replaces the rows of the last run. No such row is written by hand. In `make test` every check must pass, so the product libraries of the CI sample hold every cell. The timed paths and the mapping stay hard checks in both.

`make characterise` ends with `signoff run` on the product configurations signoff/sky130.toml and signoff/sg13g2.toml, which judge every built cell at every built corner. `make test` runs one CI configuration per set of cells that share corners: signoff/ci_sky130.toml (the three sky130A cells at tt_025C_1v80), signoff/ci_sky130_hot.toml (the flop at ss_150C_1v40) and signoff/ci_sg13g2.toml (both ihp-sg13g2 cells at slow_1p08V_125C). signoff/ci_sky130_hot.toml also plants tests/faults/calibration_failing_end.patch, which stores each sample's hold at the failing end of its bracket, and the check of the CI calibration point must miss.

| output | path |
|---|---|
| checked Liberty, one per kit and corner | build/liberty/KIT/CORNER/imarga_KIT_CORNER.lib (a hyphen of the kit's name becomes an underscore) |
| miss list of a corner | build/reports/KIT/CORNER/misses.txt |
| product Liberty, read by signoff | build/product/KIT/CORNER/imarga_KIT_CORNER.lib |
| committed product libraries of the full run, each naming its run | liberty/KIT/product/ |
| committed governing criterion of every hold point, read by later targets | liberty/KIT/imarga_KIT_hold_governing.txt |
| committed CI samples | liberty/sky130A/, liberty/ihp-sg13g2/ |
| run folders (deck, ngspice log, parsed results) | build/run/KIT/CORNER/CELL/STAGE/ |
| check reports | build/reports/KIT/... |
| accuracy and constraint reports, one per configuration, named for its cells when it holds some of the kit's | build/reports/KIT/accuracy*.md, build/reports/KIT/constraints*.md |
| committed accuracy reports | reports/KIT/accuracy.md |
| committed constraint reports | reports/KIT/constraints.md |
| constraint searches of one kit | build/reports/KIT/bench.md |
| calibration and held-out stage of one arc-corner (every sample's hold, bracket ends and reference) | build/run/KIT/CORNER/CELL/calibration_EDGE/ and heldout_EDGE_BLOCK/results.tcl |
| committed calibration and held-out tables of the full run, read by the fits | reports/KIT/calibration.csv, reports/KIT/heldout.csv |
| short report of both tables in picoseconds | reports/KIT/calibration.md |
| CI calibration point and its check | build/run/sky130A/ss_150C_1v40/sky130_fd_sc_hd__dfrtp_4/calibration_point_rise/, build/reports/sky130A/ss_150C_1v40/sky130_fd_sc_hd__dfrtp_4/calibration_rise.txt |
| stages, unit costs, budget of every target and the CI estimate (`make bench`) | build/reports/bench.md, committed from the runs of step 4a as reports/bench.md |
| measured wall times of .ci/run, read by `make bench` | reports/ci_times.txt |

## 4. Hold-margin method

doc/method.rst describes the stages of the hold-margin method built so far, with their figures and the runs that made them: the path trace and the traces of the five cells, the path decks and the path Monte Carlo with the second simulation of its spread, the calibration and held-out points in full-flop Monte Carlo with their statistics, the CI check of a calibration point, and the input hashes of the committed hand-off files.

## 5. Layout

| path | contents |
|---|---|
| bin/imarga | command line, one subcommand per stage |
| kits/ | one Tcl file per kit: models, sections, netlists, supplies, corners, grids |
| cells/ | one Tcl file per cell: pin roles, storage nodes, leakage states |
| decks/ | SPICE deck templates with their .control loops |
| tcl/imarga/ | the package |
| signoff/ | signoff configurations and the list of unmet figures |
| tests/ | tcltest files, tests/cases/ (inputs written here, the expected traces under tests/cases/traces/), tests/paths/ (the timed-path netlists per kit and the OpenSTA scripts of the flop-to-flop and flop-to-latch-to-flop paths), tests/faults/ (deliberate test bugs, each a patch that a test or a signoff fault applies to a copy) |
| doc/ | method.rst, design_review.rst, kits.rst |
