"""reports/ring_oscillators.md against this run and against a second bench.

- This run: every ring at typ and slow measured as `make report` measures it (the session's
  ring_runs, which the band check uses too); each of our figures in the report must be this
  run's to its printed digits, every ring's row present. The kit rings beside the rings of
  ring_recheck.SUBSET are built, extracted and measured the same way: their figures and the
  ratios likewise. The fit rows must be the fit of this run's delays.
- A second bench (verify/ring_recheck.py): SUBSET (one ring per cell family and fan-out) and
  the kit rings beside it at each corner; every figure of the report within TOLERANCE.
- The report's own arithmetic: each ratio is its row's figures' quotient, each fit row a
  least-squares fit of the table's delays in the form the row names (normal equations, not
  the report's lstsq), that second fit recovering known coefficients in both forms.
- Planted faults: each comparison at its limit, on each side, for each column, in one ring
  while the others agree; and two patches to a copy of the report's bench (the stage delay
  halved, the edges exchanged) read on this run's own waveform.
"""
import dataclasses
import importlib.util
import itertools
import shutil
import subprocess

import pytest

from clusterring import build
from clusterring.characterise import ring_bench
from clusterring.rings import fit, kit, measure, report
from clusterring.rings.predict import Predictor
from clusterring.rings.spec import STAGES
from clusterring.verify import figures
from clusterring.verify import ring_recheck as rr

CORNER_NAMES = report.CORNER_NAMES
PLANTED = build.ROOT / "tests" / "cases" / "planted"


@pytest.fixture(scope="module")
def committed():
    return report.read(report.REPORT.read_text())


@pytest.fixture(scope="module")
def kit_of(rings):
    return kit.kit_rings(rings)[1]


@pytest.fixture(scope="module")
def subset(rings):
    return [r for r in rings if r.name in rr.SUBSET]


def _outcomes(ring_runs, corner):
    return {n: o for n, (o, _, _) in ring_runs(corner).items()}


def _rows(specs, outs, kit_of, kit_outs=None):
    """This run's rows, each figure unrounded (row_values), as stale() compares them."""
    return {s.name: dict(zip(report.COLUMNS, report.row_values(s, outs[s.name], kit_of[s.name],
                                                               (kit_outs or {}).get(kit_of[s.name]))))
            for s in specs}


def test_the_subset_holds_one_ring_of_every_family_and_fan_out(rings):
    want = {(rr.family(r.spec.cell), r.spec.fanout) for r in rings}
    got = [(rr.family(r.spec.cell), r.spec.fanout) for r in rings if r.name in rr.SUBSET]
    assert set(got) == want and len(rr.SUBSET) == len(set(rr.SUBSET)) == len(got)
    assert {"inv", "buf", "nand", "nor", "aoi", "oai", "a21oai"} == {f for f, _ in want}


# --- the report against this run ------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_every_rings_figures_in_the_report_are_this_runs(rings, ring_runs, kit_of, committed, corner):
    fresh = _rows([r.spec for r in rings], _outcomes(ring_runs, corner), kit_of)
    assert rr.stale(committed.rows[corner], fresh, rr.IDENTITY + report.OURS, every=True) == []


@pytest.fixture(scope="module")
def kit_runs(subset, ring_runs, kit_of):
    """The kit rings beside SUBSET, laid out, extracted and measured as `make report` does."""
    gds = build.BUILD / "gds" / "kit_rings_ci.gds"
    kit_list, _ = measure.build_kit_rings(subset, gds)
    nets = measure.extract(kit_list, gds, measure.RINGS / "kit_extract_ci")
    runs = {c: report.simulate_kit(kit_list, nets, c, kit_of, _outcomes(ring_runs, c),
                                   measure.RINGS / "kit_sim_ci" / c) for c in CORNER_NAMES}
    return kit_list, nets, runs


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_the_kit_figures_and_ratios_in_the_report_are_this_runs(subset, ring_runs, kit_runs, kit_of, committed,
                                                                corner):
    fresh = _rows([r.spec for r in subset], _outcomes(ring_runs, corner), kit_of, kit_runs[2][corner])
    assert len(fresh) == len(rr.SUBSET)
    assert rr.stale(committed.rows[corner], fresh, report.KIT + report.RATIOS) == []


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_the_fit_in_the_report_is_this_runs(rings, ring_runs, committed, corner):
    fits = fit.fits([r.spec for r in rings], report.stage_delays(_outcomes(ring_runs, corner)))
    fresh = {f"{f.form} {f.family} {f.klass}": dict(zip(report.FIT_COLUMNS, report.fit_values(corner, f))) for f in fits}
    old = {f"{f['form']} {f['family']} {f['input']}": f for f in committed.fits if f["corner"] == corner}
    assert set(old) == set(fresh)
    assert rr.stale(old, fresh, report.FIT_COLUMNS) == []


