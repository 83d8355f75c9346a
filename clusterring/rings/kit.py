"""The comparison rings of the kit's sg13g2_stdcell, built in build/ only, never part of the
library: the same bench (stages, fan-out, enable, ties, read-out buffer, guard ring,
Metal2/Metal3 routing) laid out by the same generator with the kit's cells, read from the
kit's GDS in place.

Each of our rings is compared with the kit cell of the same function and drive, or the
nearest one (COUNTERPARTS says which, and why). The switching input is matched by its
PHYSICAL stack position, not its letter: the kit's NOR has A nearest VDD and its last
input nearest the output, ours the reverse (../shared notes, kit-cells.md).
"""
import itertools
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ..layout.geometry import Rect
from ..tech.rules import layer, nm
from ..tech.template import SITE_W, TRACK
from ..tech.pdk import pdk, stdcell_lib
from ..tech.spec import CORNERS
from .layout import RowStyle
from .netlist import Parts
from .spec import RingSpec, sensitising

PARTS = Parts(enable="sg13g2_nand2_1", buffer="sg13g2_buf_1", tiehi="sg13g2_tiehi", tielo="sg13g2_tielo")
ROW = RowStyle(height=9 * TRACK, rail_w=440, tap=None,
               fills=((4, "sg13g2_fill_4"), (2, "sg13g2_fill_2"), (1, "sg13g2_fill_1")), col_offset=0)

_REV = {2: "BA", 3: "CBA", 4: "DCBA"}


def _nor(n):
    return {a: b for a, b in zip("ABCD"[:n], _REV[n])}


def _same(pins):
    return {p: p for p in pins}


# our cell -> (kit cell, our pin -> kit pin, kit pins held at a value, note)
COUNTERPARTS = {
    **{f"cr_inv_{d}": (f"sg13g2_inv_{d}", _same("A"), {}, "") for d in (1, 2, 4)},
    **{f"cr_buf_{d}": (f"sg13g2_buf_{d}", _same("A"), {}, "") for d in (1, 2, 4)},
    "cr_nand2_1": ("sg13g2_nand2_1", _same("AB"), {}, ""),
    "cr_nand2_2": ("sg13g2_nand2_2", _same("AB"), {}, ""),
    "cr_nand3_1": ("sg13g2_nand3_1", _same("ABC"), {}, ""),
    "cr_nand3_2": ("sg13g2_nand3_1", _same("ABC"), {}, "no nand3_2 in the kit: its drive 1"),
    "cr_nand4_1": ("sg13g2_nand4_1", _same("ABCD"), {}, ""),
    "cr_nand4_2": ("sg13g2_nand4_1", _same("ABCD"), {}, "no nand4_2 in the kit: its drive 1"),
    "cr_nor2_1": ("sg13g2_nor2_1", _nor(2), {}, "stack position matched"),
    "cr_nor2_2": ("sg13g2_nor2_2", _nor(2), {}, "stack position matched"),
    "cr_nor3_1": ("sg13g2_nor3_1", _nor(3), {}, "stack position matched"),
    "cr_nor3_2": ("sg13g2_nor3_2", _nor(3), {}, "stack position matched"),
    "cr_nor4_1": ("sg13g2_nor4_1", _nor(4), {}, "stack position matched"),
    "cr_nor4_2": ("sg13g2_nor4_2", _nor(4), {}, "stack position matched"),
    "cr_a21oi_1": ("sg13g2_a21oi_1", _same(["A1", "A2", "B1"]), {}, ""),
    "cr_a22oi_1": ("sg13g2_a22oi_1", _same(["A1", "A2", "B1", "B2"]), {}, ""),
    "cr_o21ai_1": ("sg13g2_o21ai_1", _same(["A1", "A2", "B1"]), {}, ""),
    "cr_a211oi_1": ("sg13g2_a221oi_1", _same(["A1", "A2", "B1", "C1"]), {"B2": 1},
                    "none in the kit: a221oi_1 with B2 high is an a211oi"),
    "cr_o22ai_1": ("sg13g2_o21ai_1", {"A1": "A1", "A2": "A2", "B1": "B1", "B2": "B1"}, {},
                   "none in the kit: o21ai_1, its B1 standing for the B1+B2 pair"),
    "cr_o211ai_1": ("sg13g2_nand3_1", {"A1": "A", "A2": "A", "B1": "B", "C1": "C"}, {},
                    "none in the kit: nand3_1, the o211ai with one of A1, A2 low"),
    "cr_a21oai_1": ("sg13g2_o21ai_1", {"A": "A1", "B": "A2", "C": "A2", "D": "B1"}, {},
                    "none in the kit: o21ai_1, the worked gate with one of B, C high"),
}


