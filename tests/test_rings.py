"""Ring oscillators: the set, their ties, DRC and LVS of every ring, every ring oscillating
inside the band its cells' Liberty sets (extracted R+C, typ and slow), a wrongly tied ring
caught, the kit counterparts, and the delay fit."""
import dataclasses
import re

import pytest

from clusterring import build
from clusterring.rings import fit, kit, measure
from clusterring.rings import library as rlib
from clusterring.rings.netlist import ring_block
from clusterring.rings.spec import FANOUT_CELLS, STAGES, RingSpecError, check
from clusterring.verify import ring_checks


def test_one_ring_per_cell_input_and_fanout(library_cells, rings):
    cells, _, _ = library_cells
    names = {r.spec.name for r in rings}
    want = set()
    for c in cells:
        if c.kind == "logic":
            for p in c.inputs:
                for fo in (1, 2, 4) if c.name in FANOUT_CELLS else (1,):
                    want.add(f"ring_{c.name[3:]}_{p}_fo{fo}")
    assert names == want
    assert "ring_inv_1_A_fo4" in names and "ring_nor4_1_D_fo2" in names


def test_every_stage_passes_the_edge_and_the_loop_inverts(library_cells, rings):
    cells, _, truth = library_cells
    cmap = {c.name: c for c in cells}
    for r in rings:
        check(r.spec, cmap[r.spec.cell], truth[r.spec.cell])


def test_off_path_inputs_are_held_by_tie_cells_never_by_a_rail(library_cells, rings):
    cells, _, _ = library_cells
    cmap = {c.name: c for c in cells}
    for r in rings:
        drivers = {i.pins[p]: i.cell for i in r.block.insts for p in cmap[i.cell].outputs}
        # the stages s1..s10 and the FO-1 load copies on every ring node n0..n10
        stages = [i for i in r.block.insts if re.fullmatch(r"s\d+|l\d+_\d+", i.name)]
        assert {i.cell for i in stages} == {r.spec.cell}, r.spec.name
        assert len(stages) == STAGES + (STAGES + 1) * (r.spec.fanout - 1), r.spec.name
        for i in stages:
            for p, v in r.spec.side:
                net = i.pins[p]
                assert net not in ("VDD", "VSS"), (r.spec.name, i.name, p)
                assert drivers.get(net) == ("cr_tiehi" if v else "cr_tielo"), (r.spec.name, i.name, p, net)


def test_every_ring_is_drc_clean(library_cells, rings):
    cells, lays, _ = library_cells
    res = ring_checks.drc(cells, lays, rings)
    assert res.clean, {k: dict(v) for k, v in res.per_ring.items()}


def test_every_ring_matches_its_schematic_in_lvs(library_cells, rings):
    cells, lays, _ = library_cells
    res = ring_checks.lvs(cells, lays, rings)
    bad = [n for n in res.rings if not res.ok(n)]
    assert res.clean and not bad, (bad, res.result.problems[:10])


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_every_ring_oscillates_inside_its_liberty_band(rings, ring_runs, corner):
    res = ring_runs(corner)
    assert len(res) == len(rings)
    off = measure.band_faults(res, corner)
    assert not off, off


# --- the ring gate at its limits (the spec's GateLimits), on one ring of a real run -------------
PLANTED_RINGS = ("ring_nand2_1_A_fo1", "ring_nor4_1_D_fo2")
NUDGE = 0.001         # of the limit: just past it, or just inside


