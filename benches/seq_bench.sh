#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# seq_bench.sh: the sequencer's self-checking bench around the model
# ------------------------------------------------------------------------------
# The command bench seq_bench (signoff/odepot.toml), the sequencer's self-checking
# bench around the IP's model (tests/seq_bench_tb.sv, rtl/odepot_seq.sv, model/odepot_model.sv).
# 1. benches/model/params.sh: the model's parameter file from block simulations at the corner that
#    signoff gives (the row is held at typ: the logic has no transistor corner, the model's
#    settling does), through $SIGNOFF_HEADER and $SIGNOFF_NETLIST;
# 2. Icarus: the bench with the model reading that file; it prints one FAIL line per failed check,
#    then checks = N and failures = N.
# Prints failures = N (signoff's row holds it at 0). Exits non-zero when a tool is missing, a
# simulation or compile fails, or the bench ends without its figures.
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
for tool in ngspice iverilog vvp python3; do
  command -v "$tool" >/dev/null 2>&1 || { echo "seq_bench: $tool not found" >&2; exit 2; }
done
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set (run under signoff)}"
cd "$SIGNOFF_DIR"
rm -f model_params.txt seq_bench.vvp seq_bench.log
t0=$SECONDS
bash "$root/benches/model/params.sh" model_params.txt
echo "seq_bench: block benches and parameter file in $((SECONDS - t0)) s"
iverilog -g2012 -Wall -I "$root/tests" -s seq_bench_tb -o seq_bench.vvp \
  "$root/rtl/odepot_seq.sv" "$root/model/odepot_model.sv" "$root/tests/seq_bench_tb.sv" \
  2> >(grep -v 'timescale' >&2)
vvp -n seq_bench.vvp +odepot_params=model_params.txt > seq_bench.log 2>&1 || {
  tail -n 20 seq_bench.log >&2
  echo "seq_bench: vvp failed (seq_bench.log)" >&2
  exit 3
}
cat seq_bench.log
checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' seq_bench.log)
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' seq_bench.log)
if [ -z "$checks" ] || [ -z "$failures" ] || [ "$checks" -eq 0 ]; then
  echo "seq_bench: the bench ended without its figures (or checked nothing)" >&2
  exit 3
fi
