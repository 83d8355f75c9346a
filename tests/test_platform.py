"""The ORFS platform's defaults (flow/platform/config.mk): a design's config.mk names only the
design (DESIGN_NAME, VERILOG_FILES, SDC_FILE, PLATFORM and its size); the core margin holds the
PDN's core ring on whole rows and sites, and the density-fill rules keep the kit's filler rules."""
import json
import re
import subprocess

import pytest

from clusterring.flow import platform as plat, run
from clusterring.tech.template import SITE_W, TEMPLATE

CONFIG = plat.PLATFORM_SRC / "config.mk"
FILL = plat.PLATFORM_SRC / "fill.json"


def platform_default(name: str) -> str:
    m = re.search(rf"^export {name}\s*\?=\s*(.+)$", CONFIG.read_text(), re.M)
    assert m, f"{name} has no default in flow/platform/config.mk"
    return m.group(1).strip()


# --- the core margin -------------------------------------------------------------------------------
def ring_extent_um(pdn_tcl: str) -> float:
    """How far the core ring of pdn.tcl reaches out of the core: offset, then each ring's
    width and the spaces between them (one ring per net of the grid: VDD and VSS)."""
    m = re.search(r"add_pdn_ring .*?-widths \{([\d.]+)\} -spacings \{([\d.]+)\} -core_offsets \{([\d.]+)\}", pdn_tcl)
    assert m, "pdn.tcl: no core ring"
    width, space, offset = (float(v) for v in m.groups())
    return offset + 2 * width + space


def margin_problems(margin: str, pdn_tcl: str) -> list:
    """{bottom top left right}: whole rows below and above, whole sites left and right, each
    at least the core ring's extent."""
    vals = [float(v) for v in margin.split()]
    if len(vals) != 4:
        return [f"CORE_MARGIN {margin!r}: four values, {{bottom top left right}}"]
    out = []
    reach = ring_extent_um(pdn_tcl)
    for side, v, step in zip(("bottom", "top", "left", "right"), vals,
                             (TEMPLATE.height, TEMPLATE.height, SITE_W, SITE_W)):
        nm = round(v * 1000)
        if nm % step:
            out.append(f"{side} {v} um is not a whole number of {'rows' if step == TEMPLATE.height else 'sites'}")
        if v < reach:
            out.append(f"{side} {v} um does not hold the core ring ({reach} um)")
    return out


def test_core_margin_is_whole_rows_and_sites_and_holds_the_core_ring():
    pdn = (plat.PLATFORM_SRC / "pdn.tcl").read_text()
    assert ring_extent_um(pdn) == pytest.approx(6.0)
    assert margin_problems(platform_default("CORE_MARGIN"), pdn) == []


@pytest.mark.parametrize("margin", ["1.0", "1.0 1.0 1.0 1.0", "7.98 7.98 7.5 7.68", "7.9 7.98 7.68 7.68",
                                    "3.99 7.98 7.68 7.68"])
def test_core_margin_check_refuses_a_margin_off_the_grid_or_too_small(margin):
    assert margin_problems(margin, (plat.PLATFORM_SRC / "pdn.tcl").read_text())


def test_tap_distance_default_is_within_latch_up_reach():
    from clusterring.tech.rules import rule
    d = float(platform_default("TAP_DISTANCE"))
    assert 0 < d < rule("LU.a") and d < rule("LU.b")


# --- density fill ------------------------------------------------------------------------------------
def kit_filler_rules(layer: str) -> dict:
    """The kit deck's filler rules of one layer, um: min and max filler width, min space between
    fillers, min space to the layer's other metal. (The fillers' space to the TRANS marker,
    M1Fil.d / TM1Fil.d, concerns bipolar devices, which no design of ours has.)"""
    from test_rules import kit_rules, maximal_deck_value
    kit = kit_rules()
    if layer.startswith("TopMetal"):
        k = f"TM{layer[-1]}Fil"
        return {"min_w": kit[f"{k}_a"], "max_w": kit[f"{k}_a1"], "fill_space": kit[f"{k}_b"],
                "metal_space": kit[f"{k}_c"]}
    n = layer[-1]
    return {"min_w": maximal_deck_value(f"M{n}Fil.a1"), "max_w": kit["MFil_a2"],
            "fill_space": maximal_deck_value(f"M{n}Fil.b"), "metal_space": kit["MFil_c"]}


def fill_problems(rules: dict) -> list:
    from test_rules import kit_layers
    lyp = kit_layers()
    out = []
    for name, r in rules["layers"].items():
        if (r["layer"], r["datatype"]) != lyp[f"{name}.drawing"]:
            out.append(f"{name}: layer {r['layer']}/{r['datatype']} is not the kit's {name}")
        if (r["layer"], r["non-opc"]["datatype"]) != lyp[f"{name}.filler"]:
            out.append(f"{name}: fill datatype {r['non-opc']['datatype']} is not the kit's {name}.filler")
        k, f = kit_filler_rules(name), r["non-opc"]
        for size in f["width"] + f["height"]:
            if not k["min_w"] <= size <= k["max_w"]:
                out.append(f"{name}: filler size {size} outside {k['min_w']} .. {k['max_w']} um")
        if f["space_to_fill"] < k["fill_space"]:
            out.append(f"{name}: filler space {f['space_to_fill']} below {k['fill_space']} um")
        for key in ("space_to_non_fill",):
            if f[key] < k["metal_space"]:
                out.append(f"{name}: {key} {f[key]} below {k['metal_space']} um")
        if r["space_to_outline"] < k["metal_space"]:
            out.append(f"{name}: space_to_outline {r['space_to_outline']} below {k['metal_space']} um")
    return out