# --- the report against the second bench ----------------------------------------------------------
@pytest.fixture(scope="module")
def bench(subset, ring_netlists, kit_runs):
    """SUBSET and the kit rings beside it on the second bench at each corner; the window from
    each ring's Liberty period (ours, and the kit's own Liberty for the kit's rings)."""
    kit_list, kit_nets, _ = kit_runs
    jobs = []
    for c in CORNER_NAMES:
        ours = measure.predicted(subset, c)
        theirs = Predictor(kit.kit_liberty(c).read_text())
        jobs += [(r.name, ring_netlists[r.name], c, STAGES, r.spec.inverting, ours[r.name]) for r in subset]
        jobs += [(k.name, kit_nets[k.name], c, STAGES, k.spec.inverting, theirs.period(k.block)) for k in kit_list]
    return rr.run_all(jobs, measure.RINGS / "recheck")


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_a_second_bench_gives_the_reports_figures(bench, committed, corner):
    ours = {n: v for (n, c), v in bench.items() if c == corner and n.startswith("ring_")}
    theirs = {n: v for (n, c), v in bench.items() if c == corner and n.startswith("kit_")}
    assert set(ours) == set(rr.SUBSET)
    print(corner, {c: f"{100 * d:.2f} %" for c, d in rr.largest_deviations(committed.rows[corner], ours, theirs).items()})
    assert rr.disagreements(committed.rows[corner], ours, theirs) == []


# --- the report's own arithmetic ------------------------------------------------------------------
def test_every_ratio_in_the_report_is_its_figures_quotient(committed):
    for corner in CORNER_NAMES:
        assert rr.ratio_faults(committed.rows[corner]) == []


def test_the_reports_fit_is_a_least_squares_fit_of_its_own_table(committed):
    """One row per corner, form, family and class, the specification's form among them."""
    keys = [(f["corner"], f["form"], f["family"], f["input"]) for f in committed.fits]
    assert sorted(keys) == sorted(itertools.product(CORNER_NAMES, fit.FORMS, fit.FAMILIES, fit.CLASSES))
    assert rr.fit_faults(committed) == []


# --- planted: each comparison at its limit ------------------------------------------------------------
RING = "ring_nand4_1_A_fo1"         # tpHL 53.9 and tpLH 73.3 ps at typ: its edges far apart


def _with(rows, ring, col, text):
    out = {r: dict(v) for r, v in rows.items()}
    out[ring][col] = text
    return out


@pytest.mark.parametrize("col", report.OURS + report.KIT + report.RATIOS)
@pytest.mark.parametrize("offset, caught", [(+0.6, True), (+0.4, False), (-0.6, True), (-0.4, False)])
def test_a_figure_off_by_more_than_half_its_last_digit_is_stale(committed, col, offset, caught):
    """One figure of one ring, this run's text past or inside half a unit of the report's
    last digit, above and below; every other figure of every ring as in the report."""
    rows = committed.rows["typ"]
    text = rows[RING][col]
    fresh = _with(rows, RING, col, f"{float(text) + offset * figures.unit(text):.6f}")
    bad = rr.stale(rows, fresh, report.OURS + report.KIT + report.RATIOS, every=True)
    assert bad == ([f"{RING} {col}: report {text}, this run {fresh[RING][col]}"] if caught else [])


# typ, the form with c, NOR nearest output: a2 of the printed 0.1 ps delays is -2.675, a tie
# at its last printed digit (the report prints -2.67)
TIE = ("typ", fit.CONST_FORM, "NOR", "nearest output", "a2 ps/input²")


