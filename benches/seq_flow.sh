#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# seq_flow.sh: the kit's stock OpenROAD flow on the sequencer
# ------------------------------------------------------------------------------
# The kit's stock OpenROAD flow (ORFS) on the sequencer odepot_seq, at the kit's slow
# and fast libraries with a 5% derate and a 1 MHz clock (rtl/flow/config.mk, rtl/flow/odepot_seq.sdc).
# Works in build/seq_flow (cleared first: every run computes what it prints). Prints
#   route_violations = N   (detailed routing's DRC count)
#   setup_slack_ns = X     (worst setup slack after the flow, over the slow and fast corners)
#   hold_slack_ns = X      (worst hold slack, likewise)
# and exits non-zero if the flow fails or a figure can't be read.
set -euo pipefail
root="${ROOT:-$(cd "$(dirname "$0")/.." && pwd)}"
cd "$root"
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "seq_flow: no Makefile in $FLOW_HOME" >&2; exit 2; }

work="$root/build/seq_flow"
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
     DESIGN_CONFIG="$root/rtl/flow/config.mk" SEQ_ROOT="$root" WORK_HOME="$work" \
     NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "seq_flow: the flow failed (log: $work/flow.log)" >&2
  exit 1
fi
echo "seq_flow: flow took $(( $(date +%s) - start )) s"

logs="$work/logs/ihp-sg13g2/odepot_seq/base"
python3 - "$logs" <<'PY'
import json, math, sys, pathlib
logs = pathlib.Path(sys.argv[1])

def load(name):
    p = logs / name
    if not p.is_file():
        sys.exit(f"seq_flow: {p} missing")
    return json.loads(p.read_text())

def number(d, key, where):
    v = d.get(key)
    if v is None or isinstance(v, str) or not math.isfinite(float(v)):
        sys.exit(f"seq_flow: {key} missing or not a number in {where}")
    return float(v)

route = load("5_2_route.json")
final = load("6_report.json")
viol = number(route, "detailedroute__route__drc_errors", "5_2_route.json")
setup = number(final, "finish__timing__setup__ws", "6_report.json")
hold = number(final, "finish__timing__hold__ws", "6_report.json")
print(f"route_violations = {int(viol)}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
PY
