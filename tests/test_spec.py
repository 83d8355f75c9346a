"""One spec (clusterring/tech/spec.py) for corners, RC pairs, SDC values, derates and limits:
every SDC (block, chip, per corner, the library's OpenSTA checks), every STA script, every
Liberty limit and every corner-RC pair is read back against it, and a damaged copy of each
must fail."""
import re
from pathlib import Path

import pytest

from clusterring import build
from clusterring.flow import sdc, signoff as fsign
from clusterring.tech import spec
from clusterring.tech.spec import CORNERS, LIBERTY_CORNERS
from clusterring.verify import spec_check, sta

ROOT = build.ROOT
DESIGNS = (spec.BLOCK.design, spec.CHIP.design)
CHIP_EXTRA = {k: [Path("build/chip/io") / CORNERS[k].io_liberty, Path("build/chip") / CORNERS[k].rings_liberty]
              for k in CORNERS}


# --- SDC -------------------------------------------------------------------------------------------
@pytest.mark.parametrize("design", DESIGNS)
def test_committed_sdc_is_written_from_the_spec(design):
    text = (ROOT / sdc.COMMITTED[design]).read_text()
    assert text == sdc.sdc(design), f"{sdc.COMMITTED[design]} is not the spec's: run `python -m clusterring sdc`"
    assert sdc.check(text, design, spec.FLOW_CORNER) == []


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("design", DESIGNS)
def test_every_corners_sdc_reads_back_as_the_spec(design, corner):
    assert sdc.check(sdc.sdc(design, corner), design, corner) == []


def test_clock_period_comes_from_the_fastest_ring_at_each_corner():
    for k in CORNERS.values():
        ring = 1.0 / k.fastest_ring_ghz
        assert k.clock_period_ns <= ring < k.clock_period_ns + spec.CLOCK_STEP_NS, k.name
    assert [CORNERS[k].clock_period_ns for k in ("typ", "slow", "fast")] == [0.6, 0.97, 0.4]


def _swap(text, old, new, count=1):
    assert old in text, old
    return text.replace(old, new, count)


def _damages(design):
    """(what, damaged SDC text) for one design at the flow's corner."""
    t = sdc.sdc(design)
    p = spec.CORNERS[spec.FLOW_CORNER].clock_period_ns
    step = spec.CLOCK_STEP_NS
    out = [("period one step longer", _swap(t, f"set clk_period {p:g}", f"set clk_period {p + step:g}")),
           ("period one step shorter", _swap(t, f"set clk_period {p:g}", f"set clk_period {p - step:g}")),
           ("early and late derates exchanged",
            _swap(_swap(t, "-early 0.95", "-early @"), "-late 1.05", "-late 0.95").replace("-early @", "-early 1.05")),
           ("max_transition changed", _swap(t, "set_max_transition 2.5074", "set_max_transition 2.507")),
           ("max_fanout changed", _swap(t, "set_max_fanout 32", "set_max_fanout 33")),
           ("a divider stage divided by another ratio", _swap(t, "-divide_by 4 ", "-divide_by 8 ")),
           ("input transition changed", _swap(t, "set_input_transition 0.1", "set_input_transition 0.11")),
           ("output load changed", _swap(t, "set_load 0.01", "set_load 0.02")),
           ("derate missing", "\n".join(l for l in t.splitlines() if "-late" not in l))]
    if design == spec.BLOCK.design:
        io = re.search(r"set_input_delay (\S+)", t).group(1)
        out.append(("an I/O delay changed", _swap(t, f"set_input_delay {io}", f"set_input_delay {float(io) + 0.01:g}")))
    else:
        out.append(("div_PAD timed on another clock", _swap(t, "-clock ring_div128 [get_ports div_PAD]",
                                                            "-clock ring_div256 [get_ports div_PAD]")))
    return out


@pytest.mark.parametrize("design", DESIGNS)
def test_damaged_sdc_copies_fail(design):
    for what, text in _damages(design):
        assert sdc.check(text, design, spec.FLOW_CORNER), f"{design}: {what} not caught"


