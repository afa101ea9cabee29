# imarga

imarga characterises sequential standard cells at the hot, slow and low-voltage corners that the sky130_fd_sc_hd and sg13g2_stdcell kits do not ship, and writes Liberty that OpenSTA and Yosys read. It is written in Tcl and drives ngspice in batch mode. Every number in its output comes from its own ngspice runs on the kit's transistor netlists and device models. On top of the nominal tables it applies the hold-margin method of Sequential Cell Hold Margin (section Proposed Solution), which arrives in later steps.

## 1. Commands

Two commands set up and run everything on a fresh machine of this project's kind. Both install or check their tools first.

| command | what it does |
|---|---|
| `make library` | the full run: every built cell at every built corner, its Liberty and the project's own checks |
| `make test` | what CI runs: unit tests, the CI sample, the project's checks, `signoff run` on every CI configuration, the accuracy report and the list of unmet figures |

`.ci/run` calls `make test` with an empty HOME.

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

`signoff` is the project's sign-off and imarga writes no check that it makes. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending.

The kits are read from `$PDK_ROOT` (sky130A, with its sky130_fd_sc_hd cells).

## 3. Built so far

The first step characterises sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80 and ss_150C_1v40. The Liberty of ss_150C_1v40 says in its library comment that the corner lies above 125 C, outside the range over which the device models were fitted. Everything of the specification that is not built yet stands on signoff/pending, which `make test` prints.

| output | path |
|---|---|
| Liberty, one per kit and corner | build/liberty/KIT/CORNER/imarga_KIT_CORNER.lib |
| committed CI samples | liberty/sky130A/ |
| run folders (deck, ngspice log, parsed results) | build/run/KIT/CORNER/CELL/STAGE/ |
| check reports | build/reports/KIT/... |
| committed accuracy report | reports/sky130A/accuracy.md |

## 4. Layout

| path | contents |
|---|---|
| bin/imarga | command line, one subcommand per stage |
| kits/ | one Tcl file per kit: models, sections, netlists, supplies, corners, grids |
| cells/ | one Tcl file per cell: pin roles, storage nodes, leakage states |
| decks/ | SPICE deck templates with their .control loops |
| tcl/imarga/ | the package |
| signoff/ | signoff configurations and the list of unmet figures |
| tests/ | tcltest files, tests/cases/ (inputs written here), tests/paths/ (the timed-path netlist and OpenSTA script) |
| doc/ | design_review.rst |
