# ------------------------------------------------------------------------------
# reset.py: figures of the reset bench
# ------------------------------------------------------------------------------
"""Reset at -1 V (design review DR7): figures of benches/reset.sp.

usage: python3 benches/post/reset.py FILE [--thr V]
FILE: the deck's wrdata table (time, rst_n, en, ready, we, re, vdl, icell, idl).
The logic threshold defaults to SIGNOFF_VDDD / 2 from the environment; with neither, it fails.
Prints v_reset_mv, t_reset_10mv_us, cell_end_mv, i_reset_peak_ua, i_dl_peak_ua
(see meas_modes.reset).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
import meas_modes  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file")
    ap.add_argument("--thr", type=float, default=None)
    a = ap.parse_args(argv)
    return meas.run_cli(lambda: meas_modes.reset(a.file, meas.logic_threshold(a.thr)))


if __name__ == "__main__":
    sys.exit(main())
