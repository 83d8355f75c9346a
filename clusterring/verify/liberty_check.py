"""An independent look at the Liberty tables.

The characteriser writes tables from its own decks (PWL raised-cosine edges, many
instances per deck, windows planned from earlier runs). This bench shares none of
that: it parses the written .lib text, finds a sensitising vector from the Verilog
truth table itself, drives ONE instance with a behavioural (B-source) raised-cosine
edge of the wanted 20-80 % slew, at a slew and a load between table indices, and
compares the measured delays with the table's bilinear interpolation.
"""
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..characterise.bench import header, instance, load
from ..tech.spec import CORNERS
from ..characterise.spice import ngspice
from ..views import liberty_read as lr

TOLERANCE = 0.10
# what this bench re-simulates (reports/unmet.md counts it against what the Liberty holds)
ENTRY_TYPES = ("cell_rise", "cell_fall")
COS_SHARE = (math.acos(-0.6) - math.acos(0.6)) / math.pi    # 20-80 % share of a raised-cosine edge


# --- reading the Liberty text (views/liberty_read.py) ------------------------------------
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def parse(text: str) -> dict:
    """cell -> {"arcs": [(related pin, output, sense, {table: (idx1, idx2, rows)})], "area": a}."""
    lib = lr.read(text)
    tmpl = lr.templates(lib)
    cells = {}
    for name, c in lr.cells(lib).items():
        arcs = [(t.attr("related_pin"), pin.args[0], t.attr("timing_sense"),
                 {g.name: lr.table(g, tmpl) for g in t.groups if g.name in TABLES})
                for pin in c.children("pin") for t in pin.children("timing")]
        cells[name] = {"arcs": arcs, "area": float(c.attr("area"))}
    return cells


def interpolate(table, slew, load, extrapolate=False):
    """Bilinear interpolation inside the table; outside it an error, or with `extrapolate`
    the edge segments extended linearly."""
    i1, i2, rows = table

    def bracket(idx, v):
        for k in range(len(idx) - 1):
            if idx[k] <= v <= idx[k + 1]:
                return k, (v - idx[k]) / (idx[k + 1] - idx[k])
        if not extrapolate:
            raise ValueError(f"{v} outside the index {idx}")
        k = 0 if v < idx[0] else len(idx) - 2
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    return lr.blend(rows, *bracket(i1, slew), *bracket(i2, load))


# --- the separate bench -------------------------------------------------------------------
def sensitising(cell, pin, table) -> dict:
    """Side-input values (first in counting order) under which `pin` alone sets the output."""
    j = cell.inputs.index(pin)
    for bits in sorted(table):
        if bits[j] == 0:
            hi = bits[:j] + (1,) + bits[j + 1:]
            if table[bits] != table[hi]:
                return {p: b for k, (p, b) in enumerate(zip(cell.inputs, bits)) if k != j}
    raise ValueError(f"{cell.name}: {pin} never decides the output")


@dataclass
class Check:
    cell: str
    arc: str
    slew: float
    load: float
    measured: dict       # cell_rise / cell_fall, ns
    table: dict

    def errors(self):
        return {k: abs(self.measured[k] - self.table[k]) / self.table[k] for k in self.table}

    @property
    def ok(self):
        return all(e <= TOLERANCE for e in self.errors().values())


def bench(cell, netlist: Path, pin, out, inverting, side, corner, slew, load_pf, run_dir: Path) -> dict:
    vdd = CORNERS[corner].vdd
    sc = load(netlist)
    full = slew / COS_SHARE
    t1, t2 = 0.5, 0.5 + full + 8.0
    edge = (f"(time < {t1}n ? 0 : (time < {t1 + full}n ? {vdd} * (1 - cos(pi * (time - {t1}n) / {full}n)) / 2 : "
            f"(time < {t2}n ? {vdd} : (time < {t2 + full}n ? {vdd} * (1 + cos(pi * (time - {t2}n) / {full}n)) / 2 : 0))))")
    nets = {p: ("vdd" if v else "vss") for p, v in side.items()}
    nets.update({pin: "a", out: "y"})
    first, second = ("fall", "rise") if inverting else ("rise", "fall")
    return _delays(cell, sc, corner, f"{pin}->{out}", [f"Ba a 0 V = {edge}"], nets, load_pf, t2 + full + 8.0,
                   {first: ("rise=1", f"{first}=1"), second: ("fall=1", f"{second}=1")}, run_dir)


def _delays(cell, sc, corner, arc, sources, nets, load_pf, t_end, edges, run_dir: Path) -> dict:
    """One instance (input node a, output y under load_pf), the given sources; edges:
    output edge -> (trigger edge of a, target edge of y). Returns cell_rise / cell_fall, ns."""
    vdd = CORNERS[corner].vdd
    meas = [f".meas tran d_{k} trig v(a) val={vdd / 2} {tr} targ v(y) val={vdd / 2} {tg}"
            for k, (tr, tg) in edges.items()]
    deck = "\n".join([header(corner, f"check {cell.name} {arc}"), f".include {sc.path}", *sources,
                      f"Cl y 0 {load_pf}p", instance(sc, "0", nets), f".tran 1p {t_end}n", *meas, ".end"]) + "\n"
    m = ngspice(deck, run_dir, f"check_{cell.name}_{corner}")
    return {"cell_rise": m["d_rise"] * 1e9, "cell_fall": m["d_fall"] * 1e9}


