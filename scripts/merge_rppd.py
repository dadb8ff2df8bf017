# ------------------------------------------------------------------------------------------------
# merge_rppd.py: Magic's extracted netlist with series rppd segments merged
# ------------------------------------------------------------------------------------------------
"""The project's own extraction of a drawn block, from Magic's (build/extracted/CELL.spice).

usage: python3 scripts/merge_rppd.py IN.spice OUT.spice

Reductions on capacitance and series resistors only; every MOS, MIM and port is kept:

1. Floating pieces. Magic gives each rppd segment's body (the poly between its contacts) a net of
   its own that touches only capacitors (signoff ties it to ground through 1e15 Ohm, Rfloat*).
   Such a node carries no current at DC, so it is removed exactly by the star-mesh transform:
   a node k with capacitors C_ki to nodes i is replaced by C_ij = C_ki C_kj / sum_i C_ki between
   every pair of its neighbours (a capacitor between equal nodes is dropped). The body's own
   capacitance to the substrate stays in the kit's rppd model (its area and perimeter terms).
2. Series segments. A chain of rppd segments of one width and one body terminal, joined at nodes
   that touch nothing but the two segments and capacitors, becomes rppd devices of at most MOST
   segments each (two: the kit's rppd puts a device's body capacitance at its two ends, and with
   two segments a device the phase margins of bench loop_res at typ stay within 0.07 deg of
   Magic's netlist; four left 0.23 deg, docs/benches.md). A merged device's length keeps its
   segments' resistance at the kit's typical sheet resistance: each inner joint removes two
   contact resistances, rzspec / w each (rzspec 35e-6 Ohm m, resistors_mod.lib), which the merged
   device gets back as 2 rzspec / rsh of length (rsh 260 Ohm/sq): 0.27 um a joint. At bcs and wcs
   (rsh 234 and 286) and over temperature (the contacts' TC1 -950 ppm/K against the body's 170)
   the contacts' share of a 100 um w 0.5 segment (0.27 %) moves by at most 0.03 % of the
   device's resistance. Each inner joint's capacitors move to the device's two ends in
   proportion to where the joint lies: at a fraction f of the length from the first end,
   (1 - f) of each capacitor to the first end and f to the last, which keeps every capacitor's
   total and its first moment along the resistor.
3. The transform of 1 leaves many capacitors of a few zF between far nodes; those under CMIN
   (1e-20 F) are dropped, and their sum printed (under 1e-19 F on the drawn core).

A node of the chain that a MOS, a MIM or a port touches ends a chain, so every device and net that
LVS compares is kept. The result prints the counts and the capacitance kept against Magic's.
"""
import sys
from collections import defaultdict

RZSPEC = 35e-6      # Ohm m, contact resistance spec of rppd (kit resistors_mod.lib)
RSH_TYP = 260.0     # Ohm/sq, rppd sheet resistance at typ (kit cornerRES.lib)
MOST = 2            # segments a merged device: its body capacitance sits at its two ends
CMIN = 1e-20        # F: capacitors under it after the transform are dropped


