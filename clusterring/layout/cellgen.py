"""One generator for every transistor cell: netlist -> placement -> routing -> shapes.

The result is a CellLayout: plain rectangles per kit layer plus pin labels, which
layout/gds.py writes with gdstk. Nothing here is specific to one cell.
"""
from dataclasses import dataclass, field

from ..tech.rules import nm
from ..tech.template import SITE_W, TEMPLATE as T, TRACK, VIA1_PATCH_HALF_L, VIA1_PATCH_HALF_W, WIRE_W, activ_edge
from . import devices as dv
from .geometry import Rect
from .placement import RAILS, placements
from .router import Candidate, CellRouter12, Group, RouteError, Router, min_area

PAD_M1_HALF_X = nm("Cnt.a") // 2 + nm("M1.c1")      # gate contact Metal1: endcaps along x
POLY_PAD_HALF = nm("Cnt.a") // 2 + nm("Cnt.d")
EDGE_M1 = nm("M1.b") // 2                             # Metal1 keeps half a space from the cell edge
EDGE_ACTIV = activ_edge()
V1_REACH = nm("V1.a") // 2 + nm("V1.c1")              # pin Metal1 past a Metal2 track centre
CNT_HALF = nm("Cnt.a") // 2
FLEX_PAD_HALF_Y = CNT_HALF + nm("M1.c1")              # one contact's Metal1, endcaps along y
# A Via1 in a two-layer cell costs as much wire as 64 tracks: the router then takes Metal2
# only where Metal1 cannot pass. Measured on cr_dfrbp_1 (Metal2 on track columns only): at 2
# tracks it drew 21 Metal2 strips on 19 of 24 tracks and its CLK->Q fall was 19 ps slower
# than before; at 64, 14 strips on 13 of 25 tracks (one site wider) and CLK->Q 21 ps faster
# on both edges (typ, smallest slew and load), with less Metal2 and fewer vias on its nodes.
FLOP_VIA_COST = 64 * TRACK


@dataclass
class CellLayout:
    name: str
    width: int
    shapes: dict = field(default_factory=dict)    # layer name -> [Rect]
    labels: list = field(default_factory=list)    # (layer, text, x, y)
    pins: dict = field(default_factory=dict)      # net -> [Rect] (Metal1 pin shapes)
    nets: dict = field(default_factory=dict)      # net -> [Rect] Metal1, for checks
    metal2: dict = field(default_factory=dict)    # net -> [Rect] Metal2 (cells routed on two layers)

    def add(self, layer, rect):
        self.shapes.setdefault(layer, []).append(rect)


