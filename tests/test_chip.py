"""The test chip (issue 8): every ring as a macro with the read-out logic inside the kit's pad
ring and seal ring, routed by ORFS on our platform; kit LVS of the whole chip (a chip whose
schematic has two rings exchanged must fail); the selected path from the fastest ring to the
divider at the fast corner; the floorplan and docs/chip.md; the kit's DRC of the whole chip
(the density rules are a tape-out fill step: `make chip` reports them)."""
import re

import pytest

from clusterring import build
from clusterring.chip import design, docs, flow, path_sim, report as chip_report, signoff
from clusterring.flow import sdc, signoff as fsign
from clusterring.tech.spec import CORNERS, LIBERTY_CORNERS
from clusterring.rings import library as rlib
from clusterring.verify import drc as kdrc, figures, spec_check


@pytest.fixture(scope="module")
def ring_list(rings):
    return rings


@pytest.fixture(scope="module")
def chip(library, ring_list):
    """The chip's inputs and one flow run, from the rings the session laid out."""
    cells, lays = library
    fp, times = flow.run(cells, lays, ring_list)
    return fp, times


@pytest.fixture(scope="module")
def chip_lvs(library, chip):
    cells, _ = library
    return signoff.lvs(cells, flow.DESIGN.results(), signoff.SIGNOFF / "ci_lvs")


def test_floorplan_places_every_ring_inside_the_core_without_overlap(ring_list):
    sizes = {r.name: (r.layout.width / 1000, r.layout.height / 1000) for r in ring_list}
    fp = design.floorplan(sizes)
    assert list(fp.macros) == [r.name for r in ring_list]
    x0, y0, x1, y1 = fp.core
    boxes = []
    for name, (x, y) in fp.macros.items():
        w, h = sizes[name]
        assert x0 <= x and x + w <= x1 and y0 <= y and y + h <= y1, name
        # the rings' own tracks on the chip's Metal3 tracks
        assert abs((y + design.MACRO_TRACK0) / design.PITCH_Y - round((y + design.MACRO_TRACK0) / design.PITCH_Y)) < 1e-6
        boxes.append((x - design.HALO, y - design.HALO, x + w + design.HALO, y + h + design.HALO, name))
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            assert a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1], (a[4], b[4])
    assert fp.die[0] - x1 >= design.IO_OFFSET + design.IO_LENGTH and fp.die[1] - y1 >= design.IO_OFFSET + design.IO_LENGTH


def test_docs_chip_md_is_current(library, truth):
    cells, _ = library
    assert (build.ROOT / "docs" / "chip.md").read_text() == docs.chip_md(rlib.rings(cells, truth)), \
        "docs/chip.md is behind the chip: run `make chip`"


def test_chip_routes_with_every_ring_and_only_our_cells_and_the_kits_io(library, chip, ring_list):
    cells, _ = library
    res = signoff.contents([r.name for r in ring_list], cells)
    assert res.rings == len(ring_list) and not res.missing_rings
    assert not res.foreign, res.foreign
    assert res.route_drc == 0
    assert res.pads == {"sg13g2_IOPadIn": 9, "sg13g2_IOPadOut4mA": 1, "sg13g2_IOPadOut16mA": 1,
                        "sg13g2_IOPadVdd": 1, "sg13g2_IOPadVss": 1, "sg13g2_IOPadIOVdd": 1, "sg13g2_IOPadIOVss": 1}
    gds = flow.DESIGN.results() / "6_final.gds"
    assert "sealring_top" in fsign.gds_foreign(gds, set()), "the seal ring is merged into the chip"


@pytest.fixture(scope="module")
def chip_sta(chip):
    """OpenSTA of the routed chip at every corner of the spec that has a Liberty."""
    return signoff.sta(flow.DESIGN.results())


@pytest.mark.parametrize("corner", LIBERTY_CORNERS)
def test_chip_meets_setup_and_hold_at_every_corner_of_the_spec(chip_sta, corner):
    """Each corner's clock is the fastest ring's there; the script loads that corner's Liberty
    files and its RC set's SPEF; both slacks are read and not negative, without warnings."""
    s = chip_sta[corner]
    script = (signoff.SIGNOFF / f"sta_{corner}.tcl").read_text()
    assert spec_check.sta_script(script, corner) == []
    assert sdc.check((signoff.SIGNOFF / f"constraint_{corner}.sdc").read_text(), signoff.TOP, corner) == []
    assert s["problems"] == [], s["problems"][:10]
    assert s["setup_ns"] is not None and s["setup_ns"] >= 0, s
    assert s["hold_ns"] is not None and s["hold_ns"] >= 0, s


