# ------------------------------------------------------------------------------
# Makefile: build, simulate, test and document Odepot
# ------------------------------------------------------------------------------
# Every target installs what it needs (Python packages into the
# user's Python; the tools themselves -- ngspice, Icarus, OpenROAD, signoff -- are the machine's).
#   make sim CORNER=slow TEMP=0   every SPICE bench at one corner (TEMP optional)
#   make wake                     power-down to ready into the dummy cell, plotted to docs/wake.png
#   make test                     the measurement scripts' tests
#   make signoff                  the whole sign-off run (as CI runs it)
#   make docs RUN=build/signoff/odepot  the README's and datasheet's tables and plots from a run
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/odepot.toml
CORNER  ?= typ
TEMP    ?=
# the corner names of the locked limits file
CORNERS := $(shell awk '/^\[\[corner\]\]/{c=1;next} c && /^name/{gsub(/"/,"",$$3); print $$3; c=0}' signoff/odepot.limits.toml)
SPICE_BENCHES := dc lin loop loop_res wake pd noise dda_loop bias_start ctl seq_cosim dc_point disturb drive release reset re_open re_open_low
AT      := $(if $(TEMP),--at temp=$(TEMP),)

include rtl/rtl.mk

.PHONY: pydeps plotdeps sim wake test signoff cv layout

pydeps:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest

plotdeps: pydeps
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib

sim: rtl pydeps extracted-nets
	@[ -n "$(filter $(CORNER),$(CORNERS))" ] || { echo "make sim: unknown corner '$(CORNER)' (the corners are those of signoff/odepot.limits.toml)" >&2; exit 2; }
	@set -e; for b in $(SPICE_BENCHES); do signoff sim $(CONFIG) $$b --corner $(CORNER) $(AT) --samples 0; done

wake: rtl plotdeps extracted-nets
	signoff sim $(CONFIG) wake --corner $(CORNER) $(AT)
	$(PYTHON) scripts/plot_wake.py build/signoff/odepot.sim.wake/spec/wake/$(CORNER)$(if $(TEMP),_temp_$(TEMP),)/wake.txt docs/wake.png \
	  --title "wake-up at $(CORNER), extracted core (signoff sim wake --corner $(CORNER))"

test: pydeps
	$(PYTHON) -m pytest -q tests

signoff: rtl pydeps extracted-nets
	signoff run $(CONFIG)

# The drawn core's blocks as the benches simulate them (signoff/odepot.toml's [[cell]] entries):
# Magic's extraction of each (signoff extract, build/extracted/), then the project's own with its
# rppd segments merged (scripts/merge_rppd.py, build/merged/).
DRAWN := odepot_ca odepot_cmota
.PHONY: extracted-nets
extracted-nets: layout-gds
	signoff extract signoff/odepot_core.toml $(DRAWN)
	@mkdir -p build/merged
	@set -e; for c in $(DRAWN); do $(PYTHON) scripts/merge_rppd.py build/extracted/$$c.spice build/merged/$$c.spice; done

# make cv RATE=100: cyclic voltammetry on the model. model/cv_tb.sv wakes the model
# (model/odepot_model.sv, CELL = "external") with the sequencer, then drives VCMD with one
# triangle, 0 V -> -0.6 V -> 0 V against the cell's E0 = -0.3 V, at RATE mV/s (10, 25, 100 or
# 250), into the Randles-Sevcik cell (model/rs_cell.sv); scripts/cv.py prints the peaks against
# the analytic ip and plots CV_PNG. The model's parameters come from its block simulations at typ
# (bench cv_params, benches/model/params.sh), run once into build/signoff/cv.params and again when
# a circuit or the model bench changes. Verilator, not Icarus: the model steps every 20 ns, so one
# cycle at 10 mV/s is 6e9 steps (Icarus ran about 3 ms of it a second here, Verilator 0.2 s);
# -Wno-WIDTHEXPAND for the model's string comparisons of CELL (zero-extended, as meant).
RATE      ?= 100
CV_RATES  := 10 25 100 250
CV_PNG    ?= docs/cv.png
CV_RUN    := build/signoff/cv.params
CV_PARAMS := $(CV_RUN)/spec/cv_params/typ/model_params.txt
CV_SRC    := model/odepot_model.sv model/rs_cell.sv model/cv_tb.sv rtl/odepot_seq.sv

