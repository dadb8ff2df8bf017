"""Plot the wake-up transient that benches/wake.sp wrote (schematic, one corner) to a small PNG.

usage: python3 scripts/plot_wake.py WAKE_TXT OUT_PNG [--title TEXT]
WAKE_TXT: the wrdata table of the wake bench (time, en, ready, we, re, ivdd).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))
import meas  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("table")
    ap.add_argument("png")
    ap.add_argument("--title", default="wake-up, whole circuit with the sequencer (schematic)")
    a = ap.parse_args(argv)
    try:
        t = meas.read_table(a.table, ["time", "en", "ready", "we", "re", "ivdd"])
    except meas.MeasError as exc:
        sys.stderr.write(f"error: {exc}\n")
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    us = t["time"] * 1e6
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True, dpi=90)
    ax1.plot(us, (t["we"] - t["re"]) * 1e3, label="V(WE) - V(RE)")
    ax1.axhline(500, color="grey", lw=0.6, ls=":")
    ax1.set_ylabel("cell potential (mV)")
    ax1.set_title(a.title, fontsize=9)
    ax1b = ax1.twinx()
    ax1b.plot(us, t["en"], color="tab:green", lw=0.8, label="EN")
    ax1b.plot(us, t["ready"], color="tab:red", lw=0.8, label="READY")
    ax1b.set_ylabel("logic (V)")
    ax1b.legend(loc="center right", fontsize=8)
    ax2.plot(us, t["ivdd"] * 1e6, color="tab:purple")
    ax2.set_ylabel("I(VDD) (uA)")
    ax2.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(a.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