def m2_tracks(width):
    """x of the vertical routing tracks over a cell: the site centres."""
    return [SITE_W // 2 + i * SITE_W for i in range(width // SITE_W)]


def rails(width):
    h = T.rail_w // 2
    return {"VSS": Rect(0, -h, width, h), "VDD": Rect(0, T.height - h, width, T.height + h)}


def base_layers(lay: CellLayout):
    """What every cell of the row carries: rails, NWell and pSD bands, boundary."""
    w = lay.width
    for net, r in rails(w).items():
        lay.add("Metal1", r)
        lay.add("Metal1.pin", r)
        lay.pins.setdefault(net, []).append(r)
        lay.nets.setdefault(net, []).append(r)
        lay.labels.append(("Metal1.text", net, w // 2, (r.y0 + r.y1) // 2))
    lay.add("NWell", Rect(0, T.nwell_lo, w, T.nwell_hi))
    lay.add("pSD", Rect(0, T.psd_lo, w, T.psd_hi))
    lay.add("prBoundary", Rect(0, 0, w, T.height))


def name_nwell(lay: CellLayout):
    """Name the cell's own NWell NW: the taps tie it to VDD in a row; extraction and LVS
    then see it as a port of the cell instead of an anonymous floating node."""
    nw = Rect(0, T.nwell_lo, lay.width, T.nwell_hi).grown(-nm("NW.e"))
    mark = Rect(nw.x0, T.height - T.rail_w, nw.x0 + nm("NW.e"), T.height - T.rail_w // 2)
    lay.add("NWell.pin", mark)
    for text_layer in ("NWell.text", "NWell.pin"):     # KLayout LVS reads the first, Magic the second
        lay.labels.append((text_layer, "NW", (mark.x0 + mark.x1) // 2, (mark.y0 + mark.y1) // 2))


def _contacted_nodes(columns, pins, devices):
    """Diffusion nodes that need contacts: rails, pins, gate nets, nets on both rows,
    and any node that shows up in more than one place along the rows."""
    where = {}
    for i, c in enumerate(columns):
        for kind in "np":
            t = c.n if kind == "n" else c.p
            if t:
                where.setdefault(t[0], set()).add((kind, 2 * i))
                where.setdefault(t[1], set()).add((kind, 2 * i + 2))
    gates = {d.g for d in devices}
    return {n for n, w in where.items()
            if n in pins or n in gates or n in RAILS.values() or len(w) > 1}


def generate(cell, max_extra_sites=2) -> CellLayout:
    """Try the best placements, each at the narrowest width and a little wider."""
    # outputs of a stage carry its full current: contacts all along; inner nodes of a
    # stack only join fingers, so one contact where the router likes it is enough
    strong = {st.out for st in cell.stages} | set(RAILS.values()) | {d.g for d in cell.devices} \
        | set(cell.inputs) | set(cell.outputs)
    errors = []
    tried = []
    for columns in placements(cell.devices, cell.pins):
        contacted = _contacted_nodes(columns, cell.pins, cell.devices)
        geom = dv.build(columns, lambda n: n in contacted)
        sites = -(-(geom.x_max + 2 * EDGE_ACTIV) // SITE_W)
        tried.append((sites, geom))
    for extra in range(max_extra_sites + 1):
        for sites, geom in sorted(tried, key=lambda t: t[0]):
            try:
                return _draw(cell, geom, (sites + extra) * SITE_W, strong)
            except RouteError as e:
                errors.append(str(e))
    raise RouteError(f"{cell.name}: no placement routes ({len(errors)} tries); last: {errors[-1]}")


def _columns(gates, sites, width):
    """Router columns: gate and contact columns, Metal2 track columns, spare ones to the edges."""
    pitch = dv.SLOT // 2 + dv.L // 2
    xs = sorted({x for x, _ in gates} | {s.x for s in sites})
    mids = [(a + b) // 2 for a, b in zip(xs, xs[1:]) if b - a >= 2 * pitch]
    xs = sorted(set(xs) | set(mids) | set(m2_tracks(width)))
    lo, hi = EDGE_M1 + dv.CNT // 2, width - EDGE_M1 - dv.CNT // 2
    x = xs[0] - pitch
    while x >= lo:
        xs.insert(0, x)
        x -= pitch
    x = xs[-1] + pitch
    while x <= hi:
        xs.append(x)
        x += pitch
    return xs


def _draw(cell, geom, width, strong) -> CellLayout:
    grid = nm("grid")
    shift = ((width - geom.x_max) // 2 // grid) * grid
    lay = CellLayout(cell.name, width)
    base_layers(lay)
    for r in geom.activ:
        lay.add("Activ", r.moved(shift, 0))
    gates = [(x + shift, net) for x, net in geom.gates]
    sites = [dv.ContactSite(s.x + shift, s.kind, s.net, s.y_lo, s.y_hi, s.contacted) for s in geom.sites]
    xs = _columns(gates, sites, width)
    col = {x: i for i, x in enumerate(xs)}
    fixed, nets = [], {}
    for r, (_, net) in zip(geom.poly, gates):
        lay.add("GatPoly", r.moved(shift, 0))
        fixed.append(("GatPoly", r.moved(shift, 0), net))
    for net, r in rails(width).items():
        fixed.append(("Metal1", r, net))
    for s in sites:
        if not s.contacted:
            continue
        flex = _flex_access(s, col) if s.net not in strong else []
        if flex:
            nets.setdefault(s.net, []).append(Group(f"{s.kind}-contact@{s.x}", flex))
            continue
        stub = s.stub()
        fixed.append(("Metal1", stub, s.net))
        lay.nets.setdefault(s.net, []).append(stub)
        nets.setdefault(s.net, []).append(Group(f"{s.kind}-contacts@{s.x}", _site_access(s, col)))
        for y in s.contact_ys():
            lay.add("Cont", Rect(s.x - CNT_HALF, y - CNT_HALF, s.x + CNT_HALF, y + CNT_HALF))
        lay.add("Metal1", stub)
    for group, bar in _gate_groups(gates, xs):
        nets.setdefault(group.name.split("@")[0][5:], []).append(group)
        if bar:
            lay.add("GatPoly", bar)
            fixed.append(("GatPoly", bar, group.name.split("@")[0][5:]))
    for rail in ("VSS", "VDD"):
        if rail in nets:
            k = 0 if rail == "VSS" else T.tracks
            nets[rail].append(Group(f"{rail} rail", [Candidate((i, k)) for i in range(len(xs))]))
    for pin in cell.inputs + cell.outputs:
        nets.setdefault(pin, []).append(Group(f"pin {pin}", _pin_access(width, xs), needs=2))

    name_nwell(lay)

    order = [n for n in ("VSS", "VDD") if n in nets]
    order += sorted((n for n in nets if n not in order), key=lambda n: -len(nets[n]))
    if cell.kind == "seq":
        # a flip-flop's two clock phases reach both latches: Metal1 alone cannot cross them
        # Metal2 and its vias may stand on any column whose via pad (Metal2) and landing
        # (Metal1) keep half their space from the cell edge
        edge = max(nm("Mn.b") // 2 + nm("V1.a") // 2 + nm("Mn.c"), EDGE_M1 + CellRouter12.LANDING_REACH)
        # Metal2 only on the block's vertical tracks (site centres): a strip between two
        # tracks would take both from the block router, one on a track leaves the others free
        on_track = set(m2_tracks(width))
        m2 = [i for i, x in enumerate(xs) if x in on_track and edge <= x <= width - edge]
        router = CellRouter12(xs, T.tracks, fixed, m2, via_cost=FLOP_VIA_COST)
        # a pin landing holds the room of the block router's Via1 pad: no Metal2 of another
        # net may come near it (the pad is only reserved while routing, not drawn)
        pads = {}
        for pin in cell.inputs + cell.outputs:
            for g in nets[pin]:
                if g.name.startswith("pin "):
                    g.candidates = [Candidate(c.point, c.shapes + (("Metal2", _via1_pad(c)),), c.extra, c.cost)
                                    for c in g.candidates]
                    pads[pin] = {_via1_pad(c) for c in g.candidates}
        routed = router.route({n: router.lift(g) for n, g in nets.items()}, order)
        for pin, reserved in pads.items():
            # keep a pad where the pin's own route put a Via1 (the same rectangle is its real pad)
            used = {_centre(r) for ly, r in routed[pin].shapes if ly == "Via1"}
            unused = {r for r in reserved if _centre(r) not in used}
            routed[pin].shapes = [(ly, r) for ly, r in routed[pin].shapes if not (ly == "Metal2" and r in unused)]
        big = 2 * T.height          # y is free: the box only bounds x
        min_area(routed, ("Metal1", "Metal2"), fixed,
                 {"Metal1": Rect(EDGE_M1, -big, width - EDGE_M1, big),
                  "Metal2": Rect(nm("Mn.b") // 2, -big, width - nm("Mn.b") // 2, big)})
    else:
        routed = Router(xs, T.tracks, fixed).route(nets, order)
    for net, nr in routed.items():
        for layer, r in nr.shapes:
            lay.add(layer, r)
            if layer == "Metal1":
                lay.nets.setdefault(net, []).append(r)
            elif layer == "Metal2":
                lay.metal2.setdefault(net, []).append(r)
        for layer, r in nr.extras:
            lay.add(layer, r)
            if layer == "Metal1.pin":
                lay.pins.setdefault(net, []).append(r)
                lay.labels.append(("Metal1.text", net, (r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2))
    return lay


def _site_access(s, col):
    """A contact column is reached on any track its Metal1 covers, or on the nearest
    track above or below by stretching the stub."""
    stub = s.stub()
    ci = col[s.x]
    out = []
    ks = [k for k in range(T.tracks + 1) if stub.y0 <= k * TRACK <= stub.y1]
    below = stub.y0 // TRACK
    above = -(-stub.y1 // TRACK)
    for k in ks:
        out.append(Candidate((ci, k)))
    for k in (below, above):
        if k in ks or not 0 < k < T.tracks:
            continue
        y = k * TRACK
        r = Rect(stub.x0, min(stub.y0, y - WIRE_W // 2), stub.x1, max(stub.y1, y + WIRE_W // 2))
        out.append(Candidate((ci, k), (("Metal1", r),), cost=abs(y - (stub.y0 + stub.y1) // 2)))
    return out


def _flex_access(s, col):
    """One contact on any track the diffusion can hold it (Cnt.c all round); the rest of
    the column stays free for wires of other nets."""
    out = []
    for k in range(1, T.tracks):
        y = k * TRACK
        if y - CNT_HALF - nm("Cnt.c") < s.y_lo or y + CNT_HALF + nm("Cnt.c") > s.y_hi:
            continue
        pad = Rect(s.x - CNT_HALF, y - FLEX_PAD_HALF_Y, s.x + CNT_HALF, y + FLEX_PAD_HALF_Y)
        cont = Rect(s.x - CNT_HALF, y - CNT_HALF, s.x + CNT_HALF, y + CNT_HALF)
        out.append(Candidate((col[s.x], k), (("Metal1", pad),), (("Cont", cont),)))
    return out


def _gate_groups(gates, xs):
    """One terminal group per gate, or per pair of neighbouring fingers of one input:
    those are joined by a poly bar across the gap and share one gate contact."""
    out, i = [], 0
    while i < len(gates):
        x, net = gates[i]
        if i + 1 < len(gates) and gates[i + 1][1] == net and gates[i + 1][0] - x == dv.SLOT + dv.L:
            x2 = gates[i + 1][0]
            bar = Rect(x - dv.L // 2, T.n_hi + nm("Gat.d"), x2 + dv.L // 2, T.p_lo - nm("Gat.d"))
            cands = _pad_access(x, xs) + [c for c in _pad_access(x2, xs) if c.point[0] > xs.index(x) + 1]
            out.append((Group(f"gate {net}@{x}", cands), bar))
            i += 2
        else:
            out.append((Group(f"gate {net}@{x}", _pad_access(x, xs)), None))
            i += 1
    return out


def _pad_access(xg, xs):
    """A gate contact on a gap track, on the gate's own column or on the column beside it
    (the poly pad then reaches back to the gate line); the router checks Gat.b."""
    out = []
    ci = xs.index(xg)
    for cj in (ci, ci - 1, ci + 1):
        if not 0 <= cj < len(xs) or abs(xs[cj] - xg) > dv.SLOT // 2 + dv.L // 2:
            continue
        x = xs[cj]
        for k in T.pad_tracks:
            y = k * TRACK
            m1 = Rect(x - PAD_M1_HALF_X, y - WIRE_W // 2, x + PAD_M1_HALF_X, y + WIRE_W // 2)
            poly = Rect(min(x - POLY_PAD_HALF, xg - dv.L // 2), y - POLY_PAD_HALF,
                        max(x + POLY_PAD_HALF, xg + dv.L // 2), y + POLY_PAD_HALF)
            cont = Rect(x - CNT_HALF, y - CNT_HALF, x + CNT_HALF, y + CNT_HALF)
            out.append(Candidate((cj, k), (("Metal1", m1), ("GatPoly", poly)), (("Cont", cont),),
                                 cost=abs(x - xg)))
    return out


def _centre(r):
    return (r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2


def _via1_pad(c):
    """The Metal2 a block router's Via1 on this pin landing needs: the via's pad stretched
    along the column to the minimum area (Mn.a wide, Mn.d / Mn.a long: the tech LEF's
    Via1_YY_s), as verify/pin_access.py measures a landing."""
    x, y = _centre(c.shapes[0][1])
    return Rect(x - VIA1_PATCH_HALF_W, y - VIA1_PATCH_HALF_L, x + VIA1_PATCH_HALF_W, y + VIA1_PATCH_HALF_L)


def _pin_access(width, xs):
    """Pin landings: Metal1 under a Metal2 track with room for a Via1 (V1.c1 endcaps
    along the track wire). A pin needs two, on different Metal2 tracks."""
    out = []
    for x in m2_tracks(width):
        ci = xs.index(x)
        for k in range(2, T.tracks - 1):
            y = k * TRACK
            r = Rect(x - V1_REACH, y - WIRE_W // 2, x + V1_REACH, y + WIRE_W // 2)
            if r.x0 >= EDGE_M1 and r.x1 <= width - EDGE_M1:
                out.append(Candidate((ci, k), (("Metal1", r),), (("Metal1.pin", r),)))
    return out
