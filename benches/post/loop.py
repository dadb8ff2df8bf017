"""Phase margin and crossover of one loop.

usage: python3 benches/post/loop.py FILE PREFIX [--db]
FILE: wrdata table with columns frequency, tmag (|T|, linear; in dB with --db), tph
(continuous phase of T in degrees, 0 at low frequency for negative feedback).
Prints PREFIX_pm_deg (worst over every unity-gain crossing) and PREFIX_fc_khz (there).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file")
    ap.add_argument("prefix")
    ap.add_argument("--db", action="store_true", help="tmag is in dB")
    a = ap.parse_args(argv)
    return meas.run_cli(lambda: (meas.loop(a.file, a.prefix, db=a.db), []))


if __name__ == "__main__":
    sys.exit(main())
