"""An independent referee for the Liberty's input pin capacitances.

The characteriser (characterise/nldm.py, characterise/flipflop.py) drives the pin with a
voltage edge (raised cosine, 20-80 % time SLEWS[1]), integrates the source's current over
the edge and the 2 ns after it, and divides by VDD. This bench shares neither its sources
nor its measurement: the pin is driven by a constant CURRENT I and the charge is read from
the time the current flows to take the pin from rail to rail, C = I t / VDD.

- Rise: the pin is held at 0 V by an ideal switch (1 ohm on, 1e12 ohm off) that opens
  T_RELEASE before a current source starts pushing I into it; t runs from the start of the
  current (its 1 ps edges counted as half: a pulse from a to b delivers exactly I (b - a))
  to the pin's crossing of VDD. Fall: the same from VDD, the current drawn out, to the
  crossing of 0 V. The open switch leaks at most 1.2 pA against tens of microamps: not
  corrected.
- Settled, as the characteriser's window: a pin whose edge turns a stack or a latch node
  reaches the rail before the cell has finished moving, and what the cell still draws
  afterwards the characteriser's source delivers (never paused, the charge up to the first
  crossing of the rail is up to 15 % lower). So the current pauses for T_PAUSE (the pin
  floats, the cell settles, the pin sinks back from the rail by what the cell still drew)
  at PAUSE_AT of the time the run before took to reach the far rail, and flows again until
  the pin crosses it: t is the current's whole on-time. Up to PAUSES such pauses, one more
  per run while the last stretch takes more than MIN_STRETCH of T_EDGE; each must end with
  the pin still (it moves at most SETTLED x VDD over its last DRIFT_SPAN).
- The other inputs sit at the state the characteriser sensitises the pin with (the first
  arc of the pin, characterise/arcs.py on the Verilog model's truth table), so the output
  switches and its Miller charge counts. A flip-flop as characterise/flipflop.pin_caps holds
  it: cleared by a RESET_B pulse at the start, RESET_B high, CLK low while D moves, D low
  while CLK moves; D and CLK low while RESET_B moves, RESET_B's rise starting from the
  cleared flop (the switch holds it at 0 V) and its fall from the flop cleared and released
  (the switch holds it at the clearing pulse's node), so that no output moves. Every output
  is loaded with LOADS_1X[0], as the characteriser loads it; bulks tied by
  characterise/bench.py.
- The current: the edge is as fast as the characteriser's. A linear edge whose 20-80 %
  time is SLEWS[1] takes T_EDGE = SLEWS[1] / 0.6 = 0.161 ns from rail to rail (mid-rail
  7.5 V/ns at 1.2 V; the raised cosine peaks at 8.0 V/ns). A first run at I_FIRST = 20 uA
  (never paused) gives C1 per edge; the measuring runs use I = C1 VDD / T_EDGE, so the
  never-paused pin goes rail to rail in about T_EDGE (a little less: a faster edge takes
  less charge before the rail).
- One deck a cell and step (the first run, then each measuring run) holds an instance for
  each pin and edge still measuring (an edge leaves once its last stretch is short), each
  its own copy of the cell on its own nodes: the instances do not interact, and one ngspice
  start serves them all (against one deck a pin and step, every figure moves by under
  0.03 %).

Every input of every cell is measured (benched_pins), but the antenna diode's (NOT_BENCHED).
Compared with the Liberty (read by views/liberty_read.py): |Liberty / measured - 1| <=
TOLERANCE for rise_capacitance and fall_capacitance, and for the capacitance attribute over
the mean of the measured rise and fall.
"""
import concurrent.futures as cf
import os
import re
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from ..characterise.arcs import arcs as cell_arcs
from ..characterise.bench import header, instance, load
from ..characterise.nldm import LOADS_1X, SLEWS
from ..characterise.spice import log_path, ngspice
from ..tech.spec import CORNERS, GATES
from ..views import liberty_read as lr