cv:
	@ok=; for r in $(CV_RATES); do [ "$(RATE)" = "$$r" ] && ok=1; done; \
	  [ -n "$$ok" ] || { echo "make cv: RATE=$(RATE) is not a scan rate of the CV bench; use RATE=10, 25, 100 or 250 (mV/s). Nothing was written." >&2; exit 2; }
	@command -v verilator >/dev/null || { echo "make cv: verilator not found" >&2; exit 2; }
	@$(MAKE) --no-print-directory plotdeps $(CV_PARAMS)
	@mkdir -p build/cv/vl_$(RATE)
	verilator --binary --timing -Wno-WIDTHEXPAND -O3 --top-module cv_tb -GRATE_MV_S=$(RATE) \
	  -GPARAMS='"$(CV_PARAMS)"' -GOUT='"build/cv/cv_$(RATE).txt"' -Mdir build/cv/vl_$(RATE) -o cv_tb \
	  $(CV_SRC) > build/cv/vl_$(RATE).log 2>&1 || { cat build/cv/vl_$(RATE).log >&2; exit 1; }
	@rm -f build/cv/cv_$(RATE).txt
	@start=$$(date +%s); build/cv/vl_$(RATE)/cv_tb > build/cv/cv_$(RATE).log 2>&1 || { cat build/cv/cv_$(RATE).log >&2; exit 1; }; \
	  echo "make cv: one cycle at $(RATE) mV/s simulated in $$(( $$(date +%s) - start )) s (build/cv/cv_$(RATE).txt)"
	$(PYTHON) scripts/cv.py build/cv/cv_$(RATE).txt --png $(CV_PNG) --title "CV at $(RATE) mV/s: model/odepot_model.sv (parameters from block sims at typ, $(CV_RUN)) driving model/rs_cell.sv; make cv RATE=$(RATE)"

$(CV_PARAMS): $(wildcard ip/*.spice) $(wildcard benches/model/*) benches/bias_start.sp benches/post/model_params.py scripts/cv_params.sh
	signoff sim $(CONFIG) cv_params --corner typ --out $(CV_RUN) -j 1
	@[ -s $@ ] || { echo "make cv: the parameter run left no $@" >&2; exit 1; }
	@touch $@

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
crossings: rtl pydeps extracted-nets
	@bad=""; for c in $(CROSSINGS); do for b in $(CROSS_BENCHES); do \
	  signoff sim benches/crossings/crossings.toml $$b --corner $$c --samples 0 || bad="$$bad $$b@$$c"; done; done; \
	  [ -z "$$bad" ] || { echo "make crossings: failed or no figure:$$bad" >&2; exit 1; }

# make docs RUN=build/signoff/NAME [NOTE="commit 1234567, clean-clone CI"]: the README's results
# table, the datasheet's table of every row at every corner and its curves' sentence, and the
# datasheet's plots (wake.png at typ; dc_error.png, readout.png and loop.png at the five corners),
# all from one `signoff run` folder: its report.json and configuration (scripts/run_info.py says
# schematic or extracted from the configuration's [[cell]] entries), spec/table.md, spec/values.csv
# and the records of the benches wake, dc, lin and loop. NOTE is added where the run is named
# (report.json holds no commit). Every generator writes into build/docs first; README.md and docs/
# are overwritten only once all of them have succeeded, so a missing folder or record leaves them
# as they were. The CV curve (make cv) and the layout picture (make layout-png) have their own
# targets.
RUN  ?= build/signoff/odepot
NOTE ?=
DOCS_STAGE := build/docs
DOCS_PNG   := wake.png dc_error.png readout.png loop.png
.PHONY: docs
docs: plotdeps
	@[ -d "$(RUN)" ] || { echo "make docs: no run folder $(RUN) (run make signoff, or give RUN=build/signoff/NAME); nothing was written" >&2; exit 2; }
	@for f in report.json spec/table.md spec/values.csv spec/wake/typ/wake.txt; do \
	  [ -s "$(RUN)/$$f" ] || { echo "make docs: $(RUN) has no $$f; nothing was written" >&2; exit 2; }; done
	@rm -rf $(DOCS_STAGE) && mkdir -p $(DOCS_STAGE)/docs && cp README.md $(DOCS_STAGE)/ && cp docs/datasheet.md $(DOCS_STAGE)/docs/
	$(PYTHON) scripts/readme_table.py $(RUN) --readme $(DOCS_STAGE)/README.md --note "$(NOTE)"
	$(PYTHON) scripts/datasheet_tables.py $(RUN) $(DOCS_STAGE)/docs/datasheet.md --note "$(NOTE)"
	$(PYTHON) scripts/plot_datasheet.py $(RUN) $(DOCS_STAGE)/docs --note "$(NOTE)"
	$(PYTHON) scripts/plot_wake.py $(RUN)/spec/wake/typ/wake.txt $(DOCS_STAGE)/docs/wake.png --run $(RUN) --note "$(NOTE)"
	cp $(DOCS_STAGE)/README.md README.md
	cp $(DOCS_STAGE)/docs/datasheet.md $(addprefix $(DOCS_STAGE)/docs/,$(DOCS_PNG)) docs/
	@echo "make docs: README.md, docs/datasheet.md and docs/ $(DOCS_PNG) remade from $(RUN)"
