# ------------------------------------------------------------------------------
# run_info.py: names a signoff run and its netlists for the docs
# ------------------------------------------------------------------------------
"""What the docs' generators say about the run they read: its folder, configuration, verdict and
date, and whether it simulated the drawn core extracted or the schematic.

usage: python3 scripts/run_info.py RUN_DIR [--note TEXT]     (prints the run's description)

RUN_DIR is a folder that `signoff run CONFIG` wrote (build/signoff/NAME): its report.json names the
configuration (report["name"], and the .toml among report["inputs"] whose stem is that name, or
signoff/NAME.toml, or build/NAME.toml). The run is extracted when that configuration's [[cell]] entries give both
odepot_ca and odepot_cmota a layout key (as signoff/odepot.toml does);
otherwise every block is the schematic. The date is report.json's modification time (UTC). NOTE
(a commit, "clean-clone CI") is added as given: report.json holds no commit.
A missing folder, report.json or configuration, or a report.json that is not signoff's, fails.
"""
import argparse
import datetime
import hashlib
import json
import os
import sys
import tomllib

DRAWN = ("odepot_ca", "odepot_cmota")


class RunError(Exception):
    """The run folder cannot be read as a signoff run."""


def config_files(path):
    """The configuration and every file it includes, in include order, the configuration first."""
    files = []

    def walk(p):
        if p in files:
            return
        files.append(p)
        try:
            with open(p, "rb") as fh:
                data = tomllib.load(fh)
        except (OSError, tomllib.TOMLDecodeError) as exc:
            raise RunError("configuration %s: %s" % (p, exc))
        inc = data.get("include", [])
        for q in [inc] if isinstance(inc, str) else inc:
            walk(q)

    walk(path)
    return files


def _load_config(path):
    """The [[cell]] entries of the configuration and of the files it includes, added up."""
    cells = []
    for p in config_files(path):
        with open(p, "rb") as fh:
            cells.extend(tomllib.load(fh).get("cell", []))
    return cells


def extracted_cells(config):
    """The drawn cells (odepot_ca, odepot_cmota) that the configuration simulates from their layout."""
    return [c["name"] for c in _load_config(config) if c.get("name") in DRAWN and c.get("layout")]


def read_run(run_dir, note=None):
    """A dict describing the run in run_dir: dir, name, config, verdict, date, extracted, netlist,
    note, and config_changed (the configuration differs from the one the run hashed)."""
    if not os.path.isdir(run_dir):
        raise RunError("no run folder %s" % run_dir)
    rpath = os.path.join(run_dir, "report.json")
    try:
        with open(rpath) as fh:
            report = json.load(fh)
    except OSError:
        raise RunError("no report.json in %s (a folder of `signoff run`)" % run_dir)
    except json.JSONDecodeError as exc:
        raise RunError("%s: not JSON (%s)" % (rpath, exc))
    if not isinstance(report, dict) or not {"name", "verdict", "inputs"} <= set(report):
        raise RunError("%s: not signoff's report (no name, verdict or inputs)" % rpath)
    name, inputs = report["name"], report["inputs"] or {}
    tomls = [p for p in inputs if p.endswith(".toml") and os.path.splitext(os.path.basename(p))[0] == name]
    guesses = tomls + [os.path.join("signoff", name + ".toml"), os.path.join("build", name + ".toml")]
    config = next((g for g in guesses if os.path.isfile(g)), guesses[0])
    if not os.path.isfile(config):
        raise RunError("the run's configuration %s is not there" % config)
    changed = False
    if config in inputs:
        with open(config, "rb") as fh:
            changed = hashlib.sha256(fh.read()).hexdigest() != inputs[config]
    if changed:
        sys.stderr.write("run_info: note: %s changed since the run; its [[cell]] entries are read as they "
                         "are now\n" % config)
    drawn = extracted_cells(config)
    extracted = sorted(drawn) == sorted(DRAWN)
    date = datetime.datetime.fromtimestamp(os.path.getmtime(rpath), datetime.timezone.utc).strftime("%Y-%m-%d")
    return {"dir": os.path.normpath(run_dir), "name": name, "config": config, "verdict": report["verdict"],
            "date": date, "extracted": extracted, "config_changed": changed, "note": note or "",
            "netlist": "extracted core (odepot_ca and odepot_cmota from their layout, the other blocks schematic)"
                       if extracted else "schematic"}


def describe(info):
    """One phrase naming the run: command, folder, date, verdict and the note."""
    extra = "; " + info["note"] if info["note"] else ""
    return "`signoff run %s` (%s, %s, SIGNOFF %s%s)" % (info["config"], info["dir"], info["date"],
                                                          info["verdict"], extra)


def netlist_statement(info):
    """One sentence on what the run simulated, from its configuration's [[cell]] entries."""
    if info["extracted"]:
        return ("Its configuration gives odepot_ca and odepot_cmota their layout, so every transistor "
                "figure is from the drawn core's extracted netlist (the project's extraction, "
                "docs/benches.md) with the other blocks' schematics; signoff's Status column says "
                "'on the schematic' for every row, since the other blocks are not drawn. "
                "model_agreement compares the model with that circuit.")
    return ("Its configuration gives the drawn cells no layout key, so every transistor figure is from "
            "the schematic; the drawn core's own row, extracted, is signed off by "
            "signoff/odepot_core.toml, and model_agreement compares the model with the schematic.")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run")
    ap.add_argument("--note", default="")
    a = ap.parse_args(argv)
    try:
        info = read_run(a.run, a.note)
    except RunError as exc:
        sys.stderr.write("run_info: error: %s\n" % exc)
        return 2
    print(describe(info) + ", " + info["netlist"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
