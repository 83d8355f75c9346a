"""An independent look at the Liberty tables.

The characteriser writes tables from its own decks (PWL raised-cosine edges, many
instances per deck, windows planned from earlier runs). This bench shares none of
that: it parses the written .lib text, finds the sensitising states from the Verilog
truth table itself, drives ONE instance with a behavioural (B-source) raised-cosine
edge of the wanted 20-80 % slew, at a slew and a load between table indices, and
compares the measured delays with the table's bilinear interpolation: check_library one
arc per cell, state_faults every state of every input that has several (each state's own
`when` arc, and the default, which a timer takes in any state, against the slowest).
"""
import concurrent.futures as cf
import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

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


class LibArc(NamedTuple):
    related: str
    out: str
    sense: str
    tables: dict         # table name -> (idx1, idx2, rows)
    when: str = None     # the state it holds in; None: the default, taken in every state
    kind: str = "combinational"


def parse(text: str) -> dict:
    """cell -> {"arcs": [LibArc, in file order], "area": a}."""
    lib = lr.read(text)
    tmpl = lr.templates(lib)
    cells = {}
    for name, c in lr.cells(lib).items():
        arcs = [LibArc(t.attr("related_pin"), pin.args[0], t.attr("timing_sense"),
                       {g.name: lr.table(g, tmpl) for g in t.groups if g.name in TABLES}, t.attr("when"),
                       t.attr("timing_type", "combinational"))
                for pin in c.children("pin") for t in pin.children("timing")]
        cells[name] = {"arcs": arcs, "area": float(c.attr("area"))}
    return cells


def pin_arcs(lib_cell: dict, pin: str, out: str = None) -> list:
    """The combinational arcs from `pin` (to `out`, if given), in file order."""
    return [a for a in lib_cell["arcs"] if a.related == pin and a.kind == "combinational"
            and (out is None or a.out == out)]


def arc_for_state(lib_cell: dict, pin: str, out: str, state: dict) -> LibArc:
    """The arc of pin -> out written for a state of the other inputs: the one whose `when`
    holds in it, else the default (no `when`). An error for two that hold, or for nothing."""
    arcs = pin_arcs(lib_cell, pin, out)
    found = [a for a in arcs if a.when and lr.when_holds(a.when, state)] or [a for a in arcs if not a.when]
    if len(found) != 1:
        raise ValueError(f"{pin}->{out} in {_state_text(state)}: {len(found)} arcs")
    return found[0]


def default_arc(lib_cell: dict, pin: str, out: str) -> LibArc:
    """The arc without `when`: what a timer takes in any state."""
    found = [a for a in pin_arcs(lib_cell, pin, out) if not a.when]
    if len(found) != 1:
        raise ValueError(f"{pin}->{out}: {len(found)} arcs without when")
    return found[0]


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
def sensitising_states(cell, pin, table) -> list:
    """Every side-input state (counting order) under which `pin` alone sets the output."""
    j = cell.inputs.index(pin)
    out = []
    for bits in sorted(table):
        if bits[j] == 0:
            hi = bits[:j] + (1,) + bits[j + 1:]
            if table[bits] != table[hi]:
                out.append({p: b for k, (p, b) in enumerate(zip(cell.inputs, bits)) if k != j})
    if not out:
        raise ValueError(f"{cell.name}: {pin} never decides the output")
    return out


def sensitising(cell, pin, table) -> dict:
    """The first side-input state (counting order) under which `pin` alone sets the output."""
    return sensitising_states(cell, pin, table)[0]


def _state_text(state) -> str:
    return ", ".join(f"{p}={v}" for p, v in sorted(dict(state).items()))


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


def bench(cell, netlist: Path, pin, out, inverting, side, corner, slew, load_pf, run_dir: Path, name=None) -> dict:
    """cell_rise / cell_fall (ns) of pin -> out with the other inputs at `side`; `name`: the run's
    own folder (runs in parallel each need one)."""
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
                   {first: ("rise=1", f"{first}=1"), second: ("fall=1", f"{second}=1")}, run_dir, name)


def _delays(cell, sc, corner, arc, sources, nets, load_pf, t_end, edges, run_dir: Path, name=None) -> dict:
    """One instance (input node a, output y under load_pf), the given sources; edges:
    output edge -> (trigger edge of a, target edge of y). Returns cell_rise / cell_fall, ns."""
    vdd = CORNERS[corner].vdd
    meas = [f".meas tran d_{k} trig v(a) val={vdd / 2} {tr} targ v(y) val={vdd / 2} {tg}"
            for k, (tr, tg) in edges.items()]
    deck = "\n".join([header(corner, f"check {cell.name} {arc}"), f".include {sc.path}", *sources,
                      f"Cl y 0 {load_pf}p", instance(sc, "0", nets), f".tran 1p {t_end}n", *meas, ".end"]) + "\n"
    m = ngspice(deck, run_dir, name or f"check_{cell.name}_{corner}")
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


