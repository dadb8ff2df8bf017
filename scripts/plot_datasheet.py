# ------------------------------------------------------------------------------
# plot_datasheet.py: the datasheet's main curves from a run
# ------------------------------------------------------------------------------
"""Plot the datasheet's main curves from the tables of one `signoff run signoff/odepot.toml`.

usage: python3 scripts/plot_datasheet.py RUN_SPEC_DIR OUT_DIR
RUN_SPEC_DIR: build/signoff/odepot/spec of the run. Writes, all from the schematic, at the five
corners: dc_error.png (potential error against command, dummy cell), readout.png (readout
deviation from its line, 100 kOhm cell), loop.png (gain and phase of both loops into the dummy cell
at vcmd = 0). Fails on a missing or garbled table.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))
import meas  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("typ", "slow", "slow_cold", "fast", "fast_hot_low")


def main(argv):
    if len(argv) != 2:
        sys.stderr.write(__doc__)
        return 2
    spec, out = argv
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
        fig.tight_layout()
        fig.savefig(os.path.join(out, name))

    try:
        series = []
        for c in CORNERS:
            t = meas.read_table(os.path.join(spec, "dc", c, "dc.txt"), ["vcmd", "we", "re"])
            series.append((t["vcmd"], (t["we"] - t["re"] - t["vcmd"]) * 1e3, c))
        single("dc_error.png", "command vcmd (V)", "V(WE)-V(RE)-vcmd (mV)",
               "systematic potential error, dummy cell (schematic, bench dc)", series)

        series = []
        for c in CORNERS:
            t = meas.read_table(os.path.join(spec, "lin", c, "lin.txt"), ["icell", "iout", "agnd"])
            i, y = t["icell"], t["iout"] - t["agnd"]
            g, o = np.polyfit(i, y, 1)
            series.append((i * 1e6, (y - (g * i + o)) / (abs(g) * 10e-6) * 100, f"{c} ({g / 1e3:.1f} kOhm)"))
        single("readout.png", "cell current (uA)", "deviation from line (% FS)",
               "readout transfer, 100 kOhm cell (schematic, bench lin)", series)

        fig, axes = plt.subplots(2, 2, figsize=(7.6, 4.6), dpi=90, sharex=True)
        for col, (name, title) in enumerate((("diff", "differential loop"), ("cm", "common-mode loop"))):
            a1, a2 = axes[0][col], axes[1][col]
            for c in CORNERS:
                t = meas.read_table(os.path.join(spec, "loop", f"{c}_vcmd_0.0", f"loop_{name}.txt"),
                                    ["frequency", "tmag", "tph"])
                a1.semilogx(t["frequency"], 20 * np.log10(t["tmag"]), label=c)
                a2.semilogx(t["frequency"], t["tph"], label=c)
            a1.axhline(0, color="grey", lw=0.6)
            a1.set_ylim(-60, 100)
            a1.set_title(f"{title}, dummy cell, vcmd = 0", fontsize=9)
            a2.set_xlabel("frequency (Hz)")
        axes[0][0].set_ylabel("|T| (dB)")
        axes[1][0].set_ylabel("phase of T (deg)")
        axes[0][0].legend(fontsize=7)
        fig.suptitle("loop gain of both loops (schematic, bench loop, five corners)", fontsize=9)
        fig.tight_layout()
        fig.savefig(os.path.join(out, "loop.png"))
    except meas.MeasError as exc:
        sys.stderr.write(f"error: {exc}\n")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
