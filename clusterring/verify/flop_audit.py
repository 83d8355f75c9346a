"""An independent measurement bench for five flip-flop figures of our Liberty.

The flip-flop cr_dfrbp_1 (positive edge, RESET_B an active-low asynchronous clear, outputs
Q and Q_N) on its Magic C-extracted netlist, with ngspice, against what the committed
Liberty files say at typ and slow. Nothing here comes from the characteriser but its
ngspice runner (characterise/spice.py): the decks, stimuli, measurements and bisections are
this file's own, and the Liberty is read with the generic reader views/liberty_read.py (which
the characteriser does not use).

1. hold_rising of D: at every point of the rise and fall tables the flop holds the opposite
   of the value to capture, D moves to the new value long before the clock edge, CLK rises,
   and D moves back at (CLK 50 % + the table's hold). Is that a good capture: Q at the new
   value with a CLK->Q at most PUSH_OUT x the CLK->Q with D quiet? Then the true hold by
   bisection: the earliest return of D that gives a good capture. `hold_gate` runs only the
   first question at every point (CI's check of the committed Liberty).
2. CLK minimum pulse widths (edges FAST, 50 % to 50 %), low (the phase before the capturing
   edge) and high (the capturing pulse), capturing a 0 and capturing a 1, by the same
   capture and push-out criterion (and, as detail, by the captured value alone).
3. Internal energy of a toggling flop per toggle cycle (two clock cycles) on its own supply
   against the Liberty's internal_power entries for the same events.
4. RESET_B capacitance while the pin switches the flop: the charge its driver delivers over
   its edge / VDD, the flop holding 1 (falling edge, which clears it) and then the rising edge.
5. Both sides of every constraint table (D setup_rising and hold_rising, RESET_B
   recovery_rising and removal_rising) and pulse width (CLK high and low, RESET_B low), by the
   characteriser's definitions on this file's decks: at the Liberty's value the criterion
   holds (a good capture; removal: the clock edge ignored; RESET_B pulse: Q cleared), at the
   value less margin() it fails; then the bench's own limit by bisection. `entry_gate` runs
   the two probes of every entry (CI's check of the committed Liberty).

`python -m clusterring.verify.flop_audit` writes reports/flipflop_audit.md; `read_report`
reads its summary table back.
"""
from __future__ import annotations

import argparse
import hashlib
import math
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..characterise.spice import log_path, ngspice
from ..tech.spec import CORNERS, GATES
from ..views import liberty_read as lr

ROOT = Path(__file__).resolve().parents[2]
CELL = "cr_dfrbp_1"
NETLIST = Path("build/extract") / f"{CELL}_pex.spice"      # repo-relative
REPORT = Path("reports/flipflop_audit.md")
RUN = Path("build/flop_audit")
AUDIT_CORNERS = ("typ", "slow")
MAX_PARALLEL = 4                 # ngspice runs at once, each single-threaded (spice.prepare)


def liberty_path(corner: str) -> Path:
    return Path("views") / CORNERS[corner].liberty


# --- bench constants ------------------------------------------------------------------------------
COS_20_80 = (math.acos(-0.6) - math.acos(0.6)) / math.pi   # 20-80 % share of a raised-cosine edge
FAST = 0.0186          # ns (20-80 %): every edge not under test, and the pulse-width edges (as the
                       # characteriser's SLEWS[0], the first index of the Liberty's tables)
CAP_SLEW = 0.0966      # ns: the RESET_B edges of figure 4 (the characteriser's pin-capacitance slew)
SEGMENTS = 16          # PWL segments per raised-cosine edge (every corner a breakpoint for ngspice)
TIMING_LOAD = 0.004    # pF on Q and on Q_N in the hold and pulse-width benches
LIGHT_LOAD = 0.001     # pF on Q and on Q_N in the energy and capacitance benches (the table's first load)
SCALE = {"typ": 1.0, "slow": 1.6, "fast": 1.0}     # waiting times grow with the corner's delays
SETTLE = 1.0           # ns (typ) after the last edge before the outputs are read
LEAD = 1.0             # ns (typ): D at its new value this long before the earliest return the hold
                       # search tries, and the clock edge this long after D (pulse widths); also
                       # the pulse width of the pulse-width searches' push-out reference
PUSH_OUT = 1.10        # a CLK->Q up to this times the reference still counts as a good capture
RAIL = 0.10            # of VDD: an output read as a logic level must be this close to its rail
HOLD_SPAN = 0.6        # ns (typ): the hold search starts from [-span, +span] around the clock edge
STEPS = 12             # bisection steps after the bracket (hold: 1.2 ns / 4096 = 0.29 ps at typ)
WIDEN = 2              # times a bracket end that does not hold may be pushed out (by one span each)
MAX_STEP = 0.01        # ns: largest .tran step of the timing benches
FINE_STEP = 0.005      # ns, and FINE_SEGMENTS per edge: the benches of figure 5. At MAX_STEP and
FINE_SEGMENTS = 32     # SEGMENTS a setup limit (typ, fall, D 0.6408 ns, CLK 0.0186 ns) came out 0.2 ps
                       # later than at these; finer still moved it by under 0.05 ps
FINE_SETTLE = 0.5      # ns (typ) after the last edge in those benches: a good capture's clk->Q is at most
                       # 1.1 x 0.53 ns from CLK 50 %, and the read is at least 0.5 ns past CLK's edge end
ENERGY_STEP = 0.005    # ns: of the energy and charge benches
PERIOD = 2.0           # ns (typ): clock period of the toggle bench
TOGGLE_CYCLES = 3      # toggle cycles simulated; the last full one is measured
TAIL = 0.02            # ns simulated past the last reading (a reading at the very end may be lost)
ENERGY_TOL = 0.02      # the Liberty's energy and capacitance may be this far below the measured


# --- stimuli --------------------------------------------------------------------------------------
def full_time(slew: float) -> float:
    """0-100 % time of a raised-cosine edge whose 20-80 % time is `slew`."""
    return slew / COS_20_80


def pwl(start: int, edges, vdd: float, segments: int = SEGMENTS) -> str:
    """A logic level `start` toggled by each edge (t50 ns, slew ns), every edge a raised cosine
    of `segments` pieces centred on its 50 % crossing."""
    pts, level = [(0.0, start * vdd)], start
    for t50, slew in sorted(edges):
        full = full_time(slew)
        t0 = t50 - full / 2
        if t0 <= pts[-1][0] + 1e-6:
            raise ValueError(f"edge at {t50:.4f} ns overlaps the one before")
        for k in range(segments + 1):
            frac = (1 - math.cos(math.pi * k / segments)) / 2
            pts.append((t0 + full * k / segments, vdd * (level + (1 - 2 * level) * frac)))
        level = 1 - level
    return "pwl(" + " ".join(f"{t:.6f}n {v:.6f}" for t, v in pts) + ")"


# --- the cell --------------------------------------------------------------------------------------
PINS = ("D", "CLK", "RESET_B", "Q", "Q_N")


def ports(netlist: Path) -> list:
    """The subckt's port order, after checking its bulks: every nmos on the substrate (Magic's
    global `sub`) or VSS, every pmos on a supply port (NW or VDD). The cell is tapless: the
    benches tie `sub` to ground and NW to the flop's supply."""
    text = Path(netlist).read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"{netlist}: no .subckt {CELL}")
    order = m.group(1).split()
    missing = set(PINS + ("VDD", "VSS")) - set(order)
    extra = set(order) - set(PINS + ("VDD", "VSS", "NW"))
    if missing or extra:
        raise ValueError(f"{netlist}: ports {order}: missing {sorted(missing)}, unknown {sorted(extra)}")
    devices = 0
    for line in text.splitlines():
        f = line.split()
        if len(f) > 5 and f[0][:1] in "Xx" and f[5].startswith("sg13_lv"):
            devices += 1
            ok = (f[5] == "sg13_lv_nmos" and f[4] in ("sub", "VSS")) or \
                 (f[5] == "sg13_lv_pmos" and f[4] in ("NW", "VDD") and f[4] in order)
            if not ok:
                raise ValueError(f"{netlist}: {f[0]} ({f[5]}) has bulk {f[4]}, which no bench drives")
    if not devices:
        raise ValueError(f"{netlist}: no devices")
    return order


