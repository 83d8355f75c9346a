"""Characterisation of a flip-flop (a CellNetlist of kind "seq") at one corner, on its
Magic-extracted netlist, with ngspice; and its function check against the Verilog model.

Thresholds as nldm: times at 50 % of VDD, transitions 20-80 %, every input edge a
raised cosine whose 20-80 % time is the slew. Edges not under test are fast (SLEWS[0]).

- clk->Q, clk->Q_N (rising_edge) and RESET_B->Q (clear), RESET_B->Q_N (preset): 7x7 tables
  over the slew of CLK (RESET_B) x load. One deck per slew row and load group, one
  instance per load, each on its own supply; Q and Q_N carry the same load (the other
  output's load moves a delay by under 2 %). The clock rises at the row's slew twice (Q
  rises, then falls), fast once (Q rises), then RESET_B falls at the row's slew with CLK
  high. Internal energy of the toggling edges goes on Q (the rising output's load C V^2
  taken off); a flop whose D equals Q gives the clock's own energy.
- Constraints (3x3: constrained-pin slew x CLK slew, CHECK_SLEWS), outputs loaded with
  CHECK_LOAD, by bisection to RESOLUTION; each bisection step is one deck holding every
  point at its own offset (see `probe`). Offsets are free in sign (brackets +-SPANS).
  setup / recovery: the shortest time from the D edge (RESET_B release) to the clock edge
    for which the flop still captures the new value with a clk->Q delay at most PUSH_OUT
    times the delay with a LONG (1 ns) lead;
  hold: the flop holds 1 - v, D moves to v LONG before the clock edge and back to 1 - v
    after it; hold is the shortest time from the clock edge to D's return for which the edge
    still captures v with a clk->Q delay at most PUSH_OUT times the delay with D returning
    LONG after the edge (the setup criterion). A flop that already holds v has no clk->Q
    to push out: judged by its glitch alone, the hold came out 11 to 112 ps (typ) below
    the push-out one, short enough for a D change at the table's hold to be captured
    (the audit of those tables, reports/flipflop_audit.md at fa5f5c1; the case of
    tests/fixtures/c-flop-hold);
  removal: reset asserted (Q = 0) and D = 1; removal is the shortest time from the clock
    edge to the release of reset for which the edge is ignored: Q and Q_N stay within
    GLITCH x VDD of their rails.
- Minimum pulse widths (edges SLEWS[0], 50 % to 50 %): CLK high (the pulse that captures)
  and CLK low (the low phase before the capturing edge) by the same push-out criterion;
  RESET_B low: the narrowest pulse after which Q is cleared from 1 (< GLITCH x VDD, Q_N
  above 1 - GLITCH), with CLK low and with CLK high, the wider kept.
- Pin capacitance (charge over an edge / VDD, as nldm.pin_caps), leakage of the states of
  D, CLK, RESET_B and Q, and the maximum toggle rate (max_toggle).
"""
import math
from dataclasses import dataclass, field
from pathlib import Path

from .bench import header, instance, load
from .function import HIGH, LOW, FunctionResult, level
from .nldm import EDGE_POINTS, SLEWS, ArcTables, loads, ramp_time
from ..tech.spec import CORNERS
from .spice import log_path, ngspice
from .verilog_model import simulate as simulate_verilog

LO, HI = 0.2, 0.8                  # transition thresholds
FAST = SLEWS[0]                    # ns: slew of every edge not under test
SCALE = {"typ": 1.0, "slow": 1.6, "fast": 1.0}   # settling times grow with the corner's delays

# --- NLDM (rising_edge, clear / preset) -----------------------------------------------------
GROUPS = ((0,), (1, 2, 3), (4, 5, 6))   # load groups, one deck each: light loads settle sooner
WINDOW = (1.5, 2.0, 8.0)            # ns after an output edge before the next event (typ), per group
STEP = (0.005, 0.02, 0.02)          # ns: largest .tran step per group: about an eighth of the fastest output
                                    # edge, never above 0.02 (the flop's inner nodes switch fast whatever the
                                    # load: at 0.05 delays are 0.6 % and energies 2.5 % off)
IDLE = 1                            # the group whose deck also holds the idle flop (the clock's own energy)
HOLD_GAP = 0.3                      # ns (typ) between a clock edge and the D change that follows it
SETTLED = 0.01                      # of VDD: an output must be this close to its rail before the next edge

# --- constraints and pulse widths ------------------------------------------------------------
CHECK_SLEWS = (SLEWS[0], SLEWS[2], SLEWS[4])
CHECK_LOAD = 0.004                  # pF on Q and on Q_N
LONG = 1.0                          # ns: lead (pulse width) of the push-out reference
SPANS = (0.5, 2.0)                  # ns: the search brackets, +-; the wider for limits outside the first
PUSH_OUT = 1.10                     # clk->Q may grow to this times the reference
GLITCH = 0.10                       # of VDD
RESOLUTION = 0.001                  # ns
PROBE_STEP = 0.005                  # ns: largest .tran step of a search deck. A hold grows as the step
                                    # shrinks: typ, fall, D and CLK 0.6408 ns gave 51.76, 52.37, 52.49 and
                                    # 52.55 ps at 0.02, 0.01, 0.005 and 0.0025 (`search` at 0.1 ps resolution)
CHECK_POINTS = 32                   # PWL segments of an edge under test in a search deck. A slow edge of few
                                    # segments crosses the flop's input thresholds (not 50 %) early or late:
                                    # slow, rise, D 0.6408 ns, CLK 0.0186 ns gave a hold of -288.15,
                                    # -287.72 and -287.35 ps with 12, 16 and 32 (`search`, 0.005 ns step)
