# ------------------------------------------------------------------------------
# layout_core.py: draws the core, CA and CM OTA, from PCells
# ------------------------------------------------------------------------------
# Draws odepot_core, the control amplifier odepot_ca and the common-mode OTA
# odepot_cmota, from the kit's PCells. Each block is its own cell; the core places the OTA below
# the CA and joins their ports in a Metal5 channel between them. It writes
#   build/gds/odepot_core.gds   the core (both blocks and the wires between them)
#   build/gds/odepot_ca.gds, build/gds/odepot_cmota.gds   each block alone, its ports labelled
#   build/gds/{cell}.spice      the schematic that LVS compares with each, without wire loads
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/layout_core.py
#   (from the project's root; `make layout-gds` does this)
#
# Sizes and nets come from ip/odepot_core.spice, ip/odepot_ca.spice and ip/odepot_cmota.spice as
# they stand: a resize needs no edit here. What is written here is the floorplan: which devices
# share a row, in which order, and which are interleaved (ROWS below); a new netlist needs only a
# new ROWS table.
#
# Floorplan of a block: bands, bottom up, each of several units side by side and one channel above
# them. A unit is one row of ROWS (or a wrapped piece of one): its devices side by side, NMOS in a
# ring of substrate ties (ptap1), PMOS in one NWell with a ring of well ties (ntap1), both rings
# tied to their rail. Units are packed first-fit into bands at most BANDW wide (MOS with MOS,
# resistors with resistors, MIMs with MIMs). Every terminal rises on a Metal2 stub (Metal4 for
# the MIMs) into its band's channel, where each net of the band has a Metal3 track, shared with
# nets whose tracks lie apart, so that a channel is as tall as its densest point needs. A net met
# in more than one channel, and every port, has one Metal4 trunk, drawn over the MOS and
# resistor units near the mean x of its terminals; a trunk that reaches the MIMs runs in a lane at
# the left, and the MIMs sit right of it. Tracks run only from the trunk to the net's farthest
# terminal; the halves of a matched pair run equally far, with a free pitch on each side
# (MATCHED). Long resistors are straight segments in series (LVS adds series lengths), joined by
# Metal1 straps in a serpentine that flows on into the next unit where a band is full (the pieces
# joined through the channel); the MIMs are 58 x 58 um at most (MIM.g).
import math
import os
import re
import sys
import pya

ROOT = os.getcwd()
OUT = os.path.join(ROOT, "build/gds")
IP = ["ip/odepot_core.spice", "ip/odepot_ca.spice", "ip/odepot_cmota.spice"]
TOP = "odepot_core"

# ------------------------------------------------------------------ the floorplan (bottom up)
# A group is a list of device names (placed side by side) or ("cc", PATTERN, [names]):
# the devices split into as many equal parallel parts as their letter appears in PATTERN
# (A = first name), placed in that order; ("cc", ...) groups get a shorted dummy at each end.
# ("il", ...) is the same without dummies (interleaved mirrors). A "/" in PATTERN starts a new
# line, drawn as a unit of its own in the next band: a long group in two lines, the second the
# mirror of the first, is a two-dimensional common centroid.
# Devices not named here go to the last row of their kind, one after another. The order of ROWS
# is the order in which units are packed into bands.
ROWS = {
    "odepot_ca": [
        # input pairs: pair 1 (CMD against AGND) and pair 2 (RE against WE), NMOS halves
        ("n", [("cc", "ABBA", ["XM1NP", "XM1NM"]), ("cc", "ABBA", ["XM2NP", "XM2NM"])]),
        # the four NMOS tails and their bias diode, interleaved
        ("n", [("il", "ABCDE/EDCBA", ["XMT1N1", "XMT1N2", "XMT2N1", "XMT2N2", "XMNNT"])]),
        # bottom folding sources and their diode (two fingers each, one a part), in three lines,
        # the diode's in the middle (L 198 um: the sources' line sets the width)
        ("n", [("il", "AB/CC/BA", ["XMNFB1", "XMNFB2", "XMNNF"])]),
        # cascodes; the X nodes' common-mode sense (followers XMSA on X and their replicas XMSR,
        # interleaved, each follower beside its replica; then their tails)
        ("n", [("il", "ABBA", ["XMNC1", "XMNC2"]),
               ("il", "ABCDDCBA", ["XMSA1", "XMSR1", "XMSA2", "XMSR2"]),
               ["XMTA1", "XMTR1", "XMTR2", "XMTA2"],    # W 1: too narrow to split (MINSPLIT)
               ["XMNB", "XMNPT", "XMNCP", "XMNR1", "XMNR", "XMN1D", "XMN2D", "XMCM1", "XMCM2"]]),
        ("n", [["XMN1O", "XMN2O"]]),           # the output sinks first, then every other NMOS
        # input pairs, PMOS halves
        ("p", [("cc", "ABBA", ["XM1PP", "XM1PM"]), ("cc", "ABBA", ["XM2PP", "XM2PM"])]),
        ("p", [("il", "ABCDE/EDCBA", ["XMT1P1", "XMT1P2", "XMT2P1", "XMT2P2", "XMPPT"])]),
        # top folding sources about their diode, likewise
        ("p", [("il", "ABCBA", ["XMPFT1", "XMPFT2", "XMPTP"])]),
        # devices on the X nodes, the outputs and the lead zero first in their rows, near the
        # lane where the trunks of the nets that reach the MIMs run
        ("p", [("il", "ABBA", ["XMPC1", "XMPC2"]), ["XMP1", "XMP2"],
               ["XMPB", "XMPNB", "XMPCN", "XMPNT", "XMPNF", "XMPCP", "XMPR"]]),
        ("p", [["XMP1O", "XMP2O", "XMX1X", "XMX2X"]]),
        ("r", [["XRZ1", "XRZ2", "XRSD"]]),          # then every other resistor, wrapped at BANDW
        ("c", [["XC21", "XC22"]]),                   # then every other MIM
    ],
    "odepot_cmota": [
        ("n", [["XMN1", "XMN2", "XMC1", "XMC2"]]),                  # W 1: too narrow to split
        ("p", [("cc", "ABBA", ["XMP1", "XMP2"]), ["XMPT1", "XMPB", "XMPT2"]]),   # bias between its tails
        ("r", []),
        ("c", []),
    ],
}
# Matched nets: the two halves of each pair get tracks of equal length in every channel that holds
# both (the shorter one runs on, open-ended, to the longer one's extent), and an empty track or
# trunk on each side (tracks() below), so that their wiring capacitance and what they couple to
# match. The stage-1 gm is about 1.4 uS, so a few nA that a moving node couples into one X or
# folding node more than into the other reads as mV at the input: with adjacent trunks X1 took
# 31 fF from VTP against X2's 13 fF, and VTP falls 1.2 V as the loops start, which put 6.0 mV on the
# cell in the common-mode slot (extracted, typ; 4.4 mV with this; docs/failures.md, 34).
MATCHED = {
    "odepot_ca": [("S1N1", "S1N2"), ("S2N1", "S2N2"), ("S1P1", "S1P2"), ("S2P1", "S2P2"),
                  ("RT1N1", "RT1N2"), ("RT2N1", "RT2N2"), ("RT1P1", "RT1P2"), ("RT2P1", "RT2P2"),
                  ("FB1", "FB2"), ("FT1", "FT2"), ("X1", "X2"), ("NZ1", "NZ2")],
    "odepot_cmota": [("S1", "S2")],
}
BANDW = 470.0     # um, widest band: a row wraps beyond it (the widest line of ROWS is the floor)
UGAP = 4.0        # um, between units in a band (NWell to the next ring 2 um, ThickGateOx 3.4 um)
SEG = 100.0       # um, longest resistor segment (segments stretched to 111 um left the extracted
                  # core's operating point at fast to a transient start that did not end)
