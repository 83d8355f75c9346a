"""An independent look at the Liberty tables.

The characteriser writes tables from its own decks (PWL raised-cosine edges, many
instances per deck, windows planned from earlier runs). This bench shares none of
that: it parses the written .lib text, finds the sensitising states and each arc's sense
from the Verilog truth table itself, drives ONE instance on its own supply with a
behavioural (B-source) raised-cosine edge of the wanted 20-80 % slew, and compares the
measured delays, 20-80 % transitions and internal energies with the tables' bilinear
interpolation: check_library one arc per logic cell and the flip-flop's clk->Q, clk->Q_N,
clear and preset arcs, its Q energy and its clock's own, between index values and at the
limits (the input's max_transition, the output's max_capacitance); state_faults every state
of every input that has several (each state's own `when` arc and energy, and the default,
which a timer takes in any state, against the slowest); function_faults each function
against the Verilog model.
"""
import concurrent.futures as cf
import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from ..characterise.bench import header, instance, load
from ..tech.spec import CORNERS, GATES
from ..characterise.spice import ngspice
from ..views import liberty_read as lr

TOLERANCE = GATES.liberty_bench
# what this bench re-simulates or checks against a simulated reference (reports/unmet.md counts
# these, with the other benches' ENTRY_TYPES, against what the Liberty holds): function against
# the Verilog model the extraction check simulates; max_transition and max_capacitance as the
# point the bench runs at
ENTRY_TYPES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
               "timing_sense", "function", "max_transition", "max_capacitance", "timing_type combinational",
               "timing_type rising_edge", "timing_type clear", "timing_type preset")
COS_SHARE = (math.acos(-0.6) - math.acos(0.6)) / math.pi    # 20-80 % share of a raised-cosine edge


# --- reading the Liberty text (views/liberty_read.py) ------------------------------------
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGIES = ("rise_power", "fall_power")


class LibArc(NamedTuple):
    related: str
    out: str
    sense: str
    tables: dict         # table name -> (idx1, idx2, rows)
    when: str = None     # the state it holds in; None: the default, taken in every state
    kind: str = "combinational"


class LibEnergy(NamedTuple):
    """An internal_power group: on output `pin` related to an input, or on an input pin
    itself (related None: the flip-flop's clock)."""
    pin: str
    related: str
    tables: dict         # rise_power / fall_power -> (idx1, idx2, rows)
    when: str = None


def parse(text: str) -> dict:
    """cell -> {"arcs": [LibArc, in file order], "energies": [LibEnergy], "area": a,
    "max_capacitance": {output: pF}, "max_transition": {input: ns}, "function": {output: expr}}."""
    lib = lr.read(text)
    tmpl = lr.templates(lib)
    cells = {}
    for name, c in lr.cells(lib).items():
        pins = c.children("pin")
        arcs = [LibArc(t.attr("related_pin"), pin.args[0], t.attr("timing_sense"),
                       {g.name: lr.table(g, tmpl) for g in t.groups if g.name in TABLES}, t.attr("when"),
                       t.attr("timing_type", "combinational"))
                for pin in pins for t in pin.children("timing")]
        energies = [LibEnergy(pin.args[0], ip.attr("related_pin"),
                              {g.name: lr.table(g, tmpl) for g in ip.groups if g.name in ENERGIES}, ip.attr("when"))
                    for pin in pins for ip in pin.children("internal_power")]
        limit = lambda key: {p.args[0]: float(p.attr(key)) for p in pins if p.attr(key) is not None}
        cells[name] = {"arcs": arcs, "energies": energies, "area": float(c.attr("area")),
                       "max_capacitance": limit("max_capacitance"), "max_transition": limit("max_transition"),
                       "function": {p.args[0]: p.attr("function") for p in pins if p.attr("function")}}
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
    if not i2:          # a table over the slew alone (a clock's own energy)
        return lr.blend(rows, *_bracket_in(i1, slew, extrapolate), 0, 0.0)
    return lr.blend(rows, *_bracket_in(i1, slew, extrapolate), *_bracket_in(i2, load, extrapolate))


