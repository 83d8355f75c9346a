"""Cells without transistors: the tap (substrate and NWell ties) and the fill cells."""
from ..tech.rules import nm
from ..tech.template import SITE_W, TEMPLATE as T
from .cellgen import CellLayout, base_layers
from .geometry import Rect

CNT = nm("Cnt.a")


def _contacts(lay, width, yc):
    """One contact under each site centre: taps in neighbouring rows share a rail and
    their ties, so tie contacts sit on the site grid and coincide exactly when they meet."""
    for x in range(SITE_W // 2, width, SITE_W):
        lay.add("Cont", Rect(x - CNT // 2, yc - CNT // 2, x + CNT // 2, yc + CNT // 2))


def tap(cell) -> CellLayout:
    """p+ substrate tie under VSS and n+ NWell tie under VDD, both contacted to the rail.

    The ties run the full cell width, so abutting taps merge, and their implant (pSD,
    pSD.c1) and well (NWell, NW.e) reach past the cell edge by the enclosure rules, so a
    tap may end a row.
    """
    w = cell.sites * SITE_W
    lay = CellLayout(cell.name, w)
    base_layers(lay)
    half = T.tie_h // 2
    ptap = Rect(0, -half, w, half)
    lay.add("Activ", ptap)
    lay.add("pSD", ptap.grown(nm("pSD.c1")))
    _contacts(lay, w, 0)
    ntap = Rect(0, T.height - half, w, T.height + half)
    lay.add("Activ", ntap)
    lay.add("NWell", Rect(-nm("NW.e"), T.nwell_lo, w + nm("NW.e"), T.nwell_hi))
    _contacts(lay, w, T.height)
    return lay


def fill(cell) -> CellLayout:
    lay = CellLayout(cell.name, cell.sites * SITE_W)
    base_layers(lay)
    return lay
