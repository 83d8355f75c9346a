"""Router landings (clusterring/verify/pin_access.py): every signal pin of the library has Via1
landings on two Metal2 tracks; the earlier flip-flop and planted faults are rejected, each
just past its limit, beside the same case just inside it; OpenROAD's own pin access agrees."""
from pathlib import Path

import pytest

from clusterring import build
from clusterring.tech.rules import nm
from clusterring.tech.template import VIA1_PATCH_HALF_L, VIA1_PATCH_HALF_W
from clusterring.verify import pin_access as pa
from clusterring.verify.lef_check import parse_lef

CASES = Path(__file__).parent / "cases"
STEP = nm("grid")


def test_every_signal_pin_of_the_library_has_two_landings(library):
    cells, _ = library
    text = build.view_texts(cells)["clusterring.lef"]          # the LEF of the GDS just rebuilt
    assert pa.problems(text) == []
    access = pa.library_access(text)
    assert {(a.cell, a.pin) for a in access} == {(c.name, p) for c in cells for p in c.inputs + c.outputs}


def test_the_earlier_flip_flop_is_rejected_on_q_and_clk():
    """Its Q had no legal landing (its own Metal2, written as OBS, 0.055 to 0.12 um from the
    via's Metal2) and CLK one track; its other pins had two."""
    access = {a.pin: a for a in pa.library_access((CASES / "cr_dfrbp_1_earlier.lef").read_text())}
    assert len(access["Q"].tracks) == 0
    assert len(access["CLK"].tracks) == 1
    assert all(access[p].ok for p in ("D", "RESET_B", "Q_N"))


def test_openroad_finds_on_track_access_on_two_tracks_for_every_pin(pin_access_openroad):
    """OpenROAD's pin access (the router's own) on the committed LEF: every signal pin has
    access points at x on a Metal2 track and y on a row track, on two tracks at least."""
    few = {}
    for cell, pins in pin_access_openroad.items():
        for pin, pts in pins.items():
            tracks = pa.on_track_tracks(pts)
            if len(tracks) < pa.MIN_TRACKS:
                few[f"{cell}.{pin}"] = sorted(tracks)
    assert not few, few
    assert pin_access_openroad["cr_dfrbp_1"].keys() == {"D", "CLK", "RESET_B", "Q", "Q_N"}


# --- planted cases on a small macro: one pin, a bar on track 8 with landings on two tracks ------
W, H = 1920, 7980
Y = 8 * 420                       # the bar's track
BAR = (500, Y - 120, 1500, Y + 120)
RIGHT = 1200                      # the right landing's track (the left one is 720)
PATCH = (RIGHT - VIA1_PATCH_HALF_W, Y - VIA1_PATCH_HALF_L, RIGHT + VIA1_PATCH_HALF_W, Y + VIA1_PATCH_HALF_L)
ENC_X1 = RIGHT + nm("V1.a") // 2 + nm("V1.c1")    # Via1_XY's Metal1, the orientation that fits the bar
ENC_Y1 = Y + nm("V1.a") // 2 + nm("V1.c")


def macro(obs1=(), obs2=(), own2=(), other_pin=None, width=W):
    ports = {"A": {"Metal1": [BAR], **({"Metal2": list(own2)} if own2 else {})}}
    if other_pin:
        ports["B"] = {"Metal1": [other_pin]}
    return {"size": (width, H), "pins": {}, "ports": ports,
            "obs": {k: list(v) for k, v in (("Metal1", obs1), ("Metal2", obs2)) if v}}


def tracks_of_a(m):
    return next(a for a in pa.macro_access("case", m) if a.pin == "A").tracks


def test_planted_reference_has_two_tracks():
    assert tracks_of_a(macro()) == (720, RIGHT)
    assert pa.macro_access("case", macro())[0].ok


