"""The list of figures not yet met (reports/unmet.md): committed as regenerated, each row
leaving only when its figure meets its goal and coming back when it no longer does."""
import math
import re
import shutil

import pytest

from clusterring import unmet
from clusterring.rings.fit import CONST_FORM, FORMS, SPEC_FORM
from clusterring.rings.report import FIT_COLUMNS
from clusterring.tech.goals import GOALS, Goal


def test_committed_unmet_list_is_the_regenerated_one():
    assert unmet.REPORT.read_text() == unmet.text(), \
        "reports/unmet.md is behind its inputs: run `python -m clusterring.unmet`"


# --- the gate: a goal, a value just inside and just past it, on each side ------------------------------
@pytest.mark.parametrize("key", ["area_vs_kit", "ring_vs_liberty", "ci_minutes", "rc_vs_c_per_net"])  # at most
def test_at_most_goal_just_inside_passes_just_past_fails(key):
    g = GOALS[key]
    assert g.sense == "<="
    assert g.met(g.limit) and g.met(g.limit - 1e-6)
    assert not g.met(g.limit + 1e-6)


@pytest.mark.parametrize("key", ["fit_r2", "liberty_corners", "ff_constraint_slew_range", "pre_layout_set",
                                 "rc_repeatable"])  # at least
def test_at_least_goal_just_inside_passes_just_past_fails(key):
    g = GOALS[key]
    assert g.sense == ">="
    assert g.met(g.limit) and g.met(g.limit + 1e-6)
    assert not g.met(g.limit - 1e-6)


def test_a_figure_not_measured_is_never_met():
    assert not any(g.met(float("nan")) for g in GOALS.values())


def test_rows_appear_and_leave_with_the_measured_value():
    ms = unmet.measure()
    base = {(r.goal.key, r.m.subject) for r in unmet.rows(ms)}
    # a figure that meets its goal today, moved just past it: its row appears
    met = next(m for m in ms if GOALS[m.key].met(m.value) and not math.isnan(m.value))
    g = GOALS[met.key]
    past = g.limit + (1e-3 if g.sense == "<=" else -1e-3)
    moved = [unmet.Measured(m.key, m.subject, past, m.text, m.where) if m is met else m for m in ms]
    assert {(r.goal.key, r.m.subject) for r in unmet.rows(moved)} == base | {(met.key, met.subject)}
    # a figure that misses its goal, brought exactly to it: its row leaves, nothing else moves
    miss = next(m for m in ms if (m.key, m.subject) in base)
    fixed = [unmet.Measured(m.key, m.subject, GOALS[m.key].limit, m.text, m.where) if m is miss else m for m in ms]
    assert {(r.goal.key, r.m.subject) for r in unmet.rows(fixed)} == base - {(miss.key, miss.subject)}


@pytest.fixture()
def inputs(tmp_path):
    """A copy of the list's committed inputs, to damage."""
    for sub in ("reports", "views"):
        shutil.copytree(unmet.build.ROOT / sub, tmp_path / sub)
    return tmp_path


def _keys(root):
    return {(r.goal.key, r.m.subject) for r in unmet.rows(unmet.measure(root))}


def test_damaged_inputs_move_rows(inputs):
    base = _keys(inputs)
    assert ("area_vs_kit", "") in base
    # the CI time just past its goal on 2 cores, and a run on more cores: the row appears;
    # at its goal the row leaves (whatever the committed run measured)
    times = inputs / "reports" / "ci_times.md"
    text = times.read_text()
    old = next(l for l in text.splitlines() if l.startswith("Whole run:"))
    times.write_text(text.replace(old, "Whole run: 60.1 min wall on 2 CPUs, x"))
    assert ("ci_minutes", "") in _keys(inputs)
    times.write_text(text.replace(old, "Whole run: 60.0 min wall on 2 CPUs, x"))
    assert ("ci_minutes", "") not in _keys(inputs)
    times.write_text(text.replace(old, "Whole run: 20.0 min wall on 8 CPUs, x"))
    assert ("ci_minutes", "") in _keys(inputs)
    times.write_text(text)
    # every cell's area ratio at the goal: the area row leaves
    cells = inputs / "reports" / "cells.md"
    cells.write_text(re.sub(r"\| (\d\.\d\d) \|$", "| 1.50 |", cells.read_text(), flags=re.M))
    assert ("area_vs_kit", "") not in _keys(inputs)
    # the chip timed at every corner with positive slack: the chip row leaves; a negative slack brings it back
    chip = inputs / "reports" / "chip.md"
    ctext = chip.read_text()
    sta = "".join(f"  STA {k}: worst setup slack 0.100 ns, worst hold slack 0.050 ns (clock 1 ns)\n"
                  for k in ("typ", "slow", "fast"))
    chip.write_text(re.sub(r"^  STA .*\n", "", ctext, flags=re.M).replace("```\n\n", sta + "```\n\n", 1))
    assert ("chip_sta_corners", "") not in _keys(inputs)
    chip.write_text(chip.read_text().replace("slack 0.050 ns (clock 1 ns)\n  STA slow",
                                             "slack -0.001 ns (clock 1 ns)\n  STA slow"))
    assert ("chip_sta_corners", "") in _keys(inputs)