class Deck:
    """One ngspice deck: the corner's models, the cell, sources, instances, measurements."""

    def __init__(self, corner: str, title: str, netlist: Path):
        c = CORNERS[corner]
        self.vdd = c.vdd
        self.order = ports(netlist)
        self.lines = [f"* {title} ({corner})", f".lib cornerMOSlv.lib {c.model}", f".temp {c.temp_c}",
                      f".include {Path(netlist).resolve()}", ".global sub", "Vsub sub 0 0", f"Vdd vdd 0 {c.vdd}", "Vss vss 0 0"]
        self.meas = []

    def source(self, node: str, start: int, edges=(), segments: int = SEGMENTS):
        self.lines.append(f"V{node} {node} 0 " + (pwl(start, edges, self.vdd, segments) if edges
                                                   else f"{start * self.vdd}"))

    def flop(self, k: str, d: str, clk: str, rb: str, load_pf: float, own_supply=False):
        """Instance k with outputs q<k>, qn<k>, each loaded with load_pf; NW tied to its supply."""
        sup = "vdd"
        if own_supply:
            sup = f"vdd{k}"
            self.lines.append(f"Vdd{k} {sup} 0 {self.vdd}")
        nets = {"VSS": "vss", "VDD": sup, "NW": sup, "D": d, "CLK": clk, "RESET_B": rb,
                "Q": f"q{k}", "Q_N": f"qn{k}"}
        self.lines += [f"Cq{k} q{k} 0 {load_pf}p", f"Cqn{k} qn{k} 0 {load_pf}p",
                       f"X{k} " + " ".join(nets[p] for p in self.order) + f" {CELL}"]

    def clk_to_q(self, name: str, clk: str, q: str, after: float, q_edge: str):
        h = self.vdd / 2
        self.meas.append(f".meas tran {name} trig v({clk}) val={h} td={after:.6f}n rise=1 "
                         f"targ v({q}) val={h} td={after:.6f}n {q_edge}=1")

    def find(self, name: str, node: str, at: float):
        self.meas.append(f".meas tran {name} find v({node}) at={at:.6f}n")

    def text(self, end: float, step: float) -> str:
        return "\n".join(self.lines + [f".tran {step:.4f}n {end:.6f}n 0 {step:.4f}n"] + self.meas
                         + [".end"]) + "\n"


def run(deck: Deck, end: float, step: float, run_dir: Path, name: str) -> dict:
    """The deck through ngspice; a halved step (at most twice) if ngspice gives up on it."""
    for _ in range(3):
        try:
            return ngspice(deck.text(end, step), run_dir, name)
        except RuntimeError:
            log = log_path(run_dir, name)
            if not log.exists() or "timestep too small" not in log.read_text().lower():
                raise
            step /= 2
    raise RuntimeError(f"{run_dir / name}: ngspice gives up at every step")


def level_ok(v, want: int, vdd: float) -> bool:
    return v is not None and abs(v - want * vdd) <= RAIL * vdd


class Memo:
    """Probes by what they simulate: (corner, the point's `where`, offset, netlist), each
    simulated once, in a run folder of its own (a count under a lock names it). A planted copy
    of the Liberty differs in one value: the gate run on it simulates that value alone. Every
    probe one Memo wraps gives the same result for the same key (entry_probe of a hold entry
    is hold_probe of its point), so the hold gate and the entry gate share their runs."""

    def __init__(self):
        self.done, self.runs = {}, 0
        self.lock = threading.Lock()

    def __call__(self, fn):
        def probe(corner, pt, offset, netlist, run_dir, name):
            key = (corner, pt.where, offset, str(netlist))
            with self.lock:
                if key in self.done:
                    return self.done[key]
                self.runs += 1
                n = self.runs
            r = fn(corner, pt, offset, netlist, Path(run_dir) / f"{name}_{n}", name)
            with self.lock:
                return self.done.setdefault(key, r)
        return probe


MEMO = Memo()          # the tests' memo: one per process, shared by the test files


# --- figure 1: hold ------------------------------------------------------------------------------
@dataclass(frozen=True)
class HoldPoint:
    edge: str            # "rise" | "fall": the table, named by D's edge back after the clock
    d_slew: float        # ns
    clk_slew: float      # ns
    liberty: float       # ns: the table's hold

    @property
    def where(self) -> tuple:
        """What a probe of this point simulates, less the offset (the probes' memo key)."""
        return ("hold", self.edge, self.d_slew, self.clk_slew)

    @property
    def new(self) -> int:
        """The value the clock edge must capture (D's level before it moves back)."""
        return 0 if self.edge == "rise" else 1


def hold_probe(corner: str, pt: HoldPoint, offset, netlist: Path, run_dir: Path, name: str) -> dict:
    """One probe: Q held at 1 - new; D to `new` (LEAD + HOLD_SPAN) x SCALE before the edge; CLK
    rises at the point's slew; D back at CLK 50 % + offset (ns), or never (offset None: the
    quiet reference). Returns {captured, clk_q (s, or None), q, qn (V)}."""
    s, vdd = SCALE[corner], CORNERS[corner].vdd
    fd, fc, ff = full_time(pt.d_slew), full_time(pt.clk_slew), full_time(FAST)
    held = 1 - pt.new
    deck = Deck(corner, f"hold {pt.edge} D {pt.d_slew} CLK {pt.clk_slew} offset {offset}", netlist)
    clk, ready = [], 0.35
    if held:                                  # a fast clock pulse loads the 1
        clk += [(0.3, FAST), (0.3 + 0.4 * s, FAST)]
        ready = 0.3 + 0.7 * s
    # D's first edge: LEAD before the earliest return the search tries (-HOLD_SPAN)
    t_new = ready + fd / 2 + ff
    t_clk = t_new + fd + fc / 2 + (LEAD + HOLD_SPAN) * s
    clk.append((t_clk, pt.clk_slew))
    d = [(t_new, pt.d_slew)]
    if offset is not None:
        d.append((t_clk + offset, pt.d_slew))
    end = t_clk + max(offset or 0.0, 0.0) + fd / 2 + fc / 2 + SETTLE * s
    deck.source("rb", 0, [(0.1, FAST)])
    deck.source("clk", 0, clk)
    deck.source("d", held, d)
    deck.flop("0", "d", "clk", "rb", TIMING_LOAD)
    deck.clk_to_q("dq", "clk", "q0", t_clk - fc / 2, "rise" if pt.new else "fall")
    deck.find("fq", "q0", end)
    deck.find("fn", "qn0", end)
    deck.find("pq", "q0", t_clk - fc / 2)            # Q before the edge: the held value
    m = run(deck, end + TAIL, MAX_STEP, run_dir, name)
    if not level_ok(m.get("pq"), held, vdd):
        raise RuntimeError(f"{run_dir / name}: the flop does not hold {held} before the edge")
    captured = level_ok(m.get("fq"), pt.new, vdd) and level_ok(m.get("fn"), 1 - pt.new, vdd)
    return {"captured": captured, "clk_q": m.get("dq"), "q": m.get("fq"), "qn": m.get("fn")}


def good_capture(r: dict, ref: float) -> bool:
    return r["captured"] and r["clk_q"] is not None and r["clk_q"] <= PUSH_OUT * ref


def bisect(passes, lo: float, hi: float, widen: float = 0.0, steps: int = STEPS) -> float:
    """Smallest passing value by a count-bounded search. `lo` must fail (the caller has seen it
    fail); `hi` must pass, or is pushed out by `widen` at most WIDEN times. Then `steps`
    halvings; returns the passing end."""
    for _ in range(WIDEN + 1):
        if passes(hi):
            break
        if not widen:
            raise RuntimeError(f"the upper end {hi} ns of the search fails")
        lo, hi = hi, hi + widen
    else:
        raise RuntimeError(f"no passing value up to {hi} ns")
    for _ in range(steps):
        mid = (lo + hi) / 2
        if passes(mid):
            hi = mid
        else:
            lo = mid
    return hi


def at_liberty(corner: str, pt: HoldPoint, netlist: Path, run_dir: Path, probe=None) -> dict:
    """The quiet reference and D back at the table's hold: {point, ref (s), captured, clk_q,
    good, runs}. `probe` stands in for hold_probe (the tests' memo of it)."""
    probe = probe or hold_probe
    ref = probe(corner, pt, None, netlist, run_dir, "ref")
    if not ref["captured"] or ref["clk_q"] is None:
        raise RuntimeError(f"{run_dir}: the quiet reference does not capture {pt.new}")
    r = probe(corner, pt, pt.liberty, netlist, run_dir, "liberty")
    return {"point": pt, "ref": ref["clk_q"], "captured": r["captured"], "clk_q": r["clk_q"],
            "good": good_capture(r, ref["clk_q"]), "runs": 2}


def hold_job(corner: str, pt: HoldPoint, netlist: Path, run_dir: Path) -> dict:
    """at_liberty, and the true hold by bisection. The table's hold, simulated, is one end of
    the bracket (the upper when it gives a good capture, the lower when not), so the true
    hold lies above the table's exactly where the table's hold fails."""
    s = SCALE[corner]
    out = at_liberty(corner, pt, netlist, run_dir)
    n = [0]

    def passes(x):
        n[0] += 1
        return good_capture(hold_probe(corner, pt, x, netlist, run_dir, f"b{n[0]:02d}"), out["ref"])
    lo, hi = -HOLD_SPAN * s, HOLD_SPAN * s     # lo: D's pulse at the new value ends this long before the edge
    if out["good"]:
        if pt.liberty <= lo:
            raise RuntimeError(f"{run_dir}: the true hold is below {lo} ns (the bench does not reach)")
        hi = min(hi, pt.liberty)
    else:
        lo = max(lo, pt.liberty)
        hi = max(hi, lo + HOLD_SPAN * s)
    if lo == -HOLD_SPAN * s and passes(lo):
        raise RuntimeError(f"{run_dir}: the true hold is below {lo} ns (the bench does not reach)")
    out["true"] = bisect(passes, lo, hi, widen=HOLD_SPAN * s)
    out["runs"] += n[0]
    return out


