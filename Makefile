# ==========================================================================
# Makefile  Jobs of the full run and of the CI sample
# ==========================================================================

SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c
MAKEFLAGS   += -j$(shell nproc) --no-print-directory
IMARGA      := bin/imarga

# Every job's wall and processor time is appended to a job file, which
# make bench reads: build/bench/jobs.txt for make test, emptied when it
# starts, and a file of its own for each target of the full run.
JOBS  ?= build/bench/jobs.txt
TIMED  = mkdir -p build/bench && /usr/bin/time -a -o $(JOBS) -f "%e %U %S $@"
timed  = mkdir -p build/bench && /usr/bin/time -a -o $(JOBS) -f "%e %U %S $(1)"
PDK_ROOT    ?= /opt/pdk
export PDK_ROOT

KITS   := sky130A ihp-sg13g2
SAMPLE ?= full

# KIT=NAME runs a target of the full run for one kit.
ifneq ($(KIT),)
ifeq ($(filter $(KIT),$(KITS)),)
$(error KIT is '$(KIT)', not one of $(KITS))
endif
KITS := $(KIT)
endif

# A transient of the ihp-sg13g2 flop costs about twice one of sky130A, so
# its constraint jobs are started first.
SLOWEST_FIRST := $(filter $(KITS),ihp-sg13g2 sky130A)

# Cells and corners of each kit in the full run. Every cell is built at
# every corner with every constraint table, whose centres are all
# bisected again, and the second methods run at one corner per kit.
CELLS_sky130A       := sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__dlxtp_1
FLOP_sky130A        := sky130_fd_sc_hd__dfrtp_4
LATCH_sky130A       := sky130_fd_sc_hd__dlxtp_1
CORNERS_sky130A     := tt_025C_1v80 ss_125C_1v60 ss_150C_1v40
SECOND_sky130A      := tt_025C_1v80

CELLS_ihp-sg13g2    := sg13g2_dfrbp_2 sg13g2_dlhq_1
FLOP_ihp-sg13g2     := sg13g2_dfrbp_2
LATCH_ihp-sg13g2    := sg13g2_dlhq_1
CORNERS_ihp-sg13g2  := typ_1p20V_25C slow_1p08V_125C slow_1p08V_150C
SECOND_ihp-sg13g2   := typ_1p20V_25C

UNSEEN_STAGE := unseen
CONFIGS      := sky130 sg13g2

# Path Monte Carlo runs every cell at every corner, N_path samples each,
# and the second simulation of the path spread runs each kit's flop at one
# point of its D hold at the kit's hottest corner.
PATH_SAMPLES := 200
MONTECARLO_AT = $(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(foreach x,$(call cells_at,$(k),$(c)),$(k)/$(c)/$(x))))
SPREAD_AT    := $(filter $(addsuffix /%,$(KITS)),sky130A/ss_150C_1v40/sky130_fd_sc_hd__dfrtp_4 ihp-sg13g2/slow_1p08V_150C/sg13g2_dfrbp_2)

# Calibration runs the D hold of each kit's flop and latch, both data
# edges, in full-flop Monte Carlo at the four corners of the grid at the
# reference corner and the hottest, and at the held-out points in five
# blocks at the hottest. CI runs one calibration point of the sky130A
# flop instead, with its check.
REFERENCE_sky130A    := tt_025C_1v80
HOTTEST_sky130A      := ss_150C_1v40
REFERENCE_ihp-sg13g2 := typ_1p20V_25C
HOTTEST_ihp-sg13g2   := slow_1p08V_150C
HELDOUT_BLOCKS       := 1 2 3 4 5
CALIBRATION_AT        = $(foreach k,$(KITS),$(foreach c,$(REFERENCE_$(k)) $(HOTTEST_$(k)),$(foreach x,$(FLOP_$(k)) $(LATCH_$(k)),$(k)/$(c)/$(x))))
HELDOUT_AT            = $(foreach k,$(KITS),$(foreach x,$(FLOP_$(k)) $(LATCH_$(k)),$(k)/$(HOTTEST_$(k))/$(x)))
CALIBRATION_POINT_AT :=

# The full run records a cell's missed check in its report, and the miss
# list of its corner leaves the cell out of the product Liberty. In CI
# every check must pass.
CHECKED := txt
RECORD  := -record

