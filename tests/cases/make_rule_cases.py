# ------------------------------------------------------------------------------
# make_rule_cases.py: small layouts for the rule scripts' tests
# ------------------------------------------------------------------------------
# Writes the small layouts on which tests/test_rule_scripts.py tries the
# project's rule scripts (scripts/rules/lu_b.py, scripts/rules/wide_metal.py); the GDS files are
# generated here at test time, into the folder given, and never committed.
#   klayout -zz -rd out=DIR -r tests/cases/make_rule_cases.py
# Each case: a passing layout (just inside the rule) and a failing one (just outside it).
import os
import pya

OUT = globals().get("out") or "build/rule_cases"
os.makedirs(OUT, exist_ok=True)
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal4": (50, 0), "TopMetal2": (134, 0)}


def write(name, boxes):
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("case")
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(ly.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))
    ly.write(os.path.join(OUT, name + ".gds"))


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.03, y - 0.03, x + 1.03, y + 1.03)]


# LU.b: an N+ area (Activ with no pSD) 5 um wide; a tie whose edge is 19 um from its far
# corner passes, 21 um fails. An N+ area inside an NWell needs no tie (passes).
write("lu_pass", [("Activ", 0, 0, 5, 1)] + tie(19.0, 0) + [("Activ", 0, 40, 5, 41), ("NWell", -1, 39, 6, 42)])
write("lu_fail", [("Activ", 0, 0, 5, 1)] + tie(26.0, 0))
# diagonal: a 1 um N+ square whose far corner lies 14 um right of and 14 um above a tie's corner
# (19.8 um) passes; one whose far corner lies at 15 um, 15 um (21.2 um) fails. A reach that grows square corners (28 um) would pass both; one
# that cuts them at 45 degrees (14.1 um) would fail both.
write("lu_diag_pass", [("Activ", 13.0, 13.0, 14.0, 14.0)] + tie(-1.0, -1.0))
write("lu_diag_fail", [("Activ", 14.0, 14.0, 15.0, 15.0)] + tie(-1.0, -1.0))
# wide metal: each rule's line with a neighbour just outside (pass) or just inside (fail) the
# space, over a run longer than the rule's; narrow lines at the minimum space pass in both.
def wide_case(fail):
    b = []
    s = (lambda ok, bad: bad if fail else ok)
    # Metal1: 0.5 um wide, 5 um long; neighbour at 0.22 (pass) or 0.19 um (fail)
    b += [("Metal1", 0, 0, 5, 0.5), ("Metal1", 0, 0.5 + s(0.22, 0.19), 5, 0.5 + s(0.22, 0.19) + 0.16)]
    # narrow Metal1 lines at 0.18 um: no wide line, no violation
    b += [("Metal1", 0, 10, 5, 10.16), ("Metal1", 0, 10.34, 5, 10.5)]
    # Metal2: 1 um wide; neighbour at 0.24 (pass) or 0.22 um (fail)
    b += [("Metal2", 0, 20, 5, 21), ("Metal2", 0, 21 + s(0.24, 0.22), 5, 21 + s(0.24, 0.22) + 0.2)]
    # Metal4: 12 um wide, 20 um long; neighbour 20 um long at 0.6 (pass) or 0.5 um (fail)
    b += [("Metal4", 0, 30, 20, 42), ("Metal4", 0, 42 + s(0.6, 0.5), 20, 42 + s(0.6, 0.5) + 1)]
    # TopMetal2: 6 um wide, 60 um long; neighbour at 5 (pass) or 4 um (fail)
    b += [("TopMetal2", 0, 60, 60, 66), ("TopMetal2", 0, 66 + s(5.0, 4.0), 60, 66 + s(5.0, 4.0) + 2)]
    return b


write("wide_pass", wide_case(False))
write("wide_fail", wide_case(True))
# a short run (0.8 um of parallel run beside a wide Metal2 line at 0.22 um) passes
write("wide_short_run", [("Metal2", 0, 0, 5, 1), ("Metal2", 2, 1.22, 2.8, 1.42)])
# a narrow stub (0.2 um) leaving a wide Metal2 line, with a narrow neighbour 0.22 um beside the
# stub and 0.3 um above the line: the narrow pair is not beside a wide line, so it passes
write("wide_t_junction", [("Metal2", 0, 0, 5, 1), ("Metal2", 2, 1, 2.2, 4), ("Metal2", 2.42, 1.3, 2.62, 4)])
print("make_rule_cases: wrote", OUT)
