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
from ..characterise.spice import CORNERS, ngspice

TOLERANCE = 0.10
COS_SHARE = (math.acos(-0.6) - math.acos(0.6)) / math.pi    # 20-80 % share of a raised-cosine edge


# --- reading the Liberty text ---------------------------------------------------------
def _floats(s):
    return [float(v) for v in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", s)]


def parse(text: str) -> dict:
    """cell -> {"arcs": [(related pin, output, sense, {table: (idx1, idx2, rows)})], "area": a}."""
    templates = {}
    for name, body in re.findall(r"lu_table_template \((\w+)\) \{(.*?)\}", text, re.S):
        i1 = _floats(re.search(r"index_1 \(\"(.*?)\"\)", body).group(1))
        i2 = _floats(re.search(r"index_2 \(\"(.*?)\"\)", body).group(1))
        templates[name] = (i1, i2)
    cells = {}
    for m in re.finditer(r"\n  cell \((\w+)\) \{(.*?)\n  \}", text, re.S):
        name, body = m.group(1), m.group(2)
        entry = {"arcs": [], "area": float(re.search(r"area : ([\d.e-]+);", body).group(1))}
        for pm in re.finditer(r"\n    pin \((\w+)\) \{(.*?)\n    \}", body, re.S):
            pin, pbody = pm.group(1), pm.group(2)
            for tm in re.finditer(r"timing \(\) \{(.*?)\n      \}", pbody, re.S):
                tb = tm.group(1)
                rel = re.search(r'related_pin : "(\w+)"', tb).group(1)
                sense = re.search(r"timing_sense : (\w+);", tb).group(1)
                tabs = {}
                for key, tmpl, vals in re.findall(r"(cell_rise|cell_fall|rise_transition|fall_transition) "
                                                  r"\((\w+)\) \{\s*values \((.*?)\);", tb, re.S):
                    i1, i2 = templates[tmpl]
                    flat = _floats(vals.replace("\\", ""))
                    tabs[key] = (i1, i2, [flat[r * len(i2):(r + 1) * len(i2)] for r in range(len(i1))])
                entry["arcs"].append((rel, pin, sense, tabs))
        cells[name] = entry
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
    a, fa = bracket(i1, slew)
    b, fb = bracket(i2, load)
    top = rows[a][b] * (1 - fb) + rows[a][b + 1] * fb
    bot = rows[a + 1][b] * (1 - fb) + rows[a + 1][b + 1] * fb
    return top * (1 - fa) + bot * fa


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
    _, vdd, _ = CORNERS[corner]
    sc = load(netlist)
    sc.path = Path(netlist).resolve()
    full = slew / COS_SHARE
    t1, t2 = 0.5, 0.5 + full + 8.0
    edge = (f"(time < {t1}n ? 0 : (time < {t1 + full}n ? {vdd} * (1 - cos(pi * (time - {t1}n) / {full}n)) / 2 : "
            f"(time < {t2}n ? {vdd} : (time < {t2 + full}n ? {vdd} * (1 + cos(pi * (time - {t2}n) / {full}n)) / 2 : 0))))")
    nets = {p: ("vdd" if v else "vss") for p, v in side.items()}
    nets.update({pin: "a", out: "y"})
    first, second = ("fall", "rise") if inverting else ("rise", "fall")
    deck = "\n".join([header(corner, f"check {cell.name} {pin}->{out}"), f".include {sc.path}",
                      f"Ba a 0 V = {edge}", f"Cl y 0 {load_pf}p", instance(sc, "0", nets),
                      f".tran 1p {t2 + full + 8.0}n",
                      f".meas tran d_{first} trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} {first}=1",
                      f".meas tran d_{second} trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} {second}=1",
                      ".end"]) + "\n"
    m = ngspice(deck, run_dir, f"check_{cell.name}_{corner}")
    return {"cell_rise": m["d_rise"] * 1e9, "cell_fall": m["d_fall"] * 1e9}


def check_library(lib_text: str, cells, netlists: dict, truth: dict, corner: str, run_dir: Path) -> list:
    """One arc per logic cell (its first), at a slew and a load between index values."""
    lib = parse(lib_text)
    out = []
    for c in cells:
        if c.kind != "logic":
            continue
        rel, pin_out, sense, tabs = lib[c.name]["arcs"][0]
        i1, i2, _ = tabs["cell_rise"]
        slew = round(math.sqrt(i1[2] * i1[3]), 4)          # between the 3rd and 4th index values
        load_pf = round(math.sqrt(i2[2] * i2[3]), 5)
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