def _planted(res, name, period=None, swing=None):
    """The run with one ring's measured period or swing replaced, every other ring as measured."""
    o, pred, ratio = res[name]
    r = dataclasses.replace(o.result, period=o.result.period if period is None else period,
                            swing=o.result.swing if swing is None else swing)
    return {**res, name: (dataclasses.replace(o, result=r), pred, ratio)}


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("name", PLANTED_RINGS)
@pytest.mark.parametrize("end", [0, 1], ids=["least", "most"])
def test_a_ring_just_past_the_band_is_named_alone_just_inside_passes(ring_runs, corner, name, end):
    """One ring's period set to the band's end times (1 -+ NUDGE): past it, the gate names that
    ring alone; inside, no ring."""
    from clusterring.tech.spec import GATES
    res = ring_runs(corner)
    assert not measure.band_faults(res, corner)
    pred = res[name][1]
    out = -1 if end == 0 else 1
    for k, caught in ((1 + out * NUDGE, True), (1 - out * NUDGE, False)):
        got = measure.band_faults(_planted(res, name, period=pred * GATES.ring_band[end] * k), corner)
        assert got == ({name: got.get(name)} if caught else {}), (k, got)
        assert not caught or "outside" in got[name], got


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("name", PLANTED_RINGS)
@pytest.mark.parametrize("end", [0, 1], ids=["low", "high"])
def test_a_ring_swing_just_short_of_a_rail_is_named_alone_just_past_passes(ring_runs, corner, name, end):
    """One ring's lowest (or highest) node voltage set to the spec's share of this corner's VDD
    times (1 +- NUDGE): short of the rail, the gate names that ring alone; past it, no ring."""
    from clusterring.tech.spec import CORNERS, GATES
    res = ring_runs(corner)
    lo, hi = res[name][0].result.swing
    edge = GATES.ring_swing[end] * CORNERS[corner].vdd
    short = 1 if end == 0 else -1
    for k, caught in ((1 + short * NUDGE, True), (1 - short * NUDGE, False)):
        swing = (edge * k, hi) if end == 0 else (lo, edge * k)
        got = measure.band_faults(_planted(res, name, swing=swing), corner)
        assert got == ({name: got.get(name)} if caught else {}), (k, got)
        assert not caught or "swings" in got[name], got


def test_the_ring_gate_names_a_ring_that_did_not_oscillate(ring_runs):
    res = ring_runs("typ")
    o, pred, _ = res[PLANTED_RINGS[0]]
    gone = {**res, PLANTED_RINGS[0]: (dataclasses.replace(o, result=None, error="does not oscillate"), pred, None)}
    assert measure.band_faults(gone, "typ") == {PLANTED_RINGS[0]: "does not oscillate"}


def _wrongly_tied(spec):
    """The same ring with its held inputs at the opposite values."""
    return dataclasses.replace(spec, side=tuple((p, 1 - v) for p, v in spec.side))


def test_every_ring_counts_each_capacitance_once(rings, ring_netlists):
    """The netlist each ring is simulated with (R+C, small resistors shorted) holds, per net, the
    capacitance of the ring's C-only extraction, to the substrate and to each other net."""
    from clusterring.extract.subckt import read
    from clusterring.verify import rc_check
    assert set(ring_netlists) == {r.name for r in rings}
    bad = {}
    for name, path in ring_netlists.items():
        chk = rc_check.compare_files(path.with_name(f"{name}_pex.spice"), path)
        if not chk.ok() or not chk.pairs:
            bad[name] = (chk.errors[:3], chk.failing()[:3])
        assert read(path).resistors, name
    assert not bad, bad


def test_a_ring_tied_to_the_wrong_value_is_caught(library_cells, rings):
    cells, lays, truth = library_cells
    cmap = {c.name: c for c in cells}
    good = next(r for r in rings if r.spec.name == "ring_nand2_1_A_fo1")
    bad_spec = _wrongly_tied(good.spec)
    with pytest.raises(RingSpecError):
        check(bad_spec, cmap[bad_spec.cell], truth[bad_spec.cell])
    # and the simulation of its extracted layout does not pass the band check
    bad = rlib.Ring(bad_spec, ring_block(bad_spec, cmap))
    bad.block.name = "ring_damaged_tie"
    rlib.lay_out([bad], lays, jobs=1)
    gds = build.BUILD / "damaged" / "ring_damaged_tie.gds"
    rlib.write(cells, lays, [bad], gds)
    nets = measure.extract([bad], gds, build.BUILD / "damaged" / "ring_extract")
    res = measure.band_check([bad], nets, "typ", build.BUILD / "damaged" / "ring_check")
    o, _, ratio = res["ring_damaged_tie"]
    assert not measure.in_band(ratio), f"a wrongly tied ring passed: {ratio}"
    assert set(measure.band_faults(res, "typ")) == {"ring_damaged_tie"}
    assert "does not oscillate" in o.error, o.error


def test_every_ring_has_a_kit_counterpart_in_the_same_stack_position(rings):
    kit_list, of = kit.kit_rings(rings)
    assert set(of) == {r.spec.name for r in rings}
    by_name = {k.spec.name: k.spec for k in kit_list}
    assert of["ring_nor4_1_A_fo1"] == "kit_nor4_1_D_fo1"      # the input nearest the output
    assert of["ring_nand4_1_A_fo1"] == "kit_nand4_1_A_fo1"
    assert ("B2", 1) in by_name["kit_a221oi_1_C1_fo1"].side        # a221oi standing for a211oi
    for k in kit_list:
        kc = kit.kit_cells()[k.spec.cell]
        held = dict(k.spec.side)
        lo = kc.evaluate({**held, k.spec.pin: 0})
        hi = kc.evaluate({**held, k.spec.pin: 1})
        assert lo != hi and (hi < lo) == k.spec.inverting, k.spec.name


