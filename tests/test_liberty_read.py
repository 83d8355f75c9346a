"""The generic Liberty reader (clusterring/views/liberty_read.py) on a small file written for the
test (tests/cases/liberty_small.lib): groups and attributes, a template-indexed table, a table with
its own index, a 1-D table, a comment and line continuations; the clamped interpolate() and the
strict Table.at() at the edge of the index."""
from pathlib import Path

import pytest

from clusterring.views import liberty_read as lr

TEXT = (Path(__file__).parent / "cases" / "liberty_small.lib").read_text()


@pytest.fixture(scope="module")
def lib():
    return lr.read(TEXT)


def _tables(lib):
    cells = lr.cells(lib)
    return (cells["inv_x1"].one("pin", "Y").one("timing").one("cell_rise"),
            cells["dff_x1"].one("pin", "D").one("timing").one("rise_constraint"),
            cells["inv_x1"].one("pin", "A").one("internal_power").one("rise_power"))


def test_groups_and_attributes(lib):
    assert (lib.name, lib.args) == ("library", ("small",))
    assert lib.attr("time_unit") == "1ns" and lib.attr("voltage_unit") == "1V"
    assert lib.attr("capacitive_load_unit") == ("1", "pf")
    assert lib.attr("nom_voltage") is None and lib.attr("nom_voltage", "x") == "x"
    assert list(lr.cells(lib)) == ["inv_x1", "dff_x1"]
    inv = lr.cells(lib)["inv_x1"]
    assert [p.args for p in inv.children("pin")] == [("A",), ("Y",)]
    assert [p.args for p in inv.children("pin", "Y")] == [("Y",)]
    assert inv.one("pin", "A").attr("capacitance") == "0.002"        # the comment after it is gone
    assert inv.one("pin", "Y").attr("function") == "!A"
    assert len(lib.find("timing")) == 2 and lib.children("timing") == []   # find walks the tree


def test_one_wants_exactly_one(lib):
    inv = lr.cells(lib)["inv_x1"]
    with pytest.raises(ValueError, match="2 pin"):
        inv.one("pin")
    with pytest.raises(ValueError, match="0 pin"):
        inv.one("pin", "Z")


def test_templates_and_tuple_tables(lib):
    tm = lr.templates(lib)
    assert tm["delay_2x3"] == ([0.1, 0.5], [0.01, 0.02, 0.04])
    assert tm["energy_3"] == ([0.1, 0.2, 0.4], [])
    rise, hold, power = _tables(lib)
    assert lr.table(rise, tm) == ([0.1, 0.5], [0.01, 0.02, 0.04], [[1, 2, 4], [3, 6, 12]])
    assert lr.table(hold, tm) == ([0.1, 0.3], [0.2, 0.6], [[10, 20], [30, 40]])   # its own index
    assert lr.table(power, tm) == ([0.1, 0.2, 0.4], [], [[0.5], [0.7], [1.1]])     # continued line
    assert lr.interpolate(lr.table(rise, tm), 0.3, 0.03) == pytest.approx(6.0)
    assert lr.interpolate(lr.table(rise, tm), 9.0, 9.0) == 12                      # clamped
    assert lr.interpolate(lr.table(power, tm), 0.3, 0.0) == pytest.approx(0.9)


def test_strict_tables_read_back(lib):
    rise, hold, power = _tables(lib)
    t = lr.Table.of(rise, lib)
    assert t == lr.Table(("input_net_transition", "total_output_net_capacitance"),
                         ([0.1, 0.5], [0.01, 0.02, 0.04]), [[1, 2, 4], [3, 6, 12]])
    h = lr.Table.of(hold, lib)
    assert h.variables == ("constrained_pin_transition", "related_pin_transition")
    assert h.index == ([0.1, 0.3], [0.2, 0.6]) and h.rows == [[10, 20], [30, 40]]
    p = lr.Table.of(power, lib)
    assert (p.variables, p.index, p.rows) == (("input_transition_time",), ([0.1, 0.2, 0.4],), [[0.5, 0.7, 1.1]])


