#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# params.sh: the model's parameter file from block simulations
# ------------------------------------------------------------------------------
# Usage: benches/model/params.sh OUTFILE (one corner, the one signoff gives).
# Runs, in the current folder, the block benches of benches/model/ (blk_dda, blk_rsense, blk_sw,
# blk_ca) and benches/bias_start.sp, each through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the corner
# and the leaf cells that signoff gives a command bench), then benches/post/model_params.py, which
# fits the tables and writes OUTFILE (the format that model/odepot_model.sv reads). No figure of
# the whole circuit enters. Exits non-zero when a simulation or a fit fails, leaving no OUTFILE.
set -euo pipefail
[ $# -eq 1 ] || { echo "usage: params.sh OUTFILE" >&2; exit 2; }
out=$1
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
# shellcheck source=benches/model/lib.sh
. "$root/benches/model/lib.sh"
command -v ngspice >/dev/null || { echo "params.sh: ngspice not found" >&2; exit 2; }
link_root "$root"
rm -f "$out" blk_dda_lin.txt blk_dda_swing.txt blk_rsense.txt blk_sw_ramp.txt ca_dc.txt ca_step.txt
run_deck blk_dda    "$root/benches/model/blk_dda.sp"
run_deck blk_rsense "$root/benches/model/blk_rsense.sp"
run_deck blk_sw     "$root/benches/model/blk_sw.sp"
run_deck bias_start "$root/benches/bias_start.sp"
run_deck blk_ca     "$root/benches/model/blk_ca.sp"
python3 "$root/benches/post/model_params.py" \
  --dda blk_dda_lin.txt --swing blk_dda_swing.txt --rsense blk_rsense.txt \
  --sw-ramp blk_sw_ramp.txt --sw-log blk_sw.log --bias-log bias_start.log \
  --ca-dc ca_dc.txt --ca-step ca_step.txt \
  --corner "${SIGNOFF_CORNER:-unknown}" --out "$out"
