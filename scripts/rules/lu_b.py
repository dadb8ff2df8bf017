# ------------------------------------------------------------------------------
# lu_b.py: the latch-up rule LU.b on a GDS
# ------------------------------------------------------------------------------
# The project's latch-up rule LU.b on a GDS: every part of an N+ area outside an NWell
# lies within 20 um of a substrate tie (P+ Activ outside NWell). Prints lu_b_violations = N, the
# number of separate pieces of N+ Activ farther than that.
#   klayout -zz -rd gds=FILE [-rd cell=NAME] -r scripts/rules/lu_b.py
# A missing file, an empty layout or any error exits non-zero and prints no figure.
import math
import os
import sys
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gds_rules  # noqa: E402

DIST = 20.0   # um


def main(path, cellname=None):
    ly, top = gds_rules.open_top(path, cellname)

    activ, psd, nwell = (gds_rules.layer_region(ly, top, l, 0) for l in (1, 14, 31))
    if activ.is_empty():
        raise RuntimeError("%s: no Activ at all" % path)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    d = int(round(DIST / ly.dbu))
    # the reach of the ties: their Minkowski sum with a 64-gon inscribed in the 20 um circle, never
    # generous (at most 0.03 um short between its vertices); plain sizing grows square corners
    # that reach 28 um diagonally
    circle = pya.Polygon([pya.Point(round(d * math.cos(2 * math.pi * k / 64)),
                                    round(d * math.sin(2 * math.pi * k / 64))) for k in range(64)])
    reach = ties.minkowski_sum(circle).merged()
    far = (nplus - reach).merged()
    for p in far.each():
        b = p.bbox().to_dtype(ly.dbu)
        print("lu_b: N+ beyond %g um of a tie: (%.2f, %.2f; %.2f, %.2f)" % (DIST, b.left, b.bottom, b.right, b.top))
    print("lu_b_violations = %d" % far.count())


gds_rules.run(main, "lu_b", (globals().get("gds"), globals().get("cell")))