@pytest.mark.parametrize("lean", [-1e-12, 0.0, +1e-12])
def test_a_fit_figure_on_a_tie_is_this_runs_whichever_way_the_solver_leans(committed, lean):
    """The fit of the report's own typ table, its tied a2 moved either way by 1e-12 (more than
    the 4e-13 by which the normal equations miss the tie, far less than the 1e-9 fit_row
    rounds to first): unrounded it is not stale against the report, and fit_row prints the
    report's text."""
    corner, form, family, klass, col = TIE
    want = rr.table_fit(committed.rows[corner], family, klass, const=True)
    assert abs(want["a2"] - -2.675) < 1e-9
    f = fit.Fit(form, family, klass, want["a1"], -2.675 + lean, want["a3"], want["c"], want["R²"],
                want["largest"], want["rings"])
    old = committed.fits[_fit_index(committed, corner, form, family, klass)]
    fresh = dict(zip(report.FIT_COLUMNS, report.fit_values(corner, f)))
    assert rr.stale({"fit": old}, {"fit": fresh}, report.FIT_COLUMNS) == []
    assert dict(zip(report.FIT_COLUMNS, report.fit_row(corner, f))) == old


@pytest.mark.parametrize("offset, caught", [(+0.502, True), (+0.498, False), (-0.502, True), (-0.498, False)])
def test_an_unrounded_fit_figure_past_half_a_unit_of_the_report_is_stale(committed, offset, caught):
    """The tied a2 of TIE as this run's unrounded figure, just past or inside half a unit of
    the report's printed digit, above and below."""
    corner, form, family, klass, col = TIE
    old = committed.fits[_fit_index(committed, corner, form, family, klass)]
    fresh = dict(old)
    fresh[col] = float(old[col]) + offset * figures.unit(old[col])
    assert bool(rr.stale({"fit": old}, {"fit": fresh}, report.FIT_COLUMNS)) == caught


def test_a_ring_missing_from_or_added_to_the_report_is_stale(committed):
    rows = committed.rows["slow"]
    fresh = {r: v for r, v in rows.items() if r != RING}
    assert rr.stale(rows, fresh, report.OURS, every=True) == [f"{RING}: in the report, not built by this run"]
    assert rr.stale(fresh, rows, report.OURS, every=True) == [f"{RING}: not in the report"]
    assert rr.stale(rows, _with(rows, RING, "held", "B=0, C=1, D=1"), rr.IDENTITY) != []


def _bench_from(rows):
    """Second-bench figures equal to the report's: ours and the kit's."""
    ours, theirs = {}, {}
    for ring, row in rows.items():
        ours[ring] = rr.Figures(*(float(row[c]) for c, _ in rr.PAIRS))
        theirs[row["kit ring"]] = rr.Figures(0, 0, 0, float(row["kit stage ps"]), float(row["kit energy fJ"]))
    return ours, theirs


@pytest.mark.parametrize("col, attr", rr.PAIRS + rr.KIT_PAIRS)
@pytest.mark.parametrize("factor, caught", [(1 + 1.01 * rr.TOLERANCE, True), (1 + 0.99 * rr.TOLERANCE, False),
                                            (1 - 1.01 * rr.TOLERANCE, True), (1 - 0.99 * rr.TOLERANCE, False),
                                            (2.0, True), (0.5, True)])
def test_the_second_bench_catches_one_figure_past_its_tolerance(committed, col, attr, factor, caught):
    rows = committed.rows["typ"]
    ours, theirs = _bench_from(rows)
    assert rr.disagreements(rows, ours, theirs) == []
    if (col, attr) in rr.PAIRS:
        ours[RING] = dataclasses.replace(ours[RING], **{attr: getattr(ours[RING], attr) / factor})
    else:
        k = rows[RING]["kit ring"]
        theirs[k] = dataclasses.replace(theirs[k], **{attr: getattr(theirs[k], attr) / factor})
    bad = rr.disagreements(rows, ours, theirs)
    # a kit ring stands beside several of ours: each of their rows carries its figure
    assert bool(bad) == caught and all(col in b for b in bad), bad


def test_the_second_bench_catches_the_edges_exchanged_and_a_ring_it_could_not_measure(committed):
    rows = committed.rows["typ"]
    ours, theirs = _bench_from(rows)
    swapped = _with(rows, RING, "tpHL ps", rows[RING]["tpLH ps"])
    swapped[RING]["tpLH ps"] = rows[RING]["tpHL ps"]
    assert {b.split(":")[0] for b in rr.disagreements(swapped, ours, theirs)} == {f"{RING} tpHL ps", f"{RING} tpLH ps"}
    ours[RING] = "ngspice made no t_b"
    assert rr.disagreements(rows, ours, theirs) == [f"{RING}: ngspice made no t_b"]
    ours, theirs = _bench_from(rows)
    del theirs[rows[RING]["kit ring"]]
    assert any("not measured by this bench" in b for b in rr.disagreements(rows, ours, theirs))


