# ==========================================================================
# Makefile  Jobs of the full run and of the CI sample
# ==========================================================================

SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c
MAKEFLAGS   += -j$(shell nproc) --no-print-directory
IMARGA      := bin/imarga
PDK_ROOT    ?= /opt/pdk
export PDK_ROOT

KITS := sky130A ihp-sg13g2

# Cells, corners and configurations of each kit. CORNERS and CONSTRAINTS
# are the full run's; make test narrows them to the CI sample.
CELLS_sky130A          := sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dlxtp_1
CORNERS_sky130A        ?= tt_025C_1v80 ss_150C_1v40
CONSTRAINTS_sky130A    ?= $(CORNERS_sky130A)
SECOND_sky130A         ?= tt_025C_1v80
CI_CORNERS_sky130A     := tt_025C_1v80 ss_150C_1v40
CI_CONSTRAINTS_sky130A := tt_025C_1v80
CI_SECOND_sky130A      := tt_025C_1v80
CONFIG_sky130A         := signoff/ci_sky130.toml
PRODUCT_sky130A        := signoff/sky130.toml

CELLS_ihp-sg13g2          := sg13g2_dfrbp_2 sg13g2_dlhq_1
CORNERS_ihp-sg13g2        ?= typ_1p20V_25C slow_1p08V_125C slow_1p08V_150C
CONSTRAINTS_ihp-sg13g2    ?= $(CORNERS_ihp-sg13g2)
SECOND_ihp-sg13g2         ?= typ_1p20V_25C
CI_CORNERS_ihp-sg13g2     := slow_1p08V_125C slow_1p08V_150C
CI_CONSTRAINTS_ihp-sg13g2 :=
CI_SECOND_ihp-sg13g2      := slow_1p08V_125C
CONFIG_ihp-sg13g2         := signoff/ci_sg13g2.toml
PRODUCT_ihp-sg13g2        := signoff/sg13g2.toml

# The constraint tables of the sky130A flop at one corner take about an
# hour of one core, and those of the ihp-sg13g2 flop about two, so CI
# builds them at tt_025C_1v80 only and bisects the centre of the last cell
# of each table only. At a corner without constraint tables the second
# simulations compare with the product's search at their own point alone
# (the point stages).
CI_SAMPLE := $(foreach k,$(KITS),CORNERS_$(k)="$(CI_CORNERS_$(k))" CONSTRAINTS_$(k)="$(CI_CONSTRAINTS_$(k))" SECOND_$(k)="$(CI_SECOND_$(k))")

# Template of each cell, and the timing deck, constraint deck and
# constraint arcs of each template. Every arc is one job, as is each of
# its unseen-point and point jobs.
TEMPLATE_sky130_fd_sc_hd__dfrtp_4 := flop_clear
TEMPLATE_sky130_fd_sc_hd__dlxtp_1 := latch
TEMPLATE_sg13g2_dfrbp_2           := flop_clear
TEMPLATE_sg13g2_dlhq_1            := latch

TIMING_DECK_flop_clear     := flop_clear
TIMING_DECK_latch          := latch
CONSTRAINT_DECK_flop_clear := flop_constraint
CONSTRAINT_DECK_latch      := latch_constraint
ARCS_flop_clear := setup hold recovery removal pulse_clock pulse_clear
ARCS_latch      := setup hold pulse_clock

arcs            = $(ARCS_$(TEMPLATE_$(1)))
timing_deck     = decks/$(TIMING_DECK_$(TEMPLATE_$(1))).sp
constraint_deck = decks/$(CONSTRAINT_DECK_$(TEMPLATE_$(1))).sp

