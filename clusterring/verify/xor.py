"""Proof that no cell of ours is a kit cell: a KLayout XOR of Activ, GatPoly and Metal1
between each of our cells and every sg13g2_stdcell cell, aligned at the lower-left
corner of their boundaries, as drawn and mirrored. The kit GDS is read in place."""
import klayout.db as kdb

from ..tech.rules import layer
from ..tech.pdk import pdk

LAYERS = ("Activ", "GatPoly", "Metal1")
BOUNDARIES = ((189, 0), (189, 4))     # prBoundary drawing / boundary purpose (the kit uses 189/4)


def kit_gds():
    return pdk() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def _shapes(ly: kdb.Layout, cell: kdb.Cell) -> tuple:
    """(origin box, {layer: Region}) of one cell, flattened."""
    regs = {}
    for name in LAYERS:
        li = ly.find_layer(*layer(name))
        regs[name] = kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()
    box = None
    for bl in BOUNDARIES:
        li = ly.find_layer(*bl)
        if li is not None:
            b = kdb.Region(cell.begin_shapes_rec(li)).bbox()
            if not b.empty():
                box = b
                break
    if box is None:
        box = cell.bbox()
    return box, regs


def cells_of(path) -> dict:
    """name -> (box, regions) for every top-or-leaf cell with shapes in a GDS."""
    ly = kdb.Layout()
    ly.read(str(path))
    out = {}
    for c in ly.each_cell():
        box, regs = _shapes(ly, c)
        if any(not r.is_empty() for r in regs.values()):
            out[c.name] = (box, regs)
    return out


def _normalised(box, regs, mirrored):
    """Move the boundary's lower-left corner to the origin; mirrored: flip left-right
    inside the boundary."""
    t = kdb.Trans(-box.left, -box.bottom)
    out = {}
    for name, r in regs.items():
        r = r.transformed(t)
        if mirrored:
            r = r.transformed(kdb.Trans(kdb.Trans.M90, box.width(), 0))
        out[name] = r
    return out


def identical_pairs(ours: dict, kit: dict) -> list:
    """(our cell, kit cell, orientation) for every pair whose XOR is empty on all layers."""
    hits = []
    for on, (obox, oregs) in ours.items():
        a = _normalised(obox, oregs, False)
        for kn, (kbox, kregs) in kit.items():
            for mirrored in (False, True):
                b = _normalised(kbox, kregs, mirrored)
                if all((a[n] ^ b[n]).is_empty() for n in LAYERS):
                    hits.append((on, kn, "mirrored" if mirrored else "as drawn"))
    return hits
