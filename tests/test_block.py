"""The routed block (issue 7): cr_readout through OpenROAD-flow-scripts on our own platform,
then the sign-off: kit DRC and LVS of the merged GDS, every library cell in it, taps within
the latch-up distance, OpenSTA at typ and slow. Damaged copies must fail LVS."""
import os
import subprocess
import time
from pathlib import Path

import pytest

from clusterring import build
from clusterring.flow import damage, platform as plat, run, sdc, signoff, sim
from clusterring.tech.spec import LIBERTY_CORNERS
from clusterring.verify import lvs as klvs, spec_check


@pytest.fixture(scope="module")
def block(library):
    """One flow run and one sign-off for the whole module (a few minutes), on the GDS the
    session has just rebuilt from source (the committed LEF and Liberty are checked against
    their regeneration in test_views / test_liberty)."""
    start = time.time()
    time.sleep(1)                       # file times have 1 s resolution on some file systems
    times = run.run_flow()
    res = signoff.signoff(times)
    print(res.summary())
    return res, start


def test_flow_writes_nothing_under_flow_home(block):
    _, start = block
    newer = plat.written_under_flow_home(start)
    assert not newer, newer[:10]


def test_every_library_cell_is_in_the_block_and_nothing_else(block):
    res, _ = block
    assert not res.missing, f"library cells not in the routed block: {res.missing}"
    assert not res.foreign, f"masters that are not ours: {res.foreign}"
    assert not res.gds_foreign, f"GDS cells that are not ours: {res.gds_foreign}"
    assert all(m.startswith("cr_") for m in res.counts)
    assert res.counts.get("cr_dfrbp_1", 0) >= 13, "the 12-bit divider, div_out and the probe flip-flop"


def test_taps_within_latch_up_distance(block):
    res, _ = block
    assert res.taps > 0
    assert res.tap_worst_um <= signoff.LU_UM, res.tap_worst_um


def test_router_clean(block):
    res, _ = block
    assert res.route_drc == 0


def test_kit_drc_clean(block):
    res, _ = block
    assert not res.drc, res.summary()


def test_kit_lvs_matches(block):
    res, _ = block
    assert res.lvs_circuits.get(signoff.TOP) == "Match", res.summary()
    assert all(v == "Match" for v in res.lvs_circuits.values()), res.lvs_circuits
    assert not res.lvs_problems, res.lvs_problems


@pytest.mark.parametrize("corner", LIBERTY_CORNERS)
def test_sta_reads_our_liberty_and_times_the_block(block, corner):
    res, _ = block
    s = res.sta[corner]
    print(f"{corner}: setup {s['setup_ns']} ns, hold {s['hold_ns']} ns; {s['log']}")
    assert not s["problems"], s["problems"]
    assert s["setup_ns"] is not None and s["hold_ns"] is not None
    text = Path(s["log"]).read_text()
    assert "cr_dfrbp_1" in text, "the worst paths start or end at our flip-flops"
    assert s["hold_ns"] >= 0, "hold is repaired by the flow at both corners"


@pytest.mark.parametrize("corner", LIBERTY_CORNERS)
def test_sta_setup_met_at_every_corner_with_the_specs_clock(block, corner):
    """Each corner timed with its own clock (the fastest ring there), Liberty and RC set."""
    res, _ = block
    assert res.sta[corner]["setup_ns"] >= 0, res.summary()
    assert spec_check.sta_script((signoff.SIGNOFF / f"sta_{corner}.tcl").read_text(), corner) == []
    assert sdc.check((signoff.SIGNOFF / f"constraint_{corner}.sdc").read_text(), signoff.TOP, corner) == []


def test_antennas_checked_on_every_net_and_clean(block):
    """OpenROAD's check_antennas on the routed block sees the LEF's antenna areas (nets with
    ratios written out, not an empty check) against the kit's rules, and finds no violation;
    the flow's own checks after global and detailed routing agree."""
    res, _ = block
    a = res.antenna
    assert a["nets"] >= 100, a
    assert a["net_violations"] == 0 and a["pin_violations"] == 0, a
    for stage, f in res.antenna_flow.items():
        assert f["net_violations"] == 0 and f["pin_violations"] == 0, (stage, f)
    assert res.counts.get("cr_antenna", 0) >= 1


