"""The row template and the unit inverter choice."""
from clusterring.layout.placement import fingers_of
from clusterring.netlist.cells import build_cells
from clusterring.tech.rules import nm
from clusterring.tech.template import SITE_W, TEMPLATE as T, TRACK, TRACKS, WN_UNIT, WP_UNIT
from tests.cases import catalogs


def test_row_is_taller_than_the_kit_and_whole_tracks():
    assert T.height == TRACKS * TRACK and TRACKS > 9
    assert SITE_W == 480


def test_bands_keep_the_rules_to_the_ties_under_the_rails():
    # the tap cell's ties sit under the rails; every band keeps its rule distance to them
    assert T.n_lo - T.ptap_psd >= nm("pSD.j")
    assert T.psd_lo - T.n_hi >= nm("pSD.j")
    assert T.nwell_lo - T.n_hi >= nm("NW.d") and T.p_lo - T.nwell_lo >= nm("NW.c")
    assert T.height - T.tie_h // 2 - T.psd_hi >= nm("pSD.d1")


def folds(cell):
    per_gate = {}
    for f in fingers_of(cell.devices):
        per_gate[f.gate] = per_gate.get(f.gate, 0) + 1
    return per_gate


def test_nor4_pullup_fits_unfolded_at_drive1_and_in_two_folds_at_drive2():
    nor4_1, nor4_2 = build_cells([catalogs.NOR4])
    assert set(folds(nor4_1).values()) == {1}
    assert set(folds(nor4_2).values()) == {2}
    nand4_1, nand4_2 = build_cells([catalogs.NAND4])
    assert set(folds(nand4_1).values()) == {1} and set(folds(nand4_2).values()) == {2}


def test_unit_inverter_is_the_symmetric_point_of_the_fo4_bench(tmp_path):
    from clusterring.characterise.unit_inverter import sweep, symmetric_wp
    rows = sweep(tmp_path)
    assert symmetric_wp(rows) == WP_UNIT, "Wp in the template differs from the sizing bench: run make sizing"
    assert WN_UNIT == 500