def si(text):
    """A SPICE number with an optional scale suffix (u, n, p, f, a, k, m, meg, g)."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18}
    t = text.lower()
    for suf in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if t.endswith(suf):
            return float(t[: -len(suf)]) * scale[suf]
    return float(t)


def parse(path):
    with open(path) as fh:
        lines = fh.read().split("\n")
    head, body, tail = [], [], []
    sub = None
    for ln in lines:
        s = ln.strip()
        if s.lower().startswith(".subckt"):
            if sub is not None:
                sys.exit("merge_rppd: more than one .subckt in %s" % path)
            sub = s.split()
            continue
        if s.lower().startswith(".ends"):
            tail.append(s)
            continue
        if sub is None or tail:
            head.append(ln) if sub is None else tail.append(ln)
            continue
        if s.startswith("+"):
            sys.exit("merge_rppd: continuation lines are not expected: %s" % s)
        if s:
            body.append(s)
    if sub is None or not tail:
        sys.exit("merge_rppd: no complete .subckt in %s" % path)
    return head, sub, body, tail


def merge(path_in, path_out, most=MOST):
    head, sub, body, tail = parse(path_in)
    ports = set(sub[2:])
    caps = defaultdict(float)        # frozenset({a, b}) -> F
    rppd = []                        # [name, n1, n2, body, l, w, rest]
    others = []                      # device lines kept as they are
    rfloat = set()
    magic_c = 0.0
    for s in body:
        tok = s.split()
        kind = tok[0][0].upper()
        if kind == "C":
            if len(tok) != 4:
                sys.exit("merge_rppd: unread capacitor line: %s" % s)
            v = si(tok[3])
            magic_c += v
            if tok[1] != tok[2]:
                caps[frozenset((tok[1], tok[2]))] += v
        elif kind == "R" and tok[0].startswith("Rfloat"):
            rfloat.add(tok[1])
        elif kind == "X" and len(tok) >= 5 and tok[4] == "rppd":
            par = dict(p.split("=", 1) for p in tok[5:])
            if set(par) - {"l", "w", "b"} or par.get("b", "0") != "0":
                sys.exit("merge_rppd: rppd with parameters other than l, w and b=0: %s" % s)
            rppd.append([tok[0], tok[1], tok[2], tok[3], si(par["l"]), si(par["w"])])
        elif kind in "XRCMDQ":
            others.append(s)
        else:
            sys.exit("merge_rppd: unread line: %s" % s)

    # nodes that devices other than capacitors touch
    touched = defaultdict(int)
    for s in others:
        tok = s.split()
        for n in tok[1:]:
            if "=" in n:
                break
            touched[n] += 1
    for r in rppd:
        touched[r[1]] += 1
        touched[r[2]] += 1
        touched[r[3]] += 1

    # 1. floating nodes (capacitors only), removed by the star-mesh transform
    adj = defaultdict(dict)
    for key, v in caps.items():
        a, b = tuple(key)
        adj[a][b] = adj[a].get(b, 0.0) + v
        adj[b][a] = adj[b].get(a, 0.0) + v
    floating = [n for n in adj if n not in touched and n not in ports and n != "0"]
    stray = rfloat - set(floating)
    if stray:
        sys.exit("merge_rppd: Rfloat on nodes that a device touches: %s" % sorted(stray)[:5])
    # eliminate the least connected first, again after each step (less fill)
    left = set(floating)
    while left:
        k = min(left, key=lambda n: (len(adj[n]), n))
        left.remove(k)
        nb = adj.pop(k)
        tot = sum(nb.values())
        names = list(nb)
        for i in names:
            del adj[i][k]
        for x in range(len(names)):
            for y in range(x + 1, len(names)):
                i, j = names[x], names[y]
                c = nb[i] * nb[j] / tot
                adj[i][j] = adj[i].get(j, 0.0) + c
                adj[j][i] = adj[j].get(i, 0.0) + c

    # 2. chains of series segments
    ends = defaultdict(list)         # node -> indices of rppd touching it at an end
    for idx, r in enumerate(rppd):
        ends[r[1]].append(idx)
        ends[r[2]].append(idx)

    def inner(n):
        if n in ports or len(ends[n]) != 2 or touched[n] != 2:
            return False
        a, b = (rppd[i] for i in ends[n])
        return a[5] == b[5] and a[3] == b[3]

    used = set()
    merged = []                      # (n_first, n_last, body, L_eq, w, [(node, f)], names)
    for idx, r in enumerate(rppd):
        if idx in used:
            continue
        # walk to one end of the chain
        start, cur = r[1], idx
        while inner(start):
            nxt = [i for i in ends[start] if i != cur][0]
            if nxt == idx:
                sys.exit("merge_rppd: a closed ring of rppd segments at %s" % start)
            cur = nxt
            start = rppd[cur][1] if rppd[cur][2] == start else rppd[cur][2]
        # walk the chain from that end: its segments and the node after each
        node, seg = start, cur
        path, after = [], []
        while True:
            used.add(seg)
            path.append(seg)
            s = rppd[seg]
            node = s[2] if s[1] == node else s[1]
            after.append(node)
            if not inner(node):
                break
            seg = [i for i in ends[node] if i != seg][0]
        # cut into sections of at most `most` segments, as equal as possible
        n_sec = -(-len(path) // most)
        cuts = [round(k * len(path) / n_sec) for k in range(n_sec + 1)]
        first = start
        for k in range(n_sec):
            segs = path[cuts[k]:cuts[k + 1]]
            last = after[cuts[k + 1] - 1]
            length, joints = 0.0, []
            for j, i in enumerate(segs):
                length += rppd[i][4]
                if j < len(segs) - 1:
                    joints.append((after[cuts[k] + j], length))
            l_eq = length + 2 * len(joints) * RZSPEC / RSH_TYP
            merged.append((first, last, rppd[segs[0]][3], l_eq, rppd[segs[0]][5],
                           [(n, x / length) for n, x in joints], [rppd[i][0] for i in segs]))
            first = last

    # inner joints' capacitors to the chain's ends
    weight = {}                      # node -> [(end node, share)]
    for first, last, _, _, _, joints, _ in merged:
        for n, f in joints:
            weight[n] = [(first, 1.0 - f), (last, f)]
    out_c = defaultdict(float)
    for a in list(adj):
        for b, v in adj[a].items():
            if a >= b:
                continue
            for ea, sa in weight.get(a, [(a, 1.0)]):
                for eb, sb in weight.get(b, [(b, 1.0)]):
                    if ea != eb and sa * sb * v > 0:
                        out_c[frozenset((ea, eb))] += sa * sb * v

    # the transform leaves capacitors between far nodes of a few zF: dropped (their sum is printed)
    small = [k for k, v in out_c.items() if v < CMIN]
    small_c = sum(out_c.pop(k) for k in small)
    kept_c = sum(out_c.values())
    lines = ["* %s: generated by scripts/merge_rppd.py from %s" % (sub[1], path_in),
             "* (Magic's extraction; rppd segments merged, capacitor-only pieces removed exactly)",
             " ".join(sub)]
    lines += others
    for n, (first, last, bn, l_eq, w, joints, names) in enumerate(merged):
        lines.append("XR%d %s %s %s rppd l=%.9gu w=%.9gu b=0" % (n, first, last, bn, l_eq * 1e6, w * 1e6))
    for n, key in enumerate(sorted(out_c, key=lambda k: sorted(k))):
        a, b = sorted(key)
        lines.append("Cm%d %s %s %.6g" % (n, a, b, out_c[key]))
    lines += tail
    with open(path_out, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    print("merge_rppd: %s: %d rppd segments -> %d, %d floating nodes removed, %d capacitors -> %d "
          "(%d under %g F dropped, %.3g F in all); capacitance %.4g pF of Magic's %.4g pF (%.1f %%)"
          % (sub[1], len(rppd), len(merged), len(floating), sum(1 for s in body if s[0] in "Cc"),
             len(out_c), len(small), CMIN, small_c, kept_c * 1e12, magic_c * 1e12,
             100 * kept_c / magic_c if magic_c else 0))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    merge(sys.argv[1], sys.argv[2])
