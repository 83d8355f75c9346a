"""A separate bench for the Liberty's leakage power: every state's `leakage_power` value and
the cell's `cell_leakage_power`, at each corner, against a supply current measured here.

The quantity (what the characteriser writes, characterise/nldm.py and flipflop.py leakage):
the power VDD x I drawn from the cell's own supply, a source that feeds its VDD and NW pins
and nothing else, with every input held at a rail by an ideal source and the outputs
unloaded; in pW. The netlists are the C-extracted ones the Liberty is characterised from.
This bench shares only the ngspice runner (characterise/spice.py) and the bench functions
(characterise/bench.py: models, supplies, the bulks tied) with the characteriser.

- Cells whose every state is a DC state: a logic cell, a tie cell, and a flip-flop held in
  reset (RESET_B low breaks both of its loops, Q is low whatever came before). ONE instance
  per deck, each input on a source of its own, and a DC operating point for each input state
  in turn (the input sources altered between them). Every output must sit at the rail its
  function gives (within RAIL x VDD). A DC point also gives a node between two off
  transistors of a stack its settled voltage; a transient reaches it only after
  microseconds (a flop in reset whose D moved last still drew 4 % too much 1 us later, typ).
- A flip-flop with RESET_B high keeps what it was given: one instance per state in one
  transient deck, each on its own supply. RESET_B is low from the start (cleared), rises at
  T_RELEASE; CLK rises at T_LOAD with D at the wanted Q; CLK falls at T_CLK_FALL if the state
  has CLK low; D takes its value at T_DATA. The supply current is averaged over two
  consecutive quiet windows (WINDOWS); the state counts as settled when both averages and
  the current at the end agree within SETTLED, and Q and Q_N sit at their rails (within
  RAIL x VDD) at the start of the first window and at the end. Gear integration: with the
  trapezoidal rule some nodes of this deck ring undamped, and the current at one time point
  is off by over a tenth of a microamp (the averages still agree).
- A cell without a MOS transistor has no path from VDD: its Liberty must say
  cell_leakage_power 0 and carry no state.

The Liberty (read by views/liberty_read.py) is matched to the bench by each `when` itself
(liberty_read.when_holds on every state the bench ran): each `when` must hold in exactly one
of them and each of them must have exactly one entry. Every value is read in the unit the file
declares (leakage_power_unit, as a timer scales it) and compared in pW, the bench's unit. Each
value must be within TOLERANCE of the bench's (|Liberty / measured - 1|), and
cell_leakage_power within TOLERANCE of the bench's mean over its states. Every mismatch is a Fault naming its (cell, state).
"""
import concurrent.futures as cf
import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..characterise.bench import header, instance, load
from ..characterise.spice import ngspice
from ..extract.subckt import MOS
from ..tech.spec import CORNERS, GATES
from ..views import liberty_read as lr

TOLERANCE = GATES.leakage     # |Liberty / measured - 1|, every state and the cell's mean
ENTRY_TYPES = ("leakage_power", "cell_leakage_power")    # what this bench re-simulates
MEAN = "cell_leakage_power"   # the state name of the cell's mean in comparisons and faults
WORKERS = 2                   # ngspice runs at once, each in its own folder
RAIL = 0.05                   # of VDD: an output this close to its rail holds its logic value
SETTLED = 0.005               # the two window averages and the end point agree this closely
EDGE = 0.02                   # ns: every source edge of the flip-flop deck (linear)
T_RELEASE, T_LOAD, T_CLK_FALL, T_DATA = 0.3, 0.8, 1.5, 2.2     # ns: the flop's set-up events
WINDOWS = (4.0, 7.0, 10.0)    # ns: two averaging windows; unloaded clk->Q at slow is under 0.5 ns
STEP = 0.01                   # ns: the transient's step (ngspice's largest step too)


class LeakageError(RuntimeError):
    pass


def label(state) -> str:
    """A state's name in faults: its pin values, in the bench's pin order."""
    return " ".join(f"{p}={b}" for p, b in state) or "(no input)"


# --- the bench ------------------------------------------------------------------------------
def at_rail(v: float, bit: int, vdd: float) -> bool:
    return abs(v - bit * vdd) <= RAIL * vdd


def settled(first: float, second: float, end: float) -> bool:
    """The current of a quiet state: both window averages and the end point agree."""
    return second > 0 and abs(first / second - 1) <= SETTLED and abs(end / second - 1) <= SETTLED


def _has_mos(sc) -> bool:
    return any(d.model in MOS for d in sc.devices)