TOGGLE_STEP = 0.01                  # ns: largest .tran step of the toggle-rate decks
SETTLE = 0.5                        # ns (typ) after the last edge of a probe: clk->Q is 0.25-0.45 ns there
PREP = (0.25, 0.6)                  # ns (typ) after the origin: fast clock edge that first loads a 1, and its fall
RELEASE = 0.1                       # ns: reset released (fast) in every bench that starts in reset
SETUP_POINTS = 4                    # PWL segments of an edge that only sets a state
PREAMBLE = 0.5                      # ns (typ) from the reset that starts a slot to its origin


def pins(cell) -> dict:
    q, qn = cell.outputs
    return dict(cell.seq, q=q, qn=qn)


def cosine_edge(t0: float, slew: float, v0: float, v1: float, n: int) -> list:
    """nldm.edge_points with n segments."""
    full = ramp_time(slew)
    return [(t0 + full * k / n, v0 + (v1 - v0) * (1 - math.cos(math.pi * k / n)) / 2) for k in range(n + 1)]


def wave(start: int, edges, vdd: float, points: int = EDGE_POINTS) -> str:
    """PWL of a logic signal at level `start` (0/1), toggled by every edge (t50 ns, slew ns
    [, coarse]), each a raised cosine centred on its 50 % time. A coarse edge (one whose
    shape is not under test) has SETUP_POINTS segments instead of `points`: every
    PWL corner is a breakpoint at which ngspice cuts its step."""
    pts, level = [(0.0, start * vdd)], start
    for t50, slew, *coarse in sorted(edges):
        t0 = t50 - ramp_time(slew) / 2
        if t0 <= pts[-1][0]:
            raise ValueError(f"edge at {t50} ns overlaps the one before")
        n = SETUP_POINTS if coarse and coarse[0] else points
        pts += cosine_edge(t0, slew, level * vdd, (1 - level) * vdd, n)
        level = 1 - level
    return "pwl(" + " ".join(f"{t:.6f}n {v:.6f}" for t, v in pts) + ")"


def subckt(netlist: Path):
    return load(netlist)


def simulate(build, run_dir: Path, name: str, step: float) -> dict:
    """build(step) -> deck text; a finer step if ngspice gives up ('timestep too small')."""
    for _ in range(4):
        try:
            return ngspice(build(step), run_dir, name)
        except RuntimeError:
            if "Timestep too small" not in log_path(run_dir, name).read_text():
                raise
            step /= 2
    raise RuntimeError(f"{name}: ngspice gives up at every step (see its log)")


class Deck:
    """Sources, flip-flop instances and measurements of one deck."""

    def __init__(self, sc, corner: str, title: str):
        self.sc, self.vdd = sc, CORNERS[corner].vdd
        self.lines = [header(corner, title), f".include {sc.path}"]
        self.meas = []
        self.options = []

    def source(self, node: str, start: int, edges=(), points: int = EDGE_POINTS):
        v = wave(start, edges, self.vdd, points) if edges else f"{start * self.vdd}"
        self.lines.append(f"V{node} {node} 0 {v}")

    def flop(self, p: dict, k: str, nets: dict, c_load: float, supply=False):
        """Instance k; outputs on nodes q<k>, qn<k>, each loaded with c_load pF."""
        nets = {p["data"]: nets["d"], p["clock"]: nets["clk"], p["reset"]: nets["rb"],
                p["q"]: f"q{k}", p["qn"]: f"qn{k}"}
        if supply:      # its own supply, for its energy
            nets.update({"VDD": f"vdd{k}", "NW": f"vdd{k}"})
            self.lines.append(f"Vdd{k} vdd{k} 0 {self.vdd}")
        self.lines += [f"Cq{k} q{k} 0 {c_load}p", f"Cqn{k} qn{k} 0 {c_load}p", instance(self.sc, k, nets)]

    def delay(self, name, trig, trig_edge, trig_n, targ, targ_edge, targ_n):
        h = self.vdd / 2
        self.meas.append(f".meas tran {name} trig v({trig}) val={h} {trig_edge}={trig_n} "
                         f"targ v({targ}) val={h} {targ_edge}={targ_n}")

    def transition(self, name, node, edge, n):
        a, b = (LO, HI) if edge == "rise" else (HI, LO)
        self.meas.append(f".meas tran {name} trig v({node}) val={a * self.vdd} {edge}={n} "
                         f"targ v({node}) val={b * self.vdd} {edge}={n}")

    def text(self, step: float, t_end: float) -> str:
        return "\n".join(self.lines + self.options + [f".tran {step:.4f}n {t_end:.6f}n"] + self.meas + [".end"]) + "\n"


# --- clk->Q and clear: the NLDM decks ---------------------------------------------------------
@dataclass
class EdgeTimes:
    """Event times (ns, 50 % points) of the NLDM deck of one slew row: the clock rises at
    the table's slew (Q rises, then falls), falls fast, rises fast (Q rises, unmeasured),
    and RESET_B falls at the table's slew with CLK high."""
    full: float
    c: tuple            # rising clock edges: table slew, table slew, fast
    clk_fall: tuple     # fast, between them
    d: tuple            # D falls after c[0], rises after c[1] (fast, CLK high)
    clear: float
    end: float
    idle_fall: float    # the idle flop's own clock falls here (table slew)


def edge_times(slew: float, window: float, corner: str) -> EdgeTimes:
    f, ff, gap = ramp_time(slew), ramp_time(FAST), HOLD_GAP * SCALE[corner]
    c0 = 0.3 + f / 2
    d0, fall0 = c0 + f / 2 + gap + ff / 2, c0 + f / 2 + window + ff / 2
    c1 = fall0 + ff / 2 + gap + f / 2                  # the master has taken D
    d1, fall1 = c1 + f / 2 + gap + ff / 2, c1 + f / 2 + window + ff / 2
    c2 = fall1 + ff + gap
    clear = c2 + ff / 2 + window + f / 2
    return EdgeTimes(f, (c0, c1, c2), (fall0, fall1), (d0, d1), clear, clear + f / 2 + window,
                     c0 + f + window)


