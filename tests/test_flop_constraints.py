"""cr_dfrbp_1's constraint tables and pulse widths against re-simulation, on both sides.

The gate (flop_audit.entry_gate), at typ and slow: every entry of the D setup_rising and
hold_rising tables (rise and fall), of the RESET_B recovery_rising and removal_rising tables,
CLK min_pulse_width_high and _low and RESET_B min_pulse_width_low of the committed Liberty,
simulated on the bench of clusterring/verify/flop_audit.py (written apart from the
characteriser, by its definitions): at the Liberty's value the criterion must hold (a good
capture; removal: the clock edge ignored; the RESET_B pulse: Q cleared at CLK low and high),
and at the value less flop_audit.margin() (10 % of |value|, at least 2 ps) it must fail. The
committed recovery and removal tables fail it at some entries: those are listed misses
(KNOWN_MISSES, and a row of reports/unmet.md), held exactly.

Planted copies of the committed typ Liberty text change one value of one kind (the middle entry
of each setup, recovery and removal table; the hold point the hold tests plant too; each pulse
width), from the bench's own limit in the committed audit (reports/flipflop_audit.md): just
below it (fails at the value), just more than the margin above it (holds at the value less the
margin), a factor 2 and a factor 0.5 of the committed value; the gate must name that entry
alone, beside the faults the committed copy has. Just above the limit passes. Probes are
memoised for the session (flop_audit.MEMO, shared with tests/test_flop_hold.py): a planted
copy simulates only the entry it changed.
"""
import re

import pytest

from clusterring.tech.spec import GATES
from clusterring.verify import flop_audit as fa

PROBE = fa.MEMO(fa.entry_probe)
PAST = 0.001            # ns past a limit: beyond the searches' resolution (0.2 to 0.5 ps)
MIDDLE = (0.174, 0.174)                 # (constrained slew, CLK slew) ns: the planted table entry
HOLD_POINT = (0.0186, 0.6408)           # the hold tests' planted point (tests/test_flop_hold.py)
KINDS = {                                # kind: (check, edge, slews)
    "setup_rise": ("setup", "rise", MIDDLE), "setup_fall": ("setup", "fall", MIDDLE),
    "hold_rise": ("hold", "rise", HOLD_POINT), "hold_fall": ("hold", "fall", HOLD_POINT),
    "recovery": ("recovery", "rise", MIDDLE), "removal": ("removal", "rise", MIDDLE),
    "clk_high": ("high", "", None), "clk_low": ("low", "", None), "reset_low": ("reset_low", "", None)}
COUNT = {"setup": 18, "hold": 18, "recovery": 9, "removal": 9, "pulse": 3}
PLANTED = "typ"         # the corner of the planted copies: one entry of each kind (the gate's code is
                        # the same at both corners; each corner's committed Liberty runs every entry)


# Listed misses (reports/unmet.md, the row of flip-flop entries the separate bench fails): the
# committed Liberty's recovery and removal entries that fail the gate, as (entry's slews, its value
# in ps as the fault prints it, side). The gate must give exactly these on the committed views, so a
# value moved (it is in the line), a side changed or one more entry failing fails the test.
# Recovery: the bench starts each probe in reset from the settled state; the characteriser's search
# decks run the points one after another, each after another point's history, and its values are
# up to 5.4 ps optimistic against a single-point deck (its own deck run with one point fails too).
# Removal: the criterion (Q and Q_N within 10 % of their rails) is crossed almost flat on a dip Q_N
# takes at every clock edge in reset (the README's "Not mended" paragraph on removal_rising).
KNOWN_MISSES = {
    ('typ', 'recovery'): (
        ('RESET_B 0.0186 ns CLK 0.0186 ns', '-83.98', 'optimistic'),
        ('RESET_B 0.0186 ns CLK 0.174 ns', '-158.2', 'optimistic'),
        ('RESET_B 0.0186 ns CLK 0.6408 ns', '-295.9', 'optimistic'),
        ('RESET_B 0.174 ns CLK 0.0186 ns', '-56.64', 'optimistic'),
        ('RESET_B 0.174 ns CLK 0.174 ns', '-138.7', 'optimistic'),
        ('RESET_B 0.174 ns CLK 0.6408 ns', '-285.2', 'optimistic'),
        ('RESET_B 0.6408 ns CLK 0.174 ns', '-49.80', 'optimistic'),
    ),
    ('typ', 'removal'): (
        ('RESET_B 0.0186 ns CLK 0.0186 ns', '178.7', 'optimistic'),
        ('RESET_B 0.0186 ns CLK 0.6408 ns', '371.1', 'pessimistic'),
    ),
    ('slow', 'recovery'): (
        ('RESET_B 0.0186 ns CLK 0.0186 ns', '-131.8', 'optimistic'),
        ('RESET_B 0.174 ns CLK 0.0186 ns', '-99.61', 'optimistic'),
        ('RESET_B 0.174 ns CLK 0.174 ns', '-188.5', 'optimistic'),
        ('RESET_B 0.174 ns CLK 0.6408 ns', '-384.8', 'optimistic'),
        ('RESET_B 0.6408 ns CLK 0.174 ns', '-103.5', 'optimistic'),
        ('RESET_B 0.6408 ns CLK 0.6408 ns', '-313.5', 'optimistic'),
    ),
    ('slow', 'removal'): (
        ('RESET_B 0.0186 ns CLK 0.0186 ns', '201.2', 'optimistic'),
        ('RESET_B 0.0186 ns CLK 0.174 ns', '312.5', 'optimistic'),
    ),
}


