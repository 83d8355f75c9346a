"""The list of figures not yet met: reports/unmet.md.

Each figure of clusterring/tech/goals.py is measured here from what is committed (reports/,
views/, the catalogue and the chip's netlist generator, the kit's own Liberty under
$PDK_ROOT) and from the CI run's own time (reports/ci_times.md, written by the run). A
figure that misses its goal is a row: figure, goal, measured value, where, area and issue.
Every row is computed, none written in: a row leaves when its measurement meets its goal.

    python -m clusterring.unmet            write reports/unmet.md
    python -m clusterring.unmet --check    exit 1 when the committed list is not the regenerated one
"""
import itertools
import math
import re
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import build
from .tech.goals import GOALS, Goal
from .tech.spec import CORNERS, LIBERTY_CORNERS, LIMITS
from .views import liberty_read as lr

REPORT = build.ROOT / "reports" / "unmet.md"
KIT_POINT = (0.05, 0.0115)          # ns input slew, pF load: where our cells meet the kit's
CHAIN_MIN = 64                      # a shift-register chain counts from this length


@dataclass(frozen=True)
class Measured:
    key: str           # the goal's key
    subject: str       # what it was measured on ('' when the figure is one number)
    value: float       # compared with the goal (NaN: could not be measured)
    text: str          # the measured value as the list shows it
    where: str         # the report, view or code it comes from


@dataclass(frozen=True)
class Row:
    goal: Goal
    m: Measured

    def cells(self) -> list:
        g, m = self.goal, self.m
        fig = g.figure + (f" ({m.subject})" if m.subject else "")
        return [g.area, fig, g.text(), m.text, m.where, f"#{g.issue}" if g.issue else "-"]


def rows(measured: list, goals: dict = GOALS) -> list:
    """Every measurement that misses its goal, in the goals' order."""
    order = list(goals)
    out = [Row(goals[m.key], m) for m in measured if not goals[m.key].met(m.value)]
    return sorted(out, key=lambda r: (order.index(r.goal.key), r.m.subject))


def _frac(have: int, need: int, key: str, what: str, where: str, subject="") -> Measured:
    return Measured(key, subject, have / need if need else float("nan"), f"{have} of {need} {what}", where)


# --- the library's own data -------------------------------------------------------------------------
@lru_cache(maxsize=None)
def _library():
    """(cells, truth tables, ring specs) from the catalogue and the committed Verilog model."""
    from .characterise.verilog_model import truth_tables
    from .rings.spec import ring_specs
    cells = build.netlists()
    truth = truth_tables(cells, build.VIEWS / "clusterring.v")
    return cells, truth, ring_specs(cells, truth)


def _multi_input(cells):
    return [c for c in cells if c.kind == "logic" and len(c.inputs) >= 2]


def inverting_states(cell, table) -> list:
    """Every (inputs switching together, held values of the others) under which the output
    inverts the switching inputs: what the data-dependent array must probe."""
    out_pin = cell.outputs[0]
    found = []
    for n in range(1, len(cell.inputs) + 1):
        for sw in itertools.combinations(cell.inputs, n):
            rest = [p for p in cell.inputs if p not in sw]
            for held in itertools.product((0, 1), repeat=len(rest)):
                h = dict(zip(rest, held))
                v = [table[tuple(x if p in sw else h[p] for p in cell.inputs)][out_pin] for x in (0, 1)]
                if v == [1, 0]:
                    found.append((sw, tuple(sorted(h.items()))))
    return found


def _sensitising_states(cell, table) -> list:
    """(pin, held) for every input and every state of the others in which it alone sets the output."""
    return [(sw[0], held) for sw, held in inverting_states(cell, table) if len(sw) == 1]


