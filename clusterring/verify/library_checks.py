"""Library-level DRC and LVS: one kit run each over a layout holding every cell."""
import re
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import build
from ..tech.rules import DBU_PER_UM, layer
from . import drc as kdrc
from .gallery import build_gallery
from ..layout.gds import writer as gds_writer

DRC_DIR = build.BUILD / "drc"
TAP = "cr_tap"


@dataclass
class DrcResult:
    per_cell: dict            # gallery group/cell -> Counter(rule)
    markers: list
    cells: list
    seconds: float

    @property
    def clean(self):
        return not self.markers

    def summary(self):
        lines = [f"DRC (kit run_drc.py --no_density): {len(self.markers)} markers over "
                 f"{len(self.cells)} cells, {self.seconds:.0f} s"]
        for k, c in sorted(self.per_cell.items()):
            lines.append(f"  {k}: " + ", ".join(f"{r} x{n}" for r, n in c.most_common()))
        return "\n".join(lines)


def gallery_gds(cells, lays, path: Path, damage=None):
    """The library plus a top cell with the alone gallery and the abutment array.
    damage(lib) may alter the library cells first (negative tests)."""
    lib = build.gds_library(lays)
    if damage is not None:
        damage(lib)
    by_name = {c.name: c for c in lib.cells}
    widths = {n: l.width for n, l in lays.items()}
    top, placed = build_gallery(by_name, widths, [c.name for c in cells], TAP)
    lib.add(top)
    build.atomic_write(path, gds_writer(lib))
    return top.name, placed


def drc(cells=None, lays=None, run_dir: Path = DRC_DIR, damage=None) -> DrcResult:
    """One kit DRC run over the gallery of `cells` (default: the whole library)."""
    if cells is None:
        cells, lays = build.build_library()
    t0 = time.time()
    gds = Path(run_dir) / "gallery.gds"
    top, placed = gallery_gds(cells, lays, gds, damage)
    markers = kdrc.run_drc(gds, top, Path(run_dir) / "run")
    per = kdrc.attribute(markers, placed, top)
    return DrcResult(per, markers, [c.name for c in cells], time.time() - t0)


# --- LVS ------------------------------------------------------------------------
LVS_DIR = build.BUILD / "lvs"
LVS_TOP = "cr_lvs_row"


@dataclass
class LvsSummary:
    result: object
    cells: list               # CellNetlist
    instances: dict           # "i<k>" -> cell name in the LVS row
    seconds: float

    def _tags(self, msg):
        """The row's instances a message names: by a lifted pin (i5_A1) or by the schematic's
        instance (subcircuit X5)."""
        return ({t.lower() for t in re.findall(r"\b(i\d+)_", msg, flags=re.I)}
                | {f"i{k}" for k in re.findall(r"\bsubcircuit X(\d+)\b", msg)})

    def problems_of(self, name):
        """Mismatches that name one cell: of its own circuit, or of its lifted pins in the row."""
        insts = {i for i, n in self.instances.items() if n == name}
        return [msg for circuit, msg in self.result.problems
                if circuit == name or (circuit == LVS_TOP and self._tags(msg) & insts)]

    def row_problems(self):
        """Mismatches of the row that name no cell's instance. When a cell's own circuit
        fails, the deck skips the row ('circuit status Skipped', and a log line naming the
        failed subcircuits): that is the failed cell's fault, and the row's pins are then
        not compared at all."""
        return [msg for circuit, msg in self.result.problems
                if circuit in (LVS_TOP, "") and not self._tags(msg)]

    def failing(self) -> list:
        """The cells the comparison names: their own circuit does not match, or a mismatch
        names their pins in the row."""
        return [c.name for c in self.cells if self.problems_of(c.name)
                or (c.has_bulk and self.result.circuits.get(c.name) != "Match")]

    def ok(self, cell) -> bool:
        """Decided and clean: the row compared and matched, nothing names the cell, and (a
        cell with devices) its own circuit matches. A cell without devices has no circuit of
        its own: it is checked inside the row."""
        r = self.result
        if r.circuits.get(LVS_TOP) != "Match" or self.problems_of(cell.name) or self.row_problems():
            return False
        return r.circuits.get(cell.name) == "Match" if cell.has_bulk else True

    @property
    def clean(self):
        return self.result.clean and all(self.ok(c) for c in self.cells)

    def summary(self):
        good = [c for c in self.cells if self.ok(c)]
        lines = [f"LVS (kit run_lvs.py, deep): {len(good)}/{len(self.cells)} cells match, {self.seconds:.0f} s"]
        failing = self.failing()
        for c in self.cells:
            if c.name in failing:
                lines.append(f"  {c.name}: {self.result.circuits.get(c.name, 'no circuit')}; "
                             + "; ".join(self.problems_of(c.name)))
        rest = [c.name for c in self.cells if c.name not in failing and not self.ok(c)]
        if rest:
            lines.append(f"  the row {self.result.circuits.get(LVS_TOP, 'not compared')}; "
                         + "; ".join(self.row_problems()) + f"; so undecided: {', '.join(rest)}")
        return "\n".join(lines)