def flop_pins(cell) -> tuple:
    """(D, CLK, RESET_B, Q, Q_N) pin names; the catalogue lists Q before Q_N, and the bench
    checks it: the pin taken for Q must hold the value clocked in."""
    q, qn = cell.outputs
    return cell.seq["data"], cell.seq["clock"], cell.seq["reset"], q, qn


def _dc_runs(cell) -> list:
    """[(state, inputs, outputs)] of every DC state: all input states of a logic or tie cell;
    a flip-flop's states with RESET_B low (Q low, Q_N high)."""
    if cell.kind == "seq":
        d, clk, rb, q, qn = flop_pins(cell)
        return [(((d, dv), (clk, cv), (rb, 0), (q, 0)), {d: dv, clk: cv, rb: 0}, {q: 0, qn: 1})
                for dv in (0, 1) for cv in (0, 1)]
    runs = []
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        ins = dict(zip(cell.inputs, bits))
        outs = {cell.outputs[0]: cell.tie_value} if cell.kind == "tie" else cell.evaluate(ins)
        runs.append((tuple(zip(cell.inputs, bits)), ins, outs))
    return runs


def dc_deck(cell, sc, corner: str, runs) -> str:
    """One instance; for each run its inputs set, a DC operating point, the supply current
    (s<k>) and every output (o<k>_<j>) printed."""
    vdd = CORNERS[corner].vdd
    pins, outs = list(runs[0][1]), list(cell.outputs)
    nets = {"VDD": "cell_vdd", "NW": "cell_vdd", **{p: f"in{j}" for j, p in enumerate(pins)},
            **{o: f"out{j}" for j, o in enumerate(outs)}}
    lines = [header(corner, f"leakage bench, DC states of {cell.name}"), f".include {sc.path}",
             f"Vcell cell_vdd 0 {vdd}"] + [f"Vin{j} in{j} 0 0" for j in range(len(pins))]
    lines += [instance(sc, "cell", nets), ".control"]
    for k, (_, ins, _) in enumerate(runs):
        lines += [f"alter vin{j} dc={ins[p] * vdd}" for j, p in enumerate(pins)]
        lines += ["op", f"let s{k} = -i(vcell)"] + [f"let o{k}_{j} = v(out{j})" for j in range(len(outs))]
        lines.append("print " + " ".join([f"s{k}"] + [f"o{k}_{j}" for j in range(len(outs))]))
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def _need(m: dict, key: str, cell, state) -> float:
    if key not in m or not math.isfinite(m[key]):
        raise LeakageError(f"{cell.name}, {label(state)}: no measurement {key}")
    return m[key]


def measure_dc(cell, sc, corner: str, run_dir: Path) -> dict:
    """state -> pW of every DC state, from one deck."""
    vdd = CORNERS[corner].vdd
    runs = _dc_runs(cell)
    m = ngspice(dc_deck(cell, sc, corner, runs), run_dir, f"{cell.name}_dc")
    out = {}
    for k, (state, _, want) in enumerate(runs):
        for j, o in enumerate(cell.outputs):
            v = _need(m, f"o{k}_{j}", cell, state)
            if not at_rail(v, want[o], vdd):
                raise LeakageError(f"{cell.name} {corner}, {label(state)}: {o} at {v:.4g} V, not {want[o]}")
        out[state] = _need(m, f"s{k}", cell, state) * vdd * 1e12
    return out


def _pwl(start: int, events, vdd: float) -> str:
    """A source starting at `start` (0/1), moving to each (ns, bit) of events by a linear EDGE."""
    pts, v = [(0.0, start)], start
    for t, bit in events:
        if bit != v:
            pts += [(t, v), (t + EDGE, bit)]
            v = bit
    return "PWL(" + " ".join(f"{t:g}n {b * vdd:g}" for t, b in pts) + ")"


def _held_states(cell) -> list:
    d, clk, rb, q, _ = flop_pins(cell)
    return [((d, dv), (clk, cv), (rb, 1), (q, qv)) for qv in (0, 1) for cv in (0, 1) for dv in (0, 1)]