# --- phase 2 ------------------------------------------------------------------------------------------
def flop_chains(verilog: str, flop="cr_dfrbp_1") -> list:
    """Lengths of the shift-register chains in a netlist: flip-flops whose D is another's Q
    on the same clock net, followed from each chain's head."""
    insts = {}
    for m in re.finditer(rf"\b{flop}\s+(\w+)\s*\((.*?)\);", verilog, re.S):
        insts[m.group(1)] = dict(re.findall(r"\.(\w+)\(([^()]*)\)", m.group(2)))
    by_q = {p.get("Q"): n for n, p in insts.items()}
    nxt = {}
    for n, p in insts.items():
        src = by_q.get(p.get("D"))
        if src and insts[src].get("CLK") == p.get("CLK"):
            nxt[src] = n
    heads = set(nxt) - set(nxt.values())
    out = []
    for h in sorted(heads):
        k, n = 1, h
        while n in nxt and k <= len(insts):
            n, k = nxt[n], k + 1
        out.append(k)
    return out


def m_chains() -> Measured:
    from .chip import design
    _, _, specs = _library()
    chains = flop_chains(design.verilog([s.name for s in specs]))
    long = sum(k for k in chains if k >= CHAIN_MIN)
    text = (f"{long} (longest chain {max(chains)})" if chains else
            "0: the chip's flip-flops form no shift-register chain (only the ripple divider)")
    return Measured("shift_register_chains", "", long, text, "chip netlist (clusterring/chip/design.py)")


def m_data_dependent() -> Measured:
    cells, truth, specs = _library()
    need = {(c.name, sw, held) for c in _multi_input(cells) if c.name.endswith("_1")
            for sw, held in inverting_states(c, truth[c.name])}
    have = {(s.cell, (s.pin,), tuple(sorted(s.side))) for s in specs} & need
    return _frac(len(have), len(need), "data_dependent_array", "states (the phase-1 rings: one state per input, "
                 "no inputs switching together)", "ring list (clusterring/rings/spec.py)")


# --- Liberty -------------------------------------------------------------------------------------------
@lru_cache(maxsize=None)
def _lib(path: Path):
    lib = lr.read(Path(path).read_text())
    return lib, lr.templates(lib), lr.cells(lib)


def _ours(root: Path, corner: str) -> Path:
    return root / "views" / CORNERS[corner].liberty


def _liberty_corners(root):
    return [k for k in CORNERS if _ours(root, k).exists()]


def m_state_arcs(root: Path) -> Measured:
    from .verify import liberty_check
    cells, truth, _ = _library()
    need = sum(len(_sensitising_states(c, truth[c.name])) for c in _multi_input(cells))
    have = min((liberty_check.states_with_arcs(_ours(root, k).read_text(), _multi_input(cells), truth)[0]
                for k in _liberty_corners(root)), default=0)
    return _frac(have, need, "liberty_state_arcs", "states with their own arc (a `when` arc beside the default "
                 "that is the largest of them; an input's only state: its one arc)", "views/*.lib")


def m_corners(root: Path) -> Measured:
    have = _liberty_corners(root)
    missing = [k for k in CORNERS if k not in have]
    return Measured("liberty_corners", "", len(have), f"{len(have)} ({', '.join(have)})"
                    + (f"; no Liberty at {', '.join(missing)}" if missing else ""), "views/*.lib")


def liberty_entry_types(lib: lr.Group) -> set:
    """The entry types a Liberty file holds: its tables, timing types and pin attributes."""
    tables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
              "rise_constraint", "fall_constraint"}
    pin_attrs = {"capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "max_transition",
                 "function", "min_pulse_width_high", "min_pulse_width_low"}
    found = set()
    for c in lib.children("cell"):
        if c.find("leakage_power"):
            found.add("leakage_power")
        for p in c.children("pin"):
            found |= pin_attrs & set(p.attrs)
            for t in p.children("timing"):
                found |= {g.name for g in t.groups} & tables
                found.add(f"timing_type {t.attr('timing_type', 'combinational')}")
                if t.attr("timing_sense"):
                    found.add("timing_sense")
            for ip in p.children("internal_power"):
                found |= {g.name for g in ip.groups} & tables
    return found