# The CI sample builds every cell at each kit's reference corner without
# constraint tables, where the product's search runs at the second decks'
# point of every arc, and sky130_fd_sc_hd__dfrtp_4 at ss_150C_1v40 with its
# D hold tables. Its unseen points are the centres of the last cell of
# every table, delay and slew too, which is the second cut of the CI
# budget in the architecture (section 10.3). A variable CELLS_KIT_CORNER
# or TABLES_KIT_CORNER narrows the cells or the arcs with tables of one
# corner.
ifeq ($(SAMPLE),ci)
CORNERS_sky130A                   := tt_025C_1v80 ss_150C_1v40
CELLS_sky130A_ss_150C_1v40        := sky130_fd_sc_hd__dfrtp_4
TABLES_sky130A_tt_025C_1v80       :=
TABLES_sky130A_ss_150C_1v40       := hold
CORNERS_ihp-sg13g2                := slow_1p08V_125C
TABLES_ihp-sg13g2_slow_1p08V_125C :=
SECOND_ihp-sg13g2                 := slow_1p08V_125C
UNSEEN_STAGE                      := unseen_last
CONFIGS                           := ci_sky130 ci_sky130_hot ci_sg13g2
CHECKED                           := pass
RECORD                            :=
MONTECARLO_AT                     := sky130A/ss_150C_1v40/sky130_fd_sc_hd__dfrtp_4
SPREAD_AT                         := sky130A/ss_150C_1v40/sky130_fd_sc_hd__dfrtp_4
PATH_SAMPLES                      := 100
CALIBRATION_AT                    :=
HELDOUT_AT                        :=
CALIBRATION_POINT_AT              := sky130A/ss_150C_1v40/sky130_fd_sc_hd__dfrtp_4
else ifneq ($(SAMPLE),full)
$(error SAMPLE is '$(SAMPLE)', not full or ci)
endif

# Kit and corners of each signoff configuration. The cells of a
# configuration are those of its first corner, and its corners share them.
CONFIG_sky130        := sky130A tt_025C_1v80 ss_125C_1v60 ss_150C_1v40
CONFIG_sg13g2        := ihp-sg13g2 typ_1p20V_25C slow_1p08V_125C slow_1p08V_150C
CONFIG_ci_sky130     := sky130A tt_025C_1v80
CONFIG_ci_sky130_hot := sky130A ss_150C_1v40
CONFIG_ci_sg13g2     := ihp-sg13g2 slow_1p08V_125C

# The calibration point's fault is planted in a copy of the CI build, so
# its configuration waits for the point and its check.
SIGNOFF_AFTER_ci_sky130_hot = $(CALIBRATION_CHECKS)

# Template of each cell, and the timing deck, constraint deck and
# constraint arcs of each template. Every arc is one job, as is each of
# its unseen-point and point jobs.
TEMPLATE_sky130_fd_sc_hd__dfrtp_4  := flop_clear
TEMPLATE_sky130_fd_sc_hd__sdfxtp_1 := flop_scan
TEMPLATE_sky130_fd_sc_hd__dlxtp_1 := latch
TEMPLATE_sg13g2_dfrbp_2           := flop_clear
TEMPLATE_sg13g2_dlhq_1            := latch

TIMING_DECK_flop_clear     := flop_clear
TIMING_DECK_flop_scan      := flop_scan
TIMING_DECK_latch          := latch
CONSTRAINT_DECK_flop_clear := flop_constraint
CONSTRAINT_DECK_flop_scan  := flop_scan_constraint
CONSTRAINT_DECK_latch      := latch_constraint
ARCS_flop_clear := setup hold recovery removal pulse_clock pulse_clear
ARCS_flop_scan  := setup hold scan_setup scan_hold enable_setup enable_hold pulse_clock
ARCS_latch      := setup hold pulse_clock

# Path runs of each template: the clock path, and the data path of every
# data pin of a hold arc for both data edges
PATH_RUNS_flop_clear := montecarlo_clock montecarlo_D_rise montecarlo_D_fall
PATH_RUNS_flop_scan  := montecarlo_clock montecarlo_D_rise montecarlo_D_fall montecarlo_SCD_rise \
                        montecarlo_SCD_fall montecarlo_SCE_rise montecarlo_SCE_fall
PATH_RUNS_latch      := montecarlo_clock montecarlo_D_rise montecarlo_D_fall

arcs            = $(ARCS_$(TEMPLATE_$(1)))
timing_deck     = decks/$(TIMING_DECK_$(TEMPLATE_$(1))).sp
constraint_deck = decks/$(CONSTRAINT_DECK_$(TEMPLATE_$(1))).sp

