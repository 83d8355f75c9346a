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
    off = {n: (o.error or f"{ratio:.2f} x the Liberty period") for n, (o, _, ratio) in res.items()
           if not measure.in_band(ratio)}
    assert not off, off
    for n, (o, _, _) in res.items():
        lo, hi = o.result.swing
        assert lo < 0.1 * 1.2 and hi > 0.9 * (1.08 if corner == "slow" else 1.2), (n, o.result.swing)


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


def test_fit_recovers_known_coefficients():
    pts = [(fi, fo, 3.0 * fi + 1.5 * fi * fi + 7.0 * fo + 11.0) for fi in (1, 2, 3, 4) for fo in (1, 2, 4)]
    a1, a2, a3, c, r2, worst = fit.least_squares(pts)
    assert (a1, a2, a3, c) == pytest.approx((3.0, 1.5, 7.0, 11.0), abs=1e-9)
    assert r2 == pytest.approx(1.0) and worst < 1e-9
    noisy = pts[:-1] + [(4, 4, pts[-1][2] + 5.0)]
    assert fit.least_squares(noisy)[4] < 1.0 and fit.least_squares(noisy)[5] > 1.0