FIELD_X = 2.0     # um, the first trunk's x (the field runs right from it)
PITCH = 1.2       # um, Metal3 track pitch in a channel, Metal4 trunk and Metal5 channel pitch
TW = 0.3          # um, track and trunk width
SW = 0.2          # um, stub width
GAP = 1.2         # um, between device parts in a row
RGAP = 0.9        # um, between resistor segments (pitch is this plus w; SalBlock space 0.42, Sal.b)
MINSPLIT = 2.0    # um, narrowest finger that splitting a one-finger device may make: narrower
                  # fingers simulate differently from the schematic's device (the OTA's 1 um
                  # mirror split in 0.5 um fingers moved the whole circuit's dc error by 0.26 mV)

# ------------------------------------------------------------------ layers (IHP SG13G2)
LAY = dict(Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), nSD=(7, 0), Metal1=(8, 0), pSD=(14, 0),
           Via1=(19, 0), Metal2=(10, 0), Via2=(29, 0), Metal3=(30, 0), Via3=(49, 0),
           Metal4=(50, 0), Via4=(66, 0), Metal5=(67, 0), NWell=(31, 0), ThickGateOx=(44, 0),
           TopVia1=(125, 0), TopMetal1=(126, 0), MIM=(36, 0),
           Metal3_text=(30, 25), Metal4_text=(50, 25), Metal5_text=(67, 25))


# ------------------------------------------------------------------ netlist
def si(v):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    mult = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(m.group(1)) * mult[m.group(2).lower()]


def read_subckts(files):
    subs = {}
    for f in files:
        lines = []
        for raw in open(os.path.join(ROOT, f)):
            s = raw.split("$")[0].rstrip()
            if not s.strip() or s.lstrip().startswith("*"):
                continue
            if s.startswith("+") and lines:
                lines[-1] += " " + s[1:]
            else:
                lines.append(s)
        cur = None
        for s in lines:
            t = s.split()
            if t[0].lower() == ".subckt":
                cur = subs[t[1]] = {"ports": t[2:], "lines": []}
            elif t[0].lower() == ".ends":
                cur = None
            elif cur is not None:
                cur["lines"].append(t)
    return subs


class LayoutError(Exception):
    pass


NODES = {"sg13_hv_nmos": ("d", "g", "s", "b"), "sg13_hv_pmos": ("d", "g", "s", "b"),
         "rppd": ("a", "b", "bn"), "rhigh": ("a", "b", "bn"), "cap_cmim": ("t", "bot")}


