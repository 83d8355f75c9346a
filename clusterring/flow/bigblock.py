"""The big block: cr_engine (flow/bigblock/cr_engine.v), a word-serial vector engine of about
5,000 cells, a quarter of them flip-flops, on our platform and, for comparison, on the kit's.

build/flow/bigblock/ (nothing of it is committed):
- platform/  its own copy of our ORFS platform (platform.generate(out=...)), apart from
             build/flow/platform, which the block's and the chip's runs rewrite;
- orfs/      ORFS on our platform (flow/bigblock/config.mk);
- kit/       ORFS on the kit's platform, $FLOW_HOME/platforms/ihp-sg13g2 (flow/bigblock_kit/config.mk:
             the same RTL and SDC, the same core utilisation and placement density);
- signoff/   the kit's DRC (--no_density) and LVS of our routed block (clusterring/flow/signoff.py).

    python -m clusterring.flow.bigblock            both platforms' whole flow, our sign-off, reports/bigblock.md
    python -m clusterring.flow.bigblock --report   reports/bigblock.md again from the runs in build/
    python -m clusterring.flow.bigblock --sdc      flow/bigblock/constraint.sdc from the spec

Figures, each read from the flow's own files:
- synthesis: every instance of the synthesised netlist (results/.../1_2_yosys.v, the netlist
  the flow reads into 1_synth.odb; nothing left out), and the flip-flops among them (the
  cells of the platform's Liberty with an ff group);
- global route (5_1_grt.json, 5_1_grt.log): standard-cell area and instances (the last repair
  done, fill still to come: the cells detailed routing keeps; our taps count, the kit's cells
  carry their own ties), core and die area, the total overflow of the router's final
  congestion table, the worst setup slack at typ with the router's parasitics;
- antenna: the violating nets and pins of the flow's check after its repair, at global route
  and after detailed routing (5_2_route.json), beside the signal pins of the cell LEF that
  carry antenna data;
- detailed route (5_2_route.log): the router's last violation count, and where it stopped,
  its error and the pins it left unconnected;
- after routing (6_final.def with the platform's LEF, 6_report.json: the flow's final report
  at typ on the extracted SPEF): standard-cell area without the platform's FILL_CELLS, the
  worst setup slack.
A best closing period is the clock period minus a worst setup slack.
"""
import argparse
import json
import os
import re
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import build
from ..tech.pdk import KIT
from ..tech.spec import BIGBLOCK, CORNERS, DERATE, FLOW_CORNER, LIMITS
from . import platform as plat, run as frun

SRC = plat.FLOW_SRC / "bigblock"
KIT_SRC = plat.FLOW_SRC / "bigblock_kit"
WORK = plat.FLOW_BUILD / "bigblock"
PLATFORM_DIR = WORK / "platform"
SIGNOFF = WORK / "signoff"
TOP = BIGBLOCK.design
OURS = frun.Design(TOP, SRC / "config.mk", WORK / "orfs")
THEIRS = frun.Design(TOP, KIT_SRC / "config.mk", WORK / "kit", platform=KIT)   # the kit's ORFS platform
SDC = SRC / "constraint.sdc"
REPORT = build.ROOT / "reports" / "bigblock.md"
FLOP = "cr_dfrbp_1"
# ORFS make targets, each running the flow up to and including its stage
TARGETS = ("synth", "floorplan", "place", "cts", "grt", "route", "finish")
# step logs by the start of their name, grouped as the report shows them
STEPS = (("synth", "1_"), ("floorplan", "2_"), ("place", "3_"), ("cts", "4_"), ("grt", "5_1_"),
         ("drt", "5_2_"), ("fill", "5_3_"), ("finish", "6_"))


def kit_platform() -> Path:
    return plat.flow_home() / "platforms" / KIT


def our_platform() -> Path:
    return plat.generate(out=PLATFORM_DIR)