def test_fill_rules_keep_the_kits_filler_rules():
    rules = json.loads(FILL.read_text())
    assert set(rules["layers"]) == {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}
    assert fill_problems(rules) == []
    assert platform_default("FILL_CONFIG") == "$(PLATFORM_DIR)/fill.json"


@pytest.mark.parametrize("layer,key,value", [("Metal2", "width", [0.8]), ("Metal3", "height", [6.0]),
                                             ("Metal1", "space_to_fill", 0.4), ("Metal5", "space_to_non_fill", 0.4),
                                             ("TopMetal1", "space_to_non_fill", 2.9), ("TopMetal2", "width", [4.0]),
                                             ("Metal4", "datatype", 0)])
def test_fill_check_catches_a_rule_broken(layer, key, value):
    rules = json.loads(FILL.read_text())
    rules["layers"][layer]["non-opc"][key] = value
    assert any(p.startswith(layer) for p in fill_problems(rules))


# --- a design that names only itself ----------------------------------------------------------------
MINIMAL_V = """module cr_minimal (input clk, input rst_n, input en, output [3:0] count);
  reg [3:0] q;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 4'd0;
    else if (en) q <= q + 4'd1;
  assign count = q;
endmodule
"""
MINIMAL_SDC = """create_clock -name clk -period 5.0 [get_ports clk]
set_input_delay 1.0 -clock clk [get_ports {en rst_n}]
set_output_delay 1.0 -clock clk [get_ports count*]
"""
MINIMAL_VARIABLES = {"DESIGN_NAME", "VERILOG_FILES", "SDC_FILE", "PLATFORM", "CORE_UTILIZATION"}


def minimal_design(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cr_minimal.v").write_text(MINIMAL_V)
    (folder / "constraint.sdc").write_text(MINIMAL_SDC)
    config = folder / "config.mk"
    config.write_text("\n".join([f"export DESIGN_NAME = cr_minimal", f"export PLATFORM = {plat.PLATFORM}",
                                 f"export VERILOG_FILES = {folder / 'cr_minimal.v'}",
                                 f"export SDC_FILE = {folder / 'constraint.sdc'}",
                                 "export CORE_UTILIZATION = 40", ""]))
    return run.Design("cr_minimal", config, folder / "orfs")


REPORT_TCL = """read_db {odb}
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts "DIE [expr [$die xMin]/double($dbu)] [expr [$die yMin]/double($dbu)] [expr [$die xMax]/double($dbu)] [expr [$die yMax]/double($dbu)]"
puts "CORE [expr [$core xMin]/double($dbu)] [expr [$core yMin]/double($dbu)] [expr [$core xMax]/double($dbu)] [expr [$core yMax]/double($dbu)]"
set taps 0
foreach inst [$block getInsts] {{ if {{[[$inst getMaster] getName] == "cr_tap"}} {{ incr taps }} }}
puts "TAPS $taps"
puts "ROWS [llength [$block getRows]]"
set swires 0
foreach net [$block getNets] {{ if {{[$net isSpecial]}} {{ incr swires [llength [$net getSWires]] }} }}
puts "SWIRES $swires"
"""


@pytest.fixture(scope="module")
def floorplanned(library):
    """The minimal design through synthesis and floorplan (taps and PDN) on our platform."""
    design = minimal_design(plat.FLOW_BUILD / "minimal")
    config_vars = set(re.findall(r"^export (\w+)", design.config.read_text(), re.M))
    assert config_vars == MINIMAL_VARIABLES
    platform_dir = plat.generate()
    design.work.mkdir(parents=True, exist_ok=True)
    with open(design.work / "make.log", "w") as f:
        p = subprocess.run(run.make_args(["floorplan"], design, platform_dir), stdout=f, stderr=subprocess.STDOUT,
                           timeout=1800)
    log = (design.work / "make.log").read_text()
    odb = design.results() / "2_floorplan.odb"
    report = ""
    if odb.exists():
        tcl = design.work / "report.tcl"
        tcl.write_text(REPORT_TCL.format(odb=odb))
        r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                           timeout=600)
        report = r.stdout + r.stderr
    return p.returncode, log, design, report


def test_a_design_naming_only_itself_floorplans_on_the_platform(floorplanned):
    code, log, design, report = floorplanned
    assert code == 0, log[-3000:]
    pdn_log = (design.logs() / "2_4_floorplan_pdn.log").read_text()
    assert "[ERROR" not in pdn_log and "PDN-0351" not in log
    die = [float(v) for v in re.search(r"^DIE (.+)$", report, re.M).group(1).split()]
    core = [float(v) for v in re.search(r"^CORE (.+)$", report, re.M).group(1).split()]
    bottom, top, left, right = (float(v) for v in platform_default("CORE_MARGIN").split())
    assert core[0] - die[0] == pytest.approx(left) and core[1] - die[1] == pytest.approx(bottom)
    assert die[2] - core[2] == pytest.approx(right, abs=SITE_W / 1000) and die[3] - core[3] >= top - 1e-6
    rows = int(re.search(r"^ROWS (\d+)$", report, re.M).group(1))
    taps = int(re.search(r"^TAPS (\d+)$", report, re.M).group(1))
    assert rows >= 2 and taps >= 2 * rows, report        # a tap at both ends of every row
    assert int(re.search(r"^SWIRES (\d+)$", report, re.M).group(1)) > 0, "no power grid"
