"""Drawing helpers for the core on IHP SG13G2 with klayout.db.

Loads the kit's PCell library (SG13_dev) and its fixed npn13G2 cell, and gives
boxes, via stacks, pins and labels in micrometres. Nothing here routes: every
wire is placed by the caller.
"""
import os
import sys

os.environ.setdefault("KLAYOUT", "1")
_PY = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
for _p in (_PY, os.path.join(_PY, "pycell4klayout-api", "source", "python")):
    if _p not in sys.path:
        sys.path.append(_p)

import pya  # noqa: E402,F401  (the kit's PCells import it)
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

PR_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# layer: (gds layer, drawing datatype); pins are datatype 2, labels datatype 25
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "pSD": 14, "NWell": 31, "nBuLay": 32,
    "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49,
    "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
    "TopVia2": 133, "TopMetal2": 134,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

UM = 1000  # database units per micrometre (dbu 1 nm)


def new_layout():
    ly = db.Layout()
    ly.dbu = 1.0 / UM
    return ly


def layer(ly, name, datatype=0):
    return ly.layer(LAYERS[name], datatype)


def b(x1, y1, x2, y2):
    """A box from micrometres."""
    return db.Box(round(min(x1, x2) * UM), round(min(y1, y2) * UM),
                  round(max(x1, x2) * UM), round(max(y1, y2) * UM))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(b(x1, y1, x2, y2))


def place(parent, child, x, y, mirror_x=False, rot=0):
    """Place child with its origin at (x, y) um; mirror_x flips it about the x axis."""
    t = db.Trans(rot, mirror_x, round(x * UM), round(y * UM))
    return parent.insert(db.CellInstArray(child.cell_index(), t))


def pcell(ly, name, **params):
    """A kit PCell from SG13_dev; sizes are given as strings such as '2u'."""
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("no PCell %s in SG13_dev" % name)
    return cell


_npn_cache = {}


def npn13g2(ly):
    """The kit's fixed npn13G2 cell, copied with its tree from sg13g2_pr.gds."""
    if id(ly) in _npn_cache:
        return _npn_cache[id(ly)]
    src = db.Layout()
    src.read(PR_GDS)
    cell = ly.create_cell("npn13G2")
    cell.copy_tree(src.cell("npn13G2"))
    _npn_cache[id(ly)] = cell
    return cell


_via_cache = {}


def via_stack(ly, bottom, top, cols=2, rows=2):
    key = (id(ly), bottom, top, cols, rows)
    if key not in _via_cache:
        _via_cache[key] = pcell(ly, "via_stack", b_layer=bottom, t_layer=top,
                                vn_columns=cols, vn_rows=rows)
    return _via_cache[key]


def via(parent, bottom, top, x, y, cols=2, rows=2):
    """A via stack from metal bottom to metal top centred at (x, y) um."""
    return place(parent, via_stack(parent.layout(), bottom, top, cols, rows), x, y)


def pin(cell, metal, net, x1, y1, x2, y2):
    """A port: the metal, its pin box (datatype 2) and its label (datatype 25) at the centre."""
    ly = cell.layout()
    rect(cell, metal, x1, y1, x2, y2)
    cell.shapes(layer(ly, metal, 2)).insert(b(x1, y1, x2, y2))
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    cell.shapes(layer(ly, metal, 25)).insert(db.Text(net, db.Trans(round(cx * UM), round(cy * UM))))


def write(ly, top, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    opt.format = "GDS2"
    top.write(path, opt) if hasattr(top, "write") else ly.write(path, opt)


def cuts(cell, cut, x1, y1, x2, y2, size=0.19, space=0.22, inset=0.06):
    """An array of square cuts (Via1 to Via4) filling a box, inset from its edges."""
    x1, x2 = min(x1, x2) + inset, max(x1, x2) - inset
    y1, y2 = min(y1, y2) + inset, max(y1, y2) - inset
    nx = max(1, int((x2 - x1 + space) // (size + space)))
    ny = max(1, int((y2 - y1 + space) // (size + space)))
    if nx > 3 and ny > 3 and space < 0.29:
        # arrays of more than three rows and columns need the wider spacing (V1.b1 to V4.b1)
        return cuts(cell, cut, x1 - inset, y1 - inset, x2 + inset, y2 + inset, size, 0.29, inset)
    sx = (x1 + x2 - nx * size - (nx - 1) * space) / 2
    sy = (y1 + y2 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = sx + i * (size + space)
            y = sy + j * (size + space)
            rect(cell, cut, x, y, x + size, y + size)


CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


def jump(cell, bottom, top, x1, y1, x2, y2):
    """Metal pads on every layer from bottom to top over a box, with cuts between (Metal1 to Metal5)."""
    i, j = METALS.index(bottom), METALS.index(top)
    for k in range(i, j + 1):
        rect(cell, METALS[k], x1, y1, x2, y2)
    for k in range(i, j):
        cuts(cell, CUT_ABOVE[METALS[k]], x1, y1, x2, y2)