def _run(design: frun.Design, make_platform, target: str, check: bool = True) -> str:
    """ORFS up to `target`; writes <work>/run.json (NUM_CORES, CPUs, wall time, the flow's
    error if it stopped). Returns the error ('' when the flow ended); raises it with check."""
    if target not in TARGETS:
        raise ValueError(f"{target}: not one of {', '.join(TARGETS)}")
    t = time.time()
    try:
        frun.run_flow(design=design, make_platform=make_platform, target=target)
        error = ""
    except RuntimeError as e:
        error = str(e)
    design.work.mkdir(parents=True, exist_ok=True)
    (design.work / "run.json").write_text(json.dumps({
        "target": target, "NUM_CORES": frun.NUM_CORES, "cpus": len(os.sched_getaffinity(0)),
        "seconds": time.time() - t, "error": error}, indent=1))
    if error and check:
        raise RuntimeError(error)
    return error


def run_ours(target: str = "finish", check: bool = True) -> str:
    """Our platform (its own copy), then ORFS up to `target` (TARGETS)."""
    return _run(OURS, our_platform, target, check)


def run_kit(target: str = "finish", check: bool = True) -> str:
    """ORFS on the kit's platform up to `target`."""
    return _run(THEIRS, kit_platform, target, check)


def sign_off(stage_s=None):
    """The kit's DRC (--no_density) and LVS of our routed block, its contents and taps, the
    router's count (clusterring/flow/signoff.py); no STA there: the spec's SDC is the block's
    ring clock, this design's timing is the flow's (figures())."""
    from . import signoff
    return signoff.signoff(stage_s, design=OURS, platform_dir=PLATFORM_DIR, out=SIGNOFF, sta=False,
                           every_cell=False)


# --- the SDC, from the spec ------------------------------------------------------------------------
def sdc_text(period_ns: float = BIGBLOCK.period_ns) -> str:
    b = BIGBLOCK
    io = round(b.io_delay_share * period_ns, 6)
    return "\n".join([
        f"# {b.design}: written by clusterring/flow/bigblock.py from clusterring/tech/spec.py (BIGBLOCK);",
        "# do not edit (tests/test_bigblock.py reads it back). A relaxed clock, the same on both",
        "# platforms: each one's best closing period is this period minus its worst setup slack.",
        f"current_design {b.design}",
        f"set clk_period {period_ns:g}",
        "create_clock -name clk -period $clk_period [get_ports clk]",
        f"# every input and output: {b.io_delay_share:g} of the period (rst_n's release is timed as recovery)",
        f"set_input_delay {io:g} -clock clk [get_ports {{rst_n in_valid in_byte[*]}}]",
        f"set_output_delay {io:g} -clock clk [get_ports {{in_ready out_valid out_byte[*]}}]",
        "# on-chip variation on cell and net delays, clock and data paths (spec DERATE)",
        f"set_timing_derate -early {DERATE.early:g}",
        f"set_timing_derate -late {DERATE.late:g}",
        "# the limits our Liberty carries (spec LIMITS)",
        f"set_max_transition {LIMITS.max_transition_ns:g} [current_design]",
        f"set_max_fanout {LIMITS.max_fanout} [current_design]",
        f"set_input_transition {b.input_transition_ns:g} [all_inputs]",
        f"set_load {b.output_load_pf:g} [all_outputs]"]) + "\n"


def period_ns(sdc: str) -> float:
    """The clock period of an SDC: create_clock's -period, or the clk_period it names."""
    m = re.search(r"^create_clock .*-period\s+([\d.]+)", sdc, flags=re.M) or \
        re.search(r"^set clk_period (\S+)", sdc, flags=re.M)
    return float(m.group(1))


# --- figures from the flow's files --------------------------------------------------------------------
_NOT_CELLS = {"module", "assign", "input", "output", "inout", "wire", "reg", "endmodule"}


