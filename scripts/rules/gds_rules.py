# ------------------------------------------------------------------------------
# gds_rules.py: what the layout rule scripts share
# ------------------------------------------------------------------------------
# What the project's rule scripts (lu_b.py, wide_metal.py) share: open a GDS and take
# its top cell (or a named one), a merged region of one layer, and the run wrapper that turns any
# error into a non-zero exit with no figure printed.
import os
import sys
import pya


def open_top(path, cellname=None):
    """The layout and its top cell (or the cell named); an error for a missing or empty one."""
    if not path or not os.path.isfile(path):
        raise RuntimeError("no GDS at %r" % path)
    ly = pya.Layout()
    ly.read(path)
    top = ly.cell(cellname) if cellname else ly.top_cell()
    if top is None or top.bbox().empty():
        raise RuntimeError("%s: no top cell or an empty one" % path)
    return ly, top


def layer_region(ly, top, layer, datatype):
    """The merged shapes of one GDS layer under the top cell (empty if the layer is absent)."""
    li = ly.find_layer(layer, datatype)
    return (pya.Region() if li is None else pya.Region(top.begin_shapes_rec(li))).merged()


def run(main, name, args):
    """Run main(*args); a script that cannot judge must fail, never print a zero."""
    try:
        main(*args)
    except Exception as e:
        sys.stderr.write("%s: error: %s\n" % (name, e))
        sys.stderr.flush()
        os._exit(2)
