#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# cv_params.sh: make cv's parameter run at one corner
# ------------------------------------------------------------------------------
# Make cv's parameter run, the command of bench cv_params (signoff/odepot.toml).
# Under `signoff sim signoff/odepot.toml cv_params --corner CORNER`, signoff gives the corner's
# header and the leaf cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and a run folder ($SIGNOFF_DIR);
# this runs the model's block simulations there (benches/model/params.sh) and leaves the model's
# parameter file as $SIGNOFF_DIR/model_params.txt; prints its transimpedance rt_kohm. Exits non-zero when a simulation or fit fails.
set -euo pipefail
root=$(pwd)
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set (run under signoff sim)}"
[ -f "$root/benches/model/params.sh" ] || { echo "cv_params: no benches/model/params.sh" >&2; exit 2; }
cd "$SIGNOFF_DIR"
bash "$root/benches/model/params.sh" model_params.txt
[ -s model_params.txt ] || { echo "cv_params: params.sh wrote no model_params.txt" >&2; exit 3; }
echo "cv_params: wrote $SIGNOFF_DIR/model_params.txt at corner ${SIGNOFF_CORNER:-unknown}"
# the readout's transimpedance that the file gives (dda_gain times rsense_ohm), as signoff's figure
awk '$2 == "=" && $1 == "dda_gain" {g = $3} $2 == "=" && $1 == "rsense_ohm" {r = $3}
     END {if (g == "" || r == "") exit 4; printf "rt_kohm = %.4f\n", g * r / 1e3}' model_params.txt
