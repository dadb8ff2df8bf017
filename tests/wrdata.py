# ------------------------------------------------------------------------------
# wrdata.py: wrdata tables and figures for the tests
# ------------------------------------------------------------------------------
"""The tests' side of the post scripts' files: wrdata tables written as the benches' decks write
them (wr_singlescale, wr_vecnames), and the figures a script prints read back."""
import numpy as np


def write_table(path, columns):
    """Write {name: array} as wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[n], dtype=float) for n in names])
    with open(path, "w") as fh:
        fh.write(" " + " ".join(f"{n:<17s}" for n in names) + "\n")
        for row in data:
            fh.write(" " + " ".join(f"{v: .10e}" for v in row) + " \n")
    return str(path)


def figures_of(stdout):
    """{name: value} from the lines `name = number` that a post script prints."""
    out = {}
    for line in stdout.splitlines():
        if "=" in line:
            k, v = line.split("=")
            out[k.strip()] = float(v)
    return out