TOLERANCE = GATES.pin_capacitance    # |Liberty / measured - 1|, rise, fall and capacitance alike
ENTRY_TYPES = ("capacitance", "rise_capacitance", "fall_capacitance")    # what this bench re-simulates
I_FIRST = 20e-6               # A: the first run's current
T_EDGE = SLEWS[1] / 0.6       # ns: rail to rail of a linear edge with the characteriser's 20-80 % slew
PAUSE_AT = 0.97               # of the time the never-paused edge takes to reach the far rail
T_PAUSE = 2.0                 # ns: each pause (the characteriser's window after an edge: 2 ns)
PAUSES = 2                    # at most this many pauses before the last stretch to the far rail
MIN_STRETCH = 0.1             # of T_EDGE: a last stretch shorter than this pauses no more
C_MAX = 25e-15                # F: the first run's window is long enough for this at I_FIRST
DRIFT_SPAN = 0.2              # ns: over the last DRIFT_SPAN of the pause the pin moves at most
SETTLED = 2e-3                #   SETTLED x VDD (0.2 % of the swing)
T_RAMP = 0.001                # ns: the current source's own edges
T_RELEASE = 0.01              # ns: the holding switch opens this long before the current starts
T_START = 0.5                 # ns: the current starts (a flip-flop's clearing pulse ends at 0.12 ns)
STEP = 0.002                  # ns: largest .tran step (T_EDGE / 80; 0.5 ps gives the same to 0.01 %)
LOAD = LOADS_1X[0]            # pF on every output, as the characteriser's pin-capacitance decks


class PinChargeError(RuntimeError):
    pass


# The antenna cell's pin is a reverse-biased junction (the kit's dantenna), not a gate: in a
# transient ngspice takes femtosecond steps on the diode model (22 s of analysis to reach
# 0.59 ns at I_FIRST) and gives up ("timestep too small") once the current drives the falling
# pin past 0 V into forward conduction. No constant-current bench for it (the characteriser
# takes it by AC for the same reason).
NOT_BENCHED = {"antenna": "a junction: its transient makes ngspice take femtosecond steps, then give up"}


def benched_pins(cells) -> tuple:
    """(cell, pin) of every input of every cell, but the kinds of NOT_BENCHED."""
    return tuple((c.name, p) for c in cells if c.kind not in NOT_BENCHED for p in c.inputs)


def unbenched_pins(cells) -> tuple:
    """(cell, pin) of every input the bench leaves out (NOT_BENCHED)."""
    return tuple((c.name, p) for c in cells if c.kind in NOT_BENCHED for p in c.inputs)


@dataclass(frozen=True)
class PinCharge:
    """One pin at one corner: capacitances in pF, currents in A, voltages in V."""
    cell: str
    pin: str
    corner: str
    rise: float           # the settled charge of the edge / VDD (what the Liberty states)
    fall: float
    current: tuple        # (rise, fall) of the measuring run
    edge: tuple           # (rise, fall): at that current never paused, the charge by the first
                          # crossing of the far rail / VDD (the charge taken during the edge)
    first: tuple          # (rise, fall): the same at I_FIRST (sizes the current)
    pause_v: tuple        # (rise, fall): the pin's voltage at the end of the last pause
    runs: tuple           # (rise, fall): decks the edge took part in (the first included)
    seconds: float        # wall time of its cell's runs at this corner

    @property
    def mean(self) -> float:
        return (self.rise + self.fall) / 2


def side_state(cell, pin, table=None) -> dict:
    """The other inputs' values (0/1) while `pin` moves: for a logic cell the characteriser's
    sensitising vector (its first arc of the pin); for a flip-flop CLK low while D moves, D low
    while CLK moves, RESET_B high (after its clearing pulse) for both, and D and CLK low while
    RESET_B moves."""
    if cell.kind == "seq":
        role = {v: k for k, v in cell.seq.items()}.get(pin)
        if role not in ("data", "clock", "reset"):
            raise PinChargeError(f"{cell.name}: no bench for {pin}")
        if role == "reset":
            return {cell.seq["data"]: 0, cell.seq["clock"]: 0}
        other = cell.seq["clock"] if role == "data" else cell.seq["data"]
        return {other: 0, cell.seq["reset"]: 1}
    for a in cell_arcs(cell, table or {}):
        if a.pin == pin:
            return dict(a.side)
    raise PinChargeError(f"{cell.name}: {pin} never decides an output")


