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
#   make extracted-nets           the drawn core's blocks extracted, as the benches simulate them
#   make bench-times NOTE="..."   every bench at typ, extracted and schematic: docs/benches.md's table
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

# The bench-time table of docs/benches.md: every bench at typ, extracted and --schematic, four
# runs at a time (one thread each), then scripts/bench_times.py. NOTE names the commit and the load.
# signoff sim exits non-zero on a missed row (pending ones too): the script itself refuses a run
# that is missing or stopped.
TIMED := $(shell awk '/^\[\[bench\]\]/{b=1;next} b && /^name/{gsub(/"/,"",$$3); print $$3; b=0}' $(CONFIG))
.PHONY: bench-times
bench-times: rtl pydeps extracted-nets
	-signoff sim $(CONFIG) $(TIMED) --corner typ --samples 0 -j 4 --out build/signoff/bench_times
	-signoff sim $(CONFIG) $(TIMED) --corner typ --samples 0 -j 4 --schematic --out build/signoff/bench_times_schematic
	$(PYTHON) scripts/bench_times.py $(CONFIG) build/signoff/bench_times build/signoff/bench_times_schematic \
	  --doc docs/benches.md --note "$(NOTE)"

# make cv RATE=100 [N= AREA= CONC= D= E0= CDL= RS=]: cyclic voltammetry on the model.
# model/cv_tb.sv wakes the model (model/odepot_model.sv, CELL = "external") with the sequencer, then
# drives VCMD with one triangle, 0 V -> -0.6 V -> 0 V, 0.25 mV a step, into the Randles-Sevcik cell
# (model/rs_cell.sv); scripts/cv.py prints the peaks against the analytic ip and plots CV_PNG, its
# title the command (variables as given) and the model's run. The variables, their defaults the
# known case of tests/test_rs_cell.py, and their ranges (scripts/cv_args.py checks them, and the
# peak they give: 0.1 to 10 uA, the IP's range; ip RS at most 50 mV; Cdl v at most 10 uA):
#   RATE  scan rate, mV/s, 1 to 1000 [100]. Any rate, not a list: a cycle costs the same 4800 cell
#         steps at every rate and the model steps only while it moves, so every rate runs in
#         seconds. Below 1 mV/s a cycle lasts over 20 minutes (no real unstirred cell keeps
#         semi-infinite diffusion that long); above 1 V/s a step is under five of the model's
#         slowest time constants.
#   N     electrons, 1 to 4 [1]
#   AREA  electrode area, cm2, 1e-3 to 1 [0.01]
#   CONC  bulk concentration of O, mM, 1e-3 to 100 [1]
#   D     diffusion coefficient, cm2/s, 1e-7 to 1e-4 [7.6e-6]
#   E0    formal potential, V, -0.45 to -0.15 [-0.3] (0.15 V inside the window at least)
#   CDL   double layer, F, 0 to 1e-5 [2e-7]
#   RS    solution resistance, Ohm, 0 to 1e4 [100]
# A refused value stops make cv before it writes anything. The values reach the one build as
# plusargs, so changing them rebuilds nothing. The model's parameters come from its block
# simulations at typ (bench cv_params, benches/model/params.sh), run once into
# build/signoff/cv.params and again when a circuit or the model bench changes. Verilator, not
# Icarus: 3 s a cycle against about 40 s (the model steps a few hundred times after each 0.25 mV
# step); -Wno-WIDTHEXPAND for the model's string comparisons of CELL (zero-extended, as meant).
# The defaults are plain assignments, so only the command line (not the environment) sets them.
RATE      = 100
N         = 1
AREA      = 0.01
CONC      = 1
D         = 7.6e-6
E0        = -0.3
CDL       = 2e-7
RS        = 100
CV_VARS   := RATE N AREA CONC D E0 CDL RS
CV_PNG    ?= docs/cv.png
CV_OUT    := build/cv/cv.txt
CV_BIN    := build/cv/vl/cv_tb
CV_RUN    := build/signoff/cv.params
CV_PARAMS := $(CV_RUN)/spec/cv_params/typ/model_params.txt
CV_SRC    := model/odepot_model.sv model/rs_cell.sv model/cv_tb.sv rtl/odepot_seq.sv
# a value in single quotes for the shell, whatever it holds
shq = '$(subst ','\'',$(1))'
CV_CMD    := $(strip make cv $(foreach v,$(CV_VARS),$(if $(filter command line,$(origin $(v))),$(v)=$($(v)))))
CV_TITLE  := CV on the model: $(CV_CMD) (model/odepot_model.sv with its parameters from block sims \
  at typ, $(CV_RUN), driving model/rs_cell.sv)

