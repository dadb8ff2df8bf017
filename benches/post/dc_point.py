# ------------------------------------------------------------------------------
# dc_point.py: signed potential error at one command
# ------------------------------------------------------------------------------
"""Signed potential error at one command.

usage: python3 benches/post/dc_point.py FILE [--vcmd V]
FILE: wrdata table with columns vcmd, we, re: one row, or several and --vcmd.
Prints err_mv = (V(WE) - V(RE) - vcmd) in mV, signed.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file")
    ap.add_argument("--vcmd", type=float, default=None)
    a = ap.parse_args(argv)
    return meas.run_cli(lambda: (meas.dc_point(a.file, a.vcmd), []))


if __name__ == "__main__":
    sys.exit(main())
