"""A second ring bench, written apart from characterise/ring_bench.py, that re-measures the
figures reports/ring_oscillators.md gives (tests/test_ring_report.py runs it on SUBSET at
every corner of the report, our rings and the kit's rings beside them).

What it shares with the report's bench is only what defines the ring: the flat R+C netlist
(and the project's one reader of it), the kit's models at the corner, the 2 fF on the read-out output and the ring nodes n0..n10
the layout names. Everything else is its own:
- the enable starts low (the operating point is the ring at rest, its levels given to ngspice
  as a .nodeset) and steps high at EN_STEP with a ramp of RAMP;
- every time is measured by ngspice's own `meas` commands, nothing from written waveforms:
  the rises of n0 at VDD/2 give the period; each stage's delay is a TRIG/TARG pair (the m-th
  rise or fall of its input to the m-th crossing of its output that it causes); the charge
  drawn from VDD is ngspice's INTEG between two rises of n0;
- the stage delay is the mean of (tpHL + tpLH) / 2 over the cell stages. The report derives
  it from the period instead, (period/2 - enable stage) / stages; over whole periods the two
  are the same quantity, so a slip in either formula shows as a difference.
"""
import concurrent.futures as cf
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..characterise.spice import jobs, lib_line, ngspice
from ..extract.subckt import read as read_subckt
from ..tech.spec import CORNERS
from . import figures as fig_text

EN_STEP = 0.1        # ns
RAMP = 0.01          # ns
FIRST = 2            # the first edge measured: the first period after the start is left out
PERIODS = 2          # whole periods measured
STEP = 8             # time step at most 1/STEP of the expected stage delay
WINDOW = 1.6         # the first run lasts for periods of WINDOW x the expected one (the band's top)
# This bench against the report, relative. Measured on SUBSET and the kit rings beside it
# (26 rings) at typ and slow: 0.44 % at most (a kit ring's energy), the delays within 0.29 %.
# A factor 2 is a hundred times the limit; tpHL and tpLH exchanged differ by more than twice it
# in every ring of SUBSET but ring_inv_4_A_fo1 and ring_buf_4_A_fo1, whose edges are within
# 2 % of each other.
TOLERANCE = 0.01

# One ring per cell family and fan-out, and the kit rings beside them: in each family and
# fan-out the ring whose tpHL and tpLH differ most in the report (the smaller of typ and slow),
# so that the two edges exchanged show wherever the cells make them differ.
SUBSET = ("ring_inv_4_A_fo1", "ring_inv_1_A_fo2", "ring_inv_1_A_fo4", "ring_buf_4_A_fo1",
          "ring_nand4_1_A_fo1", "ring_nand4_1_C_fo2", "ring_nand4_1_D_fo4",
          "ring_nor4_2_A_fo1", "ring_nor4_1_A_fo2", "ring_nor4_1_A_fo4",
          "ring_a211oi_1_B1_fo1", "ring_o211ai_1_A1_fo1", "ring_a21oai_1_B_fo1")


def family(cell: str) -> str:
    """cr_nand3_2 -> nand, cr_a211oi_1 -> aoi, cr_o22ai_1 -> oai, sg13g2_inv_1 -> inv."""
    base = re.sub(r"^(cr|sg13g2)_|_\d+$", "", cell)
    base = re.sub(r"\d+$", "", base)
    if re.fullmatch(r"a\d+oi", base):
        return "aoi"
    if re.fullmatch(r"o\d+ai", base):
        return "oai"
    return base


class RecheckError(RuntimeError):
    pass


@dataclass
class Figures:
    f_ghz: float
    tphl_ps: float
    tplh_ps: float
    stage_ps: float
    energy_fj: float


def _edges(inverting: bool) -> list:
    """(input edge, output edge) of a stage: at rest every node sits at a rail, so the m-th
    edge of each kind at a stage's input causes the m-th edge of the kind it turns it into."""
    return [("rise", "fall"), ("fall", "rise")] if inverting else [("rise", "rise"), ("fall", "fall")]


