# ------------------------------------------------------------------------------
# re_open.py: figures of the RE-lead-lost benches
# ------------------------------------------------------------------------------
"""RE lead lost while running (design review DR6): figures of benches/re_open.sp and
benches/re_open_low.sp.

usage: python3 benches/post/re_open.py FILE
FILE: the deck's wrdata table (time, we, re, rec, ce, ivdd, icell, sw).
Prints i_vdd_hold_ua, cell_open_v, ifc_open_v, i_open_ua, i_vdd_open_ua, t_back_us, back_err_mv,
i_back_peak_ua (see meas_modes.re_open).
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
    a = ap.parse_args(argv)
    return meas.run_cli(lambda: meas_modes.re_open(a.file))


if __name__ == "__main__":
    sys.exit(main())