def _bracket_in(idx, v, extrapolate):
    """(k, fraction) of v between idx[k] and idx[k + 1]; outside: an error, or the edge segment."""
    for k in range(len(idx) - 1):
        if idx[k] <= v <= idx[k + 1]:
            return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    if not extrapolate:
        raise ValueError(f"{v} outside the index {idx}")
    k = 0 if v < idx[0] else len(idx) - 2
    return k, (v - idx[k]) / (idx[k + 1] - idx[k])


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


DELAYS = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")
SETTLE = 8.0        # ns after an input edge ends before the next event: every output settles well within it
GAP = 0.5           # ns after a clock edge ends before D moves, CLK high: past every hold of the flip-flop
# ns the flip-flop deck waits after each edge, per point: between index values its outputs settle
# within 1.5 ns at slow (3 ns and 8 ns give figures within 0.1 %; half the time); at the limits
# (2.5 ns edges, 0.3 pF) they take the logic decks' SETTLE
FLOP_SETTLE = {"between": 3.0, "limits": SETTLE}
FLOP_STEP = 0.002   # ns: the flip-flop deck's largest step (its figures within 0.1 % of 1 ps steps, as
                    # the logic decks take, in 40 % of the time; 5 ps moved the clock's energy by 4 %)
QUIET = (0.05, 0.45)  # ns: before any edge, where the supply's current is the cell's leakage


@dataclass
class Check:
    """One arc at one point: the bench's figures against the Liberty's there. Delays and
    transitions agree within TOLERANCE of the table; an internal energy within TOLERANCE of
    the table plus `floor`, the energy the cell's leakage draws over the bench's window (the
    characteriser integrates over windows of its own length, and the falling-output energies
    are of that order). `faults`: what the bench found that is not a number (a sense the
    truth table contradicts, a limit outside the tables)."""
    cell: str
    arc: str
    slew: float
    load: float
    measured: dict       # entry -> bench figure (ns, pJ)
    table: dict          # entry -> the Liberty's at the same point
    floor: dict = field(default_factory=dict)
    faults: list = field(default_factory=list)

    def errors(self):
        return {k: abs(self.measured[k] - self.table[k]) / abs(self.table[k]) if self.table[k] else math.inf
                for k in self.table}

    def off(self, k) -> bool:
        return abs(self.measured[k] - self.table[k]) > TOLERANCE * abs(self.table[k]) + self.floor.get(k, 0.0)

    @property
    def bad(self) -> list:
        return [k for k in self.table if self.off(k)] + self.faults

    @property
    def ok(self):
        return not self.bad


def _meas_delay(name, trig, trig_edge, targ, targ_edge, vdd):
    return f".meas tran {name} trig v({trig}) val={vdd / 2} {trig_edge} targ v({targ}) val={vdd / 2} {targ_edge}"


def _meas_slope(name, node, edge, n, vdd):
    """20-80 % of the n-th `edge` of node."""
    a, b = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    return f".meas tran {name} trig v({node}) val={a * vdd} {edge}={n} targ v({node}) val={b * vdd} {edge}={n}"


def _meas_energy(name, supply, t0, t1):
    return f".meas tran {name} integ i({supply}) from={t0:.6f}n to={t1:.6f}n"


def _run(cell, corner, title, lines, t_end, meas, run_dir: Path, name, step=0.001) -> dict:
    """One deck; `step` ns: its largest time step."""
    deck = "\n".join([header(corner, f"check {cell.name} {title}"), *lines, f".tran {step}n {t_end:.6f}n", *meas,
                      ".end"]) + "\n"
    return ngspice(deck, run_dir, name)


def _energy(m, key, vdd, rising_load=0.0) -> float:
    """pJ the supply delivered over a window, less the rising output load's C V^2 (switching
    energy, not internal: the Liberty's convention)."""
    return -m[key] * vdd * 1e12 - rising_load * vdd * vdd


def _leak_floor(m, quiet, vdd, window) -> float:
    """pJ the cell's leakage (its supply's current before any edge) draws over `window` ns."""
    return abs(m[quiet]) * vdd * window * 1e-9 * 1e12