def m_referee(root: Path) -> list:
    from .verify import flop_audit, leakage_check, liberty_check, pin_charge
    path = _ours(root, LIBERTY_CORNERS[0])
    lib, _, lc = _lib(path)
    types = liberty_entry_types(lib)
    checked = types & {t for m in (liberty_check, pin_charge, leakage_check, flop_audit) for t in m.ENTRY_TYPES}
    arcs = sum(1 for c in lc.values() for t in c.find("timing") if t.children("cell_rise") or t.children("cell_fall"))
    where = "clusterring/verify/liberty_check.py"
    benches = "clusterring/verify/liberty_check.py, pin_charge.py, leakage_check.py, flop_audit.py"
    return [_frac(len(checked), len(types), "liberty_referee_types", f"types ({', '.join(sorted(checked))})", benches),
            _frac(liberty_check.arcs_checked(path.read_text(), *_library()[:2]), arcs, "liberty_referee_arcs",
                  "arcs (a logic cell's first arc and the flip-flop's at two points, the others at one)", where)]


def m_constraint_range(root: Path) -> Measured:
    worst, size = math.inf, ""
    for k in _liberty_corners(root):
        _, tm, lc = _lib(_ours(root, k))
        for c in lc.values():
            for t in c.find("timing"):
                for g in t.children("rise_constraint") + t.children("fall_constraint"):
                    i1, i2, _ = lr.table(g, tm)
                    top = min(max(i1), max(i2 or i1))
                    if top < worst:
                        worst, size = top, f"{len(i1)}x{len(i2)}"
    if worst == math.inf:
        return Measured("ff_constraint_slew_range", "", float("nan"), "no constraint tables", "views/*.lib")
    return Measured("ff_constraint_slew_range", "", worst, f"{size} tables up to {worst:g} ns", "views/*.lib")


def m_flop_audit(root: Path) -> list:
    """From the separate flip-flop bench's report (reports/flipflop_audit.md)."""
    from .verify.flop_audit import read_entry_rows, read_report
    path = root / "reports" / "flipflop_audit.md"
    where = "reports/flipflop_audit.md"
    if not path.exists():
        return [Measured(k, "", float("nan"), "not measured (no report)", where)
                for k in ("ff_hold_safe", "ff_mpw_low", "ff_entries_bench", "ff_toggle_energy", "ff_reset_b_cap")]
    rep = read_report(path)
    corners = sorted({k for k, _ in rep}, key=list(CORNERS).index)
    out = []

    def each(key, fn):
        for k in corners:
            out.append(Measured(key, k, *fn(k), where))

    def hold(k):
        wrong, pts = rep[(k, "hold_bad_captures")][:2]
        lo, hi = rep[(k, "hold_optimism_min")][0], rep[(k, "hold_optimism_max")][0]
        return wrong, f"{wrong:g} of {pts:g} points; the tables {lo:g} to {hi:g} ps optimistic"

    def mpw(k):
        need = {d: rep[(k, f"mpw_low_capture{d}")] for d in (0, 1)}
        short = max(v[0] - v[1] for v in need.values())
        return short, (f"needs {need[0][0]:g} ps capturing 0, {need[1][0]:g} ps capturing 1; "
                       f"the Liberty says {need[0][1]:g} ps")

    rows = read_entry_rows(path)

    def entries(k):
        mine = {n: r for (c, n), r in rows.items() if c == k}
        bad = sorted({n.split(" rise_constraint")[0].split(" fall_constraint")[0] for n, r in mine.items()
                      if r["at"] is False or r["below"] is True})
        n = sum(1 for r in mine.values() if r["at"] is False or r["below"] is True)
        return n, f"{n} of {len(mine)} ({', '.join(bad)})" if n else f"0 of {len(mine)}"

    def energy(k):
        meas, lib = rep[(k, "toggle_energy")][:2]
        return lib / meas, f"{lib / meas:.2f} ({lib:g} pJ in the Liberty, {meas:g} pJ measured)"

    def cap(k):
        f, r = rep[(k, "reset_b_cap_fall")], rep[(k, "reset_b_cap_rise")]
        worst = min(f[1] / f[0], r[1] / r[0])
        return worst, f"{worst:.2f} (measured {f[0]:g} / {r[0]:g} fF falling / rising, the Liberty {f[1]:g} / {r[1]:g} fF)"

    each("ff_hold_safe", hold)
    each("ff_mpw_low", mpw)
    each("ff_entries_bench", entries)
    each("ff_toggle_energy", energy)
    each("ff_reset_b_cap", cap)
    return out