def test_sdc_of_another_corner_fails():
    """The slow corner's SDC is not the typical corner's (its clock is the slow fastest ring's)."""
    for design in DESIGNS:
        assert sdc.check(sdc.sdc(design, "slow"), design, "typ")
        assert sdc.check(sdc.sdc(design, "typ"), design, "slow")


def test_librarys_opensta_check_uses_the_spec():
    got = sdc.read(sta.REGISTER_CHECKS)
    assert got["period"] == spec.STA_CHECK_PERIOD_NS
    assert got["derate"] == {"early": spec.DERATE.early, "late": spec.DERATE.late}
    assert got["set_input_transition"] == spec.STA_CHECK_INPUT_TRANSITION_NS
    assert {d for d, _, _ in got["input_delay"] + got["output_delay"]} == {spec.STA_CHECK_IO_DELAY_NS}


def test_derates_are_distinct_and_bracket_one():
    """Exchanging early and late must be visible: early < 1 < late."""
    assert spec.DERATE.early < 1.0 < spec.DERATE.late


# --- STA scripts and RC pairs ------------------------------------------------------------------------
def _script(design, corner):
    results = Path("build/orfs/results")
    extra = CHIP_EXTRA[corner] if design == spec.CHIP.design else ()
    return fsign.sta_script(corner, results, design, Path(f"constraint_{corner}.sdc"), extra)


@pytest.mark.parametrize("corner", LIBERTY_CORNERS)
@pytest.mark.parametrize("design", DESIGNS)
def test_sta_scripts_load_their_corners_liberty_and_rc(design, corner):
    assert spec_check.sta_script(_script(design, corner), corner) == []


@pytest.mark.parametrize("design", DESIGNS)
def test_sta_script_with_another_corners_liberty_fails(design):
    text = _script(design, "typ")
    wrong = text.replace(CORNERS["typ"].liberty, CORNERS["slow"].liberty)
    assert spec_check.sta_script(wrong, "typ")
    assert spec_check.sta_script(text.replace("6_final.spef", "6_final_other.spef"), "typ")
    if design == spec.CHIP.design:
        assert spec_check.sta_script(text.replace(CORNERS["typ"].io_liberty, CORNERS["slow"].io_liberty), "typ")


def test_every_corner_is_paired_with_an_rc_set_the_platform_extracts_with():
    config = (ROOT / "flow" / "platform" / "config.mk").read_text()
    assert spec_check.rc_pairs(CORNERS, config) == []
    # the platform copies the RC files the spec names from the kit's ORFS platform
    from clusterring.flow import platform as plat
    for rc in spec.RC_SETS.values():
        assert rc.rcx_rules in plat.ORFS_FILES and rc.layer_rc in plat.ORFS_FILES


def test_a_corner_with_an_unknown_rc_set_or_other_rules_fails():
    from dataclasses import replace
    bad = dict(CORNERS, slow=replace(CORNERS["slow"], rc="sg13g2_rc_worst"))
    assert spec_check.rc_pairs(bad)
    config = (ROOT / "flow" / "platform" / "config.mk").read_text()
    assert spec_check.rc_pairs(CORNERS, config.replace("rcx_patterns.rules", "other_rcx.rules"))


def test_chip_flow_loads_each_corners_io_and_ring_liberty():
    config = (ROOT / "flow" / "chip" / "config.mk").read_text()
    assert spec_check.flow_libs(config, LIBERTY_CORNERS) == []
    swapped = config.replace("rings_typ.lib", "rings_slow.lib")
    assert spec_check.flow_libs(swapped, LIBERTY_CORNERS)


# --- the Liberty's limits ---------------------------------------------------------------------------
@pytest.mark.parametrize("corner", LIBERTY_CORNERS)
def test_liberty_limits_are_the_specs(corner):
    assert spec_check.liberty_limits((build.VIEWS / CORNERS[corner].liberty).read_text()) == []


