#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# model.sh: the model bench: model against transistors on the readout
# ------------------------------------------------------------------------------
# The command bench `model` (signoff/odepot.toml), one corner.
# 1. benches/model/params.sh: the block benches at the corner (DDA, sense resistor, switch, bias,
#    CA in its loop fixture) and the model's parameter file model_params.txt, from them alone;
# 2. the whole circuit's readout sweep into the 100 kOhm cell over +-1 V: benches/lin.sp itself,
#    through the same header and cells (lin.txt);
# 3. the same sweep on model/odepot_model.sv in Icarus (benches/model/model_sweep_tb.sv,
#    model_sweep.txt), each of the circuit's commands held 15 time constants;
# 4. benches/post/model_compare.py prints readout_dev_pct_fs, transimpedance_kohm and more.
# Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST (signoff sets them; the leaf
# cells of [library] in `cell`). Exits non-zero when a tool is missing, a simulation fails or a
# figure can't be made.
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
# shellcheck source=benches/model/lib.sh
. "$root/benches/model/lib.sh"
for tool in ngspice iverilog vvp python3; do
  command -v "$tool" >/dev/null 2>&1 || { echo "model: $tool not found" >&2; exit 2; }
done
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set (run under signoff)}"
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set (run under signoff)}"
cd "$SIGNOFF_DIR"
link_root "$root"
rm -f model_params.txt lin.txt points.txt model_sweep.txt
t0=$SECONDS
bash "$root/benches/model/params.sh" model_params.txt
echo "model: block benches and parameter file in $((SECONDS - t0)) s"
run_deck lin "$root/benches/lin.sp"
python3 "$root/benches/post/model_compare.py" --points lin.txt > points.txt
hold=$(python3 "$root/benches/post/model_compare.py" --hold-us model_params.txt)
iverilog -g2012 -Wall -s model_sweep_tb -o model_sweep.vvp \
  "$root/model/odepot_model.sv" "$root/benches/model/model_sweep_tb.sv"
vvp -n model_sweep.vvp +odepot_params=model_params.txt +points=points.txt \
  +out=model_sweep.txt +vdd="$SIGNOFF_VDD" +hold_us="$hold" > model_sweep.log 2>&1 || {
  echo "model: the model's sweep failed (model_sweep.log):" >&2; tail -5 model_sweep.log >&2; exit 3; }
grep -q "points written" model_sweep.log || { echo "model: the model's sweep did not finish" >&2; exit 3; }
echo "model: whole circuit and model sweeps done in $((SECONDS - t0)) s"
python3 "$root/benches/post/model_compare.py" lin.txt model_sweep.txt model_params.txt
