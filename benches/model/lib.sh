# ------------------------------------------------------------------------------
# lib.sh: shared helpers of the model bench scripts
# ------------------------------------------------------------------------------
# Shared by params.sh and model.sh (sourced, not run).
# run_deck NAME BODY: writes NAME.sp in the current folder -- a title line, .include of the
# corner's header ($SIGNOFF_HEADER: .lib lines, .temp, .param vdd/vddd, options) and of the
# cells ($SIGNOFF_NETLIST), then BODY's lines after its own title -- and runs it in ngspice
# (batch), log in NAME.log. Relative .include lines (benches/cells/..., ip/...) resolve through
# the links to the project's benches/ and ip/ that link_root makes in the current folder.
# Fails (non-zero) when ngspice fails, prints an error, or aborts a simulation.
link_root() {
  local root=$1
  for d in benches ip; do
    [ -e "$d" ] || ln -s "$root/$d" "$d"
  done
  # ngspice reads .spiceinit from the current folder: one thread (shared machine), and the kit's
  # compiled device models (OSDI), found beside the model libraries that the header names
  : "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set (run under signoff, or set it)}"
  local lib osdi
  lib=$(sed -n 's/^\.lib[[:space:]]\{1,\}\([^[:space:]]*\)[[:space:]].*/\1/p' "$SIGNOFF_HEADER" | head -n 1)
  [ -n "$lib" ] || { echo "model: no .lib line in $SIGNOFF_HEADER" >&2; return 2; }
  osdi="$(dirname "$(dirname "$lib")")/osdi"
  local files=("$osdi"/*.osdi)
  [ -f "${files[0]}" ] || { echo "model: no compiled device models (*.osdi) in $osdi" >&2; return 2; }
  {
    echo "set num_threads=1"
    for f in "${files[@]}"; do echo "osdi '$f'"; done
  } > .spiceinit
}

run_deck() {
  local name=$1 body=$2
  : "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set (run under signoff, or set it)}"
  : "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set (run under signoff, or set it)}"
  [ -f "$SIGNOFF_HEADER" ] || { echo "model: no header file $SIGNOFF_HEADER" >&2; return 2; }
  [ -f "$SIGNOFF_NETLIST" ] || { echo "model: no netlist file $SIGNOFF_NETLIST" >&2; return 2; }
  [ -f "$body" ] || { echo "model: no deck $body" >&2; return 2; }
  {
    head -n 1 "$body"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    tail -n +2 "$body"
  } > "$name.sp"
  local rc=0
  ngspice -b "$name.sp" > "$name.log" 2>&1 || rc=$?
  if [ "$rc" -ne 0 ]; then
    echo "model: ngspice exited with $rc on $name.sp (see $name.log)" >&2; return 3
  fi
  if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small|no such (vector|file)|could not find' "$name.log"; then
    echo "model: ngspice reported an error on $name.sp:" >&2
    grep -Ei '^(error|fatal)|aborted|timestep too small|no such|could not find' "$name.log" | head -5 >&2
    return 3
  fi
}