@pytest.mark.parametrize("col, num, den", rr.RATIOS)
@pytest.mark.parametrize("offset, caught", [(+1.01, True), (+0.99, False), (-1.01, True), (-0.99, False)])
def test_a_ratio_past_its_rounding_from_its_figures_is_caught(committed, col, num, den, offset, caught):
    rows = committed.rows["slow"]
    row = rows[RING]
    want = float(row[num]) / float(row[den])
    text = f"{want:.6f}"
    text = f"{want + offset * rr.ratio_slack(row[num], row[den], text):.6f}"
    assert bool(rr.ratio_faults(_with(rows, RING, col, text))) == caught
    # the ratio written the other way round (the kit's over ours)
    assert rr.ratio_faults(_with(rows, RING, col, f"{1 / want:.2f}"))


def _fit_index(committed, corner, form, family, klass):
    return next(i for i, f in enumerate(committed.fits)
                if (f["corner"], f["form"], f["family"], f["input"]) == (corner, form, family, klass))


FIT_FIGURES = ["a1 ps/input", "a2 ps/input²", "a3 ps/fan-out", "c ps", "R²", "largest residual ps"]


@pytest.mark.parametrize("form, col", [(fit.CONST_FORM, c) for c in FIT_FIGURES] +
                         [(fit.SPEC_FORM, c) for c in FIT_FIGURES if c != "c ps"])
@pytest.mark.parametrize("offset, caught", [(+1.02, True), (+0.98, False), (-1.02, True), (-0.98, False)])
def test_a_fit_figure_past_half_its_last_digit_from_the_tables_fit_is_caught(committed, form, col, offset, caught):
    """One figure of one fit row (of sixteen: slow NAND nearest rail, in each form) written
    just past or just inside half a unit of its printed digit from the table's fit, above
    and below."""
    fits = [dict(f) for f in committed.fits]
    f = fits[_fit_index(committed, "slow", form, "NAND", "nearest rail")]
    key = col.split()[0]
    want = rr.table_fit(committed.rows[f["corner"]], f["family"], f["input"], form == fit.CONST_FORM)[key]
    f[col] = f"{want + offset * rr.FIT_HALF_UNIT[key]:.8f}"
    bad = rr.fit_faults(dataclasses.replace(committed, fits=fits))
    assert len(bad) == caught and all(col in b for b in bad)


@pytest.mark.parametrize("corner, family, klass", [("typ", "NAND", "nearest output"), ("slow", "NOR", "nearest rail")])
def test_a_fit_row_naming_the_other_form_is_caught(committed, corner, family, klass):
    """One row's form label exchanged with its twin's, its figures left: the row then names a
    form whose fit its figures are not, in both directions; and a form the reader does not
    know is named, never guessed."""
    i = _fit_index(committed, corner, fit.SPEC_FORM, family, klass)
    j = _fit_index(committed, corner, fit.CONST_FORM, family, klass)
    for k, other in ((i, fit.CONST_FORM), (j, fit.SPEC_FORM)):
        fits = [dict(f) for f in committed.fits]
        fits[k]["form"] = other
        bad = rr.fit_faults(dataclasses.replace(committed, fits=fits))
        assert bad and all(b.startswith(f"{corner} {other} {family} {klass}") for b in bad)
    # the specification's form's row with the other form's figures, c among them
    fits = [dict(f) for f in committed.fits]
    fits[i] = {**fits[j], "form": fit.SPEC_FORM}
    bad = rr.fit_faults(dataclasses.replace(committed, fits=fits))
    assert any("c ps" in b for b in bad) and any("a1" in b for b in bad)
    fits = [dict(f) for f in committed.fits]
    fits[i]["form"] = "a1·FI + a3·FO"
    assert rr.fit_faults(dataclasses.replace(committed, fits=fits)) == \
        [f"{corner} a1·FI + a3·FO {family} {klass}: form 'a1·FI + a3·FO' is not a1·FI + a2·FI² + a3·FO "
         "with or without + c"]