def _cos_edge(t0, full, v0, v1):
    return f"{v0} + ({v1} - {v0}) * (1 - cos(pi * (time - {t0}n) / {full}n)) / 2"


def flop_bench(cell, netlist: Path, corner, slew, load_pf, run_dir: Path) -> dict:
    """clk->Q of a flip-flop: cleared, D = 1, a raised-cosine clock edge (Q rises); D = 0
    while the clock is low, the next edge (Q falls). One instance, B-source clock."""
    vdd = CORNERS[corner].vdd
    sc = load(netlist)
    full = slew / COS_SHARE
    d, clk, rb = (cell.seq[k] for k in ("data", "clock", "reset"))
    q = cell.outputs[0]
    r1, f1, r2 = 2.0, 6.0, 10.0          # ns: clock edges, each settled long before the next
    parts = [f"time < {r1}n ? 0", f"time < {r1 + full}n ? {_cos_edge(r1, full, 0, vdd)}", f"time < {f1}n ? {vdd}",
             f"time < {f1 + full}n ? {_cos_edge(f1, full, vdd, 0)}", f"time < {r2}n ? 0",
             f"time < {r2 + full}n ? {_cos_edge(r2, full, 0, vdd)}"]
    wave = " : ".join(f"({p}" for p in parts) + f" : {vdd}" + ")" * len(parts)
    nets = {d: "dd", clk: "a", rb: "rb", q: "y", cell.outputs[1]: "yn"}
    sources = [f"Bclk a 0 V = {wave}", f"Vrb rb 0 pwl(0 0 0.5n 0 0.52n {vdd})",
               f"Vd dd 0 pwl(0 {vdd} 8n {vdd} 8.02n 0)"]
    return _delays(cell, sc, corner, f"{clk}->{q}", sources, nets, load_pf, r2 + full + 6.0,
                   {"rise": ("rise=1", "rise=1"), "fall": ("rise=2", "fall=1")}, run_dir)


def _between(tabs):
    i1, i2, _ = tabs["cell_rise"]
    # between the 3rd and 4th index values
    return round(math.sqrt(i1[2] * i1[3]), 4), round(math.sqrt(i2[2] * i2[3]), 5)


CHECKED_KINDS = ("logic", "seq")     # a logic cell's first arc, a flip-flop's clk->Q


def arcs_checked(cells) -> int:
    """The arcs check_library re-simulates: one per cell of CHECKED_KINDS."""
    return sum(1 for c in cells if c.kind in CHECKED_KINDS)


def check_library(lib_text: str, cells, netlists: dict, truth: dict, corner: str, run_dir: Path) -> list:
    """One arc per logic cell (its first) and a flip-flop's clk->Q, at a slew and a load
    between index values."""
    lib = parse(lib_text)
    out = []
    for c in cells:
        if c.kind == "seq":
            clk, q = c.seq["clock"], c.outputs[0]
            tabs = next(t for rel, o, _, t in lib[c.name]["arcs"] if rel == clk and o == q and "cell_rise" in t)
            slew, load_pf = _between(tabs)
            meas = flop_bench(c, netlists[c.name], corner, slew, load_pf, run_dir)
            table = {k: interpolate(tabs[k], slew, load_pf) for k in ("cell_rise", "cell_fall")}
            out.append(Check(c.name, f"{clk}->{q}", slew, load_pf, meas, table))
            continue
        if c.kind not in CHECKED_KINDS:
            continue
        rel, pin_out, sense, tabs = lib[c.name]["arcs"][0]
        slew, load_pf = _between(tabs)
        side = sensitising(c, rel, truth[c.name])
        meas = bench(c, netlists[c.name], rel, pin_out, sense == "negative_unate", side, corner, slew, load_pf,
                     run_dir)
        table = {k: interpolate(tabs[k], slew, load_pf) for k in ("cell_rise", "cell_fall")}
        out.append(Check(c.name, f"{rel}->{pin_out}", slew, load_pf, meas, table))
    return out


def halve_delay(lib_text: str, cell: str, table="cell_rise") -> str:
    """Damage: halve every value of one delay table (the first arc's) of one cell."""
    start = lib_text.index(f"\n  cell ({cell}) {{")
    k = lib_text.index(f"{table} (", start)
    v0 = lib_text.index("values (", k)
    v1 = lib_text.index(");", v0)
    body = re.sub(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", lambda m: f"{float(m.group(0)) / 2:.4g}", lib_text[v0 + 8:v1])
    return lib_text[:v0 + 8] + body + lib_text[v1:]
