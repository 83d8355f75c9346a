"""The Liberty's leakage power (every state's leakage_power, each cell's cell_leakage_power)
against a separate bench (clusterring/verify/leakage_check.py) at typ and slow: the committed
Liberty agrees within leakage_check.TOLERANCE, and planted copies are caught, each on the
numbers measured once per corner (no new simulation), in one state of a logic cell and of
the flip-flop, with the verdict naming exactly that (cell, state)."""
import math
import re
import time

import pytest

from clusterring import build
from clusterring.tech.spec import LIBERTY_CORNERS
from clusterring.verify import leakage_check as lk
from clusterring.views import liberty_read as lr
from clusterring.views.liberty import lib_name

# the planted cell, the state whose entry is changed, and two states whose values are swapped
PLANTED = {
    "logic": ("cr_nand2_1", (("A", 1), ("B", 1)), ((("A", 0), ("B", 0)), (("A", 1), ("B", 1)))),
    "flop": ("cr_dfrbp_1", (("D", 0), ("CLK", 1), ("RESET_B", 1), ("Q", 1)),
             ((("D", 0), ("CLK", 1), ("RESET_B", 0), ("Q", 0)), (("D", 0), ("CLK", 1), ("RESET_B", 1), ("Q", 1)))),
}
# a state the bench does not run: a pin the cell lacks; the flop cleared yet Q high
EXTRA_WHEN = {"logic": "A&B&C", "flop": "!D&!CLK&!RESET_B&Q"}
SWAP_APART = 0.20           # the swapped states' values differ by more than this share


def committed(corner: str) -> str:
    return (build.VIEWS / f"{lib_name(corner)}.lib").read_text()


@pytest.fixture(scope="module")
def measured(library, extracted_c):
    """corner -> (cell -> {state: pW}), each corner measured once, in build/leakage/<corner>/."""
    cells, _ = library
    done = {}

    def at(corner):
        if corner not in done:
            start = time.perf_counter()
            done[corner] = lk.measure_library(cells, extracted_c, corner, build.BUILD / "leakage")
            print(f"\nleakage bench {corner}: {time.perf_counter() - start:.1f} s")
        return done[corner]
    return at


# --- editing a copy of the Liberty text ---------------------------------------------------
def _block(text: str, cell: str) -> tuple:
    start = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", start + 1)
    return start, len(text) if end < 0 else end


def _edit(text: str, cell: str, pattern: str, repl) -> str:
    """The text with `pattern` replaced in the cell's block, where it must occur once."""
    a, b = _block(text, cell)
    block, n = re.subn(pattern, repl, text[a:b])
    assert n == 1, f"{cell}: {n} matches of {pattern!r}"
    return text[:a] + block + text[b:]


def _group(when: str) -> str:
    return r'    leakage_power \(\) \{\n      value : ([^;]*);\n      when : "' + re.escape(when) + r'";\n    \}\n'


def when_of(text: str, cell: str, state) -> str:
    """The `when` of the Liberty entry that holds in the state."""
    found = [w for w, _ in lk.liberty_leakage(text)[cell].states if lr.when_holds(w, dict(state))]
    assert len(found) == 1, (cell, state, found)
    return found[0]


def value_of(text: str, cell: str, state) -> float:
    when = when_of(text, cell, state)
    return next(v for w, v in lk.liberty_leakage(text)[cell].states if w == when)


def set_value(text, cell, state, value: float) -> str:
    return _edit(text, cell, _group(when_of(text, cell, state)),
                 lambda m: m.group(0).replace(f"value : {m.group(1)};", f"value : {value:.8g};"))


def drop_group(text, cell, state) -> str:
    return _edit(text, cell, _group(when_of(text, cell, state)), "")


def add_group(text, cell, when: str, value: float) -> str:
    group = f'    leakage_power () {{\n      value : {value:.8g};\n      when : "{when}";\n    }}\n'
    return _edit(text, cell, r"(    cell_leakage_power : [^;]*;\n)", lambda m: m.group(1) + group)


def set_mean(text, cell, value: float) -> str:
    return _edit(text, cell, r"cell_leakage_power : [^;]*;", f"cell_leakage_power : {value:.8g};")


# --- the committed Liberty ------------------------------------------------------------------
@pytest.mark.parametrize("corner", LIBERTY_CORNERS)
def test_committed_leakage_agrees_with_the_bench(corner, measured):
    m = measured(corner)
    text = committed(corner)
    v = lk.check(text, m)
    assert v.ok, "\n".join(map(str, v.faults))
    groups = sum(len(c.states) for c in lk.liberty_leakage(text).values())
    with_states = [c for c, s in m.items() if s]
    assert len(v.comparisons) == groups + len(with_states)
    assert all(abs(c.ratio - 1) <= lk.TOLERANCE for c in v.comparisons)
    w = v.worst()
    print(f"{corner}: {len(v.comparisons)} compared, worst {w.cell} {w.state}: Liberty {w.liberty:.4g}, "
          f"bench {w.measured:.4g} pW, ratio {w.ratio:.4f}")