def deck(netlist: Path, corner: str, stages: int, inverting: bool, expected: float, window: float) -> tuple:
    """(deck text, names of the stage delay measures by output direction). expected: the
    ring's period as a Liberty predicts it, ns; the run lasts the start and the measured
    periods at `window` x that."""
    sc = read_subckt(netlist)
    name, ports = sc.name, list(sc.ports)
    nets = {"EN": "en", "OUT": "out", "VDD": "vdd", "VSS": "0"}
    if sorted(ports) != sorted(nets):
        raise RecheckError(f"{name}: ports {ports}, expected {sorted(nets)}")
    vdd, half = CORNERS[corner].vdd, CORNERS[corner].vdd / 2
    # at rest n0 is high (the enable NAND's B is low); each stage passes its level on
    rest = [True]
    for _ in range(stages):
        rest.append(rest[-1] != inverting)
    t_stop = EN_STEP + RAMP + (FIRST + PERIODS + 0.5) * expected * window
    t_max = expected / (2 * (stages + 1)) / STEP
    meas, names = [], {"fall": [], "rise": []}
    last = FIRST + PERIODS
    meas += [f"meas tran t_a when v(xr.n0)={half} rise={FIRST}",
             f"meas tran t_b when v(xr.n0)={half} rise={last}",
             "meas tran q integ i(vdd) from=$&t_a to=$&t_b"]
    for k in range(1, stages + 1):
        for e_in, e_out in _edges(inverting):
            for m in range(FIRST, last):
                n = f"d{k}_{e_out}_{m}"
                names[e_out].append(n)
                meas.append(f"meas tran {n} trig v(xr.n{k - 1}) val={half} {e_in}={m} "
                            f"targ v(xr.n{k}) val={half} {e_out}={m}")
    text = "\n".join([
        f"* second ring bench: {name} ({corner})", lib_line(corner), f".temp {CORNERS[corner].temp_c}",
        f".include {Path(netlist).resolve()}",
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 PWL(0 0 {EN_STEP}n 0 {EN_STEP + RAMP}n {vdd})",
        "Cout out 0 2f",
        # Magic leaves metal coupled only by capacitance as a floating node: a shunt keeps the
        # DC matrix regular
        ".option rshunt=1e12",
        f"Xr {' '.join(nets[p] for p in ports)} {name}",
        ".nodeset " + " ".join(f"v(xr.n{k})={vdd if h else 0}" for k, h in enumerate(rest)),
        f".tran {t_max / 4:.4g}n {t_stop:.4g}n 0 {t_max:.4g}n",
        ".control", "run", *meas, ".endc", ".end"]) + "\n"
    return text, names


def figures(meas: dict, names: dict, corner: str, stages: int, label: str) -> Figures:
    """The report's five figures from ngspice's measures; a measure ngspice could not make
    (an edge that never came) is an error, never a smaller average."""
    want = ["t_a", "t_b", "q"] + names["fall"] + names["rise"]
    missing = [n for n in want if n not in meas]
    if missing:
        raise RecheckError(f"{label} ({corner}): ngspice made no {', '.join(missing[:6])}"
                           f"{' ...' if len(missing) > 6 else ''} ({len(missing)} of {len(want)} measures)")
    period = (meas["t_b"] - meas["t_a"]) / PERIODS * 1e9                      # ns
    hl = sum(meas[n] for n in names["fall"]) / len(names["fall"]) * 1e12      # ps
    lh = sum(meas[n] for n in names["rise"]) / len(names["rise"]) * 1e12
    charge = -meas["q"]                                                        # C drawn from VDD
    energy = CORNERS[corner].vdd * charge / PERIODS / (2 * (stages + 1)) * 1e15
    return Figures(1.0 / period, hl, lh, (hl + lh) / 2, energy)


def run(netlist: Path, corner: str, stages: int, inverting: bool, expected: float, run_dir: Path,
        label: str) -> Figures:
    """The ring's figures; a ring slower than WINDOW x `expected` is run again with twice the
    window (its step stays), a second shortfall is an error."""
    for window in (WINDOW, 2 * WINDOW):
        text, names = deck(netlist, corner, stages, inverting, expected, window)
        meas = ngspice(text, run_dir, f"{label}_{corner}", timeout=1800)
        if "t_b" in meas:
            break
    return figures(meas, names, corner, stages, label)