def hold_gate(corner: str, lib: dict, netlist: Path, run_dir: Path, parallel: int = MAX_PARALLEL,
              probe=None) -> list:
    """at_liberty at every hold point of the Liberty `lib`, `parallel` runs at once."""
    jobs = [(pt, run_dir / f"hold_{pt.edge}_{n % 9}") for n, pt in enumerate(hold_points(lib))]
    with ThreadPoolExecutor(workers(parallel)) as pool:
        return list(pool.map(lambda j: at_liberty(corner, j[0], netlist, j[1], probe), jobs))


def hold_faults(rows: list) -> list:
    """One line per point of at_liberty results whose table hold is not a good capture."""
    out = []
    for r in rows:
        p = r["point"]
        where = f"{p.edge}_constraint D {p.d_slew:g} ns CLK {p.clk_slew:g} ns, hold {sig4(p.liberty * 1e3)} ps"
        if not r["captured"]:
            out.append(f"{where}: the edge captures {1 - p.new}, not {p.new}")
        elif not r["good"]:
            got = "no clk->Q" if r["clk_q"] is None else f"clk->Q {sig4(r['clk_q'] * 1e12)} ps"
            out.append(f"{where}: {got}, more than {PUSH_OUT:.2f} x the {sig4(r['ref'] * 1e12)} ps with D quiet")
    return out


def hold_check(corner: str, edge: str, d_slew: float, clk_slew: float, offsets: dict, netlist: Path,
               run_dir: Path, liberty: Path = None) -> dict:
    """One point of figure 1 on its own (the test re-simulates a report row with this):
    {name: (captured, good capture)} for each offset (ns; "liberty": the table's hold)."""
    lib = read_liberty(ROOT / (liberty or liberty_path(corner)))
    pt = next(p for p in hold_points(lib) if (p.edge, p.d_slew, p.clk_slew) == (edge, d_slew, clk_slew))
    ref = hold_probe(corner, pt, None, netlist, run_dir, "ref")["clk_q"]
    out = {}
    for name, x in offsets.items():
        r = hold_probe(corner, pt, pt.liberty if x == "liberty" else x, netlist, run_dir, f"check_{name}")
        out[name] = (r["captured"], good_capture(r, ref))
    return out


# --- figure 2: minimum pulse widths -------------------------------------------------------------
def pulse_probe(corner: str, kind: str, capture: int, width: float, netlist: Path, run_dir: Path,
                name: str) -> dict:
    """kind "low": the flop holds 1 - capture (a fast edge captured it with D there), D moves to
    `capture` while CLK is still high, CLK falls and rises `width` later (50 % to 50 %).
    kind "high": the flop holds 1 - capture, D = capture long before, CLK rises and falls
    `width` later. Edges FAST. {captured, clk_q (s)} of the rising edge under test."""
    s, vdd = SCALE[corner], CORNERS[corner].vdd
    ff = full_time(FAST)
    held = 1 - capture
    deck = Deck(corner, f"pulse {kind} capture {capture} width {width}", netlist)
    if kind == "low":
        t_a = 0.3                                 # captures `held` (loads a 1, or keeps the reset 0)
        t_d = t_a + 0.3 * s                       # D moves with CLK high: the master is shut
        t_fall = t_a + 0.7 * s
        t_rise = t_fall + width
        clk = [(t_a, FAST), (t_fall, FAST), (t_rise, FAST)]
        end = t_rise + ff / 2 + SETTLE * s
    else:
        clk = [(0.3, FAST), (0.3 + 0.4 * s, FAST)] if held else []
        t_d = 0.3 + 0.7 * s
        t_rise = t_d + LEAD * s
        clk += [(t_rise, FAST), (t_rise + width, FAST)]
        end = t_rise + width + ff / 2 + SETTLE * s
    deck.source("rb", 0, [(0.1, FAST)])
    deck.source("clk", 0, clk)
    deck.source("d", held, [(t_d, FAST)])
    deck.flop("0", "d", "clk", "rb", TIMING_LOAD)
    deck.clk_to_q("dq", "clk", "q0", t_rise - ff / 2, "rise" if capture else "fall")
    deck.find("fq", "q0", end)
    deck.find("fn", "qn0", end)
    deck.find("pq", "q0", t_rise - ff / 2)
    m = run(deck, end + TAIL, MAX_STEP, run_dir, name)
    if not level_ok(m.get("pq"), held, vdd):
        raise RuntimeError(f"{run_dir / name}: the flop does not hold {held} before the edge")
    captured = level_ok(m.get("fq"), capture, vdd) and level_ok(m.get("fn"), 1 - capture, vdd)
    return {"captured": captured, "clk_q": m.get("dq")}


def pulse_job(corner: str, kind: str, capture: int, netlist: Path, run_dir: Path) -> dict:
    s = SCALE[corner]
    ref = pulse_probe(corner, kind, capture, LEAD * s, netlist, run_dir, "ref")
    if not ref["captured"] or ref["clk_q"] is None:
        raise RuntimeError(f"{run_dir}: a {LEAD * s} ns pulse does not capture {capture}")
    shortest = full_time(FAST) + 0.002            # 50 %-50 % width of two edges touching
    n = [0]

    def probe(x, strict):
        n[0] += 1
        r = pulse_probe(corner, kind, capture, x, netlist, run_dir, f"{'p' if strict else 'v'}{n[0]:02d}")
        return good_capture(r, ref["clk_q"]) if strict else r["captured"]
    out = {"kind": kind, "capture": capture, "ref": ref["clk_q"]}
    for key, strict in (("width", True), ("value_only", False)):
        if probe(shortest, strict):               # not even the narrowest pulse fails
            out[key] = shortest
            continue
        out[key] = bisect(lambda x: probe(x, strict), shortest, LEAD * s)
    out["runs"] = n[0] + 1
    return out


# --- figure 5: every constraint table and pulse width, both sides --------------------------------
CONSTRAINED = {"setup": "D", "hold": "D", "recovery": "RESET_B", "removal": "RESET_B"}
CONSTRAINT_TABLES = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"),
                     ("recovery", "rise"), ("removal", "rise"))
PULSES = {"high": ("CLK", "min_pulse_width_high"), "low": ("CLK", "min_pulse_width_low"),
          "reset_low": ("RESET_B", "min_pulse_width_low")}
MARGIN = GATES.constraint_margin     # of |value|: the Liberty's value less this must fail the criterion ...
FLOOR = GATES.constraint_floor_ns    # ns: ... and less at least this much (see margin())
RESOLUTION = 0.0002    # ns: the searches of this figure stop at this bracket width
RESET_CLK = ("low", "high")    # the CLK level held through a RESET_B pulse
SEARCHED = ("setup", "recovery", "removal", "reset_low")   # the audit searches their limits here
# the Liberty entry types figure 5 re-simulates (in the names of unmet.liberty_entry_types)
ENTRY_TYPES = ("rise_constraint", "fall_constraint", "min_pulse_width_high", "min_pulse_width_low",
               "timing_type setup_rising", "timing_type hold_rising", "timing_type recovery_rising",
               "timing_type removal_rising")


@dataclass(frozen=True)
class Entry:
    """One value of the Liberty the gate simulates: a constraint table's entry (check, the
    constrained pin's edge, its slew, CLK's slew) or a pulse width (check high, low or
    reset_low; edge "" and both slews FAST)."""
    check: str           # setup | hold | recovery | removal | high | low | reset_low
    edge: str            # rise | fall: the constrained pin's edge; "" for a pulse width
    slew: float          # ns: the constrained pin's (D or RESET_B)
    clk_slew: float      # ns
    liberty: float       # ns: the Liberty's value

    @property
    def where(self) -> tuple:
        """What a probe of this entry simulates, less the offset (the probes' memo key)."""
        return (self.check, self.edge, self.slew, self.clk_slew)

    @property
    def name(self) -> str:
        if self.check in PULSES:
            return " ".join(PULSES[self.check])
        pin = CONSTRAINED[self.check]
        return (f"{pin} {self.check}_rising {self.edge}_constraint {pin} {self.slew:g} ns CLK "
                f"{self.clk_slew:g} ns")


def margin(value: float) -> float:
    """How far below the Liberty's value the criterion must fail: MARGIN x |value|, at least
    FLOOR. The Liberty is the characteriser's passing end of a 1 ps search, and this bench's
    limits of the setup and hold entries and of the pulse widths sit 0 to 1.14 ps below the
    Liberty's values (reports/flipflop_audit.md): FLOOR keeps the failing probe clear of that
    spread, so a value right to the characteriser's resolution passes both sides."""
    return max(MARGIN * abs(value), FLOOR)


def entries(lib: dict) -> list:
    """Every value the gate checks: each entry of each constraint table (index by the
    template's variables), then each pulse width."""
    out = []
    for check, edge in CONSTRAINT_TABLES:
        t = lib["constraint"][(check, edge)]
        want = {"constrained_pin_transition", "related_pin_transition"}
        if set(t.variables) != want:
            raise ValueError(f"{check} {edge} table over {t.variables}, expected {sorted(want)}")
        for i, x in enumerate(t.index[0]):
            for j, y in enumerate(t.index[1]):
                v = dict(zip(t.variables, (x, y)))
                out.append(Entry(check, edge, v["constrained_pin_transition"], v["related_pin_transition"],
                                 t.rows[i][j]))
    return out + [Entry(k, "", FAST, FAST, lib["mpw"][k]) for k in PULSES]