REPAIR_TCL = """read_db {odb}
source {platform}/fastroute.tcl
global_route
repair_antennas -ratio_margin {margin} -iterations 1
check_placement
set n 0
foreach inst [[ord::get_db_block] getInsts] {{ if {{[[$inst getMaster] getName] == "cr_antenna"}} {{ incr n }} }}
puts "DIODES $n"
"""


def repaired_diodes(margin, folder):
    """The block after clock-tree synthesis, routed globally and repaired with the kit's antenna
    ratios tightened by `margin` percent: repair_antennas is given no diode cell and must find
    ours by its LEF class. Returns the cr_antenna instances afterwards."""
    import re
    folder.mkdir(parents=True, exist_ok=True)
    tcl = folder / "repair.tcl"
    tcl.write_text(REPAIR_TCL.format(odb=run.BLOCK.results() / "4_cts.odb", platform=plat.PLATFORM_DIR, margin=margin))
    env = dict(os.environ, MIN_ROUTING_LAYER="Metal2", MAX_ROUTING_LAYER="Metal5")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                       env=env, timeout=600)
    m = re.search(r"^DIODES (\d+)$", p.stdout, re.M)
    assert p.returncode == 0 and m, p.stdout[-2000:] + p.stderr[-2000:]
    return int(m.group(1))


def test_antenna_repair_finds_our_diode_by_its_lef_class(block):
    """With the ratios at 1 % of the kit's, wires break them and the repair inserts cr_antenna
    diodes (and legal placement keeps them in the rows); at the kit's ratios it inserts none
    beyond the one the block's Verilog instantiates by name."""
    res, _ = block
    named = res.counts.get("cr_antenna", 0)
    d = plat.FLOW_BUILD / "damage" / "antenna_repair"
    assert repaired_diodes(0, d / "kit") == named
    assert repaired_diodes(99, d / "tight") > named + 10


def test_everything_signed_off(block):
    res, _ = block
    assert res.ok, res.summary()


# --- function: RTL and the routed netlist, with our cells' Verilog models --------------------
CASES = [(5, 0), (12, 1), (0, 3)]


def check_readout(netlist, addr, div_sel):
    r = sim.simulate(netlist, addr, div_sel, periods=8)
    assert r["disabled"] == "0" * 16
    assert r["enabled"] == format(1 << addr, "016b")
    assert r["id"] == "10"
    # the addressed ring divided by 64 ... 4096 (another ring's rate would give 5 edges)
    assert r["edges"] == 8, r
    assert r["probe"] in (("0", "1"), ("1", "0")), r


@pytest.mark.parametrize("addr,div_sel", CASES)
def test_rtl_reads_out_the_addressed_ring(addr, div_sel):
    check_readout(plat.DESIGN_SRC / "cr_readout.v", addr, div_sel)


@pytest.mark.parametrize("addr,div_sel", CASES)
def test_routed_netlist_reads_out_the_addressed_ring(block, addr, div_sel):
    check_readout(run.BLOCK.results() / "6_final.v", addr, div_sel)


# --- damaged copies: the sign-off must reject them -------------------------------------------
def damaged_lvs(name, make):
    d = plat.FLOW_BUILD / "damage"
    d.mkdir(parents=True, exist_ok=True)
    gds = make(run.BLOCK.results() / "6_final.gds", d / f"{name}.gds")
    return klvs.run_lvs(gds, signoff.SIGNOFF / f"{signoff.TOP}.cdl", signoff.TOP, d / name)


def test_lvs_catches_taps_without_ties(block):
    r = damaged_lvs("tap_no_ties", damage.tap_without_ties)
    assert not r.clean, "NWell and substrate untied, yet LVS matched"


def test_lvs_catches_an_open_wire(block):
    r = damaged_lvs("open_wire", lambda g, o: damage.open_wire(g, signoff.TOP, o))
    assert not r.clean, "a routed wire removed, yet LVS matched"


