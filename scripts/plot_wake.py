# ------------------------------------------------------------------------------
# plot_wake.py: plots the wake bench's transient
# ------------------------------------------------------------------------------
"""Plot the wake-up transient that benches/wake.sp wrote (schematic, one corner) to a small PNG.

usage: python3 scripts/plot_wake.py WAKE_TXT OUT_PNG [--title TEXT] [--run RUN_DIR [--note TEXT]]
WAKE_TXT: the wrdata table of the wake bench (time, en, ready, we, re, ivdd, bias_en, cm_en,
diff_rel). Three panels: the cell potential with EN and READY; its error against the final value
(the mean of the record's last 2 us, as benches/post/wake.py takes it) on a +-10 mV scale with the
2 mV band; the supply current with each enable's rise marked and the peak after it printed.
A footer names this script and the record; with --run, the run (scripts/run_info.py) too, and the
default title says schematic or extracted core from the run's configuration.
"""
import argparse
import os
import sys
import textwrap

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))
import meas  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run_info  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("table")
    ap.add_argument("png")
    ap.add_argument("--title", default=None)
    ap.add_argument("--run", default=None, help="the run folder the record comes from")
    ap.add_argument("--note", default="")
    a = ap.parse_args(argv)
    kind, footer = "schematic", "scripts/plot_wake.py from " + a.table
    if a.run:
        try:
            info = run_info.read_run(a.run, a.note)
        except run_info.RunError as exc:
            sys.stderr.write(f"plot_wake: error: {exc}\n")
            return 2
        kind = "extracted core" if info["extracted"] else "schematic"
        footer += ", " + run_info.describe(info).replace("`", "")
    footer = textwrap.fill(footer, 120)
    if a.title is None:   # the record's folder is its corner in a run (spec/wake/CORNER/wake.txt)
        corner = os.path.basename(os.path.dirname(os.path.abspath(a.table)))
        a.title = f"wake-up at {corner}, whole circuit with the sequencer ({kind})"
    try:
        t = meas.read_table(a.table, ["time", "en", "ready", "we", "re", "ivdd", "bias_en", "cm_en",
                                      "diff_rel"])
    except meas.MeasError as exc:
        sys.stderr.write(f"error: {exc}\n")
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    time = t["time"]
    us = time * 1e6
    d = t["we"] - t["re"]
    final = meas._mean_over(time, d, time[-1] - meas.FINAL_WINDOW_S, time[-1])
    thr = 0.5 * max(float(np.max(t["en"])), 1e-3)
    rises = {}
    for name in ("en", "bias_en", "cm_en", "diff_rel", "ready"):
        r = meas._first_rise(time, t[name], thr, time[0])
        if r is None:
            sys.stderr.write(f"error: {name} never rises in {a.table}\n")
            return 2
        rises[name] = r * 1e6
    fig, (ax1, ax2, ax3) = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True, dpi=90)
    ax1.plot(us, d * 1e3, label="V(WE) - V(RE)")
    ax1.set_ylabel("cell potential (mV)")
    ax1.set_title(a.title, fontsize=9)
    ax1b = ax1.twinx()
    ax1b.plot(us, t["en"], color="tab:green", lw=0.8, label="EN")
    ax1b.plot(us, t["ready"], color="tab:red", lw=0.8, label="READY")
    ax1b.set_ylabel("logic (V)")
    ax1b.legend(loc="center right", fontsize=8)
    ax2.plot(us, (d - final) * 1e3, color="tab:blue", lw=0.9)
    ax2.axhspan(-2, 2, color="tab:green", alpha=0.15, lw=0, label="2 mV band")
    ax2.set_ylim(-10, 10)
    ax2.set_ylabel("error to final (mV)")
    ax2.legend(loc="lower right", fontsize=8)
    ax3.plot(us, t["ivdd"] * 1e6, color="tab:purple", lw=0.9)
    names = ["bias_en", "cm_en", "diff_rel", "ready"]
    peaks = []
    for k, name in enumerate(names):
        t0 = rises[name]
        t1 = rises[names[k + 1]] if k + 1 < len(names) else us[-1]
        seg = (us >= t0) & (us < t1)
        peak = float(np.max(t["ivdd"][seg])) * 1e6 if np.any(seg) else float("nan")
        for ax in (ax1, ax2, ax3):
            ax.axvline(t0, color="grey", lw=0.5, ls=":")
        peaks.append(f"{name} at {t0:.1f} us: peak {peak:.0f} uA")
    ax3.text(0.98, 0.95, "\n".join(peaks), transform=ax3.transAxes, ha="right", va="top", fontsize=7)
    ax3.set_xlim(0, min(us[-1], rises["ready"] + 50))
    ax3.set_ylabel("I(VDD) (uA)")
    ax3.set_xlabel("time (us)")
    fig.text(0.005, 0.003, footer, fontsize=6, color="grey")
    fig.tight_layout(rect=(0, 0.035, 1, 1))
    fig.savefig(a.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
