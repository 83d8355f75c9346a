"""cr_dfrbp_1's hold tables against re-simulation.

The gate: at every point of both hold_rising tables of D, at typ and slow, the committed
Liberty's hold is simulated on the bench of clusterring/verify/flop_audit.py (written apart
from the characteriser): the flop holds the opposite of the value to capture, D moves to that
value long before the clock edge and back at CLK 50 % + the table's hold, and the edge must
still capture the value with a clk->Q at most PUSH_OUT x the clk->Q with D quiet. Planted
Liberty copies put one point just below its true hold (the committed audit's bisection), or
at the tables' earlier value where the wrong value is captured, and the gate must name that
point alone; one at the true hold passes. The case tests/fixtures/c-flop-hold runs on its own
bench here (linear ramps, its own times), at both edges with the committed Liberty's hold.
"""
import re

import pytest

from clusterring.characterise.spice import lib_line, ngspice
from clusterring.tech.spec import CORNERS
from clusterring.verify import flop_audit as fa

CORNER_POINT = (0.0186, 0.6408)       # (D slew, CLK slew) ns: the case's point, planted at both corners
# the hold of CORNER_POINT in the tables before the push-out criterion (views/ at fa5f5c1), ns:
# the committed audit of those tables found the wrong value captured there at both corners
EARLIER = {("typ", "rise"): 0.06543, ("typ", "fall"): 0.1484,
           ("slow", "rise"): 0.06055, ("slow", "fall"): 0.168}
PAST = 0.001                          # ns below the audit's true hold: past its resolution (0.3 / 0.5 ps)

# fa.hold_probe, each (corner, point, offset) simulated once in the session: a planted copy
# differs from the committed Liberty at one point, and only that point is run again. The memo
# is flop_audit's, shared with tests/test_flop_constraints.py (whose gate runs these points too).
memo_probe = fa.MEMO(fa.hold_probe)


def committed(corner):
    return (fa.ROOT / fa.liberty_path(corner)).read_text()


@pytest.fixture(scope="module")
def gate(extracted_c, tmp_path_factory):
    def run(corner, text):
        lib = fa.read_liberty_text(text)
        return fa.hold_gate(corner, lib, extracted_c[fa.CELL], tmp_path_factory.mktemp(f"hold_{corner}"),
                            probe=memo_probe)
    return run


def plant_hold(text, edge, d_slew, clk_slew, value):
    """A copy of the Liberty text with one entry of the D hold_rising table `edge` set to
    `value` (ns); row and column from the table's index and its template's variables."""
    lib = fa.read_liberty_text(text)
    t = lib["hold"][edge]
    want = {"constrained_pin_transition": d_slew, "related_pin_transition": clk_slew}
    i, j = (list(t.index[k]).index(want[t.variables[k]]) for k in (0, 1))
    start = text.index(f"  cell ({fa.CELL})")
    hold = text.index("timing_type : hold_rising;", start)
    block = text.index(f"{edge}_constraint (", hold)
    end = text.index(");", block)
    rows = list(re.finditer(r'"([^"]*)"', text[block:end]))
    row = rows[i]
    vals = [v.strip() for v in row.group(1).split(",")]
    vals[j] = f"{value:.6g}"
    a, b = block + row.start(1), block + row.end(1)
    out = text[:a] + ", ".join(vals) + text[b:]
    got = {(p.edge, p.d_slew, p.clk_slew): p.liberty for p in fa.hold_points(fa.read_liberty_text(out))}
    assert got[(edge, d_slew, clk_slew)] == pytest.approx(value, abs=1e-9), "the plant did not land"
    return out


@pytest.mark.parametrize("corner", fa.AUDIT_CORNERS)
def test_every_hold_point_is_a_good_capture_at_the_liberty_hold(gate, corner):
    rows = gate(corner, committed(corner))
    assert len(rows) == 18, [r["point"] for r in rows]
    assert not fa.hold_faults(rows), "\n".join(fa.hold_faults(rows))