def kit_gds() -> Path:
    return pdk() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def kit_liberty(corner="typ") -> Path:
    return stdcell_lib(CORNERS[corner].kit_liberty)


@dataclass
class KitCell:
    """What the ring generator needs of a kit cell: its pins and its function."""
    name: str
    inputs: list
    outputs: list
    function: str = ""
    devices: list = field(default_factory=list)

    @property
    def pins(self):
        return self.outputs + self.inputs + ["VDD", "VSS"]

    def evaluate(self, values: dict) -> int:
        expr = self.function.replace("!", " not ").replace("*", " and ").replace("+", " or ")
        return int(bool(eval(expr, {}, {p: bool(v) for p, v in values.items()})))


@lru_cache(maxsize=None)
def kit_cells() -> dict:
    """Every kit cell with a single output, from the kit's own Liberty."""
    text = kit_liberty().read_text()
    out = {}
    for m in re.finditer(r"\n  cell \((\w+)\) \{(.*?)\n  \}", text, re.S):
        ins, outs, func = [], [], ""
        for pm in re.finditer(r"\n    pin \((\w+)\) \{(.*?)\n    \}", m.group(2), re.S):
            d = re.search(r'direction : "?(\w+)', pm.group(2)).group(1)
            if d == "input":
                ins.append(pm.group(1))
            elif d == "output":
                outs.append(pm.group(1))
                f = re.search(r'function : "([^"]*)"', pm.group(2))
                func = f.group(1) if f else ""
        out[m.group(1)] = KitCell(m.group(1), ins, outs, func)
    return out


def kit_spec(spec: RingSpec) -> RingSpec:
    """The kit ring that stands beside one of ours: same fan-out, the kit input in the same
    stack position, its side inputs (and any held pin) at values that let it alone decide."""
    cell, pinmap, held, _ = COUNTERPARTS[spec.cell]
    kc = kit_cells()[cell]
    pin = pinmap[spec.pin]
    table = {bits: {kc.outputs[0]: kc.evaluate(dict(zip(kc.inputs, bits)))}
             for bits in itertools.product((0, 1), repeat=len(kc.inputs))}
    j = kc.inputs.index(pin)
    side, inverting = sensitising(kc, table, j, held)
    return RingSpec(cell, pin, j, spec.fanout, side, inverting)


def kit_rings(ring_list) -> tuple:
    """(kit rings, our ring name -> kit ring name): one kit ring per distinct counterpart."""
    from .library import Ring
    from .netlist import ring_block
    cells = kit_cells()
    out, of = {}, {}
    for r in ring_list:
        ks = kit_spec(r.spec)
        if ks.name not in out:
            out[ks.name] = Ring(ks, ring_block(ks, cells, PARTS))
        of[r.spec.name] = ks.name
    return list(out.values()), of


def used_cells(kit_ring_list) -> list:
    return sorted({i.cell for r in kit_ring_list for i in r.block.insts} | {c for _, c in ROW.fills})


def gds_library(kit_ring_list):
    """The kit's cells (read from its GDS) and the kit rings, for build/ only."""
    import gdstk
    from .layout import to_gdstk
    kit = gdstk.read_gds(str(kit_gds()))
    lib = gdstk.Library("kit_rings", unit=1e-6, precision=1e-9)
    by_name = {c.name: c for c in kit.cells}
    for n in used_cells(kit_ring_list):
        lib.add(by_name[n])
    for r in kit_ring_list:
        lib.add(to_gdstk(r.layout, by_name))
    return lib


# --- kit cell footprints: width and Via1 landings on their Metal1 pins -------------------------
@dataclass
class KitLayout:
    name: str
    width: int
    pins: dict        # pin -> [Rect]: Metal1 boxes that enclose a Via1 at their centre
    patches: set = field(default_factory=set)   # those of them the ring must draw (not all kit metal)


def _via_boxes():
    """The Metal1 a Via1 needs around it, both ways round (V1.c1 endcaps, V1.c sides)."""
    v = nm("V1.a") // 2
    return [(v + nm("V1.c1"), v + nm("V1.c")), (v + nm("V1.c"), v + nm("V1.c1"))]