@pytest.mark.parametrize("gap,tracks", [(nm("Mn.b"), 2), (nm("Mn.b") - STEP, 1)])
def test_other_metal2_beside_a_landing(gap, tracks):
    """Metal2 of another net beside the via's minimum-area Metal2: Mn.b away keeps the landing."""
    strip = (PATCH[2] + gap, 300, PATCH[2] + gap + 200, 7000)
    assert len(tracks_of_a(macro(obs2=[strip]))) == tracks


@pytest.mark.parametrize("gap,tracks", [(nm("Mn.b"), 2), (nm("Mn.b") - STEP, 1)])
def test_other_metal2_past_the_minimum_area_patch(gap, tracks):
    """The via alone (0.29 um of Metal2) would fit; its minimum-area stretch (0.72 um) must too."""
    stub = (RIGHT - 100, PATCH[3] + gap, RIGHT + 100, PATCH[3] + gap + 600)
    assert len(tracks_of_a(macro(obs2=[stub]))) == tracks


@pytest.mark.parametrize("gap,tracks", [(0, 2), (nm("Mn.b"), 2), (nm("Mn.b") - STEP, 1)])
def test_own_metal2_touches_or_keeps_its_space(gap, tracks):
    """The pin's own Metal2 (in its PORT) may touch the landing's Metal2; closer than Mn.b
    without touching is a notch."""
    own = (PATCH[2] + gap, 300, PATCH[2] + gap + 200, 7000)
    assert len(tracks_of_a(macro(own2=[own]))) == tracks


@pytest.mark.parametrize("gap,tracks", [(nm("M1.b"), 2), (nm("M1.b") - STEP, 1)])
def test_other_metal1_beside_the_via_enclosure(gap, tracks):
    obs = (RIGHT - 100, ENC_Y1 + gap, RIGHT + 100, ENC_Y1 + gap + 300)
    assert len(tracks_of_a(macro(obs1=[obs]))) == tracks


@pytest.mark.parametrize("gap,tracks", [(nm("M1.b"), 2), (nm("M1.b") - STEP, 1)])
def test_another_pins_metal1_counts_as_another_net(gap, tracks):
    other = (RIGHT - 100, ENC_Y1 + gap, RIGHT + 100, ENC_Y1 + gap + 300)
    assert len(tracks_of_a(macro(other_pin=other))) == tracks


def test_the_cut_must_lie_on_the_pins_metal1():
    """A bar that ends under the right track's via cut loses that landing."""
    m = macro()
    m["ports"]["A"]["Metal1"] = [(500, Y - 120, RIGHT + nm("V1.a") // 2, Y + 120)]
    assert tracks_of_a(m) == (720,)
    m["ports"]["A"]["Metal1"] = [(500, Y - 120, ENC_X1, Y + 120)]
    assert tracks_of_a(m) == (720, RIGHT)


@pytest.mark.parametrize("edge,tracks", [(nm("Mn.b") // 2, 2), (nm("Mn.b") // 2 - STEP, 1)])
def test_a_landing_keeps_half_a_space_from_the_cell_edge(edge, tracks):
    """A neighbour's landing across the abutment edge must be Mn.b away: half each."""
    assert len(tracks_of_a(macro(width=PATCH[2] + edge))) == tracks


def test_one_pin_short_of_two_tracks_fails_alone():
    """Two pins; only B has one track: the problems name B alone."""
    b = (2480, Y - 120, 2800, Y + 120)          # one track (2640)
    m = macro(width=3360)
    m["ports"]["B"] = {"Metal1": [b]}
    m["ports"]["B2"] = {"Metal1": [(2000, 2 * 420 - 120, 3100, 2 * 420 + 120)]}
    got = {a.pin: a.ok for a in pa.macro_access("case", m)}
    assert got == {"A": True, "B": False, "B2": True}


def test_lef_reader_keeps_port_metal2_apart_from_obs():
    m = parse_lef((CASES / "cr_dfrbp_1_earlier.lef").read_text())["cr_dfrbp_1"]
    assert all("Metal2" not in layers for layers in m["ports"].values())
    assert len(m["obs"]["Metal2"]) == 23