def true_hold(corner, edge):
    """The committed audit's true hold of CORNER_POINT (ns): the passing end of its bisection."""
    rows = fa.read_hold_rows(fa.ROOT / fa.REPORT)
    return rows[(corner, edge, *CORNER_POINT)]["true"] / 1e3


def one_fault(rows, edge):
    faults = fa.hold_faults(rows)
    assert len(faults) == 1, faults
    name = f"{edge}_constraint D {CORNER_POINT[0]:g} ns CLK {CORNER_POINT[1]:g} ns"
    assert faults[0].startswith(name), faults
    return faults[0]


@pytest.mark.parametrize("edge", ("rise", "fall"))
@pytest.mark.parametrize("corner", fa.AUDIT_CORNERS)
def test_gate_names_one_point_pushed_out_just_below_its_true_hold(gate, corner, edge):
    true = true_hold(corner, edge)
    fault = one_fault(gate(corner, plant_hold(committed(corner), edge, *CORNER_POINT, true - PAST)), edge)
    assert f"more than {fa.PUSH_OUT:.2f} x" in fault, fault


@pytest.mark.parametrize("edge", ("rise", "fall"))
@pytest.mark.parametrize("corner", fa.AUDIT_CORNERS)
def test_gate_passes_the_point_at_its_true_hold(gate, corner, edge):
    """The true hold as printed, raised by one unit of its last printed digit (the bisection's
    passing end may have been rounded down in print)."""
    true = true_hold(corner, edge)
    text = fa.sig4(true * 1e3)
    unit = 10 ** -len(text.split(".")[1]) if "." in text else 1.0
    rows = gate(corner, plant_hold(committed(corner), edge, *CORNER_POINT, true + unit / 1e3))
    assert not fa.hold_faults(rows), fa.hold_faults(rows)


@pytest.mark.parametrize("edge", ("rise", "fall"))
@pytest.mark.parametrize("corner", fa.AUDIT_CORNERS)
def test_gate_names_one_point_capturing_the_wrong_value(gate, corner, edge):
    fault = one_fault(gate(corner, plant_hold(committed(corner), edge, *CORNER_POINT, EARLIER[(corner, edge)])), edge)
    assert "the edge captures" in fault, fault


def test_good_capture_at_the_push_out_limit():
    ref = 300e-12
    assert fa.good_capture({"captured": True, "clk_q": ref * fa.PUSH_OUT * 0.9999}, ref)
    assert not fa.good_capture({"captured": True, "clk_q": ref * fa.PUSH_OUT * 1.0001}, ref)
    assert not fa.good_capture({"captured": False, "clk_q": ref}, ref)
    assert not fa.good_capture({"captured": True, "clk_q": None}, ref)


def test_hold_faults_name_each_kind():
    pt = fa.HoldPoint("fall", 0.174, 0.0186, 0.05)
    base = {"point": pt, "ref": 300e-12, "runs": 2}
    assert fa.hold_faults([dict(base, captured=True, clk_q=320e-12, good=True)]) == []
    wrong, late, none = fa.hold_faults([dict(base, captured=False, clk_q=None, good=False),
                                        dict(base, captured=True, clk_q=340e-12, good=False),
                                        dict(base, captured=True, clk_q=None, good=False)])
    assert wrong.startswith("fall_constraint D 0.174 ns CLK 0.0186 ns, hold 50.00 ps") and "captures 0, not 1" in wrong
    assert "clk->Q 340.0 ps, more than 1.10 x the 300.0 ps" in late
    assert "no clk->Q" in none


