"""LEF of the library, read back from the GDS (not from the generator's own data).

SITE of our row template; one MACRO per cell with its CLASS, SIZE (the prBoundary),
SYMMETRY X Y, pins from the labelled Metal1 (the whole merged shape under a label) and all
metal joined to it through Via1, USE and DIRECTION from the catalogue, each signal pin's
antenna areas from the GDS (views/antenna.py), and OBS for every other Metal1 and Metal2.
Coordinates are rounded to the database unit (1 nm), rectangles sorted: the text is
deterministic, so CI can regenerate it and compare.
"""
import klayout.db as kdb

from ..tech.rules import layer
from . import antenna
from ..tech.template import SITE_NAME, SITE_W, TEMPLATE

CLASS = {"logic": "CORE", "seq": "CORE", "tie": None, "tap": "CORE WELLTAP", "fill": "CORE SPACER",
         "antenna": "CORE ANTENNACELL"}
BOUNDARY = (189, 0)


def um(v_nm: int) -> str:
    return f"{v_nm / 1000:.3f}"


def site_lef() -> str:
    return "\n".join([
        f"SITE {SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {um(SITE_W)} BY {um(TEMPLATE.height)} ;",
        f"END {SITE_NAME}",
    ]) + "\n"


def _region(ly, cell, name):
    li = ly.find_layer(*layer(name))
    return kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()


def _rects(region):
    boxes = [p.bbox() for p in region.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each()]
    return sorted((b.left, b.bottom, b.right, b.top) for b in boxes)


def pin_shapes(ly, cell) -> dict:
    """net -> merged Metal1 region under its Metal1.text labels."""
    m1 = _region(ly, cell, "Metal1")
    ltxt = ly.find_layer(*layer("Metal1.text"))
    out = {}
    if ltxt is None:
        return out
    for sh in cell.each_shape(ltxt):
        if not sh.is_text():
            continue
        t = sh.text
        pt = kdb.Region(kdb.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))
        hit = m1.interacting(pt)
        out[t.string] = (out.get(t.string, kdb.Region()) + hit).merged()
    return out


def pin_nets(ly, cell) -> dict:
    """net -> {"Metal1": region, "Metal2": region}: the labelled Metal1 and everything joined
    to it through Via1 (Metal2, and Metal1 beyond it), so a pin's PORT holds all its metal
    and the router never sees the pin's own wires as an obstruction."""
    m1, v1, m2 = (_region(ly, cell, n) for n in ("Metal1", "Via1", "Metal2"))
    out = {}
    for net, reg1 in pin_shapes(ly, cell).items():
        reg2 = kdb.Region()
        while True:
            vias = v1.interacting(reg1)
            new2 = m2.interacting(vias)
            new1 = (reg1 + m1.interacting(v1.interacting(new2))).merged()
            if (new1 ^ reg1).is_empty() and (new2 ^ reg2).is_empty():
                break
            reg1, reg2 = new1, new2
        out[net] = {"Metal1": reg1, "Metal2": reg2}
    return out


def macro(ly, cell, net) -> str:
    """net: the CellNetlist of this cell (for class, directions)."""
    bl = ly.find_layer(*BOUNDARY)
    box = kdb.Region(cell.begin_shapes_rec(bl)).bbox()
    cls = CLASS[net.kind] or ("CORE TIEHIGH" if net.tie_value else "CORE TIELOW")
    lines = [f"MACRO {cell.name}", f"  CLASS {cls} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;", "  SYMMETRY X Y ;", f"  SITE {SITE_NAME} ;"]
    pins = pin_nets(ly, cell)
    areas = antenna.net_areas(ly, cell)
    used = {"Metal1": kdb.Region(), "Metal2": kdb.Region()}
    for name in net.outputs + net.inputs + ["VDD", "VSS"]:
        if name not in pins:
            raise ValueError(f"{cell.name}: pin {name} has no labelled Metal1")
        lines.append(f"  PIN {name}")
        if name in ("VDD", "VSS"):
            lines += ["    DIRECTION INOUT ;", f"    USE {'POWER' if name == 'VDD' else 'GROUND'} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {'OUTPUT' if name in net.outputs else 'INPUT'} ;", "    USE SIGNAL ;"]
            lines += antenna.pin_lines(areas, name, "OUTPUT" if name in net.outputs else "INPUT")
        lines.append("    PORT")
        for lname, reg in pins[name].items():
            if reg.is_empty():
                continue
            used[lname] += reg
            lines.append(f"      LAYER {lname} ;")
            lines += [f"        RECT {um(a)} {um(b)} {um(c)} {um(d)} ;" for a, b, c, d in _rects(reg)]
        lines += ["    END", f"  END {name}"]
    obs = {n: _region(ly, cell, n) - used[n].merged() for n in ("Metal1", "Metal2")}
    if any(not r.is_empty() for r in obs.values()):
        lines.append("  OBS")
        for lname, reg in obs.items():
            if not reg.is_empty():
                lines.append(f"    LAYER {lname} ;")
                lines += [f"      RECT {um(a)} {um(b)} {um(c)} {um(d)} ;" for a, b, c, d in _rects(reg)]
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def library_lef(cells=None, gds=None) -> str:
    """The LEF text: the SITE, then (given the netlists and the built GDS) every MACRO."""
    head = ["# clusterring: generated by clusterring.views.lef from the library GDS; do not edit",
            "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
            "END UNITS", "", site_lef()]
    body = []
    if cells is not None:
        ly = kdb.Layout()
        ly.read(str(gds))
        for c in cells:
            body.append(macro(ly, ly.cell(c.name), c))
    return "\n".join(head + body) + "\nEND LIBRARY\n"
