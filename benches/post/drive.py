# ------------------------------------------------------------------------------
# drive.py: drive and overload recovery of the bridge
# ------------------------------------------------------------------------------
"""Drive and overload recovery of the class-AB bridge (benches/drive.sp).

usage: python3 benches/post/drive.py DIR
DIR holds drive_dc.txt (vcmd, we, re, iop, ion from the dc sweep of the command) and
drive_tran.txt (time, vcmd, we, re, iop, sh from the overload transient), as the deck writes them.
Prints i_drive_ua (the least of the four reaches), i_outp_src_ua, i_outp_snk_ua, i_outn_src_ua,
i_outn_snk_ua, i_over_ua, t_rec_us and over_mv (see meas_step.drive). Anything that can't be
measured (a recovery that has not settled, a sweep off the command at 0 V, shunt edges at the
wrong times) fails the whole: no figure. A reach that holds to the sweep's end is printed as the
lower bound it is, with a note.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
import meas_step  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("dir")
    a = ap.parse_args(argv)
    return meas.run_cli(lambda: meas_step.drive(os.path.join(a.dir, "drive_dc.txt"),
                                                os.path.join(a.dir, "drive_tran.txt")))


if __name__ == "__main__":
    sys.exit(main())
