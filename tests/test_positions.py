"""Physical stack positions of the ring inputs (clusterring.rings.positions): small NAND3
and AOI21 netlists written for the test (tests/cases/) with known positions, our and the
kit's real netlists (NAND order, the kit's NOR stacked the other way round), and a pairing
table with two kit pins exchanged that must be caught."""
from pathlib import Path

import pytest

from clusterring.rings import kit as rkit
from clusterring.rings import positions as P
from clusterring.rings.positions import Position, Stack

CASES = Path(__file__).parent / "cases" / "positions"


def pos(n, p):
    return Position(Stack(*n), Stack(*p))


@pytest.fixture(scope="module")
def small():
    return {**P.read(CASES / "nand3.cdl"), **P.read(CASES / "aoi21.cdl")}


@pytest.fixture(scope="module")
def ours():
    return P.read(P.OUR_CDL)


@pytest.fixture(scope="module")
def kitc():
    return P.read(P.kit_cdl())


# --- the small netlists ---------------------------------------------------------------------
def test_parser_joins_continuations_and_reads_parameters(small):
    c = small["t_nand3"]
    assert c.ports == ["Y", "A", "B", "C", "VDD", "VSS"]
    assert c.inputs == ["A", "B", "C"] and c.outputs == ["Y"]
    assert len(c.devices) == 6 and not c.others
    mn0 = next(d for d in c.devices if d.name == "MN0")
    assert (mn0.kind, mn0.d, mn0.g, mn0.s, mn0.b) == ("n", "Y", "A", "x1", "VSS")
    assert (mn0.param("W"), mn0.param("l"), mn0.param("ng")) == ("1.5u", "0.13u", "1")
    assert next(d for d in c.devices if d.name == "MN2").model == "sg13_lv_nmos"


def test_nand3_positions(small):
    assert P.positions(small["t_nand3"]) == {
        "A": pos((0, 3), (0, 1)), "B": pos((1, 3), (0, 1)), "C": pos((2, 3), (0, 1))}


def test_aoi21_positions_both_pullups(small):
    assert P.positions(small["t_aoi21_b1_out"]) == {
        "A1": pos((0, 2), (1, 2)), "A2": pos((1, 2), (1, 2)), "B1": pos((0, 1), (0, 2))}
    # no *.PININFO: output and inputs inferred from the devices
    c = small["t_aoi21_a_out"]
    assert c.inputs == ["A1", "A2", "B1"] and c.outputs == ["Y"]
    assert P.positions(c) == {
        "A1": pos((0, 2), (0, 2)), "A2": pos((1, 2), (0, 2)), "B1": pos((0, 1), (1, 2))}


def test_a_pin_gating_two_devices_takes_the_nearer(small):
    assert P.positions(small["t_twice"])["A"] == pos((0, 3), (0, 1))
    assert P.positions(small["t_twice"])["B"] == pos((1, 3), (0, 1))


def test_multi_stage_cell_has_no_position(small):
    assert P.positions(small["t_buf"]) is None
    assert P.undefined(small["t_buf"]).startswith("multi-stage")


def test_aoi21_topologies_differ_so_no_pin_matches(small):
    table = {"t_aoi21_a_out": ("t_aoi21_b1_out", {p: p for p in ("A1", "A2", "B1")}, {}, "")}
    rows = P.pairings(table, ours=small, kit=small)
    assert [r.same for r in rows] == [False, False, False]
    assert all("topology differs" in r.why and "pmos" in r.why and "nmos" not in r.why for r in rows)
    assert P.count(rows) == (0, 3)


# --- the real netlists -----------------------------------------------------------------------
@pytest.mark.parametrize("cell", ["cr_nand2_1", "cr_nand2_2", "cr_nand3_1", "cr_nand3_2",
                                  "cr_nand4_1", "cr_nand4_2"])
def test_our_nand_inputs_stack_from_the_output_in_letter_order(ours, cell):
    got = P.positions(ours[cell])
    k = len(got)
    assert got == {p: pos((i, k), (0, 1)) for i, p in enumerate("ABCD"[:k])}


def test_our_nor2_and_the_kits_are_stacked_the_other_way_round(ours, kitc):
    o, k = P.positions(ours["cr_nor2_1"]), P.positions(kitc["sg13g2_nor2_1"])
    assert o == {"A": pos((0, 1), (0, 2)), "B": pos((0, 1), (1, 2))}
    assert k == {"A": pos((0, 1), (1, 2)), "B": pos((0, 1), (0, 2))}


def test_kit_a21oi_has_no_input_where_ours_has_any(ours, kitc):
    o, k = P.positions(ours["cr_a21oi_1"]), P.positions(kitc["sg13g2_a21oi_1"])
    assert not set(o.values()) & set(k.values())


def test_kit_cdl_parses_and_multi_stage_kit_cells_say_so(kitc):
    assert P.positions(kitc["sg13g2_buf_1"]) is None
    assert "multi-stage" in P.undefined(kitc["sg13g2_buf_1"])
    # the kit's *.PININFO lists inputs before the output; the port order still rules
    assert kitc["sg13g2_a22oi_1"].inputs == ["A1", "A2", "B1", "B2"]
    # its antenna diodes are not MOS devices
    assert kitc["sg13g2_antennanp"].others and P.positions(kitc["sg13g2_antennanp"]) is None


def test_every_nand_nor_and_inv_ring_of_counterparts_is_paired_at_its_position():
    rows = P.pairings()
    assert {(r.cell, r.pin) for r in rows} >= {(c, p) for c, (_, m, _, _) in rkit.COUNTERPARTS.items() for p in m}
    for r in rows:
        if r.cell.startswith(("cr_nand", "cr_nor", "cr_inv")):
            assert r.same, r
        if r.cell.startswith("cr_buf"):
            assert r.same is None and r.ours is None and "multi-stage" in r.why


# --- must fail: exchanged kit pins -----------------------------------------------------------
def test_two_exchanged_kit_pins_are_caught(ours, kitc):
    table = {"cr_nand3_1": ("sg13g2_nand3_1", {"A": "B", "B": "A", "C": "C"}, {}, ""),
             "cr_nor2_1": ("sg13g2_nor2_1", {"A": "A", "B": "B"}, {}, "by letter")}
    rows = {(r.cell, r.pin): r for r in P.pairings(table, ours=ours, kit=kitc)}
    assert rows["cr_nand3_1", "A"].same is False and rows["cr_nand3_1", "B"].same is False
    assert rows["cr_nand3_1", "C"].same is True
    assert "kit pin A has our position" in rows["cr_nand3_1", "A"].why
    assert "nmos" in rows["cr_nand3_1", "A"].why and "pmos" not in rows["cr_nand3_1", "A"].why
    assert rows["cr_nor2_1", "A"].same is False and rows["cr_nor2_1", "B"].same is False
    assert "kit pin B has our position" in rows["cr_nor2_1", "A"].why


def test_the_command_prints_the_table_and_the_count(capsys):
    P.main([])
    out = capsys.readouterr().out
    n, m = P.count(P.pairings())
    assert f"{n} of {m} ring inputs paired at the same physical position" in out
    assert "| cr_a21oi_1 | B1 | sg13g2_a21oi_1 | B1 |" in out