def edge_deck(sc, p, corner, i, group, window, step) -> str:
    slew = SLEWS[i]
    t = edge_times(slew, window, corner)
    ff = ramp_time(FAST)
    ld = loads(1)
    deck = Deck(sc, corner, f"clk->Q and clear of {sc.name}, slew {slew} ns, loads {group}")
    deck.source("rb", 0, [(RELEASE, FAST), (t.clear, slew)])
    deck.source("clk", 0, [(t.c[0], slew), (t.clk_fall[0], FAST), (t.c[1], slew), (t.clk_fall[1], FAST),
                           (t.c[2], FAST)])
    deck.source("d", 1, [(x, FAST) for x in t.d])
    before = [t.c[1] - t.full / 2, t.c[2] - ff / 2, t.clear - t.full / 2, t.end]
    for j in group:
        k = str(j)
        deck.flop(p, k, {"d": "d", "clk": "clk", "rb": "rb"}, ld[j], supply=True)
        q, qn = f"q{k}", f"qn{k}"
        deck.delay(f"dr{k}", "clk", "rise", 1, q, "rise", 1)
        deck.delay(f"df{k}", "clk", "rise", 2, q, "fall", 1)
        deck.delay(f"nf{k}", "clk", "rise", 1, qn, "fall", 1)
        deck.delay(f"nr{k}", "clk", "rise", 2, qn, "rise", 1)
        deck.delay(f"cf{k}", "rb", "fall", 1, q, "fall", 2)
        deck.delay(f"cr{k}", "rb", "fall", 1, qn, "rise", 2)
        for name, node, edge, n in (("tr", q, "rise", 1), ("tf", q, "fall", 1), ("ntr", qn, "rise", 1),
                                    ("ntf", qn, "fall", 1), ("ctf", q, "fall", 2), ("ctr", qn, "rise", 2)):
            deck.transition(f"{name}{k}", node, edge, n)
        deck.meas += [f".meas tran er{k} integ i(vdd{k}) from={t.c[0] - t.full / 2:.6f}n "
                      f"to={t.clk_fall[0] - ff / 2:.6f}n",
                      f".meas tran ef{k} integ i(vdd{k}) from={t.c[1] - t.full / 2:.6f}n "
                      f"to={t.clk_fall[1] - ff / 2:.6f}n"]
        deck.meas += [f".meas tran s{n}{node} find v({node}) at={x:.6f}n"
                      for n, x in enumerate(before) for node in (q, qn)]
    if group == GROUPS[IDLE]:
        # D stays at Q (0), its own clock rises and falls at the table's slew: the clock's own energy
        deck.source("ci", 0, [(t.c[0], slew), (t.idle_fall, slew)])
        deck.source("d0", 0)
        deck.flop(p, "i", {"d": "d0", "clk": "ci", "rb": "rb"}, ld[0], supply=True)
        a, b = t.idle_fall - t.full / 2, t.idle_fall + t.full / 2 + window
        deck.meas += [f".meas tran eir integ i(vddi) from={t.c[0] - t.full / 2:.6f}n to={a:.6f}n",
                      f".meas tran eif integ i(vddi) from={a:.6f}n to={b:.6f}n"]
    return deck.text(step, t.end)


def settled(m, vdd, group) -> bool:
    """Every output at its rail before each next edge: Q is 1, 0, 1, 0 there."""
    for j in group:
        for n, want in enumerate((1, 0, 1, 0)):
            for node, w in ((f"q{j}", want), (f"qn{j}", 1 - want)):
                v = m.get(f"s{n}{node}")
                if v is None or abs(v - w * vdd) > SETTLED * vdd:
                    return False
    return True


KEYS = ("dr", "df", "nf", "nr", "cf", "cr", "tr", "tf", "ntr", "ntf", "ctf", "ctr", "er", "ef")


def edge_rows(sc, p, corner, i, group, run_dir: Path) -> dict:
    """Loads `group` of slew row i: {key: {j: value}} (ns, pJ), and the clock's own
    energies when the group holds the lightest load. A window that proves too short is doubled."""
    vdd = CORNERS[corner].vdd
    n = GROUPS.index(group)
    window = WINDOW[n] * SCALE[corner]
    for _ in range(3):
        name = f"ff_{sc.name}_{corner}_s{i}_l{group[0]}"
        m = simulate(lambda st: edge_deck(sc, p, corner, i, group, window, st), run_dir, name, STEP[n])
        if all(f"{k}{j}" in m for k in KEYS for j in group) and settled(m, vdd, group):
            break
        window *= 2
    else:
        raise RuntimeError(f"{name}: outputs do not settle (see its log)")
    ld = loads(1)
    out = {k: {} for k in KEYS}
    for j in group:
        for k in KEYS:
            v = m[f"{k}{j}"]
            if k in ("er", "ef"):
                # Q (er) or Q_N (ef) rises: its load's C V^2 is switching energy, not internal
                v = -v * vdd * 1e12 - ld[j] * vdd * vdd
            else:
                v *= 1e9
            out[k][j] = v
    if group == GROUPS[IDLE]:
        out["clock"] = (-m["eir"] * vdd * 1e12, -m["eif"] * vdd * 1e12)
    return out


def edge_jobs():
    return [(i, g) for g in GROUPS for i in range(len(SLEWS))]


