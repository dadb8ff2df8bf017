# ------------------------------------------------------------------------------
# wide_metal.py: wide-metal spacing rules on a GDS
# ------------------------------------------------------------------------------
# The project's wide-metal spacing rules on a GDS. The space beside a wide line,
# where the two run side by side (projection) over more than the given length:
#   m1_wide_space   Metal1 wider than 0.3 um, run above 1 um: 0.22 um
#   mn_wide_space   Metal2..Metal5 wider than 0.39 um, run above 1 um: 0.24 um
#   mn_huge_space   Metal2..Metal5 wider than 10 um, run above 10 um: 0.6 um
#   tm2_wide_space  TopMetal2 wider than 5 um, run above 50 um: 5 um
# Prints NAME_violations = N for each rule (edge pairs closer than the rule, one edge on a part
# of the line wider than the rule's width).
#   klayout -zz -rd gds=FILE [-rd cell=NAME] -r scripts/rules/wide_metal.py
# A missing file, an empty layout or any error exits non-zero and prints no figure.
import os
import sys
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gds_rules  # noqa: E402

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}
RULES = [  # name, layers, wider than, run above, space (um)
    ("m1_wide_space", ["Metal1"], 0.3, 1.0, 0.22),
    ("mn_wide_space", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("mn_huge_space", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("tm2_wide_space", ["TopMetal2"], 5.0, 50.0, 5.0),
]


def violations(reg, dbu, width, run, space):
    """Edge pairs of reg closer than space over a projection above run, one edge on a wide part."""
    half = int(round(width / 2 / dbu)) + 1
    wide = reg.sized(-half).sized(half) & reg          # the parts wider than width
    if wide.is_empty():
        return []
    pairs = reg.space_check(int(round(space / dbu)), False, pya.Region.Projection, None,
                            int(round(run / dbu)) + 1, None)
    wide_edges = wide.edges()
    hits = []
    for ep in pairs.each():
        for e in (ep.first, ep.second):
            if not pya.Edges(e).interacting(wide_edges).is_empty() or \
               not pya.Edges(e).inside_part(wide).is_empty():
                hits.append(ep)
                break
    return hits


def main(path, cellname=None):
    ly, top = gds_rules.open_top(path, cellname)
    regs = {}
    for name, (l, d) in METALS.items():
        regs[name] = gds_rules.layer_region(ly, top, l, d)
    if all(r.is_empty() for r in regs.values()):
        raise RuntimeError("%s: no metal at all" % path)
    out = []
    for rule, layers, width, run, space in RULES:
        n = 0
        for name in layers:
            for ep in violations(regs[name], ly.dbu, width, run, space):
                b = ep.bbox().to_dtype(ly.dbu)
                print("%s: %s at (%.2f, %.2f; %.2f, %.2f), %.3f um" % (rule, name, b.left, b.bottom, b.right, b.top, ep.distance() * ly.dbu))
                n += 1
        out.append("%s_violations = %d" % (rule, n))
    print("\n".join(out))


gds_rules.run(main, "wide_metal", (globals().get("gds"), globals().get("cell")))
