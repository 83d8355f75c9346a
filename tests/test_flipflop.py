"""The flip-flop cr_dfrbp_1: its transistor netlist, its sequence after extraction (a cell
with its clock phases swapped is caught), its toggle rate against the fastest ring of the
chip at the fast corner, the toggle table of reports/cells.md, and OpenSTA timing a
register-to-register path through it."""
import pytest

from clusterring import build
from clusterring.characterise import flipflop
from clusterring.rings import measure
from clusterring.verify import pin_access, sta
from clusterring.views.liberty import lib_name

FLOP = "cr_dfrbp_1"
MARGIN = 1.25     # the flop must toggle this much faster than the fastest ring


@pytest.fixture(scope="session")
def flop(library):
    return next(c for c in library[0] if c.name == FLOP)


@pytest.fixture(scope="session")
def toggles(library, extracted_c):
    return build.toggle_rates(library[0], extracted_c)


def test_flop_is_a_transmission_gate_master_slave(flop):
    """30 devices: four transmission gates (an nmos and a pmos between the same two nets,
    gated by opposite clock phases), both latches cleared through a NAND with RESET_B."""
    pairs = {}
    for d in flop.devices:
        pairs.setdefault(frozenset((d.d, d.s)), []).append(d)
    tgs = [ds for ds in pairs.values() if {d.kind for d in ds} == {"n", "p"} and
           not {"VDD", "VSS"} & {t for d in ds for t in (d.d, d.s)}]
    assert len(flop.devices) == 30
    assert len(tgs) == 4
    for ds in tgs:
        n = next(d for d in ds if d.kind == "n")
        p = next(d for d in ds if d.kind == "p")
        assert {n.g, p.g} == {"c", "cb"}, (n, p)
    assert sum(1 for d in flop.devices if d.g == "RESET_B") == 4


def _clock_phases(lines, clk):
    """(cb, c) of an extracted flop: cb is what the devices gated by CLK drive, c what the
    inverter gated by cb drives (X d g s b model: gate is the 3rd field)."""
    devs = [f for f in (l.split() for l in lines) if len(f) > 5 and f[0][:1] in "Xx" and f[5].startswith("sg13_lv")]
    rails = {"VDD", "VSS"}

    def driven_by(gate):
        return {t for f in devs if f[2] == gate for t in (f[1], f[3]) if t not in rails}
    (cb,) = driven_by(clk)
    c = [n for n in driven_by(cb) if any(f[2] == cb and rails & {f[1], f[3]} and n in (f[1], f[3]) for f in devs)]
    return cb, c[0]


def test_sequence_after_extraction_is_caught_with_swapped_clock_phases(flop, extracted_c, tmp_path):
    """The C-extracted netlist with the gates of the two internal clock phases exchanged on
    the transmission gates captures on the falling edge: the sequence check must fail it,
    where the same netlist undamaged passes."""
    lines = extracted_c[FLOP].read_text().splitlines()
    cb, c = _clock_phases(lines, flop.seq["clock"])
    swap = {cb: c, c: cb}
    body = []
    for line in lines:
        f = line.split()
        # transmission gates only: both channel terminals off the rails
        if len(f) > 5 and f[0][:1] in "Xx" and f[2] in swap and not {"VDD", "VSS"} & {f[1], f[3]}:
            f[2] = swap[f[2]]
            line = " ".join(f)
        body.append(line)
    assert sum(a != b for a, b in zip(body, lines)) == 8, "expected the 8 transmission-gate devices"
    bad = tmp_path / f"{FLOP}_pex.spice"
    bad.write_text("\n".join(body) + "\n")
    good = flipflop.sequence_check(flop, extracted_c[FLOP], "typ", tmp_path / "good", build.VIEWS / "clusterring.v")
    assert good.ok, good.errors
    res = flipflop.sequence_check(flop, bad, "typ", tmp_path / "bad", build.VIEWS / "clusterring.v")
    assert not res.ok


def test_flop_toggles_faster_than_the_fastest_ring_at_the_fast_corner(toggles, ring_netlists, rings):
    name, ring_ghz = measure.fastest(rings, ring_netlists, "fast", measure.RINGS / "fastest")
    flop_ghz = toggles[FLOP]["fast"]
    assert flop_ghz >= MARGIN * ring_ghz, f"{FLOP} toggles at {flop_ghz:.2f} GHz, {name} runs at {ring_ghz:.2f} GHz"
    # and the corners order as they must
    assert toggles[FLOP]["slow"] < toggles[FLOP]["typ"] < toggles[FLOP]["fast"]


def test_cell_report_is_current(library, toggles, pin_access_openroad):
    cells, lays = library
    access = pin_access.access_table(build.view_texts(cells)["clusterring.lef"], pin_access_openroad)
    assert build.CELL_REPORT.read_text() == build.cell_report(cells, lays, toggles, access), \
        "reports/cells.md is stale: run `make`"


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_opensta_times_register_to_register(library, corner):
    cells, _ = library
    out = sta.run([build.VIEWS / f"{lib_name(corner)}.lib"], sta.register_netlist(cells), "cr_sta_regs",
                  sta.REGISTER_CHECKS)
    assert sta.problems(out) == [], out
    assert out.count("slack (MET)") == 3, out
    assert "library setup time" in out and "library hold time" in out
    assert "library recovery time" in out
    assert f"r1/D ({FLOP})" in out or f"r1/D" in out