def arcs_checked(lib_text: str, cells, truth) -> int:
    """The timing groups CI re-simulates: check_library's one per cell of CHECKED_KINDS (a logic
    cell's first input in its first state, a flip-flop's clk->Q) and the state gate's (every
    arc of each input with several sensitising states: its `when` arcs and its default)."""
    lib = parse(lib_text)
    seen = set()
    for c in cells:
        if c.kind == "seq":
            clk, q = c.seq["clock"], c.outputs[0]
            seen |= {(c.name, a.related, a.out, a.when, a.kind) for a in lib[c.name]["arcs"]
                     if a.related == clk and a.out == q and "cell_rise" in a.tables}
        elif c.kind in CHECKED_KINDS:
            pin = lib[c.name]["arcs"][0].related
            a = arc_for_state(lib[c.name], pin, c.outputs[0], sensitising(c, pin, truth[c.name]))
            seen.add((c.name, a.related, a.out, a.when, a.kind))
    for c, pin, _ in multi_state_pins(cells, truth):
        seen |= {(c.name, a.related, a.out, a.when, a.kind) for a in pin_arcs(lib[c.name], pin, c.outputs[0])}
    return len(seen)


def check_library(lib_text: str, cells, netlists: dict, truth: dict, corner: str, run_dir: Path) -> list:
    """One arc per logic cell (its first input, in its first sensitising state: the arc written
    for that state) and a flip-flop's clk->Q, at a slew and a load between index values."""
    lib = parse(lib_text)
    out = []
    for c in cells:
        if c.kind == "seq":
            clk, q = c.seq["clock"], c.outputs[0]
            tabs = next(a.tables for a in lib[c.name]["arcs"]
                        if a.related == clk and a.out == q and "cell_rise" in a.tables)
            slew, load_pf = _between(tabs)
            meas = flop_bench(c, netlists[c.name], corner, slew, load_pf, run_dir)
            table = {k: interpolate(tabs[k], slew, load_pf) for k in ("cell_rise", "cell_fall")}
            out.append(Check(c.name, f"{clk}->{q}", slew, load_pf, meas, table))
            continue
        if c.kind not in CHECKED_KINDS:
            continue
        first = lib[c.name]["arcs"][0]
        rel, pin_out = first.related, first.out
        side = sensitising(c, rel, truth[c.name])
        tabs = arc_for_state(lib[c.name], rel, pin_out, side).tables
        slew, load_pf = _between(tabs)
        meas = bench(c, netlists[c.name], rel, pin_out, first.sense == "negative_unate", side, corner, slew, load_pf,
                     run_dir)
        table = {k: interpolate(tabs[k], slew, load_pf) for k in ("cell_rise", "cell_fall")}
        out.append(Check(c.name, f"{rel}->{pin_out}", slew, load_pf, meas, table))
    return out


# --- every sensitising state of an input that has several -----------------------------------
@dataclass(frozen=True)
class StateJob:
    cell: str
    pin: str
    out: str
    inverting: bool
    side: tuple          # ((pin, 0/1), ...) sorted by pin
    slew: float
    load: float

    @property
    def key(self):
        return self.cell, self.pin, self.out, self.side


def multi_state_pins(cells, truth) -> list:
    """(cell, pin, [states]) for every input of a logic cell that alone sets the output in
    more than one state of the others (the truth table's own reading, not the characteriser's)."""
    out = []
    for c in cells:
        if c.kind != "logic":
            continue
        for p in c.inputs:
            states = sensitising_states(c, p, truth[c.name])
            if len(states) > 1:
                out.append((c, p, states))
    return out


def state_jobs(lib_text: str, cells, truth) -> list:
    """One bench run per state of every multi-state input, at the point between the 3rd and
    4th index values of its default arc."""
    lib = parse(lib_text)
    jobs = []
    for c, pin, states in multi_state_pins(cells, truth):
        out = c.outputs[0]
        d = default_arc(lib[c.name], pin, out)
        slew, load_pf = _between(d.tables)
        jobs += [StateJob(c.name, pin, out, d.sense == "negative_unate", tuple(sorted(st.items())), slew, load_pf)
                 for st in states]
    return jobs


def measure_states(jobs, cells, netlists: dict, corner: str, run_dir: Path, workers: int) -> dict:
    """job.key -> {cell_rise, cell_fall} (ns) on the separate bench, one instance per run,
    `workers` runs at a time, each in its own folder."""
    cmap = {c.name: c for c in cells}

    def one(k, j):
        return j.key, bench(cmap[j.cell], netlists[j.cell], j.pin, j.out, j.inverting, dict(j.side), corner,
                            j.slew, j.load, run_dir, name=f"state_{j.cell}_{corner}_{k}")
    with cf.ThreadPoolExecutor(max(1, workers)) as ex:
        return dict(ex.map(lambda kj: one(*kj), enumerate(jobs)))


