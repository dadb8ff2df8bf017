#!/usr/bin/env python3
"""make cv's settings: checked, then printed as the CV bench's plusargs.

    python3 scripts/cv_args.py RATE=100 N=1 AREA=0.01 CONC=1 D=7.6e-6 E0=-0.3 CDL=2e-7 RS=100

Every name must be given once, as a plain decimal number (N a whole one) inside its range below;
then the Randles-Sevcik peak that they give, ip, is checked against the IP's readout. Prints one
line of plusargs for model/cv_tb.sv and model/rs_cell.sv, or a message per refused value on
standard error and exits 2 (make cv then stops before it writes anything).

The ranges (also in the Makefile's comment):
  RATE  1 to 1000 mV/s  the cell steps 0.25 mV (4800 steps a cycle) at any rate; below 1 mV/s a
                        cycle lasts over 20 minutes, where a real unstirred cell no longer shows
                        semi-infinite linear diffusion; above 1 V/s a step (0.25 ms) is under five
                        of the model's slowest time constants (55 us at typ)
  N     1 to 4          electrons; with 0.25 mV steps the cell's peak is within 2 % at n = 4
  AREA  1e-3 to 1 cm2   below 1e-3 cm2 (a disk of 0.36 mm) radial diffusion at the edge, left
                        out of the cell, is no longer small at slow rates
  CONC  1e-3 to 100 mM  bulk concentration of O
  D     1e-7 to 1e-4 cm2/s
  E0    -0.45 to -0.15 V  the window is 0 to -0.6 V: E0 at least 0.15 V from either end
  CDL   0 to 1e-5 F     double layer
  RS    0 to 1e4 Ohm    solution resistance
  and: ip from 0.1 to 10 uA (the IP's range is +-10 uA; its readout offset at typ is about 20 nA),
  ip RS at most 50 mV (the peaks stay inside the window), Cdl v at most 10 uA.
"""
import math
import re
import sys

F_C = 96485.332       # Faraday constant, C/mol
R_GAS = 8.314462      # gas constant, J/(mol K)
T_K = 298.15          # the cell's temperature (model/rs_cell.sv's default)

# name: (low, high, unit, whole number)
RANGES = {
    "RATE": (1.0, 1000.0, "mV/s", False),
    "N": (1, 4, "", True),
    "AREA": (1e-3, 1.0, "cm2", False),
    "CONC": (1e-3, 100.0, "mM", False),
    "D": (1e-7, 1e-4, "cm2/s", False),
    "E0": (-0.45, -0.15, "V", False),
    "CDL": (0.0, 1e-5, "F", False),
    "RS": (0.0, 1e4, "Ohm", False),
}
IP_MIN_A, IP_MAX_A = 0.1e-6, 10e-6   # the analytic peak against the IP's readout
IR_MAX_V = 0.05                      # the peak's iR drop
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
WHOLE = re.compile(r"\+?\d+")


def check(args):
    """Return (values: dict name -> float, errors: list of str) for NAME=VALUE strings."""
    values, errors = {}, []
    for arg in args:
        name, sep, text = arg.partition("=")
        if not sep or name not in RANGES:
            errors.append(f"'{arg}' is not one of {', '.join(n + '=' for n in RANGES)}")
            continue
        if name in values:
            errors.append(f"{name} given twice")
            continue
        low, high, unit, whole = RANGES[name]
        shown = f"{low:g} to {high:g}" + (f" {unit}" if unit else "")
        if not (WHOLE if whole else NUMBER).fullmatch(text):
            kind = "a whole number" if whole else "a number"
            errors.append(f"{name}={text!r} is not {kind} ({shown})")
            continue
        val = float(text)
        if not (math.isfinite(val) and low <= val <= high):
            errors.append(f"{name}={text} is out of range ({shown})")
            continue
        values[name] = val
    for name in RANGES:
        if name not in values and not any(e.startswith(f"{name}=") for e in errors):
            errors.append(f"{name} missing")
    if errors:
        return values, errors
    v = values
    ip = (0.4463 * v["N"] * F_C * v["AREA"] * v["CONC"] * 1e-6
          * math.sqrt(v["N"] * F_C * v["RATE"] * 1e-3 * v["D"] / (R_GAS * T_K)))
    if not IP_MIN_A <= ip <= IP_MAX_A:
        errors.append(f"the Randles-Sevcik peak of these settings, {ip * 1e6:.4g} uA, is outside "
                      f"{IP_MIN_A * 1e6:g} to {IP_MAX_A * 1e6:g} uA (the IP's range is +-10 uA, "
                      "its readout offset about 20 nA)")
    if ip * v["RS"] > IR_MAX_V:
        errors.append(f"ip RS = {ip * v['RS'] * 1e3:.4g} mV is over {IR_MAX_V * 1e3:g} mV: the "
                      "peaks would leave the window")
    if v["CDL"] * v["RATE"] * 1e-3 > IP_MAX_A:
        errors.append(f"Cdl v = {v['CDL'] * v['RATE'] * 1e-3 * 1e6:.4g} uA is over "
                      f"{IP_MAX_A * 1e6:g} uA (the IP's range)")
    return values, errors


def plusargs(v):
    return " ".join([
        f"+rate_mv_s={v['RATE']!r}", f"+rs_n={int(v['N'])}", f"+rs_area_cm2={v['AREA']!r}",
        f"+rs_c_mol_cm3={v['CONC'] * 1e-6!r}", f"+rs_d_cm2_s={v['D']!r}",
        f"+rs_e0_v={v['E0']!r}", f"+rs_cdl_f={v['CDL']!r}", f"+rs_rs_ohm={v['RS']!r}"])


def main(argv):
    values, errors = check(argv)
    if errors:
        for err in errors:
            print(f"make cv: {err}", file=sys.stderr)
        return 2
    print(plusargs(values))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
