# ------------------------------------------------------------------------------
# rtl.mk: builds the sequencer for ngspice's d_cosim
# ------------------------------------------------------------------------------
# Icarus, from the project's root:
#   make -f rtl/rtl.mk rtl
# (a fragment meant to be included by the top Makefile).
IVERILOG ?= iverilog
RTL_BUILD := build/rtl
SEQ_SRC   := rtl/odepot_seq.sv rtl/odepot_seq_cosim.sv

.PHONY: rtl
rtl: $(RTL_BUILD)/odepot_seq.vvp

$(RTL_BUILD)/odepot_seq.vvp: $(SEQ_SRC)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s odepot_seq_cosim -o $@ $(SEQ_SRC)