def run_all(jobs_: list, run_dir: Path) -> dict:
    """jobs_: [(label, netlist, corner, stages, inverting, expected period ns)] -> {(label,
    corner): Figures or the error's text}, in parallel ngspice runs (one thread each)."""
    def one(j):
        label, netlist, corner, stages, inverting, expected = j
        try:
            return (label, corner), run(netlist, corner, stages, inverting, expected, run_dir, label)
        except (RecheckError, RuntimeError) as e:
            return (label, corner), str(e)
    with cf.ThreadPoolExecutor(jobs()) as ex:
        return dict(ex.map(one, jobs_))


# --- the committed report against this run and against this bench --------------------------------
IDENTITY = ("cell", "input", "held", "FO", "stages", "kit ring")
PAIRS = (("f GHz", "f_ghz"), ("tpHL ps", "tphl_ps"), ("tpLH ps", "tplh_ps"), ("stage ps", "stage_ps"),
         ("energy fJ", "energy_fj"))
KIT_PAIRS = (("kit stage ps", "stage_ps"), ("kit energy fJ", "energy_fj"))


def _num(text):
    try:
        return float(text)
    except ValueError:
        return None


def stale(committed: dict, fresh: dict, columns, every=False) -> list:
    """committed: ring -> {column: text} (rings/report.py read()); fresh: ring -> {column:
    words, or a figure unrounded} (report.row_values(), fit_values()). Each figure of each
    fresh ring must be within half a unit of the committed figure's last printed digit, so a
    tie may print either way; words must be the same. A fresh figure already rounded would
    be a digit off on a tie. every=True: the report lists exactly the fresh rings."""
    out = [f"{r}: not in the report" for r in fresh if r not in committed]
    if every:
        out += [f"{r}: in the report, not built by this run" for r in committed if r not in fresh]
    for ring, row in fresh.items():
        old = committed.get(ring)
        for c in columns if old else ():
            a, b = old[c], row[c]
            ok = fig_text.same(a, b) if _num(a) is not None and _num(b) is not None else a == b
            if not ok:
                out.append(f"{ring} {c}: report {a}, this run {b}")
    return out


def _pairs(rows: dict, ours: dict, kit: dict):
    """(ring, column, report text, this bench's figure, or the text of why there is none)."""
    for ring, got in ours.items():
        row = rows.get(ring)
        if row is None:
            yield ring, None, None, "not in the report"
            continue
        k = kit.get(row["kit ring"], f"{row['kit ring']} not measured by this bench")
        for name, measured, pairs in ((ring, got, PAIRS), (row["kit ring"], k, KIT_PAIRS)):
            if isinstance(measured, str):
                yield name, None, None, measured
                continue
            for col, attr in pairs:
                yield ring, col, row[col], getattr(measured, attr)


def largest_deviations(rows: dict, ours: dict, kit: dict) -> dict:
    """column -> the largest |report / this bench - 1| over the rings measured."""
    out = {}
    for _, col, text, want in _pairs(rows, ours, kit):
        if col is not None and _num(text) is not None:
            out[col] = max(out.get(col, 0.0), abs(_num(text) / want - 1))
    return out


def disagreements(rows: dict, ours: dict, kit: dict, tol=TOLERANCE) -> list:
    """The report's rows at one corner against this bench: ours, ring -> Figures (or the text
    of its error); kit, kit ring -> Figures (or error). Each of our five figures and the kit
    ring's two within tol of this bench."""
    out = []
    for name, col, text, want in _pairs(rows, ours, kit):
        if col is None:
            out.append(f"{name}: {want}")
            continue
        have = _num(text)
        if have is None or abs(have - want) > tol * abs(want):
            out.append(f"{name} {col}: report {text}, this bench {want:.4g}")
    return out


RATIOS = (("delay ratio", "stage ps", "kit stage ps"), ("energy ratio", "energy fJ", "kit energy fJ"))


def ratio_slack(num: str, den: str, ratio: str) -> float:
    """How far a printed ratio may sit from the quotient of the printed figures: half a unit
    of its own last digit, and what half a unit of each figure's moves the quotient."""
    n, d = float(num), float(den)
    return 0.5 * fig_text.unit(ratio) + n / d * (0.5 * fig_text.unit(num) / n + 0.5 * fig_text.unit(den) / d)