def edge_probe(corner: str, e: Entry, offset, netlist: Path, run_dir: Path, name: str) -> dict:
    """setup, recovery, removal: CLK rises at the entry's slew; the constrained edge (D to the
    value to capture, from the opposite one the flop holds; or RESET_B's release, the flop in
    reset and D = 1) has its 50 % `lead` before CLK's: lead = offset (setup, recovery) or
    -offset (removal: the release after the clock edge); offset None is the push-out
    reference, lead LEAD. {captured, clk_q, ignored: Q and Q_N within RAIL of their rails
    from the clock edge on, q_max, qn_min (V) over that time}. The flop is in reset from the
    DC operating point on (the settled state): recovery depends on what the flop did before
    its reset (typ, RESET_B and CLK 0.174 ns: clk->Q at a lead of -138.7 ps 344.5 ps from the
    DC state, 343.4 ps after a capture of 1 and 340.4 ps after a release without a clock edge,
    each then reset 0.9 ns before the release)."""
    s, vdd = SCALE[corner], CORNERS[corner].vdd
    fs, fc, ff = full_time(e.slew), full_time(e.clk_slew), full_time(FAST)
    lead = LEAD * s if offset is None else -offset if e.check == "removal" else offset
    new = 0 if (e.check, e.edge) == ("setup", "fall") else 1      # removal: 1 if the edge is taken
    held = 1 - new if e.check == "setup" else 0
    deck = Deck(corner, f"{e.check} {e.edge} {e.slew} CLK {e.clk_slew} offset {offset}", netlist)
    clk, ready = [], 0.35
    if held:                                  # a fast clock pulse loads the 1
        clk += [(0.3, FAST), (0.3 + 0.4 * s, FAST)]
        ready = 0.3 + 0.7 * s
    t_clk = ready + ff + max(fc / 2, lead + fs / 2)
    end = t_clk + max(fc / 2, -lead + fs / 2) + FINE_SETTLE * s
    clk.append((t_clk, e.clk_slew))
    if e.check == "setup":
        deck.source("rb", 0, [(0.1, FAST)])
        deck.source("d", held, [(t_clk - lead, e.slew)], FINE_SEGMENTS)
    else:
        deck.source("rb", 0, [(t_clk - lead, e.slew)], FINE_SEGMENTS)
        deck.source("d", 1)
    deck.source("clk", 0, clk, FINE_SEGMENTS)
    deck.flop("0", "d", "clk", "rb", TIMING_LOAD)
    t0 = t_clk - fc / 2
    deck.clk_to_q("dq", "clk", "q0", t0, "rise" if new else "fall")
    deck.find("fq", "q0", end)
    deck.find("fn", "qn0", end)
    deck.find("pq", "q0", min(t0, t_clk - lead - fs / 2))         # before either edge
    deck.meas += [f".meas tran xq max v(q0) from={t0:.6f}n to={end:.6f}n",
                  f".meas tran mn min v(qn0) from={t0:.6f}n to={end:.6f}n"]
    m = run(deck, end + TAIL, FINE_STEP, run_dir, name)
    if not level_ok(m.get("pq"), held, vdd):
        raise RuntimeError(f"{run_dir / name}: the flop does not hold {held} before the edges")
    if m.get("xq") is None or m.get("mn") is None:
        raise RuntimeError(f"{run_dir / name}: no extremes of Q and Q_N")
    captured = level_ok(m.get("fq"), new, vdd) and level_ok(m.get("fn"), 1 - new, vdd)
    ignored = m["xq"] <= RAIL * vdd and m["mn"] >= (1 - RAIL) * vdd
    return {"captured": captured, "clk_q": m.get("dq"), "ignored": ignored, "q_max": m["xq"], "qn_min": m["mn"]}


def reset_pulse_probe(corner: str, e: Entry, width: float, netlist: Path, run_dir: Path, name: str) -> dict:
    """Two flops holding 1 (a fast clock edge loaded it, D = 1 throughout), one with CLK back
    low, one with CLK left high; RESET_B falls and rises `width` later (FAST, 50 % to 50 %).
    {cleared: {CLK level: Q and Q_N at 0 and 1 at the end}}."""
    s, vdd = SCALE[corner], CORNERS[corner].vdd
    ff = full_time(FAST)
    t_r = 0.3 + 0.7 * s
    end = t_r + width + ff / 2 + FINE_SETTLE * s
    deck = Deck(corner, f"RESET_B pulse width {width}", netlist)
    deck.source("rb", 0, [(0.1, FAST), (t_r, FAST), (t_r + width, FAST)], FINE_SEGMENTS)
    deck.source("d", 1)
    for level in RESET_CLK:
        deck.source(f"c{level}", 0, [(0.3, FAST)] + ([(0.3 + 0.4 * s, FAST)] if level == "low" else []))
        deck.flop(level, "d", f"c{level}", "rb", TIMING_LOAD)
        deck.find(f"p{level}", f"q{level}", t_r - ff / 2)
        deck.find(f"q{level}", f"q{level}", end)
        deck.find(f"n{level}", f"qn{level}", end)
    m = run(deck, end + TAIL, FINE_STEP, run_dir, name)
    if not all(level_ok(m.get(f"p{level}"), 1, vdd) for level in RESET_CLK):
        raise RuntimeError(f"{run_dir / name}: a flop does not hold 1 before RESET_B falls")
    return {"cleared": {level: level_ok(m.get(f"q{level}"), 0, vdd) and level_ok(m.get(f"n{level}"), 1, vdd)
                        for level in RESET_CLK}}


def entry_probe(corner: str, e: Entry, offset, netlist: Path, run_dir: Path, name: str) -> dict:
    """The probe of e's kind at `offset` (ns: the constraint, or the pulse width; None: the
    push-out reference)."""
    if e.check == "hold":
        return hold_probe(corner, HoldPoint(e.edge, e.slew, e.clk_slew, e.liberty), offset, netlist, run_dir, name)
    if e.check in ("high", "low"):
        width = LEAD * SCALE[corner] if offset is None else offset
        return pulse_probe(corner, e.check, 1, width, netlist, run_dir, name)
    if e.check == "reset_low":
        return reset_pulse_probe(corner, e, offset, netlist, run_dir, name)
    return edge_probe(corner, e, offset, netlist, run_dir, name)


def meets(e: Entry, r: dict, ref, level=None) -> bool:
    """The criterion of e's kind: removal, the clock edge ignored; RESET_B pulse, Q cleared
    (at CLK level `level`, or at both); else a good capture (push-out against `ref`)."""
    if e.check == "removal":
        return r["ignored"]
    if e.check == "reset_low":
        return all(r["cleared"][x] for x in ((level,) if level else RESET_CLK))
    return good_capture(r, ref)


def shortest() -> float:
    """The narrowest pulse the bench makes: two FAST edges touching (pulse widths only)."""
    return full_time(FAST) + 0.002


def gate_entry(corner: str, e: Entry, netlist: Path, run_dir: Path, probe=None) -> dict:
    """The reference (a capture's), the Liberty's value and, where that meets the criterion,
    the value less margin() (below_value): {entry, ref, at, below (None when not run),
    below_value, runs}."""
    probe = probe or entry_probe
    ref, runs = None, 2
    if e.check not in ("removal", "reset_low"):
        runs += 1
        r = probe(corner, e, None, netlist, run_dir, "ref")
        if not r["captured"] or r["clk_q"] is None:
            raise RuntimeError(f"{run_dir}: {e.name}: the reference does not capture")
        ref = r["clk_q"]
    low = e.liberty - margin(e.liberty)
    if e.check in PULSES and low < shortest():
        raise RuntimeError(f"{e.name}: {low} ns is narrower than the bench's narrowest pulse")
    at = meets(e, probe(corner, e, e.liberty, netlist, run_dir, "liberty"), ref)
    below = meets(e, probe(corner, e, low, netlist, run_dir, "below"), ref) if at else None
    return {"entry": e, "ref": ref, "at": at, "below": below, "below_value": low, "runs": runs - (below is None)}


def entry_gate(corner: str, lib: dict, netlist: Path, run_dir: Path, parallel: int = MAX_PARALLEL,
               probe=None, only=None) -> list:
    """gate_entry of every entry of `lib` (or of those `only` keeps), `parallel` at once, each
    in its own run folder."""
    todo = [e for e in entries(lib) if only is None or only(e)]
    jobs = [(e, run_dir / f"{e.check}_{e.edge}_{n}") for n, e in enumerate(todo)]
    if not Path(netlist).exists():
        raise FileNotFoundError(netlist)
    with ThreadPoolExecutor(workers(parallel)) as pool:
        return list(pool.map(lambda j: gate_entry(corner, j[0], netlist, j[1], probe), jobs))


def entry_faults(rows: list) -> list:
    """One line per entry whose value fails the criterion (optimistic) or still meets it at
    the value less the margin (pessimistic by more than the margin)."""
    out = []
    for r in rows:
        e = r["entry"]
        where = f"{e.name}, {sig4(e.liberty * 1e3)} ps"
        if not r["at"]:
            out.append(f"{where}: {CRITERION[e.check]} fails at the Liberty's value (optimistic)")
        elif r["below"]:
            out.append(f"{where}: {CRITERION[e.check]} holds at {sig4(r['below_value'] * 1e3)} ps, the value "
                       f"less {sig4(margin(e.liberty) * 1e3)} ps (pessimistic by more than the margin)")
    return out