def miss(fault: str) -> tuple:
    """(slews, value, side) of one of fa.entry_faults' lines."""
    name, rest = fault.split(", ", 1)
    return (name[name.index(" RESET_B ", 5) + 1:], rest.split(" ps")[0],
            "optimistic" if fault.endswith("(optimistic)") else "pessimistic")


def committed(corner):
    return (fa.ROOT / fa.liberty_path(corner)).read_text()


@pytest.fixture(scope="module")
def gate(extracted_c, tmp_path_factory):
    """corner, Liberty text[, check names] -> the gate's rows (every entry, or those checks)."""
    def run(corner, text, checks=None):
        lib = fa.read_liberty_text(text)
        only = None if checks is None else (lambda e: e.check in checks)
        return fa.entry_gate(corner, lib, extracted_c[fa.CELL], tmp_path_factory.mktemp(f"entries_{corner}"),
                             probe=PROBE, only=only)
    return run


def checks_of(group):
    return ("high", "low", "reset_low") if group == "pulse" else (group,)


@pytest.mark.parametrize("group", list(COUNT))
@pytest.mark.parametrize("corner", fa.AUDIT_CORNERS)
def test_committed_liberty_holds_at_its_values_and_fails_below_them(gate, corner, group):
    rows = gate(corner, committed(corner), checks_of(group))
    assert len(rows) == COUNT[group], [r["entry"].name for r in rows]
    assert all(r["below"] is not None or not r["at"] for r in rows)
    faults = fa.entry_faults(rows)
    listed = KNOWN_MISSES.get((corner, group), ())
    if not listed:
        assert not faults, "\n".join(faults)
    else:       # the listed misses, exactly
        assert sorted(miss(f) for f in faults) == sorted(listed), "\n".join(faults)


# --- planted copies ---------------------------------------------------------------------------------
def entry_of(corner, kind):
    """The Entry of `kind` in the committed Liberty."""
    check, edge, slews = KINDS[kind]
    lib = fa.read_liberty_text(committed(corner))
    return next(e for e in fa.entries(lib) if (e.check, e.edge) == (check, edge)
                and (slews is None or (e.slew, e.clk_slew) == slews))


def plant(text, e, value):
    """A copy of the Liberty text with e's value set to `value` (ns): a table entry by its
    row and column (from the index and the template's variables), or a pulse width."""
    if e.check in fa.PULSES:
        pin, attr = fa.PULSES[e.check]
        start = text.index(f"    pin ({pin}) {{", text.index(f"  cell ({fa.CELL})"))
        a = text.index(f"{attr} : ", start)
        b = text.index(";", a)
        out = text[:a] + f"{attr} : {value:.6g}" + text[b:]
    else:
        out = plant_table(text, e, value)
    got = {x.where: x.liberty for x in fa.entries(fa.read_liberty_text(out))}
    assert got[e.where] == float(f"{value:.6g}"), "the plant did not land"
    return out


def plant_table(text, e, value):
    t = fa.read_liberty_text(text)["constraint"][(e.check, e.edge)]
    want = {"constrained_pin_transition": e.slew, "related_pin_transition": e.clk_slew}
    i, j = (list(t.index[k]).index(want[t.variables[k]]) for k in (0, 1))
    start = text.index(f"    pin ({fa.CONSTRAINED[e.check]}) {{", text.index(f"  cell ({fa.CELL})"))
    group = text.index(f"timing_type : {e.check}_rising;", start)
    block = text.index(f"{e.edge}_constraint (", group)
    end = text.index(");", block)
    row = list(re.finditer(r'"([^"]*)"', text[block:end]))[i]
    vals = [v.strip() for v in row.group(1).split(",")]
    vals[j] = f"{value:.6g}"
    return text[:block + row.start(1)] + ", ".join(vals) + text[block + row.end(1):]


def limit(corner, e):
    """The bench's limit of e in the committed audit (ns)."""
    return fa.read_entry_rows(fa.ROOT / fa.REPORT)[(corner, e.name)]["limit"] / 1e3