def _known_table(c: float) -> dict:
    """A corner table (the columns table_fit reads) of the drive-1 NAND rings and the
    inverter: nearest-output delays from a1, a2, a3 = 4.0, 2.0, 9.0 plus c."""
    rows = {}
    for cell in fit.FAMILIES["NAND"]:
        fi = fit.fan_in(cell)
        for fo in (1, 2, 4):
            rows[f"{cell}_{fo}"] = {"cell": cell, "input": "A", "FO": str(fo),
                                    "stage ps": str(4.0 * fi + 2.0 * fi * fi + 9.0 * fo + c)}
    return rows


def test_the_second_fit_recovers_known_coefficients_in_each_form():
    rows = _known_table(0.0)
    spec = rr.table_fit(rows, "NAND", "nearest output", const=False)
    assert "c" not in spec and (spec["a1"], spec["a2"], spec["a3"], spec["R²"]) == pytest.approx((4, 2, 9, 1))
    const = rr.table_fit(rows, "NAND", "nearest output", const=True)
    assert (const["a1"], const["a2"], const["a3"], const["c"]) == pytest.approx((4, 2, 9, 0), abs=1e-9)
    rows = _known_table(-15.0)
    const = rr.table_fit(rows, "NAND", "nearest output", const=True)
    assert (const["a1"], const["a2"], const["a3"], const["c"]) == pytest.approx((4, 2, 9, -15), abs=1e-9)
    spec = rr.table_fit(rows, "NAND", "nearest output", const=False)
    assert spec["R²"] < 0.999 and spec["largest"] > 1.0


def test_a_fit_row_of_another_tables_delays_is_caught(committed):
    """One delay of the table changed by 2 ps: the fit rows over that ring no longer agree."""
    rows = {c: {r: dict(v) for r, v in t.items()} for c, t in committed.rows.items()}
    rows["typ"]["ring_nand3_1_A_fo2"]["stage ps"] = f"{float(rows['typ']['ring_nand3_1_A_fo2']['stage ps']) + 2:.1f}"
    bad = rr.fit_faults(dataclasses.replace(committed, rows=rows))
    rows_hit = {form for form in fit.FORMS for b in bad if b.startswith(f"typ {form} NAND nearest output ")}
    assert rows_hit == set(fit.FORMS) and all(" NAND nearest output " in b and b.startswith("typ ") for b in bad)


@pytest.mark.parametrize("cut", ["## typ:", "## Delay fit", "| tpLH ps ", "| 0.720 ", "| form "])
def test_a_report_without_a_section_column_or_cell_cannot_be_read(cut):
    text = report.REPORT.read_text()
    assert cut in text
    with pytest.raises(report.ReportError):
        report.read(text.replace(cut, "", 1))


# --- planted: the report's bench patched -----------------------------------------------------------
def _patched_bench(patch, tmp_path):
    """characterise/ring_bench.py with a planted patch, as a module of the package."""
    shutil.copy(ring_bench.__file__, tmp_path / "ring_bench.py")
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    spec = importlib.util.spec_from_file_location("clusterring.characterise.ring_bench_planted",
                                                  tmp_path / "ring_bench.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.parametrize("patch", ["ring_bench_half_stage.patch", "ring_bench_edges_exchanged.patch"])
def test_a_planted_bench_fault_is_stale_against_the_report(rings, ring_runs, kit_of, committed, patch, tmp_path):
    """This run's waveform of RING at typ read by the report's bench (no finding) and by a
    copy with a planted fault (its figures stale)."""
    ring_runs("typ")
    spec = next(r.spec for r in rings if r.name == RING)
    data = measure.RINGS / "sim" / "typ" / f"{RING}_typ" / f"{RING}_typ.dat"
    rows = committed.rows["typ"]

    def finding(bench):
        o = measure.Outcome(RING, bench.measure(data, "typ", STAGES, RING))
        return rr.stale(rows, _rows([spec], {RING: o}, kit_of), report.OURS)
    assert finding(ring_bench) == []
    bad = finding(_patched_bench(PLANTED / patch, tmp_path))
    cols = {"ring_bench_half_stage.patch": ["stage ps"], "ring_bench_edges_exchanged.patch": ["tpHL ps", "tpLH ps"]}
    assert [b.split(":")[0] for b in bad] == [f"{RING} {c}" for c in cols[patch]]
