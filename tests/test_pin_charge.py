"""The Liberty's input pin capacitances against a separate bench (clusterring/verify/pin_charge.py:
the pin driven by a constant current, C = I t / VDD): one input pin per cell family at typ
within pin_charge.TOLERANCE, and planted values caught, on the measured numbers (no new
simulation)."""
import pytest

from clusterring import build
from clusterring.verify import pin_charge as pc
from clusterring.views.liberty import lib_name

CORNER = "typ"
PLANTED = ("cr_nand2_1", "B")            # the pin whose Liberty values are replaced
FAMILIES = ("cr_inv_1", "cr_buf_1", "cr_nand2_1", "cr_nor2_1", "cr_a21oi_1", "cr_o21ai_1", "cr_a21oai_1",
            "cr_dfrbp_1")


def committed() -> str:
    return (build.VIEWS / f"{lib_name(CORNER)}.lib").read_text()


@pytest.fixture(scope="module")
def measured(library, extracted_c, truth):
    """(cell, pin) -> PinCharge for every pin of pin_charge.CHECKED, at typ, each in its own
    folder under build/pin_charge/typ/."""
    cells, _ = library
    return pc.measure_pins(cells, extracted_c, pc.CHECKED, CORNER, build.BUILD / "pin_charge", truth)


def test_every_family_has_a_checked_pin(library):
    cells = {c.name: c for c in library[0]}
    assert {c for c, _ in pc.CHECKED} == set(FAMILIES)
    for c, p in pc.CHECKED:
        assert p in cells[c].inputs, (c, p)


def test_liberty_pin_capacitances_agree_with_the_current_bench(measured):
    assert set(measured) == set(pc.CHECKED)
    for m in measured.values():       # the settled charge: at least what the pin took by the rail
        assert all(0 < e <= s * 1.001 for e, s in zip(m.edge, (m.rise, m.fall))), m
    v = pc.check(committed(), measured, CORNER)
    assert len(v.comparisons) == len(pc.CHECKED)
    assert v.ok, [(c.cell, c.pin, "measured", c.measured, "liberty", c.liberty, "ratio", c.ratios)
                  for c in v.comparisons if not c.ok]


@pytest.mark.parametrize("base, factor, caught", [
    ("bench", 1.055, True), ("bench", 0.945, True), ("bench", 2.0, True), ("bench", 0.5, True),
    ("bench", 1.045, False), ("bench", 0.955, False),
    ("liberty", 2.0, True), ("liberty", 0.5, True)])
def test_a_planted_pin_capacitance(measured, base, factor, caught):
    """One pin's Liberty rise and fall capacitance replaced by the bench's value (or the
    Liberty's own) times factor: the verdict fails on exactly that pin when caught, and
    passes when not."""
    text = committed()
    cell, pin = PLANTED
    rise, fall = (measured[PLANTED].rise, measured[PLANTED].fall) if base == "bench" else \
        pc.liberty_caps(text, [PLANTED])[PLANTED]
    planted = pc.plant(text, cell, pin, rise * factor, fall * factor)
    got = pc.liberty_caps(planted, [PLANTED])[PLANTED]
    assert got == pytest.approx((rise * factor, fall * factor), rel=1e-5)
    v = pc.check(planted, measured, CORNER)
    assert v.failing == ((PLANTED,) if caught else ()), [(c.cell, c.pin, c.ratios) for c in v.comparisons]
    assert v.ok is not caught