def _cos(t0, full, v0, v1):
    return f"{v0} + ({v1} - {v0}) * (1 - cos(pi * (time - {t0}n) / {full}n)) / 2"


def _wave(v0, edges, vdd):
    """B-source expression: from v0 (0/1), each (start ns, full ns) edge flips the level."""
    parts, level = [], v0
    for t0, full in edges:
        parts += [f"time < {t0}n ? {level * vdd}", f"time < {t0 + full}n ? {_cos(t0, full, level * vdd, (1 - level) * vdd)}"]
        level = 1 - level
    return " : ".join(f"({p}" for p in parts) + f" : {level * vdd}" + ")" * len(parts)


def bench(cell, netlist: Path, pin, out, inverting, side, corner, slew, load_pf, run_dir: Path, name=None) -> dict:
    """pin -> out with the other inputs at `side`, one instance on its own supply: cell_rise /
    cell_fall (ns), the output's 20-80 % transitions (ns) and internal energies (pJ) of the edge
    it rises and the edge it falls on; "floor": the leakage allowance of each energy (pJ).
    `name`: the run's own folder (runs in parallel each need one)."""
    vdd = CORNERS[corner].vdd
    sc = load(netlist)
    full = slew / COS_SHARE
    t1 = 0.5
    t2 = t1 + full + SETTLE
    t_end = t2 + full + SETTLE
    nets = {p: ("vdd" if v else "vss") for p, v in side.items()}
    nets.update({pin: "a", out: "y", "VDD": "vdx", "NW": "vdx"})
    first, second = ("fall", "rise") if inverting else ("rise", "fall")
    lines = [f".include {sc.path}", f"Vdx vdx 0 {vdd}", f"Ba a 0 V = {_wave(0, [(t1, full), (t2, full)], vdd)}",
             f"Cl y 0 {load_pf}p", instance(sc, "0", nets)]
    meas = [_meas_delay(f"d_{first}", "a", "rise=1", "y", f"{first}=1", vdd),
            _meas_delay(f"d_{second}", "a", "fall=1", "y", f"{second}=1", vdd),
            _meas_slope("t_rise", "y", "rise", 1, vdd), _meas_slope("t_fall", "y", "fall", 1, vdd),
            _meas_energy(f"e_{first}", "vdx", t1, t2), _meas_energy(f"e_{second}", "vdx", t2, t_end),
            f".meas tran iq avg i(vdx) from={QUIET[0]}n to={QUIET[1]}n"]
    m = _run(cell, corner, f"{pin}->{out}", lines, t_end, meas, run_dir, name or f"check_{cell.name}_{corner}")
    window = {first: t2 - t1, second: t_end - t2}
    return {"cell_rise": m["d_rise"] * 1e9, "cell_fall": m["d_fall"] * 1e9,
            "rise_transition": m["t_rise"] * 1e9, "fall_transition": m["t_fall"] * 1e9,
            "rise_power": _energy(m, "e_rise", vdd, load_pf), "fall_power": _energy(m, "e_fall", vdd),
            "floor": {f"{k}_power": _leak_floor(m, "iq", vdd, window[k]) for k in ("rise", "fall")}}


def flop_times(slew, settle=SETTLE):
    """Event times (ns) of the flip-flop bench: clock edges at the slew (rise r1: Q rises; fall
    f1; rise r2: Q falls; fall f2; rise r3: Q rises again, CLK stays high), D moving GAP after
    each of the first two rising edges, RESET_B falling at the slew at tc with CLK high."""
    full = slew / COS_SHARE
    t, times = 2.0, {}
    for k in ("r1", "f1", "r2", "f2", "r3", "tc", "end"):
        times[k] = t
        t += full + settle
    return full, times


