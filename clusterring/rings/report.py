"""`make report`: every ring measured at typ and slow, beside the kit's comparison rings;
the delay fit; reports/ring_oscillators.md and a plot in build/rings/. read() is the one
reader of that report."""
import time
from dataclasses import dataclass
from pathlib import Path

from .. import build
from ..tech.spec import CORNERS, PRE_LAYOUT
from ..characterise.verilog_model import truth_tables
from . import fit, kit, measure
from .spec import STAGES

REPORT = build.ROOT / "reports" / "ring_oscillators.md"
PLOT = measure.RINGS / "ring_delay.png"
CORNER_NAMES = ("typ", "slow")
COLUMNS = ("ring", "cell", "input", "held", "FO", "stages", "f GHz", "tpHL ps", "tpLH ps", "stage ps",
           "energy fJ", "kit ring", "kit stage ps", "kit energy fJ", "delay ratio", "energy ratio")
OURS = ("f GHz", "tpHL ps", "tpLH ps", "stage ps", "energy fJ")       # our ring's figures
KIT = ("kit stage ps", "kit energy fJ")                                # the kit ring's beside it
RATIOS = ("delay ratio", "energy ratio")                               # ours over the kit's


def kit_guesses(kit_names, of: dict, ours: dict) -> dict:
    """A kit ring's window: measure.WINDOW x the period of the first of our rings (in ring
    order, `of`) it stands beside, 2 ns where none oscillated; extended if the ring is slower."""
    guess = {}
    for n, k in of.items():
        o = ours.get(n)
        if k not in guess and o is not None and o.result:
            guess[k] = o.result.period * measure.WINDOW
    return {k: guess.get(k, 2.0) for k in kit_names}


def simulate_kit(kit_rings, netlists, corner: str, of: dict, ours: dict, run_dir: Path) -> dict:
    guess = kit_guesses([r.spec.name for r in kit_rings], of, ours)
    return measure.simulate(kit_rings, netlists, corner, guess, extend=3, run_dir=run_dir, **measure.REPORT)


def run(report: Path = REPORT, plot: Path = PLOT) -> str:
    t0 = time.time()
    cells, lays = build.build_library()
    tables = truth_tables(cells, build.VIEWS / "clusterring.v")
    rings = measure.build_rings(cells, lays, tables)
    ours_nets = measure.extract(rings, measure.library.RING_GDS, measure.RINGS / "extract")
    ours, t_ours = {}, {}
    for corner in CORNER_NAMES:
        t = time.time()
        ours[corner] = measure.report_run(rings, ours_nets, corner, measure.RINGS / "sim" / corner)
        t_ours[corner] = time.time() - t
    t_build = time.time() - t0 - sum(t_ours.values())
    t1 = time.time()
    kit_rings, of = measure.build_kit_rings(rings)
    kit_gds = build.BUILD / "gds" / "kit_rings.gds"
    kit_nets = measure.extract(kit_rings, kit_gds, measure.RINGS / "kit_extract")
    theirs = {corner: simulate_kit(kit_rings, kit_nets, corner, of, ours[corner], measure.RINGS / "kit_sim" / corner)
              for corner in CORNER_NAMES}
    t_kit = time.time() - t1
    fits = {c: fit.fits([r.spec for r in rings], stage_delays(ours[c])) for c in CORNER_NAMES}
    draw(rings, ours, plot)
    text = markdown(rings, ours, theirs, of, fits, plot, (t_build, t_ours, t_kit))
    build.atomic_text(report, text)
    return text


def stage_delays(outcomes: dict) -> dict:
    """name -> stage delay, ps, of every ring that oscillated, as the table prints it: the fit
    is made from the printed delays, so it can be redone from the report alone."""
    return {n: float(f"{o.result.stage * 1e3:.1f}") for n, o in outcomes.items() if o.result}


def _side(spec):
    return ", ".join(f"{p}={v}" for p, v in spec.side) or "-"


# digits each figure column is printed to
DIGITS = {"f GHz": 3, "tpHL ps": 1, "tpLH ps": 1, "stage ps": 1, "energy fJ": 2, "kit stage ps": 1,
          "kit energy fJ": 2, "delay ratio": 2, "energy ratio": 2}


def row_values(spec, o, kit_name: str, ko) -> list:
    """One ring's cells of the corner table (COLUMNS), each figure unrounded: o and ko are
    measure.Outcome (ko None when the kit ring was not simulated). A run is compared with the
    report on these, not on row(): a figure rounded again can print a digit off the report's."""
    head = [spec.name, spec.cell, spec.pin, _side(spec), str(spec.fanout), f"{STAGES}+1"]
    if not o.result:
        return head + [f"failed: {o.error}"] + [""] * (len(COLUMNS) - len(head) - 1)
    m = o.result
    k = ko.result if ko and ko.result else None
    return head + [m.frequency, m.tphl * 1e3, m.tplh * 1e3, m.stage * 1e3, m.energy, kit_name,
                   k.stage * 1e3 if k else "failed", k.energy if k else "-",
                   m.stage / k.stage if k else "-", m.energy / k.energy if k else "-"]