def _pulses(current: float, on: tuple) -> str:
    """PWL of a current that is `current` over each (start, stop) ns (stop None: to the end),
    with T_RAMP edges: a pulse from a to b delivers exactly current (b - a)."""
    pts = [(0.0, 0.0)]
    for a, b in on:
        pts += [(a, 0.0), (a + T_RAMP, current)]
        if b is not None:
            pts += [(b, current), (b + T_RAMP, 0.0)]
    return "pwl(" + " ".join(f"{t:.6f}n {v:.6e}" for t, v in pts) + ")"


EDGES = ("r", "f")      # instance r: the pin rises from 0 V; instance f: it falls from VDD


def _on(segments: tuple) -> tuple:
    """(start, stop) ns of the current: on for each of `segments` (ns) from T_START with a
    T_PAUSE pause after each, then on to the end."""
    out, t = [], T_START
    for d in segments:
        out.append((t, t + d))
        t += d + T_PAUSE
    return tuple(out) + ((t, None),)


@dataclass(frozen=True)
class Drive:
    """One instance of a deck: a pin and an edge (EDGES), with the current that moves it."""
    pin: str
    edge: str             # r or f
    side: dict            # the other inputs, 0/1
    current: float        # A
    segments: tuple       # ns the current flows before each pause


def _held(cell, pin, k) -> str:
    """The node the switch holds the pin at until it opens: 0 V for a rise; VDD for a fall,
    but a flip-flop's RESET_B at rb (its clearing pulse, then VDD), so that the flop holds 0,
    as the characteriser's flop does when RESET_B falls."""
    if k == "r":
        return "vss"
    return "rb" if cell.kind == "seq" and pin == cell.seq["reset"] else "vdd"


def _tag(cell, d: Drive) -> str:
    """The instance's name in a deck: the edge and the pin's index, the same whichever other
    instances share the deck."""
    return f"{d.edge}{cell.inputs.index(d.pin)}"


def _instance(cell, sc, d: Drive, corner: str) -> tuple:
    """(lines, measurements) of one instance: its pin driven by its constant current from
    T_START, paused after each of its segments and on again until the pin crosses the far
    rail."""
    vdd, t = CORNERS[corner].vdd, _tag(cell, d)
    lines = []
    nets = {p: ("vdd" if v else "vss") for p, v in d.side.items()}
    if cell.kind == "seq" and d.pin != cell.seq["reset"]:
        nets[cell.seq["reset"]] = "rb"
    nets[d.pin] = f"p{t}"
    for o in cell.outputs:
        nets[o] = f"o{t}_{o}"
        lines.append(f"C{t}_{o} o{t}_{o} 0 {LOAD}p")
    on = _on(d.segments)
    # rise: the current flows into the pin (from node 0); fall: out of it (into node 0)
    a, b = ("0", f"p{t}") if d.edge == "r" else (f"p{t}", "0")
    lines += [f"S{t} p{t} {_held(cell, d.pin, d.edge)} hc 0 hold", f"I{t} {a} {b} {_pulses(d.current, on)}",
              instance(sc, t, nets)]
    target, sense = (vdd, "rise") if d.edge == "r" else (0, "fall")
    meas = [f".meas tran t_{t} when v(p{t})={target} {sense}=1", f".meas tran v0_{t} find v(p{t}) at={T_START}n"]
    for j, (t_resume, _) in enumerate(on[1:]):     # the end of each pause
        meas += [f".meas tran vs{j}_{t} find v(p{t}) at={t_resume}n",
                 f".meas tran vd{j}_{t} find v(p{t}) at={t_resume - DRIFT_SPAN}n"]
    if d.segments:
        meas.append(f".meas tran far_{t} {'max' if d.edge == 'r' else 'min'} v(p{t}) from={T_START}n to={on[-1][0]}n")
    return lines, meas


