# Design failures: sequencer, its co-simulation and its reset test

- **d_cosim bit order differed from the note in hand.** A probe module (dout = {1'b1, din}, one
  input high at a time) on this ngspice-45 with ivlng showed the first node of BOTH lists on the
  vector's MSB (the note said the output list starts at the LSB). Cause: the order belongs to the
  installed shim, not to a rule. Fix: the subcircuit wires [EN RST_N CLK] and
  [READY DIFF_REL CM_EN BIAS_EN] from the probe, and benches/seq_cosim.sp counts any wrong order
  (a copy with the output list reversed gave seq_errors = 303).
- **A missing .vvp hung ngspice.** With ROOT unset, `cd $ROOT` went to the home folder, Icarus
  could not open build/rtl/odepot_seq.vvp and the transient never ended (stopped by a timeout).
  Fix: the deck tests the file with `shell test -f` and `quit 1` before `tran`.
- **Intermediate crossing times printed as figures.** `meas` in .control prints `name = value`,
  which signoff reads as figures (t_en1, t_b1, ...). Fix: each meas is redirected to /dev/null;
  only the bench's figures are echoed.
- **seq_errors printed 4.4e-16.** Counts taken as mean(x)*length(x) are not integers. Fix:
  floor(... + 0.5).
- **Reset test blind to an output left out of the reset.** The first test asserted RST_N only after
  three clock edges; by then the FSM's case default had turned the unknown power-up state into
  OFF (RTL X-optimism), so a copy with `ready` missing from the reset branch passed. Fix: a reset
  asserted before the first clock edge with EN unknown; that copy now gives unknown_outputs = 7.
- **Two Icarus versions.** /usr/bin/iverilog is 12.0 (no `break` in a task), /usr/local/bin is
  13.0 (whose libvvp ivlng loads). Fix: the test avoids `break`; build the d_cosim file with the
  iverilog first in PATH here (/usr/local/bin, 13.0) so that it matches libvvp.