def flatten(subs, name):
    """The devices of one block, with the block's own net names."""
    devs = []
    for t in subs[name]["lines"]:
        pos = [x for x in t[1:] if "=" not in x]
        par = dict(x.split("=") for x in t[1:] if "=" in x)
        model = pos[-1]
        if model in NODES:
            devs.append(dict(name=t[0], model=model, par=par, nets=dict(zip(NODES[model], pos[:-1]))))
        elif model != "cparasitic":   # estimated wire loads: the drawing replaces them
            raise LayoutError("%s: unknown element %s %s" % (name, t[0], model))
    return devs


def core_nets(subs):
    """The core's instances of the blocks: {core net: [(block, port), ...]} in port order."""
    nets = {}
    for t in subs[TOP]["lines"]:
        pos = [x for x in t[1:] if "=" not in x]
        if pos[-1] == "cparasitic":
            continue
        if pos[-1] not in ROWS:
            raise LayoutError("%s: %s is no drawn block" % (TOP, t[0]))
        for port, n in zip(subs[pos[-1]]["ports"], pos[:-1]):
            nets.setdefault(n, []).append((pos[-1], port))
    return nets


def write_lvs_schematic(subs, path, names):
    """Subcircuits without their estimated wire loads (the drawn wires replace them)."""
    with open(path, "w") as f:
        f.write("* generated by scripts/layout_core.py from %s: the schematic that LVS compares,\n"
                "* without the estimated wire loads (cparasitic)\n" % ", ".join(IP))
        for name in names:
            f.write(".subckt %s %s\n" % (name, " ".join(subs[name]["ports"])))
            for t in subs[name]["lines"]:
                if "cparasitic" not in t:
                    f.write(" ".join(t) + "\n")
            f.write(".ends %s\n" % name)


# ------------------------------------------------------------------ drawing helpers
ly = pya.Layout()
ly.dbu = 0.001
L = {k: ly.layer(*v) for k, v in LAY.items()}
CUR = None        # the cell being drawn


def box(layer, x1, y1, x2, y2):
    CUR.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, params, x, y):
    c = ly.create_cell(name, "SG13_dev", params)
    if c is None:
        raise LayoutError("no PCell %s" % name)
    CUR.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x, y)))
    return c


def shapes(cell, layer):
    return sorted((s.dbox for s in cell.each_shape(L[layer]) if s.is_box() or s.is_polygon()),
                  key=lambda b: (b.left, b.bottom))


