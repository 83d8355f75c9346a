"""Liberty at both corners: regenerated equals committed, an independent bench agrees
within 10 %, a halved delay is caught, and OpenSTA reads and uses it.

The bench (clusterring/verify/liberty_check.py: one instance on its own supply, a behavioural
raised-cosine input) runs every logic cell's first arc and the flip-flop's clk->Q, clk->Q_N,
clear and preset arcs, its Q energy and its clock's own, at two points (between the 3rd and
4th index values; at the input's max_transition and the output's max_capacitance), and
compares delays, 20-80 % transitions and internal energies with the tables there. Copies of
the committed Liberty with one entry moved (just past and just inside the tolerance, each
side; a factor 2 and a half; two edges swapped; the sense flipped; a limit past the tables;
a function changed) are judged on the same bench runs."""
import re
import subprocess

import pytest

from clusterring import build
from clusterring.characterise.spice import jobs
from clusterring.verify import liberty_check, liberty_units, spec_check, sta
from clusterring.views.liberty import lib_name

CORNERS = ("typ", "slow")


def committed(corner):
    return (build.VIEWS / f"{lib_name(corner)}.lib").read_text()


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_equals_the_regenerated_one(liberty_fresh, corner):
    assert liberty_fresh[f"{lib_name(corner)}.lib"] == committed(corner), \
        f"views/{lib_name(corner)}.lib is stale: run `make`"