def netlist_cells(verilog: str) -> Counter:
    """master -> instances of a flat gate-level netlist (one module, as yosys writes it)."""
    out = Counter()
    for m in re.finditer(r"^[ \t]+([A-Za-z_][\w$]*)[ \t]+(\\?\S+)[ \t]*\($", verilog, flags=re.M):
        if m.group(1) not in _NOT_CELLS:
            out[m.group(1)] += 1
    return out


def step_times(logs: Path) -> dict:
    """{group: seconds}: the 'Elapsed time' of every step log, summed by STEPS."""
    out = {g: 0.0 for g, _ in STEPS}
    for f in sorted(logs.glob("[1-6]_*.log")):
        m = re.search(r"^Elapsed time: (?:(\d+):)?(\d+):([\d.]+)", f.read_text(), flags=re.M)
        group = next((g for g, p in STEPS if f.name.startswith(p)), None)
        if m and group:
            h, mi, se = m.groups()
            out[group] += int(h or 0) * 3600 + int(mi) * 60 + float(se)
    return out


def grt_overflow(log_text: str) -> int:
    """Total overflow of the global router's last congestion table (-1: none printed)."""
    totals = re.findall(r"^Total\s+\d+\s+\d+\s+[\d.]+%\s+(\d+)\s*/\s*(\d+)\s*/\s*(\d+)\s*$", log_text, flags=re.M)
    return int(totals[-1][2]) if totals else -1


def route_violations(log_text: str) -> int:
    """The detailed router's last violation count: its final 'Number of violations', or where
    it stopped, the count at the end of its last iteration (-1: none printed)."""
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if counts:
        return int(counts[-1])
    ends = re.findall(r"Completing 100% with (\d+) violations", log_text)
    return int(ends[-1]) if ends else -1


def route_stop(log_text: str) -> str:
    """Why the detailed router stopped ('' when it did not): its error, the iterations it ran
    and the pins it left unconnected, by master and pin."""
    err = re.findall(r"^\[ERROR (DRT-\d+)\] (.*)$", log_text, flags=re.M)
    if not err:
        return ""
    iters = len(re.findall(r"Start \d+(?:st|nd|rd|th) optimization iteration", log_text))
    pins = Counter(f"{m.group(2)} {m.group(3)}" for m in re.finditer(
        r"^INSTTERM: \(INST/CELL/TERM/NET\) (\S+) (\S+) (\S+) (\S+)", log_text, flags=re.M))
    nets = len(re.findall(r"checkConnectivity break, net", log_text))
    text = f"{err[-1][0]} {err[-1][1].rstrip('.')} after {iters} iteration{'s' if iters != 1 else ''}"
    if nets:
        text += f"; {nets} nets broken at " + ", ".join(f"{p} x{n}" for p, n in pins.most_common())
    return text


def antenna(metrics: dict, stage: str) -> tuple:
    """(nets, pins) violating the antenna rules after the flow's repair at that stage
    (globalroute, detailedroute); (-1, -1) when not reported."""
    return (int(metrics.get(f"{stage}__antenna__violating__nets", -1)),
            int(metrics.get(f"{stage}__antenna__violating__pins", -1)))


def antenna_pins(lef_text: str) -> tuple:
    """(signal pins with antenna data, signal pins) of a cell LEF: check_antennas has no gate
    area to weigh a wire against on a pin without ANTENNAGATEAREA."""
    pins = re.findall(r"^  PIN (\S+)\n(.*?)^  END \1", lef_text, re.M | re.S)
    signal = [b for _, b in pins if not re.search(r"USE (POWER|GROUND)", b)]
    return sum(1 for b in signal if "ANTENNA" in b), len(signal)


def lef_sizes(text: str) -> dict:
    """macro -> (width, height) um."""
    return {m.group(1): (float(m.group(2)), float(m.group(3)))
            for m in re.finditer(r"^MACRO (\S+)\n.*?^\s*SIZE ([\d.]+) BY ([\d.]+)", text, flags=re.M | re.S)}