def test_liberty_with_a_limit_changed_fails():
    text = (build.VIEWS / CORNERS["typ"].liberty).read_text()
    assert spec_check.liberty_limits(text.replace("max_capacitance : 0.6;", "max_capacitance : 0.3;", 1))
    assert spec_check.liberty_limits(text.replace("default_max_fanout : 32;", "default_max_fanout : 33;"))
    assert spec_check.liberty_limits(text.replace("default_max_transition : 2.507;", "default_max_transition : 2.4;"))
    k = text.index("max_transition : 2.507;", text.index("cell (cr_nand2_1)"))
    assert spec_check.liberty_limits(text[:k] + "max_transition : 1.263;" + text[k + 23:])


def test_characterised_index_reaches_the_limits():
    from clusterring.characterise.nldm import SLEWS, loads
    assert SLEWS[-1] >= spec.LIMITS.max_transition_ns
    assert all(loads(d)[-1] >= spec.max_capacitance(d) for d in (1, 2, 4))


# --- the clock periods' source -------------------------------------------------------------------------
def _sources():
    return {src: (ROOT / src).read_text() for src in set(spec.FASTEST_RING_SOURCE.values())}


def test_fastest_ring_figures_are_the_reports():
    assert spec_check.fastest_rings(_sources()) == []


def test_a_faster_ring_in_the_report_fails():
    texts = _sources()
    rep = "reports/ring_oscillators.md"
    typ = CORNERS["typ"].fastest_ring_ghz
    texts[rep] = texts[rep].replace(f"| {typ:.3f} |", f"| {typ + 0.006:.3f} |", 1)
    assert spec_check.fastest_rings(texts)
    texts = _sources()
    texts["reports/chip.md"] = texts["reports/chip.md"].replace("GHz alone", "GHz in the bench").replace(
        f"({CORNERS['fast'].fastest_ring_ghz:.3f} GHz in the bench", "(1.801 GHz alone")
    assert spec_check.fastest_rings(texts)


@pytest.mark.parametrize("offset, caught", [(+0.0004, False), (+0.0006, True),      # faster, inside / past
                                            (-0.0004, False), (-0.0006, True)])     # slower, inside / past
def test_fastest_ring_tolerance_at_its_limit_on_each_side(offset, caught):
    """The spec's typ figure against a report whose fastest ring reads just inside or just
    past half a unit of the report's last printed digit, faster and slower."""
    assert spec_check.RING_GHZ_TOL == 5e-4
    typ = CORNERS["typ"].fastest_ring_ghz
    texts = _sources()
    rep = "reports/ring_oscillators.md"
    assert f"| {typ:.3f} |" in texts[rep]
    texts[rep] = texts[rep].replace(f"| {typ:.3f} |", f"| {typ + offset:.4f} |", 1)
    assert bool(spec_check.fastest_rings(texts)) == caught


def test_every_gate_reads_its_limit_from_the_spec():
    """The library's gates draw their lines where GateLimits says (their planted cases sit just
    past and just inside the spec's values: tests/test_liberty.py, test_liberty_states.py,
    test_pin_charge.py, test_leakage_check.py, test_flop_constraints.py, test_rings.py,
    test_extraction.py)."""
    from clusterring.characterise import function
    from clusterring.rings import measure
    from clusterring.tech.spec import GATES
    from clusterring.verify import flop_audit, leakage_check, liberty_check, pin_charge
    assert liberty_check.TOLERANCE == GATES.liberty_bench
    assert pin_charge.TOLERANCE == GATES.pin_capacitance
    assert leakage_check.TOLERANCE == GATES.leakage
    assert (flop_audit.MARGIN, flop_audit.FLOOR) == (GATES.constraint_margin, GATES.constraint_floor_ns)
    assert (measure.BAND, measure.SWING) == (GATES.ring_band, GATES.ring_swing)
    assert (function.LOW, function.HIGH) == GATES.function_rails
    assert all(0 < lo < hi for lo, hi in (GATES.ring_band, GATES.ring_swing, GATES.function_rails))