def flop_bench(cell, netlist: Path, corner, slew, load_pf, run_dir: Path, name=None, settle=SETTLE) -> dict:
    """A flip-flop, cleared at the start, D = 1, as the Liberty's events: CLK rises (Q rises;
    D falls while CLK is high), falls, rises (Q falls; D rises while CLK is high), falls, rises
    (Q rises), then RESET_B falls with CLK high (Q cleared). Every measured edge (CLK, RESET_B)
    a raised cosine of the slew; Q and Q_N each loaded with load_pf; the flop on its own supply.
    A second flop on a supply of its own holds D = Q = 0 under the same clock (the clock's own
    energy). Returns arc -> {entry: figure} and arc -> {entry: leakage allowance}."""
    vdd = CORNERS[corner].vdd
    sc = load(netlist)
    full, t = flop_times(slew, settle)
    d, clk, rb = (cell.seq[k] for k in ("data", "clock", "reset"))
    q, qn = cell.outputs
    dw = (f"pwl(0 {vdd} {t['r1'] + full + GAP}n {vdd} {t['r1'] + full + GAP + 0.02}n 0 "
          f"{t['r2'] + full + GAP}n 0 {t['r2'] + full + GAP + 0.02}n {vdd})")
    lines = [f".include {sc.path}", f"Vdx vdx 0 {vdd}", f"Vdi vdi 0 {vdd}",
             f"Bclk a 0 V = {_wave(0, [(t[k], full) for k in ('r1', 'f1', 'r2', 'f2', 'r3')], vdd)}",
             f"Brb rb 0 V = {_wave(0, [(0.5, 0.02), (t['tc'], full)], vdd)}", f"Vd dd 0 {dw}",
             f"Cl y 0 {load_pf}p", f"Cln yn 0 {load_pf}p", f"Cli yi 0 {load_pf}p", f"Clni yni 0 {load_pf}p",
             instance(sc, "0", {d: "dd", clk: "a", rb: "rb", q: "y", qn: "yn", "VDD": "vdx", "NW": "vdx"}),
             instance(sc, "i", {d: "vss", clk: "a", rb: "rb", q: "yi", qn: "yni", "VDD": "vdi", "NW": "vdi"})]
    meas = [_meas_delay("dr", "a", "rise=1", "y", "rise=1", vdd), _meas_delay("df", "a", "rise=2", "y", "fall=1", vdd),
            _meas_delay("ndf", "a", "rise=1", "yn", "fall=1", vdd),
            _meas_delay("ndr", "a", "rise=2", "yn", "rise=1", vdd),
            _meas_delay("cf", "rb", "fall=1", "y", "fall=2", vdd), _meas_delay("cr", "rb", "fall=1", "yn", "rise=2", vdd),
            _meas_slope("tr", "y", "rise", 1, vdd), _meas_slope("tf", "y", "fall", 1, vdd),
            _meas_slope("ntr", "yn", "rise", 1, vdd), _meas_slope("ntf", "yn", "fall", 1, vdd),
            _meas_slope("ctf", "y", "fall", 2, vdd), _meas_slope("ctr", "yn", "rise", 2, vdd),
            _meas_energy("er", "vdx", t["r1"], t["f1"]), _meas_energy("ef", "vdx", t["r2"], t["f2"]),
            _meas_energy("eir", "vdi", t["r1"], t["f1"]), _meas_energy("eif", "vdi", t["f1"], t["r2"]),
            f".meas tran iq avg i(vdx) from=1.0n to={t['r1'] - 0.05}n",
            f".meas tran iqi avg i(vdi) from=1.0n to={t['r1'] - 0.05}n"]
    m = _run(cell, corner, f"{clk}->{q}", lines, t["end"], meas, run_dir, name or f"check_{cell.name}_{corner}",
             FLOP_STEP)
    ns = lambda k: m[k] * 1e9
    w = {k: full + settle for k in ("q", "i")}
    figures = {f"{clk}->{q}": {"cell_rise": ns("dr"), "cell_fall": ns("df"), "rise_transition": ns("tr"),
                               "fall_transition": ns("tf"), "rise_power": _energy(m, "er", vdd, load_pf),
                               "fall_power": _energy(m, "ef", vdd, load_pf)},
               f"{clk}->{qn}": {"cell_rise": ns("ndr"), "cell_fall": ns("ndf"), "rise_transition": ns("ntr"),
                                "fall_transition": ns("ntf")},
               f"{rb}->{q} clear": {"cell_fall": ns("cf"), "fall_transition": ns("ctf")},
               f"{rb}->{qn} preset": {"cell_rise": ns("cr"), "rise_transition": ns("ctr")},
               f"{clk} own": {"rise_power": _energy(m, "eir", vdd), "fall_power": _energy(m, "eif", vdd)}}
    floors = {f"{clk}->{q}": {k: _leak_floor(m, "iq", vdd, w["q"]) for k in ENERGIES},
              f"{clk} own": {k: _leak_floor(m, "iqi", vdd, w["i"]) for k in ENERGIES}}
    return figures, floors


