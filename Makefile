# ==========================================================================
# Makefile  Jobs of the full run and of the CI sample
# ==========================================================================

SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c
MAKEFLAGS   += -j$(shell nproc) --no-print-directory
IMARGA      := bin/imarga

# Cells and corners built so far
CELLS_sky130A    := sky130_fd_sc_hd__dfrtp_4
CORNERS_sky130A  := tt_025C_1v80 ss_150C_1v40
CONFIG_sky130A   := signoff/ci_sky130.toml
SECOND_sky130A   := tt_025C_1v80

# Corners whose Liberty carries constraint tables: every corner in the
# full run, the reference corner alone in CI. The tables of one cell at
# one corner take about an hour of one core, so CI on two cores cannot
# build them at both corners within its hour.
CONSTRAINTS_sky130A    ?= $(CORNERS_sky130A)
CI_CONSTRAINTS_sky130A := tt_025C_1v80
constrained = $(filter $(1),$(CONSTRAINTS_sky130A))

# Constraint arcs, one job each, and their unseen-point jobs
ARCS     := setup hold recovery removal pulse_clock pulse_clear

# Results are stale whenever the code that made them changes.
CODE     := bin/imarga $(wildcard tcl/imarga/*.tcl)

run      = build/run/sky130A/$(1)/$(2)/$(3)/results.tcl
liberty  = build/liberty/sky130A/$(1)/imarga_sky130A_$(1).lib
reports  = build/reports/sky130A/$(1)

LIBERTIES := $(foreach c,$(CORNERS_sky130A),$(call liberty,$(c)))
UNSEEN    := $(foreach c,$(CORNERS_sky130A),$(foreach x,$(CELLS_sky130A),$(call reports,$(c))/$(x)/unseen.pass))
SECOND    := $(foreach c,$(SECOND_sky130A),$(foreach x,$(CELLS_sky130A),$(call reports,$(c))/$(x)/second.pass))
PATHS     := $(foreach c,$(CORNERS_sky130A),$(call reports,$(c))/path.pass)
MAPPING   := $(foreach c,$(CORNERS_sky130A),$(call reports,$(c))/mapping.pass)
UNSEEN_CONSTRAINTS := $(foreach c,$(CONSTRAINTS_sky130A),$(foreach x,$(CELLS_sky130A),$(call reports,$(c))/$(x)/unseen_constraints.pass))
UNSEEN_LAST        := $(foreach c,$(CONSTRAINTS_sky130A),$(foreach x,$(CELLS_sky130A),$(call reports,$(c))/$(x)/unseen_last_constraints.pass))

.PHONY: FORCE library test tools unit netlists checks checks-ci check-unseen check-unseen-constraints check-unseen-last check-second check-path check-mapping signoff pending report clean
.DELETE_ON_ERROR:

# ==========================================================================
# The two commands of the README
# ==========================================================================

library: tools $(LIBERTIES) checks

test: tools
	$(MAKE) unit
	$(MAKE) checks-ci signoff CONSTRAINTS_sky130A="$(CI_CONSTRAINTS_sky130A)"
	$(MAKE) report CONSTRAINTS_sky130A="$(CI_CONSTRAINTS_sky130A)"
	$(MAKE) pending

tools:
	@bash tests/tools.sh

unit:
	tclsh tests/all.tcl

checks: check-unseen check-unseen-constraints check-second check-path check-mapping

# CI checks constraints at the centre of the last cell of each table only,
# which lies off the grid in both axes and in the last interval. A table
# of 9 by 10 points has 72 cells, and bisecting all of them in CI as well
# as the tables themselves would not fit its hour on two cores.
checks-ci: check-unseen check-unseen-last check-second check-path check-mapping

# ==========================================================================
# Netlists
# ==========================================================================

# The netlist that signoff simulates is the one characterised.
build/extracted/%.spice:
	signoff extract $(CONFIG_sky130A) $* -j 1 --out build/signoff/extract/$*

netlists: $(foreach x,$(CELLS_sky130A),build/extracted/$(x).spice)

# ==========================================================================
# Stages
# ==========================================================================

define stage_rules
$(call run,$(1),$(2),timing): build/extracted/$(2).spice kits/sky130A.tcl cells/$(2).tcl decks/flop_clear.sp $(CODE)
	$(IMARGA) stage timing sky130A $(1) $(2)
$(call run,$(1),$(2),leakage): build/extracted/$(2).spice kits/sky130A.tcl cells/$(2).tcl decks/leakage.sp $(CODE)
	$(IMARGA) stage leakage sky130A $(1) $(2)
$(call run,$(1),$(2),unseen): build/extracted/$(2).spice kits/sky130A.tcl cells/$(2).tcl decks/flop_clear.sp $(CODE)
	$(IMARGA) stage unseen sky130A $(1) $(2)
$(call reports,$(1))/$(2)/unseen.pass: $(call run,$(1),$(2),unseen) $(call liberty,$(1)) $(CODE)
	$(IMARGA) check unseen sky130A $(1) $(2)
$(call reports,$(1))/$(2)/second.pass: $(call liberty,$(1)) $(foreach a,$(ARCS),$(call run,$(1),$(2),$(a))) decks/capacitance_ac.sp decks/leakage_transient.sp tests/cases/setup_hold_second.sp tests/cases/recovery_pulse_second.sp $(CODE)
	$(IMARGA) check second sky130A $(1) $(2)
$(call reports,$(1))/$(2)/unseen_constraints.pass: $(foreach a,$(ARCS),$(call run,$(1),$(2),unseen_$(a))) $(call liberty,$(1)) $(CODE)
	$(IMARGA) check unseen_constraints sky130A $(1) $(2)
$(call reports,$(1))/$(2)/unseen_last_constraints.pass: $(foreach a,$(ARCS),$(call run,$(1),$(2),unseen_last_$(a))) $(call liberty,$(1)) $(CODE)
	$(IMARGA) check unseen_last_constraints sky130A $(1) $(2)
endef
$(foreach c,$(CORNERS_sky130A),$(foreach x,$(CELLS_sky130A),$(eval $(call stage_rules,$(c),$(x)))))

# One job per constraint arc, and one per arc at the unseen points
define arc_rules
$(call run,$(1),$(2),$(3)): build/extracted/$(2).spice kits/sky130A.tcl cells/$(2).tcl decks/flop_constraint.sp $(CODE)
	$(IMARGA) stage $(3) sky130A $(1) $(2)
$(call run,$(1),$(2),unseen_$(3)): build/extracted/$(2).spice kits/sky130A.tcl cells/$(2).tcl decks/flop_constraint.sp $(CODE)
	$(IMARGA) stage unseen_$(3) sky130A $(1) $(2)
$(call run,$(1),$(2),unseen_last_$(3)): build/extracted/$(2).spice kits/sky130A.tcl cells/$(2).tcl decks/flop_constraint.sp $(CODE)
	$(IMARGA) stage unseen_last_$(3) sky130A $(1) $(2)
endef
$(foreach c,$(CORNERS_sky130A),$(foreach x,$(CELLS_sky130A),$(foreach a,$(ARCS),$(eval $(call arc_rules,$(c),$(x),$(a))))))

# A Liberty is written again whenever its corner gains or loses its
# constraint tables, which the mode file records.
define corner_rules
build/mode/sky130A/$(1).constraints: FORCE
	@mkdir -p $$(dir $$@)
	@echo "$(if $(call constrained,$(1)),with,without)" | cmp -s - $$@ || echo "$(if $(call constrained,$(1)),with,without)" > $$@
$(call liberty,$(1)): build/mode/sky130A/$(1).constraints $(foreach x,$(CELLS_sky130A),$(call run,$(1),$(x),timing) $(call run,$(1),$(x),leakage) $(if $(call constrained,$(1)),$(foreach a,$(ARCS),$(call run,$(1),$(x),$(a))))) $(CODE)
	$(IMARGA) liberty $(if $(call constrained,$(1)),,-no-constraints) sky130A $(1) $(CELLS_sky130A)
$(call reports,$(1))/path.pass: $(call liberty,$(1)) decks/flop_path.sp decks/flop_path_setup.sp tests/paths/flop_to_flop.v tests/paths/flop_to_flop.tcl $(CODE)
	$(IMARGA) check path sky130A $(1) $(if $(call constrained,$(1)),,arrival)
$(call reports,$(1))/mapping.pass: $(call liberty,$(1)) tests/cases/small_design.v $(CODE)
	$(IMARGA) check mapping sky130A $(1)
endef
$(foreach c,$(CORNERS_sky130A),$(eval $(call corner_rules,$(c))))

# ==========================================================================
# Checks
# ==========================================================================

check-unseen: $(UNSEEN)
check-unseen-constraints: $(UNSEEN_CONSTRAINTS)
check-unseen-last: $(UNSEEN_LAST)
check-second: $(SECOND)
check-path:   $(PATHS)
check-mapping: $(MAPPING)

signoff: $(LIBERTIES)
	signoff run $(CONFIG_sky130A) -j 2

# Run after checks and signoff, which make test orders.
report:
	$(IMARGA) report accuracy sky130A $(CONFIG_sky130A) $(CORNERS_sky130A)
	$(IMARGA) report constraints sky130A $(CONSTRAINTS_sky130A)

pending:
	@tclsh tests/pending.tcl signoff/pending

clean:
	rm -rf build