@pytest.mark.parametrize("corner", LIBERTY_CORNERS)
def test_the_bench_runs_every_state_of_every_cell(corner, measured, library):
    cells, _ = library
    m = measured(corner)
    assert set(m) == {c.name for c in cells}
    for c in cells:
        if c.kind in ("logic", "tie"):
            want = 2 ** len(c.inputs)
        elif c.kind == "seq":
            want = 8 + 4                 # RESET_B high: every D, CLK, Q; low: every D, CLK with Q low
        else:
            want = 0                     # no MOS transistor: tap, fill, antenna
        assert len(m[c.name]) == want, (c.name, sorted(m[c.name]))
        assert all(math.isfinite(p) and p > 0 for p in m[c.name].values()), c.name


# --- planted copies -----------------------------------------------------------------------
def _scaled_to_bench(factor):
    """The state's entry set to factor x the bench's value: just inside or past TOLERANCE."""
    def plant(text, m, cell, state, kind):
        return set_value(text, cell, state, factor * m[cell][state]), m
    return plant


def _scaled(factor):
    """The state's committed entry times factor."""
    def plant(text, m, cell, state, kind):
        return set_value(text, cell, state, factor * value_of(text, cell, state)), m
    return plant


def _mean_doubled(text, m, cell, state, kind):
    return set_mean(text, cell, 2 * lk.liberty_leakage(text)[cell].mean), m


def _swapped(text, m, cell, state, kind):
    a, b = PLANTED[kind][2]
    va, vb = value_of(text, cell, a), value_of(text, cell, b)
    assert abs(va / vb - 1) > SWAP_APART and abs(vb / va - 1) > SWAP_APART, (va, vb)
    return set_value(set_value(text, cell, a, vb), cell, b, va), m


def _dropped(text, m, cell, state, kind):
    return drop_group(text, cell, state), m


def _extra(text, m, cell, state, kind):
    return add_group(text, cell, EXTRA_WHEN[kind], 100.0), m


def _duplicated(text, m, cell, state, kind):
    return add_group(text, cell, when_of(text, cell, state), value_of(text, cell, state)), m


def _not_measured(text, m, cell, state, kind):
    """The bench without a value for the state (as if its measurement were lost)."""
    return text, {**m, cell: {**m[cell], state: float("nan")}}


CASES = {    # name -> (plant, what the verdict names: "state", "mean", "extra", "when", or None: passes)
    "x1.11 of the bench": (_scaled_to_bench(1.11), "state"),
    "x0.89 of the bench": (_scaled_to_bench(0.89), "state"),
    "x1.09 of the bench": (_scaled_to_bench(1.09), None),
    "x0.91 of the bench": (_scaled_to_bench(0.91), None),
    "x2": (_scaled(2.0), "state"),
    "x0.5": (_scaled(0.5), "state"),
    "cell_leakage_power x2": (_mean_doubled, "mean"),
    "two states swapped": (_swapped, "swapped"),
    "a state's group removed": (_dropped, "state"),
    "an extra state": (_extra, "extra"),
    "a state's entry twice": (_duplicated, "state"),
    "a measurement missing": (_not_measured, "state"),
}


def _expected(what, kind, cell, state) -> set:
    if what is None:
        return set()
    if what == "mean":
        return {(cell, lk.MEAN)}
    if what == "swapped":
        return {(cell, lk.label(s)) for s in PLANTED[kind][2]}
    if what == "extra":
        return {(cell, f'when "{EXTRA_WHEN[kind]}"')}
    return {(cell, lk.label(state))}


@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("kind", PLANTED)
@pytest.mark.parametrize("corner", LIBERTY_CORNERS)
def test_planted_leakage_fault_is_caught_and_named(corner, kind, case, measured):
    cell, state, _ = PLANTED[kind]
    plant, what = CASES[case]
    text, m = plant(committed(corner), measured(corner), cell, state, kind)
    v = lk.check(text, m)
    assert v.failing == _expected(what, kind, cell, state), "\n".join(map(str, v.faults))
    assert v.ok == (what is None)


@pytest.mark.parametrize("corner", LIBERTY_CORNERS)
def test_a_state_the_bench_did_not_run_is_named(corner, measured):
    """The bench without the flop's state whose absence moves its mean least: the Liberty
    entry that holds in it is named, and nothing else."""
    cell = PLANTED["flop"][0]
    m = measured(corner)
    full = sum(m[cell].values()) / len(m[cell])

    def rest_mean(s):
        return sum(p for k, p in m[cell].items() if k != s) / (len(m[cell]) - 1)
    state = min(m[cell], key=lambda s: abs(rest_mean(s) / full - 1))
    assert abs(rest_mean(state) / full - 1) < lk.TOLERANCE / 2
    text = committed(corner)
    v = lk.check(text, {**m, cell: {k: p for k, p in m[cell].items() if k != state}})
    assert v.failing == {(cell, f'when "{when_of(text, cell, state)}"')}, "\n".join(map(str, v.faults))


