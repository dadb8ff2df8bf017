# Odepot: build, simulate and test. Every target installs what it needs (Python packages into the
# user's Python; the tools themselves -- ngspice, Icarus, OpenROAD, signoff -- are the machine's).
#   make sim CORNER=slow TEMP=0   every SPICE bench at one corner (TEMP optional)
#   make wake                     power-down to ready into the dummy cell, plotted to docs/wake.png
#   make test                     the measurement scripts' tests
#   make signoff                  the whole sign-off run (as CI runs it)
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/odepot.toml
CORNER  ?= typ
TEMP    ?=
# the corner names of the locked limits file
CORNERS := $(shell awk '/^\[\[corner\]\]/{c=1;next} c && /^name/{gsub(/"/,"",$$3); print $$3; c=0}' signoff/odepot.limits.toml)
SPICE_BENCHES := dc lin loop loop_res wake pd noise dda_loop bias_start ctl seq_cosim dc_point
AT      := $(if $(TEMP),--at temp=$(TEMP),)

include rtl/rtl.mk

.PHONY: pydeps plotdeps sim wake test signoff cv layout

pydeps:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest

plotdeps: pydeps
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib

sim: rtl pydeps
	@[ -n "$(filter $(CORNER),$(CORNERS))" ] || { echo "make sim: unknown corner '$(CORNER)' (the corners are those of signoff/odepot.limits.toml)" >&2; exit 2; }
	@set -e; for b in $(SPICE_BENCHES); do signoff sim $(CONFIG) $$b --corner $(CORNER) $(AT) --samples 0; done

wake: rtl plotdeps
	signoff sim $(CONFIG) wake --corner $(CORNER) $(AT)
	$(PYTHON) scripts/plot_wake.py build/signoff/odepot.sim.wake/spec/wake/$(CORNER)$(if $(TEMP),_temp_$(TEMP),)/wake.txt docs/wake.png \
	  --title "wake-up at $(CORNER), schematic (signoff sim wake --corner $(CORNER))"

test: pydeps
	$(PYTHON) -m pytest -q tests

signoff: rtl pydeps
	signoff run $(CONFIG)

cv:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

# The drawn core: scripts/layout_core.py draws build/gds/odepot_core.gds, odepot_ca.gds and
# odepot_cmota.gds (and the schematics that LVS compares) from the kit's PCells; make layout runs
# DRC, LVS and extraction of the three through signoff, then the project's own rule scripts (LU.b,
# wide-metal spacing) on the core. make layout-png redraws docs/layout.png.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
.PHONY: layout-gds layout-png layout-rules
layout-gds:
	@[ -d "$(KLAYOUT_PATH)" ] || { echo "make $@: no KLayout kit folder at KLAYOUT_PATH=$(KLAYOUT_PATH)" >&2; exit 1; }
	klayout -zz -r scripts/layout_core.py

layout: layout-gds
	signoff run signoff/odepot_core.toml --only drc,lvs,pex
	$(MAKE) layout-rules

layout-rules:
	bash scripts/rules/run_rules.sh odepot_core

layout-png: layout-gds
	klayout -zz -r scripts/plot_layout.py

# The specification's crossings, outside CI: every block's shortest bench at three corners that
# cross the locked ones (benches/crossings/crossings.toml); results recorded in docs/crossings.md.
CROSSINGS := fast_hot_low slow_passives_low fast_passives_high
CROSS_BENCHES := dc lin bias_start dda_loop ctl loop pd wake
.PHONY: crossings
crossings: rtl pydeps
	@bad=""; for c in $(CROSSINGS); do for b in $(CROSS_BENCHES); do \
	  signoff sim benches/crossings/crossings.toml $$b --corner $$c --samples 0 || bad="$$bad $$b@$$c"; done; done; \
	  [ -z "$$bad" ] || { echo "make crossings: failed or no figure:$$bad" >&2; exit 1; }
