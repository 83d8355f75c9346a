"""No cell of ours is a kit cell: KLayout XOR of Activ, GatPoly and Metal1 against every
cell of the kit's sg13g2_stdcell GDS (read in place), as drawn and mirrored."""
from clusterring import build
from clusterring.verify import xor


def test_no_cell_equals_a_kit_cell(library):
    ours = xor.cells_of(build.GDS)
    kit = xor.cells_of(xor.kit_gds())
    assert len(ours) == len(library[0]) and len(kit) > 50
    assert xor.identical_pairs(ours, kit) == []


def test_xor_finds_a_kit_cell_passed_off_as_ours():
    """The check can fail: a kit cell offered as ours, and its mirror image, are caught."""
    kit = xor.cells_of(xor.kit_gds())
    name = "sg13g2_nand2_1"
    box, regs = kit[name]
    import klayout.db as kdb
    mirrored = {n: r.transformed(kdb.Trans(kdb.Trans.M90, box.right + box.left, 0)) for n, r in regs.items()}
    hits = xor.identical_pairs({"fake": (box, regs), "fake_mirror": (box, mirrored)}, {name: kit[name]})
    assert ("fake", name, "as drawn") in hits and ("fake_mirror", name, "mirrored") in hits
