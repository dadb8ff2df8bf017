# ------------------------------------------------------------------------------
# dc.py: potential error over a command sweep
# ------------------------------------------------------------------------------
"""Potential error over a command sweep.

usage: python3 benches/post/dc.py FILE
FILE: wrdata table with columns vcmd, we, re, agnd. Prints err_max_mv, re_err_max_mv.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file")
    a = ap.parse_args(argv)
    return meas.run_cli(lambda: (meas.dc(a.file), []))


if __name__ == "__main__":
    sys.exit(main())
