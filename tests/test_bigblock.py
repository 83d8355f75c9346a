"""The big block, cr_engine (flow/bigblock/), on its own copy of our platform: ORFS synthesis,
floorplan (with taps and the power grid), placement, clock tree synthesis and global routing
(`make grt` in ORFS: detailed routing, fill and the final merge, with the sign-off and the
kit platform's run, are `make bigblock`). Then the figures the spec asks of it: cells and
flip-flop share of the synthesised netlist against spec BIGBLOCK's minimums, every placed cell
ours, the global route without overflow. The RTL and the synthesised netlist answer a
directed bench as a model written from the RTL's header says they must."""
import re
import subprocess
import tempfile
import time
from pathlib import Path

import pytest

from clusterring import build
from clusterring.flow import bigblock as bb, platform as plat, run as frun, sdc
from clusterring.tech import spec
from clusterring.tech.spec import BIGBLOCK
from clusterring.tech.tools import run_guarded
from tests.cases import engine_model as em

CASES = Path(__file__).parent / "cases"
BENCH = CASES / "cr_engine_tb.v"
RTL = bb.SRC / "cr_engine.v"


@pytest.fixture(scope="module")
def grt(library):
    """One run of the flow up to global routing for the whole module (about 5 min on 2 cores),
    on the GDS the session has just rebuilt from source."""
    start = time.time()
    time.sleep(1)                       # file times have 1 s resolution on some file systems
    bb.run_ours("grt")                 # raises when the flow stops
    return bb.OURS, start


def test_flow_writes_nothing_under_flow_home(grt):
    _, start = grt
    newer = plat.written_under_flow_home(start)
    assert not newer, newer[:10]


def test_synthesised_netlist_meets_the_specs_minimums(grt):
    """Every instance of the synthesised netlist (1_2_yosys.v) counts; flip-flops are the cells
    of our Liberty with an ff group (cr_dfrbp_1)."""
    f = bb.our_figures()
    print(f"{f.cells} cells, {f.flops} flip-flops ({f.flop_share:.1%}): {f.masters}")
    assert f.cells >= BIGBLOCK.min_cells
    assert f.flop_share >= BIGBLOCK.min_flop_share
    assert set(f.masters) <= {c.name for c in build.netlists()}
    assert f.flops == f.masters.get(bb.FLOP, 0) > 0


def test_every_placed_cell_is_ours_and_placed(grt):
    insts = bb.placed(bb.OURS.results() / "5_1_grt.odb")
    ours = {c.name for c in build.netlists()}
    assert len(insts) >= BIGBLOCK.min_cells
    assert not sorted({m for _, m, _ in insts} - ours), "masters that are not ours"
    assert all(s in ("PLACED", "LOCKED", "FIXED", "FIRM") for _, _, s in insts), \
        sorted({s for _, _, s in insts})
    assert any(m == "cr_tap" for _, m, _ in insts)


def test_global_route_has_no_overflow(grt):
    log = (bb.OURS.logs() / "5_1_grt.log").read_text()
    assert "Final congestion report" in log
    assert bb.grt_overflow(log) == 0


def test_global_route_figures_are_read(grt):
    """The figures `make bigblock` reports are there after global routing (antenna: the flow's
    check after its repair; the LEF's antenna data beside it)."""
    f = bb.our_figures()
    assert f.target == "grt"
    assert f.overflow == 0
    assert min(f.antenna_grt) >= 0
    assert f.antenna_lef[1] > 0
    assert f.cores == frun.NUM_CORES and not f.error


# --- the design's inputs ------------------------------------------------------------------------------
def test_committed_sdc_is_written_from_the_spec():
    text = bb.SDC.read_text()
    assert text == bb.sdc_text(), "flow/bigblock/constraint.sdc: run `python -m clusterring.flow.bigblock --sdc`"
    got = sdc.read(text)
    assert got["period"] == BIGBLOCK.period_ns == bb.period_ns(text)
    assert got["derate"] == {"early": spec.DERATE.early, "late": spec.DERATE.late}
    assert got["set_max_transition"] == spec.LIMITS.max_transition_ns
    assert got["set_max_fanout"] == spec.LIMITS.max_fanout
    io = BIGBLOCK.io_delay_share * BIGBLOCK.period_ns
    assert {d for d, _, _ in got["input_delay"] + got["output_delay"]} == {io}


