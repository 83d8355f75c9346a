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