def m_transition_limit(root: Path) -> list:
    out = []
    for k in _liberty_corners(root):
        _, tm, lc = _lib(_ours(root, k))
        tabs = [lr.table(g, tm) for c in lc.values() for t in c.find("timing")
                for g in t.children("rise_transition") + t.children("fall_transition")]
        over = [max(max(r) for r in rows) for _, _, rows in tabs if max(max(r) for r in rows) > LIMITS.max_transition_ns]
        out.append(Measured("output_transition_limit", k, len(over),
                            f"{len(over)} of {len(tabs)} (up to {max(over):.3g} ns)" if over else f"0 of {len(tabs)}",
                            f"views/{CORNERS[k].liberty}"))
    return out


# --- cells against the kit ------------------------------------------------------------------------------
def m_area(root: Path) -> Measured:
    text = (root / "reports" / "cells.md").read_text()
    head = "| cell | devices | total W um | sites | area um2 | kit cell | kit area um2 | ratio |"
    table = text.split(head, 1)[1].split("\n\n", 1)[0]
    ratios = {c[0]: float(c[7]) for c in (l.strip("|").split("|") for l in table.splitlines()[2:])
              if len(c) == 8 and c[7].strip() != "-"}
    ratios = {k.strip(): v for k, v in ratios.items()}
    worst = max(ratios.values())
    over = sorted(n for n, r in ratios.items() if r > GOALS["area_vs_kit"].limit)
    return Measured("area_vs_kit", "", worst, f"{worst:.2f}; {len(over)} of {len(ratios)} cells above the goal",
                    "reports/cells.md")


def _worst_delay(cell: lr.Group, tm: dict, related=None) -> float:
    vals = [lr.interpolate(lr.table(g, tm), *KIT_POINT)
            for t in cell.find("timing") if related is None or t.attr("related_pin") == related
            if t.attr("timing_type", "combinational") in ("combinational", "rising_edge")
            for g in t.children("cell_rise") + t.children("cell_fall")]
    return max(vals)


def m_delay(root: Path) -> list:
    from .tech.pdk import stdcell_lib
    from .verify.kit_cells import counterpart
    k = CORNERS["typ"]
    _, tm, ours = _lib(_ours(root, "typ"))
    _, ktm, kit = _lib(stdcell_lib(k.kit_liberty))
    out = []
    for name, cell in ours.items():
        kn = counterpart(name)
        if not kn or kn not in kit or not cell.find("timing"):
            continue
        if cell.find("ff"):
            a, b = _worst_delay(cell, tm, "CLK"), _worst_delay(kit[kn], ktm, "CLK")
            out.append(Measured("ff_clk_to_q_vs_kit", name, a / b, f"{a / b:.2f} ({a * 1e3:.0f} ps against "
                                f"{kn} {b * 1e3:.0f} ps)", f"views/{k.liberty}, the kit's {k.kit_liberty}"))
            continue
        a, b = _worst_delay(cell, tm), _worst_delay(kit[kn], ktm)
        out.append(Measured("delay_vs_kit", name, a / b, f"{a / b:.2f} ({a * 1e3:.1f} ps against {kn} "
                            f"{b * 1e3:.1f} ps)", f"views/{k.liberty}, the kit's {k.kit_liberty}"))
    return out


