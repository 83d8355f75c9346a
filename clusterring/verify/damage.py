"""Damaged copies of built cells, made by code from the GDS or from the CDL text, for the
negative tests: each must be caught by the check it targets."""
import re

import gdstk

from ..tech.rules import DBU_PER_UM, layer, nm


def _on(p, name):
    return (p.layer, p.datatype) == layer(name)


def _box(p):
    (x0, y0), (x1, y1) = p.bounding_box()
    return x0, y0, x1, y1


def _x_gap(a, b):
    return b[0] - a[2]


def _y_overlap(a, b):
    return min(a[3], b[3]) - max(a[1], b[1])


def narrow_metal1_gap(cell: gdstk.Cell, below_nm=20):
    """Bring the two nearest separate Metal1 shapes that face each other across a vertical
    gap closer, to M1.b - below_nm, by moving one of them sideways. The cell's Metal1 is
    merged first, so the two are really different shapes. Returns the new gap in um."""
    import klayout.db as kdb
    ly, dt = layer("Metal1")
    m1 = [p for p in cell.polygons if _on(p, "Metal1")]
    merged = gdstk.boolean(m1, [], "or", layer=ly, datatype=dt)
    region = kdb.Region()
    for p in merged:
        region.insert(kdb.Polygon([kdb.Point(round(x * DBU_PER_UM), round(y * DBU_PER_UM)) for x, y in p.points]))
    pairs = region.space_check(10 * nm("M1.b"), False, kdb.Metrics.Projection)
    best = None
    for ep in pairs.each():
        e1, e2 = ep.first, ep.second
        if e1.dx() == 0 and e2.dx() == 0 and e1.p1.x != e2.p1.x:     # two vertical edges facing
            gap = abs(e1.p1.x - e2.p1.x)
            if best is None or gap < best[0]:
                best = (gap, max(e1.p1.x, e2.p1.x), (e1.p1.y + e1.p2.y) / 2)
    if best is None:
        raise ValueError(f"{cell.name}: no facing Metal1 shapes to damage")
    gap, x_right, y = best
    # the shape on the right of the gap moves left
    victim = [p for p in merged if p.contain((x_right / DBU_PER_UM + 0.001, y / DBU_PER_UM))
              or any(abs(px * DBU_PER_UM - x_right) < 1 for px, _ in p.points)]
    target = nm("M1.b") - below_nm
    victim = [v for v in victim if min(px for px, _ in v.points) * DBU_PER_UM >= x_right - 1][:1]
    if not victim:
        raise ValueError(f"{cell.name}: could not find the shape right of the gap")
    victim[0].translate(-(gap - target) / DBU_PER_UM, 0)
    for p in m1:
        cell.remove(p)
    cell.add(*merged)
    return target / DBU_PER_UM


def remove_only_contact(cell: gdstk.Cell):
    """Remove a diffusion contact that is the only one of its contact column (its node
    then has no connection to Metal1). Returns the removed contact's box (um)."""
    conts = [p for p in cell.polygons if _on(p, "Cont")]
    activ = [_box(p) for p in cell.polygons if _on(p, "Activ")]

    def activ_of(c):
        b = _box(c)
        for i, a in enumerate(activ):
            if a[0] <= b[0] and b[2] <= a[2] and a[1] <= b[1] and b[3] <= a[3]:
                return i
        return None

    diff = [(c, activ_of(c)) for c in conts if activ_of(c) is not None]
    for c, a in diff:
        x = _box(c)[0]
        column = [d for d, b in diff if b == a and abs(_box(d)[0] - x) < 1e-6]
        if len(column) == 1:
            cell.remove(c)
            return _box(c)
    raise ValueError(f"{cell.name}: every diffusion node has several contacts")


def swap_pin_labels(cell: gdstk.Cell, a: str, b: str):
    """Exchange the names of two pins (their labels), as if the wiring were swapped."""
    n = 0
    for lab in cell.labels:
        if lab.text in (a, b):
            lab.text = b if lab.text == a else a
            n += 1
    if not n:
        raise ValueError(f"{cell.name}: no labels {a} or {b}")


def remove_nwell_tie(cell: gdstk.Cell):
    """Delete the n+ NWell tie (the Activ under VDD) of a tap cell."""
    top = max(_box(p)[3] for p in cell.polygons if _on(p, "Activ"))
    ties = [p for p in cell.polygons if _on(p, "Activ") and _box(p)[3] == top]
    for p in ties:
        cell.remove(p)
    if not ties:
        raise ValueError(f"{cell.name}: no NWell tie")


