# ==========================================================================
# Makefile  Jobs of the full run and of the CI sample
# ==========================================================================

SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c
MAKEFLAGS   += -j$(shell nproc) --no-print-directory
IMARGA      := bin/imarga

# CI sample and full run
KIT_sky130A      := sky130A
CELLS_sky130A    := sky130_fd_sc_hd__dfrtp_4
CORNERS_sky130A  := tt_025C_1v80 ss_150C_1v40
CONFIG_sky130A   := signoff/ci_sky130.toml

run      = build/run/$(1)/$(2)/$(3)/$(4)/results.tcl
liberty  = build/liberty/$(1)/$(2)/imarga_$(1)_$(2).lib
unseen   = build/reports/$(1)/$(2)/$(3)/unseen.txt

LIBERTIES := $(foreach c,$(CORNERS_sky130A),$(call liberty,sky130A,$(c)))
UNSEEN    := $(foreach c,$(CORNERS_sky130A),$(foreach x,$(CELLS_sky130A),$(call unseen,sky130A,$(c),$(x))))

.PHONY: library test unit netlists check-unseen check-path check-mapping signoff pending bench clean
.DELETE_ON_ERROR:

library: $(LIBERTIES) check-unseen check-path check-mapping

test: tools
	$(MAKE) unit
	$(MAKE) library
	$(MAKE) signoff
	$(MAKE) pending

tools:
	@tests/tools.sh

unit:
	tclsh tests/all.tcl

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
$(call run,sky130A,$(1),$(2),timing): build/extracted/$(2).spice kits/sky130A.tcl cells/$(2).tcl decks/flop_clear.sp
	$(IMARGA) stage timing sky130A $(1) $(2)
$(call run,sky130A,$(1),$(2),leakage): build/extracted/$(2).spice kits/sky130A.tcl cells/$(2).tcl decks/leakage.sp
	$(IMARGA) stage leakage sky130A $(1) $(2)
$(call run,sky130A,$(1),$(2),unseen): build/extracted/$(2).spice kits/sky130A.tcl cells/$(2).tcl decks/flop_clear.sp
	$(IMARGA) stage unseen sky130A $(1) $(2)
$(call unseen,sky130A,$(1),$(2)): $(call run,sky130A,$(1),$(2),unseen) $(call liberty,sky130A,$(1))
	$(IMARGA) check unseen sky130A $(1) $(2)
endef
$(foreach c,$(CORNERS_sky130A),$(foreach x,$(CELLS_sky130A),$(eval $(call stage_rules,$(c),$(x)))))

define liberty_rule
$(call liberty,sky130A,$(1)): $(foreach x,$(CELLS_sky130A),$(call run,sky130A,$(1),$(x),timing) $(call run,sky130A,$(1),$(x),leakage)) tcl/imarga/liberty.tcl
	$(IMARGA) liberty sky130A $(1) $(CELLS_sky130A)
endef
$(foreach c,$(CORNERS_sky130A),$(eval $(call liberty_rule,$(c))))

# ==========================================================================
# Checks
# ==========================================================================

check-unseen: $(UNSEEN)

signoff: $(LIBERTIES)
	signoff run $(CONFIG_sky130A) -j $(shell nproc)

pending:
	@tclsh tests/pending.tcl signoff/pending

clean:
	rm -rf build