# --- rings ------------------------------------------------------------------------------------------------
def m_ring_band(root: Path) -> Measured:
    from .rings import library as rlib
    from .rings.predict import Predictor
    from .verify.spec_check import ring_frequencies
    cells, truth, _ = _library()
    text = (root / "reports" / "ring_oscillators.md").read_text()
    ratios = []
    for k in LIBERTY_CORNERS:
        f = ring_frequencies(text, k)
        p = Predictor(_ours(root, k).read_text())
        ratios += [1.0 / f[r.name] / p.period(r.block) for r in rlib.rings(cells, truth) if r.name in f]
    lo, hi = min(ratios), max(ratios)
    return Measured("ring_vs_liberty", "", max(abs(lo - 1), abs(hi - 1)),
                    f"{max(abs(lo - 1), abs(hi - 1)):.2f} (periods {lo:.2f} to {hi:.2f} x the prediction, "
                    f"{len(ratios)} rings at {', '.join(LIBERTY_CORNERS)})",
                    "reports/ring_oscillators.md against views/*.lib (rings/predict.py)")


def m_ring_positions() -> Measured:
    from .rings import positions
    _, _, specs = _library()
    rings = {(s.cell, s.pin) for s in specs}
    # a buffer has no stack position on either side (two stages): nothing to pair
    rows_ = [r for r in positions.pairings() if (r.cell, r.pin) in rings and r.same is not None]
    off = [f"{r.cell} {r.pin}" for r in rows_ if not r.same]
    return Measured("ring_kit_position", "", len(off),
                    f"{len(off)} of {len(rows_)}" + (f": {', '.join(off)}" if off else ""),
                    "clusterring/rings/positions.py on views/clusterring.cdl and the kit's CDL")


def m_fit(root: Path) -> list:
    from .rings.fit import CLASSES, FAMILIES, SPEC_FORM
    from .rings.report import CORNER_NAMES, read
    rep = read((root / "reports" / "ring_oscillators.md").read_text())
    head, fits = rep.fit_head, rep.fits
    # the goal is the R^2 of the specification's form: only the rows that name it, and one for
    # every corner, family and class, a missing one not measured
    r2 = {(f["corner"], f["family"], f["input"]): f["R²"] for f in fits if f["form"] == SPEC_FORM}
    out = []
    for key in itertools.product(CORNER_NAMES, FAMILIES, CLASSES):
        text = r2.get(key)
        value = float(text) if text else float("nan")
        said = f"{text} (the form {SPEC_FORM})" if text else f"not measured: no row of the form {SPEC_FORM}"
        out.append(Measured("fit_r2", " ".join(key), value, said, "reports/ring_oscillators.md"))
    coeffs = [h for h in head if re.match(r"a\d|c ", h)]
    errs = [h for h in head if "error" in h or "±" in h]
    out.append(_frac(len(errs), len(coeffs), "fit_std_errors",
                     f"coefficients ({', '.join(h.split()[0] for h in coeffs)}) with a standard error",
                     "reports/ring_oscillators.md"))
    return out


# --- LEF -----------------------------------------------------------------------------------------------------
def m_lef(root: Path) -> list:
    text = (root / "views" / "clusterring.lef").read_text()
    pins = re.findall(r"^  PIN (\S+)\n(.*?)^  END \1", text, re.M | re.S)
    signal = [b for _, b in pins if "USE SIGNAL" in b or not re.search(r"USE (POWER|GROUND)", b)]
    with_ant = [b for b in signal if "ANTENNA" in b]
    cells = len(re.findall(r"CLASS CORE ANTENNACELL", text))
    return [_frac(len(with_ant), len(signal), "lef_antenna", "signal pins", "views/clusterring.lef"),
            Measured("antenna_cell", "", cells, f"{cells}", "views/clusterring.lef")]