def ratio_faults(rows: dict) -> list:
    """Each row's delay and energy ratios against its own figures (ours over the kit's)."""
    out = []
    for ring, row in rows.items():
        for col, num, den in RATIOS:
            vals = [_num(row[c]) for c in (col, num, den)]
            if None in vals or vals[2] == 0:
                out.append(f"{ring} {col}: not a figure ({row[col]}, {row[num]}, {row[den]})")
                continue
            r, n, d = vals
            if abs(r - n / d) > ratio_slack(row[num], row[den], row[col]):
                out.append(f"{ring} {col}: {row[col]}, its figures give {n / d:.4f}")
    return out


# The report fits the delays as its table prints them (rings/report.py stage_delays), so a fit
# of the table gives its fit row to the row's printed digits: half a unit of the digit
# rings/report.py fit_row prints (0.01 ps, 0.0001 in R^2; the ring count exactly).
FIT_HALF_UNIT = {"a1": 0.005, "a2": 0.005, "a3": 0.005, "c": 0.005, "largest": 0.005, "R²": 0.00005, "rings": 0}
FIT_FAMILIES = {"NAND": "nand", "NOR": "nor"}


def _fit_points(rows: dict, family: str, klass: str) -> list:
    """(FI, FO, stage ps) of the drive-1 rings of one family (cr_inv_1 is FI = 1) whose input
    is the class's: the first letter (nearest the output) or the FI-th (nearest the rail)."""
    stem = FIT_FAMILIES[family]
    pts = []
    for row in rows.values():
        m = re.fullmatch(rf"cr_(?:inv|{stem}(\d))_1", row["cell"])
        if not m:
            continue
        fi = int(m.group(1) or 1)
        want = "A" if klass == "nearest output" else chr(ord("A") + fi - 1)
        if row["input"] == want:
            pts.append((fi, int(row["FO"]), float(row["stage ps"])))
    return pts


def table_fit(rows: dict, family: str, klass: str, const: bool) -> dict:
    """A least-squares fit (normal equations) of the stage delays the corner table prints:
    a1, a2, a3 (and c with const), R², largest (|residual|), rings."""
    pts = _fit_points(rows, family, klass)
    x = np.array([[fi, fi * fi, fo] + ([1.0] if const else []) for fi, fo, _ in pts], float)
    if len(pts) <= x.shape[-1]:
        raise RecheckError(f"{family} {klass}: {len(pts)} rings in the table, too few for the fit")
    y = np.array([d for *_, d in pts])
    beta = np.linalg.solve(x.T @ x, x.T @ y)
    res = y - x @ beta
    out = dict(zip(["a1", "a2", "a3", "c"], map(float, beta)))
    out.update({"R²": 1 - float(res @ res) / float(((y - y.mean()) ** 2).sum()),
                "largest": float(np.abs(res).max()), "rings": len(pts)})
    return out


# The terms a form may name, in the order the report writes them: the three of the
# specification's form, then the constant.
FIT_TERMS = ("a1·FI", "a2·FI²", "a3·FO", "c")


def form_has_constant(form: str) -> bool:
    """Read a row's form, 'a1·FI + a2·FI² + a3·FO' with or without ' + c': whether it has the
    constant. Any other form is an error, never a guess."""
    terms = [t.strip() for t in form.split("+")]
    if terms not in (list(FIT_TERMS[:3]), list(FIT_TERMS)):
        raise RecheckError(f"form '{form}' is not {' + '.join(FIT_TERMS[:3])} with or without + c")
    return "c" in terms


def fit_faults(report) -> list:
    """Each row of the report's fit table against table_fit of its own corner table, in the
    form the row names: every figure within FIT_HALF_UNIT, and a form without the constant
    writes no figure for c."""
    out = []
    for f in report.fits:
        label = f"{f['corner']} {f['form']} {f['family']} {f['input']}"
        try:
            if f["corner"] not in report.rows or f["family"] not in FIT_FAMILIES:
                raise RecheckError("no such corner table or family")
            const = form_has_constant(f["form"])
            want = table_fit(report.rows[f["corner"]], f["family"], f["input"], const)
        except RecheckError as e:
            out.append(f"{label}: {e}")
            continue
        if not const and f["c ps"] != "-":
            out.append(f"{label} c ps: report {f['c ps']}, a form without the constant has none")
        for col, text in f.items():
            key = col.split()[0]
            if key not in want:
                continue
            have = _num(text)
            if have is None or abs(have - want[key]) > FIT_HALF_UNIT[key] * (1 + 1e-9):
                out.append(f"{label} {col}: report {text}, the table's fit {want[key]:.4f}")
    return out