def above(x):
    """The value v with v - margin(v) = x: the gate's second probe of v runs at x."""
    margin, floor = GATES.constraint_margin, GATES.constraint_floor_ns     # the spec's, not the gate's
    for v in (x + floor, x / (1 - margin), x / (1 + margin)):
        if abs(v - max(margin * abs(v), floor) - x) < 1e-12:
            return v
    raise AssertionError(f"no value above {x} by its margin")


def new_faults(gate, corner, text, e):
    """The gate's faults on a planted copy that the committed copy has not. The committed
    copy's faults at other entries than e must all be there still."""
    base = {f for f in fa.entry_faults(gate(corner, committed(corner))) if not f.startswith(e.name + ",")}
    got = fa.entry_faults(gate(corner, text))
    assert base <= set(got), sorted(base - set(got))
    return [f for f in got if f not in base]


def one_fault(gate, corner, text, e, kind):
    faults = new_faults(gate, corner, text, e)
    assert len(faults) == 1 and faults[0].startswith(e.name + ","), faults
    assert f"({kind}" in faults[0], faults
    return faults[0]


@pytest.mark.parametrize("kind", list(KINDS))
def test_gate_names_one_entry_just_below_its_limit(gate, kind):
    corner = PLANTED
    e = entry_of(corner, kind)
    one_fault(gate, corner, plant(committed(corner), e, limit(corner, e) - PAST), e, "optimistic")


@pytest.mark.parametrize("kind", list(KINDS))
def test_gate_names_one_entry_just_more_than_its_margin_above_its_limit(gate, kind):
    corner = PLANTED
    e = entry_of(corner, kind)
    one_fault(gate, corner, plant(committed(corner), e, above(limit(corner, e) + PAST)), e, "pessimistic")


@pytest.mark.parametrize("kind", list(KINDS))
def test_gate_passes_an_entry_just_above_its_limit(gate, kind):
    """The limit as printed, raised by one unit of its last printed digit (the search's passing
    end may have been rounded down in print)."""
    corner = PLANTED
    e = entry_of(corner, kind)
    text = fa.sig4(limit(corner, e) * 1e3)
    unit = 10 ** -len(text.split(".")[1]) if "." in text else 1.0
    assert new_faults(gate, corner, plant(committed(corner), e, limit(corner, e) + unit / 1e3), e) == []


@pytest.mark.parametrize("factor, kind_of", [(2.0, {True: "pessimistic", False: "optimistic"}),
                                             (0.5, {True: "optimistic", False: "pessimistic"})])
@pytest.mark.parametrize("kind", list(KINDS))
def test_gate_names_one_entry_scaled_by_a_factor(gate, kind, factor, kind_of):
    """Every planted entry is large enough for the factor to show: more than twice the floor
    away from zero."""
    corner = PLANTED
    e = entry_of(corner, kind)
    assert abs(e.liberty) > 2 * fa.FLOOR, e
    one_fault(gate, corner, plant(committed(corner), e, factor * e.liberty), e, kind_of[e.liberty > 0])


@pytest.mark.parametrize("corner", fa.AUDIT_CORNERS)
def test_gate_names_a_reset_pulse_that_takes_the_narrower_clk_level(gate, corner):
    """The RESET_B pulse's Liberty value is the wider of its needs at CLK low and CLK high (max,
    not min): the narrower need, 0.1 ps up (past its print's rounding), is named."""
    e = entry_of(corner, "reset_low")
    rows = fa.read_level_rows(fa.ROOT / fa.REPORT)
    narrow = min(rows[(corner, level)] for level in fa.RESET_CLK) / 1e3
    assert max(rows[(corner, level)] for level in fa.RESET_CLK) / 1e3 - narrow > 2 * PAST, rows
    one_fault(gate, corner, plant(committed(corner), e, narrow + PAST / 10), e, "optimistic")


def test_gate_names_setup_entries_swapped_rise_for_fall(gate):
    """The middle entries of the setup rise and fall tables exchanged (a writer that swaps the
    tables puts them there): the rise entry, now lower than its limit, is named optimistic,
    the fall entry, now more than its margin above its limit, pessimistic; nothing else."""
    corner = PLANTED
    rise, fall = entry_of(corner, "setup_rise"), entry_of(corner, "setup_fall")
    text = plant(plant(committed(corner), rise, fall.liberty), fall, rise.liberty)
    assert fall.liberty < limit(corner, rise) and above(limit(corner, fall)) < rise.liberty, (rise, fall)
    base = set(fa.entry_faults(gate(corner, committed(corner))))
    faults = [f for f in fa.entry_faults(gate(corner, text)) if f not in base]
    assert len(faults) == 2, faults
    got = {e.name: [f for f in faults if f.startswith(e.name + ",")] for e in (rise, fall)}
    assert len(got[rise.name]) == 1 and "(optimistic)" in got[rise.name][0], faults
    assert len(got[fall.name]) == 1 and "(pessimistic" in got[fall.name][0], faults


