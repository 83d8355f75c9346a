"""An input that alone sets the output in several states of the others: one arc per state
(its `when`) and a default, the largest of them, in the Liberty of both corners.

The gate: every state of every such input of every logic cell is simulated on the separate
bench of clusterring/verify/liberty_check.py (one instance, behavioural raised-cosine input,
the C-extracted netlist, at the point between the 3rd and 4th index values), at typ and slow;
each state's arc must be within liberty_check.TOLERANCE of its own state (delays and
transitions), its internal energy within it plus the bench's leakage allowance, its sense the
truth table's; the default within it of the slowest state, and the default, at every point of
its four tables, the largest of the states' arcs as written. Planted copies of the committed
Liberty (one input's default set to its first state's arc, or to the least of its states; a
state's arc or the default removed; a `when` naming a state in which the input does not set the output; the arcs in
the other order; one state's energy or transition table times 2 or 0.5; one state's sense
flipped) and planted bench figures just past and just inside the allowance on each side must
give the verdicts named here; a patched copy of the writer
that writes the least where the largest should be must fail. The case
tests/fixtures/c-default-arc-state runs on its own linear-ramp bench (six runs).
"""
import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from clusterring import build
from clusterring.characterise.bench import header, instance, load
from clusterring.characterise.spice import jobs, ngspice
from clusterring.tech.spec import CORNERS, GATES
from clusterring.verify import liberty_check as lc
from clusterring.views import liberty
from clusterring.views.liberty import lib_name, num

CORNER_NAMES = ("typ", "slow")
PLANTED = Path(__file__).parent / "cases" / "planted"
PIN = ("cr_a21oai_1", "A")       # the case's input, with three states
# off the bench by these fractions of the table: past and inside the spec's 10 % (GATES.liberty_bench)
PAST, INSIDE = 1.01 * GATES.liberty_bench, 0.99 * GATES.liberty_bench


def committed(corner):
    return (build.VIEWS / f"{lib_name(corner)}.lib").read_text()


@pytest.fixture(scope="module")
def states(library, truth, extracted_c, tmp_path_factory):
    """corner -> (jobs, bench figures) of every state of every multi-state input, run once."""
    cells, _ = library
    out = {}
    for corner in CORNER_NAMES:
        js = lc.state_jobs(committed(corner), cells, truth)
        out[corner] = js, lc.measure_states(js, cells, extracted_c, corner,
                                            tmp_path_factory.mktemp(f"states_{corner}"), jobs())
    return out


# --- copies of the Liberty text with one input's arcs changed ---------------------------------------
_GROUP = re.compile(r"\n      timing \(\) \{\n(.*?)\n      \}", re.S)


def groups(text, cell, pin):
    """(start, end, when) of every timing group of pin in cell, in file order."""
    a = text.index(f"\n  cell ({cell}) {{")
    b = text.index("\n  }\n", a)
    out = []
    for m in _GROUP.finditer(text, a, b):
        if f'related_pin : "{pin}";' in m.group(1):
            w = re.search(r'when : "([^"]*)";', m.group(1))
            out.append((m.start(), m.end(), w.group(1) if w else None))
    return out


def set_rows(block, key, rows):
    """One timing group's text with the values of table `key` replaced."""
    body = ", \\\n".join('          "' + ", ".join(num(v) for v in r) + '"' for r in rows)
    return re.sub(rf"({key} \(\w+\) \{{\n\s*values \( \\\n).*?( \\\n\s*\);)", lambda m: m.group(1) + body + m.group(2),
                  block, count=1, flags=re.S)


def replace_default(text, cell, pin, tables_of):
    """The default of pin with each table replaced by tables_of(key, [state arcs' rows])."""
    arcs = [a for a in lc.pin_arcs(lc.parse(text)[cell], pin)]
    conds = [a for a in arcs if a.when]
    s, e, _ = next(g for g in groups(text, cell, pin) if g[2] is None)
    block = text[s:e]
    for key in lc.TABLES:
        block = set_rows(block, key, tables_of(key, [a.tables[key][2] for a in conds]))
    return text[:s] + block + text[e:]