def m_extraction(root: Path) -> list:
    """reports/extraction.md (make report): R+C against C-only per net, the layout switch."""
    where = "reports/extraction.md"
    path = root / "reports" / "extraction.md"
    text = path.read_text() if path.exists() else ""
    m = re.search(r"Largest deviation over every cell and ring: ([\d.]+) % \((every cell and ring checked)?([^)]*)\)", text)
    if not m:
        rc = Measured("rc_vs_c_per_net", "", float("nan"), "not measured", where)
    else:
        full = bool(m.group(2)) and "errors" not in m.group(3)
        rc = Measured("rc_vs_c_per_net", "", float(m.group(1)) if full else float("nan"),
                      f"{m.group(1)} %" + ("" if full else " (not every cell and ring checked, or netlist errors)"),
                      where)
    s = re.search(r"MOS instances with their switch: (\d+) of (\d+)\.", text)
    switch = _frac(int(s.group(1)), int(s.group(2)), "pre_layout_set", "MOS instances", where) if s else \
        Measured("pre_layout_set", "", float("nan"), "not measured", where)
    return [rc, switch, m_repeat(text, where)]


def m_repeat(text: str, where: str) -> Measured:
    """The repeatability section: every ring, ours among them, over at least RUNS extractions."""
    from .verify.rc_repeat import RUNS
    runs = re.search(r"Every ring extracted flat (\d+) times", text)
    same = re.search(r"Rings whose netlists are the same text in every run: (\d+) of (\d+)\.", text)
    ours = len(_library()[2])
    if not runs or not same:
        return Measured("rc_repeatable", "", float("nan"), "not measured", where)
    if int(runs.group(1)) < RUNS or int(same.group(2)) < ours:
        return Measured("rc_repeatable", "", float("nan"), f"{same.group(2)} rings over {runs.group(1)} runs: "
                        f"fewer than {RUNS} runs or than our {ours} rings", where)
    return _frac(int(same.group(1)), int(same.group(2)), "rc_repeatable", "rings", where)


# --- chip and CI ------------------------------------------------------------------------------------------
def m_chip_sta(root: Path) -> Measured:
    text = (root / "reports" / "chip.md").read_text()
    timed = {}
    for m in re.finditer(r"STA (\w+): worst setup slack (-?[\d.]+) ns, worst hold slack (-?[\d.]+) ns"
                         r"(?: \(clock [\d.]+ ns\))?(;.*)?$", text, re.M):
        timed[m.group(1)] = float(m.group(2)) >= 0 and float(m.group(3)) >= 0 and not m.group(4)
    met = [k for k in CORNERS if timed.get(k)]
    why = [f"{k}: " + ("no Liberty" if k not in LIBERTY_CORNERS else "not timed" if k not in timed
                       else "negative slack or warnings") for k in CORNERS if k not in met]
    return Measured("chip_sta_corners", "", len(met), f"{len(met)} ({', '.join(met) or 'none'})"
                    + (f"; {'; '.join(why)}" if why else ""), "reports/chip.md")