def fill_cells(platform_config: str) -> list:
    m = re.search(r"^export FILL_CELLS\s*\??=\s*(.+)$", platform_config, flags=re.M)
    return m.group(1).split() if m else []


def cell_area(def_path: Path, sizes: dict, fills) -> tuple:
    """(area um2, instances) of every placed instance but the fill cells."""
    from .signoff import read_def
    _, insts = read_def(def_path)
    cells = [p for p in insts if p.master not in fills]
    return sum(sizes[p.master][0] * sizes[p.master][1] for p in cells), len(cells)


PLACED_TCL = """read_db {odb}
foreach inst [[ord::get_db_block] getInsts] {{
  puts "INST [$inst getName] [[$inst getMaster] getName] [$inst getPlacementStatus]"
}}
"""


def placed(odb: Path) -> list:
    """(instance, master, placement status) of every instance of a flow database."""
    from ..tech.tools import run_guarded
    tcl = Path(odb).with_name(Path(odb).stem + "_instances.tcl")
    tcl.write_text(PLACED_TCL.format(odb=odb))
    p = run_guarded(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], 600, f"the instances of {Path(odb).name}",
                    capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"openroad could not list {odb}: {p.stdout[-2000:]}{p.stderr[-2000:]}")
    return [tuple(line.split()[1:4]) for line in p.stdout.splitlines() if line.startswith("INST ")]


def _json(path: Path) -> dict:
    return json.loads(path.read_text()) if path.exists() else {}


@dataclass
class Figures:
    """One platform's run of the big block."""
    platform: str
    cores: int = 0                     # NUM_CORES of the run
    target: str = ""                   # the last stage that ended
    error: str = ""                    # the flow's error, when it stopped
    cells: int = 0                     # every instance of the synthesised netlist
    flops: int = 0
    masters: dict = field(default_factory=dict)
    # after global routing (its repair done: the cells detailed routing keeps, before fill)
    grt_cell_area_um2: float = float("nan")
    grt_instances: int = 0
    core_area_um2: float = float("nan")
    die_area_um2: float = float("nan")
    overflow: int = -1
    antenna_grt: tuple = (-1, -1)      # (nets, pins) after the global router's repair
    grt_setup_ws_ns: float = float("nan")   # global-route parasitics
    # detailed routing and after
    route_drc: int = -1                # the detailed router's last count
    route_stop: str = ""               # why it stopped, when it did
    antenna_drt: tuple = (-1, -1)      # after the detailed router's repair
    antenna_lef: tuple = (0, 0)        # (signal pins with antenna data, signal pins) of the cell LEF
    cell_area_um2: float = float("nan")     # after routing, fill cells left out
    setup_ws_ns: float = float("nan")  # worst setup slack after routing, typ, extracted SPEF
    hold_ws_ns: float = float("nan")
    period_ns: float = float("nan")
    stage_s: dict = field(default_factory=dict)
    flow_s: float = 0.0                # wall time of the flow's make call

    @property
    def flop_share(self) -> float:
        return self.flops / self.cells if self.cells else float("nan")

    @property
    def grt_best_period_ns(self) -> float:
        return self.period_ns - self.grt_setup_ws_ns

    @property
    def best_period_ns(self) -> float:
        return self.period_ns - self.setup_ws_ns