def test_chip_signoff_fails_on_a_negative_slack():
    """The sign of the slack is read: 0 passes, just below it fails, on each side."""
    ok = {"problems": [], "setup_ns": 0.0, "hold_ns": 0.0}
    assert fsign.sta_met(ok)
    assert not fsign.sta_met(dict(ok, setup_ns=-0.001))
    assert not fsign.sta_met(dict(ok, hold_ns=-0.001))
    assert not fsign.sta_met(dict(ok, hold_ns=None))
    assert not fsign.sta_met(dict(ok, problems=["Warning: unclocked register"]))
    res = signoff.ChipSignoff(route_drc=0, lvs_top="Match", sta={k: dict(ok, period_ns=1.0) for k in LIBERTY_CORNERS})
    assert res.ok
    res.sta[LIBERTY_CORNERS[-1]]["setup_ns"] = -0.001
    assert not res.ok


def test_chip_lvs_matches(chip_lvs):
    lv = chip_lvs
    assert lv.circuits.get(signoff.TOP) == "Match" and not lv.problems, lv.problems[:10]


@pytest.fixture(scope="module")
def chip_drc(chip):
    """The kit's run_drc.py --no_density (extra rules on) over the whole chip as the flow
    merged it: our cells, the rings, the kit's IO cells, our bond pad and the seal ring."""
    return kdrc.run_drc(flow.DESIGN.results() / "6_final.gds", signoff.TOP, signoff.SIGNOFF / "ci_drc")


def test_chip_drc_clean(chip_drc):
    assert chip_drc == [], dict(kdrc.by_rule(chip_drc))


def _exchange(text, a, b):
    """The schematic with the masters a and b exchanged on their instance lines."""
    return re.sub(rf"\b({a}|{b})\s*$", lambda m: b if m.group(1) == a else a, text, flags=re.M)


def test_chip_lvs_catches_two_rings_exchanged(library, chip, ring_list):
    """OpenROAD's schematic with the first two rings' masters exchanged (same pins)."""
    cells, _ = library
    a, b = ring_list[0].name, ring_list[1].name
    lv = signoff.lvs(cells, flow.DESIGN.results(), signoff.SIGNOFF / "ci_rings", edit=lambda t: _exchange(t, a, b))
    assert not (lv.circuits.get(signoff.TOP) == "Match" and not lv.problems)


def test_chip_lvs_catches_two_address_pads_exchanged(library, chip):
    """OpenROAD's schematic with the core nets of the addr[0] and addr[1] pads exchanged:
    the pads are black boxes, so this checks that each port reaches its own core net."""
    cells, _ = library

    def swap(text):
        lines = text.splitlines()
        rows = [i for i, l in enumerate(lines) if l.split()[:1] in (["Xsg13g2_IOPad_addr0"], ["Xsg13g2_IOPad_addr1"])]
        assert len(rows) == 2, "both address pads are in the schematic"
        (i, j), nets = rows, [lines[k].split() for k in rows]
        order = fsign.subckt_pins((flow.CHIP / "io" / "sg13g2_io.cdl").read_text())["sg13g2_IOPadIn"]
        k = order.index("p2c") + 1
        nets[0][k], nets[1][k] = nets[1][k], nets[0][k]
        lines[i], lines[j] = " ".join(nets[0]), " ".join(nets[1])
        return "\n".join(lines) + "\n"
    lv = signoff.lvs(cells, flow.DESIGN.results(), signoff.SIGNOFF / "ci_pads", edit=swap)
    assert not (lv.circuits.get(signoff.TOP) == "Match" and not lv.problems)


@pytest.fixture(scope="module")
def chip_path(library, truth, chip, ring_list):
    """The selected path at the fast corner, as `make chip` simulates it."""
    cells, _ = library
    return path_sim.fastest_path(cells, ring_list, truth, flow.DESIGN.results(), flow.CHIP / "rings.gds",
                                 flow.CHIP / "io" / CORNERS["typ"].io_liberty, flow.CHIP / "path_ci")


