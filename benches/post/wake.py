# ------------------------------------------------------------------------------
# wake.py: wake-up figures of the wake bench
# ------------------------------------------------------------------------------
"""Wake-up figures.

usage: python3 benches/post/wake.py FILE [--cmd 0.5] [--en-thr V] [--ready-thr V]
FILE: wrdata transient table with columns time, en, ready, we, re, ivdd (see meas.wake).
The thresholds default to SIGNOFF_VDDD / 2 from the environment; with neither, it fails.
Prints t_settle_us, overshoot_pct, t_ready_us, hold_err_mv, i_active_ua (the last three
only after a READY rise).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file")
    ap.add_argument("--cmd", type=float, default=0.5)
    ap.add_argument("--en-thr", type=float, default=None)
    ap.add_argument("--ready-thr", type=float, default=None)
    a = ap.parse_args(argv)

    def run():
        return meas.wake(a.file, cmd=a.cmd, en_thr=meas.logic_threshold(a.en_thr),
                         ready_thr=meas.logic_threshold(a.ready_thr))
    return meas.run_cli(run)


if __name__ == "__main__":
    sys.exit(main())