def row(spec, o, kit_name: str, ko) -> list:
    """row_values() as the corner table prints it."""
    return [v if isinstance(v, str) else f"{v:.{DIGITS[c]}f}"
            for c, v in zip(COLUMNS, row_values(spec, o, kit_name, ko))]


FIT_COLUMNS = ("corner", "form", "family", "input", "a1 ps/input", "a2 ps/input²", "a3 ps/fan-out", "c ps",
               "R²", "largest residual ps", "rings")
NO_TERM = "-"      # the c of a form without the constant


FIT_DIGITS = {"a1 ps/input": 2, "a2 ps/input²": 2, "a3 ps/fan-out": 2, "c ps": 2, "R²": 4,
              "largest residual ps": 2}


def fit_values(corner: str, f) -> list:
    """One fit's cells (FIT_COLUMNS), each figure unrounded: what a run is compared with."""
    return [corner, f.form, f.family, f.klass, f.a1, f.a2, f.a3, NO_TERM if f.c is None else f.c, f.r2,
            f.worst, str(f.points)]


def fit_row(corner: str, f) -> list:
    """fit_values() as the fit table prints it. The fit is made from the printed 0.1 ps delays,
    so a coefficient is often an exact tie at its last printed digit (a2 = -2.675 at typ, NOR
    nearest output); it is rounded to 1e-9 first, so the solver's last bits do not pick the
    digit (they differed between two machines fitting the same table: -2.68 and -2.67)."""
    return [v if isinstance(v, str) else f"{round(v, 9):.{FIT_DIGITS[c]}f}"
            for c, v in zip(FIT_COLUMNS, fit_values(corner, f))]


