#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_rules.sh: the project's layout rules on a drawn cell
# ------------------------------------------------------------------------------
# The project's layout rules (lu_b.py, wide_metal.py) on a drawn cell, as the command
# bench "rules" of signoff/odepot_core.toml runs them. The cell is the one whose netlist signoff
# hands over in $SIGNOFF_NETLIST (its first .subckt), measured in build/gds/CELL.gds; by hand:
#   bash scripts/rules/run_rules.sh [CELL]
# Each script prints its violations as NAME_violations = N; any failure exits non-zero.
set -euo pipefail
cd "$(dirname "$0")/../.."
if [ $# -ge 1 ]; then
  cell=$1
else
  [ -n "${SIGNOFF_NETLIST:-}" ] && [ -f "$SIGNOFF_NETLIST" ] || { echo "run_rules: no cell given and no \$SIGNOFF_NETLIST" >&2; exit 2; }
  cell=$(awk 'tolower($1) == ".subckt" {print $2; exit}' "$SIGNOFF_NETLIST")
  [ -n "$cell" ] || { echo "run_rules: no .subckt in $SIGNOFF_NETLIST" >&2; exit 2; }
fi
gds=build/gds/$cell.gds
[ -f "$gds" ] || { echo "run_rules: $gds missing (make layout-gds)" >&2; exit 2; }
echo "run_rules: cell $cell in $gds"
klayout -zz -rd gds="$gds" -rd cell="$cell" -r scripts/rules/lu_b.py
klayout -zz -rd gds="$gds" -rd cell="$cell" -r scripts/rules/wide_metal.py