def _between(tabs):
    i1, i2, _ = tabs["cell_rise"]
    # between the 3rd and 4th index values
    return round(math.sqrt(i1[2] * i1[3]), 4), round(math.sqrt(i2[2] * i2[3]), 5)


def _limits(lib_cell, pin, out) -> tuple:
    """The corner of the tables the Liberty's limits name: the input's max_transition and the
    output's max_capacitance."""
    return lib_cell["max_transition"][pin], lib_cell["max_capacitance"][out]


def inverts(cell, pin, out, side, table) -> bool:
    """Whether out falls when pin rises with the others at `side`: the truth table's own reading."""
    bits = lambda v: tuple(v if p == pin else side[p] for p in cell.inputs)
    lo, hi = table[bits(0)][out], table[bits(1)][out]
    if lo == hi:
        raise ValueError(f"{cell.name}: {pin} does not set {out} in {_state_text(side)}")
    return hi < lo


SENSE = {True: "negative_unate", False: "positive_unate"}


def _energy_of(lib_cell, out, pin, state) -> LibEnergy:
    """The internal energy of pin -> out written for a state: the one whose `when` holds, else
    the one without `when`."""
    es = [e for e in lib_cell["energies"] if e.pin == out and e.related == pin]
    found = [e for e in es if e.when and lr.when_holds(e.when, state)] or [e for e in es if not e.when]
    if len(found) != 1:
        raise ValueError(f"{pin}->{out} in {_state_text(state)}: {len(found)} internal_power groups")
    return found[0]


def _at(tables, slew, load_pf, keys) -> dict:
    """The tables' values at the point; a point outside a table's index raises ValueError."""
    return {k: interpolate(tables[k], slew, load_pf) for k in keys}


def _cached(runs, key, run):
    """A bench run once per key: a copy of the Liberty that moves no point reuses the runs."""
    if runs is None:
        return run()
    if key not in runs:
        runs[key] = run()
    return runs[key]


def _logic_check(c, lib_cell, netlist, truth, corner, run_dir, point, name, runs=None) -> Check:
    first = lib_cell["arcs"][0]
    rel, out = first.related, first.out
    side = sensitising(c, rel, truth[c.name])
    arc = arc_for_state(lib_cell, rel, out, side)
    energy = _energy_of(lib_cell, out, rel, side)
    slew, load_pf = _between(arc.tables) if point == "between" else _limits(lib_cell, rel, out)
    inverting = inverts(c, rel, out, side, truth[c.name])
    label = f"{rel}->{out}" + (" at the limits" if point == "limits" else "")
    faults = [] if arc.sense == SENSE[inverting] else \
        [f"timing_sense {arc.sense}; the truth table makes it {SENSE[inverting]}"]
    try:
        table = {**_at(arc.tables, slew, load_pf, DELAYS + TRANSITIONS),
                 **_at(energy.tables, slew, load_pf, ENERGIES if point == "between" else ())}
    except ValueError as e:     # a limit past the characterised index: nothing to compare there
        return Check(c.name, label, slew, load_pf, {}, {}, faults=faults + [f"limits outside the tables: {e}"])
    meas = _cached(runs, (str(netlist), rel, out, tuple(sorted(side.items())), inverting, corner, slew, load_pf),
                   lambda: bench(c, netlist, rel, out, inverting, side, corner, slew, load_pf, run_dir, name))
    return Check(c.name, label, slew, load_pf, {k: meas[k] for k in table}, table, meas["floor"], faults)