def scale_default(text, cell, pin, key, factor):
    s, e, _ = next(g for g in groups(text, cell, pin) if g[2] is None)
    rows = next(a for a in lc.pin_arcs(lc.parse(text)[cell], pin) if not a.when).tables[key][2]
    return text[:s] + set_rows(text[s:e], key, [[v * factor for v in r] for r in rows]) + text[e:]


def drop(text, cell, pin, when):
    s, e, _ = next(g for g in groups(text, cell, pin) if g[2] == when)
    return text[:s] + text[e:]


def reverse_states(text, cell, pin):
    """The pin's `when` arcs written in the other order (the default stays last)."""
    gs = [g for g in groups(text, cell, pin) if g[2]]
    blocks = [text[s:e] for s, e, _ in gs]
    return text[:gs[0][0]] + "".join(reversed(blocks)) + text[gs[-1][1]:]


def where(fault):
    """The cell and arc a fault names (its first two words)."""
    return " ".join(fault.split()[:2]).rstrip(":")


# --- the gate ---------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_every_state_arc_and_default_agrees_with_the_bench(states, corner):
    js, measured = states[corner]
    lib = lc.parse(committed(corner))
    written = {(c, a.related) for c, v in lib.items() for a in v["arcs"] if a.when}
    assert {(j.cell, j.pin) for j in js} == written and len(js) == len(measured)
    assert lc.state_faults(committed(corner), js, measured) == []


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_a_default_left_in_its_first_state_is_named_alone(states, corner):
    """What was written before: the default of one input with its first state's tables."""
    js, measured = states[corner]
    planted = replace_default(committed(corner), *PIN, lambda key, rows: rows[0])
    bad = lc.state_faults(planted, js, measured)
    assert bad and {where(f) for f in bad} == {f"{PIN[0]} {PIN[1]}->Y"}, bad
    assert any("default: cell_rise table" in f for f in bad), bad
    assert any("not the largest" in f for f in bad), bad


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_the_least_written_for_the_largest_is_named_alone(states, corner):
    js, measured = states[corner]
    least = lambda key, rows: [[min(v) for v in zip(*r)] for r in zip(*rows)]
    bad = lc.state_faults(replace_default(committed(corner), *PIN, least), js, measured)
    assert bad and {where(f) for f in bad} == {f"{PIN[0]} {PIN[1]}->Y"}, bad
    assert any("default: cell_rise table" in f for f in bad), bad


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_both_orders_of_the_states_give_the_same_verdict(states, corner):
    js, measured = states[corner]
    text = committed(corner)
    flipped = reverse_states(text, *PIN)
    assert flipped != text
    assert lc.state_faults(flipped, list(reversed(js)), dict(reversed(measured.items()))) == []
    first = replace_default(text, *PIN, lambda key, rows: rows[0])
    assert lc.state_faults(reverse_states(first, *PIN), list(reversed(js)), measured) == \
        lc.state_faults(first, js, measured)


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_a_missing_state_arc_or_default_is_named(states, corner):
    js, measured = states[corner]
    text = committed(corner)
    whens = [g[2] for g in groups(text, *PIN) if g[2]]
    gone = next(j for j in js if (j.cell, j.pin) == PIN and lc.lr.when_holds(whens[1], dict(j.side)))
    bad = lc.state_faults(drop(text, *PIN, whens[1]), js, measured)
    assert [f for f in bad if "arcs with its `when`" in f] == \
        [f"{PIN[0]} {PIN[1]}->Y in {lc._state_text(gone.side)}: 0 arcs with its `when`"], bad
    assert all(where(f) == f"{PIN[0]} {PIN[1]}->Y" for f in bad), bad
    bad = lc.state_faults(drop(text, *PIN, None), js, measured)
    assert bad == [f"{PIN[0]} {PIN[1]}->Y: 0 arcs without `when`"], bad
    with pytest.raises(KeyError):
        lc.state_faults(text, js, {k: v for k, v in measured.items() if k != js[0].key})


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_an_arc_for_a_state_that_does_not_sensitise_is_named(states, corner):
    """One `when` of PIN rewritten with its D = 0 (the output then stays high whatever A
    does): that arc is named, and the state it stood for has none."""
    js, measured = states[corner]
    text = committed(corner)
    s, e, when = [g for g in groups(text, *PIN) if g[2]][0]
    wrong = when.replace("&D", "&!D")
    assert wrong != when
    bad = lc.state_faults(text[:s] + text[s:e].replace(f'when : "{when}"', f'when : "{wrong}"') + text[e:],
                          js, measured)
    assert f'{PIN[0]} {PIN[1]}->Y: when "{wrong}" holds in no sensitising state' in bad, bad
    assert any(f.endswith("0 arcs with its `when`") for f in bad), bad
    assert all(where(f) == f"{PIN[0]} {PIN[1]}->Y" for f in bad), bad


