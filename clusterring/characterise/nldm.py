"""NLDM characterisation of one cell on its Magic-extracted netlist, with ngspice.

One deck per timing arc simulates the whole 7x7 table at once: seven input ramps (one
per slew), each driving seven instances (one per load), every instance on its own
supply so its energy can be read. Thresholds as the kit's Liberty: delays at 50 %,
transitions 20-80 %, input slews given 20-80 %.
"""
from dataclasses import dataclass, field
from pathlib import Path

from .bench import header, instance
from ..tech.spec import CORNERS
from .spice import log_path, ngspice

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)      # ns, as the kit's tables
LOADS_1X = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)          # pF at drive 1
LO, HI = 0.2, 0.8     # transitions and input slews: from LO x VDD to HI x VDD
MID = 0.5             # delays: from MID x VDD at the input to MID x VDD at the output
T_SETTLE = 0.2        # ns before the first edge
T_OUT = 8.0           # ns after an input ramp for the slowest output to settle


def loads(drive: int) -> tuple:
    return (LOADS_1X[0],) + tuple(round(v * drive, 6) for v in LOADS_1X[1:])


COS_20_80 = 0.40966      # (acos(-0.6) - acos(0.6)) / pi: the 20-80 % share of a raised-cosine edge
EDGE_POINTS = 12         # PWL segments of one edge


def ramp_time(slew: float) -> float:
    """Full 0-100 % time of the input edge whose 20-80 % time is `slew` (ns)."""
    return slew / COS_20_80


def edge_points(t0: float, slew: float, v0: float, v1: float) -> list:
    """A raised-cosine edge as PWL points: smooth, so ngspice's own step control copes
    (a linear ramp's corners make it give up with 'timestep too small')."""
    import math
    full = ramp_time(slew)
    return [(t0 + full * k / EDGE_POINTS, v0 + (v1 - v0) * (1 - math.cos(math.pi * k / EDGE_POINTS)) / 2)
            for k in range(EDGE_POINTS + 1)]


def pwl(t_r: float, t_f: float, slew: float, vdd: float) -> str:
    """Low, a rising edge at t_r, high, a falling edge at t_f (ns)."""
    pts = [(0.0, 0.0)] + edge_points(t_r, slew, 0.0, vdd) + edge_points(t_f, slew, vdd, 0.0)
    return "pwl(" + " ".join(f"{t:.6f}n {v:.6f}" for t, v in pts) + ")"


GROUPS = ((0, 1, 2), (3, 4), (5, 6))   # light to heavy loads: short windows and fine steps, or long and coarse
MAX_STEPS = (0.02, 0.02, 0.04)         # ns, largest .tran step (ngspice's largest step) of each group
FIRST = ((3.0, 0.01), (5.0, 0.02), (9.0, 0.04))   # slowest row: (window ns, step ns) per group, first guess
FIRST_FAST_LIGHT = (2.5, MIN_STEP := 0.005)       # fastest row, light loads: (window, step), first guess
MIN_WINDOW = 2.5      # ns: inner stack nodes settle after the output; the next edge must find them settled
POINTS_PER_EDGE = 8                    # steps over the fastest output edge: delays within 0.5 %, transitions 2 %


def step_for(group: int, fastest_edge: float) -> float:
    """The .tran step for a deck whose fastest output edge (20-80 %) takes `fastest_edge` ns."""
    return round(min(MAX_STEPS[group], max(MIN_STEP, fastest_edge / POINTS_PER_EDGE)), 4)


def fastest_edge(slowest_rows: list, n: int, slew: float) -> float:
    """The fastest output edge to expect in load group n at an input slew. Light loads:
    no slower than in the slowest row (a buffer's light output is fast whatever its input)
    and, for an inverting stage, no slower than a twentieth of the input edge (the output
    follows it, sharpened by the stage's gain). Heavier loads: the load sets the edge, a
    little faster with a fast input than in the slowest row."""
    t6 = min(r[f"{k}_transition"][j] for r in slowest_rows for k in ("rise", "fall") for j in GROUPS[n])
    return min(t6, ramp_time(slew) / 20) if n == 0 else 0.7 * t6