def test_selected_path_follows_the_fastest_ring_at_the_fast_corner(chip_path):
    addr, res, ghz, path = chip_path
    print(f"address {addr}: {res}")
    assert len(path.flops) == path_sim.DIV_STAGES
    # the chip's wire loads the ring a little, never speeds it up
    assert 0.9 * ghz < res.ring_ghz <= 1.001 * ghz
    for k, r in enumerate(res.ratios):
        assert r == pytest.approx(2 ** (k + 1), rel=0.01), f"stage {k}: ring / Q = {r}"
    vdd = 1.32
    assert res.swing[0] < 0.1 * vdd and res.swing[1] > 0.9 * vdd


def test_reports_chip_md_gives_this_runs_figures(library, chip, ring_list, chip_lvs, chip_drc, chip_sta, chip_path):
    """reports/chip.md written from this run (its contents, LVS, DRC, density report, STA at
    every corner and the selected path) equals the committed one line by line, every figure
    to its printed digits; only the wall times are not compared."""
    cells, _ = library
    res = signoff.contents([r.name for r in ring_list], cells, chip[1])
    signoff.take_lvs(res, chip_lvs)
    res.drc = dict(kdrc.by_rule(chip_drc))
    res.density = signoff.density(flow.DESIGN.results() / "6_final.gds", signoff.SIGNOFF / "ci_density")
    res.density_s = 1.0
    res.sta = chip_sta
    fresh = chip_report.write(res, *chip_path, 0.0, 0.0)
    diff = figures.line_differences(chip_report.REPORT.read_text(), fresh, ignore=chip_report.WALL_TIME)
    assert diff == [], "reports/chip.md is not this chip's (run `make chip`):\n" + "\n".join(diff)


def test_every_address_runs_its_ring_alone_and_reaches_the_divider(library, truth, chip, ring_list):
    """The routed netlist, evaluated with our cells' truth tables: address k enables ring k
    only (trace() checks every other EN is 0) and its edge reaches the divider's flip-flops."""
    cells, _ = library
    insts = path_sim.read_verilog(flow.DESIGN.results() / "6_final.v")
    for k, r in enumerate(ring_list):
        path = path_sim.trace(insts, cells, truth, k, addr_nets=[f"addr[{b}]" for b in range(design.ADDR_BITS)])
        assert path.ring_master == r.name
        assert path.flops[0] == "keep_div0"


def _figures_of(text):
    """(start, end) of every figure of the report that is not a wall time."""
    times = [m.span() for m in chip_report.WALL_TIME.finditer(text)]
    return [m.span() for m in figures.NUMBER.finditer(text)
            if not any(a <= m.start() < b for a, b in times)]


@pytest.mark.parametrize("offset, caught", [(+0.6, True), (+0.4, False), (-0.6, True), (-0.4, False)])
def test_each_figure_of_the_chip_report_is_compared_to_its_printed_digits(offset, caught):
    """Every figure of the committed reports/chip.md in turn, this run's text past or inside
    half a unit of its last digit, the rest of the report as committed."""
    text = chip_report.REPORT.read_text()
    spans = _figures_of(text)
    assert len(spans) >= 30
    assert figures.line_differences(text, text, ignore=chip_report.WALL_TIME) == []
    for a, b in spans:
        old = text[a:b]
        planted = text[:a] + f"{float(old) + offset * figures.unit(old):.6f}" + text[b:]
        diff = figures.line_differences(text, planted, ignore=chip_report.WALL_TIME)
        assert len(diff) == caught, (old, diff)


def test_the_chip_report_comparison_reads_words_and_lines_and_leaves_wall_times():
    text = chip_report.REPORT.read_text()
    assert "top Match" in text and "every ring placed" in text and "took" in text
    for planted in (text.replace("top Match", "top NoMatch"),
                    text.replace("every ring placed", "MISSING: ring_inv_1_A_fo1"),
                    text.replace("sg13g2_IOPadIn x9", "sg13g2_IOPadIn x8"),
                    text.replace("\n| keep_div3", "\n| keep_div4"),
                    text.rstrip().rsplit("\n", 1)[0] + "\n"):
        assert figures.line_differences(text, planted, ignore=chip_report.WALL_TIME), planted[-200:]
    timed = chip_report.WALL_TIME.sub("99999 s", text)
    assert timed != text and figures.line_differences(text, timed, ignore=chip_report.WALL_TIME) == []