def _slowest(js, measured, key="cell_rise"):
    mine = [j for j in js if (j.cell, j.pin) == PIN]
    return max(mine, key=lambda j: measured[j.key][key])


STATE_ENTRIES = lc.DELAYS + lc.TRANSITIONS + lc.ENERGIES


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("side", (+1, -1))
@pytest.mark.parametrize("key", STATE_ENTRIES)
def test_a_state_just_past_the_tolerance_fails_just_inside_passes(states, corner, side, key):
    """The slowest state of PIN on the bench moved off its arc's (its internal energy's) table
    value by 1.01 and 0.99 times the allowance (TOLERANCE of the table, plus the bench's leakage
    allowance for an energy), above (+1) and below (-1); only that input may be named."""
    js, measured = states[corner]
    text = committed(corner)
    j = _slowest(js, measured)
    lib = lc.parse(text)[PIN[0]]
    tabs = lc.arc_for_state(lib, PIN[1], "Y", dict(j.side)).tables if key not in lc.ENERGIES else \
        lc._energy_of(lib, "Y", PIN[1], dict(j.side)).tables
    t = lc.interpolate(tabs[key], j.slew, j.load)
    allowance = GATES.liberty_bench * abs(t) + measured[j.key]["floor"].get(key, 0.0)
    for share, fails in ((1.01, True), (0.99, False)):
        m = dict(measured)
        m[j.key] = dict(measured[j.key], **{key: t + side * share * allowance})
        bad = lc.state_faults(text, js, m)
        assert bool(bad) == fails, (share, bad)
        assert all(where(f) == f"{PIN[0]} {PIN[1]}->Y" for f in bad), bad
        if fails:
            assert any("in " + lc._state_text(j.side) + f": {key} table" in f for f in bad), bad


def _when_energy(text, when):
    """The start of the internal_power group of PIN written for `when`."""
    return f'related_pin : "{PIN[1]}";\n        when : "{when}";'


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("key, group", [("rise_power", "energy"), ("fall_power", "energy"),
                                        ("rise_transition", "timing"), ("fall_transition", "timing")])