# Results are stale whenever the code that made them changes.
CODE     := bin/imarga $(wildcard tcl/imarga/*.tcl)

run      = build/run/$(1)/$(2)/$(3)/$(4)/results.tcl
liberty  = build/liberty/$(1)/$(2)/imarga_$(subst -,_,$(1))_$(2).lib
reports  = build/reports/$(1)/$(2)
constrained = $(filter $(2),$(CONSTRAINTS_$(1)))

# The netlist of a cell is the one that its kit file names: for sky130A
# the extraction that signoff writes, for ihp-sg13g2 the kit's own SPICE.
netlist  = $(subst {cell},$(2),$(subst $$PDK_ROOT,$(PDK_ROOT),$(shell sed -n 's/^ *netlist  *//p' kits/$(1).tcl)))

LIBERTIES := $(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(call liberty,$(k),$(c))))
UNSEEN    := $(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(foreach x,$(CELLS_$(k)),$(call reports,$(k),$(c))/$(x)/unseen.pass)))
SECOND    := $(foreach k,$(KITS),$(foreach c,$(SECOND_$(k)),$(foreach x,$(CELLS_$(k)),$(call reports,$(k),$(c))/$(x)/second.pass)))
PATHS     := $(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(call reports,$(k),$(c))/path.pass))
LATCH_PATHS := $(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(call reports,$(k),$(c))/latch_path.pass))
MAPPING   := $(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(call reports,$(k),$(c))/mapping.pass))
UNSEEN_CONSTRAINTS := $(foreach k,$(KITS),$(foreach c,$(CONSTRAINTS_$(k)),$(foreach x,$(CELLS_$(k)),$(call reports,$(k),$(c))/$(x)/unseen_constraints.pass)))
UNSEEN_LAST        := $(foreach k,$(KITS),$(foreach c,$(CONSTRAINTS_$(k)),$(foreach x,$(CELLS_$(k)),$(call reports,$(k),$(c))/$(x)/unseen_last_constraints.pass)))

.PHONY: FORCE library libraries test tools unit netlists checks checks-ci check-unseen check-unseen-constraints check-unseen-last check-second check-path check-mapping signoff signoff-product pending report clean
.DELETE_ON_ERROR:

# ==========================================================================
# The two commands of the README
# ==========================================================================

library: tools
	$(MAKE) libraries checks
	$(MAKE) signoff-product

test: tools
	$(MAKE) unit
	$(MAKE) checks-ci signoff $(CI_SAMPLE)
	$(MAKE) report $(CI_SAMPLE)
	$(MAKE) pending

tools:
	@bash tests/tools.sh

unit:
	tclsh tests/all.tcl

libraries: $(LIBERTIES)

checks: check-unseen check-unseen-constraints check-second check-path check-mapping

# CI checks constraints at the centre of the last cell of each table only,
# which lies off the grid in both axes and in the last interval.
checks-ci: check-unseen check-unseen-last check-second check-path check-mapping

# ==========================================================================
# Netlists
# ==========================================================================

build/extracted/%.spice:
	signoff extract $(CONFIG_sky130A) $* -j 1 --out build/signoff/extract/$*

netlists: $(foreach x,$(CELLS_sky130A),build/extracted/$(x).spice)

# ==========================================================================
# Stages
# ==========================================================================

# $(1) kit, $(2) corner, $(3) cell
define stage_rules
$(call run,$(1),$(2),$(3),timing): $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl $(call timing_deck,$(3)) $(CODE)
	$(IMARGA) stage timing $(1) $(2) $(3)
$(call run,$(1),$(2),$(3),leakage): $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl decks/leakage.sp $(CODE)
	$(IMARGA) stage leakage $(1) $(2) $(3)
$(call run,$(1),$(2),$(3),unseen): $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl $(call timing_deck,$(3)) $(CODE)
	$(IMARGA) stage unseen $(1) $(2) $(3)
$(call reports,$(1),$(2))/$(3)/unseen.pass: $(call run,$(1),$(2),$(3),unseen) $(call liberty,$(1),$(2)) $(CODE)
	$(IMARGA) check unseen $(1) $(2) $(3)