# --- what each output pad carries (signoff.pad_ratios) against the user's sheet -----------------
PAD_CASE = build.ROOT / "tests" / "fixtures" / "c-chip-pad-ratio"


def sheet():
    return docs.sheet_ratios((build.ROOT / "docs" / "chip.md").read_text())


def test_each_output_pad_of_the_routed_chip_carries_the_ratio_the_sheet_states(library, chip, ring_list):
    """The routed netlist CI builds: div_PAD the ring / 256, tap_PAD / 16, as docs/chip.md says."""
    cells, _ = library
    insts = path_sim.read_verilog(flow.DESIGN.results() / "6_final.v")
    names = {r.name for r in ring_list}
    assert signoff.pad_ratios(insts, cells, names) == sheet() == {"div_PAD": 256, "tap_PAD": 16}
    assert signoff.pad_faults(insts, cells, sheet(), names) == []


@pytest.mark.parametrize("case,faults", [
    ("tap_from_stage4.v", []),
    ("tap_from_stage3.v", ["tap_PAD: the ring / 8 in the routed netlist, the sheet says / 16"])])
def test_case_c_chip_pad_ratio(library, case, faults):
    """tests/fixtures/c-chip-pad-ratio: the divider and pads in the routed netlist's style."""
    cells, _ = library
    assert signoff.pad_faults(path_sim.read_verilog(PAD_CASE / case), cells, sheet()) == faults


def _case_text():
    return (PAD_CASE / "tap_from_stage4.v").read_text()


def _ratios(library, text, tmp_path):
    (tmp_path / "n.v").write_text(text)
    return signoff.pad_faults(path_sim.read_verilog(tmp_path / "n.v"), library[0], sheet())


# one pad moved a stage either way, or a stage's toggle broken: only that pad is named
@pytest.mark.parametrize("old,new,named", [
    (".c2p(\\clknet_1_0__leaf_q[3] )", ".c2p(\\q[4] )", ["tap_PAD: the ring / 32"]),
    (".c2p(div_out)", ".c2p(\\q[6] )", ["div_PAD: the ring / 128"]),
    (".A(\\q[3] ));", ".A(\\qn[3] ));", []),            # Q_N toggles at the same rate as Q
])
def test_a_pad_a_stage_off_is_named_alone(library, tmp_path, old, new, named):
    text = _case_text()
    assert text.count(old) == 1
    got = _ratios(library, text.replace(old, new), tmp_path)
    assert [f.split(" in the")[0] for f in got] == named, got


def test_a_stage_that_does_not_divide_stops_the_trace(library, tmp_path):
    text = _case_text().replace(".D(\\qn[2] ),", ".D(\\q[2] ),")
    with pytest.raises(signoff.PadTraceError, match="keep_div2 is not a divide-by-2 stage"):
        _ratios(library, text, tmp_path)


def test_a_master_it_does_not_know_or_a_net_with_two_drivers_stops_the_trace(library, tmp_path):
    with pytest.raises(signoff.PadTraceError, match="neither ours nor a kit IO cell"):
        _ratios(library, _case_text().replace("cr_buf_4 keep_clkbuf", "xx_buf_4 keep_clkbuf"), tmp_path)
    two = _case_text().replace(".Q_N(\\qn[5] ),", ".Q_N(\\q[5] ),")
    with pytest.raises(signoff.PadTraceError, match="2 drivers"):
        _ratios(library, two, tmp_path)


def test_a_sheet_without_its_ratios_or_with_two_that_disagree_cannot_be_read():
    text = (build.ROOT / "docs" / "chip.md").read_text()
    with pytest.raises(ValueError):
        docs.sheet_ratios(text.replace("divided by", "over"))
    with pytest.raises(ValueError, match="formulas"):
        docs.sheet_ratios(text.replace("f_ring = 16 f_tap", "f_ring = 8 f_tap"))
