"""The kit's LVS of every cell against its generated schematic, and damaged copies."""
import pytest

from clusterring import build
from clusterring.verify import damage, library_checks


def test_library_lvs_clean(lvs_result, library):
    print(lvs_result.summary())
    cells, _ = library
    bad = [c.name for c in cells if not lvs_result.ok(c)]
    assert not bad, lvs_result.summary()
    assert lvs_result.clean


def damaged_lvs(library, name, hurt):
    cells, lays = library
    pick = [c for c in cells if c.name in ("cr_inv_1", "cr_buf_1", "cr_a21oi_1", "cr_nand4_1", "cr_tap", "cr_antenna")]
    res = library_checks.lvs(pick, lays, build.BUILD / "damage" / f"lvs_{name}", damage=hurt)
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
