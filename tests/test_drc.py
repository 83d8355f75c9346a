"""The kit's DRC over every cell alone between taps and over the abutment array."""
import itertools

from clusterring import build
from clusterring.verify import damage, library_checks
from clusterring.verify.gallery import euler_sequence


def test_library_drc_clean(drc_result):
    print(drc_result.summary())
    assert drc_result.markers == [], drc_result.summary()


def test_gallery_holds_every_cell_alone_and_every_ordered_pair(drc_result, library):
    cells, _ = library
    names = [c.name for c in cells]
    seq = euler_sequence(names)
    assert set(zip(seq, seq[1:])) == set(itertools.product(names, names))
    per_cell_runs = {k for k in drc_result.per_cell}   # empty when clean; the layout is checked below
    assert per_cell_runs == set()
    import gdstk
    lib = gdstk.read_gds(str(library_checks.DRC_DIR / "gallery.gds"))
    top = [c for c in lib.top_level()][0]
    used = {r.cell.name for r in top.references}
    assert used == set(names)
    # four blocks: normal and flipped rows, as drawn and mirrored
    orient = {(bool(r.x_reflection), round(r.rotation, 3)) for r in top.references}
    assert len(orient) == 4


def test_drc_catches_metal1_spacing_below_rule(library):
    cells, lays = library
    pick = [c for c in cells if c.name in ("cr_inv_1", "cr_tap")]
    gap = []

    def hurt(lib):
        gap.append(damage.narrow_metal1_gap(damage.cell_of(lib, "cr_inv_1")))

    res = library_checks.drc(pick, lays, build.BUILD / "damage" / "drc_spacing", damage=hurt)
    rules = set()
    for key, counts in res.per_cell.items():
        if "cr_inv_1" in key:
            rules |= set(counts)
    assert gap and gap[0] < 0.18
    assert "M1.b" in rules, res.summary()