def test_the_spec_asks_at_least_the_missions_minimums():
    assert BIGBLOCK.min_cells >= 4000
    assert BIGBLOCK.min_flop_share >= 0.20


def _config(path: Path) -> dict:
    return dict(re.findall(r"^export (\w+)\s*\??=\s*(.*?)\s*$", path.read_text(), flags=re.M))


def test_both_platforms_run_the_same_design_alike():
    ours, kit = _config(bb.OURS.config), _config(bb.THEIRS.config)
    assert ours["PLATFORM"] == plat.PLATFORM and kit["PLATFORM"] == bb.THEIRS.platform == "ihp-sg13g2"
    for k in ("DESIGN_NAME", "CORE_UTILIZATION", "PLACE_DENSITY", "TNS_END_PERCENT", "OR_SEED"):
        assert ours[k] == kit[k], k
    assert ours["OR_SEED"] == str(frun.OR_SEED)
    # the kit's config reads our RTL and SDC from flow/bigblock/
    assert re.search(r"^SRC_DIR := \$\(abspath \$\(DESIGN_DIR\)/\.\./bigblock\)$", bb.THEIRS.config.read_text(), re.M)
    assert (ours["VERILOG_FILES"], ours["SDC_FILE"]) == ("$(DESIGN_DIR)/cr_engine.v", "$(DESIGN_DIR)/constraint.sdc")
    assert (kit["VERILOG_FILES"], kit["SDC_FILE"]) == ("$(SRC_DIR)/cr_engine.v", "$(SRC_DIR)/constraint.sdc")


# --- function: a directed bench against a model ---------------------------------------------------------
def simulate(sources, stim: list) -> list:
    """The words cr_engine sends back for the bytes of stim (iverilog, our cells' models)."""
    with tempfile.TemporaryDirectory() as d:
        (Path(d) / "stim.hex").write_text("\n".join(f"{b:02x}" for b in stim) + "\n")
        out = Path(d) / "tb.vvp"
        c = subprocess.run(["iverilog", "-g2012", "-o", str(out), *map(str, sources), str(BENCH)],
                           capture_output=True, text=True)
        if c.returncode:
            raise RuntimeError(c.stderr)
        r = run_guarded(["vvp", "-n", str(out), f"+stim={Path(d) / 'stim.hex'}", f"+bytes={len(stim)}"], 600,
                        "the big block's bench", capture_output=True, text=True, cwd=d)
    assert re.search(rf"DONE {len(stim)} bytes", r.stdout), r.stdout[-2000:]
    return [int(w, 16) for w in re.findall(r"^WORD (\w+)", r.stdout, flags=re.M)]


def test_rtl_answers_the_directed_bench():
    _, stim, want = em.directed()
    assert simulate([RTL], stim) == want


def test_synthesised_netlist_answers_the_directed_bench(grt):
    _, stim, want = em.directed()
    assert simulate([build.VIEWS / "clusterring.v", bb.OURS.results() / "1_2_yosys.v"], stim) == want


@pytest.mark.parametrize("what, old, new", [
    ("tap distance 4 read at 2", "2'd2: t = tap4;", "2'd2: t = tap2;"),
    ("SUB without its carry in", "{31'd0, op == OP_SUB}", "32'd0"),
    ("the accumulator not cleared", "if (clear_acc)                acc <= 32'd0;", "if (1'b0) acc <= 32'd0;"),
])
def test_bench_catches_a_damaged_rtl(tmp_path, what, old, new):
    text = RTL.read_text()
    assert old in text, what
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace(old, new))
    _, stim, want = em.directed()
    assert simulate([bad], stim) != want, what


# --- the pieces, on small data ---------------------------------------------------------------------------
def test_netlist_cells_counts_every_instance():
    v = """module t(a, y);
  input a;
  output y;
  wire n;
  cr_inv_1 _1_ (
    .A(a),
    .Y(n)
  );
  cr_dfrbp_1 \\r[0]$_DFF_PN0_  (
    .CLK(a), .D(n), .RESET_B(a), .Q(y)
  );
  cr_inv_1 _2_ (
    .A(n), .Y()
  );
  assign y = n;
endmodule
"""
    assert bb.netlist_cells(v) == {"cr_inv_1": 2, "cr_dfrbp_1": 1}