# Results are stale whenever the code that made them changes. A stage's
# results and the Liberty hang on the code that measures and writes them,
# so a change to a check leaves them standing. Checks, lists and reports
# hang on all of it.
CODE       := bin/imarga $(wildcard tcl/imarga/*.tcl)
STAGE_CODE := bin/imarga $(foreach f,pkgIndex util kit header netlist deck ngspice session search table measure constraint power check,tcl/imarga/$(f).tcl)
PATH_CODE  := $(STAGE_CODE) tcl/imarga/trace.tcl tcl/imarga/montecarlo.tcl
CALIBRATE_CODE := $(PATH_CODE) tcl/imarga/libread.tcl tcl/imarga/calibrate.tcl

run      = build/run/$(1)/$(2)/$(3)/$(4)/results.tcl
liberty  = build/liberty/$(1)/$(2)/imarga_$(subst -,_,$(1))_$(2).lib
reports  = build/reports/$(1)/$(2)
misses   = build/reports/$(1)/$(2)/misses.txt
product  = build/product/$(1)/$(2)/imarga_$(subst -,_,$(1))_$(2).lib

# Cells of a corner, the arcs of a cell with tables at a corner, the arcs
# with tables of any cell at a corner, and whether every arc of a cell has
# its table there. $(1) kit, $(2) corner, $(3) cell.
cells_at    = $(if $(filter undefined,$(origin CELLS_$(1)_$(2))),$(CELLS_$(1)),$(CELLS_$(1)_$(2)))
tables      = $(if $(filter undefined,$(origin TABLES_$(1)_$(2))),$(call arcs,$(3)),$(filter $(TABLES_$(1)_$(2)),$(call arcs,$(3))))
tables_at   = $(sort $(foreach x,$(call cells_at,$(1),$(2)),$(call tables,$(1),$(2),$(x))))
all_tables  = $(if $(filter-out $(call tables,$(1),$(2),$(3)),$(call arcs,$(3))),,yes)
has         = $(filter $(3),$(call cells_at,$(1),$(2)))

# The timed paths compare setup slacks only where the Liberty has the
# setup tables of every cell on them. The latch path and the mapping of
# tests/cases/small_design.v need the kit's latch beside its flop.
flop_mode   = $(if $(filter setup,$(call tables,$(1),$(2),$(FLOP_$(1)))),,arrival)
latch_mode  = $(if $(filter setup,$(call tables,$(1),$(2),$(FLOP_$(1)))),$(if $(filter setup,$(call tables,$(1),$(2),$(LATCH_$(1)))),,arrival),arrival)
with_latch  = $(and $(call has,$(1),$(2),$(FLOP_$(1))),$(call has,$(1),$(2),$(LATCH_$(1))))

# The netlist of a cell is the one that its kit file names: for sky130A
# the extraction that signoff writes, for ihp-sg13g2 the kit's own SPICE.
netlist  = $(subst {cell},$(2),$(subst $$PDK_ROOT,$(PDK_ROOT),$(shell sed -n 's/^ *netlist  *//p' kits/$(1).tcl)))

LIBERTIES := $(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(call liberty,$(k),$(c))))
UNSEEN    := $(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(foreach x,$(call cells_at,$(k),$(c)),$(call reports,$(k),$(c))/$(x)/$(UNSEEN_STAGE).$(CHECKED))))
SECOND    := $(foreach k,$(KITS),$(foreach c,$(SECOND_$(k)),$(foreach x,$(call cells_at,$(k),$(c)),$(call reports,$(k),$(c))/$(x)/second.$(CHECKED))))
PATHS     := $(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(if $(call has,$(k),$(c),$(FLOP_$(k))),$(call reports,$(k),$(c))/path.pass)))
LATCH_PATHS := $(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(if $(call with_latch,$(k),$(c)),$(call reports,$(k),$(c))/latch_path.pass)))
MAPPING   := $(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(if $(call with_latch,$(k),$(c)),$(call reports,$(k),$(c))/mapping.pass)))
UNSEEN_CONSTRAINTS := $(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(foreach x,$(call cells_at,$(k),$(c)),$(if $(call tables,$(k),$(c),$(x)),$(call reports,$(k),$(c))/$(x)/$(UNSEEN_STAGE)_constraints.$(CHECKED)))))
MISSES    := $(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(call misses,$(k),$(c))))
PROBES    := $(foreach k,$(KITS),build/reports/$(k)/probe.pass)

