"""The Liberty's input pin capacitances against a separate bench (clusterring/verify/pin_charge.py:
the pin driven by a constant current, C = I t / VDD): every input pin of every cell (the antenna
diode's announced as not benched), at typ and slow, rise_capacitance and fall_capacitance each
within pin_charge.TOLERANCE of the bench, and the capacitance attribute within it of the bench's
mean of rise and fall. Planted copies of the committed Liberty at each corner, checked against
the numbers measured once (no new simulation), must give the verdicts named here, on exactly
the planted pin."""
import pytest

from clusterring import build
from clusterring.verify import pin_charge as pc
from clusterring.views.liberty import lib_name

CORNERS = ("typ", "slow")
PLANTED = {"typ": ("cr_dfrbp_1", "RESET_B"), "slow": ("cr_nand2_1", "B")}   # the pin whose values are replaced
UNBENCHED = (("cr_antenna", "A"),)
SWAP_SEEN = 0.06          # the rise/fall asymmetry (each way) given to a pin's figures to make a swap visible


def committed(corner) -> str:
    return (build.VIEWS / f"{lib_name(corner)}.lib").read_text()


@pytest.fixture(scope="module")
def measured(library, extracted_c, truth):
    """corner -> {(cell, pin) -> PinCharge} for every benched pin at typ and slow, each cell and
    corner in its own folder under build/pin_charge/."""
    cells, _ = library
    return pc.measure_pins(cells, extracted_c, pc.benched_pins(cells), CORNERS, build.BUILD / "pin_charge", truth)


# --- which pins ------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_every_input_pin_of_the_liberty_is_benched(library, corner):
    cells, _ = library
    benched, unbenched = pc.benched_pins(cells), pc.unbenched_pins(cells)
    assert unbenched == UNBENCHED
    assert not set(benched) & set(unbenched)
    assert {("cr_dfrbp_1", p) for p in ("D", "CLK", "RESET_B")} <= set(benched)
    assert pc.coverage(benched, unbenched, committed(corner)) == ((), ())


def test_a_pin_the_bench_leaves_out_is_named(library):
    """A copy with an input pin added to one cell, and one with the flop's RESET_B made an
    output: each names exactly that pin."""
    cells, _ = library
    benched, unbenched = pc.benched_pins(cells), pc.unbenched_pins(cells)
    text = committed("typ")
    head = "  cell (cr_nand2_1) {\n"
    added = text.replace(head, head + '    pin (Z) {\n      direction : "input";\n'
                         '      capacitance : 0.003;\n    }\n', 1)
    assert pc.coverage(benched, unbenched, added) == ((("cr_nand2_1", "Z"),), ())
    start = text.index("pin (RESET_B)", text.index("cell (cr_dfrbp_1)"))
    k = text.index('direction : "input";', start)
    turned = text[:k] + 'direction : "output";' + text[k + len('direction : "input";'):]
    assert pc.coverage(benched, unbenched, turned) == ((), (("cr_dfrbp_1", "RESET_B"),))


# --- the committed Liberty -------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_pin_capacitances_agree_with_the_current_bench(library, measured, corner):
    got = measured[corner]
    assert list(got) == list(pc.benched_pins(library[0]))
    for m in got.values():       # the settled charge: at least what the pin took by the rail
        assert all(0 < e <= s * 1.001 for e, s in zip(m.edge, (m.rise, m.fall))), m
    v = pc.check(committed(corner), got, corner)
    assert len(v.comparisons) == len(got)
    assert v.ok, [(c.cell, c.pin, "measured", c.measured, "liberty", c.liberty, "ratio", c.ratios)
                  for c in v.comparisons if not c.ok]


# --- planted copies --------------------------------------------------------------------------
def planted_verdict(measured, corner, pin, rise=None, fall=None, capacitance=None):
    """The verdict on a copy of the committed Liberty whose values for `pin` are replaced where
    given (the others kept as committed), after checking that the copy reads back so."""
    text = committed(corner)
    old = pc.liberty_caps(text, [pin])[pin]
    new = tuple(o if n is None else n for o, n in zip(old, (rise, fall, capacitance)))
    copy = pc.plant(text, *pin, *new)
    assert pc.liberty_caps(copy, [pin])[pin] == pytest.approx(new, rel=1e-5)
    return pc.check(copy, measured[corner], corner)


