#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# seq_reset.sh: the sequencer's reset test in Icarus
# ------------------------------------------------------------------------------
# Builds and runs tests/seq_reset_tb.sv.
# Prints unknown_outputs = N and failures = N. Exits non-zero when it can't run (iverilog or vvp
# missing, a compile error, a bench that ends without its figures) and when a figure is not 0.
# Run from anywhere; works in build/seq_reset under the project root.
set -euo pipefail
root="${ROOT:-$(cd "$(dirname "$0")/.." && pwd)}"
cd "$root"
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || { echo "seq_reset: $tool not found" >&2; exit 2; }
done
out=build/seq_reset
mkdir -p "$out"
iverilog -g2012 -Wall -I tests -s seq_reset_tb -o "$out/seq_reset.vvp" \
  rtl/odepot_seq.sv tests/seq_reset_tb.sv
vvp -n "$out/seq_reset.vvp" | tee "$out/seq_reset.log"
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/seq_reset.log")
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/seq_reset.log")
if [ -z "$unknown" ] || [ -z "$failures" ]; then
  echo "seq_reset: the bench ended without its figures" >&2
  exit 3
fi
[ "$unknown" -eq 0 ] && [ "$failures" -eq 0 ]