def _flop_arcs(lib_cell, cell) -> dict:
    """bench arc -> (the Liberty's timing arc or None, its energy or None, entries)."""
    d, clk, rb = (cell.seq[k] for k in ("data", "clock", "reset"))
    q, qn = cell.outputs
    timing = lambda rel, out, kind: next(a for a in lib_cell["arcs"] if a.related == rel and a.out == out
                                         and a.kind == kind)
    energy = lambda pin, rel: [e for e in lib_cell["energies"] if e.pin == pin and e.related == rel]
    own = energy(clk, None)
    # the clock's own energy: rising where D equals Q (the `when` holding with D = Q = 0), falling always
    rise = [e for e in own if e.when and lr.when_holds(e.when, {d: 0, q: 0}) and "rise_power" in e.tables]
    fall = [e for e in own if not e.when and "fall_power" in e.tables]
    (qe,) = energy(q, clk)
    return {f"{clk}->{q}": (timing(clk, q, "rising_edge"), qe),
            f"{clk}->{qn}": (timing(clk, qn, "rising_edge"), None),
            f"{rb}->{q} clear": (timing(rb, q, "clear"), None),
            f"{rb}->{qn} preset": (timing(rb, qn, "preset"), None),
            f"{clk} own": (None, {"rise_power": rise[0].tables["rise_power"],
                                  "fall_power": fall[0].tables["fall_power"]} if len(rise) == len(fall) == 1 else None)}


def _flop_checks(c, lib_cell, netlist, corner, run_dir, point, name, runs=None) -> list:
    clk, q = c.seq["clock"], c.outputs[0]
    arcs = _flop_arcs(lib_cell, c)
    qarc = arcs[f"{clk}->{q}"][0]
    slew, load_pf = _between(qarc.tables) if point == "between" else _limits(lib_cell, clk, q)
    suffix = " at the limits" if point == "limits" else ""
    tables = {}
    try:
        for label, (arc, energy) in arcs.items():
            if arc is None and energy is None:
                return [Check(c.name, label + suffix, slew, load_pf, {}, {},
                              faults=["the clock's own internal_power groups are not one rising (D = Q) "
                                      "and one falling"])]
            tabs = dict(arc.tables if arc else {}, **(energy.tables if isinstance(energy, LibEnergy) else energy or {}))
            switched = ENERGIES if point == "between" or label == f"{clk} own" else ()
            tables[label] = _at(tabs, slew, load_pf, [k for k in DELAYS + TRANSITIONS + switched if k in tabs])
    except ValueError as e:
        return [Check(c.name, f"{clk}->{q}{suffix}", slew, load_pf, {}, {}, faults=[f"limits outside the tables: {e}"])]
    figures, floors = _cached(runs, (str(netlist), corner, slew, load_pf),
                              lambda: flop_bench(c, netlist, corner, slew, load_pf, run_dir, name,
                                                 FLOP_SETTLE[point]))
    return [Check(c.name, label + suffix, slew, load_pf, {k: figures[label][k] for k in t}, t, floors.get(label, {}))
            for label, t in tables.items()]


CHECKED_KINDS = ("logic", "seq")     # a logic cell's first arc, a flip-flop's clk->Q and clear arcs
# between the 3rd and 4th index values; at max_transition, max_capacitance. At the limits the
# energies of edges that move a load are not compared: the internal energy there is under 1 % of
# the load's C V^2, which the bench takes off, and this bench and the characteriser (windows and
# steps of their own) differ there by up to 20 % of it at slow (inverters, 2.5 ns and 0.3 pF per drive)
POINTS = ("between", "limits")


def arcs_checked(lib_text: str, cells, truth) -> int:
    """The timing groups CI re-simulates: check_library's (a logic cell's first input in its
    first state, a flip-flop's clk->Q, clk->Q_N, clear and preset) and the state gate's (every
    arc of each input with several sensitising states: its `when` arcs and its default)."""
    lib = parse(lib_text)
    seen = set()
    for c in cells:
        if c.kind == "seq":
            seen |= {(c.name, a.related, a.out, a.when, a.kind) for a, _ in _flop_arcs(lib[c.name], c).values() if a}
        elif c.kind in CHECKED_KINDS:
            pin = lib[c.name]["arcs"][0].related
            a = arc_for_state(lib[c.name], pin, c.outputs[0], sensitising(c, pin, truth[c.name]))
            seen.add((c.name, a.related, a.out, a.when, a.kind))
    for c, pin, _ in multi_state_pins(cells, truth):
        seen |= {(c.name, a.related, a.out, a.when, a.kind) for a in pin_arcs(lib[c.name], pin, c.outputs[0])}
    return len(seen)