@pytest.mark.parametrize("corner", LIBERTY_CORNERS)
def test_a_cell_the_bench_did_not_measure_is_named(corner, measured):
    m = dict(measured(corner))
    del m["cr_nor2_1"]
    assert lk.check(committed(corner), m).failing == {("cr_nor2_1", lk.MEAN)}


@pytest.mark.parametrize("corner", LIBERTY_CORNERS)
def test_leakage_on_a_cell_without_transistors_is_named(corner, measured):
    text = set_mean(committed(corner), "cr_fill_1", 1.0)
    assert lk.check(text, measured(corner)).failing == {("cr_fill_1", lk.MEAN)}


# --- the bench's own gates, on planted numbers ------------------------------------------------
def test_settledness_gate():
    s = lk.SETTLED
    assert lk.settled(1.0, 1.0, 1.0)
    for first, end in ((1 + 0.8 * s, 1.0), (1 - 0.8 * s, 1.0), (1.0, 1 + 0.8 * s), (1.0, 1 - 0.8 * s)):
        assert lk.settled(first, 1.0, end), (first, end)
    for first, end in ((1 + 1.2 * s, 1.0), (1 - 1.2 * s, 1.0), (1.0, 1 + 1.2 * s), (1.0, 1 - 1.2 * s)):
        assert not lk.settled(first, 1.0, end), (first, end)
    assert not lk.settled(0.0, 0.0, 0.0)


@pytest.mark.parametrize("corner", LIBERTY_CORNERS)
def test_output_rail_gate(corner):
    from clusterring.tech.spec import CORNERS
    vdd, r = CORNERS[corner].vdd, lk.RAIL
    for bit in (0, 1):
        for off in (0.8 * r, -0.8 * r):
            v = bit * vdd + off * vdd
            assert lk.at_rail(v, bit, vdd), (bit, v)
        for off in (1.2 * r, -1.2 * r):
            assert not lk.at_rail(bit * vdd + off * vdd, bit, vdd), (bit, off)


# --- the unit the file declares -------------------------------------------------------------
UNITS_CASE = build.ROOT / "tests" / "fixtures" / "c-liberty-units"


@pytest.mark.parametrize("corner", LIBERTY_CORNERS)
@pytest.mark.parametrize("unit,factor", [("1nW", 1e3), ("10pW", 10.0), ("100fW", 0.1)])
def test_every_value_is_read_in_the_unit_the_file_declares(corner, unit, factor, measured):
    """The same numbers under another leakage_power_unit are that many times the bench's, as a
    timer reads them: every state and every cell's mean fails, each by exactly that factor."""
    m = measured(corner)
    good = {(c.cell, c.state): c.ratio for c in lk.check(committed(corner), m).comparisons}
    text = committed(corner).replace('leakage_power_unit : "1pW";', f'leakage_power_unit : "{unit}";')
    v = lk.check(text, m)
    assert {(c.cell, c.state) for c in v.comparisons} == set(good) == v.failing
    assert all(abs(c.ratio / good[(c.cell, c.state)] / factor - 1) < 1e-9 for c in v.comparisons)


def test_case_c_liberty_units_leakage(measured, tmp_path):
    """tests/fixtures/c-liberty-units/leakage_unit_nW.patch on a copy of the committed typ file:
    cr_nand2_1's four states read 1000 times the bench's (29.69, 39.89, 36.63, 78.48 pW at typ)."""
    import subprocess
    name = f"{lib_name('typ')}.lib"
    (tmp_path / "views").mkdir()
    (tmp_path / "views" / name).write_text(committed("typ"))
    subprocess.run(["git", "apply", str(UNITS_CASE / "leakage_unit_nW.patch")], cwd=tmp_path, check=True)
    v = lk.check((tmp_path / "views" / name).read_text(), measured("typ"))
    nand = sorted(c.measured for c in v.comparisons if c.cell == "cr_nand2_1" and c.state != lk.MEAN)
    assert [round(x, 2) for x in nand] == [29.69, 36.63, 39.89, 78.48]
    assert {s for c, s in v.failing if c == "cr_nand2_1"} == {c.state for c in v.comparisons if c.cell == "cr_nand2_1"}
    assert all(999 < c.ratio < 1001 for c in v.comparisons if c.cell == "cr_nand2_1")


@pytest.mark.parametrize("unit", [None, "pW", "1 picowatt", "2pW", "1pJ"])
def test_a_leakage_unit_that_is_missing_or_not_a_power_unit_stops_the_check(unit):
    text = committed("typ")
    line = '  leakage_power_unit : "1pW";\n'
    text = text.replace(line, "" if unit is None else f'  leakage_power_unit : "{unit}";\n')
    with pytest.raises(lk.LeakageError, match="leakage_power_unit"):
        lk.liberty_leakage(text)