@dataclass
class EdgeTables:
    """rising_edge tables of Q (with its internal energy) and Q_N; clear of Q and preset of
    Q_N (7x7, ns); the clock's own energy per CLK slew (pJ)."""
    q: ArcTables
    qn: ArcTables
    clear: dict         # cell_fall, fall_transition of Q
    preset: dict        # cell_rise, rise_transition of Q_N
    clock_rise: list
    clock_fall: list


def edge_tables(rows: dict) -> EdgeTables:
    """rows: {(i, group): edge_rows result}."""
    def table(key):
        return [[rows[(i, g)][key][j] for g in GROUPS for j in g] for i in range(len(SLEWS))]
    q = ArcTables(table("dr"), table("df"), table("tr"), table("tf"), table("er"), table("ef"))
    qn = ArcTables(table("nr"), table("nf"), table("ntr"), table("ntf"))
    light = [rows[(i, GROUPS[IDLE])]["clock"] for i in range(len(SLEWS))]
    return EdgeTables(q, qn, {"cell_fall": table("cf"), "fall_transition": table("ctf")},
                      {"cell_rise": table("cr"), "rise_transition": table("ctr")},
                      [e[0] for e in light], [e[1] for e in light])


# --- constraints and pulse widths: bisection ---------------------------------------------------
# One deck per bisection step holds every point of the tables being searched, each with its
# own offset. The points run one after another through a single instance (each in its own
# time slot, started by a reset): instances side by side would each be evaluated at every
# time point of all the others, whose edges never line up (the offsets differ), which made a
# 3x3 search about four times slower (PSP evaluation is most of the time).
@dataclass(frozen=True)
class Point:
    check: str          # setup | hold | recovery | removal | high | low | reset
    edge: str           # rise | fall: the constrained pin's edge (reset: the CLK level, low | high)
    slew: float         # constrained pin (ns)
    clk_slew: float     # related pin, CLK (ns)


CAPTURE = ("setup", "hold", "recovery", "high", "low")      # judged by capture and push-out


def constraint_points(check: str, edge: str) -> list:
    return [Point(check, edge, s, c) for s in CHECK_SLEWS for c in CHECK_SLEWS]


def pulse_points() -> list:
    return [Point("high", "rise", FAST, FAST), Point("low", "rise", FAST, FAST),
            Point("reset", "low", FAST, FAST), Point("reset", "high", FAST, FAST)]


def steps_to_resolution(width: float) -> int:
    """Halvings that bring a bracket `width` (ns) to RESOLUTION: every bisection is bounded by
    this count (one more is allowed for rounding), never by time."""
    return max(0, math.ceil(math.log2(width / RESOLUTION)))


def bracket(pt: Point, span: float) -> tuple:
    """(failing, passing) offsets. A pulse cannot be narrower than its two edges."""
    if pt.check in ("high", "low", "reset"):
        return ramp_time(max(pt.slew, pt.clk_slew)) + 0.005, span
    return -span, span


def needs_one(pt: Point) -> bool:
    """Must the flop hold a 1 before the event (a fast clock edge loads it)? Setup and hold
    capture a change of Q: the flop first holds the opposite of the value captured."""
    return (pt.check in ("setup", "hold") and expected_q(pt) == 0) or pt.check == "reset"


def expected_q(pt: Point) -> int:
    """Q at the end of a passing probe."""
    if pt.check == "setup":
        return 1 if pt.edge == "rise" else 0
    if pt.check == "hold":
        return 0 if pt.edge == "rise" else 1      # the value held before D moved
    return 1 if pt.check in ("recovery", "high", "low") else 0


class Signals:
    """The levels of D, CLK and RESET_B over a deck: edges (t50, slew) where a level changes.
    All start low: the DC solution is the reset state."""

    def __init__(self):
        self.level = {"d": 0, "clk": 0, "rb": 0}
        self.edges = {k: [] for k in self.level}

    def set(self, sig: str, t: float, level: int, slew: float = None):
        """An edge under test at `slew`; without one, a coarse FAST edge that sets a state."""
        if level != self.level[sig]:
            self.edges[sig].append((t, slew or FAST, slew is None))
            self.level[sig] = level