@dataclass
class ArcTables:
    """7x7 tables (rows: slew, columns: load) in ns and pJ, for one arc."""
    cell_rise: list = field(default_factory=list)
    cell_fall: list = field(default_factory=list)
    rise_transition: list = field(default_factory=list)
    fall_transition: list = field(default_factory=list)
    rise_power: list = field(default_factory=list)     # internal energy when the output rises
    fall_power: list = field(default_factory=list)

    KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def slew_deck(sc, arcs, corner, drive, i, group, t_out, step):
    """For every arc of a cell, one input ramp (slew index i) up and down, into one
    instance per load of `group`, each instance on its own supply."""
    vdd = CORNERS[corner].vdd
    slew = SLEWS[i]
    full = ramp_time(slew)
    t_r = T_SETTLE
    t_f = t_r + full + t_out
    t_end = t_f + full + t_out
    lines = [header(corner, f"NLDM {sc.name} slew {slew} ns loads {group}"), f".include {sc.path}"]
    meas = []
    for a, arc in enumerate(arcs):
        side = {p: ("vdd" if v else "vss") for p, v in arc.side}
        first, second = edges(arc)
        lines.append(f"Vin{a} in{a} 0 {pwl(t_r, t_f, slew, vdd)}")
        for j in group:
            k = f"{a}_{j}"
            nets = dict(side, **{arc.pin: f"in{a}", arc.out: f"o{k}", "VDD": f"vdd{k}", "NW": f"vdd{k}"})
            lines += [f"Vdd{k} vdd{k} 0 {vdd}", f"Cl{k} o{k} 0 {loads(drive)[j]}p", instance(sc, k, nets)]
            for edge, (inp, outp, t0, t1) in enumerate((("rise", first, t_r, t_f), ("fall", second, t_f, t_end))):
                lo, hi = (LO, HI) if outp == "rise" else (HI, LO)
                meas += [f".meas tran d{edge}_{k} trig v(in{a}) val={vdd * MID} {inp}=1 "
                         f"targ v(o{k}) val={vdd * MID} {outp}=1",
                         f".meas tran t{edge}_{k} trig v(o{k}) val={lo * vdd} {outp}=1 "
                         f"targ v(o{k}) val={hi * vdd} {outp}=1",
                         f".meas tran q{edge}_{k} integ i(vdd{k}) from={t0}n to={t1:.6f}n"]
    lines += [f".tran {step:.4f}n {t_end:.6f}n"] + meas + [".end"]
    return "\n".join(lines) + "\n"


def edges(arc):
    """Output edges after the input rises and after it falls."""
    return ("fall", "rise") if arc.inverting else ("rise", "fall")


def characterise_rows(sc, arcs, corner, drive, i, run_dir: Path, group=tuple(range(7)), t_out=T_OUT,
                      step=MIN_STEP) -> list:
    """Part of one row (slew index i, loads in `group`) of every table of every arc:
    [per arc: key -> {j: value}]."""
    name = f"nldm_{sc.name}_{corner}_s{i}_l{group[0]}_{step * 1000:g}ps"
    for attempt in range(4):
        deck = slew_deck(sc, arcs, corner, drive, i, group, t_out, step)
        try:
            m = ngspice(deck, run_dir, name)
        except RuntimeError:
            # should ngspice give up with 'timestep too small', a finer step goes through
            if "Timestep too small" not in log_path(run_dir, name).read_text():
                raise
            step *= 0.5
            continue
        if all(f"{x}{e}_{a}_{j}" in m for x in "dtq" for e in (0, 1) for a in range(len(arcs)) for j in group):
            break
        t_out *= 2       # an output had not settled in the window: give it room
    else:
        raise RuntimeError(f"{name}: no complete run (see its log)")
    vdd = CORNERS[corner].vdd
    out = []
    for a, arc in enumerate(arcs):
        rows = {key: {} for key in ArcTables.KEYS}
        for j in group:
            c = loads(drive)[j]
            for edge, outp in enumerate(edges(arc)):
                k = f"{a}_{j}"
                d, tr, q = m[f"d{edge}_{k}"], m[f"t{edge}_{k}"], m[f"q{edge}_{k}"]
                energy = -q * vdd * 1e12                         # pJ drawn from this instance's supply
                if outp == "rise":
                    energy -= c * vdd * vdd                      # the load's C V^2 is switching, not internal
                rows[f"cell_{outp}"][j] = d * 1e9
                rows[f"{outp}_transition"][j] = tr * 1e9
                rows[f"{outp}_power"][j] = energy
        out.append(rows)
    return out


def window(rows: list, group: tuple) -> float:
    """ns an output of the group needs after an input edge: delay plus three transitions
    (20-80 % to well within 1 % of the rail) in the slowest rows, with margin."""
    worst = max(r[f"cell_{k}"][j] + 3 * r[f"{k}_transition"][j] for r in rows for k in ("rise", "fall") for j in group)
    return round(1.2 * worst + 0.3, 2)