def check_library(lib_text: str, cells, netlists: dict, truth: dict, corner: str, run_dir: Path,
                  workers: int = 1, runs: dict = None) -> list:
    """Every logic cell's first input in its first sensitising state (the arc and internal energy
    written for that state) and a flip-flop's clk->Q, clk->Q_N, clear and preset arcs, its Q
    energy and its clock's own, each at two points: between the 3rd and 4th index values, and at
    the limits (the input's max_transition, the output's max_capacitance). `workers` runs at a
    time, each in its own folder; `runs`: the bench's results by what was run, kept across calls."""
    lib = parse(lib_text)
    jobs = [(c, point) for c in cells if c.kind in CHECKED_KINDS for point in POINTS]

    def one(cp):
        c, point = cp
        name = f"check_{c.name}_{corner}_{point}"
        if c.kind == "seq":
            return _flop_checks(c, lib[c.name], netlists[c.name], corner, run_dir, point, name, runs)
        return [_logic_check(c, lib[c.name], netlists[c.name], truth, corner, run_dir, point, name, runs)]
    with cf.ThreadPoolExecutor(max(1, workers)) as ex:
        return [k for part in ex.map(one, jobs) for k in part]


def function_faults(lib_text: str, cells, truth) -> list:
    """Each logic cell's output function, read from the Liberty, against the Verilog model's
    truth table at every input state (the extraction check simulates the netlist against the
    same model); a tie cell's constant; a flip-flop's ff group against its pin roles."""
    lib = lr.cells(lr.read(lib_text))
    faults = []
    for c in cells:
        if c.name not in lib:
            faults.append(f"{c.name}: not in the Liberty")
            continue
        pins = {p.args[0]: p for p in lib[c.name].children("pin")}
        if c.kind == "logic":
            for o in c.outputs:       # one fault per output: its first state (counting order) that differs
                f = pins[o].attr("function")
                wrong = [bits for bits, outs in sorted(truth[c.name].items())
                         if f is None or lr.when_holds(f, dict(zip(c.inputs, bits))) != bool(outs[o])]
                if wrong:
                    faults.append(f"{c.name} {o}: function {f} is not {truth[c.name][wrong[0]][o]} at "
                                  f"{_state_text(dict(zip(c.inputs, wrong[0])))} ({len(wrong)} states)")
        elif c.kind == "tie":
            (o,) = c.outputs
            if pins[o].attr("function") != str(c.tie_value):
                faults.append(f"{c.name} {o}: function {pins[o].attr('function')}, the cell ties {c.tie_value}")
        elif c.kind == "seq":
            ff = lib[c.name].children("ff")
            d, clk, rb = (c.seq[k] for k in ("data", "clock", "reset"))
            want = {"next_state": d, "clocked_on": clk, "clear": f"!{rb}"}
            got = {k: ff[0].attr(k) if len(ff) == 1 else None for k in want}
            if got != want or pins[c.outputs[0]].attr("function") != "IQ" or pins[c.outputs[1]].attr("function") != "IQN":
                faults.append(f"{c.name}: ff {got}, the cell's roles {want}")
    return sorted(set(faults))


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
        # the sense from the truth table: a Liberty that writes the other one is named by state_faults
        jobs += [StateJob(c.name, pin, out, inverts(c, pin, out, st, truth[c.name]), tuple(sorted(st.items())),
                          slew, load_pf) for st in states]
    return jobs


def measure_states(jobs, cells, netlists: dict, corner: str, run_dir: Path, workers: int) -> dict:
    """job.key -> the bench's figures (`bench`: delays, transitions, energies), one instance per run,
    `workers` runs at a time, each in its own folder."""
    cmap = {c.name: c for c in cells}

    def one(k, j):
        return j.key, bench(cmap[j.cell], netlists[j.cell], j.pin, j.out, j.inverting, dict(j.side), corner,
                            j.slew, j.load, run_dir, name=f"state_{j.cell}_{corner}_{k}")
    with cf.ThreadPoolExecutor(max(1, workers)) as ex:
        return dict(ex.map(lambda kj: one(*kj), enumerate(jobs)))


