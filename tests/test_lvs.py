"""The kit's LVS of every cell against its generated schematic, and damaged copies."""
import pytest

from clusterring import build
from clusterring.verify import damage, library_checks
from clusterring.verify import lvs as klvs


def test_library_lvs_clean(lvs_result, library):
    print(lvs_result.summary())
    cells, _ = library
    bad = [c.name for c in cells if not lvs_result.ok(c)]
    assert not bad, lvs_result.summary()
    assert lvs_result.clean


PICK = ("cr_inv_1", "cr_buf_1", "cr_a21oi_1", "cr_nand4_1", "cr_tap", "cr_antenna")


def damaged_lvs(library, name, hurt=None, schematic=None):
    cells, lays = library
    pick = [c for c in cells if c.name in PICK]
    res = library_checks.lvs(pick, lays, build.BUILD / "damage" / f"lvs_{name}", damage=hurt,
                             damage_schematic=schematic)
    return {c.name: res.ok(c) for c in pick}, res


def test_lvs_catches_a_nodes_only_contact_removed(library):
    ok, res = damaged_lvs(library, "contact",
                          lambda lib: damage.remove_only_contact(damage.cell_of(lib, "cr_inv_1")))
    assert not ok["cr_inv_1"], res.summary()


def test_lvs_catches_a21oi_with_a1_and_b1_swapped(library):
    ok, res = damaged_lvs(library, "swap",
                          lambda lib: damage.swap_pin_labels(damage.cell_of(lib, "cr_a21oi_1"), "A1", "B1"))
    assert not ok["cr_a21oi_1"], res.summary()
    assert ok["cr_inv_1"] and ok["cr_nand4_1"], "undamaged cells must still match: " + res.summary()


def test_lvs_catches_nand4_with_its_inner_series_node_cut(library):
    cut = []
    ok, res = damaged_lvs(library, "cut",
                          lambda lib: cut.append(damage.cut_series_node(damage.cell_of(lib, "cr_nand4_1"))))
    assert cut, "no series node was cut"
    assert not ok["cr_nand4_1"], res.summary()


def test_lvs_catches_buffer_with_input_and_output_swapped(library):
    ok, res = damaged_lvs(library, "swap_buf",
                          lambda lib: damage.swap_pin_labels(damage.cell_of(lib, "cr_buf_1"), "A", "X"))
    assert not ok["cr_buf_1"], res.summary()


def test_lvs_catches_a_tap_without_its_nwell_tie(library):
    """Tapless cells get their NWell from the taps: a tap without its n+ tie must fail."""
    ok, res = damaged_lvs(library, "tie", lambda lib: damage.remove_nwell_tie(damage.cell_of(lib, "cr_tap")))
    assert not all(ok.values()), res.summary()


def test_lvs_catches_an_antenna_diode_without_its_recognition_layer(library):
    """The kit's LVS extracts a dantenna only under Recog.diode: without it, no device."""
    ok, res = damaged_lvs(library, "recog", lambda lib: damage.remove_layer(damage.cell_of(lib, "cr_antenna"),
                                                                             "Recog.diode"))
    assert not ok["cr_antenna"], res.summary()


def test_lvs_catches_an_antenna_diode_of_another_size(library):
    """Area and perimeter are compared (1 %): a diode 0.1 um shorter than the schematic's fails."""
    ok, res = damaged_lvs(library, "diode_size",
                          lambda lib: damage.shrink_diode(damage.cell_of(lib, "cr_antenna"), 100))
    assert not ok["cr_antenna"], res.summary()


def test_the_antenna_cell_is_one_dantenna_to_the_substrate(lvs_result):
    """The layout's own extraction (not only the comparison) holds the diode: one dantenna whose
    area and perimeter are the drawn square's, between the pin and the substrate."""
    import klayout.db as kdb
    from clusterring.tech.template import antenna_diode
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(sorted(lvs_result.result.run_dir.glob("*.lvsdb"))[0]))
    c = lvs.netlist().circuit_by_name("cr_antenna")
    devs = list(c.each_device())
    assert [d.device_class().name for d in devs] == ["dantenna"]
    from clusterring.catalog import CATALOG
    (entry,) = [e for e in CATALOG if e.base == "antenna"]
    side = antenna_diode(entry.sites) / 1000
    assert devs[0].parameter("A") == pytest.approx(side * side)
    assert devs[0].parameter("P") == pytest.approx(4 * side)
    assert devs[0].net_for_terminal("C").name == "A"


# --- the schematic damaged: a device's W or L at the deck's tolerance, two ports swapped ----------
def _one_device(w, l, w2, l2):
    """Do two one-device netlists (W, L in um) match in KLayout's comparer, as the deck sets it
    up for MOS (no equal_parameters of its own)?"""
    import klayout.db as kdb

    def netlist(w, l):
        n = kdb.Netlist()
        dc = kdb.DeviceClassMOS4Transistor()
        dc.name = "sg13_lv_nmos"
        n.add(dc)
        c = kdb.Circuit()
        c.name = "ONE"
        n.add(c)
        d = c.create_device(dc, "M0")
        d.set_parameter(kdb.DeviceClassMOS4Transistor.PARAM_W, w)
        d.set_parameter(kdb.DeviceClassMOS4Transistor.PARAM_L, l)
        for t in "DGSB":
            net = c.create_net(t)
            c.connect_pin(c.create_pin(t), net)
            d.connect_terminal(t, net)
        return n
    return kdb.NetlistComparer().compare(netlist(w, l), netlist(w2, l2))


