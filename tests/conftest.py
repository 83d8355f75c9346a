import pytest

from clusterring import build


@pytest.fixture(scope="session")
def library():
    """Every cell rebuilt from source: (netlists, layouts); writes build/gds/clusterring.gds."""
    return build.build_library()


@pytest.fixture(scope="session")
def drc_result(library):
    from clusterring.verify import library_checks
    return library_checks.drc(*library)


@pytest.fixture(scope="session")
def lvs_result(library):
    from clusterring.verify import library_checks
    return library_checks.lvs(*library)


@pytest.fixture(scope="session")
def extracted(library):
    """Magic R+C netlists of every cell, freshly extracted from the rebuilt GDS."""
    cells, _ = library
    return build.extract(cells)


@pytest.fixture(scope="session")
def truth(library):
    from clusterring.characterise.verilog_model import truth_tables
    return truth_tables(library[0], build.VIEWS / "clusterring.v")


@pytest.fixture(scope="session")
def extracted_c(library, extracted):
    """The C-only netlists of the same extraction (what the Liberty is made from)."""
    return {n: p.with_name(p.name.replace("_rcx", "_pex")) for n, p in extracted.items()}


@pytest.fixture(scope="session")
def liberty_fresh(library, extracted_c):
    """The Liberty text of both corners, characterised anew from the extracted cells."""
    cells, lays = library
    return build.liberty_texts(cells, lays, extracted_c)