def largest(tables: list) -> list:
    """Point by point, the largest of several tables' rows."""
    return [[max(v) for v in zip(*rows)] for rows in zip(*tables)]


def _off(table: float, bench: float) -> float:
    return abs(table - bench) / table


def _beyond(table: float, bench: float, floor: float = 0.0) -> bool:
    return abs(bench - table) > TOLERANCE * abs(table) + floor


def state_faults(lib_text: str, jobs, measured: dict) -> list:
    """What is wrong with the arcs of the multi-state inputs, judged against the bench:
    - every state has exactly one arc whose `when` holds in it, and every `when` arc holds in
      a sensitising state; the input has one default arc (no `when`);
    - each arc's timing_sense the truth table's (the job's);
    - each state's arc within TOLERANCE of the bench in that state (delays and transitions),
      and its internal energy (the internal_power group whose `when` holds) within TOLERANCE
      plus the bench's leakage allowance;
    - the default within TOLERANCE of the slowest state's bench figure, delay by delay and
      transition by transition;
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
        timing = DELAYS + TRANSITIONS
        worst = {k: max(measured[j.key][k] for j in js) for k in timing}
        faults += [f"{where}{' when ' + a.when if a.when else ' default'}: timing_sense {a.sense}, the truth "
                   f"table's {SENSE[js[0].inverting]}" for a in arcs if a.sense != SENSE[js[0].inverting]]
        for j in js:
            state, m = dict(j.side), measured[j.key]
            own = [a for a in conds if lr.when_holds(a.when, state)]
            if len(own) != 1:
                faults.append(f"{where} in {_state_text(j.side)}: {len(own)} arcs with its `when`")
                continue
            for k in timing:
                t = interpolate(own[0].tables[k], j.slew, j.load)
                if _beyond(t, m[k]):
                    faults.append(f"{where} in {_state_text(j.side)}: {k} table {t * 1e3:.1f} ps, "
                                  f"bench {m[k] * 1e3:.1f} ps")
            try:
                energy = _energy_of(lib[cell], out, pin, state)
            except ValueError as e:
                faults.append(f"{where} in {_state_text(j.side)}: {e}")
                continue
            for k in ENERGIES:
                t = interpolate(energy.tables[k], j.slew, j.load)
                if _beyond(t, m[k], m["floor"][k]):
                    faults.append(f"{where} in {_state_text(j.side)}: {k} table {t * 1e3:.3f} fJ, "
                                  f"bench {m[k] * 1e3:.3f} fJ (+-{m['floor'][k] * 1e3:.3f} fJ of leakage)")
        for a in conds:
            if not any(lr.when_holds(a.when, dict(j.side)) for j in js):
                faults.append(f"{where}: when \"{a.when}\" holds in no sensitising state")
        if len(defaults) != 1:
            faults.append(f"{where}: {len(defaults)} arcs without `when`")
            continue
        d = defaults[0]
        for k in timing:
            t = interpolate(d.tables[k], js[0].slew, js[0].load)
            if _beyond(t, worst[k]):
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
    return scale_table(lib_text, cell, table, 0.5)


def scale_table(lib_text: str, cell: str, table: str, factor: float, after: str = None) -> str:
    """Damage: every value of one table of one cell times `factor`: the first `table` group in
    the cell, or the first after the text `after` within it."""
    start = lib_text.index(f"\n  cell ({cell}) {{")
    end = lib_text.index("\n  }\n", start)
    if after is not None:
        start = lib_text.index(after, start, end)
    k = lib_text.index(f"{table} (", start, end)
    v0 = lib_text.index("values (", k)
    v1 = lib_text.index(");", v0)
    body = re.sub(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", lambda m: f"{float(m.group(0)) * factor:.6g}", lib_text[v0 + 8:v1])
    return lib_text[:v0 + 8] + body + lib_text[v1:]