def probe(deck: Deck, sig: Signals, k: str, pt: Point, x: float, start: float, corner: str) -> float:
    """The slot of one point at offset x from `start` (ns): reset, inputs to their first
    levels, the events, and the measurements; returns the slot's end."""
    s = SCALE[corner]
    fc, fs = ramp_time(pt.clk_slew), ramp_time(pt.slew)
    d0 = 1 - expected_q(pt) if pt.check in ("setup", "hold") else 1     # setup, hold: D first at the held value
    clk0 = 1 if pt.check == "low" else 0
    sig.set("rb", start, 0)                       # reset: whatever the slot before left
    sig.set("clk", start + 0.1, clk0)
    sig.set("d", start + 0.1, d0)
    o = start + PREAMBLE * s                      # the slot's origin: reset, inputs at their levels
    held = pt.check in ("recovery", "removal")    # reset released as the constrained edge
    if not held:
        sig.set("rb", o + RELEASE, 1)
    ready = o + RELEASE + 0.1
    if needs_one(pt):                             # a fast clock edge loads the 1
        sig.set("clk", o + PREP[0] * s, 1)
        if not (pt.check == "reset" and pt.edge == "high"):
            sig.set("clk", o + PREP[1] * s, 0)
        ready = o + (PREP[1] + 0.2) * s
    if pt.check == "hold":
        # D at the value to capture from LONG (and its two ramps) before the earlier of the
        # clock edge and D's return, so that setup plays no part; back at CLK 50 % + x
        t_to = ready + fs / 2 + 0.05
        t_clk = t_to + fs + LONG + max(0.0, -x)
        end = t_clk + max(fc / 2, x + fs / 2) + SETTLE * s
        sig.set("d", t_to, expected_q(pt))
        sig.set("clk", t_clk, 1, pt.clk_slew)
        sig.set("d", t_clk + x, 1 - expected_q(pt), pt.slew)
    elif pt.check in ("setup", "recovery", "removal"):
        lead = x if pt.check in ("setup", "recovery") else -x     # constrained edge before the clock
        t_clk = ready + max(fc / 2, lead + fs / 2) + 0.05
        end = t_clk + max(fc / 2, -lead + fs / 2) + SETTLE * s
        sig.set("clk", t_clk, 1, pt.clk_slew)
        if held:
            sig.set("rb", t_clk - lead, 1, pt.slew)
        else:
            sig.set("d", t_clk - lead, 1 - d0, pt.slew)
    elif pt.check == "high":
        t_clk = ready + fc / 2 + 0.05
        sig.set("clk", t_clk, 1, pt.clk_slew)
        sig.set("clk", t_clk + x, 0, pt.clk_slew)
        end = t_clk + x + fc / 2 + SETTLE * s
    elif pt.check == "low":
        t_clk = ready + fc / 2 + 0.05 + x
        sig.set("clk", t_clk - x, 0, pt.clk_slew)
        sig.set("clk", t_clk, 1, pt.clk_slew)
        end = t_clk + fc / 2 + SETTLE * s
    else:   # reset pulse, with CLK low or high
        t_clk = ready + fs / 2 + 0.05
        sig.set("rb", t_clk, 0, pt.slew)
        sig.set("rb", t_clk + x, 1, pt.slew)
        end = t_clk + x + fs / 2 + SETTLE * s
    q, qn, t0 = "q0", "qn0", t_clk - fc / 2
    if pt.check in CAPTURE:       # clk->Q of the capturing edge (the first rise after t0)
        deck.meas.append(f".meas tran dl{k} trig v(clk) val={deck.vdd / 2} td={t0:.6f}n rise=1 "
                         f"targ v({q}) val={deck.vdd / 2} td={t0:.6f}n {'rise' if expected_q(pt) else 'fall'}=1")
    deck.meas += [f".meas tran fq{k} find v({q}) at={end:.6f}n", f".meas tran fn{k} find v({qn}) at={end:.6f}n"]
    if pt.check == "removal":
        deck.meas += [f".meas tran {a}{k} {f} v({n}) from={t0:.6f}n to={end:.6f}n"
                      for a, f, n in (("xq", "max", q), ("mq", "min", q), ("xn", "max", qn), ("mn", "min", qn))]
    return end


def passed(m: dict, k: str, pt: Point, vdd: float, ref) -> bool:
    want = expected_q(pt)
    fq, fn = m.get(f"fq{k}"), m.get(f"fn{k}")
    if fq is None or fn is None or abs(fq - want * vdd) > GLITCH * vdd or abs(fn - (1 - want) * vdd) > GLITCH * vdd:
        return False
    if pt.check in CAPTURE:
        d = m.get(f"dl{k}")
        return d is not None and (ref is None or d <= PUSH_OUT * ref)
    if pt.check == "removal":
        if any(f"{a}{k}" not in m for a in ("xq", "mq", "xn", "mn")):
            return False
        q_dev = m[f"xq{k}"] if want == 0 else vdd - m[f"mq{k}"]
        n_dev = vdd - m[f"mn{k}"] if want == 0 else m[f"xn{k}"]
        return max(q_dev, n_dev) <= GLITCH * vdd
    return True


def run_probes(sc, p, corner, work, run_dir: Path, name: str) -> dict:
    """work: [(key, Point, offset)], one slot each, in one deck; returns the measurements."""
    deck = Deck(sc, corner, name)
    sig = Signals()
    t = 0.0
    for key, pt, x in work:
        t = probe(deck, sig, key, pt, x, t, corner) + 0.05
    deck.source("d", 0, sig.edges["d"], CHECK_POINTS)
    deck.source("clk", 0, sig.edges["clk"], CHECK_POINTS)
    deck.source("rb", 0, sig.edges["rb"], CHECK_POINTS)
    deck.flop(p, "0", {"d": "d", "clk": "clk", "rb": "rb"}, CHECK_LOAD)
    return simulate(lambda st: deck.text(st, t), run_dir, name, PROBE_STEP)


def search(sc, p, corner, points: list, run_dir: Path, name: str) -> list:
    """The smallest passing offset of every point (ns, to RESOLUTION); each step one deck.
    The bracket's ends are never simulated on their own: a point whose search ends at one
    of them had its limit outside the bracket, and is searched again in the wider one."""
    vdd = CORNERS[corner].vdd
    refs = [None] * len(points)
    capture = [n for n, pt in enumerate(points) if pt.check in CAPTURE]
    if capture:     # the push-out references: a lead (width) of LONG
        m = run_probes(sc, p, corner, [(f"r{n}", points[n], LONG) for n in capture], run_dir, f"{name}_ref")
        for n in capture:
            if not passed(m, f"r{n}", points[n], vdd, None):
                raise RuntimeError(f"{name}: {points[n]} fails at {LONG} ns (see {name}_ref.log)")
            refs[n] = m[f"dlr{n}"]
    out = [None] * len(points)
    todo = list(range(len(points)))
    for r, span in enumerate(SPANS):
        ends = {n: bracket(points[n], span) for n in todo}
        lo, hi = {n: ends[n][0] for n in todo}, {n: ends[n][1] for n in todo}
        for step in range(steps_to_resolution(max(hi[n] - lo[n] for n in todo)) + 1):
            open_ = [n for n in todo if hi[n] - lo[n] > RESOLUTION]
            if not open_:
                break
            mid = {n: (lo[n] + hi[n]) / 2 for n in open_}
            m = run_probes(sc, p, corner, [(f"m{n}", points[n], mid[n]) for n in open_], run_dir,
                           f"{name}_{r}_{step}")
            for n in open_:
                if passed(m, f"m{n}", points[n], vdd, refs[n]):
                    hi[n] = mid[n]
                else:
                    lo[n] = mid[n]
        else:
            raise RuntimeError(f"{name}: bisection not at {RESOLUTION} ns after its count of steps")
        for n in todo:
            if lo[n] != ends[n][0] and hi[n] != ends[n][1]:
                out[n] = hi[n]
        todo = [n for n in todo if out[n] is None]
        if not todo:
            return out
    raise RuntimeError(f"{name}: the limits of {[points[n] for n in todo]} are outside +-{SPANS[-1]} ns")