@pytest.mark.parametrize("factor", (2.0, 0.5))
def test_a_factor_of_two_in_one_states_table_is_named_alone(states, corner, key, group, factor):
    js, measured = states[corner]
    text = committed(corner)
    when = [g[2] for g in groups(text, *PIN) if g[2]][-1]
    after = _when_energy(text, when) if group == "energy" else f'when : "{when}";'
    planted = lc.scale_table(text, PIN[0], key, factor, after)
    assert planted != text
    bad = lc.state_faults(planted, js, measured)
    gone = next(j for j in js if (j.cell, j.pin) == PIN and lc.lr.when_holds(when, dict(j.side)))
    assert any(f"in {lc._state_text(gone.side)}: {key} table" in f for f in bad), bad
    assert all(where(f) == f"{PIN[0]} {PIN[1]}->Y" for f in bad), bad


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_a_flipped_sense_in_one_state_is_named_alone(states, corner):
    js, measured = states[corner]
    text = committed(corner)
    s, e, when = [g for g in groups(text, *PIN) if g[2]][0]
    block = text[s:e].replace("timing_sense : negative_unate;", "timing_sense : positive_unate;")
    bad = lc.state_faults(text[:s] + block + text[e:], js, measured)
    assert bad == [f"{PIN[0]} {PIN[1]}->Y when {when}: timing_sense positive_unate, the truth table's "
                   "negative_unate"], bad


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("side", (+1, -1))
@pytest.mark.parametrize("key", lc.DELAYS + lc.TRANSITIONS)
def test_a_default_just_past_the_tolerance_fails_just_inside_passes(states, corner, side, key):
    """PIN's default scaled so that it sits PAST / INSIDE off the slowest state's bench figure,
    above and below: past it the default's own term fails; inside it only the "not the
    largest" term does (the default no longer equals its states' largest)."""
    js, measured = states[corner]
    text = committed(corner)
    j = _slowest(js, measured, key)
    w = measured[j.key][key]
    d = lc.interpolate(lc.default_arc(lc.parse(text)[PIN[0]], PIN[1], "Y").tables[key], j.slew, j.load)
    for off, fails in ((PAST, True), (INSIDE, False)):
        target = w / (1 - side * off)          # |target - w| / target = off
        bad = lc.state_faults(scale_default(text, *PIN, key, target / d), js, measured)
        own = [f for f in bad if f"default: {key} table" in f]
        assert bool(own) == fails, (off, bad)
        assert [f for f in bad if f not in own] == [f"{PIN[0]} {PIN[1]}->Y default: {key} is not the largest of "
                                                    "its states' arcs at every point"], bad


# --- the writer -----------------------------------------------------------------------------------------
def _tabs(v):
    from clusterring.characterise.nldm import ArcTables
    t = ArcTables()
    for key in ArcTables.KEYS:
        setattr(t, key, [[v + 0.01 * i + 0.001 * k for k in range(2)] for i in range(2)])
    return t


def test_worst_is_the_largest_in_both_orders():
    lo, hi = _tabs(0.1), _tabs(0.3)
    hi.cell_fall = _tabs(0.05).cell_fall            # the other state is the slower one on this table
    for order in ((lo, hi), (hi, lo)):
        w = liberty.worst(list(order))
        assert w.cell_rise == hi.cell_rise and w.rise_transition == hi.rise_transition
        assert w.fall_transition == hi.fall_transition and w.cell_fall == lo.cell_fall


def _patched_writer(patch, tmp_path):
    shutil.copy(liberty.__file__, tmp_path / "liberty.py")
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    spec = importlib.util.spec_from_file_location("clusterring.views.liberty_planted", tmp_path / "liberty.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_a_writer_that_writes_the_least_fails_the_gate(library, characterised, liberty_fresh, states, corner,
                                                       tmp_path):
    cells, _ = library
    js, measured = states[corner]
    fresh = liberty_fresh[f"{lib_name(corner)}.lib"]
    assert lc.state_faults(fresh, js, measured) == []
    planted = _patched_writer(PLANTED / "liberty_default_least.patch", tmp_path).library(
        corner, characterised[corner], cells)
    bad = lc.state_faults(planted, js, measured)
    assert any(f.startswith(f"{PIN[0]} {PIN[1]}->Y default: cell_rise table") for f in bad), bad
    assert all("default" in f for f in bad), bad


