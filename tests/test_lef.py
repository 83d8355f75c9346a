"""The LEF is the GDS's: sizes, pins on their labelled Metal1; a moved pin is caught."""
import pytest

from clusterring import build
from clusterring.verify import lef_check


def test_lef_agrees_with_gds(library):
    cells, _ = library
    text = (build.VIEWS / "clusterring.lef").read_text()
    assert lef_check.check(text, build.GDS, cells) == []
    macros = lef_check.parse_lef(text)
    assert set(macros) == {c.name for c in cells}


def test_lef_classes(library):
    cells, _ = library
    text = (build.VIEWS / "clusterring.lef").read_text()
    for name, cls in (("cr_tap", "CORE WELLTAP"), ("cr_fill_1", "CORE SPACER"), ("cr_tiehi", "CORE TIEHIGH"),
                      ("cr_tielo", "CORE TIELOW"), ("cr_nand2_1", "CORE"), ("cr_antenna", "CORE ANTENNACELL")):
        block = text.split(f"MACRO {name}\n")[1]
        assert block.splitlines()[0].strip() == f"CLASS {cls} ;", name


def test_lef_check_catches_a_pin_moved_off_its_shape(library):
    cells, _ = library
    text = build.view_texts(cells)["clusterring.lef"]          # the LEF of the GDS just rebuilt
    damaged = lef_check.move_pin(text, "cr_a21oi_1", "A1", 1.0)
    assert damaged != text
    problems = lef_check.check(damaged, build.GDS, cells)
    assert problems and all("cr_a21oi_1.A1" in p for p in problems), problems


# --- antenna figures -------------------------------------------------------------------------
def _lef_antennas():
    from clusterring.views import antenna
    return antenna.parse((build.VIEWS / "clusterring.lef").read_text())


def test_inverter_antenna_areas_equal_the_template_widths_and_contact_rules(library):
    """cr_inv_1's LEF areas against figures computed here from the template's unit widths and
    the rule table: A drives the two gates, W x L each; Y holds the two drains, each W times
    the diffusion drawn past the gate (contact-to-gate space, the contact, its Activ enclosure)."""
    from clusterring.tech.rules import nm
    from clusterring.tech.template import L_MIN, WN_UNIT, WP_UNIT
    ants = _lef_antennas()
    gate_um2 = (WN_UNIT * L_MIN + WP_UNIT * L_MIN) / 1e6                  # 0.5 x 0.13 + 0.75 x 0.13
    drain_um2 = (WN_UNIT + WP_UNIT) * (nm("Cnt.f") + nm("Cnt.a") + nm("Cnt.c")) / 1e6   # 1.25 x 0.34
    assert gate_um2 == pytest.approx(0.1625) and drain_um2 == pytest.approx(0.425)
    assert ants[("cr_inv_1", "A")] == {"ANTENNAGATEAREA": pytest.approx(gate_um2, abs=1e-9)}
    assert ants[("cr_inv_1", "Y")] == {"ANTENNADIFFAREA": pytest.approx(drain_um2, abs=1e-9)}


def test_antenna_cell_pin_carries_its_diode_area(library):
    """cr_antenna's pin A reaches no gate, only the diode's n+ diffusion: ANTENNADIFFAREA is the
    drawn square (the schematic's dantenna, w x l), which the router's repair counts on."""
    cells, _ = library
    (cell,) = [c for c in cells if c.kind == "antenna"]
    (d,) = cell.diodes
    assert _lef_antennas()[(cell.name, "A")] == {"ANTENNADIFFAREA": pytest.approx(d.w * d.l / 1e6, abs=1e-9)}
    assert d.w * d.l / 1e6 == pytest.approx(0.5625)


def test_every_input_gate_area_is_the_schematics(library):
    """The GDS's gate area of every input pin equals the sum of W x L of the catalogue's
    transistors gated by it (the generator's data, read here only to check the layout's)."""
    cells, _ = library
    ants = _lef_antennas()
    for c in cells:
        for pin in c.inputs:
            want = sum(d.w * d.l for d in c.devices if d.g == pin) / 1e6
            if want:
                assert ants[(c.name, pin)].get("ANTENNAGATEAREA") == pytest.approx(want, abs=1e-9), (c.name, pin)
        for pin in c.outputs:
            assert ants[(c.name, pin)].get("ANTENNADIFFAREA", 0) > 0, (c.name, pin)


def test_antenna_statements_are_lef58(library):
    text = (build.VIEWS / "clusterring.lef").read_text()
    import re
    lines = [l.strip() for l in text.splitlines() if "ANTENNA" in l and "CLASS" not in l]
    assert lines
    for l in lines:
        assert re.fullmatch(r"ANTENNA(GATE|DIFF)AREA \d+\.\d{3,6} LAYER Metal1 ;", l), l


@pytest.mark.parametrize("key,pin,value", [("ANTENNAGATEAREA", "A", 0.2), ("ANTENNADIFFAREA", "Y", 0.4)])
def test_lef_check_catches_a_planted_antenna_figure(library, key, pin, value):
    cells, _ = library
    text = build.view_texts(cells)["clusterring.lef"]
    damaged = lef_check.plant_antenna(text, "cr_inv_1", pin, key, value)
    assert damaged != text
    problems = lef_check.check(damaged, build.GDS, cells)
    assert problems and all(f"cr_inv_1.{pin}: {key}" in p for p in problems), problems


def test_lef_check_catches_a_missing_antenna_statement(library):
    cells, _ = library
    text = build.view_texts(cells)["clusterring.lef"]
    lines = text.splitlines()
    start = lines.index("MACRO cr_nand2_1")
    k = next(i for i in range(start, len(lines)) if lines[i].strip().startswith("ANTENNAGATEAREA"))
    damaged = "\n".join(lines[:k] + lines[k + 1:]) + "\n"
    problems = lef_check.check(damaged, build.GDS, cells)
    assert problems and all("cr_nand2_1.A: no ANTENNAGATEAREA" in p for p in problems), problems