@pytest.mark.parametrize("param", ["w", "l"])
@pytest.mark.parametrize("side", [+1, -1])
def test_mos_tolerance_is_klayouts_device_compare(param, side):
    """MOS_TOLERANCE read back from KLayout's comparer: 1.05 times it apart fails, 0.95 matches,
    on W and on L, above and below."""
    w, l = 0.5, 0.13
    for k, same in ((1.05, False), (0.95, True)):
        f = 1 + side * k * klvs.MOS_TOLERANCE
        got = _one_device(w, l, w * f, l) if param == "w" else _one_device(w, l, w, l * f)
        assert got is same, (param, side, k)


def assert_names_only(ok, res, cell):
    """The verdict names `cell` alone, every other cell's own circuit matches, and the other
    cells pass where the row matched, or are undecided (never passed) where it did not."""
    assert res.failing() == [cell] and not ok[cell], res.summary()
    assert all(res.result.circuits[n] == "Match" for n in PICK if n != cell and n in res.result.circuits), \
        res.summary()
    if res.result.circuits.get(library_checks.LVS_TOP) == "Match":
        assert all(v for n, v in ok.items() if n != cell), res.summary()
    else:
        assert not any(ok.values()) and "undecided" in res.summary(), res.summary()


# (cell, device, parameter, side): one device of one cell moved, every other cell as generated
AT_TOLERANCE = [("cr_inv_1", "MN0", "w", +1), ("cr_nand4_1", "MP2", "w", -1),
                ("cr_a21oi_1", "MN2", "l", +1), ("cr_buf_1", "MP1", "l", -1)]
PAST, INSIDE = 1.1, 0.9      # times MOS_TOLERANCE


def _moved(cell, device, param, side, k):
    return lambda t: damage.scale_device(t, cell, device, param, 1 + side * k * klvs.MOS_TOLERANCE)


@pytest.mark.parametrize("cell, device, param, side", AT_TOLERANCE)
def test_lvs_fails_a_schematic_device_just_past_the_decks_tolerance(library, cell, device, param, side):
    """The schematic's w= or l= of one device moved by PAST times the deck's tolerance, up or
    down: LVS alone names that cell and no other (the others' circuits match; where the deck then
    skips the row, their pins in it are undecided, not passed)."""
    ok, res = damaged_lvs(library, f"tol_{cell}_{param}_{side:+d}", schematic=_moved(cell, device, param, side, PAST))
    assert res.result.circuits[cell] == "NoMatch", res.summary()
    assert_names_only(ok, res, cell)


def test_lvs_matches_schematic_devices_just_inside_the_decks_tolerance(library):
    """Each case above moved by INSIDE times the tolerance instead, all in one copy: every cell
    matches."""
    def inside(text):
        for case in AT_TOLERANCE:
            text = _moved(*case, INSIDE)(text)
        return text
    ok, res = damaged_lvs(library, "tol_inside", schematic=inside)
    assert all(ok.values()) and res.clean and not res.failing(), res.summary()


@pytest.mark.parametrize("cell, a, b", [("cr_a21oi_1", "A1", "B1"), ("cr_nand4_1", "A", "Y"),
                                        ("cr_buf_1", "A", "VSS")])
def test_lvs_catches_two_ports_swapped_on_a_subckt_line(library, cell, a, b):
    """Two names exchanged on the cell's .SUBCKT line only (its devices and its instance in the
    row as generated): LVS alone fails that cell and names no other: the inputs' swap as a
    port mismatch of its pins in the row, the input and supply's as its instance not pairing."""
    ok, res = damaged_lvs(library, f"ports_{cell}_{a}_{b}", schematic=lambda t: damage.swap_ports(t, cell, a, b))
    assert_names_only(ok, res, cell)


def test_schematic_damage_changes_only_what_it_names(library):
    """The planted copies differ from the generated schematic in the one number or the one line."""
    from clusterring.netlist.cdl import subckt
    cells, _ = library
    text = "".join(subckt(c, bulk_pins=True) for c in cells if c.name in PICK)
    moved = damage.scale_device(text, "cr_nand4_1", "MP2", "w", 1 - 1.1e-6)
    diff = [(x, y) for x, y in zip(text.splitlines(), moved.splitlines()) if x != y]
    assert len(diff) == 1 and diff[0][0].startswith("MP2 ") and "w=0.75u" in diff[0][0], diff
    assert "w=0.749999175u" in diff[0][1], diff
    swapped = damage.swap_ports(text, "cr_a21oi_1", "A1", "B1")
    diff = [(x, y) for x, y in zip(text.splitlines(), swapped.splitlines()) if x != y]
    assert diff == [(".SUBCKT cr_a21oi_1 Y A1 A2 B1 VDD VSS NW SUB", ".SUBCKT cr_a21oi_1 Y B1 A2 A1 VDD VSS NW SUB")]
    with pytest.raises(KeyError):
        damage.scale_device(text, "cr_inv_1", "MX9", "w", 2.0)
    with pytest.raises(KeyError):
        damage.swap_ports(text, "cr_inv_1", "A", "B")