def liberty_flops(lib_text: str) -> set:
    """The cells of a Liberty file that are flip-flops (an ff group)."""
    out = set()
    for m in re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)(.*?)(?=^\s*cell\s*\(|\Z)", lib_text, flags=re.M | re.S):
        if re.search(r"^\s*ff\s*\(", m.group(2), flags=re.M):
            out.add(m.group(1))
    return out


def figures(design: frun.Design, lef: Path, platform_config: Path, liberty: Path) -> Figures:
    """Everything the run in design.work has written."""
    f = Figures(design.platform)
    res, logs = design.results(), design.logs()
    run = _json(design.work / "run.json")
    f.cores, f.flow_s, f.error = run.get("NUM_CORES", 0), run.get("seconds", 0.0), run.get("error", "")
    netlist = res / "1_2_yosys.v"
    if netlist.exists():
        f.target = "synth"
        counts = netlist_cells(netlist.read_text())
        flops = liberty_flops(Path(liberty).read_text())
        f.cells, f.flops = sum(counts.values()), sum(n for m, n in counts.items() if m in flops)
        f.masters = dict(sorted(counts.items()))
    grt = _json(logs / "5_1_grt.json")
    if (res / "5_1_grt.odb").exists() and grt:
        f.target = "grt"
        f.grt_cell_area_um2 = float(grt["globalroute__design__instance__area__stdcell"])
        f.grt_instances = int(grt["globalroute__design__instance__count__stdcell"])
        f.core_area_um2 = float(grt["globalroute__design__core__area"])
        f.die_area_um2 = float(grt["globalroute__design__die__area"])
        f.grt_setup_ws_ns = float(grt["globalroute__timing__setup__ws"])
        f.overflow = grt_overflow((logs / "5_1_grt.log").read_text())
        f.antenna_grt = antenna(grt, "globalroute")
    if (logs / "5_2_route.log").exists():
        text = (logs / "5_2_route.log").read_text()
        f.route_drc = route_violations(text)
        f.route_stop = route_stop(text)
        f.antenna_drt = antenna(_json(logs / "5_2_route.json"), "detailedroute")
        if (res / "5_route.odb").exists():
            f.target = "route"
    f.antenna_lef = antenna_pins(Path(lef).read_text())
    rep = _json(logs / "6_report.json")
    if (res / "6_final.def").exists() and rep:
        f.target = "finish"
        sizes = lef_sizes(Path(lef).read_text())
        f.cell_area_um2, _ = cell_area(res / "6_final.def", sizes, fill_cells(Path(platform_config).read_text()))
        f.setup_ws_ns = float(rep["finish__timing__setup__ws"])
        f.hold_ws_ns = float(rep["finish__timing__hold__ws"])
    sdc = res / "1_synth.sdc"
    f.period_ns = period_ns((sdc if sdc.exists() else SDC).read_text())
    f.stage_s = step_times(logs)
    return f


def our_figures() -> Figures:
    return figures(OURS, PLATFORM_DIR / "lef" / "clusterring.lef", PLATFORM_DIR / "config.mk",
                   PLATFORM_DIR / "lib" / plat.LIBS[FLOW_CORNER])


def kit_figures() -> Figures:
    k = kit_platform()
    return figures(THEIRS, k / "lef" / "sg13g2_stdcell.lef", k / "config.mk",
                   k / "lib" / CORNERS[FLOW_CORNER].kit_liberty)


# --- the report: written here, read back by clusterring/unmet.py --------------------------------------
# the rows of the comparison table; unmet.py reads the figures by these labels
ROW_CELLS = "cells after synthesis (every instance)"
ROW_FLOPS = "flip-flops after synthesis"
ROW_PERIOD = "clock period of the run (ns)"
ROW_AREA = "standard-cell area after global routing, taps included (um2)"
ROW_INSTANCES = "instances after global routing"
ROW_CORE = "core area (um2)"
ROW_DIE = "die area (um2)"
ROW_OVERFLOW = "global route: total overflow"
ROW_ANT_GRT = "antenna violations after the global router's repair (nets / pins)"
ROW_GRT_WS = "worst setup slack after global routing, typ, global-route parasitics (ns)"
ROW_GRT_BEST = "best closing period after global routing, typ (ns)"
ROW_DRT = "detailed router: violations, last count"
ROW_ANT_DRT = "antenna violations after the detailed router's repair (nets / pins)"
ROW_ANT_LEF = "signal pins with antenna data in the cell LEF"
ROW_ROUTE_AREA = "standard-cell area after routing, fill cells left out (um2)"
ROW_WS = "worst setup slack after routing, typ, extracted SPEF (ns)"
ROW_BEST = "best closing period after routing, typ (ns)"
ROWS = (ROW_CELLS, ROW_FLOPS, ROW_PERIOD, ROW_AREA, ROW_INSTANCES, ROW_CORE, ROW_DIE, ROW_OVERFLOW, ROW_ANT_GRT,
        ROW_GRT_WS, ROW_GRT_BEST, ROW_DRT, ROW_ANT_DRT, ROW_ANT_LEF, ROW_ROUTE_AREA, ROW_WS, ROW_BEST)
HEAD = "| figure | clusterring | ihp-sg13g2 (kit) | ours / kit |"


def _n(v, fmt="{:.0f}") -> str:
    return "-" if v is None or v != v or v == -1 else fmt.format(v)


def _pair(t) -> str:
    return "-" if t[0] < 0 else f"{t[0]} / {t[1]}"


def _ratio(a, b) -> str:
    return f"{a / b:.2f}" if a == a and b == b and a != -1 and b not in (0, -1) else "-"


def _drc(f: Figures) -> str:
    return _n(f.route_drc) + (" (the router stopped)" if f.route_stop and f.route_drc >= 0 else "")


def table(ours: Figures, kit: Figures) -> list:
    rows = [(ROW_CELLS, _n(ours.cells), _n(kit.cells), _ratio(ours.cells, kit.cells)),
            (ROW_FLOPS, f"{ours.flops} ({ours.flop_share:.1%})", f"{kit.flops} ({kit.flop_share:.1%})", "-"),
            (ROW_PERIOD, _n(ours.period_ns, "{:g}"), _n(kit.period_ns, "{:g}"), "-"),
            (ROW_AREA, _n(ours.grt_cell_area_um2), _n(kit.grt_cell_area_um2),
             _ratio(ours.grt_cell_area_um2, kit.grt_cell_area_um2)),
            (ROW_INSTANCES, _n(ours.grt_instances or -1), _n(kit.grt_instances or -1),
             _ratio(ours.grt_instances or -1, kit.grt_instances or -1)),
            (ROW_CORE, _n(ours.core_area_um2), _n(kit.core_area_um2), _ratio(ours.core_area_um2, kit.core_area_um2)),
            (ROW_DIE, _n(ours.die_area_um2), _n(kit.die_area_um2), _ratio(ours.die_area_um2, kit.die_area_um2)),
            (ROW_OVERFLOW, _n(ours.overflow), _n(kit.overflow), "-"),
            (ROW_ANT_GRT, _pair(ours.antenna_grt), _pair(kit.antenna_grt), "-"),
            (ROW_GRT_WS, _n(ours.grt_setup_ws_ns, "{:.3f}"), _n(kit.grt_setup_ws_ns, "{:.3f}"), "-"),
            (ROW_GRT_BEST, _n(ours.grt_best_period_ns, "{:.3f}"), _n(kit.grt_best_period_ns, "{:.3f}"),
             _ratio(ours.grt_best_period_ns, kit.grt_best_period_ns)),
            (ROW_DRT, _drc(ours), _drc(kit), "-"),
            (ROW_ANT_DRT, _pair(ours.antenna_drt), _pair(kit.antenna_drt), "-"),
            (ROW_ANT_LEF, f"{ours.antenna_lef[0]} of {ours.antenna_lef[1]}",
             f"{kit.antenna_lef[0]} of {kit.antenna_lef[1]}", "-"),
            (ROW_ROUTE_AREA, _n(ours.cell_area_um2), _n(kit.cell_area_um2), _ratio(ours.cell_area_um2, kit.cell_area_um2)),
            (ROW_WS, _n(ours.setup_ws_ns, "{:.3f}"), _n(kit.setup_ws_ns, "{:.3f}"), "-"),
            (ROW_BEST, _n(ours.best_period_ns, "{:.3f}"), _n(kit.best_period_ns, "{:.3f}"),
             _ratio(ours.best_period_ns, kit.best_period_ns))]
    assert tuple(r[0] for r in rows) == ROWS
    return [HEAD, "|---|---|---|---|"] + ["| " + " | ".join(r) + " |" for r in rows]


def _stopped(name: str, f: Figures) -> list:
    if not f.error and not f.route_stop:
        return []
    where = {"synth": "floorplan", "grt": "detailed routing", "route": "the final stage"}.get(f.target, "synthesis")
    out = [f"The flow on {name} stopped in {where} (the last stage that ended: {f.target or 'none'})."]
    if f.route_stop:
        out[-1] += f" The detailed router: {f.route_stop}."
    return out + [""]


def markdown(ours: Figures, kit: Figures, signed: dict = None, total: dict = None) -> str:
    b = BIGBLOCK
    lines = ["# The big block, cr_engine, on our platform and on the kit's (generated by `make bigblock`; do not edit)",
             "",
             "RTL: flow/bigblock/cr_engine.v. Configs: flow/bigblock/config.mk (ours), flow/bigblock_kit/config.mk "
             f"(the kit's ORFS platform): the same RTL and SDC (flow/bigblock/constraint.sdc, a relaxed "
             f"{ours.period_ns:g} ns clock), the same core utilisation and placement density. A best closing period "
             "is the clock period minus the worst setup slack at typ, from this one run at the relaxed period (not "
             "a sweep of periods); after global routing with the router's parasitics, after routing with the "
             "extracted SPEF. Standard-cell area after global routing is every instance the flow has then (its "
             "last repair done, fill cells still to come): the cells detailed routing keeps.",
             "",
             f"Spec minimums (clusterring/tech/spec.py BIGBLOCK): at least {b.min_cells} cells after synthesis, "
             f"at least {b.min_flop_share:.0%} of them flip-flops. Cells: every instance of the synthesised "
             "netlist (1_2_yosys.v), nothing left out; flip-flops: the cells of the platform's Liberty with an ff group.",
             ""]
    lines += table(ours, kit)
    lines += [""] + _stopped("our platform", ours) + _stopped("the kit's platform", kit)
    lines += ["Antenna figures are the flow's check_antennas after its repair; a signal pin without "
              "ANTENNAGATEAREA / ANTENNADIFFAREA in the cell LEF gives that check nothing to weigh, so on a LEF "
              "without antenna data its 0 is no measurement.", ""]
    if signed:
        drc = signed.get("drc", {})
        lvs = signed.get("lvs_circuits", {})
        match = bool(lvs) and not signed.get("lvs_problems") and all(v == "Match" for v in lvs.values())
        lines += ["Sign-off of our routed block (clusterring/flow/signoff.py):", "",
                  f"- kit DRC, run_drc.py --no_density: {sum(drc.values())} markers"
                  + (": " + ", ".join(f"{r} x{n}" for r, n in sorted(drc.items())) if drc else "")
                  + f" ({signed.get('drc_s', 0):.0f} s)",
                  f"- kit LVS, run_lvs.py deep: {'match' if match else 'MISMATCH'} "
                  f"({len(lvs)} circuits, {len(signed.get('lvs_problems', []))} problems, {signed.get('lvs_s', 0):.0f} s)",
                  f"- masters that are not ours: {', '.join(signed.get('foreign', []) + signed.get('gds_foreign', [])) or 'none'}",
                  f"- taps: {signed.get('taps', 0)}, farthest transistor from a tie {signed.get('tap_worst_um', 0):.2f} um "
                  f"(LU.a / LU.b: 20 um)", ""]
    else:
        lines += ["Sign-off of our routed block (kit DRC and LVS of the merged GDS): not run, the flow on our "
                  "platform did not reach the merged GDS.", ""]
    groups = [g for g, _ in STEPS]
    lines += [f"Stage times (s, the flow's own per-step wall times; ORFS with NUM_CORES = {ours.cores} on ours, "
              f"{kit.cores} on the kit's):", "",
              "| stage | clusterring | ihp-sg13g2 (kit) |", "|---|---|---|"]
    lines += [f"| {g} | {ours.stage_s.get(g, 0):.0f} | {kit.stage_s.get(g, 0):.0f} |" for g in groups]
    lines += [f"| whole flow (make) | {ours.flow_s:.0f} | {kit.flow_s:.0f} |", ""]
    lines += ["Cells after synthesis, by master:", "",
              "clusterring: " + ", ".join(f"{m} {n}" for m, n in ours.masters.items()), "",
              "ihp-sg13g2: " + ", ".join(f"{m} {n}" for m, n in kit.masters.items()), ""]
    if total:
        lines += [f"The whole run (both platforms' flows and our sign-off) took {total['seconds'] / 60:.1f} min "
                  f"on {total['cpus']} CPUs."
                  + (f" The machine's 5-minute load average (its {total['machine_cpus']} CPUs, other jobs "
                     f"included) was {total['load'][0]:.1f} at the start and {total['load'][1]:.1f} at the end."
                     if "load" in total else ""), ""]
    lines += ["Times are wall times on a machine that may run other jobs beside the flow: upper bounds of "
              "the flow's own.", ""]
    return "\n".join(lines)


def read_report(text: str) -> dict:
    """label -> (ours, kit, ratio) strings of the committed report's table."""
    body = text.split(HEAD, 1)[1].split("\n\n", 1)[0]
    out = {}
    for line in body.splitlines()[2:]:
        c = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(c) == 4:
            out[c[0]] = tuple(c[1:])
    return out


def number(s: str) -> float:
    """The first number of a table cell; NaN for '-'."""
    m = re.match(r"-?[\d.]+", s.strip())
    return float(m.group(0)) if m and s.strip() != "-" else float("nan")


# --- everything ---------------------------------------------------------------------------------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m clusterring.flow.bigblock")
    ap.add_argument("--report", action="store_true", help="only write reports/bigblock.md from the runs in build/")
    ap.add_argument("--sdc", action="store_true", help="only write flow/bigblock/constraint.sdc from the spec")
    args = ap.parse_args(argv)
    if args.sdc:
        build.atomic_text(SDC, sdc_text())
        print(f"{SDC.relative_to(build.ROOT)} from clusterring/tech/spec.py")
        return 0
    t0 = time.time()
    ok = True
    load0 = os.getloadavg()[1]
    if not args.report:
        if (SIGNOFF / "signoff.json").exists():
            (SIGNOFF / "signoff.json").unlink()       # a sign-off of an earlier run is not this run's
        print(f"ORFS on {TOP}, our platform (NUM_CORES={frun.NUM_CORES}):", flush=True)
        error = run_ours("finish", check=False)
        if error:
            print(error, flush=True)
            ok = False
        else:
            res = sign_off()
            print(res.summary(), flush=True)
            ok = res.layout_ok
        print(f"ORFS on {TOP}, the kit's platform:", flush=True)
        error = run_kit("finish", check=False)
        if error:
            print(error, flush=True)
            ok = False
        (WORK / "total.json").write_text(json.dumps({"seconds": time.time() - t0,
                                                     "cpus": len(os.sched_getaffinity(0)),
                                                     "machine_cpus": os.cpu_count(),
                                                     "load": [load0, os.getloadavg()[1]]}))
    signed = _json(SIGNOFF / "signoff.json")
    ours, kit = our_figures(), kit_figures()
    text = markdown(ours, kit, signed, _json(WORK / "total.json"))
    build.atomic_text(REPORT, text)
    print(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