# --- the case ---------------------------------------------------------------------------------------
CASE = [  # cell, pin, side inputs, cell_rise ps measured in the case, the Liberty's before
    ("cr_a21oai_1", "A", {"B": 0, "C": 0, "D": 1}, 273.0),
    ("cr_a21oai_1", "A", {"B": 1, "C": 0, "D": 1}, 341.2),
    ("cr_a22oi_1", "A2", {"A1": 1, "B1": 0, "B2": 0}, 277.6),
    ("cr_a22oi_1", "A2", {"A1": 1, "B1": 1, "B2": 0}, 343.1),
    ("cr_a21oi_1", "B1", {"A1": 0, "A2": 0}, 280.9),
    ("cr_a21oi_1", "B1", {"A1": 1, "A2": 0}, 332.7),
]
CASE_SLEW, CASE_LOAD = 0.2394, 0.05027
CASE_AGREE = 0.03       # our run of the case's bench against the case's figures


def case_rise(netlist, pin, side, run_dir, name):
    """The case's bench: one instance, a linear ramp (0-100 % = slew / 0.6) up, then long
    after, down; cell_rise (the output rises: the input falls, every arc here inverts), ns."""
    corner = "typ"
    vdd = CORNERS[corner].vdd
    sc = load(netlist)
    full = CASE_SLEW / 0.6
    t1, t2 = 0.5, 0.5 + full + 6.0
    wave = f"pwl(0 0 {t1}n 0 {t1 + full:.6f}n {vdd} {t2}n {vdd} {t2 + full:.6f}n 0)"
    nets = {p: ("vdd" if v else "vss") for p, v in side.items()}
    nets.update({pin: "a", "Y": "y"})
    deck = "\n".join([header(corner, f"case {name}"), f".include {sc.path}", f"Va a 0 {wave}",
                      f"Cl y 0 {CASE_LOAD}p", instance(sc, "0", nets), f".tran 1p {t2 + full + 6.0:.6f}n",
                      f".meas tran rise trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1", ".end"]) + "\n"
    return ngspice(deck, run_dir, name)["rise"] * 1e9


def case_verdict(text, rows):
    """For each arc of the case: every state's arc within TOLERANCE of its state's figure, and
    the default within TOLERANCE of the slowest; rows: (cell, pin, side, measured ns)."""
    lib = lc.parse(text)
    out = {}
    for cell, pin, _, _ in rows:
        mine = [(s, m) for c, p, s, m in rows if (c, p) == (cell, pin)]
        at = lambda a: lc.interpolate(a.tables["cell_rise"], CASE_SLEW, CASE_LOAD)
        own = all(lc._off(at(lc.arc_for_state(lib[cell], pin, "Y", s)), m) <= lc.TOLERANCE for s, m in mine)
        worst = max(m for _, m in mine)
        out[(cell, pin)] = own and lc._off(at(lc.default_arc(lib[cell], pin, "Y")), worst) <= lc.TOLERANCE
    return out


def test_case_c_default_arc_state(extracted_c, tmp_path):
    rows = []
    for k, (cell, pin, side, ps) in enumerate(CASE):
        got = case_rise(extracted_c[cell], pin, side, tmp_path, f"case_{k}")
        assert abs(got * 1e3 - ps) / ps <= CASE_AGREE, (cell, pin, side, got * 1e3, ps)
        print(cell, pin, side, f"{got * 1e3:.1f} ps (the case: {ps} ps)")
        rows.append((cell, pin, side, got))
    text = committed("typ")
    assert case_verdict(text, rows) == {(c, p): True for c, p, _, _ in rows}
    assert case_verdict(text, list(reversed(rows))) == case_verdict(text, rows)
    # the default left in the first state, as before: each of the three arcs fails, in both orders
    before = text
    for cell, pin in {(c, p) for c, p, _, _ in rows}:
        before = replace_default(before, cell, pin, lambda key, r: r[0])
    assert case_verdict(before, rows) == {(c, p): False for c, p, _, _ in rows}
    assert case_verdict(before, list(reversed(rows))) == case_verdict(before, rows)


