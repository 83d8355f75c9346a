"""Liberty at both corners: regenerated equals committed, an independent bench agrees
within 10 %, a halved delay is caught, and OpenSTA reads and uses it."""
import pytest

from clusterring import build
from clusterring.verify import liberty_check, sta
from clusterring.views.liberty import lib_name

CORNERS = ("typ", "slow")


def committed(corner):
    return (build.VIEWS / f"{lib_name(corner)}.lib").read_text()


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_equals_the_regenerated_one(liberty_fresh, corner):
    assert liberty_fresh[f"{lib_name(corner)}.lib"] == committed(corner), \
        f"views/{lib_name(corner)}.lib is stale: run `make`"


@pytest.mark.parametrize("corner", CORNERS)
def test_every_arc_and_pin_is_in_the_liberty(library, truth, corner):
    cells, _ = library
    lib = liberty_check.parse(committed(corner))
    for c in cells:
        assert c.name in lib, c.name
        if c.kind == "logic":
            related = {a.related for a in lib[c.name]["arcs"]}
            assert related == set(c.inputs), c.name
            for a in lib[c.name]["arcs"]:
                assert set(a.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
                assert all(len(t[2]) == 7 and all(len(r) == 7 for r in t[2]) for t in a.tables.values())
            for p in c.inputs:        # one arc per sensitising state where there are several, and the default
                states = liberty_check.sensitising_states(c, p, truth[c.name])
                whens = [a.when for a in liberty_check.pin_arcs(lib[c.name], p)]
                assert whens.count(None) == 1 and len(whens) == (len(states) + 1 if len(states) > 1 else 1), \
                    (c.name, p, whens)
    text = committed(corner)
    for c in cells:
        block = text.split(f"cell ({c.name})")[1].split("\n  }\n")[0]
        for p in c.inputs:
            cap = float(block.split(f"pin ({p})")[1].split("capacitance : ")[1].split(";")[0])
            assert 0.0005 < cap < 0.05, f"{c.name}.{p}: {cap} pF"
        if c.kind == "logic":
            assert block.count("leakage_power ()") == 2 ** len(c.inputs)


@pytest.mark.parametrize("corner", CORNERS)
def test_independent_bench_agrees_with_the_tables(library, extracted, truth, corner):
    cells, _ = library
    checks = liberty_check.check_library(committed(corner), cells, extracted, truth, corner,
                                         build.BUILD / "libcheck" / corner)
    assert len(checks) == sum(1 for c in cells if c.kind in ("logic", "seq"))
    bad = [(k.cell, k.arc, k.errors()) for k in checks if not k.ok]
    assert not bad, bad


@pytest.mark.parametrize("cell", ["cr_nand2_1", "cr_dfrbp_1"])
def test_independent_bench_catches_a_halved_delay(library, extracted, truth, liberty_fresh, cell):
    cells, _ = library
    fresh = liberty_fresh[f"{lib_name('typ')}.lib"]        # the Liberty characterised just now
    damaged = liberty_check.halve_delay(fresh, cell)
    assert damaged != fresh
    pick = [c for c in cells if c.name == cell]
    checks = liberty_check.check_library(damaged, pick, extracted, truth, "typ", build.BUILD / "libcheck" / f"damaged_{cell}")
    assert checks and not checks[0].ok, checks[0].errors()


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_the_liberty_and_times_a_chain_of_every_cell(library, truth, corner):
    cells, _ = library
    netlist = sta.chain_netlist(cells, truth)
    out = sta.run([build.VIEWS / f"{lib_name(corner)}.lib"], netlist, "cr_sta_chain",
                  "report_checks -unconstrained -from [get_ports in] -to [get_ports out] -fields {input_pin}")
    assert sta.problems(out) == [], out
    assert "data arrival time" in out
    for c in cells:
        if c.kind == "logic":
            assert f"({c.name})" in out, f"{c.name} is not on the timed path"