cv:
	@plus=$$($(PYTHON) scripts/cv_args.py $(foreach v,$(CV_VARS),$(v)=$(call shq,$($(v))))) || \
	  { echo "make cv: nothing was written." >&2; exit 2; }; \
	  command -v verilator >/dev/null || \
	    { echo "make cv: verilator not found; nothing was written." >&2; exit 2; }; \
	  $(MAKE) --no-print-directory plotdeps $(CV_PARAMS) $(CV_BIN) || exit 1; \
	  rm -f $(CV_OUT); start=$$(date +%s); \
	  $(CV_BIN) $$plus +odepot_params=$(CV_PARAMS) +corner=typ +out=$(CV_OUT) \
	    > build/cv/cv.log 2>&1 || \
	    { cat build/cv/cv.log >&2; exit 1; }; \
	  echo "make cv: one cycle simulated in $$(( $$(date +%s) - start )) s ($(CV_OUT))"; \
	  $(PYTHON) scripts/cv.py $(CV_OUT) --png $(CV_PNG) --title $(call shq,$(CV_TITLE))

$(CV_BIN): $(CV_SRC)
	@mkdir -p build/cv
	verilator --binary --timing -Wno-WIDTHEXPAND -O3 --build-jobs 2 --top-module cv_tb \
	  -Mdir build/cv/vl -o cv_tb $(CV_SRC) > build/cv/vl.log 2>&1 || \
	  { cat build/cv/vl.log >&2; exit 1; }

$(CV_PARAMS): $(wildcard ip/*.spice) $(wildcard benches/model/*) benches/bias_start.sp benches/post/model_params.py scripts/cv_params.sh
	$(MAKE) --no-print-directory extracted-nets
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
# table, the datasheet's table of every row at every corner and its curves' sentence, its table of
# main figures (scripts/main_figures.py, '(open)' from signoff/pending), and the datasheet's plots
# (wake.png at typ; dc_error.png, readout.png and loop.png at the five corners), all from one
# `signoff run` folder: its report.json and configuration (scripts/run_info.py says
# schematic or extracted from the configuration's [[cell]] entries), spec/table.md, spec/values.csv
# and the records of the benches wake, dc, lin and loop. NOTE is added where the run is named
# (report.json holds no commit). Every generator writes into build/docs first; README.md and docs/
# are overwritten only once all of them have succeeded, so a missing folder or record leaves them
# as they were. The CV curve (make cv) and the layout picture (make layout-png) have their own
# targets.
RUN  ?= build/signoff/odepot
NOTE ?=
DOCS_STAGE := build/docs
DOCS_PNG   := wake.png dc_error.png readout.png loop.png loop_cells.png
.PHONY: docs
docs: plotdeps
	@[ -d "$(RUN)" ] || { echo "make docs: no run folder $(RUN) (run make signoff, or give RUN=build/signoff/NAME); nothing was written" >&2; exit 2; }
	@for f in report.json spec/table.md spec/values.csv spec/wake/typ/wake.txt; do \
	  [ -s "$(RUN)/$$f" ] || { echo "make docs: $(RUN) has no $$f; nothing was written" >&2; exit 2; }; done
	@rm -rf $(DOCS_STAGE) && mkdir -p $(DOCS_STAGE)/docs && cp README.md $(DOCS_STAGE)/ && cp docs/datasheet.md $(DOCS_STAGE)/docs/
	$(PYTHON) scripts/readme_table.py $(RUN) --readme $(DOCS_STAGE)/README.md --note "$(NOTE)"
	$(PYTHON) scripts/datasheet_tables.py $(RUN) $(DOCS_STAGE)/docs/datasheet.md --note "$(NOTE)"
	$(PYTHON) scripts/main_figures.py $(RUN) $(DOCS_STAGE)/docs/datasheet.md --pending signoff/pending --note "$(NOTE)"
	$(PYTHON) scripts/family_table.py $(RUN) $(DOCS_STAGE)/docs/datasheet.md --note "$(NOTE)"
	$(PYTHON) scripts/plot_datasheet.py $(RUN) $(DOCS_STAGE)/docs --note "$(NOTE)"
	$(PYTHON) scripts/plot_wake.py $(RUN)/spec/wake/typ/wake.txt $(DOCS_STAGE)/docs/wake.png --run $(RUN) --note "$(NOTE)"
	cp $(DOCS_STAGE)/README.md README.md
	cp $(DOCS_STAGE)/docs/datasheet.md $(addprefix $(DOCS_STAGE)/docs/,$(DOCS_PNG)) docs/
	@echo "make docs: README.md, docs/datasheet.md and docs/ $(DOCS_PNG) remade from $(RUN)"