$(call reports,$(1),$(2))/$(3)/second.pass: $(call liberty,$(1),$(2)) $(foreach a,$(call arcs,$(3)),$(call run,$(1),$(2),$(3),$(if $(call constrained,$(1),$(2)),,point_)$(a))) $(wildcard decks/capacitance_ac*.sp decks/leakage_transient*.sp tests/cases/*_second.sp) $(CODE)
	$(IMARGA) check second $(1) $(2) $(3) $(if $(call constrained,$(1),$(2)),,point)
$(call reports,$(1),$(2))/$(3)/unseen_constraints.pass: $(foreach a,$(call arcs,$(3)),$(call run,$(1),$(2),$(3),unseen_$(a))) $(call liberty,$(1),$(2)) $(CODE)
	$(IMARGA) check unseen_constraints $(1) $(2) $(3)
$(call reports,$(1),$(2))/$(3)/unseen_last_constraints.pass: $(foreach a,$(call arcs,$(3)),$(call run,$(1),$(2),$(3),unseen_last_$(a))) $(call liberty,$(1),$(2)) $(CODE)
	$(IMARGA) check unseen_last_constraints $(1) $(2) $(3)
endef
$(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(foreach x,$(CELLS_$(k)),$(eval $(call stage_rules,$(k),$(c),$(x))))))

# One job per constraint arc, and one per arc at the unseen points
define arc_rules
$(call run,$(1),$(2),$(3),$(4)): $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl $(call constraint_deck,$(3)) $(CODE)
	$(IMARGA) stage $(4) $(1) $(2) $(3)
$(call run,$(1),$(2),$(3),unseen_$(4)): $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl $(call constraint_deck,$(3)) $(CODE)
	$(IMARGA) stage unseen_$(4) $(1) $(2) $(3)
$(call run,$(1),$(2),$(3),unseen_last_$(4)): $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl $(call constraint_deck,$(3)) $(CODE)
	$(IMARGA) stage unseen_last_$(4) $(1) $(2) $(3)
$(call run,$(1),$(2),$(3),point_$(4)): $(call netlist,$(1),$(3)) kits/$(1).tcl cells/$(3).tcl $(call constraint_deck,$(3)) $(CODE)
	$(IMARGA) stage point_$(4) $(1) $(2) $(3)
endef
$(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(foreach x,$(CELLS_$(k)),$(foreach a,$(call arcs,$(x)),$(eval $(call arc_rules,$(k),$(c),$(x),$(a)))))))

# A Liberty is written again whenever its corner gains or loses its
# constraint tables, which the mode file records.
define corner_rules
build/mode/$(1)/$(2).constraints: FORCE
	@mkdir -p $$(dir $$@)
	@echo "$(if $(call constrained,$(1),$(2)),with,without)" | cmp -s - $$@ || echo "$(if $(call constrained,$(1),$(2)),with,without)" > $$@
$(call liberty,$(1),$(2)): build/mode/$(1)/$(2).constraints $(foreach x,$(CELLS_$(1)),$(call run,$(1),$(2),$(x),timing) $(call run,$(1),$(2),$(x),leakage) $(if $(call constrained,$(1),$(2)),$(foreach a,$(call arcs,$(x)),$(call run,$(1),$(2),$(x),$(a))))) $(CODE)
	$(IMARGA) liberty $(if $(call constrained,$(1),$(2)),,-no-constraints) $(1) $(2) $(CELLS_$(1))
$(call reports,$(1),$(2))/path.pass: $(call liberty,$(1),$(2)) decks/flop_path.sp decks/flop_path_setup.sp tests/paths/$(1)/flop_to_flop.v tests/paths/flop_to_flop.tcl $(CODE)
	$(IMARGA) check path $(1) $(2) $(if $(call constrained,$(1),$(2)),,arrival)
$(call reports,$(1),$(2))/latch_path.pass: $(call liberty,$(1),$(2)) decks/latch_path.sp tests/paths/$(1)/flop_latch_flop.v tests/paths/flop_latch_flop.tcl $(CODE)
	$(IMARGA) check latch_path $(1) $(2) $(if $(call constrained,$(1),$(2)),,arrival)
$(call reports,$(1),$(2))/mapping.pass: $(call liberty,$(1),$(2)) tests/cases/small_design.v $(CODE)
	$(IMARGA) check mapping $(1) $(2)
endef
$(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(eval $(call corner_rules,$(k),$(c)))))

# ==========================================================================
# Checks
# ==========================================================================

check-unseen: $(UNSEEN)
check-unseen-constraints: $(UNSEEN_CONSTRAINTS)
check-unseen-last: $(UNSEEN_LAST)
check-second: $(SECOND)
check-path:   $(PATHS) $(LATCH_PATHS)
check-mapping: $(MAPPING)

# Each configuration judges the libraries of one kit, and each run empties
# its own folder under build/signoff/, so they may run side by side.
signoff: $(LIBERTIES)
	signoff run $(CONFIG_sky130A) -j 2
	signoff run $(CONFIG_ihp-sg13g2) -j 2

signoff-product: $(LIBERTIES)
	signoff run $(PRODUCT_sky130A) -j 2
	signoff run $(PRODUCT_ihp-sg13g2) -j 2

# Run after checks and signoff, which make test orders.
# A kit whose CI sample has no constraint tables has no constraint report.
report:
	$(foreach k,$(KITS),$(IMARGA) report accuracy -cells "$(CELLS_$(k))" $(k) $(CONFIG_$(k)) $(CORNERS_$(k)) && $(if $(CONSTRAINTS_$(k)),$(IMARGA) report constraints -cells "$(CELLS_$(k))" $(k) $(CONSTRAINTS_$(k)) && ,) ) true

pending:
	@tclsh tests/pending.tcl signoff/pending

clean:
	rm -rf build