# --- the gate's parts, without simulation ---------------------------------------------------------
def test_margin_is_ten_percent_with_its_floor():
    assert fa.margin(0.3) == pytest.approx(0.03)
    assert fa.margin(-0.3) == pytest.approx(0.03)
    assert fa.margin(0.015) == GATES.constraint_floor_ns == 0.002
    for x in (-0.3, -0.005, 0.0, 0.01, 0.3):
        v = above(x)
        assert v - fa.margin(v) == pytest.approx(x, abs=1e-12)


def test_entry_faults_name_each_side():
    e = fa.Entry("removal", "rise", 0.174, 0.6408, 0.4277)
    base = {"entry": e, "ref": None, "below_value": 0.4277 - fa.margin(0.4277)}
    assert fa.entry_faults([dict(base, at=True, below=False)]) == []
    low, high = fa.entry_faults([dict(base, at=False, below=None), dict(base, at=True, below=True)])
    assert low == ("RESET_B removal_rising rise_constraint RESET_B 0.174 ns CLK 0.6408 ns, 427.7 ps: "
                   "the clock edge ignored fails at the Liberty's value (optimistic)")
    assert high.startswith("RESET_B removal_rising rise_constraint RESET_B 0.174 ns CLK 0.6408 ns, 427.7 ps: "
                           "the clock edge ignored holds at 384.9 ps") and "(pessimistic" in high
    pulse = fa.Entry("reset_low", "", fa.FAST, fa.FAST, 0.1215)
    assert fa.entry_faults([{"entry": pulse, "at": False, "below": None, "below_value": 0.1}]) == \
        ["RESET_B min_pulse_width_low, 121.5 ps: Q cleared fails at the Liberty's value (optimistic)"]


def test_every_entry_is_read_with_its_slews():
    lib = fa.read_liberty_text(committed("typ"))
    es = fa.entries(lib)
    assert len(es) == sum(COUNT.values()) and len({e.where for e in es}) == len(es)
    t = lib["constraint"][("recovery", "rise")]
    e = next(x for x in es if x.check == "recovery" and (x.slew, x.clk_slew) == (0.6408, 0.0186))
    assert e.liberty == t.rows[2][0]
    assert [e.liberty for e in es if e.check in fa.PULSES] == [lib["mpw"][k] for k in fa.PULSES]


def cut_group(text, marker):
    """The text without the timing group that holds `marker`."""
    at = text.index(marker)
    start = text.rindex("      timing () {", 0, at)
    end = text.index("\n      }\n", at) + len("\n      }\n")
    return text[:start] + text[end:]


GARBLED = {
    "a table removed": (lambda t: cut_group(t, "timing_type : recovery_rising;"),
                        "no RESET_B recovery_rising rise_constraint"),
    "a table of another type": (lambda t: t.replace("recovery_rising;", "recovery_falling;"),
                                "not a table this audit simulates"),
    "a value lost": (lambda t: t.replace('"0.1787, 0.2656, 0.3711"', '"0.1787, 0.2656"'), "8 values for index"),
    "a value not a number": (lambda t: t.replace('"0.1787, 0.2656, 0.3711"', '"0.1787, 0.26x56, 0.3711"'),
                             "could not convert"),
    "a pulse width removed": (lambda t: t.replace("      min_pulse_width_low : 0.1215;\n", ""), "pulse widths"),
    "a constraint table the gate does not run": (
        lambda t: t.replace("timing_type : removal_rising;", "timing_type : removal_rising;\n"
                            "        fall_constraint (constraint_3x3) {\n"
                            '          values ("0, 0, 0", "0, 0, 0", "0, 0, 0");\n        }'),
        "not a table this audit simulates"),
}


@pytest.mark.parametrize("why", list(GARBLED))
def test_reader_refuses_a_liberty_without_what_the_gate_checks(why):
    text = committed("typ")
    change, match = GARBLED[why]
    bad = change(text)
    assert bad != text, why
    with pytest.raises(ValueError, match=match):
        fa.read_liberty_text(bad)


def test_gate_cannot_pass_without_its_inputs(tmp_path):
    lib = fa.read_liberty_text(committed("typ"))
    with pytest.raises(FileNotFoundError):
        fa.entry_gate("typ", lib, tmp_path / "missing_pex.spice", tmp_path, parallel=1)

    def no_capture(corner, e, offset, netlist, run_dir, name):
        return {"captured": False, "clk_q": None, "ignored": True, "cleared": {"low": True, "high": True}}
    (tmp_path / "any.spice").write_text("")
    with pytest.raises(RuntimeError, match="reference does not capture"):
        fa.entry_gate("typ", lib, tmp_path / "any.spice", tmp_path, parallel=1, probe=no_capture)