def remove_layer(cell: gdstk.Cell, name: str):
    """Delete every shape of one layer (an antenna diode without its recognition layer)."""
    gone = [p for p in cell.polygons if _on(p, name)]
    for p in gone:
        cell.remove(p)
    if not gone:
        raise ValueError(f"{cell.name}: nothing on {name}")


def shrink_diode(cell: gdstk.Cell, by_nm: int):
    """Cut a strip off the top of the diode's Activ: its area and perimeter no longer the schematic's."""
    (p,) = [p for p in cell.polygons if _on(p, "Activ")]
    x0, y0, x1, y1 = _box(p)
    cell.remove(p)
    ly, dt = layer("Activ")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1 - by_nm / DBU_PER_UM), layer=ly, datatype=dt))


def cell_of(lib: gdstk.Library, name: str) -> gdstk.Cell:
    for c in lib.cells:
        if c.name == name:
            return c
    raise KeyError(name)


def cut_series_node(cell: gdstk.Cell):
    """Cut the diffusion of an uncontacted inner node between two stacked nmos gates
    (the node of the series stack splits in two). Returns the cut box (um)."""
    from ..tech.template import TEMPLATE as T
    poly = sorted((_box(p) for p in cell.polygons if _on(p, "GatPoly")
                   and _box(p)[1] < T.n_hi / DBU_PER_UM and _box(p)[2] - _box(p)[0] < 0.2), key=lambda b: b[0])
    conts = [_box(p) for p in cell.polygons if _on(p, "Cont")]
    activ = [p for p in cell.polygons if _on(p, "Activ")]
    for a, b in zip(poly, poly[1:]):
        x0, x1 = a[2], b[0]
        if any(x0 < c[0] and c[2] < x1 and c[3] < T.n_hi / DBU_PER_UM for c in conts):
            continue     # a contacted node: not an inner series node
        y0, y1 = T.n_lo / DBU_PER_UM, T.n_hi / DBU_PER_UM
        hits = [p for p in activ if _box(p)[0] < x1 and _box(p)[2] > x0 and _box(p)[1] < y1 and _box(p)[3] > y0]
        if not hits:
            continue
        cut = gdstk.rectangle((x0 + 0.02, y0), (x1 - 0.02, y1))
        ly, dt = layer("Activ")
        rest = gdstk.boolean(hits, [cut], "not", layer=ly, datatype=dt)
        for p in hits:
            cell.remove(p)
        cell.add(*rest)
        return (x0 + 0.02, y0, x1 - 0.02, y1)
    raise ValueError(f"{cell.name}: no uncontacted nmos series node")


# --- the schematic (CDL text) --------------------------------------------------------------
def _subckt_span(cdl: str, cell: str):
    m = re.search(rf"^\.SUBCKT {re.escape(cell)} .*?^\.ENDS$", cdl, flags=re.M | re.S)
    if m is None:
        raise KeyError(f"no .SUBCKT {cell}")
    return m.start(), m.end()


def scale_device(cdl: str, cell: str, device: str, param: str, factor: float) -> str:
    """One device's w= or l= times factor, in one .SUBCKT of a CDL text (written in um to
    twelve significant digits, so a change of a part per million survives the print)."""
    a, b = _subckt_span(cdl, cell)
    body = cdl[a:b]
    m = re.search(rf"^({re.escape(device)} .*?\b{param}=)([0-9.eE+-]+)u\b", body, flags=re.M)
    if m is None:
        raise KeyError(f"{cell}: no device {device} with {param}=")
    new = f"{float(m.group(2)) * factor:.12g}"
    return cdl[:a] + body[:m.start(2)] + new + body[m.end(2):] + cdl[b:]


def swap_ports(cdl: str, cell: str, p: str, q: str) -> str:
    """Two port names exchanged on one .SUBCKT line; its body and every instance untouched."""
    a, b = _subckt_span(cdl, cell)
    head, rest = cdl[a:b].split("\n", 1)
    words = head.split()
    if p not in words[2:] or q not in words[2:]:
        raise KeyError(f"{cell}: ports {p}, {q} not both on {head!r}")
    words = words[:2] + [q if w == p else p if w == q else w for w in words[2:]]
    return cdl[:a] + " ".join(words) + "\n" + rest + cdl[b:]