# Cases of single constraint transients, each of the kit it names
CASES     := $(foreach k,$(KITS),$(patsubst tests/cases/constraint/%.tcl,build/reports/cases/%.pass,$(shell grep -l '^kit  *$(k)$$' tests/cases/constraint/*.tcl)))

# Calibration stages, held-out blocks, the CI point and its check; an
# entry of CALIBRATION_AT, HELDOUT_AT or CALIBRATION_POINT_AT is
# kit/corner/cell.
CALIBRATION_RUNS   = $(foreach e,$(CALIBRATION_AT),$(foreach d,rise fall,build/run/$(e)/calibration_$(d)/results.tcl))
HELDOUT_RUNS       = $(foreach e,$(HELDOUT_AT),$(foreach d,rise fall,$(foreach b,$(HELDOUT_BLOCKS),build/run/$(e)/heldout_$(d)_$(b)/results.tcl)))
CALIBRATION_TABLES = $(foreach k,$(KITS),reports/$(k)/calibration.csv)
CALIBRATION_CHECKS = $(foreach e,$(CALIBRATION_POINT_AT),build/reports/$(e)/calibration_rise.pass)

# Path runs and spread checks; an entry of MONTECARLO_AT or SPREAD_AT is
# kit/corner/cell.
at_words   = $(subst /, ,$(1))
path_runs  = $(foreach e,$(MONTECARLO_AT),$(foreach r,$(PATH_RUNS_$(TEMPLATE_$(word 3,$(call at_words,$(e))))),build/run/$(e)/$(r)/results.tcl))
SPREADS    = $(foreach e,$(SPREAD_AT),build/reports/$(word 1,$(call at_words,$(e)))/$(word 2,$(call at_words,$(e)))/$(word 3,$(call at_words,$(e)))/spread.pass)

# Check reports of one cell at one corner. $(1) kit, $(2) corner, $(3) cell
cell_checks = $(UNSEEN_STAGE) $(if $(call tables,$(1),$(2),$(3)),$(UNSEEN_STAGE)_constraints) $(if $(filter $(2),$(SECOND_$(1))),second)

.PHONY: FORCE library characterise calibrate verify rebuild libraries test tools unit netlists checks montecarlo calibration calibration-point spreads present signoff pending report publish stale bench clean
.DELETE_ON_ERROR:

# ==========================================================================
# The two commands of the README
# ==========================================================================

library: tools
	$(MAKE) characterise
	$(MAKE) calibrate

# The extracted netlists come first, because make would otherwise fill
# the job slots with other stages while they are made and start the
# longest stage, a constraint table, late. The CI calibration point, which
# reads only committed files, and the path runs start beside that table,
# so that the chain from the table to its check and signoff ends early and
# the last jobs are short ones. The unit tests and the dry runs of a fresh
# clone run beside the sample.
test: tools
	@rm -f $(JOBS)
	$(MAKE) netlists
	$(MAKE) calibration-point montecarlo checks unit fresh-clone signoff SAMPLE=ci
	$(call timed,report) $(MAKE) report SAMPLE=ci
	$(call timed,stale) $(MAKE) stale
	$(MAKE) pending

# The dry runs judge the full run's targets, so they take none of the
# flags or variables (SAMPLE=ci) of the make that starts them.
.PHONY: fresh-clone
fresh-clone:
	$(call timed,fresh_clone) env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES -u SAMPLE bash tests/fresh_clone.sh

tools:
	@bash tests/tools.sh

# Some tests expand decks for the extracted cells, so the netlists come
# first.
unit: netlists
	$(TIMED) tclsh tests/all.tcl

# ==========================================================================
# Targets of the full run
# ==========================================================================

# characterise writes and checks the nominal libraries and ends with
# signoff on them. calibrate compares the committed hand-off files with
# their inputs, runs the path Monte Carlo of every cell at every corner
# with the second simulation of its spread and commits the spreads, runs
# the calibration and held-out points and commits their tables, then
# prints the rows of its stages that are not built yet. verify prints its
# rows and fails, because it has no margined library to prove.
characterise: tools
	$(MAKE) netlists JOBS=build/bench/characterise_jobs.txt
	$(MAKE) checks JOBS=build/bench/characterise_jobs.txt
	$(MAKE) present JOBS=build/bench/characterise_jobs.txt
	$(MAKE) signoff JOBS=build/bench/characterise_jobs.txt
	$(MAKE) report
	$(MAKE) publish

calibrate: tools
	$(MAKE) stale
	$(MAKE) netlists JOBS=build/bench/calibrate_jobs.txt
	$(MAKE) montecarlo JOBS=build/bench/calibrate_jobs.txt
	$(MAKE) spreads
	$(MAKE) calibration JOBS=build/bench/calibrate_jobs.txt
	@echo "calibrate: the fits and margined libraries are not built yet:"
	@grep -E '^imarga:(stage:(fit|margined_liberty)|check:margin_unseen|report:margin\.md) ' signoff/pending

# rebuild searches the constraint arcs ARCS of one cell CELL of KIT again
# at every corner of the kit with the cell's checks, and takes their
# timing groups into the committed product libraries, the cell's lines
# into the governing table and its calibration and held-out rows into the
# committed tables, where the kit has them. The constraint report of the
# cell is written beside the kit's. Every other cell keeps what the
# committed files hold.
REBUILD_JOBS := build/bench/rebuild_jobs.txt
rebuilt_calibration = $(if $(wildcard reports/$(KIT)/calibration.csv),$(foreach e,$(filter $(KIT)/%/$(CELL),$(CALIBRATION_AT)),$(foreach d,rise fall,build/run/$(e)/calibration_$(d)/results.tcl)) $(foreach e,$(filter $(KIT)/%/$(CELL),$(HELDOUT_AT)),$(foreach d,rise fall,$(foreach b,$(HELDOUT_BLOCKS),build/run/$(e)/heldout_$(d)_$(b)/results.tcl))))
rebuild: tools
	@test -n "$(KIT)" && test -n "$(CELL)" && test -n "$(ARCS)" || { echo "rebuild: KIT, CELL and ARCS are needed" >&2; exit 1; }
	$(MAKE) netlists JOBS=$(REBUILD_JOBS)
	$(MAKE) checks CELLS_$(KIT)=$(CELL) $(foreach c,$(CORNERS_$(KIT)),TABLES_$(KIT)_$(c)="$(ARCS)") JOBS=$(REBUILD_JOBS)
	$(IMARGA) publish arcs $(KIT) $(CELL) "$(ARCS)" $(CORNERS_$(KIT))
	$(if $(filter %hold,$(ARCS)),$(IMARGA) report governing -cells $(CELL) -arcs "$(ARCS)" $(KIT) $(CORNERS_$(KIT)))
	$(IMARGA) report constraints -cells $(CELL) -arcs "$(ARCS)" $(KIT) $(CORNERS_$(KIT))
	$(if $(strip $(rebuilt_calibration)),$(MAKE) $(rebuilt_calibration) JOBS=$(REBUILD_JOBS))
	$(if $(strip $(rebuilt_calibration)),$(IMARGA) report calibration -cells $(CELL) $(KIT))

verify: tools
	$(MAKE) stale
	@echo "verify: playback and the closure check are not built yet, so no margined library is proved:"
	@grep -E '^imarga:(stage:playback|check:path_closure) ' signoff/pending
	@false

libraries: $(LIBERTIES)

# The constraint tables are the longest stages, setup and hold the
# longest of them, so checks names them first and make starts them first.
FIRST  := $(foreach k,$(SLOWEST_FIRST),$(foreach g,setup hold scan_setup scan_hold enable_setup enable_hold recovery removal,$(foreach c,$(CORNERS_$(k)),$(foreach x,$(call cells_at,$(k),$(c)),$(foreach a,$(filter $(g),$(call tables,$(k),$(c),$(x))),$(call run,$(k),$(c),$(x),$(a)))))))
checks: $(FIRST) $(UNSEEN_CONSTRAINTS) $(UNSEEN) $(SECOND) $(PATHS) $(LATCH_PATHS) $(MAPPING) $(MISSES) $(PROBES) $(CASES)

# Path Monte Carlo and the second simulation of its spread
montecarlo: $(path_runs) $(SPREADS)

# Calibration and held-out points with their committed tables, and the
# CI point with its check
calibration: $(CALIBRATION_TABLES)
calibration-point: $(CALIBRATION_CHECKS)

# ==========================================================================
# Netlists
# ==========================================================================

build/extracted/%.spice:
	$(TIMED) signoff extract signoff/sky130.toml $* -j 1 --out build/signoff/extract/$*

netlists: $(foreach x,$(CELLS_sky130A),build/extracted/$(x).spice)

# ==========================================================================
# Stages
# ==========================================================================

# $(1) kit, $(2) corner, $(3) cell
define stage_rules
$(call run,$(1),$(2),$(3),timing): $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl $(call timing_deck,$(3)) $(STAGE_CODE)
	$$(TIMED) $(IMARGA) stage timing $(1) $(2) $(3)
$(call run,$(1),$(2),$(3),leakage): $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl decks/leakage.sp $(STAGE_CODE)
	$$(TIMED) $(IMARGA) stage leakage $(1) $(2) $(3)
$(call run,$(1),$(2),$(3),power): $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl $(call constraint_deck,$(3)) $(STAGE_CODE)
	$$(TIMED) $(IMARGA) stage power $(1) $(2) $(3)
$(call run,$(1),$(2),$(3),unseen): $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl $(call timing_deck,$(3)) $(STAGE_CODE)
	$$(TIMED) $(IMARGA) stage unseen $(1) $(2) $(3)
$(call run,$(1),$(2),$(3),unseen_last): $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl $(call timing_deck,$(3)) $(STAGE_CODE)
	$$(TIMED) $(IMARGA) stage unseen_last $(1) $(2) $(3)
$(call reports,$(1),$(2))/$(3)/unseen.$(CHECKED): $(call run,$(1),$(2),$(3),unseen) $(call liberty,$(1),$(2)) $(CODE)
	$$(TIMED) $(IMARGA) check unseen $(1) $(2) $(3) $(RECORD)
$(call reports,$(1),$(2))/$(3)/unseen_last.$(CHECKED): $(call run,$(1),$(2),$(3),unseen_last) $(call liberty,$(1),$(2)) $(CODE)
	$$(TIMED) $(IMARGA) check unseen_last $(1) $(2) $(3) $(RECORD)
$(call reports,$(1),$(2))/$(3)/second.$(CHECKED): $(call liberty,$(1),$(2)) $(foreach a,$(call arcs,$(3)),$(call run,$(1),$(2),$(3),$(if $(call all_tables,$(1),$(2),$(3)),,point_)$(a))) $(wildcard decks/capacitance_ac*.sp decks/leakage_transient*.sp tests/cases/*_second.sp) $(CODE)
	$$(TIMED) $(IMARGA) check second $(1) $(2) $(3) $(if $(call all_tables,$(1),$(2),$(3)),,point) $(RECORD)
$(call reports,$(1),$(2))/$(3)/$(UNSEEN_STAGE)_constraints.$(CHECKED): $(foreach a,$(call tables,$(1),$(2),$(3)),$(call run,$(1),$(2),$(3),$(UNSEEN_STAGE)_$(a))) $(call liberty,$(1),$(2)) $(CODE)
	$$(TIMED) $(IMARGA) check $(UNSEEN_STAGE)_constraints $(1) $(2) $(3) -arcs "$(call tables,$(1),$(2),$(3))" $(RECORD)
endef
$(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(foreach x,$(call cells_at,$(k),$(c)),$(eval $(call stage_rules,$(k),$(c),$(x))))))

# One job per constraint arc, and one per arc at the unseen points, which
# start from the arc's own table
define arc_rules
$(call run,$(1),$(2),$(3),$(4)): $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl $(call constraint_deck,$(3)) $(STAGE_CODE)
	$$(TIMED) $(IMARGA) stage $(4) $(1) $(2) $(3)
$(call run,$(1),$(2),$(3),unseen_$(4)): $(call run,$(1),$(2),$(3),$(4)) $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl $(call constraint_deck,$(3)) $(STAGE_CODE)
	$$(TIMED) $(IMARGA) stage unseen_$(4) $(1) $(2) $(3)
$(call run,$(1),$(2),$(3),unseen_last_$(4)): $(call run,$(1),$(2),$(3),$(4)) $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl $(call constraint_deck,$(3)) $(STAGE_CODE)
	$$(TIMED) $(IMARGA) stage unseen_last_$(4) $(1) $(2) $(3)
$(call run,$(1),$(2),$(3),point_$(4)): $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl $(call constraint_deck,$(3)) $(STAGE_CODE) tcl/imarga/crosscheck.tcl
	$$(TIMED) $(IMARGA) stage point_$(4) $(1) $(2) $(3)
endef
$(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(foreach x,$(call cells_at,$(k),$(c)),$(foreach a,$(call arcs,$(x)),$(eval $(call arc_rules,$(k),$(c),$(x),$(a)))))))

# Path runs of one cell at one corner, the whole cell's run at the point
# of the second simulation, and its check. $(1) kit, $(2) corner, $(3)
# cell, $(4) path run
define path_rules
$(call run,$(1),$(2),$(3),$(4)): $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl decks/path_clock.sp decks/path_data.sp decks/path_levels.sp $(PATH_CODE)
	$$(TIMED) $(IMARGA) stage $(4) $(1) $(2) $(3) $(PATH_SAMPLES)
endef
$(foreach e,$(MONTECARLO_AT),$(foreach r,$(PATH_RUNS_$(TEMPLATE_$(word 3,$(call at_words,$(e))))),$(eval $(call path_rules,$(word 1,$(call at_words,$(e))),$(word 2,$(call at_words,$(e))),$(word 3,$(call at_words,$(e))),$(r)))))

define spread_rules
$(call run,$(1),$(2),$(3),spread): $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl decks/path_spread.sp decks/path_levels.sp $(PATH_CODE)
	$$(TIMED) $(IMARGA) stage spread $(1) $(2) $(3)
$(call reports,$(1),$(2))/$(3)/spread.pass: $(call run,$(1),$(2),$(3),spread) $(call run,$(1),$(2),$(3),montecarlo_clock) $(call run,$(1),$(2),$(3),montecarlo_D_rise) $(CODE)
	$$(TIMED) $(IMARGA) check spread $(1) $(2) $(3)
endef
$(foreach e,$(SPREAD_AT),$(eval $(call spread_rules,$(word 1,$(call at_words,$(e))),$(word 2,$(call at_words,$(e))),$(word 3,$(call at_words,$(e))))))

# Calibration stages read the committed product Liberty, governing table
# and path spreads of their kit, which make spreads rewrites from the
# path runs before them. $(1) kit, $(2) corner, $(3) cell, $(4) stage
handoff_inputs = liberty/$(1)/product/imarga_$(subst -,_,$(1))_$(2).lib liberty/$(1)/imarga_$(subst -,_,$(1))_hold_governing.txt liberty/$(1)/imarga_$(subst -,_,$(1))_path_spreads.txt
define calibration_rules
$(call run,$(1),$(2),$(3),$(4)): $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl $(call constraint_deck,$(3)) $(call handoff_inputs,$(1),$(2)) $(CALIBRATE_CODE)
	$$(TIMED) $(IMARGA) stage $(4) $(1) $(2) $(3)
endef
$(foreach e,$(CALIBRATION_AT),$(foreach d,rise fall,$(eval $(call calibration_rules,$(word 1,$(call at_words,$(e))),$(word 2,$(call at_words,$(e))),$(word 3,$(call at_words,$(e))),calibration_$(d)))))
$(foreach e,$(HELDOUT_AT),$(foreach d,rise fall,$(foreach b,$(HELDOUT_BLOCKS),$(eval $(call calibration_rules,$(word 1,$(call at_words,$(e))),$(word 2,$(call at_words,$(e))),$(word 3,$(call at_words,$(e))),heldout_$(d)_$(b))))))
$(foreach e,$(CALIBRATION_POINT_AT),$(eval $(call calibration_rules,$(word 1,$(call at_words,$(e))),$(word 2,$(call at_words,$(e))),$(word 3,$(call at_words,$(e))),calibration_point_rise)))

# The committed tables of a kit, from all its calibration and held-out
# stages
define calibration_table_rules
reports/$(1)/calibration.csv: $(filter build/run/$(1)/%,$(CALIBRATION_RUNS) $(HELDOUT_RUNS)) $(CALIBRATE_CODE)
	$(IMARGA) report calibration $(1)
endef
$(foreach k,$(if $(CALIBRATION_AT),$(KITS)),$(eval $(call calibration_table_rules,$(k))))

# The CI point's check: the bisection simulated again, the nominal hold
# in the plain section against the table just built, and the committed
# calibration row
define calibration_check_rules
build/reports/$(1)/$(2)/$(3)/calibration_rise.pass: $(call run,$(1),$(2),$(3),calibration_point_rise) $(call run,$(1),$(2),$(3),hold) reports/$(1)/calibration.csv $(CODE)
	$$(TIMED) $(IMARGA) check calibration $(1) $(2) $(3) rise
endef
$(foreach e,$(CALIBRATION_POINT_AT),$(eval $(call calibration_check_rules,$(word 1,$(call at_words,$(e))),$(word 2,$(call at_words,$(e))),$(word 3,$(call at_words,$(e))))))

build/reports/cases/%.pass: tests/cases/constraint/%.tcl kits/ihp-sg13g2.tcl kits/sky130A.tcl $(CODE)
	$(TIMED) $(IMARGA) check case $<

# The mismatch probe of each kit
build/reports/%/probe.pass: decks/probe.sp kits/%.tcl $(CODE)
	$(TIMED) $(IMARGA) probe $*

# A Liberty is written again whenever its corner's cells or tables change,
# which the mode file records.
define corner_rules
build/mode/$(1)/$(2).constraints: FORCE
	@mkdir -p $$(dir $$@)
	@echo "$(call cells_at,$(1),$(2)) / $(call tables_at,$(1),$(2))" | cmp -s - $$@ || echo "$(call cells_at,$(1),$(2)) / $(call tables_at,$(1),$(2))" > $$@
$(call liberty,$(1),$(2)): build/mode/$(1)/$(2).constraints $(foreach x,$(call cells_at,$(1),$(2)),$(call run,$(1),$(2),$(x),timing) $(call run,$(1),$(2),$(x),leakage) $(call run,$(1),$(2),$(x),power) $(foreach a,$(call tables,$(1),$(2),$(x)),$(call run,$(1),$(2),$(x),$(a)))) $(STAGE_CODE) tcl/imarga/liberty.tcl
	$$(TIMED) $(IMARGA) liberty -arcs "$(call tables_at,$(1),$(2))" $(1) $(2) $(call cells_at,$(1),$(2))
$(call reports,$(1),$(2))/path.pass: $(call liberty,$(1),$(2)) decks/flop_path.sp decks/flop_path_setup.sp tests/paths/$(1)/flop_to_flop.v tests/paths/flop_to_flop.tcl $(CODE)
	$$(TIMED) $(IMARGA) check path $(1) $(2) $(call flop_mode,$(1),$(2))
$(call reports,$(1),$(2))/latch_path.pass: $(call liberty,$(1),$(2)) decks/latch_path.sp tests/paths/$(1)/flop_latch_flop.v tests/paths/flop_latch_flop.tcl $(CODE)
	$$(TIMED) $(IMARGA) check latch_path $(1) $(2) $(call latch_mode,$(1),$(2))
$(call reports,$(1),$(2))/mapping.pass: $(call liberty,$(1),$(2)) tests/cases/small_design.v $(CODE)
	$$(TIMED) $(IMARGA) check mapping $(1) $(2)
$(call misses,$(1),$(2)): $(foreach x,$(call cells_at,$(1),$(2)),$(foreach n,$(call cell_checks,$(1),$(2),$(x)),$(call reports,$(1),$(2))/$(x)/$(n).$(CHECKED))) $(call liberty,$(1),$(2)) $(CODE)
	$$(TIMED) $(IMARGA) misses $(1) $(2) -cells "$(call cells_at,$(1),$(2))" $(foreach x,$(call cells_at,$(1),$(2)),$(foreach n,$(call cell_checks,$(1),$(2),$(x)),$(call reports,$(1),$(2))/$(x)/$(n).txt))
endef
$(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(eval $(call corner_rules,$(k),$(c)))))

# ==========================================================================
# Hand-off files
# ==========================================================================

# Each hand-off file of a kit that exists is compared with the input
# hashes it records, and signoff/pending gets the kit's stale rows.
# KIT=NAME judges that kit alone and keeps the rows of the others. The
# kits run one after another because each rewrites signoff/pending.
stale:
	$(foreach k,$(if $(KIT),$(KIT),$(KITS)),$(IMARGA) handoff stale $(k) &&) true

# ==========================================================================
# Signoff and reports
# ==========================================================================

# Each configuration empties its own folder under build/signoff/, so they
# may run side by side.
config_kit     = $(firstword $(CONFIG_$(1)))
config_corners = $(wordlist 2,99,$(CONFIG_$(1)))
config_cells   = $(call cells_at,$(call config_kit,$(1)),$(firstword $(call config_corners,$(1))))

# A target of one kit judges only that kit's configurations.
CONFIGS := $(foreach n,$(CONFIGS),$(if $(filter $(call config_kit,$(n)),$(KITS)),$(n)))

signoff: $(foreach n,$(CONFIGS),signoff-$(n))

define signoff_rules
.PHONY: signoff-$(1)
signoff-$(1): $(foreach c,$(call config_corners,$(1)),$(call misses,$(call config_kit,$(1)),$(c))) $(SIGNOFF_AFTER_$(1))
	$$(TIMED) signoff run signoff/$(1).toml -j 2
endef
$(foreach n,$(CONFIGS),$(eval $(call signoff_rules,$(n))))

# Run after checks and signoff. One accuracy report per configuration,
# and one constraint report of its corners with tables, whose arcs are
# those of the first such corner.
config_tabled  = $(foreach c,$(call config_corners,$(1)),$(if $(call tables_at,$(call config_kit,$(1)),$(c)),$(c)))
report:
	$(foreach n,$(CONFIGS),$(IMARGA) report accuracy -cells "$(call config_cells,$(n))" -unseen $(if $(filter unseen_last,$(UNSEEN_STAGE)),last,every) $(call config_kit,$(n)) signoff/$(n).toml $(call config_corners,$(n)) && $(if $(call config_tabled,$(n)),$(IMARGA) report constraints -cells "$(call config_cells,$(n))" -arcs "$(call tables_at,$(call config_kit,$(n)),$(firstword $(call config_tabled,$(n))))" $(call config_kit,$(n)) $(call config_tabled,$(n)) && )) true

# Unit costs of make bench, on each kit's flop at its hottest corner: the
# whole-cell spread run and a full-flop Monte Carlo hold bisection at one
# calibration point. The bisection reads the nominal hold table and the
# path runs there, and stops naming the table when it is missing, so a
# change of code never rebuilds a table of an hour for it.
BENCH_AT   := sky130A/ss_150C_1v40/sky130_fd_sc_hd__dfrtp_4 ihp-sg13g2/slow_1p08V_150C/sg13g2_dfrbp_2
BENCH_RUNS  = $(foreach e,$(BENCH_AT),build/run/$(e)/spread/results.tcl build/run/$(e)/bench_hold/results.tcl)

# $(1) kit, $(2) corner, $(3) cell
define bench_rules
$(call run,$(1),$(2),$(3),bench_hold): $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl $(call constraint_deck,$(3)) $(PATH_CODE) tcl/imarga/bench.tcl tcl/imarga/calibrate.tcl | $(call run,$(1),$(2),$(3),montecarlo_clock) $(call run,$(1),$(2),$(3),montecarlo_D_rise)
	$$(TIMED) $(IMARGA) stage bench_hold $(1) $(2) $(3)
endef
$(foreach e,$(BENCH_AT),$(eval $(call bench_rules,$(word 1,$(call at_words,$(e))),$(word 2,$(call at_words,$(e))),$(word 3,$(call at_words,$(e))))))

# Every stage's transients, sessions, wall time and core-seconds, the
# constraint searches, the unit costs, the recomputed budget and the CI
# estimate on two cores from the jobs of the last make test. The bench's
# own jobs go to a job file of their own.
bench:
	$(MAKE) $(BENCH_RUNS) JOBS=build/bench/bench_jobs.txt
	$(foreach k,$(KITS),$(IMARGA) report bench $(k) &&) $(IMARGA) report bench

# The path spreads of every run, which calibration reads, committed under
# liberty/KIT/ with the run named
spreads:
	$(foreach k,$(KITS),$(IMARGA) report spreads $(k) $(CORNERS_$(k)) &&) true

pending:
	@tclsh tests/pending.tcl signoff/pending

# The product libraries, each naming its run, and the governing
# criterion of every hold point, which calibrate reads, are committed
# under liberty/KIT/. A corner without a product library loses its copy.
# The Input lines of a copy follow its Generated by line, the first of
# the product Liberty. The copy is written beside the committed one and
# moved over it, so a failed step never leaves half a library there.
commit_name = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo " with uncommitted changes")
published   = liberty/$(1)/product/$(notdir $(call product,$(1),$(2)))
define publish_corner
if [ -f $(call product,$(1),$(2)) ]; then head -n 1 $(call product,$(1),$(2)) | grep -q '^/\* Generated by ' || { echo "publish: $(call product,$(1),$(2)) does not open with its Generated by line" >&2; exit 1; }; { echo "/* Product library of make characterise at commit $(commit_name), from $(call product,$(1),$(2)). */" && head -n 1 $(call product,$(1),$(2)) && $(IMARGA) report inputs $(1) product $(call cells_at,$(1),$(2)) && tail -n +2 $(call product,$(1),$(2)); } > $(call published,$(1),$(2)).partial && mv -f $(call published,$(1),$(2)).partial $(call published,$(1),$(2)) || { rm -f $(call published,$(1),$(2)).partial; exit 1; }; else rm -f $(call published,$(1),$(2)); fi
endef
publish:
	$(foreach k,$(KITS),mkdir -p liberty/$(k)/product && $(IMARGA) report governing $(k) $(CORNERS_$(k)) && $(foreach c,$(CORNERS_$(k)),$(call publish_corner,$(k),$(c)) &&)) true

# signoff/pending's present rows of each product configuration, from the
# miss lists of its corners
present: $(MISSES)
	$(foreach n,$(CONFIGS),$(IMARGA) pending $(n) $(foreach c,$(call config_corners,$(n)),$(call misses,$(call config_kit,$(n)),$(c))) &&) true

clean:
	rm -rf build
