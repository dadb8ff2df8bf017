# ------------------------------------------------------------------------------
# lin.py: readout nonlinearity over the cell sweep
# ------------------------------------------------------------------------------
"""Readout nonlinearity.

usage: python3 benches/post/lin.py FILE
FILE: wrdata table with columns vcmd, we, re, icell, iout, agnd, iagnd (see meas.lin).
Prints nl_pct_fs (only when the potential follows the command within 3 mV and the cell
current reaches +-9.9 uA), gain_kohm, offset_mv, pot_err_max_mv, agnd_pin_ua,
icell_max_ua, icell_min_ua.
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
    return meas.run_cli(lambda: meas.lin(a.file))


if __name__ == "__main__":
    sys.exit(main())
