"""Building: a bad catalogue leaves nothing behind; a good one writes every cell."""
import gdstk
import pytest

from clusterring import build
from clusterring.catalog import CATALOG
from clusterring.netlist.logic import CatalogError
from tests.cases import catalogs


def test_bad_entry_writes_nothing(tmp_path):
    out = tmp_path / "gds" / "lib.gds"
    with pytest.raises(CatalogError, match="cr_inner_1"):
        build.build_library(list(CATALOG) + [catalogs.BAD["cr_inner_1"]], out)
    assert not out.exists()
    assert not any(out.parent.glob("*")) if out.parent.exists() else True


def test_every_cell_is_a_top_cell_of_the_library_gds(library):
    cells, _ = library
    lib = gdstk.read_gds(str(build.GDS))
    tops = {c.name for c in lib.top_level()}
    assert tops == {c.name for c in cells}
    for c in cells:
        assert c.name.startswith("cr_")