CRITERION = {"setup": "a good capture", "hold": "a good capture", "recovery": "a good capture",
             "high": "a good capture", "low": "a good capture", "removal": "the clock edge ignored",
             "reset_low": "Q cleared"}


def true_limit(ok, value: float, at: bool, below, low: float, floor=None) -> float:
    """The smallest offset x with ok(x) to RESOLUTION: a bisection from the bracket the gate
    saw ([low, value] when value passes and low fails), else stepped out by the margin at most
    WIDEN times (never below `floor`)."""
    step = value - low
    if not at:
        lo, hi = value, value + step
        for _ in range(WIDEN + 1):
            if ok(hi):
                break
            lo, hi = hi, hi + step
        else:
            raise RuntimeError(f"no passing value up to {hi} ns")
    elif below:
        hi = low
        for _ in range(WIDEN + 1):
            lo = hi - step if floor is None else max(hi - step, floor)
            if not ok(lo):
                break
            if lo == floor:
                return lo
            hi = lo
        else:
            raise RuntimeError(f"passing still at {hi} ns")
    else:
        lo, hi = low, value
    for _ in range(max(0, math.ceil(math.log2((hi - lo) / RESOLUTION)))):
        mid = (lo + hi) / 2
        if ok(mid):
            hi = mid
        else:
            lo = mid
    return hi


def entry_job(corner: str, e: Entry, netlist: Path, run_dir: Path) -> dict:
    """gate_entry, then the bench's own limit (for a RESET_B pulse, one per CLK level, the
    wider the limit) by true_limit."""
    memo = Memo()
    probe = memo(entry_probe)
    out = gate_entry(corner, e, netlist, run_dir, probe)
    floor = shortest() if e.check in PULSES else None
    levels = RESET_CLK if e.check == "reset_low" else (None,)
    out["levels"] = {}
    for level in levels:        # the probes the gate ran come from the memo
        def ok(x, level=level):
            return meets(e, probe(corner, e, x, netlist, run_dir, "s"), out["ref"], level)
        at = ok(e.liberty)
        below = ok(out["below_value"]) if at else None
        out["levels"][level] = true_limit(ok, e.liberty, at, below, out["below_value"], floor)
    out["true"] = max(out["levels"].values())
    out["runs"] = memo.runs
    return out


# --- figure 3: internal energy of a toggling flop ----------------------------------------------------
def toggle_probe(corner: str, netlist: Path, run_dir: Path, d_phase: float, name: str) -> dict:
    """The flop on its own supply, LIGHT_LOAD on Q and Q_N, CLK a square wave with FAST edges,
    D = NOT Q from an ideal source that moves d_phase x the period after each rising edge
    (no D pin charge comes from the flop's supply). The supply's energy over the last full
    toggle cycle, in windows from just before each event to just before the next, less the
    load charging: C_load VDD^2 for each output that rises (Q once, Q_N once)."""
    s, vdd = SCALE[corner], CORNERS[corner].vdd
    T = PERIOD * s
    ff = full_time(FAST)
    n = 2 * TOGGLE_CYCLES
    rises = [0.5 + k * T for k in range(n)]
    clk = [(t, FAST) for t in rises] + [(t + T / 2, FAST) for t in rises]
    d = [(t + d_phase * T, FAST) for t in rises]      # D starts at 1: the first edge captures 1
    deck = Deck(corner, f"toggling flop, D at {d_phase} of the period", netlist)
    deck.source("rb", 0, [(0.1, FAST)])
    deck.source("clk", 0, clk)
    deck.source("d", 1, d)
    deck.flop("t", "d", "clk", "rb", LIGHT_LOAD, own_supply=True)
    a = rises[n - 2]                                 # the last full toggle cycle: Q rises at `a`
    events = sorted([(a, "CLK rise, Q rises"), (a + T / 2, "CLK fall"), (a + T, "CLK rise, Q falls"),
                     (a + 3 * T / 2, "CLK fall"), (a + d_phase * T, "D falls"), (a + (1 + d_phase) * T, "D rises")])
    marks = [t - ff / 2 - 0.02 for t, _ in events] + [a + 2 * T - ff / 2 - 0.02]
    for k in range(len(events)):
        deck.meas.append(f".meas tran e{k} integ i(vddt) from={marks[k]:.6f}n to={marks[k + 1]:.6f}n")
    checks = ((a, 0), (a + T / 2, 1), (a + T, 1), (a + 3 * T / 2, 0))   # Q before each clock edge
    for k, (t, _) in enumerate(checks):
        deck.find(f"s{k}", "qt", t - ff / 2 - 0.02)
    m = run(deck, marks[-1] + TAIL, ENERGY_STEP, run_dir, name)
    for k, (_, want) in enumerate(checks):
        if not level_ok(m.get(f"s{k}"), want, vdd):
            raise RuntimeError(f"{run_dir}/{name}: Q does not toggle (s{k} = {m.get(f's{k}')})")
    load = LIGHT_LOAD * vdd * vdd                    # pJ (pF x V^2): C V^2 of one rising output
    rows = []
    for k, (_, label) in enumerate(events):
        w = -m[f"e{k}"] * vdd * 1e12                 # pJ drawn from the flop's supply
        rows.append((label, w, w - load if label.startswith("CLK rise") else w))
    return {"events": rows, "total": sum(r[2] for r in rows), "period": T, "d_phase": d_phase}


TOGGLE_D_PHASES = (0.25, 0.75)   # D moves with CLK high (as Q_N fed back would; the summary), or low


def toggle_job(corner: str, netlist: Path, run_dir: Path) -> dict:
    runs = [toggle_probe(corner, netlist, run_dir, ph, f"toggle_{n}") for n, ph in enumerate(TOGGLE_D_PHASES)]
    return {"main": runs[0], "variants": runs[1:], "total": runs[0]["total"], "runs": len(runs)}


# --- figure 4: RESET_B capacitance while it switches the flop ----------------------------------------
RESET_STATES = (   # (key, label, Q before the fall, CLK level, D level)
    ("switch", "holds 1, CLK low, D = 1", 1, 0, 1),
    ("switch_d0", "holds 1, CLK low, D = 0", 1, 0, 0),
    ("switch_clk_high", "holds 1, CLK high, D = 1", 1, 1, 1),
    ("quiet", "holds 0, CLK low, D = 0 (no output moves)", 0, 0, 0),
    ("dc", "in reset since the DC operating point, CLK low, D = 0: its first release", 0, 0, 0),
)


def reset_job(corner: str, netlist: Path, run_dir: Path) -> dict:
    """Each state its own instance and sources: reset released (fast), a fast clock pulse loads
    D's first value, D and CLK then set; RESET_B falls at CAP_SLEW (clearing a held 1) and
    rises again. Charge of the RESET_B source over each edge (from just before it to just
    before the next) / VDD. The state "dc" stays in reset from t = 0 and only rises (as the
    characteriser's rising edge does)."""
    s, vdd = SCALE[corner], CORNERS[corner].vdd
    fr = full_time(CAP_SLEW)
    t_fall, gap = 2.0 * s, 2.0 * s
    t_rise = t_fall + gap
    end = t_rise + gap
    deck = Deck(corner, "RESET_B charge", netlist)
    a, b, c = t_fall - fr / 2 - 0.05, t_rise - fr / 2 - 0.05, end - 0.05
    for k, (key, _, q, clk_level, d_level) in enumerate(RESET_STATES):
        if key == "dc":
            deck.source(f"rb{k}", 0, [(t_rise, CAP_SLEW)])
            deck.source(f"c{k}", 0)
            deck.source(f"d{k}", 0)
        else:
            deck.source(f"rb{k}", 0, [(0.1, FAST), (t_fall, CAP_SLEW), (t_rise, CAP_SLEW)])
            deck.source(f"c{k}", 0, [(0.3, FAST), (0.3 + 0.4 * s, FAST)] + ([(1.3 * s, FAST)] if clk_level else []))
            deck.source(f"d{k}", q, [(1.1 * s, FAST)] if d_level != q else [])
        deck.flop(str(k), f"d{k}", f"c{k}", f"rb{k}", LIGHT_LOAD)
        deck.meas += [f".meas tran qf{k} integ i(vrb{k}) from={a:.6f}n to={b:.6f}n",
                      f".meas tran qr{k} integ i(vrb{k}) from={b:.6f}n to={c:.6f}n"]
        deck.find(f"before{k}", f"q{k}", a)
        deck.find(f"after{k}", f"q{k}", b)
    m = run(deck, end, ENERGY_STEP, run_dir, "reset")
    out = {}
    for k, (key, label, q, _, _) in enumerate(RESET_STATES):
        if not level_ok(m.get(f"before{k}"), q, vdd) or not level_ok(m.get(f"after{k}"), 0, vdd):
            raise RuntimeError(f"{run_dir}/reset: state {label} not reached or not cleared")
        fall = None if key == "dc" else abs(m[f"qf{k}"]) / vdd * 1e15        # fF
        out[key] = (fall, abs(m[f"qr{k}"]) / vdd * 1e15)
    return {"caps": out, "runs": 1}