def _known(a1, a2, a3, c):
    return [(fi, fo, a1 * fi + a2 * fi * fi + a3 * fo + c) for fi in (1, 2, 3, 4) for fo in (1, 2, 4)]


def test_fit_recovers_known_coefficients_in_the_specifications_form():
    """Delays made from a1, a2, a3 and no constant: the specification's form gives them back
    exactly, and the form with c gives the same with c = 0."""
    a1, a2, a3, c, r2, worst = fit.least_squares(_known(3.0, 1.5, 7.0, 0.0), const=False)
    assert (a1, a2, a3) == pytest.approx((3.0, 1.5, 7.0), abs=1e-9) and c is None
    assert r2 == pytest.approx(1.0) and worst < 1e-9
    a1, a2, a3, c, r2, _ = fit.least_squares(_known(3.0, 1.5, 7.0, 0.0), const=True)
    assert (a1, a2, a3, c) == pytest.approx((3.0, 1.5, 7.0, 0.0), abs=1e-9) and r2 == pytest.approx(1.0)


def test_fit_with_a_constant_recovers_it_and_the_specifications_form_cannot():
    pts = _known(3.0, 1.5, 7.0, 11.0)
    a1, a2, a3, c, r2, worst = fit.least_squares(pts, const=True)
    assert (a1, a2, a3, c) == pytest.approx((3.0, 1.5, 7.0, 11.0), abs=1e-9)
    assert r2 == pytest.approx(1.0) and worst < 1e-9
    a1, a2, a3, c, r2, worst = fit.least_squares(pts, const=False)
    assert c is None and r2 < 0.999 and worst > 1.0 and abs(a1 - 3.0) > 1.0
    noisy = pts[:-1] + [(4, 4, pts[-1][2] + 5.0)]
    assert fit.least_squares(noisy, const=True)[4] < 1.0 and fit.least_squares(noisy, const=True)[5] > 1.0


# known coefficients (a1, a2, a3) per family and class. The inverter is FI = 1 of every one,
# so a1 + a2 and a3 are shared; a1 and a2 differ, so a row fitted over another family's or
# class's rings, or in the other form, gives other figures.
KNOWN = {("NAND", "nearest output"): (3.0, 1.5, 7.0), ("NAND", "nearest rail"): (-2.0, 6.5, 7.0),
         ("NOR", "nearest output"): (5.0, -0.5, 7.0), ("NOR", "nearest rail"): (1.0, 3.5, 7.0)}


def _known_rings(c: float):
    """Specs of the inverter and of every drive-1 NAND/NOR cell in each class's input
    position, FO 1, 2, 4, and their delays from KNOWN plus c."""
    from types import SimpleNamespace
    specs, delays = [], {}
    for (fam, klass), (a1, a2, a3) in KNOWN.items():
        for cell in fit.FAMILIES[fam]:
            fi = fit.fan_in(cell)
            pos = 0 if klass == fit.CLASSES[0] else fi - 1
            for fo in (1, 2, 4):
                name = f"ring_{cell[3:]}_{pos}_fo{fo}"
                if name not in delays:
                    specs.append(SimpleNamespace(name=name, cell=cell, position=pos, fanout=fo))
                    delays[name] = a1 * fi + a2 * fi * fi + a3 * fo + c
    return specs, delays


def test_fits_gives_each_form_family_and_class_its_known_coefficients():
    specs, delays = _known_rings(0.0)
    fits = fit.fits(specs, delays)
    assert sorted((f.form, f.family, f.klass) for f in fits) == \
        sorted((form, fam, k) for form in fit.FORMS for fam, k in KNOWN)
    for f in fits:
        assert (f.a1, f.a2, f.a3) == pytest.approx(KNOWN[f.family, f.klass], abs=1e-9), f
        assert (f.c is None) == (f.form == fit.SPEC_FORM)
        assert f.c is None or f.c == pytest.approx(0.0, abs=1e-9)
        assert f.r2 == pytest.approx(1.0) and f.points == 12
    # with a constant in the data only the form with c is exact
    fits = {(f.form, f.family, f.klass): f for f in fit.fits(*_known_rings(8.0))}
    for fam, k in KNOWN:
        assert fits[fit.CONST_FORM, fam, k].c == pytest.approx(8.0, abs=1e-9)
        assert fits[fit.SPEC_FORM, fam, k].r2 < 0.9999