def flop_deck(cell, sc, corner: str, states) -> str:
    """One instance per state (RESET_B high), each on its own supply vs<k>: cleared, Q loaded
    by a clock edge, CLK and D brought to the state's values; averages a<k>, b<k> over the
    WINDOWS, the current e<k> at the end, Q and Q_N at the first window's start and the end."""
    vdd = CORNERS[corner].vdd
    d, clk, rb, q, qn = flop_pins(cell)
    w0, w1, w2 = WINDOWS
    lines = [header(corner, f"leakage bench, held states of {cell.name}"), f".include {sc.path}",
             ".option method=gear"]
    meas = []
    for k, state in enumerate(states):
        v = dict(state)
        lines += [f"Vs{k} s{k} 0 {vdd}", f"Vr{k} r{k} 0 {_pwl(0, [(T_RELEASE, 1)], vdd)}",
                  f"Vc{k} c{k} 0 {_pwl(0, [(T_LOAD, 1), (T_CLK_FALL, v[clk])], vdd)}",
                  f"Vd{k} d{k} 0 {_pwl(v[q], [(T_DATA, v[d])], vdd)}",
                  instance(sc, f"f{k}", {"VDD": f"s{k}", "NW": f"s{k}", d: f"d{k}", clk: f"c{k}", rb: f"r{k}",
                                         q: f"q{k}", qn: f"qn{k}"})]
        meas += [f".meas tran a{k} avg i(vs{k}) from={w0}n to={w1}n",
                 f".meas tran b{k} avg i(vs{k}) from={w1}n to={w2}n",
                 f".meas tran e{k} find i(vs{k}) at={w2}n"]
        meas += [f".meas tran {n}{k}_{t} find v({node}{k}) at={at}n"
                 for n, node in (("vq", "q"), ("vn", "qn")) for t, at in (("s", w0), ("e", w2))]
    return "\n".join(lines + [f".tran {STEP}n {w2}n"] + meas + [".end"]) + "\n"


def measure_held(cell, sc, corner: str, run_dir: Path) -> dict:
    """state -> pW of every state with RESET_B high, each checked for its Q and settledness."""
    vdd = CORNERS[corner].vdd
    states = _held_states(cell)
    q = flop_pins(cell)[3]
    m = ngspice(flop_deck(cell, sc, corner, states), run_dir, f"{cell.name}_held")
    out = {}
    for k, state in enumerate(states):
        qv = dict(state)[q]
        for n, bit in (("vq", qv), ("vn", 1 - qv)):
            for t in ("s", "e"):
                v = _need(m, f"{n}{k}_{t}", cell, state)
                if not at_rail(v, bit, vdd):
                    raise LeakageError(f"{cell.name} {corner}, {label(state)}: {n}{k}_{t} at {v:.4g} V, not {bit}")
        a, b, e = (-_need(m, f"{x}{k}", cell, state) for x in "abe")
        if not settled(a, b, e):
            raise LeakageError(f"{cell.name} {corner}, {label(state)}: not settled: {a:.4g}, {b:.4g} A "
                               f"over {WINDOWS}, {e:.4g} A at the end")
        out[state] = b * vdd * 1e12
    return out


def jobs(cell, netlist: Path) -> list:
    """[(function, subckt)] of one cell's decks; none for a cell without a MOS transistor."""
    sc = load(netlist)
    if not _has_mos(sc):
        return []
    return ([(measure_held, sc)] if cell.kind == "seq" else []) + [(measure_dc, sc)]


def measure_library(cells, netlists: dict, corner: str, root: Path) -> dict:
    """cell -> {state: pW} of every cell at one corner ({} for a cell without a MOS), at most
    WORKERS ngspice runs at once, each in its own folder root/corner/<cell>_<deck>."""
    run_dir = Path(root) / corner
    work = [(c.name, f, sc) for c in cells for f, sc in jobs(c, netlists[c.name])]
    work.sort(key=lambda w: w[1] is not measure_held)         # the long transient first
    by_name = {c.name: c for c in cells}
    out = {c.name: {} for c in cells}
    with cf.ThreadPoolExecutor(WORKERS) as ex:
        futs = [(n, ex.submit(f, by_name[n], sc, corner, run_dir)) for n, f, sc in work]
        for n, fut in futs:
            out[n].update(fut.result())
    return out


# --- the Liberty side -----------------------------------------------------------------------
@dataclass(frozen=True)
class LibLeakage:
    mean: float           # cell_leakage_power
    states: tuple         # ((when or None, value or None), ...) of its leakage_power groups, in file order


# pW in one of each power unit a Liberty file may declare
PW_PER = {"fW": 1e-3, "pW": 1.0, "nW": 1e3, "uW": 1e6, "mW": 1e9, "W": 1e12}


def pw_per_unit(declared) -> float:
    """pW in one `leakage_power_unit` as declared ("1pW", "10nW", ...): what a timer scales
    every leakage value by. A missing or unreadable unit is an error, never pW by default."""
    m = re.fullmatch(r"\s*(1|10|100)\s*(fW|pW|nW|uW|mW|W)\s*", declared or "")
    if not m:
        raise LeakageError(f"leakage_power_unit {declared!r} is not a power unit")
    return int(m.group(1)) * PW_PER[m.group(2)]