def m_bigblock(root: Path) -> list:
    """The big block's figures from its committed report (reports/bigblock.md, written by
    clusterring/flow/bigblock.py): our platform's router and antenna counts, and area and
    best closing period over the kit platform's."""
    from .flow import bigblock as bb
    where = "reports/bigblock.md"
    path = root / "reports" / "bigblock.md"
    keys = ("bigblock_route_drc", "bigblock_antenna", "bigblock_area_vs_kit", "bigblock_period_vs_kit")
    if not path.exists():
        return [Measured(k, "", float("nan"), "not measured (no report)", where) for k in keys]
    t = bb.read_report(path.read_text())

    def cell(row, i):
        return t.get(row, ("-", "-", "-"))[i]

    out = []
    drc = bb.number(cell(bb.ROW_DRT, 0))
    out.append(Measured("bigblock_route_drc", "", drc, "not measured (the block did not reach detailed routing)"
                        if drc != drc else f"{cell(bb.ROW_DRT, 0)}; the kit platform: {cell(bb.ROW_DRT, 1)}", where))
    ant, lef = cell(bb.ROW_ANT_DRT, 0), cell(bb.ROW_ANT_LEF, 0)
    nets = bb.number(ant)
    why = ([] if nets == nets else ["the detailed router did not reach its antenna check"]) + \
          ([f"the run's LEF carried antenna data on {lef} signal pins: nothing to check"] if bb.number(lef) == 0 else [])
    out.append(Measured("bigblock_antenna", "", float("nan") if why else nets,
                        f"not measured ({'; '.join(why)})" if why else
                        f"{ant} nets / pins (antenna data on {lef} signal pins of the LEF)", where))
    a, b = bb.number(cell(bb.ROW_AREA, 0)), bb.number(cell(bb.ROW_AREA, 1))
    ratio = a / b if b == b and b else float("nan")
    out.append(Measured("bigblock_area_vs_kit", "", ratio, "not measured (a platform's run did not reach global "
                        "routing)" if ratio != ratio else f"{ratio:.2f} ({cell(bb.ROW_AREA, 0)} against "
                        f"{cell(bb.ROW_AREA, 1)} um2, after global routing)", where))
    # after routing where both platforms routed; else both after global routing, and said so
    for row, stage in ((bb.ROW_BEST, "after routing"), (bb.ROW_GRT_BEST, "after global routing: ours was not routed")):
        a, b = bb.number(cell(row, 0)), bb.number(cell(row, 1))
        if a == a and b == b and b:
            out.append(Measured("bigblock_period_vs_kit", "", a / b, f"{a / b:.2f} ({cell(row, 0)} against "
                                f"{cell(row, 1)} ns, {stage})", where))
            break
    else:
        out.append(Measured("bigblock_period_vs_kit", "", float("nan"), "not measured (a platform's run did not "
                            "reach global routing)", where))
    return out


def m_ci(root: Path) -> Measured:
    text = (root / "reports" / "ci_times.md").read_text()
    m = re.search(r"Whole run: ([\d.]+) min wall on (\d+) CPUs", text)
    if not m:
        return Measured("ci_minutes", "", float("nan"), "not measured", "reports/ci_times.md")
    mins, cpus = float(m.group(1)), int(m.group(2))
    if cpus > 2:
        return Measured("ci_minutes", "", float("nan"), f"{mins:g} min on {cpus} CPUs: not a 2-core run",
                        "reports/ci_times.md")
    return Measured("ci_minutes", "", mins, f"{mins:g} min on {cpus} CPUs", "reports/ci_times.md")


def measure(root: Path = build.ROOT) -> list:
    root = Path(root)
    return [m_chains(), m_data_dependent(), m_state_arcs(root), m_corners(root), *m_referee(root),
            m_constraint_range(root), *m_flop_audit(root), *m_transition_limit(root), m_area(root),
            *m_delay(root), m_ring_band(root), m_ring_positions(), *m_fit(root), *m_extraction(root), *m_lef(root),
            m_chip_sta(root), *m_bigblock(root), m_ci(root)]


def markdown(row_list: list) -> str:
    lines = ["# Figures not yet met (generated by `python -m clusterring.unmet`; do not edit)", "",
             "Goals: clusterring/tech/goals.py, one per figure. Measured from the committed reports and views, "
             "the catalogue, the chip's netlist generator and the kit's Liberty; the CI time from the run that "
             "wrote reports/ci_times.md. CI regenerates this list, prints it at the end of every run and fails "
             "when this copy is not the regenerated one. A row leaves only when its figure meets its goal.", "",
             f"{len(row_list)} rows.", "",
             "| area | figure | goal | measured | where | issue |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(c.replace("|", "/") for c in r.cells()) + " |" for r in row_list]
    return "\n".join(lines) + "\n"


def text(root: Path = build.ROOT) -> str:
    return markdown(rows(measure(root)))


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    new = text()
    if "--check" in argv:
        if REPORT.read_text() != new:
            print("reports/unmet.md is not the regenerated list: run `python -m clusterring.unmet`")
            return 1
        return 0
    build.atomic_text(REPORT, new)
    print(new, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
