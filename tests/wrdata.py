"""The tests' writer of wrdata tables (wr_singlescale, wr_vecnames), as the benches' decks write them."""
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
