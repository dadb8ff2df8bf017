# ------------------------------------------------------------------------------
# model_compare.py: the model against the circuit on the readout
# ------------------------------------------------------------------------------
"""The model against the whole circuit on the readout transfer (row model_agreement).

usage: python3 benches/post/model_compare.py --points CIRCUIT > POINTS
       python3 benches/post/model_compare.py CIRCUIT MODEL PARAMS

CIRCUIT: benches/lin.sp's table (wrdata: vcmd, we, re, icell, iout, agnd, ...), the whole
circuit's readout into the 100 kOhm cell over +-1 V. MODEL: the same sweep on
model/odepot_model.sv (benches/model/model_sweep_tb.sv: vcmd, iout, we, re, ce, agnd).
PARAMS: the model's parameter file (benches/post/model_params.py).

--points writes the circuit's commands, one a line, for the model's sweep.
--hold-us PARAMS prints how long the model's sweep holds each command: 15 times the longest time
constant of the parameter file (the ramp, the pole pair's decay 1 / (zeta 2 pi f_loop_hz), the
slow part), so that a 20 mV step has settled to e^-15 of itself (6 nV) when the point is read.

Figures:
  readout_dev_pct_fs   max over the sweep of |IOUT_model - IOUT_circuit|, turned into cell current
                       by the model's transimpedance (dda_gain x rsense_ohm from PARAMS, the block
                       figure, which the compared data cannot move), in % of the 10 uA full scale:
                       100 * max|dIOUT| / (dda_gain * rsense_ohm) / 10 uA
  transimpedance_kohm  |slope| of the circuit's least-squares line of V(IOUT) - V(AGND) against its
                       own cell current (the whole-circuit figure, for the transimpedance row)
  z_model_kohm         dda_gain x rsense_ohm, the model's (from the blocks)
  readout_dev_vcmd_v   the command where the largest deviation sits
  pot_dev_max_mv       max |E_model - E_circuit|, E = V(WE) - V(RE), for information
The two tables must hold the same commands in the same order (within 1 uV). A missing, garbled
or mismatched input is an error (exit 2, no figure).
"""
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
from meas import MeasError  # noqa: E402

FULL_SCALE_A = meas.FULL_SCALE_A   # 10 uA
VCMD_MATCH_V = 1e-6


def read_params(path, names):
    """{name: value} for the named parameters of a `name = value` file ('#' comments)."""
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise MeasError(f"{path}: cannot read ({exc.strerror})") from exc
    vals = {}
    for num, line in enumerate(lines, start=1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        m = re.fullmatch(r"(\w+)\s*=\s*(\S+)", s)
        if not m:
            raise MeasError(f"{path}:{num}: not 'name = number': {line!r}")
        try:
            v = float(m.group(2))
        except ValueError as exc:
            raise MeasError(f"{path}:{num}: not a number: {m.group(2)!r}") from exc
        if not np.isfinite(v):
            raise MeasError(f"{path}:{num}: not finite")
        if m.group(1) in vals:
            raise MeasError(f"{path}:{num}: '{m.group(1)}' given twice")
        vals[m.group(1)] = v
    missing = [n for n in names if n not in vals]
    if missing:
        raise MeasError(f"{path}: missing {' '.join(missing)}")
    return {n: vals[n] for n in names}


def compare(circuit, model, params):
    """The figures above from the three files; returns (figures, notes)."""
    c = meas.read_table(circuit, ["vcmd", "we", "re", "icell", "iout", "agnd"])
    m = meas.read_table(model, ["vcmd", "iout", "we", "re"])
    p = read_params(params, ["dda_gain", "rsense_ohm"])
    n = len(c["vcmd"])
    if n < 3:
        raise MeasError(f"{circuit}: fewer than three points")
    if len(m["vcmd"]) != n:
        raise MeasError(f"{model}: {len(m['vcmd'])} points, the circuit's sweep has {n}")
    if np.max(np.abs(m["vcmd"] - c["vcmd"])) > VCMD_MATCH_V:
        raise MeasError(f"{model}: its commands are not the circuit's")
    z_model = p["dda_gain"] * p["rsense_ohm"]
    if not z_model > 0:
        raise MeasError(f"{params}: the model's transimpedance {z_model:.4g} Ohm is not positive")
    i = c["icell"]
    if np.ptp(i) <= 0:
        raise MeasError(f"{circuit}: the cell current does not vary")
    slope, _ = np.polyfit(i, c["iout"] - c["agnd"], 1)
    dev = np.abs(m["iout"] - c["iout"])
    k = int(np.argmax(dev))
    figures = {
        "readout_dev_pct_fs": dev[k] / z_model / FULL_SCALE_A * 100.0,
        "transimpedance_kohm": abs(slope) / 1e3,
        "z_model_kohm": z_model / 1e3,
        "readout_dev_vcmd_v": c["vcmd"][k],
        "pot_dev_max_mv": np.max(np.abs((m["we"] - m["re"]) - (c["we"] - c["re"]))) * 1e3,
    }
    notes = []
    if slope <= 0:
        notes.append("model_compare: the circuit's readout falls with the cell current (sign)")
    return figures, notes


def points(circuit):
    c = meas.read_table(circuit, ["vcmd"])
    if len(c["vcmd"]) < 3:
        raise MeasError(f"{circuit}: fewer than three points")
    return "".join(f"{v:.9e}\n" for v in c["vcmd"])


HOLD_TAUS = 15.0


def hold_us(params):
    p = read_params(params, ["tau_ramp_s", "f_loop_hz", "zeta_loop", "tau_slow_s"])
    if p["f_loop_hz"] <= 0 or p["zeta_loop"] <= 0:
        raise MeasError(f"{params}: f_loop_hz and zeta_loop must be positive")
    taus = [p["tau_ramp_s"], 1.0 / (2 * np.pi * p["f_loop_hz"] * p["zeta_loop"]), p["tau_slow_s"]]
    if min(taus) <= 0:
        raise MeasError(f"{params}: a time constant is not positive")
    return HOLD_TAUS * max(taus) * 1e6


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--points", metavar="CIRCUIT")
    ap.add_argument("--hold-us", metavar="PARAMS")
    ap.add_argument("files", nargs="*")
    a = ap.parse_args(argv)
    if a.hold_us:
        try:
            print(f"{hold_us(a.hold_us):.6g}")
        except MeasError as exc:
            sys.stderr.write(f"error: {exc}\n")
            return 2
        return 0
    if a.points:
        if a.files:
            ap.error("--points takes no other file")
        try:
            text = points(a.points)
        except MeasError as exc:
            sys.stderr.write(f"error: {exc}\n")
            return 2
        sys.stdout.write(text)
        return 0
    if len(a.files) != 3:
        ap.error("need CIRCUIT MODEL PARAMS")
    return meas.run_cli(lambda: compare(*a.files))


if __name__ == "__main__":
    sys.exit(main())