def test_lvs_catches_a_cell_whose_nwell_is_not_on_vdd(block):
    """The schematic's bulk ties are compared, not ignored: one instance's NW on its own net."""
    good = (signoff.SIGNOFF / f"{signoff.TOP}.cdl").read_text()
    masters = signoff.subckt_pins(good)
    lines = good.splitlines()
    for i, line in enumerate(lines):
        t = line.split()
        if t and t[0].startswith("X") and t[-1] == "cr_nand2_1":
            t[1 + masters["cr_nand2_1"].index("NW")] = "nw_apart"
            lines[i] = " ".join(t)
            break
    else:
        pytest.fail("no cr_nand2_1 instance")
    d = plat.FLOW_BUILD / "damage" / "nw_apart"
    d.mkdir(parents=True, exist_ok=True)
    (d / "bad.cdl").write_text("\n".join(lines) + "\n")
    r = klvs.run_lvs(run.BLOCK.results() / "6_final.gds", d / "bad.cdl", signoff.TOP, d / "run")
    assert not r.clean


# --- the pieces, on small data ---------------------------------------------------------------
MASTERS = """.SUBCKT cr_inv_1 Y A VDD VSS NW SUB
MN0 Y A VSS SUB sg13_lv_nmos w=0.5u l=0.13u
MP0 Y A VDD NW sg13_lv_pmos w=0.75u l=0.13u
.ENDS
.SUBCKT cr_tap VDD VSS
.ENDS
"""


def test_tie_bulk_ties_only_the_bulk_pins():
    top = (".SUBCKT t a y VDD VSS\nX1 y a VDD VSS _unconnected_0\n+ _unconnected_1 cr_inv_1\n"
           "X2 VDD VSS cr_tap\n.ENDS\n")
    out = signoff.tie_bulk(top, MASTERS)
    assert "X1 y a VDD VSS VDD VSS cr_inv_1" in out
    assert "X2 VDD VSS cr_tap" in out
    with pytest.raises(ValueError):     # a bulk pin that OpenROAD connected to something
        signoff.tie_bulk(top.replace("_unconnected_0", "y"), MASTERS)


def test_tap_distance_counts_only_ties_on_the_cells_rails():
    from clusterring.tech.template import TEMPLATE as T
    w = {"cr_tap": 960, "cr_inv_1": 1440}
    h = T.height
    row0 = [signoff.Placed("t0", "cr_tap", 0, 0, "N"), signoff.Placed("c", "cr_inv_1", 30000, 0, "N")]
    far = signoff.tap_distances(row0, w, 1000)
    assert far > 29                                   # 30 um right of the only tap
    # a tap in the row above (flipped: shares the VDD rail, not the VSS rail)
    above = row0 + [signoff.Placed("t1", "cr_tap", 30000, h, "FS")]
    assert signoff.tap_distances(above, w, 1000) > 29  # the nmos still has no near p+ tie
    below = above + [signoff.Placed("t2", "cr_tap", 30000, -h, "FS")]
    assert signoff.tap_distances(below, w, 1000) < 4   # both rails now have a tap next to the cell


def test_antenna_count_takes_only_nets_with_ratios():
    """A net whose pins have no gate area gets a heading in the verbose report and nothing else:
    it was not checked (the block's LEF without antenna areas gave 208 such headings, 0 ratios)."""
    log = "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n"
    empty = "Net: a\nNet: b\n"
    ratios = ("Net: a\n  Pin:   u1/A (cr_inv_1)\n    Layer: Metal2\n      Partial area ratio:    4.40\n"
              "      Required ratio:    0.00 (Gate area) \n\nNet: b\n")
    assert signoff.antenna_counts(log, empty) == {"nets": 0, "net_violations": 1, "pin_violations": 2}
    assert signoff.antenna_counts(log, ratios)["nets"] == 1
    assert not signoff.antenna_clean(signoff.antenna_counts("", ratios))
    assert not signoff.antenna_clean(signoff.antenna_counts(log.replace("1 net", "0 net").replace("2 pin", "0 pin"), empty))
    assert signoff.antenna_clean(signoff.antenna_counts(log.replace("1 net", "0 net").replace("2 pin", "0 pin"), ratios))