def liberty_leakage(text: str) -> dict:
    """cell -> LibLeakage of every cell of the Liberty text (read strictly), in pW: each value
    scaled by the file's own leakage_power_unit, as a timer reads it."""
    lib = lr.read_library(text)
    scale = pw_per_unit(lib.attr("leakage_power_unit"))
    out = {}
    for name, c in lr.cells(lib).items():
        if c.attr(MEAN) is None:
            raise LeakageError(f"{name}: no {MEAN}")
        groups = c.children("leakage_power")
        out[name] = LibLeakage(scale * float(c.attr(MEAN)), tuple(
            (g.attr("when"), scale * float(g.attr("value")) if g.attr("value") is not None else None)
            for g in groups))
    return out


# --- the comparison -------------------------------------------------------------------------
@dataclass(frozen=True)
class Comparison:
    cell: str
    state: str            # label(state), or MEAN
    liberty: float        # pW
    measured: float       # pW

    @property
    def ratio(self) -> float:
        return self.liberty / self.measured

    @property
    def ok(self) -> bool:
        return abs(self.ratio - 1) <= TOLERANCE


@dataclass(frozen=True)
class Fault:
    cell: str
    state: str
    why: str

    def __str__(self):
        return f"{self.cell}, {self.state}: {self.why}"


@dataclass(frozen=True)
class Verdict:
    comparisons: tuple
    faults: tuple

    @property
    def ok(self) -> bool:
        return not self.faults

    @property
    def failing(self) -> set:
        return {(f.cell, f.state) for f in self.faults}

    def worst(self) -> Comparison:
        return max(self.comparisons, key=lambda c: abs(c.ratio - 1))


def _matches(cell: str, lib: LibLeakage, bench: dict, faults: list) -> dict:
    """bench state -> [Liberty values whose `when` holds in it (and in no other)]."""
    hits = {s: [] for s in bench}
    for when, value in lib.states:
        if when is None or value is None:
            faults.append(Fault(cell, f'when "{when}"', "a leakage_power group without its when or value"))
            continue
        try:
            holds = [s for s in bench if lr.when_holds(when, dict(s))]
        except ValueError as e:
            faults.append(Fault(cell, f'when "{when}"', f"not a state the bench ran ({e})"))
            continue
        if len(holds) != 1:
            faults.append(Fault(cell, f'when "{when}"', f"holds in {len(holds)} of the states the bench ran"))
            continue
        hits[holds[0]].append(value)
    return hits


def _compare_cell(cell: str, lib: LibLeakage, bench: dict, comps: list, faults: list):
    if not bench:
        if lib.mean != 0 or lib.states:
            faults.append(Fault(cell, MEAN, f"no MOS transistor, yet {lib.mean} pW and {len(lib.states)} states"))
        return
    mine = []
    for state, values in _matches(cell, lib, bench, faults).items():
        got = bench[state]
        if not (math.isfinite(got) and got > 0):
            faults.append(Fault(cell, label(state), f"no measurement ({got})"))
        elif len(values) != 1:
            faults.append(Fault(cell, label(state), f"{len(values)} Liberty entries"))
        else:
            mine.append(Comparison(cell, label(state), values[0], got))
    mean = sum(bench.values()) / len(bench)
    if math.isfinite(mean) and mean > 0:      # a missing measurement is already a fault
        mine.append(Comparison(cell, MEAN, lib.mean, mean))
    faults += [Fault(cell, c.state, f"Liberty {c.liberty:.4g} pW, bench {c.measured:.4g} pW (ratio {c.ratio:.4f})")
               for c in mine if not c.ok]
    comps += mine


def check(liberty_text: str, measured: dict) -> Verdict:
    """The Liberty's leakage entries against measured (cell -> {state: pW}, measure_library)."""
    lib = liberty_leakage(liberty_text)
    comps, faults = [], []
    for cell in sorted(set(lib) | set(measured)):
        if cell not in measured:
            faults.append(Fault(cell, MEAN, "in the Liberty, not measured"))
        elif cell not in lib:
            faults.append(Fault(cell, MEAN, "measured, not in the Liberty"))
        else:
            _compare_cell(cell, lib[cell], measured[cell], comps, faults)
    if not comps:
        raise LeakageError("no leakage entry compared")
    return Verdict(tuple(comps), tuple(faults))
