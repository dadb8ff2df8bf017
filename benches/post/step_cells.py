# ------------------------------------------------------------------------------
# step_cells.py: overshoot, ringing and settling of the command step
# ------------------------------------------------------------------------------
"""Overshoot, ringing and settling of the 20 mV command step into a cell (benches/step_cells.sp).

usage: python3 benches/post/step_cells.py FILE
FILE: wrdata transient table with columns time, diff (V(WE) - V(RE)) and cmd (the command).
Prints overshoot_pct, ring_pct, f_ring_khz, t_ext_us, and t_settle_us and final_err_mv when the
record has settled (else a note says why not); see meas_step.command_step. An unreadable table,
a command without a step or a potential that does not follow it prints no figure.
"""
import argparse
import os
import sys

# a post script of its own run: one BLAS thread (the machine's cores run the simulations)
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
import meas_step  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file")
    a = ap.parse_args(argv)
    return meas.run_cli(lambda: meas_step.step_cells(a.file))


if __name__ == "__main__":
    sys.exit(main())