# --- the Liberty ----------------------------------------------------------------------------------
def read_liberty(path: Path) -> dict:
    return read_liberty_text(Path(path).read_text(), str(path))


def read_liberty_text(text: str, path: str = "Liberty") -> dict:
    """What the audit needs of the flop's Liberty: hold tables, pulse widths, internal power,
    RESET_B capacitances (ns, pJ, pF: the file's units, checked)."""
    lib = lr.read_library(text)
    units = (lib.attr("time_unit"), lib.attr("capacitive_load_unit"), lib.attr("voltage_unit"))
    if units != ("1ns", ("1", "pf"), "1V"):
        raise ValueError(f"{path}: units {units}, expected 1ns, (1,pf) and 1V")
    cell = lib.one("cell", CELL)
    pin = {p.args[0]: p for p in cell.children("pin")}
    out = {"hold": {}, "power": {}, "caps": {}}
    for t in pin["D"].children("timing"):
        if t.attr("timing_type") == "hold_rising" and t.attr("related_pin") == "CLK":
            for key in ("rise_constraint", "fall_constraint"):
                out["hold"][key.split("_")[0]] = lr.Table.of(t.one(key), lib)
    if set(out["hold"]) != {"rise", "fall"}:
        raise ValueError(f"{path}: {CELL}.D has no hold_rising rise and fall tables")
    out["constraint"] = constraint_tables(pin, lib, path)
    out["mpw"] = pulse_widths(pin, path)
    for name, p in pin.items():
        for ip in p.children("internal_power"):
            for key in ("rise_power", "fall_power"):
                for tg in ip.children(key):
                    out["power"][(name, ip.attr("related_pin", ""), key, ip.attr("when", ""))] = \
                        lr.Table.of(tg, lib)
    rb = pin["RESET_B"]
    out["caps"] = {k: float(rb.attrs[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance")}
    return out


def constraint_tables(pin: dict, lib, path: str) -> dict:
    """{(check, edge): Table} of every constraint group against CLK on D and RESET_B. The set
    must be CONSTRAINT_TABLES exactly: a table this audit does not simulate is an error."""
    out = {}
    for name, p in pin.items():
        for t in p.children("timing"):
            kind, related = t.attr("timing_type", ""), t.attr("related_pin")
            for key in ("rise_constraint", "fall_constraint"):
                for g in t.children(key):
                    check = kind.replace("_rising", "")
                    k = (check, key.split("_")[0])
                    if k not in CONSTRAINT_TABLES or k in out or kind != f"{check}_rising" \
                            or (name, related) != (CONSTRAINED[check], "CLK"):
                        raise ValueError(f"{path}: {CELL}.{name} {kind} {key} (related {related}) "
                                         "is not a table this audit simulates, or a second one")
                    out[k] = lr.Table.of(g, lib)
    missing = [f"{CONSTRAINED[c]} {c}_rising {e}_constraint" for c, e in CONSTRAINT_TABLES if (c, e) not in out]
    if missing:
        raise ValueError(f"{path}: {CELL} has no " + ", ".join(missing))
    return out


def pulse_widths(pin: dict, path: str) -> dict:
    """CLK min_pulse_width_high and _low, RESET_B min_pulse_width_low (ns); any other pulse
    width, or one of these missing, is an error."""
    got = {(name, k): float(v) for name, p in pin.items() for k, v in p.attrs.items()
           if k.startswith("min_pulse_width")}
    want = {("CLK", "min_pulse_width_high"): "high", ("CLK", "min_pulse_width_low"): "low",
            ("RESET_B", "min_pulse_width_low"): "reset_low"}
    if set(got) != set(want):
        raise ValueError(f"{path}: {CELL} pulse widths {sorted(got)}, expected {sorted(want)}")
    return {want[k]: v for k, v in got.items()}


def hold_points(lib: dict) -> list:
    """Every point of both hold tables, the slews taken from the template's variables (the
    hold entries of `entries`, rise then fall)."""
    return [HoldPoint(e.edge, e.slew, e.clk_slew, e.liberty) for e in entries(lib) if e.check == "hold"]


def toggle_liberty(lib: dict, slew: float, load: float) -> tuple:
    """The Liberty's energy for the toggle cycle's events at CLK slew and output load:
    [(entry, pJ)], and the entries that do not apply (their `when` is false while toggling)."""
    used, unused = [], []
    point = {"input_transition_time": slew, "total_output_net_capacitance": load}
    for (pin, related, key, when), t in sorted(lib["power"].items()):
        label = f"{pin} {key}" + (f" (related {related})" if related else "") + (f" when {when}" if when else "")
        if when and pin == "CLK" and when.replace(" ", "") == "(D&Q)|(!D&!Q)":
            unused.append(label)       # toggling, D is never Q at a clock edge
            continue
        if when:
            raise ValueError(f"internal_power {label}: a `when` this audit does not know")
        v = t.at(**{k: point[k] for k in t.variables})
        times = 2 if pin == "CLK" else 1          # CLK falls twice per toggle cycle; Q rises once, falls once
        if pin not in ("CLK", "Q", "Q_N", "D"):
            raise ValueError(f"internal_power on {pin}")
        used.append((label + (" x2" if times == 2 else ""), v * times))
    return used, unused


# --- verdicts and the report ------------------------------------------------------------------------
FIGURES = ("hold_bad_captures", "hold_optimism_max", "hold_optimism_min", "mpw_low_capture0",
           "mpw_low_capture1", "mpw_high_capture0", "mpw_high_capture1", "constraint_bad_entries",
           "mpw_reset_low", "toggle_energy", "reset_b_cap_fall", "reset_b_cap_rise")


def verdict(figure: str, measured: float, liberty) -> str:
    """'safe' or 'optimistic' for one summary row (as printed). hold_bad_captures: safe with
    a good capture at every point's table hold; hold_optimism_*: safe when it is not
    positive (the Liberty's hold at least the true one); constraint_bad_entries: safe when
    every setup, recovery and removal entry meets its criterion at its value; mpw_*: safe when
    the Liberty's width is at least the needed one;
    energy and capacitance: safe unless the Liberty is more than ENERGY_TOL below the measured."""
    if figure in ("hold_bad_captures", "constraint_bad_entries"):
        return "safe" if measured == 0 else "optimistic"
    if figure.startswith("hold_optimism"):
        return "safe" if measured <= 0 else "optimistic"
    if figure.startswith("mpw_"):
        return "safe" if liberty >= measured else "optimistic"
    if figure in ("toggle_energy", "reset_b_cap_fall", "reset_b_cap_rise"):
        return "safe" if liberty >= measured * (1 - ENERGY_TOL) else "optimistic"
    raise ValueError(f"unknown figure {figure}")


def sig4(x: float) -> str:
    """4 significant digits, fixed point."""
    if x == 0:
        return "0.000"
    for _ in range(2):
        digits = 3 - math.floor(math.log10(abs(x)))
        r = round(x, digits)
        if r == 0 or 3 - math.floor(math.log10(abs(r))) == digits:
            break
        x = r
    return f"{r:.{max(digits, 0)}f}"


def num(x) -> str:
    return str(x) if isinstance(x, int) else sig4(x)


def _sha(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def _digest(lib: dict) -> str:
    """Of the values this audit read from a Liberty file (other cells and lines leave it alone)."""
    return hashlib.sha256(repr(lib).encode()).hexdigest()[:16]


def _cell(text: str) -> str:
    return text.replace("|", "\\|")


def summary_rows(corner: str, res: dict, lib: dict) -> list:
    """[(figure, measured, liberty or None, unit)] as printed (rounded to 4 digits)."""
    holds = res["hold"]
    opt = [(h["true"] - h["point"].liberty) * 1e3 for h in holds]
    rows = [("hold_bad_captures", sum(1 for h in holds if not h["good"]), len(holds), "points"),
            ("hold_optimism_max", max(opt), None, "ps"), ("hold_optimism_min", min(opt), None, "ps")]
    for p in res["pulse"]:
        rows.append((f"mpw_{p['kind']}_capture{p['capture']}", p["width"] * 1e3, lib["mpw"][p["kind"]] * 1e3, "ps"))
    searched = [r for r in res["entry"] if r["entry"].check in SEARCHED and r["entry"].check not in PULSES]
    reset = next(r for r in res["entry"] if r["entry"].check == "reset_low")
    rows += [("constraint_bad_entries", sum(1 for r in searched if not r["at"]), len(searched), "entries"),
             ("mpw_reset_low", reset["true"] * 1e3, lib["mpw"]["reset_low"] * 1e3, "ps")]
    rows.append(("toggle_energy", res["toggle"]["total"], res["toggle_liberty"], "pJ"))
    fall, rise = res["reset"]["caps"]["switch"]
    rows += [("reset_b_cap_fall", fall, lib["caps"]["fall_capacitance"] * 1e3, "fF"),
             ("reset_b_cap_rise", rise, lib["caps"]["rise_capacitance"] * 1e3, "fF")]
    out = []
    for fig, m, l, unit in rows:
        m = m if isinstance(m, int) else float(sig4(m))
        l = l if l is None or isinstance(l, int) else float(sig4(l))
        out.append((fig, m, l, unit))
    return out


METHOD = f"""\
The flip-flop {CELL} on its Magic C-extracted netlist (`{NETLIST.as_posix()}`), one instance per
ngspice deck (single-threaded; largest time step {MAX_STEP} ns in the timing benches,
{ENERGY_STEP} ns in the energy and charge benches), the kit's models (cornerMOSlv.lib; typ =
mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C), the substrate and NWell tied to VSS and to
the flop's VDD (the cell is tapless). Every input edge is a raised cosine whose 20-80 % time
is the slew ({SEGMENTS} PWL segments); times are taken at 50 % of VDD, and an output is at a
logic level when within {RAIL * 100:g} % of its rail after settling ({SETTLE:g} ns at typ, x{SCALE['slow']:g}
at slow). Edges not under test, and both edges of the pulse-width benches, are {FAST} ns
(the characteriser's fastest slew). Q and Q_N carry {TIMING_LOAD * 1e3:g} fF each in the timing
benches and {LIGHT_LOAD * 1e3:g} fF in the energy and charge benches. A good capture: Q and Q_N at
the new value with a CLK->Q at most {PUSH_OUT:.2f} x the CLK->Q of the same edge with D quiet
(hold) or after a {LEAD:g} ns pulse (pulse widths; the "value only" column drops the
push-out condition). Searches are bisections of {STEPS} steps after a bracket whose ends
are simulated (hold: -{HOLD_SPAN:g} ns to the Liberty's hold where that gives a good capture,
else from the Liberty's hold to +{HOLD_SPAN:g} ns, at typ, x{SCALE['slow']:g} at slow, so at most 0.3 ps
and 0.5 ps resolution; pulse widths: two touching edges to {LEAD:g} ns, 0.23 ps and 0.38 ps).

Hold: the flop holds the opposite of the value to capture, D reaches that value at least
{LEAD + HOLD_SPAN:g} ns (typ) before the clock edge, CLK rises at the point's slew, and D goes back
at the point's slew at CLK 50 % + hold; rise_constraint is D rising back (capturing 0),
fall_constraint D falling back (capturing 1); index_1 and index_2 are taken by the
template's variables (constrained_pin_transition = D, related_pin_transition = CLK).
Optimism = true hold - Liberty hold: positive exactly where D back at the Liberty's hold
gives no good capture (the Liberty is optimistic there). Pulse width
low: a rising edge has captured the old value, D moves to the new value while CLK is
high, CLK falls and rises after the width; high: D long settled, CLK rises and falls after
the width.
Both sides: every entry of the D setup_rising and hold_rising tables and of the RESET_B
recovery_rising and removal_rising tables, and the three pulse widths, at the Liberty's value,
where the characteriser's criterion must hold, and at the value less {MARGIN * 100:g} % of |value| but
at least {FLOOR * 1e3:g} ps, where it must fail. Setup: the flop holds the opposite of the value to
capture and D moves to it, at the entry's slew, its 50 % the setup before CLK's; recovery: the
flop in reset with D = 1, RESET_B released the recovery before CLK; both a good capture
against a lead of {LEAD:g} ns (x{SCALE['slow']:g} at slow). Removal: the flop in reset with D = 1, RESET_B
released the removal after CLK; the edge must be ignored (Q within {RAIL * 100:g} % of VSS and Q_N of
VDD from the clock edge on). RESET_B pulse: the flop holding 1 with CLK low and with CLK high,
RESET_B low for the width ({FAST} ns edges); both must be cleared. Hold and the CLK widths
(capturing 1, as the characteriser does) as above. These setup, recovery, removal and RESET_B
benches step at most {FINE_STEP} ns with {FINE_SEGMENTS} PWL segments per edge and read the outputs
{FINE_SETTLE:g} ns (typ) after the last edge; their limits are
bisections to {RESOLUTION * 1e3:g} ps from the two values just simulated (stepped out by the margin when
the value fails or the value less the margin holds); for hold and the CLK widths the limit is
the search above. Energy: the flop on its own supply, toggling (Q rises once and falls once in
two clock periods of {PERIOD:g} ns at typ, x{SCALE['slow']:g} at slow), D = NOT Q from an ideal source
moving a quarter period after each rising edge (CLK high, where Q_N fed back would move
it; the D pin's charge is not the flop's supply); the supply's energy over the last
toggle cycle less C_load x VDD^2 for each output that rises (Q once, Q_N once): the
characteriser's convention, which takes the rising output's C V^2 off an edge's supply
energy. The Liberty sum is every internal_power entry that applies to those events at
CLK slew {FAST} ns and {LIGHT_LOAD * 1e3:g} fF (an entry whose `when` is false while toggling is
left out). RESET_B: the charge of its source over an edge of {CAP_SLEW} ns (the
characteriser's pin-capacitance slew; from just before the edge to just before the next
one) / VDD, the flop holding 1 with CLK low and D = 1 in the summary, other states below.
Verdict: safe when the Liberty's hold gives a good capture at every point (hold_bad_captures
0, optimism not positive; hold_optimism_min positive means every point is optimistic), every
setup, recovery and removal entry meets its criterion (constraint_bad_entries 0), its pulse
widths at least the needed ones, its energy and capacitance not below the measured by more
than {ENERGY_TOL * 100:g} %; decided on the numbers as printed (4 significant digits)."""


def render(results: dict, libs: dict, netlist: Path) -> str:
    out = ["# Flip-flop audit: cr_dfrbp_1 against the Liberty", "",
           "(generated by `python -m clusterring.verify.flop_audit`; do not edit)", "", METHOD, ""]
    out.append(f"Inputs: `{NETLIST.as_posix()}` sha256 {_sha(netlist)} (first 16 hex); " + "; ".join(
        f"`{liberty_path(c).as_posix()}` {_digest(libs[c])} (digest of the values read)" for c in results) + ".")
    out += ["", "## Summary", "", "| corner | figure | measured | liberty | unit | verdict |",
            "|---|---|---|---|---|---|"]
    for corner, res in results.items():
        for fig, m, l, unit in summary_rows(corner, res, libs[corner]):
            out.append(f"| {corner} | {fig} | {num(m)} | {'-' if l is None else num(l)} | {unit} | "
                       f"{verdict(fig, m, l)} |")
    out += ["", "## Hold of D (hold_rising), per point", "",
            "| corner | table | D slew (ns) | CLK slew (ns) | liberty hold (ps) | capture at liberty hold | "
            "CLK->Q, D quiet (ps) | true hold (ps) | optimism (ps) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for corner, res in results.items():
        for h in res["hold"]:
            p = h["point"]
            got = "good" if h["good"] else "pushed out" if h["captured"] else "wrong value"
            out.append(f"| {corner} | {p.edge}_constraint | {p.d_slew:g} | {p.clk_slew:g} | {sig4(p.liberty * 1e3)} | "
                       f"{got} | {sig4(h['ref'] * 1e12)} | {sig4(h['true'] * 1e3)} | "
                       f"{sig4((h['true'] - p.liberty) * 1e3)} |")
    out += ["", "## CLK minimum pulse widths", "",
            "| corner | pulse | capture | needed, capture and push-out (ps) | needed, value only (ps) | "
            "CLK->Q after a long pulse (ps) | liberty (ps) |", "|---|---|---|---|---|---|---|"]
    for corner, res in results.items():
        for p in res["pulse"]:
            out.append(f"| {corner} | {p['kind']} | {p['capture']} | {sig4(p['width'] * 1e3)} | "
                       f"{sig4(p['value_only'] * 1e3)} | {sig4(p['ref'] * 1e12)} | "
                       f"{sig4(libs[corner]['mpw'][p['kind']] * 1e3)} |")
    out += ["", "## Constraint tables and pulse widths, both sides", "", ENTRY_HEAD, "|---" * 8 + "|"]
    for corner, res in results.items():
        for r in res["entry"]:
            e, limit = r["entry"], entry_limit(r, res)
            there = "-" if r["below"] is None else HOLDS[r["below"]]
            out.append(f"| {corner} | {e.name} | {sig4(e.liberty * 1e3)} | {HOLDS[r['at']]} | "
                       f"{sig4(r['below_value'] * 1e3)} | {there} | {sig4(limit * 1e3)} | "
                       f"{sig4((e.liberty - limit) * 1e3)} |")
    out += ["", "RESET_B low pulse, needed at each CLK level (the Liberty's is the wider):", "",
            LEVEL_HEAD, "|---|---|---|"]
    for corner, res in results.items():
        levels = next(r for r in res["entry"] if r["entry"].check == "reset_low")["levels"]
        out += [f"| {corner} | {level} | {sig4(levels[level] * 1e3)} |" for level in RESET_CLK]
    out += ["", "## Internal energy per toggle cycle, by event (pJ)", "",
            "Each window runs from just before its event to just before the next one.", "",
            "| corner | D moves at | event | supply energy | internal (load C V^2 taken off) |",
            "|---|---|---|---|---|"]
    for corner, res in results.items():
        for t in [res["toggle"]["main"]] + res["toggle"]["variants"]:
            when = f"{t['d_phase']:g} T ({'CLK high' if t['d_phase'] < 0.5 else 'CLK low'})"
            for label, w, i in t["events"]:
                out.append(f"| {corner} | {when} | {label} | {sig4(w)} | {sig4(i)} |")
            out.append(f"| {corner} | {when} | whole toggle cycle ({sig4(2 * t['period'])} ns) | "
                       f"{sig4(sum(e[1] for e in t['events']))} | {sig4(t['total'])} |")
    out += ["", "Liberty entries summed for the toggle cycle (pJ, at the bench's CLK slew and load):", "",
            "| corner | entry | energy |", "|---|---|---|"]
    for corner, res in results.items():
        for label, v in res["toggle_entries"]:
            out.append(f"| {corner} | {_cell(label)} | {sig4(v)} |")
        for label in res["toggle_unused"]:
            out.append(f"| {corner} | {_cell(label)} | not used: D is never Q at a clock edge of a toggling flop |")
        out.append(f"| {corner} | sum | {sig4(res['toggle_liberty'])} |")
    out += ["", "## RESET_B charge / VDD (fF)", "",
            "| corner | state | falling edge | rising edge | liberty fall_capacitance | liberty rise_capacitance | "
            "liberty capacitance |", "|---|---|---|---|---|---|---|"]
    for corner, res in results.items():
        c = libs[corner]["caps"]
        for key, label, *_ in RESET_STATES:
            f, r = res["reset"]["caps"][key]
            out.append(f"| {corner} | {label} | {'-' if f is None else sig4(f)} | {sig4(r)} | "
                       f"{sig4(c['fall_capacitance'] * 1e3)} | {sig4(c['rise_capacitance'] * 1e3)} | "
                       f"{sig4(c['capacitance'] * 1e3)} |")
    return "\n".join(out) + "\n"


ENTRY_HEAD = ("| corner | entry | liberty (ps) | criterion at liberty | liberty less margin (ps) | criterion there | "
              "bench limit (ps) | liberty - limit (ps) |")
HOLDS = {True: "holds", False: "fails"}


def entry_limit(r: dict, res: dict) -> float:
    """The bench's limit of one entry (ns): its own search, or for a hold entry the hold
    search's true hold, for a CLK pulse width the capture-1 width search's."""
    e = r["entry"]
    if "true" in r:
        return r["true"]
    if e.check == "hold":
        return next(h["true"] for h in res["hold"] if h["point"].where == e.where)
    return next(p["width"] for p in res["pulse"] if (p["kind"], p["capture"]) == (e.check, 1))


def read_entry_rows(path=ROOT / REPORT) -> dict:
    """The both-sides table: {(corner, entry name): {liberty, at, below_value, below, limit}}
    (ps; at, below: True, False, or None where not simulated)."""
    lines = Path(path).read_text().splitlines()
    out = {}
    for line in lines[lines.index(ENTRY_HEAD) + 2:]:
        if not line.startswith("|"):
            break
        c = [x.strip() for x in line.strip("|").split("|")]
        verdict = {"holds": True, "fails": False, "-": None}
        if len(c) != 8 or c[3] not in ("holds", "fails") or c[5] not in verdict:
            raise ValueError(f"{path}: cannot read {line!r}")
        out[(c[0], c[1])] = {"liberty": float(c[2]), "at": verdict[c[3]], "below_value": float(c[4]),
                             "below": verdict[c[5]], "limit": float(c[6])}
    return out


LEVEL_HEAD = "| corner | CLK level | needed (ps) |"


def read_level_rows(path=ROOT / REPORT) -> dict:
    """The RESET_B pulse needed at each CLK level: {(corner, level): ps}."""
    lines = Path(path).read_text().splitlines()
    out = {}
    for line in lines[lines.index(LEVEL_HEAD) + 2:]:
        if not line.startswith("|"):
            break
        corner, level, need = [x.strip() for x in line.strip("|").split("|")]
        if level not in RESET_CLK:
            raise ValueError(f"{path}: CLK level {level!r} in {line!r}")
        out[(corner, level)] = float(need)
    return out


def stale(text: str, netlist: Path, root: Path = ROOT) -> list:
    """What a report's Inputs line names that is not what it would read now: the netlist's
    sha256 and each audited Liberty's digest; [] for a report of these inputs."""
    m = re.search(r"^Inputs: (.*)$", text, re.M)
    if not m:
        return ["the report has no Inputs line"]
    got = dict(re.findall(r"`([^`]+)` (?:sha256 )?([0-9a-f]{16}) \(", m.group(1)))
    want = {NETLIST.as_posix(): _sha(netlist)}
    want.update({liberty_path(c).as_posix(): _digest(read_liberty(root / liberty_path(c))) for c in AUDIT_CORNERS})
    return [f"{k}: the report's {got.get(k)}, now {v}" for k, v in want.items() if got.get(k) != v]


def read_report(path=ROOT / REPORT) -> dict:
    """The summary table: {(corner, figure): (measured, liberty or None, unit, verdict)}."""
    lines = Path(path).read_text().splitlines()
    head = "| corner | figure | measured | liberty | unit | verdict |"
    start = lines.index(head) + 2
    out = {}
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        corner, fig, m, l, unit, v = [c.strip() for c in line.strip("|").split("|")]
        out[(corner, fig)] = (float(m), None if l == "-" else float(l), unit, v)
    return out


def read_hold_rows(path=ROOT / REPORT) -> dict:
    """The per-point hold table: {(corner, edge, D slew, CLK slew): {liberty, capture, true,
    optimism}} (ps; capture at the Liberty's hold: good, pushed out or wrong value)."""
    out = {}
    for line in Path(path).read_text().splitlines():
        c = [x.strip() for x in line.strip("|").split("|")]
        if len(c) == 9 and c[1].endswith("_constraint"):
            out[(c[0], c[1].split("_")[0], float(c[2]), float(c[3]))] = {
                "liberty": float(c[4]), "capture": c[5], "true": float(c[7]), "optimism": float(c[8])}
            if c[5] not in ("good", "pushed out", "wrong value"):
                raise ValueError(f"{path}: capture {c[5]!r} in {line!r}")
    return out


# --- running it ------------------------------------------------------------------------------------
def work(corner: str, lib: dict, netlist: Path, base: Path) -> list:
    """(key, function, args) of every job of one corner, each with its own run folder."""
    d = base / corner
    jobs = [(("pulse", k, c), pulse_job, (corner, k, c, netlist, d / f"mpw_{k}_{c}"))
            for k in ("low", "high") for c in (0, 1)]
    jobs += [(("hold", n), hold_job, (corner, pt, netlist, d / f"hold_{pt.edge}_{n % 9}"))
             for n, pt in enumerate(hold_points(lib))]
    jobs += [(("entry", n), entry_job if e.check in SEARCHED else gate_entry,
              (corner, e, netlist, d / f"entry_{e.check}_{e.edge}_{n}")) for n, e in enumerate(entries(lib))]
    jobs += [(("toggle",), toggle_job, (corner, netlist, d / "toggle")),
             (("reset",), reset_job, (corner, netlist, d / "reset"))]
    return jobs


def workers(parallel: int) -> int:
    """ngspice runs at once: as asked, at most MAX_PARALLEL and the CPUs this process may use."""
    return max(1, min(parallel, MAX_PARALLEL, len(os.sched_getaffinity(0))))


def audit(corners=AUDIT_CORNERS, parallel: int = MAX_PARALLEL, root: Path = ROOT) -> tuple:
    """Every figure at every corner; returns (results, libs, ngspice runs, the netlist used)."""
    parallel = workers(parallel)
    # a snapshot of the netlist: a `make` running beside the audit rewrites build/extract
    netlist = root / RUN / "netlist" / NETLIST.name
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_bytes((root / NETLIST).read_bytes())
    ports(netlist)
    libs = {c: read_liberty(root / liberty_path(c)) for c in corners}
    base = root / RUN
    jobs = [(c, key, f, args) for c in corners for key, f, args in work(c, libs[c], netlist, base)]
    with ThreadPoolExecutor(parallel) as pool:
        futs = [(c, key, pool.submit(f, *args)) for c, key, f, args in jobs]
        done = [(c, key, fu.result()) for c, key, fu in futs]
    results = {c: {"hold": [], "pulse": [], "entry": []} for c in corners}
    runs = 0
    for c, key, r in done:
        runs += r["runs"]
        if key[0] in ("hold", "pulse", "entry"):
            results[c][key[0]].append(r)
        else:
            results[c][key[0]] = r
    for c in corners:
        used, unused = toggle_liberty(libs[c], FAST, LIGHT_LOAD)
        results[c].update(toggle_entries=used, toggle_unused=unused, toggle_liberty=sum(v for _, v in used))
    return results, libs, runs, netlist


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=MAX_PARALLEL, help=f"parallel ngspice runs (at most {MAX_PARALLEL})")
    ap.add_argument("--out", default=str(REPORT), help="report path (repo-relative)")
    a = ap.parse_args(argv)
    t0 = time.time()
    results, libs, runs, netlist = audit(parallel=a.jobs)
    text = render(results, libs, netlist)
    out = ROOT / a.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    n = workers(a.jobs)
    print(f"{a.out}: {runs} ngspice runs, {n} in parallel, {time.time() - t0:.0f} s wall")
    for (corner, fig), (m, l, unit, v) in read_report(out).items():
        print(f"  {corner:5s} {fig:20s} {m:>10g} {'-' if l is None else l:>10} {unit:6s} {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
