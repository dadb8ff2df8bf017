# ------------------------------------------------------------------------------------------------
# bench_times.py: wall time of each bench run, two runs side by side
# ------------------------------------------------------------------------------------------------
"""The bench-time table of docs/benches.md from two `signoff sim` runs of the same benches at one
corner: one on the extracted core, one with --schematic.

usage: python3 scripts/bench_times.py CONFIG EXTRACTED_RUN SCHEMATIC_RUN [--corner typ]
                                     [--doc docs/benches.md --note TEXT]

With --doc, the table replaces what stands between the file's marks <!-- bench times --> and
<!-- end of bench times -->, under a line that names this script, both runs and the note.

A run's wall time is the time between the files that signoff writes at its start and its end in
the run's folder: the deck (run.sp) and its log (run.log) for a deck bench, the cells
(cells.spice) and the command's log (command.log) for a command bench; a post script's time is
left out (it reads the record, a second at most). The record is read from the deck: its tran,
ac, dc, op and noise lines. A bench whose runs are missing from either run folder, a run whose
files are missing, or an extracted run whose log holds a simulator's error (a line starting
"Error", or "Timestep too small", or "aborted") fails the script: a table with holes or with the
time of an extracted run that stopped is not written. A schematic run that stopped is printed as
such, with its time to the stop (CI runs the extracted core; the schematic column is for
comparison). The rows' verdicts are not this script's: `signoff sim` exits
non-zero on a missed row, which `make bench-times` lets pass.
"""
import argparse
import glob
import os
import re
import sys
import tomllib

ANALYSES = re.compile(r"^\s*(tran|ac|dc|op|noise)\b(.*)$", re.I)


STOPPED = re.compile(r"^Error|Timestep too small|aborted", re.I | re.M)


def wall(folder):
    """(seconds, the log's first error line or None)."""
    for start, end in (("run.sp", "run.log"), ("cells.spice", "command.log")):
        a, b = os.path.join(folder, start), os.path.join(folder, end)
        if os.path.exists(a) and os.path.exists(b):
            with open(b, errors="replace") as fh:
                text = fh.read()
            m = STOPPED.search(text)
            why = text[m.start():].split("\n")[0].strip() if m else None
            return os.path.getmtime(b) - os.path.getmtime(a), why
    sys.exit("bench_times: no start and end files in %s" % folder)


def record(deck):
    """The deck's analyses in a few words (tran 400u, ac dec 500 10 100meg, ...), also from the
    bench cells it includes (benches/cells/...)."""
    out = []

    def scan(path):
        with open(path) as fh:
            for ln in fh:
                inc = re.match(r"^\s*\.include\s+(benches/\S+)", ln, re.I)
                if inc and os.path.exists(inc.group(1)):
                    scan(inc.group(1))
                    continue
                m = ANALYSES.match(ln)
                if not m:
                    continue
                words = m.group(2).split()
                kind = m.group(1).lower()
                if kind == "tran" and len(words) >= 2:
                    step = (" max step %s" % words[3]) if len(words) >= 4 else ""
                    out.append("tran %s%s" % (words[1], step))
                elif kind == "dc" and len(words) >= 4:
                    out.append("dc %s to %s by %s" % (words[1], words[2], words[3]))
                else:
                    out.append(" ".join([kind] + words[:4]))

    scan(deck)
    return "; ".join(dict.fromkeys(out)) or "command bench"


def runs(root, bench, corner):
    found = sorted(glob.glob(os.path.join(root, "spec", bench, corner)) +
                   glob.glob(os.path.join(root, "spec", bench, corner + "_*")))
    if not found:
        sys.exit("bench_times: no run of %s at %s in %s" % (bench, corner, root))
    return {os.path.basename(f): wall(f) for f in found}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("config")
    ap.add_argument("extracted")
    ap.add_argument("schematic")
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--doc", default=None)
    ap.add_argument("--note", default="")
    a = ap.parse_args(argv)
    with open(a.config, "rb") as fh:
        cfg = tomllib.load(fh)
    benches = [b for b in cfg.get("bench", [])
               if os.path.isdir(os.path.join(a.extracted, "spec", b["name"]))]
    if not benches:
        sys.exit("bench_times: no bench of %s in %s" % (a.config, a.extracted))
    rows = []
    for b in benches:
        x = runs(a.extracted, b["name"], a.corner)
        s = runs(a.schematic, b["name"], a.corner)
        if set(x) != set(s):
            sys.exit("bench_times: %s has runs %s extracted and %s schematic"
                     % (b["name"], sorted(x), sorted(s)))
        what = record(b["deck"]) if "deck" in b else "command: %s" % b["command"]
        for k in sorted(x):
            if x[k][1]:
                sys.exit("bench_times: the extracted run %s/%s stopped: %s" % (b["name"], k, x[k][1]))
            at = k[len(a.corner):].lstrip("_").replace("_", " ") or "-"
            sch = "%.0f" % s[k][0] if not s[k][1] else "stopped after %.0f: %s" % s[k]
            rows.append("| %s | %s | %s | %s | %.0f |" % (b["name"], at, what, sch, x[k][0]))
    table = "\n".join(["| Bench | Run | Record | Schematic (s) | Extracted (s) |",
                       "|---|---|---|---|---|"] + rows)
    if not a.doc:
        print(table)
        return
    head, tail = "<!-- bench times -->", "<!-- end of bench times -->"
    with open(a.doc) as fh:
        text = fh.read()
    if text.count(head) != 1 or text.count(tail) != 1 or text.index(head) > text.index(tail):
        sys.exit("bench_times: %s has no single pair of marks %s ... %s" % (a.doc, head, tail))
    intro = ("Generated by scripts/bench_times.py from `signoff sim` runs at %s, --samples 0: %s "
             "(extracted core) and %s (--schematic)%s. Wall time of each run of a bench, one "
             "thread each." % (a.corner, a.extracted, a.schematic,
                               "; " + a.note if a.note else ""))
    new = text[:text.index(head)] + head + "\n" + intro + "\n\n" + table + "\n" + \
        text[text.index(tail):]
    with open(a.doc, "w") as fh:
        fh.write(new)


if __name__ == "__main__":
    main()
