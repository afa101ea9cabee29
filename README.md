# imarga

imarga characterises flops and latches at the hot, slow and low-voltage corners that the sky130_fd_sc_hd and sg13g2_stdcell kits do not ship, and writes Liberty that OpenSTA and Yosys read. It is written in Tcl and drives ngspice in batch mode on the kit's own netlists and device models, and applies the hold-margin method of Sequential Cell Hold Margin (section Proposed Solution) to the hold tables. doc/method.rst describes the method with its figures and runs.

## 1. Commands

Two commands set up and run everything on a fresh machine of this project's kind. Both install or check their tools first.

| command | what it does |
|---|---|
| `make library` | the full run: `make characterise`, then `make calibrate` |
| `make test` | what CI runs (`.ci/run`, with an empty HOME): unit tests, the CI sample, the checks, `signoff run` on every CI configuration and the list of unmet figures |

The full run is split into the targets below. Each is a chain of file targets that resumes where it stopped, takes KIT=NAME to run one kit alone, and starts from the files that the target before it committed, so it can start from a fresh clone.

| target | what it does |
|---|---|
| `make characterise` | every cell at every corner with every table, the checks, `signoff run` on the product configurations and the reports |
| `make calibrate` | the path Monte Carlo and the calibration and held-out points (`make calibration` runs the latter alone) |
| `make verify` | the proof of the margined libraries, which are not built yet, so it prints its rows of signoff/pending and fails |
| `make stale` | an imarga:stale row on signoff/pending for every committed hand-off file whose inputs have changed, run first by `make calibrate`, `make verify` and `make test` |
| `make rebuild KIT=NAME CELL=NAME ARCS="ARC..."` | the arcs of one cell searched again at every corner of the kit with the cell's checks, their timing groups taken into the committed product libraries, the cell's governing lines and, where the kit has them, its calibration and held-out rows into the committed tables; every other cell keeps what those files hold |
| `make bench` | stage costs, unit costs, the budget of every target and the CI estimate on two cores |

## 2. Tools

The tools below must be on PATH. Debian's packages are installed by `tests/tools.sh` where missing, and the others belong to the machine.

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib (Debian tcl8.6, tcllib) | imarga itself and its tests |
| ngspice | every simulation |
| sta (OpenSTA) | the timed-path check |
| yosys | the mapping check |
| signoff | the sign-off: each Liberty read in OpenSTA and Yosys, compared with the kit's tables and simulated again |
| make, git | job control, and the commit named in reports |
| GNU time (Debian time) | the time of every job, which `make bench` reads |

`signoff` is the project's sign-off and imarga writes no check that it makes. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending. The kits are read from `$PDK_ROOT`.

## 3. What is built

The cells and corners built so far are listed below. A corner above 125 C, the highest model temperature of each kit file, is extrapolated and its Liberty says so (doc/kits.rst).

| kit | cell | kind | outputs | corners |
|---|---|---|---|---|
| sky130A | sky130_fd_sc_hd__dfrtp_4 | flop, rising edge, clear | Q | tt_025C_1v80, ss_125C_1v60, ss_150C_1v40 |
| sky130A | sky130_fd_sc_hd__sdfxtp_1 | scan flop, SCD taken while SCE is high | Q | the same |
| sky130A | sky130_fd_sc_hd__dlxtp_1 | latch, transparent while GATE is high | Q | the same |
| ihp-sg13g2 | sg13g2_dfrbp_2 | flop, rising edge, clear | Q, Q_N | typ_1p20V_25C, slow_1p08V_125C, slow_1p08V_150C |
| ihp-sg13g2 | sg13g2_dlhq_1 | latch, transparent while GATE is high | Q | the same |

Every cell has delay, transition, capacitance, power, leakage and constraint tables (doc/method.rst, section 6 Grids). The method has its path traces, path Monte Carlo, calibration and held-out points. The fits, the margined Liberty, playback and the path closure stand on signoff/pending with every other part of the specification not built yet.

`make test` builds the CI sample below, so that CI ends within its hour on two cores. Every cell is built at its kit's reference corner, where the kit's own tables judge it. The sample's Liberty holds only what CI built, and signoff/ci_sky130.toml, ci_sky130_hot.toml and ci_sg13g2.toml judge it against the committed copy under liberty/. signoff/ci_sky130_hot.toml also plants tests/faults/calibration_failing_end.patch, which the check of the CI calibration point must catch.

| kit | corner | cells | constraints |
|---|---|---|---|
| sky130A | tt_025C_1v80 | all three | the product's search at the second decks' point of every arc |
| sky130A | ss_150C_1v40 | sky130_fd_sc_hd__dfrtp_4 | D hold tables, path Monte Carlo, one calibration point |
| ihp-sg13g2 | slow_1p08V_125C | both | as at tt_025C_1v80 |

## 4. Outputs

The outputs are listed below. KIT is the kit's name, with a hyphen turned into an underscore in Liberty file names.