# Two searches (each a sequence of decks), so that they can run side by side
CHAINS = ((("setup", "rise"), ("setup", "fall"), ("recovery", "rise")),
          (("hold", "rise"), ("hold", "fall"), ("removal", "rise"), ("pulse", "")))


def constraints(sc, p, corner, chain, run_dir: Path) -> dict:
    """One chain of CHAINS: {(check, edge): 3x3 table (rows: constrained slew, columns: CLK
    slew)}, and for ("pulse", "") the minimum pulse widths {clk_high, clk_low, reset_low}."""
    points, spans = [], []
    for check, edge in chain:
        new = pulse_points() if check == "pulse" else constraint_points(check, edge)
        spans.append((check, edge, len(points), len(points) + len(new)))
        points += new
    v = search(sc, p, corner, points, run_dir, f"ff_{sc.name}_{corner}_{chain[0][0]}")
    out, n = {}, len(CHECK_SLEWS)
    for check, edge, a, b in spans:
        w = v[a:b]
        out[(check, edge)] = {"clk_high": w[0], "clk_low": w[1], "reset_low": max(w[2], w[3])} \
            if check == "pulse" else [w[r * n:(r + 1) * n] for r in range(n)]
    return out


# --- pin capacitance and leakage --------------------------------------------------------------
def pin_caps(sc, p, corner, run_dir: Path) -> dict:
    """pin -> (rise, fall) pF: the charge an input takes over its edge (SLEWS[1]) / VDD, the
    flop holding 0 (no output moves), CLK low while D and RESET_B move."""
    vdd = CORNERS[corner].vdd
    deck = Deck(sc, corner, f"pin capacitance {sc.name}")
    t_r, t_f, t_end = 0.5, 2.5, 4.5
    f = ramp_time(SLEWS[1])
    deck.source("rb", 0, [(RELEASE, FAST)])
    deck.source("lo", 0)
    order = (p["data"], p["clock"], p["reset"])
    for n, pin in enumerate(order):
        deck.source(f"p{n}", 0, [(t_r, SLEWS[1]), (t_f, SLEWS[1])])
        nets = {"d": "lo", "clk": "lo", "rb": "rb"}
        nets[{p["data"]: "d", p["clock"]: "clk", p["reset"]: "rb"}[pin]] = f"p{n}"
        deck.flop(p, str(n), nets, 0.001)
        deck.meas += [f".meas tran qr{n} integ i(vp{n}) from={t_r - f / 2 - 0.05}n to={t_f - f / 2 - 0.05}n",
                      f".meas tran qf{n} integ i(vp{n}) from={t_f - f / 2 - 0.05}n to={t_end}n"]
    m = simulate(lambda st: deck.text(st, t_end), run_dir, f"cap_{sc.name}_{corner}", 0.005)
    return {pin: (abs(m[f"qr{n}"]) / vdd * 1e12, abs(m[f"qf{n}"]) / vdd * 1e12) for n, pin in enumerate(order)}


LEAK_ROLES = ("data", "clock", "reset", "q")
LEAK_STATES = tuple((d, clk, 1, q) for q in (0, 1) for clk in (0, 1) for d in (0, 1)) + \
    tuple((d, clk, 0, 0) for clk in (0, 1) for d in (0, 1))      # (D, CLK, RESET_B, Q)
LEAK_AVG = (3.0, 6.0)    # ns: the last event is at 1.6 ns; the supply current averaged over this


def leakage(sc, p, corner, run_dir: Path) -> dict:
    """(D, CLK, RESET_B, Q) -> leakage power (pW): the state is set by a short transient
    (reset, a clock edge loading Q, then D and CLK to their values), then the supply
    current is averaged over a quiet window, with Gear integration: with the trapezoidal
    rule a node of some states rings undamped, and a single time point of the current is
    off by microamps (averages over 3 ns and 70 ns agree to 0.1 %, and a reset state agrees
    with a DC operating point)."""
    vdd = CORNERS[corner].vdd
    deck = Deck(sc, corner, f"leakage {sc.name}")
    deck.options.append(".option method=gear")    # the trapezoidal rule leaves some nodes ringing
    for n, (d, clk, rb, q) in enumerate(LEAK_STATES):
        k = str(n)
        if rb:
            deck.source(f"r{k}", 0, [(RELEASE, FAST)])
            deck.source(f"c{k}", 0, [(0.4, FAST)] + ([(1.0, FAST)] if not clk else []))
            deck.source(f"d{k}", q, [(1.6, FAST)] if d != q else [])
        else:
            deck.source(f"r{k}", 0)
            deck.source(f"c{k}", 0, [(0.4, FAST)] if clk else [])
            deck.source(f"d{k}", d)
        deck.flop(p, k, {"d": f"d{k}", "clk": f"c{k}", "rb": f"r{k}"}, 0.001, supply=True)
        deck.meas += [f".meas tran l{k} avg i(vdd{k}) from={LEAK_AVG[0]}n to={LEAK_AVG[1]}n",
                      f".meas tran v{k} find v(q{k}) at={LEAK_AVG[1]}n"]
    m = simulate(lambda st: deck.text(st, LEAK_AVG[1]), run_dir, f"leak_{sc.name}_{corner}", 0.05)
    out = {}
    for n, state in enumerate(LEAK_STATES):
        if abs(m[f"v{n}"] - state[3] * vdd) > GLITCH * vdd:
            raise RuntimeError(f"{sc.name} {corner}: leakage state {state} not reached")
        out[state] = abs(m[f"l{n}"]) * vdd * 1e12
    return out


