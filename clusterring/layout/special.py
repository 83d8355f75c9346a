"""Cells without transistors: the tap (substrate and NWell ties), the fill cells and the
antenna diode."""
from ..tech.rules import nm
from ..tech.template import SITE_W, TEMPLATE as T, TRACK, WIRE_W, activ_edge
from .cellgen import V1_REACH, CellLayout, base_layers, m2_tracks, name_nwell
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


def antenna(cell) -> CellLayout:
    """The antenna diode: a square of n+ Activ (outside pSD and NWell) on the substrate,
    top-aligned in the nmos band like an nmos device, under the kit's diode recognition layer
    (its LVS extracts a dantenna there), contacted by an array and joined to a Metal1 pin bar
    on the track through the diode's middle, which reaches under both Metal2 tracks with room
    for a Via1 (V1.c1 endcaps), like every signal pin."""
    (diode,) = cell.diodes
    w = cell.sites * SITE_W
    lay = CellLayout(cell.name, w)
    base_layers(lay)
    x0 = (w - diode.w) // 2
    activ = Rect(x0, T.n_hi - diode.l, x0 + diode.w, T.n_hi)
    lay.add("Activ", activ)
    if activ.x0 < activ_edge() or activ.y0 < T.n_lo:
        raise ValueError(f"{cell.name}: the diode leaves the cell's nmos band")
    lay.add("Recog.diode", Rect(0, T.n_lo, w, T.n_hi))
    cont = []
    for xs in _array(activ.x0, activ.x1):
        for ys in _array(activ.y0, activ.y1):
            cont.append(Rect(xs - CNT // 2, ys - CNT // 2, xs + CNT // 2, ys + CNT // 2))
    for c in cont:
        lay.add("Cont", c)
    plate = Rect(min(c.x0 for c in cont), min(c.y0 for c in cont),
                 max(c.x1 for c in cont), max(c.y1 for c in cont)).grown(nm("M1.c1"))
    k = min(range(2, T.tracks - 1), key=lambda k: abs(k * TRACK - (activ.y0 + activ.y1) // 2))
    tracks = m2_tracks(w)
    bar = Rect(tracks[0] - V1_REACH, k * TRACK - WIRE_W // 2, tracks[-1] + V1_REACH, k * TRACK + WIRE_W // 2)
    pin = cell.inputs[0]
    for r in (plate, bar):
        lay.add("Metal1", r)
        lay.nets.setdefault(pin, []).append(r)
    for x in tracks:       # the pin landings, marked and labelled as the generator does: one under each track
        landing = Rect(x - V1_REACH, bar.y0, x + V1_REACH, bar.y1)
        lay.add("Metal1.pin", landing)
        lay.pins.setdefault(pin, []).append(landing)
        lay.labels.append(("Metal1.text", pin, x, k * TRACK))
    name_nwell(lay)
    return lay


def _array(lo, hi):
    """Contact centres along one side of a diffusion [lo, hi]: as many as Cnt.b and the
    Activ enclosure Cnt.c allow, centred."""
    room = hi - lo - 2 * nm("Cnt.c") - CNT
    pitch = CNT + nm("Cnt.b")
    n = room // pitch + 1
    start = lo + nm("Cnt.c") + CNT // 2 + (room - (n - 1) * pitch) // 2
    return [start + i * pitch for i in range(n)]