# --- a reader that takes an arc for a ring stage ---------------------------------------------------------
def test_a_ring_stage_takes_the_arc_written_for_its_tied_state(library, truth):
    """rings/predict.py: each stage's tied inputs read from the ring's netlist, and the arc
    whose `when` holds in them (in the kit's Liberty the first B1 arc of sg13g2_a21oi_1 is
    written for A1 = 1, A2 = 0; a ring holding A1 = A2 = 0 must get the arc for that state)."""
    from clusterring.rings import kit, library as rlib, predict
    cells, _ = library
    for r in rlib.rings(cells, truth):
        stages = [i for i in r.block.insts if re.fullmatch(r"s\d+", i.name)]
        assert stages and all(predict.tied(i) == dict(r.spec.side) for i in stages), r.name
    text = kit.kit_liberty("typ").read_text()
    arcs = lc.pin_arcs(lc.parse(text)["sg13g2_a21oi_1"], "B1", "Y")
    by_when = {a.when: a.tables for a in arcs}
    assert arcs[0].when == "(A1 * !A2)" and by_when["(!A1 * !A2)"] != by_when["(A1 * !A2)"]
    p = predict.Predictor(text)
    for state, when in (({"A1": 0, "A2": 0}, "(!A1 * !A2)"), ({"A1": 1, "A2": 0}, "(A1 * !A2)"),
                        ({"A1": 0, "A2": 1}, "(!A1 * A2)")):
        assert p.arc("sg13g2_a21oi_1", "B1", "Y", state)[1] == by_when[when], state
    ours = predict.Predictor(committed("typ"))
    assert ours.arc("cr_a21oi_1", "B1", "Y", {"A1": 1, "A2": 0})[1] == \
        lc.arc_for_state(lc.parse(committed("typ"))["cr_a21oi_1"], "B1", "Y", {"A2": 0, "A1": 1}).tables
    with pytest.raises(ValueError):
        ours.arc("cr_a21oi_1", "B1", "Y", {"A1": 1})        # a state that leaves a pin of its `when` open


# --- the README's figures of the state arcs, read over every point of the committed tables -----------
README = build.ROOT / "README.md"
# "<figure> ... at <corner> (<cell> <input> <table> at <slew> ns, <load> pF)"
_POINT = r"at (typ|slow) \((\w+) (\w+) (cell_rise|cell_fall) at ([\d.]+) ns, ([\d.]+) pF\)"
DEFAULT_OVER_FIRST = (r"up to ([\d.]+) % (?:above the first state \(the only arc before\) )?" + _POINT,
                      lambda d, states: d / states[0] - 1, lambda v: f"{100 * v:.1f}")
SLOWEST_OVER_FASTEST = (r"up to ([\d.]+) times (?:the fastest's delay )?" + _POINT,
                        lambda d, states: max(states) / min(states), lambda v: f"{v:.2f}")


def multi_state_inputs(text):
    """(cell, input, its state arcs in file order, its default) of every input with several states."""
    for cell, c in lc.parse(text).items():
        by = {}
        for a in c["arcs"]:
            if a.kind == "combinational":
                by.setdefault((a.related, a.out), []).append(a)
        for (pin, _), arcs in by.items():
            conds = [a for a in arcs if a.when]
            if len(conds) > 1:
                yield cell, pin, conds, lc.default_arc(c, pin, arcs[0].out)


def largest_over_points(text, figure):
    """The largest figure(default's value, [the states' values]) over every point of every delay
    table of every input with several states: (value, cell, input, table, slew, load)."""
    best = None
    for cell, pin, conds, default in multi_state_inputs(text):
        for key in lc.DELAYS:
            i1, i2, rows = default.tables[key]
            assert all(a.tables[key][:2] == (i1, i2) for a in conds), (cell, pin, key)
            for i, row in enumerate(rows):
                for j, d in enumerate(row):
                    v = figure(d, [a.tables[key][2][i][j] for a in conds])
                    if best is None or v > best[0]:
                        best = (v, cell, pin, key, i1[i], i2[j])
    if best is None:
        raise ValueError("no input with several states in the Liberty")
    return best