| output | path |
|---|---|
| checked Liberty | build/liberty/KIT/CORNER/imarga_KIT_CORNER.lib |
| product Liberty, read by signoff | build/product/KIT/CORNER/imarga_KIT_CORNER.lib |
| committed product libraries and hand-off files | liberty/KIT/product/, liberty/KIT/imarga_KIT_hold_governing.txt and imarga_KIT_path_spreads.txt |
| committed CI samples | liberty/sky130A/, liberty/ihp-sg13g2/ |
| run folders (deck, ngspice log, parsed results) | build/run/KIT/CORNER/CELL/STAGE/ |
| check reports, miss lists and reports per configuration | build/reports/KIT/ |
| committed reports | reports/KIT/accuracy.md, constraints.md, bench.md (searches of one kit), calibration.csv, heldout.csv, calibration.md |
| bench report, written by `bin/imarga report bench` | reports/bench.md, from reports/budgets.txt and reports/ci_times.txt |

The repository holds bin/imarga (one subcommand per stage), kits/ and cells/ (one Tcl file per kit and per cell), decks/ (SPICE templates), tcl/imarga/ (the package), signoff/ (configurations and the list of unmet figures), tests/ and doc/.

## 5. Where each figure stands

The figures stand where the table below points.

| figure | where | run |
|---|---|---|
| nominal tables of the 9 sky130A cell-corners (latch setup and hold after both GATE histories, SCE's setup and hold in both states of D and SCD, pulse widths of both captured values, CLK's energy in every state of the cell and the other inputs' per state), unseen-point checks, pin energy bench, signoff, searches, governing lines | reports/sky130A/accuracy.md, constraints.md, bench.md, liberty/sky130A/product/, liberty/sky130A/imarga_sky130A_hold_governing.txt, doc/method.rst sections 2 Stimulus and 4 Criteria | `make characterise KIT=sky130A` at a99cfe8 |
| nominal tables of the 6 ihp-sg13g2 cell-corners, unseen-point checks, signoff, searches | reports/ihp-sg13g2/accuracy.md, constraints.md, bench.md, liberty/ihp-sg13g2/product/ | `make characterise` at 3bd2978 |
| calibration and held-out rows of sky130_fd_sc_hd__dlxtp_1 after both GATE histories | reports/sky130A/calibration.*, heldout.csv, doc/method.rst section 4 Criteria | `make rebuild KIT=sky130A CELL=sky130_fd_sc_hd__dlxtp_1 ARCS="setup hold"` at 75c9123 |
| setup and hold of sg13g2_dlhq_1 after both GATE histories, their unseen-point checks and governing lines | liberty/ihp-sg13g2/product/ (its setup_falling and hold_falling groups), reports/ihp-sg13g2/constraints_sg13g2_dlhq_1.md, liberty/ihp-sg13g2/imarga_ihp_sg13g2_hold_governing.txt | `make rebuild KIT=ihp-sg13g2 CELL=sg13g2_dlhq_1 ARCS="setup hold"` at 4aad899 |
| constraint searches with predicted brackets against those of step 2a | reports/KIT/search_comparison_*.md, doc/method.rst section 5.3 Predicted brackets before and after | 8dbc639 against 370ab7f |
| path spreads and their second simulation | liberty/KIT/imarga_KIT_path_spreads.txt, doc/method.rst section 7 Paths | `make calibrate` at 73bbd30 |
| calibration and held-out points of sky130A | reports/sky130A/calibration.*, heldout.csv, doc/method.rst sections 8 Calibration and 9 Held-out margin points | `make calibration KIT=sky130A` at 514f7bf |
| calibration and held-out points of ihp-sg13g2, fits, margins, playback | signoff/pending | not run yet |
| stage costs, budgets, CI estimate and CI times | reports/bench.md | `bin/imarga report bench` on the CI run of 7632fa1 (25:13 on two cores of a host on which the longest job took 652 s, against 728 s at e3f89dc, reports/ci_times.txt), with the earlier estimates and measured runs of reports/budgets.txt |
| pulse widths of both captured values, input energy per state and CLK's energy in every state in the CI sample of ihp-sg13g2, the stray-window case | doc/method.rst sections 2 Stimulus and 4 Criteria | the repairs after step 3, CLK's states from `make SAMPLE=ci` at 703d5dc |
| faults found and their guards | doc/design_review.rst, section 7 Faults found while building | steps 1a to 4a and the repairs after step 3 |
| everything not met or not built | signoff/pending, printed by `make test` | |

In `make characterise KIT=sky130A` at a99cfe8 every unseen-point check passed but the fall transition of RESET_B to Q of sky130_fd_sc_hd__dfrtp_4 at ss_125C_1v60 (6.78 %), so that cell is left out of the product library of that corner, and signoff/sky130.toml ended SIGNOFF OPEN with only that item, which stands on signoff/pending. The kit median is 4.55 % at tt_025C_1v80 (bound 10 %, extracted netlist). In `make characterise` at 3bd2978 signoff/sg13g2.toml ended SIGNOFF PASS, with kit medians of 2.84 % at typ_1p20V_25C and 3.07 % at slow_1p08V_125C (bound 25 %, plain netlist). The ihp-sg13g2 kit file has changed since, so that run's committed files stand stale on signoff/pending until step 6. They were written before the pulse widths took both captured values, the input energies their states and CLK its states with D different from Q, and have not been judged against those repairs, but for the pin energy bench, which found sg13g2_dfrbp_2's one CLK group 39 to 40 % short where D differs from Q (signoff/pending); the setup_falling and hold_falling groups of sg13g2_dlhq_1 were searched again after both GATE histories by `make rebuild` at 4aad899, and every unseen point of them passed.