def assert_caught(v, pin, outside):
    """The verdict fails on exactly `pin`, for exactly the quantities `outside`; or, with none,
    passes."""
    report = [(c.cell, c.pin, c.ratios) for c in v.comparisons if not c.ok or (c.cell, c.pin) == pin]
    assert v.failing == ((pin,) if outside else ()), report
    assert v.ok is not outside
    assert {(c.cell, c.pin): c for c in v.comparisons}[pin].outside == outside, report


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("quantity, factor, caught", [
    ("rise", 1.055, True), ("rise", 0.945, True), ("rise", 1.045, False), ("rise", 0.955, False),
    ("fall", 1.055, True), ("fall", 0.945, True), ("fall", 1.045, False), ("fall", 0.955, False),
    ("capacitance", 1.055, True), ("capacitance", 0.945, True),
    ("capacitance", 1.045, False), ("capacitance", 0.955, False)])
def test_one_planted_value_at_the_tolerance(measured, corner, quantity, factor, caught):
    """One attribute of one pin set to the bench's figure (for capacitance, the mean of the
    bench's rise and fall) times factor, the others as committed."""
    pin = PLANTED[corner]
    m = measured[corner][pin]
    bench = {"rise": m.rise, "fall": m.fall, "capacitance": m.mean}[quantity]
    v = planted_verdict(measured, corner, pin, **{quantity: bench * factor})
    assert_caught(v, pin, (quantity,) if caught else ())


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("quantities", [("rise",), ("fall",), ("capacitance",), ("rise", "fall", "capacitance")])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_planted_factor_of_two(measured, corner, quantities, factor):
    """The committed value of one pin's attributes (one, or all three as the writer would
    write them) doubled or halved: caught on exactly those."""
    pin = PLANTED[corner]
    old = dict(zip(pc.QUANTITIES, pc.liberty_caps(committed(corner), [pin])[pin]))
    v = planted_verdict(measured, corner, pin, **{q: old[q] * factor for q in quantities})
    assert_caught(v, pin, quantities)


def most_asymmetric(corner):
    """The Liberty pin whose rise and fall capacitance differ most, and |rise / fall - 1|."""
    text = committed(corner)
    caps = pc.liberty_caps(text, pc.liberty_input_pins(text))
    pin = max(caps, key=lambda k: abs(caps[k][0] / caps[k][1] - 1))
    return pin, abs(caps[pin][0] / caps[pin][1] - 1)


@pytest.mark.parametrize("corner", CORNERS)
def test_a_swap_of_rise_and_fall_is_within_the_tolerance(measured, corner):
    """Rise and fall swapped on the pin where they differ most: no pin's differ by more than
    the tolerance, so the swap stays inside it, on this pin and so on every other."""
    pin, asymmetry = most_asymmetric(corner)
    assert asymmetry < pc.TOLERANCE, (pin, asymmetry)
    rise, fall, _ = pc.liberty_caps(committed(corner), [pin])[pin]
    assert_caught(planted_verdict(measured, corner, pin, rise=fall, fall=rise), pin, ())


@pytest.mark.parametrize("corner", CORNERS)
def test_a_swap_of_rise_and_fall_is_caught_where_they_differ(measured, corner):
    """The same pin's bench figures made to differ by SWAP_SEEN each way (rise up, fall down)
    and its Liberty values set to them: the copy passes, and with rise and fall swapped fails
    on both."""
    pin = most_asymmetric(corner)[0]
    m = measured[corner][pin]
    figures = dict(measured[corner])
    figures[pin] = (m.rise * (1 + SWAP_SEEN), m.fall * (1 - SWAP_SEEN))
    rise, fall = figures[pin]
    text = committed(corner)
    right = pc.plant(text, *pin, rise, fall)
    assert_caught(pc.check(right, figures, corner), pin, ())
    swapped = pc.plant(text, *pin, fall, rise, (rise + fall) / 2)
    assert_caught(pc.check(swapped, figures, corner), pin, ("rise", "fall"))