def via(kind, x, y):
    """A via with its lower and upper pads; kind 1..4 (Via1..Via4)."""
    lo, hi = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"][kind - 1:kind + 1]
    box("Via%d" % kind, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(lo, x - (0.105 if kind == 1 else 0.1), y - 0.145, x + (0.105 if kind == 1 else 0.1), y + 0.145)
    box(hi, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def label(layer, text, x, y):
    CUR.shapes(L[layer + "_text"]).insert(pya.DText(text, pya.DTrans(x, y)))


def um(v):
    return "%gu" % round(v * 1e6, 4)


def grid(v, g=0.01):
    return math.floor(v / g + 1e-6) * g


# ------------------------------------------------------------------ parts
class Part:
    """One drawn instance: its width, height, and terminals (net, x, y, stub layer) once placed."""
    def __init__(self, kind, dev, w, ng=1, dummy=None):
        self.kind, self.dev, self.w, self.ng, self.dummy = kind, dev, w, ng, dummy
        self.terms = []


def mos_part(dev, w, ng, rail=None):
    p = Part("mos", dev, w, ng, rail)
    p.l = si(dev["par"]["l"])
    wf = w * 1e9 / ng                       # finger width, nm
    if wf < 300 or abs(wf - round(wf / 10) * 10) > 1e-3:
        # the kit's PCell would draw a finger with no contacts and say nothing
        raise LayoutError("%s: finger width %.1f nm is under 300 nm or off the 10 nm grid" % (dev["name"], wf))
    p.width = p.l * 1e6 * ng + 0.38 * (ng + 1) + 0.3
    return p


def draw_mos(p, x, y):
    pmos = p.dev["model"].endswith("pmos")
    c = pcell("pmosHV" if pmos else "nmosHV", {"w": um(p.w), "l": um(p.l), "ng": p.ng}, x, y)
    wf = p.w * 1e6 / p.ng
    nets = p.dev["nets"] if not p.dummy else dict(d=p.dummy, g=p.dummy, s=p.dummy)
    strips = [b for b in shapes(c, "Metal1") if b.height() > 0.2]
    if len(strips) != p.ng + 1:
        raise LayoutError("%s: %d Metal1 strips for ng=%d" % (p.dev["name"], len(strips), p.ng))
    for i, b in enumerate(strips):
        xc = x + b.center().x
        yv = y + max(wf - 0.3, 0.2)
        via(1, xc, yv)
        p.terms.append((nets["s" if i % 2 == 0 else "d"], xc, yv, "Metal2"))
    fingers = shapes(c, "GatPoly")
    gx = [x + b.center().x for b in fingers]
    box("GatPoly", x + fingers[0].left, y + wf + 0.14, x + fingers[-1].right, y + wf + 0.44)
    yg = y + wf + 0.29
    box("Cont", gx[0] - 0.08, yg - 0.08, gx[0] + 0.08, yg + 0.08)
    box("Metal1", gx[0] - 0.15, yg - 0.155, gx[0] + 0.15, yg + 0.155)
    via(1, gx[0], yg)
    p.terms.append((nets["g"], gx[0], yg, "Metal2"))
    return wf + 0.6


def res_part(dev, segs=None, a=None, b=None):
    """A resistor, or a piece of one (segs, its end nets a and b): segments side by side."""
    p = Part("res", dev, si(dev["par"]["w"]))
    if segs is None:
        total = si(dev["par"]["l"]) * 1e6
        n = max(1, math.ceil(total / SEG - 1e-9))
        seg = grid(total / n)
        segs = [seg] * (n - 1) + [round(total - seg * (n - 1), 4)]
    p.segs = segs
    p.a, p.b = a or dev["nets"]["a"], b or dev["nets"]["b"]
    p.width = len(segs) * (p.w * 1e6 + RGAP)
    return p


def res_cut(p, k, n):
    """Part p cut after its k-th segment: two pieces joined by the net of the joint (NAME.n)."""
    joint = "%s.%d" % (p.dev["name"], n)
    return res_part(p.dev, p.segs[:k], p.a, joint), res_part(p.dev, p.segs[k:], joint, p.b)


def draw_res(p, x, y):
    w = p.w * 1e6
    pads = []
    for i, s in enumerate(p.segs):
        xs = x + i * (w + RGAP)
        pcell(p.dev["model"], {"w": um(p.w), "l": "%gu" % s, "b": 0}, xs, y)
        pads.append(((xs, y - 0.28), (xs, y + s + 0.28)))
    for i in range(len(p.segs) - 1):        # straps: top between 0-1, bottom between 1-2, ...
        end = 1 if i % 2 == 0 else 0
        (xa, ya), (xb, yb) = pads[i][end], pads[i + 1][end]     # a last segment may be longer
        box("Metal1", xa + 0.02, min(ya, yb) - 0.15, xb + w - 0.02, max(ya, yb) + 0.15)
    a = pads[0][0]
    b = pads[-1][0 if len(p.segs) % 2 == 0 else 1]
    for net, (xp, yp) in ((p.a, a), (p.b, b)):
        via(1, xp + w / 2, yp)
        p.terms.append((net, xp + w / 2, yp, "Metal2"))
    return max(p.segs) + 0.7


def cap_part(dev):
    p = Part("cap", dev, si(dev["par"]["w"]))
    p.lc = si(dev["par"]["l"]) * 1e6
    p.width = p.w * 1e6 + 4.0
    return p


def draw_cap(p, x, y):
    w, l = p.w * 1e6, p.lc
    x0, y0 = x + 0.6, y + 0.6
    pcell("cmim", {"w": um(p.w), "l": "%gu" % l}, x0, y0)
    # bottom plate (Metal5): a tab out of the top edge, Via4 down to a Metal4 stub
    box("Metal5", x0 + 0.5, y0 + l, x0 + 1.5, y0 + l + 3.6)
    via(4, x0 + 1.0, y0 + l + 3.3)
    # top plate (TopMetal1): a tab over a Metal5 pad, TopVia1, Via4 down to a Metal4 stub
    tx = x0 + w - 3.0
    box("TopMetal1", tx - 1.0, y0 + l - 2.0, tx + 1.0, y0 + l + 3.8)
    box("Metal5", tx - 0.6, y0 + l + 1.6, tx + 0.6, y0 + l + 3.8)
    box("TopVia1", tx - 0.21, y0 + l + 2.1, tx + 0.21, y0 + l + 2.52)
    via(4, tx, y0 + l + 3.4)
    p.terms.append((p.dev["nets"]["t"], tx, y0 + l + 3.4, "Metal4"))
    p.terms.append((p.dev["nets"]["bot"], x0 + 1.0, y0 + l + 3.3, "Metal4"))
    return l + 5.0


# ------------------------------------------------------------------ groups to parts
def splits(dev, k):
    try:
        split(dev, k)
        return True
    except LayoutError:
        return False


def split(dev, k):
    w, ng = si(dev["par"]["w"]), int(dev["par"].get("ng", 1))
    if ng % k == 0:
        return [(w / k, ng // k)] * k
    wp = grid(w * 1e6 / k) * 1e-6
    if abs(wp * k - w) > 0.005 * w or wp < MINSPLIT * 1e-6:
        raise LayoutError("%s does not split in %d parts" % (dev["name"], k))
    return [(wp, 1)] * k


def group_parts(g, devs, kind):
    """The parts of one group, as lines (a "/" in a pattern starts a new line)."""
    if isinstance(g, list):
        return [[make_part(devs[n]) for n in g]]
    style, pattern, names = g
    flat = pattern.replace("/", "")
    bad = [n for n in names if not splits(devs[n], flat.count(chr(65 + names.index(n))))]
    if bad:     # a device too narrow to split (or resized so): the group drawn whole, in the
        # order of the pattern's first half, and said so
        print("layout_core: note: %s do not split as %s; drawn whole" % (" ".join(bad), pattern))
        order = []
        for ch in flat:
            if names[ord(ch) - 65] not in order:
                order.append(names[ord(ch) - 65])
        return [[make_part(devs[n]) for n in order]]
    lines = []
    for line in pattern.split("/"):
        parts = []
        for ch in line:
            dev = devs[names[ord(ch) - 65]]
            w, ng = split(dev, flat.count(ch))[0]
            parts.append(mos_part(dev, w, ng))
        if style == "cc":
            rail = "VSS" if kind == "n" else "VDD"
            first = parts[0]
            parts = [mos_part(first.dev, first.w, first.ng, rail)] + parts + \
                    [mos_part(first.dev, first.w, first.ng, rail)]
        lines.append(parts)
    return lines


def make_part(dev):
    if dev["model"].startswith("sg13_hv"):
        return mos_part(dev, si(dev["par"]["w"]), int(dev["par"].get("ng", 1)))
    return res_part(dev) if dev["model"] in ("rppd", "rhigh") else cap_part(dev)


def kind_of(dev):
    return {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p", "rppd": "r", "rhigh": "r", "cap_cmim": "c"}[dev["model"]]


def plan(devs, rows_of):
    """Units: (kind, [group of parts, ...]), each at most BANDW wide where its groups allow. A
    named device that is gone from the netlist (or has changed kind) is skipped, and the rest of
    its group drawn whole, side by side; every device not named joins the last row of its kind.
    A resistor row flows: a resistor that does not fit is cut between two segments and goes on in
    the next unit. Each device of the netlist is drawn exactly once."""
    last = {kind: i for i, (kind, _) in enumerate(rows_of)}
    lists = {i: [] for i in range(len(rows_of))}
    placed, skipped = set(), []
    for i, (kind, groups) in enumerate(rows_of):
        for g in groups:
            names = g if isinstance(g, list) else g[2]
            here = [n for n in names if n in devs and kind_of(devs[n]) == kind and n not in placed]
            skipped += [n for n in names if n not in here]
            if here:
                lists[i].append(g if len(here) == len(names) else here)
                placed.update(here)
    if skipped:
        print("layout_core: note: named in ROWS but gone from the netlist (or of another kind):", " ".join(sorted(skipped)))
    for n, d in devs.items():
        if n not in placed:
            if kind_of(d) not in last:
                raise LayoutError("%s: no row of kind %s" % (n, kind_of(d)))
            lists[last[kind_of(d)]].append([n])
            placed.add(n)
    units = []
    for i, (kind, _) in enumerate(rows_of):
        cur, width = [], 0.0

        def flush():
            nonlocal cur, width
            if cur:
                units.append((kind, cur))
            cur, width = [], 0.0
        for g in lists[i]:
            for li, parts in enumerate(group_parts(g, devs, kind)):
                if li > 0:
                    flush()
                if kind == "r":         # resistors one by one, cut where the unit is full
                    for p in parts:
                        cuts = 0
                        while p is not None:
                            room = BANDW - 2.0 - width
                            pitch = p.w * 1e6 + RGAP
                            k = int(room // pitch)
                            if p.width <= room:
                                cur.append([p])
                                width += p.width
                                p = None
                            elif k >= 2 or (k >= 1 and not cur):
                                cuts += 1
                                head, p = res_cut(p, k, cuts)
                                cur.append([head])
                                flush()
                            else:
                                flush()
                    continue
                gw = sum(p.width + GAP for p in parts) + 2.0
                if cur and width + gw > BANDW - 6.0:
                    flush()
                cur.append(parts)
                width += gw
        flush()
    drawn = {p.dev["name"] for _, groups in units for parts in groups for p in parts if not p.dummy}
    if drawn != set(devs):
        raise LayoutError("drawn and netlist devices differ: %s" % " ".join(sorted(drawn ^ set(devs))))
    return units


def gaps(kind):
    """Space after each part and after each group of a unit: resistors abut at their segments'
    pitch, so a row of them is one serpentine."""
    return (0.0, 0.0) if kind == "r" else (GAP, 2.0)


def unit_width(kind, groups):
    pgap, ggap = gaps(kind)
    inner = sum(sum(p.width + pgap for p in parts) + ggap for parts in groups)
    return inner + (3.5 + 2.5 if kind in "np" else 1.0)


def pack(units, room_c):
    """Bands: lists of units, first-fit in ROWS order; MOS with MOS, resistors with resistors,
    MIMs with MIMs (room_c: the width left to the MIMs beside the trunk field)."""
    bands = []          # [class, width, [unit, ...]]
    for kind, groups in units:
        cls = "m" if kind in "np" else kind
        w = unit_width(kind, groups)
        room = room_c if cls == "c" else BANDW
        for b in bands:
            if b[0] == cls and b[1] + UGAP + w <= room:
                b[1] += UGAP + w
                b[2].append((kind, groups))
                break
        else:
            bands.append([cls, w, [(kind, groups)]])
    return [b[2] for b in bands]


def part_nets(p):
    if p.dummy:
        return {p.dummy}
    if p.kind == "res":
        return {p.a, p.b}
    if p.kind == "cap":
        return {p.dev["nets"]["t"], p.dev["nets"]["bot"]}
    return {p.dev["nets"][k] for k in ("d", "g", "s")}


def band_nets(band):
    nets = set()
    for kind, groups in band:
        if kind in "np":
            nets.add("VSS" if kind == "n" else "VDD")
        for parts in groups:
            for p in parts:
                nets |= part_nets(p)
    return nets


# ------------------------------------------------------------------ rows, rings, channels
def tap_ring(kind, x1, y1, x2, y2):
    """A ring of ties around (x1, y1, x2, y2), 1 um wide, Metal1 joined at the corners."""
    cell = "ptap1" if kind == "n" else "ntap1"
    pcell(cell, {"w": um((x2 - x1 - 3.0) * 1e-6), "l": "1u"}, x1 + 1.5, y1)
    pcell(cell, {"w": um((x2 - x1 - 3.0) * 1e-6), "l": "1u"}, x1 + 1.5, y2 - 1.0)
    pcell(cell, {"w": "1u", "l": um((y2 - y1 - 3.0) * 1e-6)}, x1, y1 + 1.5)
    pcell(cell, {"w": "1u", "l": um((y2 - y1 - 3.0) * 1e-6)}, x2 - 1.0, y1 + 1.5)
    for cx, cy in ((x1, y1), (x2 - 1.0, y1), (x1, y2 - 1.0), (x2 - 1.0, y2 - 1.0)):
        box("Metal1", cx + 0.08, cy + 0.08, cx + 0.92, cy + 0.92)
    box("Metal1", x1 + 0.08, y1 + 0.08, x1 + 0.92, y2 - 0.08)
    box("Metal1", x2 - 0.92, y1 + 0.08, x2 - 0.08, y2 - 0.08)
    box("Metal1", x1 + 0.08, y1 + 0.08, x2 - 0.08, y1 + 0.92)
    box("Metal1", x1 + 0.08, y2 - 0.92, x2 - 0.08, y2 - 0.08)
    via(1, x1 + 0.5, y2 - 0.5)
    return ("VSS" if kind == "n" else "VDD", x1 + 0.5, y2 - 0.5, "Metal2")


def net_spans(bands, ports, end):
    """{net: (first, last channel)} of each trunk: a net met in more than one channel, or a port
    (its trunk runs on beyond the first channel, end "bottom", or the last, end "top")."""
    where = {}
    for i, band in enumerate(bands):
        for n in band_nets(band):
            where.setdefault(n, []).append(i)
    missing = [p for p in ports if p not in where]
    if missing:
        raise LayoutError("%s: ports with no device: %s" % (CUR.name, " ".join(missing)))
    spans = {}
    for n, idx in where.items():
        if len(idx) > 1 or n in ports:
            lo, hi = min(idx), max(idx)
            if n in ports:
                lo, hi = (-1, hi) if end == "bottom" else (lo, len(bands))
            spans[n] = (lo, hi)
    return spans


def lane_nets(bands, spans):
    """Trunks kept in the lane at the left, clear of the MIMs: every trunk that reaches a band of
    MIMs or its channel."""
    caps = [i for i, band in enumerate(bands) if band[0][0] == "c"]
    return sorted(n for n, (lo, hi) in spans.items() if any(lo <= k <= hi for k in caps))


def place_trunks(spans, lane, terms_x, width):
    """x of each trunk: the lane's at the left in tracks() order; every other one on the free
    pitch nearest the mean x of its terminals (over the units: nothing else there is on Metal4),
    a matched one with a free pitch on each side, so that its halves couple alike."""
    matched = {n for pair in MATCHED.get(CUR.name, []) for n in pair}
    tx = {n: FIELD_X + i * PITCH for n, i in tracks(lane).items()}
    k0 = int(round((max(tx.values()) - FIELD_X) / PITCH)) + 2 if tx else 0
    kmax = int((width - 2.0 - FIELD_X) // PITCH)
    used, blocked = set(), set()
    rest = sorted((n for n in spans if n not in lane), key=lambda n: (n not in matched, n))
    for n in rest:
        want = (sum(terms_x[n]) / len(terms_x[n]) - FIELD_X) / PITCH
        best = None
        for k in sorted(range(k0, kmax + 1), key=lambda k: (abs(k - want), k)):
            if k in used or k in blocked:
                continue
            if n in matched and ({k - 1, k + 1} & used or k - 1 < k0):
                continue
            best = k
            break
        if best is None:
            raise LayoutError("%s: no room for the trunk of %s" % (CUR.name, n))
        used.add(best)
        if n in matched:
            blocked |= {best - 1, best + 1}
        tx[n] = FIELD_X + best * PITCH
    return tx


def assign_tracks(nets, extent):
    """Track index of each net in a channel: nets whose extents (x1, x2) are apart share a track
    (left-edge packing); a matched net keeps its tracks' neighbours free over its extent, so that
    what it couples to is mostly its own band's devices, not a neighbour's track."""
    matched = {n for pair in MATCHED.get(CUR.name, []) for n in pair}
    on = {}             # track -> [(x1, x2, matched)]
    idx = {}

    def clash(i, x1, x2, m):
        for j in (i - 1, i, i + 1):
            for a, b, mm in on.get(j, []):
                if a < x2 + 0.6 and x1 < b + 0.6 and (j == i or m or mm):
                    return True
        return False
    for n in sorted(nets, key=lambda n: (n not in matched, extent[n][0], n)):
        x1, x2 = extent[n]
        i = 0
        while clash(i, x1, x2, n in matched):
            i += 1
        on.setdefault(i, []).append((x1, x2, n in matched))
        idx[n] = i
    return idx


def draw_unit(kind, groups, x0, y):
    """One unit with its lower left corner at (x0, y): its terminals and its top edge."""
    terms = []
    if kind in "np":
        y_dev, x = y + 3.0, x0 + 3.5
    else:
        y_dev, x = y + (1.5 if kind == "r" else 0.0), x0 + 1.0
    height = 0.0
    for parts in groups:
        for p in parts:
            h = {"mos": draw_mos, "res": draw_res, "cap": draw_cap}[p.kind](p, x, y_dev)
            height = max(height, h)
            terms += p.terms
            x += p.width + gaps(kind)[0]
        x += gaps(kind)[1]
    if kind in "np":
        y_top = y_dev + height + 2.0
        terms.append(tap_ring(kind, x0, y, x + 1.5, y_top))
        box("ThickGateOx", x0 - 0.3, y - 0.3, x + 1.8, y_top + 0.3)
        if kind == "p":
            box("NWell", x0 - 1.0, y - 1.0, x + 2.5, y_top + 1.0)
        return terms, y_top + 1.5
    return terms, y_dev + height + (1.5 if kind == "r" else 0.5)


def draw_block(subs, name, end):
    """One block in its own cell: bands of units, rings, channels, trunks; returns the cell and
    its ports' trunks {port: (x, y_end)}, each trunk ending 3 um beyond the block's bottom or top
    edge (end)."""
    global CUR
    block = CUR = ly.create_cell(name)
    devs = {d["name"]: d for d in flatten(subs, name)}
    units = plan(devs, ROWS[name])
    ports = subs[name]["ports"]
    # the lane's width sets where the MIMs start: pack, find the lane's trunks, pack again
    x_c = 0.0
    for _ in range(4):
        bands = pack(units, BANDW - x_c)
        spans = net_spans(bands, ports, end)
        lane = lane_nets(bands, spans)
        x_new = FIELD_X + (max(tracks(lane).values()) + 1) * PITCH + 1.0 if lane else 0.0
        if x_new == x_c:
            break
        x_c = x_new
    # each band drawn at y = 0 in a cell of its own, placed once the channels below are known
    drawn, terms_x, width = [], {}, 0.0
    for i, band in enumerate(bands):
        CUR = ly.create_cell("%s_band%d" % (name, i))
        terms, top = [], 0.0
        x = x_c if band[0][0] == "c" else 0.0
        for kind, groups in band:
            t, y_top = draw_unit(kind, groups, x, 0.0)
            terms += t
            top = max(top, y_top)
            x += unit_width(kind, groups) + UGAP
        width = max(width, x - UGAP)
        for t in terms:
            terms_x.setdefault(t[0], []).append(t[1])
        drawn.append((CUR, terms, top))
    CUR = block
    tx = place_trunks(spans, lane, terms_x, width)
    mate = {}
    for a, b in MATCHED.get(name, []):
        mate[a], mate[b] = b, a
    y = 0.0
    channels = []        # (y0, terms, {net: track index}, {net: (x1, x2)})
    for i, (cell, terms, top) in enumerate(drawn):
        block.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, y)))
        here = {t[0] for t in terms}
        extent = {}
        for n in here:
            xs = [t[1] for t in terms if t[0] == n]
            if mate.get(n) in here and (n in tx) == (mate[n] in tx):
                xs += [t[1] for t in terms if t[0] == mate[n]]
                if mate[n] in tx:
                    xs.append(tx[mate[n]])
            if n in tx:
                xs.append(tx[n])
            extent[n] = (min(xs) - 0.3, max(xs) + 0.3)    # at least 0.6 um long (M3.d)
        track = assign_tracks(here, extent)
        channels.append((y + top, [(n, xt, yt + y, layer) for n, xt, yt, layer in terms], track, extent))
        y += top + (max(track.values()) + 1) * PITCH + 1.2
    block.flatten(1, True)
    print("layout_core: %s: %d bands, %.1f um of devices and %d channel tracks in %.1f um height"
          % (name, len(bands), sum(t for _, _, t in drawn), sum(max(c[2].values()) + 1 for c in channels), y))
    return block, route(channels, ports, end, tx)


def spread(names):
    """Every other name first, then the rest: the two halves of a pair (X1, X2; FT1, FT2), next
    to each other by name, get tracks far apart, which keeps their coupling small."""
    return names[0::2] + names[1::2]


def tracks(nets):
    """Track index of each net in a channel, in spread() order; a matched net has an empty track
    on each side (shared between neighbours), so that what it couples to is mostly its own row's
    devices, not a neighbour's long track (2.1 um to the next track instead of 0.9)."""
    matched = {n for pair in MATCHED.get(CUR.name, []) for n in pair}
    idx, i, last_matched = {}, 0, False
    for n in spread(nets):
        if n in matched and i > 0 and not last_matched:
            i += 1
        idx[n] = i
        i += 2 if n in matched else 1
        last_matched = n in matched
    return idx


def route(channels, ports, end, tx):
    """Channel tracks (Metal3), stubs, and the Metal4 trunks (x: tx): one for each net met in
    more than one channel and for each port; the ports' trunks run on to y_end, 3 um below the
    bands (end "bottom") or 3 um above the last channel (end "top")."""
    y_end = -3.0 if end == "bottom" else channels[-1][0] + 0.5 + (max(channels[-1][2].values()) + 1) * PITCH + 2.0
    span = {n: (y_end, y_end) for n in ports}
    labelled = set()
    for y_ch, terms, track, extent in channels:
        ty = {n: y_ch + 0.5 + i * PITCH for n, i in track.items()}
        for n in sorted(track):
            x1, x2 = extent[n]
            if n in tx:
                via(3, tx[n], ty[n])
                lo, hi = span.get(n, (ty[n], ty[n]))
                span[n] = (min(lo, ty[n]), max(hi, ty[n]))
            box("Metal3", x1, ty[n] - TW / 2, x2, ty[n] + TW / 2)
            if n in ports and n not in labelled:
                label("Metal3", n, x2 - 0.15, ty[n])
                labelled.add(n)
        for n, x, yv, layer in terms:
            box(layer, x - SW / 2, yv - 0.145, x + SW / 2, ty[n] + 0.145)
            via(2 if layer == "Metal2" else 3, x, ty[n])
    for n, (lo, hi) in span.items():
        box("Metal4", tx[n] - TW / 2, lo - 0.145, tx[n] + TW / 2, hi + 0.145)
    return {p: (tx[p], y_end) for p in ports}


def assemble(subs, blocks):
    """The core: the CA at the origin, the OTA below it, its trunks right of the CA's; each core
    net that joins two or more block ports gets a Metal5 track in the channel between the blocks,
    reached from each trunk's end by a Metal4 riser and a Via4. Every core port is labelled on
    metal in the core's own cell."""
    global CUR
    CUR = ly.create_cell(TOP)
    nets = core_nets(subs)
    (ca, ca_ports), (cm, cm_ports) = blocks["odepot_ca"], blocks["odepot_cmota"]
    joined = [n for n in sorted(nets) if len(nets[n]) > 1]
    y_tr = {n: -5.0 - i * PITCH for i, n in enumerate(joined)}
    y_cm_end = -5.0 - len(joined) * PITCH - 1.5                 # where the OTA's trunks end
    dy = y_cm_end - max(y for _, y in cm_ports.values())
    # the OTA's trunks at least 1 um from every CA trunk, so that no two risers meet
    dx = 2.0 - min(x for x, _ in cm_ports.values())
    while any(abs(xc - xm - dx) < 1.0 for xc, _ in ca_ports.values() for xm, _ in cm_ports.values()):
        dx += 0.1
    CUR.insert(pya.DCellInstArray(ca.cell_index(), pya.DTrans(0, 0)))
    CUR.insert(pya.DCellInstArray(cm.cell_index(), pya.DTrans(dx, dy)))
    ends = {"odepot_ca": {p: (x, y, -1) for p, (x, y) in ca_ports.items()},
            "odepot_cmota": {p: (x + dx, y + dy, +1) for p, (x, y) in cm_ports.items()}}
    for n in sorted(nets):
        pins = [ends[b][p] for b, p in nets[n]]
        if n in y_tr:
            yt = y_tr[n]
            for x, y0, _ in pins:
                box("Metal4", x - TW / 2, min(y0, yt) - 0.145, x + TW / 2, max(y0, yt) + 0.145)
                via(4, x, yt)
            xs = [x for x, _, _ in pins]
            box("Metal5", min(xs) - 0.15, yt - TW / 2, max(xs) + 0.15, yt + TW / 2)
            if n in subs[TOP]["ports"]:
                label("Metal5", n, min(xs), yt)
        elif n in subs[TOP]["ports"]:
            x, y0, d = pins[0]
            box("Metal4", x - TW / 2, min(y0, y0 + d), x + TW / 2, max(y0, y0 + d))
            label("Metal4", n, x, y0 + d / 2)
    unlabelled = [p for p in subs[TOP]["ports"] if p not in nets]
    if unlabelled:
        raise LayoutError("core ports on no block: %s" % " ".join(unlabelled))
    return CUR


def write(cell, path):
    opt = pya.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    ly.write(path, opt)
    b = cell.dbbox()
    print("layout_core: wrote %s (%.1f x %.1f um)" % (path, b.width(), b.height()))


def main():
    subs = read_subckts(IP)
    os.makedirs(OUT, exist_ok=True)
    blocks = {}
    for name, end in (("odepot_ca", "bottom"), ("odepot_cmota", "top")):
        blocks[name] = draw_block(subs, name, end)
        write(blocks[name][0], os.path.join(OUT, name + ".gds"))
        write_lvs_schematic(subs, os.path.join(OUT, name + ".spice"), [name])
    # in the core, only the core's own ports are labelled: the blocks' labels would name two
    # different nets IB, and Magic flattens the core
    for cell, _ in blocks.values():
        for layer in ("Metal3_text", "Metal4_text", "Metal5_text"):
            cell.shapes(L[layer]).clear()
    core = assemble(subs, blocks)
    write(core, os.path.join(OUT, TOP + ".gds"))
    write_lvs_schematic(subs, os.path.join(OUT, TOP + ".spice"), ["odepot_ca", "odepot_cmota", TOP])


try:
    main()
except Exception as e:          # KLayout would exit 0 on an exception: a drawing that failed must not
    sys.stderr.write("layout_core: error: %s\n" % e)
    sys.stderr.flush()
    os._exit(2)