def kit_layouts(names) -> dict:
    """KitLayout of each named kit cell, from the kit GDS: its boundary, and for every pin
    the points on the vertical tracks (every SITE_W from the cell edge) where a Via1 with
    its enclosure fits inside the pin's Metal1 (on a 0.42 um track if it can). The kit marks
    some pins with a small Metal1.pin box; the landing may use all of that net's Metal1."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(kit_gds()))
    pin_l = ly.layer(*layer("Metal1.pin"))
    m1_l = ly.layer(*layer("Metal1"))
    txt_l = ly.layer(*layer("Metal1.text"))
    out = {}
    for name in names:
        c = ly.cell(name)
        m1 = kdb.Region(c.begin_shapes_rec(m1_l)).merged()
        pins = kdb.Region(c.begin_shapes_rec(pin_l)).merged()
        width = _width(ly, c)
        found, patches = {}, set()
        for t in c.shapes(txt_l).each():
            label = t.text.string
            if label in ("VDD", "VSS"):
                continue
            pt = t.text.trans.disp
            mark = kdb.Region()
            for p in pins.each():
                if p.inside(kdb.Point(pt.x, pt.y)):
                    mark.insert(p)
            region = m1.interacting(mark)       # the pin's whole Metal1, not just its pin mark
            found[label] = _landings(region, width)
            if not found[label]:
                # no Via1 fits in this pin's Metal1 (nand4_1's A): widen it by a patch that
                # keeps M1.b from every other net of the cell
                patch = _patch(region, m1 - region)
                if patch is None:
                    raise ValueError(f"{name}.{label}: no Via1 landing, even with a Metal1 patch")
                found[label] = [patch]
                patches.add(patch)
        out[name] = KitLayout(name, width, found, patches)
    return out


def _width(ly, c) -> int:
    """Cell width from its boundary (prBoundary, any purpose)."""
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.layer == layer("prBoundary")[0] and not c.shapes(li).is_empty():
            return c.bbox(li).width()
    raise ValueError(f"{c.name}: no prBoundary")


def _landings(region, width) -> list:
    """Via1 landings in a pin's Metal1: on every vertical track where one fits; where none
    does (a short pin between tracks), one at the pin's middle, on its own column."""
    grid = nm("grid")
    box = region.bbox()
    out = [r for x in range(0, width + 1, SITE_W) if (r := _landing_at(region, x))]
    if not out:
        xs = range(box.left, box.right + 1, grid)
        fits = [r for x in xs if (r := _landing_at(region, x))]
        out = [fits[len(fits) // 2]] if fits else []
    return out


def _landing_at(region, x):
    """The Metal1 box of a Via1 centred on column x inside `region` (on a track if it can), or None."""
    import klayout.db as kdb
    grid = nm("grid")
    box = region.bbox()
    best = None
    for hx, hy in _via_boxes():
        ok = [y for y in range(box.bottom + hy, box.top - hy + 1, grid)
              if (kdb.Region(kdb.Box(x - hx, y - hy, x + hx, y + hy)) - region).is_empty()]
        if not ok:
            continue
        on_track = [y for y in ok if y % TRACK == 0]
        y = on_track[len(on_track) // 2] if on_track else ok[len(ok) // 2]
        cand = (not on_track, Rect(x - hx, y - hy, x + hx, y + hy))
        best = cand if best is None or cand[0] < best[0] else best
    return best[1] if best else None


def _patch(region, others):
    """A Via1 enclosure box that lies mostly (3/4) on the pin's Metal1 and sticks out only
    where the extra metal keeps M1.b from `others`; the one most on the pin, or None."""
    import klayout.db as kdb
    step = 2 * nm("grid")
    box = region.bbox()
    best = None
    for hx, hy in _via_boxes():
        for x in range(box.left, box.right + 1, step):
            for y in range(box.bottom, box.top + 1, step):
                b = kdb.Region(kdb.Box(x - hx, y - hy, x + hx, y + hy))
                inside = (b & region).area()
                if inside < 0.75 * b.area() or (best and inside <= best[0]):
                    continue
                if others.interacting(b).is_empty() and others.separation_check(b, nm("M1.b")).is_empty():
                    best = (inside, Rect(x - hx, y - hy, x + hx, y + hy))
    return best[1] if best else None