DELAYS = ("cell_rise", "cell_fall")


def largest(tables: list) -> list:
    """Point by point, the largest of several tables' rows."""
    return [[max(v) for v in zip(*rows)] for rows in zip(*tables)]


def _off(table: float, bench: float) -> float:
    return abs(table - bench) / table


def state_faults(lib_text: str, jobs, measured: dict) -> list:
    """What is wrong with the arcs of the multi-state inputs, judged against the bench:
    - every state has exactly one arc whose `when` holds in it, and every `when` arc holds in
      a sensitising state; the input has one default arc (no `when`);
    - each state's arc within TOLERANCE of the bench in that state (cell_rise, cell_fall);
    - the default within TOLERANCE of the slowest state's bench delay, edge by edge;
    - the default, at every point of its delay and transition tables, the largest of the
      states' arcs (as written).
    A state the bench did not run is an error, not a pass."""
    lib = parse(lib_text)
    by_pin = {}
    for j in jobs:
        by_pin.setdefault((j.cell, j.pin, j.out), []).append(j)
    faults = []
    for (cell, pin, out), js in by_pin.items():
        where = f"{cell} {pin}->{out}"
        missing = [j for j in js if j.key not in measured]
        if missing:
            raise KeyError(f"{where}: no bench run in {_state_text(missing[0].side)}")
        arcs = pin_arcs(lib[cell], pin, out)
        defaults, conds = [a for a in arcs if not a.when], [a for a in arcs if a.when]
        worst = {k: max(measured[j.key][k] for j in js) for k in DELAYS}
        for j in js:
            own = [a for a in conds if lr.when_holds(a.when, dict(j.side))]
            if len(own) != 1:
                faults.append(f"{where} in {_state_text(j.side)}: {len(own)} arcs with its `when`")
                continue
            for k in DELAYS:
                t = interpolate(own[0].tables[k], j.slew, j.load)
                if _off(t, measured[j.key][k]) > TOLERANCE:
                    faults.append(f"{where} in {_state_text(j.side)}: {k} table {t * 1e3:.1f} ps, "
                                  f"bench {measured[j.key][k] * 1e3:.1f} ps")
        for a in conds:
            if not any(lr.when_holds(a.when, dict(j.side)) for j in js):
                faults.append(f"{where}: when \"{a.when}\" holds in no sensitising state")
        if len(defaults) != 1:
            faults.append(f"{where}: {len(defaults)} arcs without `when`")
            continue
        d = defaults[0]
        for k in DELAYS:
            t = interpolate(d.tables[k], js[0].slew, js[0].load)
            if _off(t, worst[k]) > TOLERANCE:
                slow = max(js, key=lambda j: measured[j.key][k])
                faults.append(f"{where} default: {k} table {t * 1e3:.1f} ps, the slowest state "
                              f"({_state_text(slow.side)}) {worst[k] * 1e3:.1f} ps on the bench")
        for k in TABLES:
            if conds and d.tables[k][2] != largest([a.tables[k][2] for a in conds]):
                faults.append(f"{where} default: {k} is not the largest of its states' arcs at every point")
    return faults


def states_with_arcs(lib_text: str, cells, truth) -> tuple:
    """(states with their own arc, sensitising states) over every input of `cells`. A state has
    its own arc when exactly one `when` arc holds in it and its input's default (no `when`) is,
    at every point, the largest of the input's `when` arcs; or when it is its input's only
    state and the input has one arc, the default."""
    lib = parse(lib_text)
    have = need = 0
    for c in cells:
        for p in c.inputs:
            states = sensitising_states(c, p, truth[c.name])
            need += len(states)
            if c.name not in lib:
                continue
            arcs = pin_arcs(lib[c.name], p, c.outputs[0])
            defaults, conds = [a for a in arcs if not a.when], [a for a in arcs if a.when]
            if len(states) == 1 and len(arcs) == 1 and defaults:
                have += 1
                continue
            if len(defaults) != 1 or any(defaults[0].tables[k][2] != largest([a.tables[k][2] for a in conds])
                                         for k in TABLES):
                continue
            have += sum(1 for st in states if sum(lr.when_holds(a.when, st) for a in conds) == 1)
    return have, need


def halve_delay(lib_text: str, cell: str, table="cell_rise") -> str:
    """Damage: halve every value of one delay table (the first arc's) of one cell."""
    start = lib_text.index(f"\n  cell ({cell}) {{")
    k = lib_text.index(f"{table} (", start)
    v0 = lib_text.index("values (", k)
    v1 = lib_text.index(");", v0)
    body = re.sub(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", lambda m: f"{float(m.group(0)) / 2:.4g}", lib_text[v0 + 8:v1])
    return lib_text[:v0 + 8] + body + lib_text[v1:]
