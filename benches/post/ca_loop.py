# ------------------------------------------------------------------------------
# ca_loop.py: phase margins of the control amplifier's two loops
# ------------------------------------------------------------------------------
"""Phase margins of the control amplifier's two loops, from the tables benches/loop*.sp write.

usage: python3 benches/post/ca_loop.py DIR [--suffix S]
Reads DIR/loop_diff.txt and DIR/loop_cm.txt (frequency, tmag linear, tph in degrees) and
prints pm_diff{S}_deg, fc_diff{S}_khz, pm_cm{S}_deg and fc_cm{S}_khz. Either table missing or
unmeasurable fails the whole script (no figure printed).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402


def measure(folder, suffix=""):
    figures = {}
    for loop in ("diff", "cm"):
        t = meas.read_table(os.path.join(folder, f"loop_{loop}.txt"), ["frequency", "tmag", "tph"])
        pm, fc = meas.phase_margin(t["frequency"], t["tmag"], t["tph"])
        figures[f"pm_{loop}{suffix}_deg"] = pm
        figures[f"fc_{loop}{suffix}_khz"] = fc / 1e3
    return figures, []


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder")
    ap.add_argument("--suffix", default="")
    a = ap.parse_args(argv)
    return meas.run_cli(lambda: measure(a.folder, a.suffix))


if __name__ == "__main__":
    sys.exit(main())