def test_overflow_is_the_last_tables_total():
    table = ("Layer         Resource        Demand        Usage (%)    Max H / Max V / Total Overflow\n"
             "Metal2           83767         13707           16.36%             {h} /  {v} /  {t}\n"
             "Total           441394         34132            7.73%             {h} /  {v} /  {t}\n")
    log = table.format(h=3, v=2, t=9) + "\n...\n" + table.format(h=1, v=0, t=4)
    assert bb.grt_overflow(log) == 4
    assert bb.grt_overflow(table.format(h=0, v=0, t=0)) == 0
    assert bb.grt_overflow("no table") == -1


def test_router_count_is_the_last_one():
    assert bb.route_violations("Number of violations = 120.\nNumber of violations = 7.\n") == 7
    assert bb.route_violations("Completing 100% with 12 violations.\nNumber of violations = 7.\n") == 7
    assert bb.route_violations("") == -1


def test_antenna_data_is_counted_on_signal_pins():
    lef = """MACRO a
  PIN A
    DIRECTION INPUT ;
    ANTENNAGATEAREA 0.1 ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
  END Y
  PIN VDD
    USE POWER ;
  END VDD
END a
"""
    assert bb.antenna_pins(lef) == (1, 2)


def test_flip_flops_are_the_liberty_cells_with_an_ff_group():
    lib = (plat.PLATFORM_SRC.parent.parent / "views" / "clusterring_typ_1p20V_25C.lib").read_text()
    assert bb.liberty_flops(lib) == {bb.FLOP}


def test_report_reads_back_what_it_wrote():
    ours = bb.Figures("clusterring", cells=5000, flops=1250, overflow=0, antenna_grt=(0, 0), antenna_drt=(2, 3),
                      antenna_lef=(10, 100), route_drc=5, grt_cell_area_um2=200000.0, grt_instances=7000,
                      core_area_um2=4e5, die_area_um2=4.3e5, period_ns=10.0, grt_setup_ws_ns=5.0,
                      route_stop="DRT-0206 checkConnectivity error after 1 iteration")
    kit = bb.Figures("ihp-sg13g2", cells=4000, flops=1250, overflow=0, antenna_grt=(0, 0), antenna_drt=(0, 0),
                     antenna_lef=(90, 90), route_drc=0, grt_cell_area_um2=80000.0, grt_instances=5000,
                     core_area_um2=1.8e5, die_area_um2=2.1e5, period_ns=10.0, grt_setup_ws_ns=6.5,
                     cell_area_um2=80100.0, setup_ws_ns=6.0)
    text = bb.markdown(ours, kit)
    t = bb.read_report(text)
    assert set(t) == set(bb.ROWS)
    assert bb.number(t[bb.ROW_AREA][0]) == 200000 and bb.number(t[bb.ROW_AREA][1]) == 80000
    assert t[bb.ROW_AREA][2] == "2.50"
    assert bb.number(t[bb.ROW_GRT_BEST][0]) == 5.0 and bb.number(t[bb.ROW_GRT_BEST][1]) == 3.5
    assert t[bb.ROW_BEST][0] == "-" and bb.number(t[bb.ROW_BEST][1]) == 4.0 and t[bb.ROW_BEST][2] == "-"
    assert t[bb.ROW_DRT][0] == "5 (the router stopped)" and bb.number(t[bb.ROW_DRT][0]) == 5
    assert t[bb.ROW_ANT_DRT][0] == "2 / 3"
    assert t[bb.ROW_FLOPS][0] == "1250 (25.0%)"
    assert "The detailed router: DRT-0206 checkConnectivity error after 1 iteration." in text


def test_router_stop_names_the_pins_it_left():
    log = ("[INFO DRT-0195] Start 0th optimization iteration.\n"
           "    Completing 100% with 1532 violations.\n"
           "Error: checkConnectivity break, net a\n"
           "INSTTERM: (INST/CELL/TERM/NET) r1 cr_dfrbp_1 D a\n"
           "Error: checkConnectivity break, net b\n"
           "INSTTERM: (INST/CELL/TERM/NET) r2 cr_dfrbp_1 D b\n"
           "[ERROR DRT-0206] checkConnectivity error.\n")
    assert bb.route_violations(log) == 1532
    assert bb.route_stop(log) == "DRT-0206 checkConnectivity error after 1 iteration; 2 nets broken at cr_dfrbp_1 D x2"
    assert bb.route_stop("Number of violations = 0\n") == ""