@pytest.mark.parametrize("corner", CORNERS)
def test_every_arc_and_pin_is_in_the_liberty(library, truth, corner):
    cells, _ = library
    lib = liberty_check.parse(committed(corner))
    for c in cells:
        assert c.name in lib, c.name
        if c.kind == "logic":
            related = {a.related for a in lib[c.name]["arcs"]}
            assert related == set(c.inputs), c.name
            for a in lib[c.name]["arcs"]:
                assert set(a.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
                assert all(len(t[2]) == 7 and all(len(r) == 7 for r in t[2]) for t in a.tables.values())
            for p in c.inputs:        # one arc per sensitising state where there are several, and the default
                states = liberty_check.sensitising_states(c, p, truth[c.name])
                whens = [a.when for a in liberty_check.pin_arcs(lib[c.name], p)]
                assert whens.count(None) == 1 and len(whens) == (len(states) + 1 if len(states) > 1 else 1), \
                    (c.name, p, whens)
    text = committed(corner)
    for c in cells:
        block = text.split(f"cell ({c.name})")[1].split("\n  }\n")[0]
        for p in c.inputs:
            cap = float(block.split(f"pin ({p})")[1].split("capacitance : ")[1].split(";")[0])
            assert 0.0005 < cap < 0.05, f"{c.name}.{p}: {cap} pF"
        if c.kind == "logic":
            assert block.count("leakage_power ()") == 2 ** len(c.inputs)


@pytest.fixture(scope="module")
def checked(library, extracted_c, truth):
    """corner -> (the bench's runs, the checks of the committed Liberty); every run made once."""
    cells, _ = library
    out = {}
    for corner in CORNERS:
        runs = {}
        out[corner] = runs, liberty_check.check_library(committed(corner), cells, extracted_c, truth, corner,
                                                        build.BUILD / "libcheck" / corner, jobs(), runs)
    return out


def recheck(checked, library, extracted_c, truth, corner, text):
    """The checks of a copy of the Liberty on the runs already made (a moved point runs anew)."""
    return liberty_check.check_library(text, library[0], extracted_c, truth, corner,
                                       build.BUILD / "libcheck" / f"planted_{corner}", jobs(), checked[corner][0])


def failing(checks):
    return sorted({(k.cell, k.arc.removesuffix(" at the limits")) for k in checks if not k.ok})


FLOP_ARCS = {"CLK->Q", "CLK->Q_N", "RESET_B->Q clear", "RESET_B->Q_N preset", "CLK own"}
ENTRIES = liberty_check.DELAYS + liberty_check.TRANSITIONS + liberty_check.ENERGIES


@pytest.mark.parametrize("corner", CORNERS)
def test_independent_bench_agrees_with_the_tables(library, checked, corner):
    cells, _ = library
    _, checks = checked[corner]
    logic = [c for c in cells if c.kind == "logic"]
    assert len(checks) == 2 * len(logic) + 2 * len(FLOP_ARCS) * sum(1 for c in cells if c.kind == "seq")
    for k in checks:      # at the limits no energy of an edge that moves a load (liberty_check.POINTS)
        arc, limits = k.arc.removesuffix(" at the limits"), k.arc.endswith(" at the limits")
        moving = set(ENTRIES[:4] if limits else ENTRIES)
        want = moving if k.cell != "cr_dfrbp_1" else \
            {"CLK->Q": moving, "CLK->Q_N": set(ENTRIES[:4]), "RESET_B->Q clear": {"cell_fall", "fall_transition"},
             "RESET_B->Q_N preset": {"cell_rise", "rise_transition"}, "CLK own": set(ENTRIES[4:])}[arc]
        assert set(k.table) == want, (k.cell, k.arc, sorted(k.table))
    bad = [(k.cell, k.arc, k.bad, k.errors()) for k in checks if not k.ok]
    assert not bad, bad
    for k in checks:      # the leakage allowance is small beside what the energies must resolve
        assert all(f < 0.1 * abs(k.measured["rise_power"]) for f in k.floor.values() if "rise_power" in k.table), \
            (k.cell, k.arc, k.floor)


def limit(m, f, side):
    """The table value at which |m - t| = tol |t| + f, tol the spec's (GATES.liberty_bench, never
    the gate's own constant): above the bench (side +1) or below (-1)."""
    from clusterring.tech.spec import GATES
    tol = GATES.liberty_bench
    for t in ((m + f) / (1 - tol), (m + f) / (1 + tol)) if side > 0 else ((m - f) / (1 + tol), (m - f) / (1 - tol)):
        if abs(abs(m - t) - (tol * abs(t) + f)) < 1e-12 and (t - m) * side > 0:
            return t
    raise AssertionError((m, f, side))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("key", ENTRIES)
@pytest.mark.parametrize("side", (+1, -1))
@pytest.mark.parametrize("arc", [("cr_nand2_1", "A->Y"), ("cr_dfrbp_1", "CLK->Q")])
def test_an_entry_just_past_the_tolerance_fails_just_inside_passes(checked, corner, key, side, arc):
    """One check's table value set just past (by 0.2 % of the allowance's edge) and just inside
    the tolerance, above and below the bench: only that check, and only that entry, fails."""
    _, checks = checked[corner]
    k = next(c for c in checks if (c.cell, c.arc) == arc)
    t = limit(k.measured[key], k.floor.get(key, 0.0), side)
    for nudge, fails in ((1.002, True), (0.998, False)):
        moved = liberty_check.Check(k.cell, k.arc, k.slew, k.load, k.measured,
                                    dict(k.table, **{key: k.measured[key] + (t - k.measured[key]) * nudge}), k.floor)
        assert (moved.bad == [key]) is fails and moved.ok is not fails, (nudge, moved.bad, moved.table[key], t)
        assert failing([moved if c is k else c for c in checks]) == ([arc] if fails else [])


# (cell, table, text after which its group is the first, the check it must fail)
PLANTS = [("cr_nand2_1", key, None, "A->Y") for key in ENTRIES] + [
    ("cr_dfrbp_1", "rise_transition", None, "CLK->Q"), ("cr_dfrbp_1", "rise_power", "pin (Q)", "CLK->Q"),
    ("cr_dfrbp_1", "fall_power", "pin (Q)", "CLK->Q"), ("cr_dfrbp_1", "cell_rise", "pin (Q_N)", "CLK->Q_N"),
    ("cr_dfrbp_1", "cell_fall", "timing_type : clear", "RESET_B->Q clear"),
    ("cr_dfrbp_1", "rise_transition", "timing_type : preset", "RESET_B->Q_N preset"),
    ("cr_dfrbp_1", "rise_power", "pin (CLK)", "CLK own"), ("cr_dfrbp_1", "fall_power", "pin (CLK)", "CLK own")]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("plant", PLANTS, ids=lambda p: f"{p[0]}-{p[3]}-{p[1]}")
@pytest.mark.parametrize("factor", (2.0, 0.5))
def test_independent_bench_catches_a_factor_of_two_in_any_entry(library, extracted_c, truth, checked, corner, plant,
                                                               factor):
    cell, table, after, arc = plant
    text = committed(corner)
    planted = liberty_check.scale_table(text, cell, table, factor, after)
    assert planted != text
    assert failing(recheck(checked, library, extracted_c, truth, corner, planted)) == [(cell, arc)]


def swap_first(text, cell, a, b):
    """The names of tables a and b exchanged in the first timing or internal_power group of cell
    that holds table a."""
    start = text.index(f"\n  cell ({cell}) {{")
    k = text.index(f"{a} (", start)
    g0 = max(text.rfind("timing () {", start, k), text.rfind("internal_power () {", start, k))
    g1 = text.index("\n      }", k)
    block = text[g0:g1].replace(f"{a} (", "@@").replace(f"{b} (", f"{a} (").replace("@@", f"{b} (")
    return text[:g0] + block + text[g1:]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pair", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                                  ("rise_power", "fall_power")])
def test_independent_bench_catches_swapped_edges(library, extracted_c, truth, checked, corner, pair):
    text = committed(corner)
    planted = swap_first(text, "cr_nand2_1", *pair)
    assert planted != text
    assert failing(recheck(checked, library, extracted_c, truth, corner, planted)) == [("cr_nand2_1", "A->Y")]


@pytest.mark.parametrize("corner", CORNERS)
def test_independent_bench_catches_a_flipped_sense(library, extracted_c, truth, checked, corner):
    text = committed(corner)
    start = text.index("\n  cell (cr_nand2_1) {")
    k = text.index("timing_sense : negative_unate;", start)
    planted = text[:k] + "timing_sense : positive_unate;" + text[k + 30:]
    checks = recheck(checked, library, extracted_c, truth, corner, planted)
    assert failing(checks) == [("cr_nand2_1", "A->Y")]
    assert any("timing_sense positive_unate" in b for k in checks for b in k.bad if isinstance(b, str) and
               k.cell == "cr_nand2_1")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("attr, cell, pin, factors", [("max_capacitance", "cr_nand2_1", "Y", (2.0, 0.5)),
                                                      ("max_transition", "cr_nand2_1", "A", (2.0, 0.5)),
                                                      ("max_capacitance", "cr_dfrbp_1", "Q", (2.0,))])
def test_a_limit_doubled_or_halved_is_caught(library, extracted_c, truth, checked, corner, attr, cell, pin, factors):
    """Doubled: past the characterised tables, the bench's point at the limits has nothing to
    compare with; halved: inside them the bench agrees with the tables there (a new run at that
    point; the flip-flop's, 23 s a corner, is left to the logic cell), and the spec's limit
    (clusterring/tech/spec.py, verify/spec_check.py) names it."""
    text = committed(corner)
    start = text.index(f"\n  cell ({cell}) {{")
    k = text.index(f"{attr} : ", text.index(f"pin ({pin})", start))
    end = text.index(";", k)
    value = float(text[k + len(attr) + 3:end])
    for factor in factors:
        planted = text[:k] + f"{attr} : {value * factor:g}" + text[end:]
        checks = recheck(checked, library, extracted_c, truth, corner, planted)
        if factor > 1:
            assert [k.cell for k in checks if not k.ok] == [cell], factor
            assert any("limits outside the tables" in b for k in checks if not k.ok for b in k.bad)
        else:
            assert [k.cell for k in checks if not k.ok] == []
        assert spec_check.liberty_limits(planted), factor


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_functions_are_the_verilog_models(library, truth, corner):
    assert liberty_check.function_faults(committed(corner), library[0], truth) == []


@pytest.mark.parametrize("old, new, cell", [('function : "!(A&B)";', 'function : "!(A|B)";', "cr_nand2_1"),
                                            ('function : "1";', 'function : "0";', "cr_tiehi"),
                                            ('next_state : "D";', 'next_state : "!D";', "cr_dfrbp_1")])
def test_a_changed_function_is_named(library, truth, old, new, cell):
    text = committed("typ")
    k = text.index(old, text.index(f"\n  cell ({cell}) {{"))
    faults = liberty_check.function_faults(text[:k] + new + text[k + len(old):], library[0], truth)
    assert len(faults) == 1 and faults[0].startswith(cell), faults


@pytest.mark.parametrize("cell", ["cr_nand2_1", "cr_dfrbp_1"])
def test_independent_bench_catches_a_halved_delay(library, extracted_c, truth, liberty_fresh, checked, cell):
    cells, _ = library
    fresh = liberty_fresh[f"{lib_name('typ')}.lib"]        # the Liberty characterised just now
    damaged = liberty_check.halve_delay(fresh, cell)
    assert damaged != fresh
    pick = [c for c in cells if c.name == cell]
    checks = liberty_check.check_library(damaged, pick, extracted_c, truth, "typ",
                                         build.BUILD / "libcheck" / f"damaged_{cell}", jobs(), checked["typ"][0])
    assert checks and not checks[0].ok, checks[0].errors()


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_the_liberty_and_times_a_chain_of_every_cell(library, truth, corner):
    cells, _ = library
    netlist = sta.chain_netlist(cells, truth)
    out = sta.run([build.VIEWS / f"{lib_name(corner)}.lib"], netlist, "cr_sta_chain",
                  "report_checks -unconstrained -from [get_ports in] -to [get_ports out] -fields {input_pin}")
    assert sta.problems(out) == [], out
    assert "data arrival time" in out
    for c in cells:
        if c.kind == "logic":
            assert f"({c.name})" in out, f"{c.name} is not on the timed path"


# --- the units and thresholds the Liberty declares (verify/liberty_units.py) ------------------------
UNITS_CASE = build.ROOT / "tests" / "fixtures" / "c-liberty-units"


def kit_text(corner):
    from clusterring.rings.kit import kit_liberty
    return kit_liberty(corner).read_text()


def declared(text, attr, value):
    """The text with one library attribute's declaration replaced (value as written after the name)."""
    pat = rf"^  {attr} ?[:(][^;\n]*;\n"
    assert len(re.findall(pat, text, flags=re.M)) == 1, attr
    return re.sub(pat, f"  {attr}{value};\n" if value else "", text, count=1, flags=re.M)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_declares_the_units_and_thresholds_its_benches_measure_in(corner):
    assert liberty_units.faults(committed(corner), kit_text(corner)) == []


# one attribute moved at a time, each threshold just past its value on each side: only it is named
MOVED = [("time_unit", ' : "1ps"'), ("capacitive_load_unit", " (1,ff)"), ("voltage_unit", ' : "1mV"'),
         ("leakage_power_unit", ' : "1nW"'), ("leakage_power_unit", ' : "1 picowatt"'),
         ("current_unit", ' : "1mA"'), ("pulling_resistance_unit", ' : "1ohm"'),
         ("slew_derate_from_library", " : 0.99"), ("slew_derate_from_library", " : 1.01")] + \
    [(a, f" : {v + d:g}") for a, v in {**liberty_units.THRESHOLDS}.items() for d in (-0.5, 0.5)]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("attr,value", MOVED)
def test_a_declared_unit_or_threshold_not_the_benches_is_named_alone(corner, attr, value):
    got = liberty_units.faults(declared(committed(corner), attr, value), kit_text(corner))
    assert [f.split(":")[0] for f in got] == [attr], got


@pytest.mark.parametrize("attr", list(liberty_units.UNITS) + list(liberty_units.THRESHOLDS) +
                         list(liberty_units.DERATE) + list(liberty_units.KIT_UNITS))
def test_a_unit_or_threshold_left_out_is_named(attr):
    got = liberty_units.faults(declared(committed("typ"), attr, None), kit_text("typ"))
    assert got == [f"{attr}: not declared, " + got[0].split(", ", 1)[1]] and len(got) == 1, got


def test_the_same_threshold_written_otherwise_passes_and_a_unit_of_no_bench_is_named():
    text = declared(committed("typ"), "slew_lower_threshold_pct_rise", " : 20.0")
    assert liberty_units.faults(text, kit_text("typ")) == []
    text = text.replace('  time_unit : "1ns";\n', '  time_unit : "1ns";\n  power_unit : "1mW";\n')
    assert liberty_units.faults(text, kit_text("typ")) == ['power_unit: a unit no bench measured in ("1mW")']


@pytest.mark.parametrize("patch,named", [
    ("leakage_unit_nW.patch", ["leakage_power_unit"]),
    ("slew_thresholds_10_90.patch", ["slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                                     "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"])])
def test_case_c_liberty_units(tmp_path, patch, named):
    """tests/fixtures/c-liberty-units: each patch applied to a copy of the committed typ Liberty is
    named, attribute by attribute; the copy without it passes."""
    name = f"{lib_name('typ')}.lib"
    (tmp_path / "views").mkdir()
    (tmp_path / "views" / name).write_text(committed("typ"))
    assert liberty_units.faults((tmp_path / "views" / name).read_text(), kit_text("typ")) == []
    subprocess.run(["git", "apply", str(UNITS_CASE / patch)], cwd=tmp_path, check=True)
    text = (tmp_path / "views" / name).read_text()
    assert text != committed("typ")
    assert sorted(f.split(":")[0] for f in liberty_units.faults(text, kit_text("typ"))) == sorted(named)