def plan(slowest: list, fastest_light: list, i: int):
    """(group, window, step) of the decks of slew row i. Windows: heavier loads take the
    slowest row's; light loads, whose outputs settle far sooner after a fast input, one
    interpolated in slew between the fastest and the slowest row."""
    out = []
    for n, g in enumerate(GROUPS):
        w = window(slowest, g)
        if n == 0:
            w0 = window(fastest_light, g)
            w = round(max(MIN_WINDOW, w0 + (w - w0) * (SLEWS[i] - SLEWS[0]) / (SLEWS[-1] - SLEWS[0])), 2)
        out.append((g, w, step_for(n, fastest_edge(slowest, n, SLEWS[i]))))
    return out


def first_jobs(corner: str):
    """The first decks: the slowest row, one per load group, and the fastest row's light
    loads, with guessed windows (a run whose outputs do not settle in time is repeated with
    twice the window). Their results size every other deck."""
    scale = 1.6 if corner == "slow" else 1.0
    last = len(SLEWS) - 1
    w, st = FIRST_FAST_LIGHT
    return [(last, g, round(w6 * scale, 2), st6) for g, (w6, st6) in zip(GROUPS, FIRST)] + \
        [(0, GROUPS[0], round(w * scale, 2), st)]


def jobs(first: list):
    """The decks still to run once the first ones are in: (slew index, group, window, step).
    first: [(slew index, group, step, per-arc rows)]. Groups of a first deck run again where
    their outputs proved faster than its step."""
    last = len(SLEWS) - 1
    n_arcs = len(first[0][3])
    slowest = [merge([f[3][a] for f in first if f[0] == last]) for a in range(n_arcs)]
    fastest_light = [merge([f[3][a] for f in first if f[0] == 0]) for a in range(n_arcs)]
    done = {(i, g): st for i, g, st, _ in first}
    out = []
    for i in range(last + 1):
        for g, w, st in plan(slowest, fastest_light, i):
            if (i, g) not in done or st < done[(i, g)]:
                out.append((i, g, w, st))
    return out


def kept(first: list, redo: list) -> dict:
    """slew index -> the first decks' results that no redo replaces."""
    again = {(i, g) for i, g, _, _ in redo}
    out = {}
    for i, g, _, rows in first:
        if (i, g) not in again:
            out.setdefault(i, []).append(rows)
    return out


def characterise_cell_arcs(sc, arcs, corner, drive, run_dir: Path) -> list:
    """ArcTables for every arc, the first decks first (they size the others)."""
    first = [(i, g, st, characterise_rows(sc, arcs, corner, drive, i, run_dir, g, w, st))
             for i, g, w, st in first_jobs(corner)]
    redo = jobs(first)
    parts = {i: [] for i in range(len(SLEWS))}
    for i, rows in kept(first, redo).items():
        parts[i] += rows
    for i, g, w, st in redo:
        parts[i].append(characterise_rows(sc, arcs, corner, drive, i, run_dir, g, w, st))
    return assemble(parts, len(arcs))


def assemble(parts: dict, n_arcs: int) -> list:
    """{slew index: [per-deck lists of per-arc rows]} -> [ArcTables per arc]."""
    return [tables([merge([deck[a] for deck in parts[i]]) for i in sorted(parts)]) for a in range(n_arcs)]


def merge(parts) -> dict:
    out = {key: {} for key in ArcTables.KEYS}
    for p in parts:
        for key in ArcTables.KEYS:
            out[key].update(p[key])
    return out


def tables(rows) -> ArcTables:
    t = ArcTables()
    for r in rows:
        for key in ArcTables.KEYS:
            getattr(t, key).append([r[key][j] for j in range(len(LOADS_1X))])
    return t


def pin_caps(sc, cell, arcs, corner, run_dir: Path) -> dict:
    """pin -> (rise_cap, fall_cap) in pF: the charge the input takes over an edge, /VDD,
    with the output lightly loaded and the input sensitised (Miller included)."""
    vdd = CORNERS[corner].vdd
    lines = [header(corner, f"pin capacitance {cell.name}"), f".include {sc.path}"]
    meas, seen = [], []
    t_r, t_f, t_end = T_SETTLE, T_SETTLE + 2.0, T_SETTLE + 4.0
    for arc in arcs:
        if arc.pin in seen:
            continue
        seen.append(arc.pin)
        n = len(seen)
        side = {p: ("vdd" if v else "vss") for p, v in arc.side}
        lines.append(f"Vp{n} p{n} 0 {pwl(t_r, t_f, SLEWS[1], vdd)}")
        nets = dict(side, **{arc.pin: f"p{n}"})
        for o in cell.outputs:
            nets[o] = f"po{n}_{o}"
            lines.append(f"Cp{n}_{o} po{n}_{o} 0 {LOADS_1X[0]}p")
        lines.append(instance(sc, f"p{n}", nets))
        meas += [f".meas tran qr{n} integ i(vp{n}) from={t_r}n to={t_f}n",
                 f".meas tran qf{n} integ i(vp{n}) from={t_f}n to={t_end}n"]
    lines += [f".tran {MIN_STEP}n {t_end}n"] + meas + [".end"]
    m = ngspice("\n".join(lines) + "\n", run_dir, f"cap_{cell.name}_{corner}")
    return {p: (abs(m[f"qr{n}"]) / vdd * 1e12, abs(m[f"qf{n}"]) / vdd * 1e12) for n, p in enumerate(seen, 1)}


