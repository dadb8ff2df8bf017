# ------------------------------------------------------------------------------
# disturb.py: ringing of both loops after the disturbance steps
# ------------------------------------------------------------------------------
"""Ringing of both loops after the disturbance bench's current steps (benches/disturb.sp).

usage: python3 benches/post/disturb.py FILE
FILE: wrdata transient table with columns time, diff (V(WE) - V(RE)) and cm (V(RE) - V(AGND)),
steps into WE at 5 us and into RE at 65 us, record to 125 us (see meas_step.ringing).
Prints ring_pct (the worst decrement of the four windows), t10_us, and for each step (we, re)
and observable (diff, cm): ring_*_pct, f_ring_*_khz, pk1_*_mv, pk2_*_mv, t10_*_us. A window with
no response, no first peak or no settled end fails the whole (no figure).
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
    return meas.run_cli(lambda: meas_step.disturb(a.file))


if __name__ == "__main__":
    sys.exit(main())