@pytest.mark.parametrize("worst, complete, right, rc_row, switch_row", [
    ("1.000", True, "all", False, False),       # at the limit, every netlist checked: no row
    ("1.001", True, "all", True, False),        # just past the limit
    ("0.000", False, "all", True, False),       # a ring missing from the check
    ("0.000", True, "one less", False, True),   # one MOS instance without its switch
])
def test_extraction_report_moves_its_rows(inputs, worst, complete, right, rc_row, switch_row):
    path = inputs / "reports" / "extraction.md"
    text = path.read_text()
    m = re.search(r"MOS instances with their switch: (\d+) of (\d+)\.", text)
    total = int(m.group(2))
    assert int(m.group(1)) == total
    text = re.sub(r"Largest deviation over every cell and ring: [\d.]+ % \(every cell and ring checked",
                  f"Largest deviation over every cell and ring: {worst} % (" +
                  ("every cell and ring checked" if complete else "NOT every cell and ring checked"), text)
    if right == "one less":
        text = text.replace(m.group(0), f"MOS instances with their switch: {total - 1} of {total}.")
    path.write_text(text)
    keys = _keys(inputs)
    assert (("rc_vs_c_per_net", "") in keys) is rc_row
    assert (("pre_layout_set", "") in keys) is switch_row


@pytest.mark.parametrize("runs, same, total, row", [
    (5, 193, 193, False),       # every ring the same text over five runs: no row
    (5, 192, 193, True),        # one ring not
    (4, 193, 193, True),        # one run short
    (5, 105, 105, True),        # fewer rings than ours
])
def test_repeatability_moves_its_row(inputs, runs, same, total, row):
    path = inputs / "reports" / "extraction.md"
    text = path.read_text()
    assert re.search(r"Every ring extracted flat 5 times", text)
    text = re.sub(r"Every ring extracted flat \d+ times", f"Every ring extracted flat {runs} times", text)
    text = re.sub(r"same text in every run: \d+ of \d+\.", f"same text in every run: {same} of {total}.", text)
    path.write_text(text)
    assert (("rc_repeatable", "") in _keys(inputs)) is row


# --- what the measurements count --------------------------------------------------------------------
def test_inverting_states_of_a_nand2():
    class Cell:
        inputs, outputs = ["A", "B"], ["Y"]
    table = {(a, b): {"Y": 1 - (a & b)} for a in (0, 1) for b in (0, 1)}
    assert sorted(unmet.inverting_states(Cell, table)) == [(("A",), (("B", 1),)), (("A", "B"), ()),
                                                           (("B",), (("A", 1),))]


def test_flop_chains_finds_shift_registers_not_ripple_dividers():
    chain = "\n".join(f"cr_dfrbp_1 s{k} (.D(d{k}), .CLK(clk), .RESET_B(r), .Q(d{k + 1}), .Q_N());" for k in range(3))
    ripple = "\n".join(f"cr_dfrbp_1 r{k} (.D(n{k}), .CLK(c{k}), .RESET_B(r), .Q(c{k + 1}), .Q_N(n{k}));"
                       for k in range(3))
    assert unmet.flop_chains(chain) == [3]
    assert unmet.flop_chains(ripple) == []
    cut = chain.replace(".D(d2)", ".D(x)")
    assert unmet.flop_chains(cut) == [2]


def test_goal_text_states_its_sense():
    assert Goal("k", "a", 0, "f", "<=", 1.5).text() == "at most 1.5"
    assert Goal("k", "a", 0, "f", ">=", 3, "corners").text() == "at least 3 corners"


# --- the big block's rows (reports/bigblock.md) ----------------------------------------------------
def _bigblock_report(root, drc=0, antenna=(0, 0), lef=(100, 100), area=(150000.0, 100000.0),
                     best=(11.0, 10.0), routed=True):
    """A report as clusterring/flow/bigblock.py writes it, with the figures planted: best
    closing periods after routing (routed) or, ours not routed, after global routing only."""
    from clusterring.flow import bigblock as bb
    nan = float("nan")

    def fig(platform, a, p, drc_, ant, lef_, route):
        return bb.Figures(platform, cells=5000, flops=1250, overflow=0, antenna_grt=(0, 0), antenna_drt=ant,
                          antenna_lef=lef_, route_drc=drc_, grt_cell_area_um2=a, grt_instances=6000,
                          core_area_um2=4e5, die_area_um2=4.3e5, period_ns=20.0, grt_setup_ws_ns=20.0 - p,
                          setup_ws_ns=20.0 - p if route else nan, cell_area_um2=a if route else nan)
    ours = fig("clusterring", area[0], best[0], drc, antenna, lef, routed)
    kit = fig("ihp-sg13g2", area[1], best[1], 0, (0, 0), (90, 90), True)
    (root / "reports" / "bigblock.md").write_text(bb.markdown(ours, kit))