def test_gate_cannot_pass_without_its_inputs(tmp_path):
    text = committed("typ")
    start = text.index("timing_type : hold_rising;")
    gone = text[:start] + "timing_type : setup_falling;" + text[start + len("timing_type : hold_rising;"):]
    with pytest.raises(ValueError, match="no hold_rising"):
        fa.read_liberty_text(gone)
    lib = fa.read_liberty_text(text)
    with pytest.raises(FileNotFoundError):
        fa.hold_gate("typ", lib, tmp_path / "missing_pex.spice", tmp_path, parallel=1)

    def no_capture(corner, pt, offset, netlist, run_dir, name):
        return {"captured": offset is not None, "clk_q": None if offset is None else 1e-10}
    with pytest.raises(RuntimeError, match="quiet reference does not capture"):
        fa.hold_gate("typ", lib, tmp_path / "any.spice", tmp_path, parallel=1, probe=no_capture)


# --- the case tests/fixtures/c-flop-hold, on its own bench ------------------------------------------
CASE = {"clk_slew": 0.6408, "d_slew": 0.0186, "edge": 3.770, "read": 6.29, "load_ff": 5}


def case_q(netlist, edge, hold, run_dir):
    """Q (V) at 6.29 ns of the case's stimulus: linear ramps of 0-100 % time = 20-80 % / 0.6."""
    vdd = CORNERS["typ"].vdd
    ramp_d = CASE["d_slew"] / 0.6
    clk = f"pwl(0 0 0.30n 0 1.368n {vdd} 1.768n {vdd} 2.836n 0 3.236n 0 4.304n {vdd} 8n {vdd})"
    t50 = CASE["edge"] + hold
    v0, v1 = (0, vdd) if edge == "rise" else (vdd, 0)
    d = f"pwl(0 {v0} {t50 - ramp_d / 2:.6f}n {v0} {t50 + ramp_d / 2:.6f}n {v1} 8n {v1})"
    ports = fa.ports(netlist)
    nets = {"VSS": "0", "VDD": "vdd", "NW": "vdd", "D": "d", "CLK": "clk", "RESET_B": "rb", "Q": "q", "Q_N": "qn"}
    deck = "\n".join([
        f"* case c-flop-hold, {edge}, hold {hold} ns", lib_line("typ"), f".temp {CORNERS['typ'].temp_c}",
        f".include {netlist.resolve()}", ".global sub", "Vsub sub 0 0", f"Vdd vdd 0 {vdd}",
        f"Vclk clk 0 {clk}", f"Vrb rb 0 pwl(0 0 0.10n 0 0.12n {vdd} 8n {vdd})", f"Vd d 0 {d}",
        "X1 " + " ".join(nets[p] for p in ports) + f" {fa.CELL}",
        f"Cq q 0 {CASE['load_ff']}f", f"Cqn qn 0 {CASE['load_ff']}f",
        ".tran 0.005n 6.4n", f".meas tran qend find v(q) at={CASE['read']}n", ".end", ""])
    return ngspice(deck, run_dir, f"case_{edge}_{hold:.5f}")["qend"]


@pytest.mark.parametrize("edge", ("rise", "fall"))
def test_case_c_flop_hold_keeps_the_old_value_at_the_liberty_hold(extracted_c, tmp_path, edge):
    """Rise: D = 0 stored, D rises after the edge, Q must stay 0; fall: Q must stay 1. At the
    value the case names (the tables before the push-out criterion) the same bench stores the
    new value, as the case says: the bench tells the two apart."""
    vdd = CORNERS["typ"].vdd
    lib = fa.read_liberty(fa.ROOT / fa.liberty_path("typ"))
    hold = {(p.edge, p.d_slew, p.clk_slew): p.liberty for p in fa.hold_points(lib)}[(edge, CASE["d_slew"], CASE["clk_slew"])]
    old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    q = case_q(extracted_c[fa.CELL], edge, hold, tmp_path)
    assert abs(q - old) <= 0.1 * vdd, f"{edge}: Q = {q} V at the Liberty's hold {hold} ns; the flop held {old} V"
    q = case_q(extracted_c[fa.CELL], edge, EARLIER[("typ", edge)], tmp_path)
    assert abs(q - new) <= 0.1 * vdd, f"{edge}: Q = {q} V at {EARLIER[('typ', edge)]} ns; the case saw {new} V"
