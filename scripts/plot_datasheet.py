# ------------------------------------------------------------------------------
# plot_datasheet.py: the datasheet's main curves from a run
# ------------------------------------------------------------------------------
"""Plot the datasheet's main curves from the tables of one `signoff run signoff/odepot.toml`.

usage: python3 scripts/plot_datasheet.py RUN_DIR OUT_DIR [--note TEXT]
RUN_DIR: the run's folder (build/signoff/NAME); its records are read from RUN_DIR/spec. Writes, at
the five corners: dc_error.png (potential error against command, dummy cell), readout.png (readout
deviation from its line, 100 kOhm cell), loop.png (gain and phase of both loops into the dummy cell
at vcmd = 0); and loop_cells.png, both loops into each cell of the electrode family at typ, +1 V. Each title says schematic or extracted core (scripts/run_info.py, from the run's
configuration), and a footer names this script and the run (NOTE added). Fails on a missing run,
report or configuration, or a missing or garbled table.
"""
import argparse
import os
import sys
import textwrap

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))
import meas  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run_info  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("typ", "slow", "slow_cold", "fast", "fast_hot_low")
# the cells of benches/cells/cell_family.spice, by the parameter cell
CELLS = ((1, "dummy"), (2, "dl100n"), (3, "dl1u"), (4, "res"), (5, "low"), (6, "re100k_dummy"),
         (7, "re100k_res"))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run")
    ap.add_argument("out")
    ap.add_argument("--note", default="")
    a = ap.parse_args(argv)
    try:
        info = run_info.read_run(a.run, a.note)
    except run_info.RunError as exc:
        sys.stderr.write(f"plot_datasheet: error: {exc}\n")
        return 2
    spec, out = os.path.join(a.run, "spec"), a.out
    kind = "extracted core" if info["extracted"] else "schematic"
    footer = textwrap.fill("scripts/plot_datasheet.py from " + run_info.describe(info).replace("`", ""), 105)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    def single(name, xlabel, ylabel, title, series):
        """One plot of one curve a corner: series holds (x, y, label) for each."""
        fig, ax = plt.subplots(figsize=(5.6, 3.4), dpi=90)
        for x, y, label in series:
            ax.plot(x, y, label=label)
        ax.set_xlabel(xlabel)
        ax.set_ylabel(ylabel)
        ax.set_title(title, fontsize=9)
        ax.legend(fontsize=8)
        fig.text(0.005, 0.005, footer, fontsize=6, color="grey")
        fig.tight_layout(rect=(0, 0.06, 1, 1))
        fig.savefig(os.path.join(out, name))

    def loops(name, curves, where, ylim, legend, suptitle):
        """Gain and phase of both loops, one curve a (label, run folder) of curves."""
        fig, axes = plt.subplots(2, 2, figsize=(7.6, 4.6), dpi=90, sharex=True)
        for col, (kind_, title) in enumerate((("diff", "differential loop"), ("cm", "common-mode loop"))):
            a1, a2 = axes[0][col], axes[1][col]
            for label, folder in curves:
                t = meas.read_table(os.path.join(folder, f"loop_{kind_}.txt"), ["frequency", "tmag", "tph"])
                a1.semilogx(t["frequency"], 20 * np.log10(t["tmag"]), label=label)
                a2.semilogx(t["frequency"], t["tph"], label=label)
            a1.axhline(0, color="grey", lw=0.6)
            a1.set_ylim(*ylim)
            a1.set_title(f"{title}, {where}", fontsize=9)
            a2.set_xlabel("frequency (Hz)")
        axes[0][0].set_ylabel("|T| (dB)")
        axes[1][0].set_ylabel("phase of T (deg)")
        axes[0][1].legend(fontsize=legend)
        fig.suptitle(suptitle, fontsize=9)
        fig.text(0.005, 0.005, footer, fontsize=6, color="grey")
        fig.tight_layout(rect=(0, 0.06, 1, 1))
        fig.savefig(os.path.join(out, name))

    try:
        series = []
        for c in CORNERS:
            t = meas.read_table(os.path.join(spec, "dc", c, "dc.txt"), ["vcmd", "we", "re"])
            series.append((t["vcmd"], (t["we"] - t["re"] - t["vcmd"]) * 1e3, c))
        single("dc_error.png", "command vcmd (V)", "V(WE)-V(RE)-vcmd (mV)",
               f"systematic potential error, dummy cell ({kind}, bench dc)", series)

        series = []
        for c in CORNERS:
            t = meas.read_table(os.path.join(spec, "lin", c, "lin.txt"), ["icell", "iout", "agnd"])
            i, y = t["icell"], t["iout"] - t["agnd"]
            g, o = np.polyfit(i, y, 1)
            series.append((i * 1e6, (y - (g * i + o)) / (abs(g) * 10e-6) * 100, f"{c} ({g / 1e3:.1f} kOhm)"))
        single("readout.png", "cell current (uA)", "deviation from line (% FS)",
               f"readout transfer, 100 kOhm cell ({kind}, bench lin)", series)

        loops("loop.png", [(c, os.path.join(spec, "loop", f"{c}_vcmd_0.0")) for c in CORNERS],
              "dummy cell, vcmd = 0", (-60, 100), 7,
              f"loop gain of both loops ({kind}, bench loop, five corners)")
        loops("loop_cells.png",
              [(cell, os.path.join(spec, "loop_cells", f"typ_cell_{n}_vcmd_1.0")) for n, cell in CELLS],
              "typ, vcmd = +1 V", (-60, 140), 6,
              f"loop gain into the electrode family ({kind}, bench loop_cells; low cell at +20 mV)")
    except meas.MeasError as exc:
        sys.stderr.write(f"error: {exc}\n")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
