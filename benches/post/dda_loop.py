# ------------------------------------------------------------------------------
# dda_loop.py: phase margins of the readout's loops
# ------------------------------------------------------------------------------
"""Phase margins of the readout's loops, from the tables that benches/dda_loop.sp writes.

usage: python3 benches/post/dda_loop.py [DIR]     (DIR defaults to $SIGNOFF_DIR)
Reads loop_{dda,fol}_{lo,mid,hi}.txt (frequency, tmag linear, tph in degrees) and prints,
for each, pm_<loop>_<level>_deg and fc_<loop>_<level>_khz, then pm_deg, the worst of all.
Any table that can't be measured fails the whole script (no figure printed).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402

LOOPS = ("dda", "fol")
LEVELS = ("lo", "mid", "hi")


def measure(folder):
    figures = {}
    worst = None
    for lp in LOOPS:
        for lv in LEVELS:
            path = os.path.join(folder, f"loop_{lp}_{lv}.txt")
            t = meas.read_table(path, ["frequency", "tmag", "tph"])
            pm, fc = meas.phase_margin(t["frequency"], t["tmag"], t["tph"])
            figures[f"pm_{lp}_{lv}_deg"] = pm
            figures[f"fc_{lp}_{lv}_khz"] = fc / 1e3
            worst = pm if worst is None else min(worst, pm)
    figures["pm_deg"] = worst
    return figures, []


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")

    def run():
        if not folder:
            raise meas.MeasError("no folder given and SIGNOFF_DIR is not set")
        return measure(folder)
    return meas.run_cli(run)


if __name__ == "__main__":
    sys.exit(main())
