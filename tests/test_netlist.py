"""The schematic generator: networks, duality, sizing, stack order, CDL and Verilog."""
import itertools

import pytest

from clusterring.netlist.cells import build_cells
from clusterring.netlist.logic import CatalogError
from clusterring.tech.template import WN_UNIT, WP_UNIT
from tests.cases import catalogs


def devices(entry, drive=1):
    cell = [c for c in build_cells([entry]) if c.name.endswith(f"_{drive}")][0]
    return cell, {(d.kind, d.g): d for d in cell.devices}


def test_worked_gate_sizing_follows_longest_chain():
    # Y = !((A + B.C).D): pull-down chains A-D (2) and B-C-D (3); pull-up chains A-(B|C) (2) and D (1)
    cell, d = devices(catalogs.WORKED)
    assert [d["n", x].w for x in "ABCD"] == [2 * WN_UNIT, 3 * WN_UNIT, 3 * WN_UNIT, 3 * WN_UNIT]
    assert [d["p", x].w for x in "ABCD"] == [2 * WP_UNIT, 2 * WP_UNIT, 2 * WP_UNIT, 1 * WP_UNIT]
    assert cell.inputs == ["A", "B", "C", "D"] and cell.outputs == ["Y"]


def test_drive_two_doubles_every_width():
    _, d1 = devices(catalogs.NOR4, 1)
    _, d2 = devices(catalogs.NOR4, 2)
    for k in d1:
        assert d2[k].w == 2 * d1[k].w
    assert d1["p", "A"].w == 4 * WP_UNIT and d1["n", "A"].w == WN_UNIT


def test_nand_stack_order_a_nearest_output():
    cell, d = devices(catalogs.NAND4)
    chain = ["Y"]
    for x in "ABCD":
        assert d["n", x].d == chain[-1]
        chain.append(d["n", x].s)
    assert chain[-1] == "VSS" and len(set(chain)) == 5
    assert all(d["p", x].d == "Y" and d["p", x].s == "VDD" for x in "ABCD")


def test_nor_stack_order_a_nearest_output():
    _, d = devices(catalogs.NOR4)
    assert d["p", "A"].d == "Y" and d["p", "D"].s == "VDD"


def conducts(cell, kind, values):
    """Does the network of `kind` connect Y to its rail, by graph search over on-devices?"""
    rail = "VSS" if kind == "n" else "VDD"
    on = [d for d in cell.devices if d.kind == kind and bool(values[d.g]) == (kind == "n")]
    reach, grow = {"Y"}, True
    while grow:
        grow = False
        for d in on:
            if (d.d in reach) != (d.s in reach):
                reach |= {d.d, d.s}
                grow = True
    return rail in reach


@pytest.mark.parametrize("entry", [catalogs.WORKED, catalogs.NAND4, catalogs.NOR4, catalogs.A21OI])
def test_networks_are_complementary_and_compute_the_function(entry):
    cell = build_cells([entry])[0]
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        v = dict(zip(cell.inputs, bits))
        n, p = conducts(cell, "n", v), conducts(cell, "p", v)
        assert n != p, f"{cell.name} {v}: pull-up and pull-down both {'on' if n else 'off'}"
        assert int(p) == cell.evaluate(v)["Y"]


@pytest.mark.parametrize("name", sorted(catalogs.BAD))
def test_bad_catalogue_entry_is_refused_by_name(name):
    with pytest.raises(CatalogError, match=name):
        build_cells([catalogs.BAD[name]])


def test_cdl_devices_are_m_lines_with_w_and_l(library):
    from clusterring.netlist.cdl import library_cdl
    cells, _ = library
    text = library_cdl(cells)
    mlines = [l for l in text.splitlines() if l.startswith("M")]
    assert len(mlines) == sum(len(c.devices) for c in cells) > 0
    for l in mlines:
        f = l.split()
        assert f[5] in ("sg13_lv_nmos", "sg13_lv_pmos") and f[6].startswith("w=") and f[7] == "l=0.13u"
