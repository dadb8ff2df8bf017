#!/usr/bin/env python3
"""Cyclic voltammetry records of the model's benches: read, find the peaks, plot.

A record (printed by model/cv_tb.sv and tests/rs_cell_tb.sv) is:
    # <bench> key=value key=value ...        the run's settings (first line)
    # columns: name name ...                  the columns of the data lines
    <numbers, one line a sample>              seg = 1 on the forward (negative-going) sweep, 2 back
    # end rows=K                              K data lines; without it the record is incomplete
Any line that does not parse, a missing column, a count that differs from K or a missing end line
is an error (ValueError), never skipped.

The analytic peak is the Randles-Sevcik equation (Bard and Faulkner, "Electrochemical Methods",
2nd ed., section 6.2.2): ip = 0.4463 n F A C (n F v D / R T)^1/2, which is
2.69e5 n^1.5 A C D^0.5 v^0.5 at 25 C (A in cm^2, C in mol/cm^3, D in cm^2/s, v in V/s).

Command line (make cv):
    python3 scripts/cv.py RECORD --png OUT.png --title TITLE
prints the faradaic peaks of the cell, the peaks of the current that the IP's readout reports,
their potentials and their ratio to the analytic ip, and plots current against potential.
"""
import argparse
import math
import textwrap
import sys

import numpy as np

F_C = 96485.332       # Faraday constant, C/mol
R_GAS = 8.314462      # gas constant, J/(mol K)


def randles_sevcik_ip(n, area_cm2, c_mol_cm3, d_cm2_s, v_v_s, t_k):
    """Peak current (A) of a reversible couple under linear diffusion, B&F 2nd ed. 6.2.2."""
    for name, val in (("n", n), ("area", area_cm2), ("c", c_mol_cm3), ("d", d_cm2_s),
                      ("v", v_v_s), ("t", t_k)):
        if not (val > 0 and math.isfinite(val)):
            raise ValueError(f"randles_sevcik_ip: {name} = {val!r} is not a positive number")
    return 0.4463 * n * F_C * area_cm2 * c_mol_cm3 * math.sqrt(n * F_C * v_v_s * d_cm2_s
                                                               / (R_GAS * t_k))