# --- maximum toggle rate ----------------------------------------------------------------------
CYCLES = 8


def toggle_deck(sc, inv, p, corner, period: float, step: float) -> tuple:
    """Q_N fed back to D; the clock from an ideal square wave (FAST edges) through two
    inverters (or straight, without `inv`); Q drives the CLK pin of a second flop."""
    s = SCALE[corner]
    deck = Deck(sc, corner, f"toggle {sc.name} at {period} ns")
    t0 = 0.3 + ramp_time(FAST) / 2
    edges = [(t0 + n * period + h * period / 2, FAST) for n in range(CYCLES) for h in (0, 1)]
    deck.source("src", 0, edges)
    deck.source("rb", 0, [(RELEASE, FAST)])
    deck.source("lo", 0)
    clk = "src"
    if inv is not None:          # an inverter cell with pins A and Y
        deck.lines.insert(2, f".include {inv.path}")
        deck.lines += [instance(inv, "i1", {"A": "src", "Y": "cb"}), instance(inv, "i2", {"A": "cb", "Y": "clk"})]
        clk = "clk"
    nets = {p["data"]: "qna", p["clock"]: clk, p["reset"]: "rb", p["q"]: "qa", p["qn"]: "qna"}
    deck.lines.append(instance(sc, "a", nets))
    deck.flop(p, "b", {"d": "lo", "clk": "qa", "rb": "rb"}, 0.001)
    vdd = deck.vdd
    for n in (CYCLES // 2, CYCLES // 2 + 1):
        deck.meas += [f".meas tran r{n} when v(qa)={vdd / 2} rise={n}", f".meas tran f{n} when v(qa)={vdd / 2} fall={n}",
                      f".meas tran rh{n} when v(qa)={(1 - GLITCH) * vdd} rise={n}",
                      f".meas tran fl{n} when v(qa)={GLITCH * vdd} fall={n}"]
    end = t0 + CYCLES * period + SETTLE * s
    return deck.text(step, end)


def toggles(m: dict) -> bool:
    """Exactly CYCLES/2 rises and falls of Q, each rail to rail (within GLITCH)."""
    n = CYCLES // 2
    return all(f"{k}{n}" in m for k in ("r", "f", "rh", "fl")) and f"r{n + 1}" not in m and f"f{n + 1}" not in m


def max_toggle(netlist: Path, corner: str, run_dir: Path, inv_netlist: Path = None, cell=None) -> float:
    """Highest clock frequency (GHz) at which the flop, Q_N fed to D, toggles Q at f/2 rail
    to rail over CYCLES cycles, by bisection on the period to RESOLUTION. The clock comes
    through two extracted inverters (inv_netlist, e.g. cr_inv_1); without one, straight
    from an ideal source with SLEWS[0] edges."""
    sc = subckt(netlist)
    p = pins(cell) if cell is not None else {"data": "D", "clock": "CLK", "reset": "RESET_B", "q": "Q", "qn": "Q_N"}
    inv = subckt(inv_netlist) if inv_netlist is not None else None
    run_dir = Path(run_dir)
    lo, hi = 2 * ramp_time(FAST) + 0.01, LONG
    name = f"toggle_{sc.name}_{corner}"

    def ok(period, tag):
        return toggles(simulate(lambda st: toggle_deck(sc, inv, p, corner, period, st), run_dir,
                                f"{name}_{tag}", TOGGLE_STEP))
    if not ok(hi, "hi") or ok(lo, "lo"):
        raise RuntimeError(f"{name}: the period bracket {lo}-{hi} ns does not hold the limit")
    for step in range(steps_to_resolution(hi - lo) + 1):
        if hi - lo <= RESOLUTION:
            return 1.0 / hi
        mid = (lo + hi) / 2
        if ok(mid, step):
            hi = mid
        else:
            lo = mid
    raise RuntimeError(f"{name}: bisection not at {RESOLUTION} ns after its count of steps")


# --- function: a sequence against the Verilog model ---------------------------------------------
SEQUENCE = (      # (ns, pin role, value) from D = CLK = RESET_B = 0
    (1, "reset", 1),   # release
    (2, "data", 1),
    (3, "clock", 1),   # captures 1
    (4, "data", 0),    # D moves with CLK high: no change
    (5, "clock", 0),   # falling edge with D changed: Q holds 1
    (6, "data", 1),    # D moves with CLK low: no change
    (7, "data", 0),
    (8, "clock", 1),   # captures 0
    (9, "clock", 0),
    (10, "data", 1),
    (11, "clock", 1),  # captures 1
    (12, "clock", 0),
    (13, "reset", 0),  # clears Q mid-state
    (14, "clock", 1),  # ignored under reset
    (15, "clock", 0),
    (16, "reset", 1),
    (17, "clock", 1),  # captures 1
    (18, "data", 0),
    (19, "clock", 0),
)
SAMPLE_AFTER = 0.9       # ns after each event (and after t = 0)


def sample_times() -> list:
    return [SAMPLE_AFTER] + [t + SAMPLE_AFTER for t, _, _ in SEQUENCE]


def verilog_samples(cell, verilog: Path) -> list:
    """(Q, Q_N) at every sample time, simulated with iverilog from the Verilog model."""
    p = pins(cell)
    actions = [(t, f"{p[role]} = {v};") for t, role, v in SEQUENCE]
    actions += [(t, f'$display("S %b %b", {p["q"]}, {p["qn"]});') for t in sample_times()]
    actions.sort(key=lambda a: a[0])
    lines = ["`timescale 1ns/1ps", "module tb;", f"  reg {p['data']}, {p['clock']}, {p['reset']};",
             f"  wire {p['q']}, {p['qn']};",
             f"  {cell.name} u (" + ", ".join(f".{x}({x})" for x in cell.outputs + cell.inputs) + ");",
             "  initial begin", f"    {p['data']} = 0; {p['clock']} = 0; {p['reset']} = 0;"]
    now = 0.0
    for t, stmt in actions:
        if t > now:
            lines.append(f"    #{t - now:.3f};")
            now = t
        lines.append(f"    {stmt}")
    lines += ["  end", "endmodule"]
    out = simulate_verilog(lines, verilog)
    got = [l.split()[1:] for l in out.splitlines() if l.startswith("S ")]
    if len(got) != len(sample_times()) or any(v not in ("0", "1") for g in got for v in g):
        raise ValueError(f"{cell.name}: the Verilog model gives {got}")
    return [(int(a), int(b)) for a, b in got]


def sequence_check(cell, netlist: Path, corner: str, run_dir: Path, verilog_path: Path) -> FunctionResult:
    """The flop through SEQUENCE in ngspice (edges SLEWS[1], 5 fF on each output); at every
    sample Q and Q_N must read (function.level) as the Verilog model gives."""
    res = FunctionResult(cell.name, corner)
    want = verilog_samples(cell, verilog_path)
    sc = subckt(netlist)
    p = pins(cell)
    deck = Deck(sc, corner, f"sequence of {cell.name}")
    f = ramp_time(SLEWS[1])
    for role in ("data", "clock", "reset"):
        level, edges = 0, []
        for t, r, v in SEQUENCE:
            if r == role and v != level:
                edges.append((t + f / 2, SLEWS[1]))
                level = v
        deck.source(role, 0, edges)
    deck.flop(p, "0", {"d": "data", "clk": "clock", "rb": "reset"}, 0.005)
    times = sample_times()
    deck.meas += [f".meas tran s{n}_{o} find v({o}0) at={t}n" for n, t in enumerate(times) for o in ("q", "qn")]
    m = simulate(lambda st: deck.text(st, times[-1] + 0.1), Path(run_dir), f"seq_{cell.name}_{corner}", 0.01)
    for n, w in enumerate(want):
        for o in ("q", "qn"):
            res.vectors += 1
            if f"s{n}_{o}" in m:
                res.volts[(n, o)] = m[f"s{n}_{o}"]
        if n and w[0] != want[n - 1][0]:
            res.switched += 1
    res.errors += sample_faults(res.volts, times, want, p, CORNERS[corner].vdd)
    return res


def sample_faults(volts: dict, times, want, p, vdd: float) -> list:
    """Q and Q_N at every sample against the Verilog model's: volts (sample, "q" or "qn") -> V.
    A missing sample, or one that does not read (function.level) as the model's, is a fault."""
    errors = []
    for n, (t, w) in enumerate(zip(times, want)):
        for o, pin, bit in (("q", p["q"], w[0]), ("qn", p["qn"], w[1])):
            v = volts.get((n, o))
            if v is None:
                errors.append(f"{pin} at {t} ns: not simulated")
            elif level(v, vdd) != bit:
                errors.append(f"{pin} at {t} ns = {v:.3f} V, not past {HIGH if bit else LOW} of VDD; "
                              f"Verilog says {bit}")
    return errors


# --- everything at one corner -------------------------------------------------------------------
@dataclass
class FlopChar:
    edges: EdgeTables = None
    constraints: dict = field(default_factory=dict)   # (check, edge) -> 3x3 ns
    pulse: dict = field(default_factory=dict)         # clk_high, clk_low, reset_low ns


def jobs(cell, netlist: Path, corner: str, run_dir: Path) -> list:
    """Independent pieces of work, longest first: (key, function, args). Run them in any
    order (or in parallel) and give the results to `assemble`."""
    sc = subckt(netlist)
    p = pins(cell)
    run_dir = Path(run_dir)
    out = [(("search", n), constraints, (sc, p, corner, chain, run_dir)) for n, chain in enumerate(CHAINS)]
    out += [(("edge", i, g), edge_rows, (sc, p, corner, i, g, run_dir)) for i, g in edge_jobs()[::-1]]
    out += [(("caps",), pin_caps, (sc, p, corner, run_dir)), (("leakage",), leakage, (sc, p, corner, run_dir))]
    return out


def assemble(results: dict):
    """{key: result} of every job -> (FlopChar, caps, leakage)."""
    ch = FlopChar()
    ch.edges = edge_tables({k[1:]: v for k, v in results.items() if k[0] == "edge"})
    for key, v in results.items():
        if key[0] == "search":
            for (check, edge), t in v.items():
                if check == "pulse":
                    ch.pulse = t
                else:
                    ch.constraints[(check, edge)] = t
    return ch, results[("caps",)], results[("leakage",)]


def characterise(cell, netlist: Path, corner: str, run_dir: Path, pool=None):
    """(FlopChar, caps, leakage) of one flop at one corner; jobs in `pool` if given."""
    work = jobs(cell, netlist, corner, run_dir)
    if pool is None:
        return assemble({k: f(*a) for k, f, a in work})
    futs = {k: pool.submit(f, *a) for k, f, a in work}
    return assemble({k: fu.result() for k, fu in futs.items()})