def readme_faults(readme, libs, claim):
    """Each corner whose figure and point in the README's sentence are not those of the
    committed tables; a sentence the pattern does not find at both corners is an error."""
    pattern, figure, fmt = claim
    found = [m.groups() for m in re.finditer(pattern, " ".join(readme.split()))]
    if sorted(f[1] for f in found) != sorted(CORNER_NAMES):
        raise ValueError(f"the README states {[f[1] for f in found]}, not one figure per corner {CORNER_NAMES}")
    out = []
    for said, corner, cell, pin, key, slew, load in found:
        v, *point = largest_over_points(libs[corner], figure)
        if (said, cell, pin, key, float(slew), float(load)) != (fmt(v), *point):
            out.append(f"{corner}: the README says {said} at {cell} {pin} {key} {slew} ns {load} pF, "
                       f"the tables {fmt(v)} at {' '.join(map(str, point))}")
    return out


CLAIMS = {"default over first state": DEFAULT_OVER_FIRST, "slowest state over fastest": SLOWEST_OVER_FASTEST}


@pytest.mark.parametrize("claim", CLAIMS)
def test_the_readme_figures_of_the_state_arcs_are_the_committed_tables(claim):
    libs = {c: committed(c) for c in CORNER_NAMES}
    assert readme_faults(README.read_text(), libs, CLAIMS[claim]) == []


@pytest.mark.parametrize("claim", CLAIMS)
def test_a_readme_figure_a_digit_off_or_missing_is_named(claim):
    """The first figure of the sentence one unit of its last digit off: only its corner is
    named; the sentence removed: the check cannot run and says so."""
    flat, libs = " ".join(README.read_text().split()), {c: committed(c) for c in CORNER_NAMES}
    m = next(re.finditer(CLAIMS[claim][0], flat))
    said, corner, sentence = m.group(1), m.group(2), m.group(0)
    off = said[:-1] + str((int(said[-1]) + 1) % 10)
    bad = readme_faults(flat.replace(sentence, sentence.replace(said, off, 1)), libs, CLAIMS[claim])
    assert [b.split(":")[0] for b in bad] == [corner], bad
    with pytest.raises(ValueError):
        readme_faults(flat.replace(sentence, ""), libs, CLAIMS[claim])


def test_the_largest_over_points_is_the_largest_planted_above_or_below_it():
    """One other input's default (cr_a21oi_1 B1 cell_fall) scaled above the largest distance
    from its first state, then below: the first is named, the second leaves the figure alone;
    the spread of one state table scaled by 10 is named whichever state is slower."""
    text = committed("slow")
    v, *where0 = largest_over_points(text, DEFAULT_OVER_FIRST[1])
    up = largest_over_points(scale_default(text, "cr_a21oi_1", "B1", "cell_fall", 3.0), DEFAULT_OVER_FIRST[1])
    assert up[1:4] == ("cr_a21oi_1", "B1", "cell_fall") and up[0] > v, up
    down = largest_over_points(scale_default(text, "cr_a21oi_1", "B1", "cell_fall", 1.01), DEFAULT_OVER_FIRST[1])
    assert down == (v, *where0), down
    spread = SLOWEST_OVER_FASTEST[1]
    assert spread(0, [1.0, 3.0]) == spread(0, [3.0, 1.0]) == 3.0
    whens = [g[2] for g in groups(text, "cr_a21oi_1", "B1") if g[2]]
    for factor in (10.0, 0.1):          # the scaled state the slowest, then the fastest
        planted = lc.scale_table(text, "cr_a21oi_1", "cell_fall", factor, f'when : "{whens[0]}";')
        got = largest_over_points(planted, spread)
        assert got[1:4] == ("cr_a21oi_1", "B1", "cell_fall") and got[0] > 5, (factor, got)