def test_strict_lookup_by_variable_name(lib):
    rise, hold, power = _tables(lib)
    t = lr.Table.of(rise, lib)
    assert t.at(input_net_transition=0.5, total_output_net_capacitance=0.04) == 12
    assert t.at(total_output_net_capacitance=0.03, input_net_transition=0.3) == pytest.approx(6.0)
    h = lr.Table.of(hold, lib)
    assert h.at(constrained_pin_transition=0.3, related_pin_transition=0.2) == 30   # index_1 is D's
    p = lr.Table.of(power, lib)
    assert p.at(input_transition_time=0.3) == pytest.approx(0.9)
    eps = 1e-9
    assert t.at(input_net_transition=0.5 - eps, total_output_net_capacitance=0.04 - eps) == pytest.approx(12)
    assert t.at(input_net_transition=0.1 + eps, total_output_net_capacitance=0.01 + eps) == pytest.approx(1)
    for point in ({"input_net_transition": 0.5 + eps, "total_output_net_capacitance": 0.02},
                  {"input_net_transition": 0.1 - eps, "total_output_net_capacitance": 0.02},
                  {"input_net_transition": 0.3, "total_output_net_capacitance": 0.04 + eps}):
        with pytest.raises(ValueError, match="outside"):
            t.at(**point)
    assert p.at(input_transition_time=0.4 - eps) == pytest.approx(1.1)
    with pytest.raises(ValueError, match="outside"):
        p.at(input_transition_time=0.4 + eps)
    with pytest.raises(KeyError):
        t.at(input_transition_time=0.3, total_output_net_capacitance=0.02)


def test_strict_table_counts_values_against_the_index():
    short = lr.read(TEXT.replace('"3, 6, 12"', '"3, 6"'))
    with pytest.raises(ValueError, match="5 values for index"):
        lr.Table.of(_tables(short)[0], short)
    extra = lr.read(TEXT.replace('"0.5, 0.7, \\\n                   1.1"', '"0.5, 0.7, 1.1", "1, 2, 3"'))
    with pytest.raises(ValueError, match="6 values for index"):
        lr.Table.of(_tables(extra)[2], extra)
    lone = lr.read(TEXT.replace("cell_rise (delay_2x3)", "cell_rise (delay_9x9)"))
    with pytest.raises(ValueError, match="no such template"):
        lr.Table.of(_tables(lone)[0], lone)


def test_read_library_is_strict_where_read_is_not():
    assert lr.read_library(TEXT) == lr.read(TEXT)
    stray = TEXT.replace("area : 3.5;", "area : 3.5; stray")
    assert lr.cells(lr.read(stray))["inv_x1"].attr("area") == "3.5"
    for bad, why in ((stray, "unexpected"), (TEXT + TEXT, "2 library"), (TEXT.rstrip()[:-1], "not closed"),
                     (TEXT + "}", "without its group")):
        with pytest.raises(ValueError, match=why):
            lr.read_library(bad)


@pytest.mark.parametrize("expr,values,holds", [
    ("!A1&!A2", {"A1": 0, "A2": 0}, True), ("!A1&!A2", {"A1": 1, "A2": 0}, False),
    ("(A1 * !A2)", {"A1": 1, "A2": 0}, True), ("(A1 * !A2)", {"A1": 0, "A2": 1}, False),
    ("A|B&C", {"A": 0, "B": 1, "C": 1}, True), ("A|B&C", {"A": 0, "B": 1, "C": 0}, False),
    ("A+B C", {"A": 0, "B": 1, "C": 0}, False), ("!(A+B)", {"A": 0, "B": 0}, True),
    ("B&1'b1", {"B": 1}, True), ("B&0", {"B": 1}, False)])
def test_when_conditions_in_both_spellings(expr, values, holds):
    assert lr.when_holds(expr, values) is holds


@pytest.mark.parametrize("expr,why", [("A^B", "cannot read"), ("A&", "where a pin"), ("(A&B", "without its"),
                                      ("A B)", "left over"), ("A&C", "no value for C")])
def test_a_when_condition_it_cannot_read_is_an_error(expr, why):
    with pytest.raises(ValueError, match=why):
        lr.when_holds(expr, {"A": 1, "B": 0})