@pytest.mark.parametrize("planted, key, row", [
    ({}, None, False),                                                    # every figure at its goal
    ({"drc": 1}, "bigblock_route_drc", True),                             # one violation past none
    ({"antenna": (1, 1)}, "bigblock_antenna", True),                      # one net past none
    ({"lef": (0, 100)}, "bigblock_antenna", True),                        # no antenna data: nothing checked
    ({"area": (150000.0, 100000.0)}, "bigblock_area_vs_kit", False),      # 1.5 exactly: inside
    ({"area": (150002.0, 100000.0)}, "bigblock_area_vs_kit", True),       # 1.50002: just past
    ({"area": (149998.0, 100000.0)}, "bigblock_area_vs_kit", False),      # just inside
    ({"best": (11.0, 10.0)}, "bigblock_period_vs_kit", False),            # 1.1 exactly: inside
    ({"best": (11.001, 10.0)}, "bigblock_period_vs_kit", True),           # 1.1001: just past
    ({"best": (10.999, 10.0)}, "bigblock_period_vs_kit", False),          # just inside
    ({"best": (11.0, 10.0), "routed": False}, "bigblock_period_vs_kit", False),    # after global routing:
    ({"best": (11.001, 10.0), "routed": False}, "bigblock_period_vs_kit", True),   # the same limit
])
def test_bigblock_rows_at_their_limits(inputs, planted, key, row):
    _bigblock_report(inputs, **planted)
    keys = {k for k, _ in _keys(inputs) if k.startswith("bigblock_")}
    assert keys == ({key} if row else set()), keys


def test_bigblock_rows_not_measured_without_a_report(inputs):
    (inputs / "reports" / "bigblock.md").unlink(missing_ok=True)
    assert {k for k, _ in _keys(inputs) if k.startswith("bigblock_")} == {
        "bigblock_route_drc", "bigblock_antenna", "bigblock_area_vs_kit", "bigblock_period_vs_kit"}


@pytest.mark.parametrize("key", ["bigblock_route_drc", "bigblock_antenna", "bigblock_area_vs_kit",
                                 "bigblock_period_vs_kit"])
def test_bigblock_goals_are_at_most(key):
    g = GOALS[key]
    assert g.sense == "<=" and g.limit == {"bigblock_area_vs_kit": 1.5, "bigblock_period_vs_kit": 1.1}.get(key, 0)
    assert g.met(g.limit) and not g.met(g.limit + 1e-6)


# --- the fit's R^2: the rows of the specification's form, every corner, family and class -----------------
def _fit_rows(inputs, r2_of):
    """Rewrite the fit table of the copied ring report: each row's R² is r2_of(corner, form,
    family, input) (None removes the row)."""
    path = inputs / "reports" / "ring_oscillators.md"
    out = []
    for line in path.read_text().splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if line.startswith("|") and len(cells) == len(FIT_COLUMNS) and cells[1] in FORMS:
            r2 = r2_of(*cells[:4])
            if r2 is None:
                continue
            cells[FIT_COLUMNS.index("R²")] = r2
            line = "| " + " | ".join(cells) + " |"
        out.append(line)
    path.write_text("\n".join(out) + "\n")


def _fit_keys(inputs):
    return {s for k, s in _keys(inputs) if k == "fit_r2"}


ONE = ("slow", "NOR", "nearest rail")


def test_the_fit_rows_judge_the_specifications_form_alone(inputs):
    # the specification's form at its goal, the other form far below it: no row
    _fit_rows(inputs, lambda corner, form, fam, k: "0.9800" if form == SPEC_FORM else "0.5000")
    assert _fit_keys(inputs) == set()
    # one row of the specification's form just past the goal: that row alone
    _fit_rows(inputs, lambda corner, form, fam, k: "0.9799" if (form, corner, fam, k) == (SPEC_FORM, *ONE)
              else "0.9800" if form == SPEC_FORM else "0.5000")
    assert _fit_keys(inputs) == {" ".join(ONE)}


def test_the_other_forms_r2_never_stands_for_the_specifications(inputs):
    _fit_rows(inputs, lambda corner, form, fam, k: "0.5000" if form == SPEC_FORM else "0.9990")
    assert len(_fit_keys(inputs)) == 8


@pytest.mark.parametrize("damage", ["row removed", "form renamed"])
def test_a_fit_row_of_the_specifications_form_missing_is_not_measured(inputs, damage):
    def r2(corner, form, fam, k):
        if (form, corner, fam, k) == (SPEC_FORM, *ONE):
            return None if damage == "row removed" else "0.9900"
        return "0.9900"
    _fit_rows(inputs, r2)
    if damage == "form renamed":
        path = inputs / "reports" / "ring_oscillators.md"
        text = path.read_text()
        row = f"| {ONE[0]} | {SPEC_FORM} | {ONE[1]} | {ONE[2]} |"
        assert row in text
        path.write_text(text.replace(row, f"| {ONE[0]} | {CONST_FORM} | {ONE[1]} | {ONE[2]} |"))
    ms = [m for m in unmet.measure(inputs) if m.key == "fit_r2"]
    assert len(ms) == 8
    missing = [m for m in ms if math.isnan(m.value)]
    assert [m.subject for m in missing] == [" ".join(ONE)] and "not measured" in missing[0].text
    assert _fit_keys(inputs) == {" ".join(ONE)}