AC_HZ = 1e6          # small-signal frequency of the diode's capacitance: far below its RC corner
BIAS_POINTS = 7      # pin voltages from 0 to VDD at which the diode's capacitance is taken


def diode_pin_caps(sc, cell, corner, run_dir: Path) -> dict:
    """The antenna cell's pin -> (rise_cap, fall_cap) in pF, on its extracted netlist (the
    dantenna and the pin's wiring capacitance): the charge a 0 -> VDD swing puts on the pin,
    / VDD, as pin_caps takes it for a gate. A junction's charge is its capacitance integrated
    over the voltage, so it is taken as the small-signal capacitance (AC, Im(I) / 2 pi f) at
    BIAS_POINTS pin voltages, averaged by the trapezoid rule; rise and fall are the same
    charge. (A transient of the kit's diode model takes minutes per edge in ngspice.)"""
    import math
    import re
    from .spice import diode_lib_line
    vdd = CORNERS[corner].vdd
    (pin,) = cell.inputs
    if pin not in sc.ports:
        raise RuntimeError(f"{sc.path}: the extracted {cell.name} has no port {pin}")
    lines = [header(corner, f"pin capacitance {cell.name}"), diode_lib_line(corner), f".include {sc.path}"]
    biases = [vdd * k / (BIAS_POINTS - 1) for k in range(BIAS_POINTS)]
    for k, v in enumerate(biases):
        lines += [f"Vp{k} p{k} 0 dc {v:.6f} ac 1", instance(sc, f"p{k}", {pin: f"p{k}"})]
    lines += [f".ac lin 1 {AC_HZ:g} {AC_HZ:g}", ".control", "run",
              "print " + " ".join(f"imag(i(vp{k}))" for k in range(BIAS_POINTS)), ".endc", ".end"]
    name = f"cap_{cell.name}_{corner}"
    ngspice("\n".join(lines) + "\n", run_dir, name)
    text = log_path(run_dir, name).read_text()
    got = {int(k): float(v) for k, v in re.findall(r"imag\(i\(vp(\d+)\)\)\s*=\s*([-+0-9.eE]+)", text)}
    if len(got) != BIAS_POINTS:
        raise RuntimeError(f"{cell.name} {corner}: the pin capacitance was not simulated at every bias")
    caps = [abs(got[k]) / (2 * math.pi * AC_HZ) for k in range(BIAS_POINTS)]
    mean = sum((a + b) / 2 for a, b in zip(caps, caps[1:])) / (BIAS_POINTS - 1)
    return {pin: (mean * 1e12, mean * 1e12)}


def leakage(sc, cell, table, corner, run_dir: Path) -> dict:
    """input bits -> leakage power in pW (VDD times the current from its own supply)."""
    vdd = CORNERS[corner].vdd
    lines = [header(corner, f"leakage {cell.name}"), f".include {sc.path}"]
    keys = sorted(table) if table else [()]
    for n, bits in enumerate(keys):
        nets = {p: ("vdd" if b else "vss") for p, b in zip(cell.inputs, bits)}
        nets.update({o: f"lo{n}_{o}" for o in cell.outputs})
        nets.update({"VDD": f"lv{n}", "NW": f"lv{n}"})
        lines += [f"Vl{n} lv{n} 0 {vdd}", instance(sc, f"l{n}", nets)]
    lines += [".control", "op", "print " + " ".join(f"i(vl{n})" for n in range(len(keys))), ".endc", ".end"]
    name = f"leak_{cell.name}_{corner}"
    ngspice("\n".join(lines) + "\n", run_dir, name)
    import re
    text = log_path(run_dir, name).read_text()
    cur = {int(a): float(b) for a, b in re.findall(r"i\(vl(\d+)\)\s*=\s*([-+0-9.eE]+)", text)}
    if len(cur) != len(keys):
        raise RuntimeError(f"{cell.name} {corner}: leakage not simulated for every state")
    return {bits: abs(cur[n]) * vdd * 1e12 for n, bits in enumerate(keys)}