def lvs_row(lib, cells, widths):
    """Every cell between two taps in one row, rails shared. Each cell's own pin labels
    are lifted to the top as i<k>_<pin>, so the kit deck's top-port check (flag_missing_ports)
    holds every cell pin to its schematic name. Returns (top cell, schematic of the top)."""
    import gdstk
    from ..tech.template import TEMPLATE as T
    by_name = {c.name: c for c in lib.cells}
    cmap = {c.name: c for c in cells}
    top = gdstk.Cell(LVS_TOP)
    seq = []
    for c in cells:
        seq += [TAP, c.name] if c.name != TAP else [TAP]
    seq.append(TAP)
    s = 1 / DBU_PER_UM
    x, ports, insts = 0, ["VDD", "VSS"], []
    for i, n in enumerate(seq):
        top.add(gdstk.Reference(by_name[n], (x * s, 0)))
        for lab in by_name[n].labels:    # read from the GDS cell itself, damaged or not
            if (lab.layer, lab.texttype) == layer("Metal1.text") and lab.text not in ("VDD", "VSS"):
                top.add(gdstk.Label(f"i{i}_{lab.text}", (lab.origin[0] + x * s, lab.origin[1]),
                                    layer=lab.layer, texttype=lab.texttype))
        c = cmap[n]
        pins = [f"i{i}_{p}" if p not in ("VDD", "VSS") else p for p in c.pins]
        ports += [p for p in pins if p not in ("VDD", "VSS")]
        if c.has_bulk:
            pins += ["VDD", "VSS"]      # the cell's NWell and substrate, tied by the taps
        insts.append(f"X{i} {' '.join(pins)} {n}")
        x += widths[n]
    top.add(gdstk.Label("VSS", (x * s / 2, 0), layer=8, texttype=25))
    top.add(gdstk.Label("VDD", (x * s / 2, T.height * s), layer=8, texttype=25))
    text = f".SUBCKT {LVS_TOP} {' '.join(ports)}\n" + "\n".join(insts) + "\n.ENDS\n"
    return top, text, {f"i{i}": n for i, n in enumerate(seq)}


def lvs(cells=None, lays=None, run_dir: Path = LVS_DIR, damage=None, damage_schematic=None) -> LvsSummary:
    """One kit LVS run over a row holding every cell, against the generated schematic.
    damage(lib) hurts a copy of the layout, damage_schematic(cdl) -> cdl a copy of the
    schematic text (the negative tests: verify/damage.py)."""
    from . import lvs as klvs
    if cells is None:
        cells, lays = build.build_library()
    t0 = time.time()
    run_dir = Path(run_dir)
    from ..netlist.cdl import subckt
    lib = build.gds_library(lays)
    if damage is not None:        # a damaged copy of the library cells (negative tests)
        damage(lib)
    top, text, instances = lvs_row(lib, cells, {n: l.width for n, l in lays.items()})
    lib.add(top)
    cdl = "".join(subckt(c, bulk_pins=True) for c in cells) + text
    if damage_schematic is not None:
        cdl = damage_schematic(cdl)
    gds, sch = run_dir / "lvs_row.gds", run_dir / "lvs_row.cdl"
    build.atomic_write(gds, gds_writer(lib))
    build.atomic_text(sch, cdl)
    res = klvs.run_lvs(gds, sch, LVS_TOP, run_dir / "run")
    return LvsSummary(res, cells, instances, time.time() - t0)