def markdown(rings, ours, theirs, of, fits, plot, times) -> str:
    t_build, t_ours, t_kit = times
    lines = ["# Ring oscillators (generated by `make report`; do not edit)", "",
             f"{len(rings)} rings of our cells, one per logic cell, input position and fan-out; each is "
             f"an enable stage (cr_nand2_1, B = EN) and {STAGES} stages of the cell in one loop, the other "
             "inputs held by cr_tiehi / cr_tielo at the values given, read out by cr_buf_1. "
             "Layout: two abutted rows with taps, a substrate guard ring, Metal2/Metal3 wiring; "
             "Magic R+C extraction of the whole ring, flat, each capacitance counted once (docs/extraction.md; "
             f"resistors under {measure.R_MIN:g} ohm shorted: periods change < 0.5 %); ngspice with the kit's "
             f"models at pre_layout={PRE_LAYOUT['extracted']} (the extraction holds the layout parasitics), "
             "time step at most 1/8 of a stage delay (within 0.5 % of 1/16). "
             "Stage delay = (period/2 - enable stage delay) / stages; tpHL and tpLH are measured at every "
             "stage (input at VDD/2 to output at VDD/2) and averaged. Toggle rate = the ring frequency. "
             f"Energy = energy drawn from VDD per period / (2 x {STAGES + 1} stage transitions), fan-out "
             "copies, ties and read-out buffer included.", "",
             "The kit ring beside each is the same bench built from sg13g2_stdcell cells (sg13g2_nand2_1 "
             "enable, sg13g2_tiehi/lo, sg13g2_buf_1), laid out, extracted and simulated the same way, in "
             "build/ only. Its input is the one in the same stack position (kit NOR inputs run the other "
             "way round). Nearest counterparts where the kit has none:", ""]
    for ours_cell, (kc, _, held, note) in kit.COUNTERPARTS.items():
        if note and "stack position" not in note:
            lines.append(f"- {ours_cell}: sg13g2 {kc[7:]}, {note}")
    lines.append("")
    for corner in CORNER_NAMES:
        vdd, temp = CORNERS[corner].vdd, CORNERS[corner].temp_c
        lines += [f"## {corner}: {CORNERS[corner].model} ({vdd:g} V, {temp:g} C)", "",
                  "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
        for r in rings:
            k = of[r.spec.name]
            lines.append("| " + " | ".join(row(r.spec, ours[corner][r.spec.name], k, theirs[corner].get(k))) + " |")
        lines.append("")
    lines += ["## Delay fit", "",
              "Least squares over the drive-1 NAND and NOR rings (cr_inv_1 is FI = 1 in both), per "
              "family and per class of switching input: nearest the output (A) or nearest the rail "
              "(the last letter), in two forms, each row naming its own. "
              f"Delay = {fit.SPEC_FORM} is the form the specification asks for. "
              f"Delay = {fit.CONST_FORM} adds a constant: the stage's own drain capacitance and wiring "
              "give a delay no FI or FO term carries. "
              "R² = 1 - SS_res / SS_tot, SS_tot about the mean in both forms; the largest residual is "
              "the largest |measured - fitted| stage delay over the form's rings.", "",
              "| " + " | ".join(FIT_COLUMNS) + " |", "|" + "---|" * len(FIT_COLUMNS)]
    for corner in CORNER_NAMES:
        lines += ["| " + " | ".join(fit_row(corner, f)) + " |" for f in fits[corner]]
    lines += ["", f"Plot of stage delay against fan-in and stack position: `{plot.relative_to(build.ROOT)}` "
              "(built, not committed).", "",
              f"Wall time on {measure.workers()} CPUs: our rings laid out, extracted and the cells rebuilt "
              f"{t_build:.0f} s; simulated at typ {t_ours['typ']:.0f} s, slow {t_ours['slow']:.0f} s; "
              f"the kit's rings built, extracted and simulated at both corners {t_kit:.0f} s.", ""]
    return "\n".join(lines)


def draw(rings, ours, path: Path):
    """Stage delay against fan-in (FO 1, 2, 4; both position classes) and against stack
    position (NAND4 and NOR4), at both corners."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(2, 2, figsize=(11, 8))
    specs = [r.spec for r in rings]
    for col, corner in enumerate(CORNER_NAMES):
        delays = stage_delays(ours[corner])
        ax = axes[0][col]
        for fam, mark in (("NAND", "o"), ("NOR", "s")):
            for klass, style in zip(fit.CLASSES, ("-", "--")):
                pts = fit.select(specs, delays, fam, klass)
                for fo in (1, 2, 4):
                    xy = sorted((fi, d) for fi, f, d in pts if f == fo)
                    ax.plot([p[0] for p in xy], [p[1] for p in xy], style, marker=mark,
                            label=f"{fam} {klass}, FO{fo}")
        ax.set(title=f"stage delay vs fan-in ({corner})", xlabel="fan-in", ylabel="stage delay (ps)")
        ax.legend(fontsize=6)
        ax = axes[1][col]
        for cell, mark in (("cr_nand4_1", "o"), ("cr_nor4_1", "s")):
            for fo in (1, 2, 4):
                xy = sorted((s.position + 1, delays[s.name]) for s in specs
                            if s.cell == cell and s.fanout == fo and s.name in delays)
                ax.plot([p[0] for p in xy], [p[1] for p in xy], marker=mark, label=f"{cell[3:]} FO{fo}")
        ax.set(title=f"stage delay vs stack position ({corner}); 1 = nearest the output",
               xlabel="input position (A=1 .. D=4)", ylabel="stage delay (ps)")
        ax.legend(fontsize=6)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)


# --- the reader ------------------------------------------------------------------------------------
class ReportError(ValueError):
    pass


@dataclass
class RingReport:
    rows: dict        # corner -> {ring: {column: text}}, COLUMNS
    fit_head: list    # the fit table's columns, as written
    fits: list        # [{column: text}]


def _section(text: str, heading: str) -> str:
    if f"\n{heading}" not in text:
        raise ReportError(f"no section '{heading}'")
    return text.split(f"\n{heading}", 1)[1].split("\n## ", 1)[0]


def _table(sec: str, where: str) -> tuple:
    """(header, [row cells]) of the section's first table; a row whose cell count is not the
    header's is an error."""
    lines = [l for l in sec.splitlines() if l.startswith("|")]
    if len(lines) < 2:
        raise ReportError(f"{where}: no table")
    cut = [[c.strip() for c in l.strip().strip("|").split("|")] for l in lines]
    head, rows = cut[0], cut[2:]
    bad = [r[0] for r in rows if len(r) != len(head)]
    if bad:
        raise ReportError(f"{where}: rows {bad[:5]} have not {len(head)} cells")
    return head, rows


def read(text: str) -> RingReport:
    """Every corner table and the fit table of reports/ring_oscillators.md."""
    rows = {}
    for corner in CORNER_NAMES:
        head, body = _table(_section(text, f"## {corner}:"), corner)
        if tuple(head) != COLUMNS:
            raise ReportError(f"{corner}: columns {head}, expected {list(COLUMNS)}")
        rows[corner] = {r[0]: dict(zip(head, r)) for r in body}
        if len(rows[corner]) != len(body):
            raise ReportError(f"{corner}: a ring is listed twice")
    head, body = _table(_section(text, "## Delay fit"), "Delay fit")
    if tuple(head) != FIT_COLUMNS:
        raise ReportError(f"Delay fit: columns {head}, expected {list(FIT_COLUMNS)}")
    return RingReport(rows, head, [dict(zip(head, r)) for r in body])