def deck(cell, sc, netlist: Path, corner: str, drives, t_end: float) -> str:
    """One deck of the cell: an instance for each of `drives`, each its own copy of the cell
    with its own pin node, source and outputs."""
    vdd = CORNERS[corner].vdd
    t_open = T_START - T_RELEASE
    lines = [header(corner, f"pin charge {cell.name}"), f".include {Path(netlist).resolve()}",
             ".model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12",
             f"Vhold hc 0 pwl(0 1 {t_open}n 1 {t_open + T_RAMP}n 0)"]
    if cell.kind == "seq":      # cleared, then released
        lines.append(f"Vrb rb 0 pwl(0 0 0.1n 0 0.12n {vdd})")
    meas = []
    for d in drives:
        got = _instance(cell, sc, d, corner)
        lines += got[0]
        meas += got[1]
    lines += [f".tran {STEP}n {t_end}n"] + meas + [".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Edge:
    """One instance's result in a deck."""
    on: float             # ns the current flowed until the pin crossed the far rail
    last: float           # ns of it after the last pause
    pause_v: float        # V at the end of the last pause (None without one)


def _read(cell, d: Drive, m: dict, corner: str, where: Path) -> Edge:
    """One instance's Edge from its deck's measurements, every one of them checked."""
    vdd, t, segs = CORNERS[corner].vdd, _tag(cell, d), d.segments
    what = f"{cell.name} {d.pin} {d.edge} {corner}"
    need = [f"t_{t}", f"v0_{t}"] + [f"{x}{j}_{t}" for j in range(len(segs)) for x in ("vs", "vd")] + \
        ([f"far_{t}"] if segs else [])
    missing = [x for x in need if x not in m]
    if missing:
        raise PinChargeError(f"{what}: {missing} not measured ({where})")
    rail = 0.0 if d.edge == "r" else vdd
    if abs(m[f"v0_{t}"] - rail) > 1e-3 * vdd:      # the switch held it there until just before
        raise PinChargeError(f"{what}: pin at {m[f'v0_{t}']:.4g} V when the current starts")
    if segs and abs(m[f"far_{t}"] - rail) >= vdd:
        raise PinChargeError(f"{what}: the pin reached the far rail before the last pause ended")
    for j in range(len(segs)):
        a, b = m[f"vd{j}_{t}"], m[f"vs{j}_{t}"]
        if abs(b - a) > SETTLED * vdd:
            raise PinChargeError(f"{what}: not settled in pause {j + 1} ({a:.5f} V -> {b:.5f} V)")
    after = m[f"t_{t}"] * 1e9 - _on(segs)[-1][0] - T_RAMP / 2
    return Edge(sum(segs) + after, after, m[f"vs{len(segs) - 1}_{t}"] if segs else None)


def _run(cell, sc, netlist, corner, drives, window: float, run_dir: Path, name: str) -> list:
    """The Edge of each of `drives`, from one deck. window: ns simulated after the last start
    of a current."""
    t_end = max(_on(d.segments)[-1][0] for d in drives) + window
    m = ngspice(deck(cell, sc, netlist, corner, drives, t_end), run_dir, name)
    return [_read(cell, d, m, corner, log_path(run_dir, name)) for d in drives]


def _cap(current: float, on: float, vdd: float) -> float:
    """pF: C = I t / VDD."""
    return current * on * 1e-9 / vdd * 1e12


def measure_cell(cell, netlist: Path, corner: str, run_dir: Path, table=None, pins=None) -> dict:
    """pin -> PinCharge: rise and fall capacitance (pF) of every input of the cell (or of
    `pins`) at one corner, by the constant-current bench. Each pin and edge has its own
    instance in one deck a step (the first run, then the measuring runs): the instances do
    not interact, and one ngspice start serves them all. run_dir holds this cell's decks and
    logs. table: the cell's truth table (input bits -> {output: value}) for a logic cell's
    sensitising state."""
    started = time.perf_counter()
    sc = load(netlist)
    pins = tuple(cell.inputs if pins is None else pins)
    bad = [p for p in pins if p not in cell.inputs]
    if bad or not pins:
        raise PinChargeError(f"{cell.name}: {bad or 'no pin'} is not an input")
    keys = [(p, k) for p in pins for k in EDGES]
    sides = {p: side_state(cell, p, table) for p in pins}
    run_dir = Path(run_dir)
    if run_dir.exists():                    # this cell's runs of an earlier measurement
        shutil.rmtree(run_dir)
    vdd = CORNERS[corner].vdd
    # sizing the current: at I_FIRST, never paused
    got = _run(cell, sc, netlist, corner, [Drive(p, k, sides[p], I_FIRST, ()) for p, k in keys],
               C_MAX * vdd / I_FIRST * 1e9, run_dir, "first")
    first = {key: _cap(I_FIRST, e.on, vdd) for key, e in zip(keys, got)}
    current = {key: c * 1e-12 * vdd / (T_EDGE * 1e-9) for key, c in first.items()}
    # at the measuring current: never paused (the edge), then with one more pause a run, at
    # PAUSE_AT of the time the run before took from its last start to the far rail, up to
    # PAUSES; an edge whose last stretch took under MIN_STRETCH pauses no more, and leaves
    # the decks with that run as its result
    segments, runs, going = {key: () for key in keys}, {key: [] for key in keys}, list(keys)
    for n in range(PAUSES + 1):
        drives = [Drive(p, k, sides[p], current[(p, k)], segments[(p, k)]) for p, k in going]
        for key, e in zip(list(going), _run(cell, sc, netlist, corner, drives, 3 * T_EDGE, run_dir, f"pauses{n}")):
            runs[key].append(e)
            if e.last > MIN_STRETCH * T_EDGE:
                segments[key] += (PAUSE_AT * e.last,)
            else:
                going.remove(key)
        if not going:
            break
    seconds = time.perf_counter() - started
    return {p: _pin_charge(cell.name, p, corner, current, first, runs, seconds) for p in pins}


def _pin_charge(cell: str, pin: str, corner: str, current: dict, first: dict, runs: dict, seconds: float):
    """The PinCharge of one pin from its edges' currents, first-run caps and runs ((pin, edge) keyed)."""
    vdd, keys = CORNERS[corner].vdd, [(pin, k) for k in EDGES]
    settled = tuple(_cap(current[key], runs[key][-1].on, vdd) for key in keys)
    return PinCharge(cell, pin, corner, *settled, tuple(current[key] for key in keys),
                     tuple(_cap(current[key], runs[key][0].on, vdd) for key in keys),
                     tuple(first[key] for key in keys), tuple(runs[key][-1].pause_v for key in keys),
                     tuple(1 + len(runs[key]) for key in keys), seconds)


def run_folder(root: Path, corner: str, cell: str) -> Path:
    return Path(root) / corner / cell


def measure_pins(cells, netlists: dict, pairs, corners, root: Path, tables: dict) -> dict:
    """corner -> {(cell, pin) -> PinCharge} for every pair at every corner: one job a cell and
    corner, run in parallel threads (at most the CPUs this process may use), each in its own
    folder root/corner/cell. The cells with most devices x pins start first, so that the
    longest job does not start last."""
    by_name = {c.name: c for c in cells}
    pins = {}
    for c, p in pairs:
        pins.setdefault(c, []).append(p)
    size = {c: len(load(netlists[c]).devices) * len(ps) for c, ps in pins.items()}
    jobs = sorted(((corner, c) for corner in corners for c in pins), key=lambda j: (-size[j[1]], j))
    workers = max(1, min(len(jobs), len(os.sched_getaffinity(0))))
    with cf.ThreadPoolExecutor(workers) as ex:
        futs = {(corner, c): ex.submit(measure_cell, by_name[c], netlists[c], corner, run_folder(root, corner, c),
                                       tables.get(c), pins[c])
                for corner, c in jobs}
        out = {corner: {} for corner in corners}
        for (corner, c), f in futs.items():
            out[corner].update({(c, p): m for p, m in f.result().items()})
    return {corner: {k: out[corner][k] for k in pairs} for corner in corners}


# --- the Liberty side ------------------------------------------------------------------------
QUANTITIES = ("rise", "fall", "capacitance")
ATTRS = ("rise_capacitance", "fall_capacitance", "capacitance")     # the Liberty's, in that order


def liberty_input_pins(text: str) -> tuple:
    """(cell, pin) of every pin whose direction is input, read by views/liberty_read.py."""
    cells = lr.cells(lr.read_library(text))
    return tuple((c, p.args[0]) for c, g in cells.items() for p in g.children("pin")
                 if p.attr("direction") == "input")


def coverage(benched, unbenched, text: str) -> tuple:
    """(inputs of the Liberty neither benched nor announced as unbenched, benched or unbenched
    pins that are no input of the Liberty): both empty when the bench covers the Liberty."""
    lib, ours = set(liberty_input_pins(text)), set(benched) | set(unbenched)
    return tuple(sorted(lib - ours)), tuple(sorted(ours - lib))


def liberty_caps(text: str, pairs) -> dict:
    """(cell, pin) -> (rise_capacitance, fall_capacitance, capacitance) pF, read by
    views/liberty_read.py; a missing cell, pin or attribute is an error."""
    cells = lr.cells(lr.read_library(text))
    out = {}
    for c, p in pairs:
        if c not in cells:
            raise PinChargeError(f"{c}: not in the Liberty")
        pin = cells[c].one("pin", p)
        missing = [a for a in ATTRS if pin.attr(a) is None]
        if missing:
            raise PinChargeError(f"{c} {p}: no {', '.join(missing)} in the Liberty")
        out[(c, p)] = tuple(float(pin.attr(a)) for a in ATTRS)
    return out


def plant(text: str, cell: str, pin: str, rise: float, fall: float, capacitance: float = None) -> str:
    """The Liberty text with one pin's rise_capacitance, fall_capacitance and capacitance
    (by default their mean, as the writer writes it) replaced: a damaged copy for the referee
    to catch."""
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    block = text[start:end]
    k = block.index(f"pin ({pin})")
    close = block.index("}", k)
    values = {"capacitance": (rise + fall) / 2 if capacitance is None else capacitance,
              "rise_capacitance": rise, "fall_capacitance": fall}
    body, n = re.subn(r"(\n\s*)(capacitance|rise_capacitance|fall_capacitance) : [^;]*;",
                      lambda m: f"{m.group(1)}{m.group(2)} : {values[m.group(2)]:.6g};", block[k:close])
    if n != 3:
        raise PinChargeError(f"{cell} {pin}: {n} capacitance attributes, not 3")
    return text[:start] + block[:k] + body + block[close:] + text[end:]


# --- the comparison --------------------------------------------------------------------------
@dataclass(frozen=True)
class Comparison:
    cell: str
    pin: str
    corner: str
    measured: tuple       # (rise, fall) pF, this bench
    liberty: tuple        # (rise_capacitance, fall_capacitance, capacitance) pF, the Liberty

    @property
    def ratios(self) -> tuple:
        """Liberty / measured for QUANTITIES: rise, fall, and the capacitance attribute over
        the mean of the measured rise and fall (the writer's capacitance is their mean)."""
        rise, fall = self.measured
        return tuple(l / m for l, m in zip(self.liberty, (rise, fall, (rise + fall) / 2)))

    @property
    def outside(self) -> tuple:
        """The QUANTITIES whose ratio is off 1 by more than TOLERANCE."""
        return tuple(q for q, r in zip(QUANTITIES, self.ratios) if abs(r - 1) > TOLERANCE)

    @property
    def ok(self) -> bool:
        return not self.outside


@dataclass(frozen=True)
class Verdict:
    ok: bool
    failing: tuple        # ((cell, pin), ...) with a quantity outside the tolerance
    comparisons: tuple


def compare(measured: dict, liberty: dict, corner: str) -> list:
    """One Comparison per measured (cell, pin); measured: (cell, pin) -> PinCharge or (rise, fall)."""
    out = []
    for key, m in measured.items():
        got = (m.rise, m.fall) if isinstance(m, PinCharge) else tuple(m)
        out.append(Comparison(key[0], key[1], corner, got, tuple(liberty[key])))
    return out


def verdict(comparisons) -> Verdict:
    comparisons = tuple(comparisons)
    if not comparisons:
        raise PinChargeError("no pin compared")
    failing = tuple((c.cell, c.pin) for c in comparisons if not c.ok)
    return Verdict(not failing, failing, comparisons)


def check(liberty_text: str, measured: dict, corner: str) -> Verdict:
    """The verdict over every measured pin against the Liberty text."""
    return verdict(compare(measured, liberty_caps(liberty_text, list(measured)), corner))