def parse_record(text, source="record"):
    """Return (settings: dict of str, columns: dict name -> np.array)."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# "):
        raise ValueError(f"{source}: no header line")
    head = lines[0][2:].split()
    settings = {"bench": head[0]} if head else {}
    for item in head[1:]:
        if "=" not in item:
            raise ValueError(f"{source}: header item '{item}' is not key=value")
        key, val = item.split("=", 1)
        settings[key] = val
    names, rows, end_rows = None, [], None
    for num, line in enumerate(lines[1:], start=2):
        if line.startswith("# columns:"):
            if names is not None:
                raise ValueError(f"{source}:{num}: a second columns line")
            names = line.split(":", 1)[1].split()
            if not names or len(set(names)) != len(names):
                raise ValueError(f"{source}:{num}: bad columns line")
            continue
        if line.startswith("# end"):
            parts = line.split()
            if len(parts) != 3 or not parts[2].startswith("rows="):
                raise ValueError(f"{source}:{num}: bad end line '{line}'")
            end_rows = int(parts[2][5:])
            if num != len(lines) and any(s.strip() for s in lines[num:]):
                raise ValueError(f"{source}:{num}: lines after the end line")
            break
        if names is None:
            raise ValueError(f"{source}:{num}: data before the columns line")
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{source}:{num}: {len(fields)} fields, {len(names)} columns")
        try:
            vals = [float(f) for f in fields]
        except ValueError:
            raise ValueError(f"{source}:{num}: unparsed line '{line}'") from None
        if not all(math.isfinite(v) for v in vals):
            raise ValueError(f"{source}:{num}: a value is not finite")
        rows.append(vals)
    if end_rows is None:
        raise ValueError(f"{source}: no end line (the run did not finish)")
    if end_rows != len(rows) or not rows:
        raise ValueError(f"{source}: {len(rows)} data lines, the end line says {end_rows}")
    data = np.array(rows)
    return settings, {n: data[:, i] for i, n in enumerate(names)}


def read_model_params(path):
    """The model's parameter file (benches/model/params.sh): 'name = number' lines, '#' comments."""
    out = {}
    with open(path) as fh:
        for num, line in enumerate(fh, start=1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            parts = line.split()
            if len(parts) != 3 or parts[1] != "=":
                raise ValueError(f"{path}:{num}: not 'name = number': {line.strip()}")
            try:
                out[parts[0]] = float(parts[2])
            except ValueError:
                raise ValueError(f"{path}:{num}: not a number: {parts[2]}") from None
    return out


def read_record(path):
    with open(path) as fh:
        return parse_record(fh.read(), source=path)


def _interior_extreme(e, i, pick, what):
    """Index of the extreme of i; refused where it lies on the segment's first or last sample
    (a current still growing at the end of a sweep has no peak)."""
    if len(i) < 5:
        raise ValueError(f"{what}: only {len(i)} samples")
    k = int(np.argmin(i)) if pick == "min" else int(np.argmax(i))
    if k in (0, len(i) - 1):
        raise ValueError(f"{what}: the extreme lies at the sweep's end (E = {e[k]:.4f} V), "
                         "no peak")
    return k


def peaks(cols, current="i_far_a", potential="e_v"):
    """Cathodic peak on the forward sweep (seg 1, the most negative current) and anodic peak on
    the return (seg 2, the most positive). Returns dict with ipc, epc, ipa, epa (A, V)."""
    for name in (current, potential, "seg"):
        if name not in cols:
            raise ValueError(f"peaks: no column '{name}'")
    seg = cols["seg"]
    if not np.all(np.isin(seg, (1, 2))):
        raise ValueError("peaks: seg other than 1 and 2")
    fwd, ret = seg == 1, seg == 2
    if not fwd.any() or not ret.any():
        raise ValueError("peaks: a sweep direction is missing")
    ef, i_f = cols[potential][fwd], cols[current][fwd]
    er, i_r = cols[potential][ret], cols[current][ret]
    kc = _interior_extreme(ef, i_f, "min", "cathodic peak (forward sweep)")
    ka = _interior_extreme(er, i_r, "max", "anodic peak (return sweep)")
    if i_f[kc] >= 0:
        raise ValueError(f"peaks: the forward sweep's peak is not cathodic ({i_f[kc]:.3e} A)")
    if i_r[ka] <= 0:
        raise ValueError(f"peaks: the return sweep's peak is not anodic ({i_r[ka]:.3e} A)")
    return {"ipc": float(i_f[kc]), "epc": float(ef[kc]), "ipa": float(i_r[ka]),
            "epa": float(er[ka])}


def setting(settings, key):
    if key not in settings:
        raise ValueError(f"header: no '{key}'")
    try:
        return float(settings[key])
    except ValueError:
        raise ValueError(f"header: {key}={settings[key]!r} is not a number") from None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("record")
    ap.add_argument("--png", required=True)
    ap.add_argument("--title", required=True)
    args = ap.parse_args(argv)
    try:
        settings, cols = read_record(args.record)
        rate_mv = setting(settings, "rate_mv_s")
        if not (rate_mv > 0 and math.isfinite(rate_mv)):
            raise ValueError(f"rate {rate_mv:g} mV/s is not positive")
        ip = randles_sevcik_ip(setting(settings, "n"), setting(settings, "area_cm2"),
                               setting(settings, "c_mol_cm3"), setting(settings, "d_cm2_s"),
                               rate_mv * 1e-3, setting(settings, "t_k"))
        far = peaks(cols, "i_far_a", "e_v")
        # the readout: (IOUT - AGND) through the transimpedance that the model's parameter file
        # gives (dda_gain times rsense_ohm), offset left in
        if "params" not in settings:
            raise ValueError("header: no 'params' (the model's parameter file)")
        mp = read_model_params(settings["params"])
        for key in ("dda_gain", "rsense_ohm"):
            if key not in mp:
                raise ValueError(f"{settings['params']}: no '{key}'")
        rt = mp["dda_gain"] * mp["rsense_ohm"]
        if not rt > 0:
            raise ValueError(f"{settings['params']}: transimpedance {rt!r} is not positive")
        i_read = (cols["iout_v"] - cols["agnd_v"]) / rt
        for key in ("iout_hi_v", "iout_lo_v"):
            if key not in mp:
                raise ValueError(f"{settings['params']}: no '{key}'")
        # the readout's swing: a sample within 1 mV of it is clipped
        clipped = int(np.sum((cols["iout_v"] - cols["agnd_v"] >= mp["iout_hi_v"] - 1e-3)
                             | (cols["iout_v"] - cols["agnd_v"] <= mp["iout_lo_v"] + 1e-3)))
        cols = dict(cols, i_read_a=i_read)
        rd = peaks(cols, "i_read_a", "e_v")
    except (OSError, ValueError) as exc:
        print(f"cv.py: {exc}", file=sys.stderr)
        return 1
    print(f"cv: {settings.get('bench')} at {rate_mv:g} mV/s, n {settings['n']}, A "
          f"{settings['area_cm2']} cm2, C {settings['c_mol_cm3']} mol/cm3, D {settings['d_cm2_s']} "
          f"cm2/s, E0 {settings.get('e0_v', '?')} V, Cdl {settings.get('cdl_f', '?')} F, Rs "
          f"{settings.get('rs_ohm', '?')} Ohm; model parameters {settings.get('params', '?')} "
          f"({settings.get('corner', '?')})")
    print(f"analytic ip (Randles-Sevcik)          {ip * 1e6:8.4f} uA;  readout transimpedance "
          f"{rt / 1e3:.3f} kOhm from the parameter file")
    for label, pk in (("cell, faradaic", far), ("readout (IOUT-AGND)/Rt", rd)):
        print(f"{label:24s} ipc {pk['ipc'] * 1e6:8.4f} uA at {pk['epc'] * 1e3:7.1f} mV, "
              f"ratio {-pk['ipc'] / ip:.4f};  ipa {pk['ipa'] * 1e6:8.4f} uA at "
              f"{pk['epa'] * 1e3:7.1f} mV;  dEp {(pk['epa'] - pk['epc']) * 1e3:.1f} mV")
    if clipped:
        print(f"readout clipped at its swing in {clipped} of {len(i_read)} samples: its peaks are "
              "the swing's, not the cell's")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.5), dpi=100)
    ax.plot(cols["e_v"], cols["i_we_a"] * 1e6, lw=1.2, label="cell current (WE)")
    ax.plot(cols["e_v"], i_read * 1e6, lw=0.8, ls="--", label="readout (IOUT - AGND) / Rt")
    ax.axhline(-ip * 1e6, color="0.6", lw=0.6, ls=":", label="-ip, Randles-Sevcik")
    ax.set_xlabel("V(WE) - V(RE)  (V)")
    ax.set_ylabel("current out of WE  (uA)")
    ax.set_title(textwrap.fill(args.title, 85), fontsize=6.5)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(args.png)
    plt.close(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
