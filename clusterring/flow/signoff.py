"""Sign-off of the routed block (build/flow/orfs/results/.../6_final.*).

- DRC: the kit's run_drc.py --no_density (extra deck on) over the merged GDS: 0 markers.
- LVS: the kit's run_lvs.py (deep) over the merged GDS against the CDL that OpenROAD writes
  (write_cdl -include_fillers -masters <tapless CDL>). Our logic cells have no ties: their
  NWell and substrate are pins NW and SUB of the cell (the form the library LVS uses), which
  OpenROAD, not knowing them from the LEF, leaves as _unconnected_<n>. The block ties every
  NWell to VDD and the substrate to VSS through cr_tap, so the schematic connects exactly
  those two pins of every instance to VDD and VSS (nothing else is changed); a tap missing or
  without its tie leaves the layout's NWell apart from VDD and fails.
- every catalogue cell is placed in the routed block, no other master is, and the merged GDS
  holds no cell but ours, the top and the flow's vias;
- the detailed router ended with 0 violations;
- tap distances: no transistor band further than 20 um (LU.a/LU.b) from a tie it is tied by;
- antennas: OpenROAD's check_antennas on the routed block, with the LEF's antenna areas and the
  kit's rules of the tech LEF: nets checked, none violating; and what the flow's repair did;
- OpenSTA at every corner of the spec that has a Liberty (tech/spec.py): our Liberty, the
  routed netlist (ORFS's, with the antenna diodes its 6_final.v leaves out), the SPEF of the corner's RC set and the corner's SDC (flow/sdc.py: its
  clock from the fastest ring at that corner, the spec's derates and limits); worst setup
  and hold slack not negative, and no warnings: a missing arc shows as an unconstrained endpoint or an unclocked
  register in check_setup. Its missing-input-delay check is left out: the ring[*] inputs only
  reach the clock's definition point (keep_clkbuf/X) through the mux and carry no data
  (the SDC declares them, and the asynchronous rst_n, false paths).

The same layout checks (contents, taps, the router's count, DRC, LVS) sign off another
routed design on our platform: signoff(design=..., platform_dir=..., out=..., sta=False,
every_cell=False) (the big block, clusterring/flow/bigblock.py, whose SDC is not the spec's
ring-clock SDC and which need not hold every library cell).
"""
import json
import re
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import build
from ..verify import drc as kdrc, lvs as klvs, sta as ksta
from ..tech.spec import CORNERS, LIBERTY_CORNERS, RC_SETS
from . import platform as plat, run as frun, sdc
from ..tech.tools import run_guarded

SIGNOFF = plat.FLOW_BUILD / "signoff"
TOP = frun.BLOCK.name
TAP = "cr_tap"
LU_UM = 20.0
BULK = {"NW": "VDD", "SUB": "VSS"}


# --- the routed block's DEF -----------------------------------------------------------------
@dataclass
class Placed:
    name: str
    master: str
    x: int        # DEF units (nm)
    y: int
    orient: str   # N, FS, ...


def read_def(path: Path):
    """(dbu per um, core-area instances, die box) from the DEF's COMPONENTS."""
    text = Path(path).read_text()
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    comp = text[text.index("\nCOMPONENTS"):text.index("END COMPONENTS")]
    out = []
    for m in re.finditer(r"-\s+(\S+)\s+(\S+)[^;]*?(?:PLACED|FIXED)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*(\w+)", comp):
        out.append(Placed(m.group(1), m.group(2), int(m.group(3)), int(m.group(4)), m.group(5)))
    return dbu, out


def lef_widths(path: Path, dbu: int) -> dict:
    text = Path(path).read_text()
    return {m.group(1): round(float(m.group(2)) * dbu)
            for m in re.finditer(r"^MACRO (\S+).*?^\s*SIZE ([\d.]+) BY", text, flags=re.M | re.S)}


def tap_distances(insts, widths, dbu) -> float:
    """Largest distance (um) from any transistor band of a placed cell to the nearest tie
    it is connected to: the p+ tie (substrate) of any cr_tap on its VSS rail, the n+ tie
    (its NWell) of any cr_tap on its VDD rail. A rail is shared by the rows on both sides,
    and the ties sit centred on the rail line (docs/template.md), so a tap in the row that
    shares the rail counts. Conservative: the whole cell width, the band's far edge from the
    rail, the tie's near edge from the rail line."""
    from ..tech.template import TEMPLATE as T
    h = T.height
    reach = {"VSS": (T.n_hi - T.tie_h // 2) / 1000, "VDD": (h - T.p_lo - T.tie_h // 2) / 1000}
    rail_taps = {}          # (rail, y of the rail line) -> [(x0, x1)]

    def rails(p):
        flipped = p.orient in ("FS", "S", "FN")   # VDD at the bottom
        lo, hi = p.y, p.y + h
        return {"VSS": hi if flipped else lo, "VDD": lo if flipped else hi}

    for p in insts:
        if p.master == TAP:
            for r, y in rails(p).items():
                rail_taps.setdefault((r, y), []).append((p.x, p.x + widths[p.master]))
    worst = 0.0
    for p in insts:
        if p.master == TAP or p.master.startswith("cr_fill"):
            continue
        a, b = p.x, p.x + widths[p.master]
        for r, y in rails(p).items():
            taps = rail_taps.get((r, y), [])
            if not taps:
                return float("inf")
            dx = min(t0 - a if b <= t0 else b - t1 if a >= t1 else 0 for t0, t1 in taps) / dbu
            worst = max(worst, (dx ** 2 + reach[r] ** 2) ** 0.5)
    return worst


def gds_foreign(gds: Path, ours: set, top: str = TOP) -> list:
    """Cells of the merged GDS that are neither ours, nor the top, nor a via the flow made."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    return sorted(c.name for c in ly.each_cell()
                  if c.name not in ours and c.name != top and not c.name.startswith("VIA_"))


# --- LVS schematic ----------------------------------------------------------------------------
def subckt_pins(cdl_text: str) -> dict:
    pins, cur = {}, None
    for line in _joined(cdl_text):
        t = line.split()
        if t and t[0].upper() == ".SUBCKT":
            pins[t[1]] = t[2:]
    return pins


def _joined(text: str):
    """CDL lines with '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def tie_bulk(top_cdl: str, masters_cdl: str) -> str:
    """The schematic for LVS: the masters, then the top written by OpenROAD with each
    instance's NW and SUB pins (left _unconnected_ by write_cdl) on VDD and VSS."""
    pins = subckt_pins(masters_cdl)
    lines = []
    for line in _joined(top_cdl):
        t = line.split()
        if t and t[0][0] in "Xx" and t[-1] in pins:
            conns, master = t[1:-1], t[-1]
            mp = pins[master]
            if len(conns) != len(mp):
                raise ValueError(f"{t[0]}: {len(conns)} connections for {master} with {len(mp)} pins")
            for i, p in enumerate(mp):
                if p in BULK:
                    if not conns[i].startswith("_unconnected_"):
                        raise ValueError(f"{t[0]}: bulk pin {p} already on {conns[i]}")
                    conns[i] = BULK[p]
            line = " ".join([t[0], *conns, master])
        lines.append(line)
    return masters_cdl.rstrip() + "\n\n" + "\n".join(lines) + "\n"


def write_cdl(odb: Path, out: Path, masters: Path):
    tcl = out.with_suffix(".tcl")
    tcl.write_text(f"read_db {odb}\nwrite_cdl -include_fillers -masters {masters} {out}\n")
    p = run_guarded(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], 600, f"write_cdl of {odb.name}",
                    capture_output=True, text=True)
    if p.returncode != 0 or not out.exists():
        raise RuntimeError(f"write_cdl failed: {p.stdout[-2000:]}{p.stderr[-2000:]}")


# --- the routed database: the netlist OpenSTA reads, and the antenna check --------------------
# ORFS's 6_final.v leaves out every physical-only master (its final_report.tcl,
# find_physical_only_masters), the antenna diodes among them, whose pins the SPEF still names:
# OpenSTA warns. The netlist for STA leaves out the same classes but keeps the diodes.
STA_NETLIST_TCL = """set remove {{}}
foreach lib [[ord::get_db] getLibs] {{
  foreach m [$lib getMasters] {{
    set type [$m getType]
    if {{$type == "CORE_ANTENNACELL"}} {{ continue }}
    foreach p {{COVER COVER_BUMP RING PAD_SPACER CORE_FEEDTHRU CORE_SPACER CORE_WELLTAP ENDCAP*}} {{
      if {{[string match $p $type]}} {{ lappend remove [$m getName]; break }}
    }}
  }}
}}
write_verilog -remove_cells $remove {verilog}
"""
ANTENNA_TCL = "read_db {odb}\n" + STA_NETLIST_TCL + "check_antennas -verbose -report_file {report}\n"


def _openroad(tcl: Path, text: str, what: str) -> str:
    tcl.write_text(text)
    p = run_guarded(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], 600, what, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"{what} failed: {(p.stdout + p.stderr)[-2000:]}")
    return p.stdout + p.stderr


def sta_netlist(odb: Path, verilog: Path) -> Path:
    """The routed netlist OpenSTA reads: ORFS's 6_final.v with the antenna diodes kept."""
    _openroad(verilog.with_suffix(".tcl"), f"read_db {odb}\n" + STA_NETLIST_TCL.format(verilog=verilog),
              f"the STA netlist of {odb.name}")
    return verilog


def netlist_and_antennas(odb: Path, verilog: Path, report: Path) -> dict:
    """From the routed database: the netlist for STA (sta_netlist), and OpenROAD's
    check_antennas over every net with its ratios written out:
    {"nets": nets checked, "net_violations", "pin_violations"}."""
    text = _openroad(report.with_suffix(".tcl"), ANTENNA_TCL.format(odb=odb, verilog=verilog, report=report),
                     f"antenna check of {odb.name}")
    if not verilog.exists() or not report.exists():
        raise RuntimeError(f"write_verilog / check_antennas wrote nothing: {text[-2000:]}")
    return antenna_counts(text, report.read_text())


def antenna_counts(log: str, report: str) -> dict:
    """A net counts as checked when the verbose report gives it a pin with area ratios: the net
    heading alone is written for every net, also when no pin has a gate area to divide by."""
    blocks = re.split(r"^Net: ", report, flags=re.M)[1:]
    nets = {b.split()[0] for b in blocks if re.search(r"^\s*Pin: .*\n(?:.*\n)*?\s*Partial area ratio:", b, re.M)}
    found = {k: re.findall(rf"\[INFO ANT-000{n}\] Found (\d+) {k} violations", log) for n, k in ((2, "net"), (1, "pin"))}
    return {"nets": len(nets),
            "net_violations": int(found["net"][-1]) if found["net"] else -1,
            "pin_violations": int(found["pin"][-1]) if found["pin"] else -1}


def flow_antennas(logs: Path) -> dict:
    """What the flow's own antenna steps did: diodes inserted and violations left after global
    and after detailed routing (ORFS metrics of 5_1_grt and 5_2_route; -1 where not reported)."""
    out = {}
    for stage, key in (("5_1_grt", "globalroute"), ("5_2_route", "detailedroute")):
        f = logs / f"{stage}.json"
        m = json.loads(f.read_text()) if f.exists() else {}
        out[stage] = {k: m.get(f"{key}__antenna{s}", -1) for k, s in
                      (("diodes", "_diodes_count"), ("net_violations", "__violating__nets"),
                       ("pin_violations", "__violating__pins"))}
    return out


# --- STA --------------------------------------------------------------------------------------
STA_SCRIPT = """# {top} at {corner}: written by clusterring/flow/signoff.py from tech/spec.py
{read_libs}
read_verilog {v}
link_design {top}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap}} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {{slew cap}} -digits 3
puts "WORST_SETUP [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "WORST_HOLD [sta::format_time [sta::worst_slack_cmd min] 3]"
report_tns
check_setup -verbose -no_clock -unconstrained_endpoints -loops -generated_clocks -multiple_clock
"""


def spef_for(results: Path, corner: str) -> Path:
    """The SPEF of the RC set the corner is timed with (tech/spec.py pairs each corner with
    one; the kit has one OpenRCX rule set, which ORFS extracts 6_final.spef with)."""
    return results / RC_SETS[CORNERS[corner].rc].spef


def sta_script(corner: str, results: Path, top: str, sdc_path: Path, extra_libs=(), netlist: Path = None) -> str:
    """The OpenSTA script of one corner: our Liberty of that corner (and, for the chip, its
    pads' and ring macros' of the same corner), the corner's SDC and its RC set's SPEF; the
    routed netlist (ORFS's 6_final.v unless another is given)."""
    libs = (plat.PLATFORM_DIR / "lib" / CORNERS[corner].liberty, *extra_libs)
    return STA_SCRIPT.format(corner=corner, read_libs="\n".join(f"read_liberty {f}" for f in libs),
                             v=netlist or results / "6_final.v", top=top, sdc=sdc_path,
                             spef=spef_for(results, corner))


def run_sta(corner: str, results: Path, top: str = TOP, out_dir: Path = SIGNOFF, extra_libs=(),
            netlist: Path = None) -> dict:
    """OpenSTA on the routed netlist at one corner of the spec."""
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"sta_{corner}.log"
    sdc_path = out_dir / f"constraint_{corner}.sdc"
    sdc_path.write_text(sdc.sdc(top, corner))
    tcl = out.with_suffix(".tcl")
    tcl.write_text(sta_script(corner, results, top, sdc_path, extra_libs, netlist))
    p = run_guarded(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], 600, f"OpenSTA of {top} ({corner})",
                    capture_output=True, text=True)
    text = p.stdout + p.stderr
    out.write_text(text)
    setup = re.search(r"WORST_SETUP\s+(-?[\d.]+)", text)
    hold = re.search(r"WORST_HOLD\s+(-?[\d.]+)", text)
    ends = re.findall(r"^Startpoint: (.+)\nEndpoint: (.+)$", text, flags=re.M)
    return {"setup_ns": float(setup.group(1)) if setup else None, "hold_ns": float(hold.group(1)) if hold else None,
            "setup_path": " -> ".join(ends[0]) if ends else None,
            "hold_path": " -> ".join(ends[1]) if len(ends) > 1 else None,
            "problems": ksta.problems(text) + ([f"sta exit {p.returncode}"] if p.returncode else []),
            "period_ns": CORNERS[corner].clock_period_ns, "log": str(out)}


def antenna_clean(a: dict) -> bool:
    """Nets were checked (the LEF's antenna areas reached OpenROAD) and none violates."""
    return a.get("nets", 0) > 0 and a.get("net_violations") == 0 and a.get("pin_violations") == 0


def sta_met(s: dict) -> bool:
    """A corner's timing holds: both slacks read and not negative, no warning."""
    return (not s["problems"] and s["setup_ns"] is not None and s["hold_ns"] is not None
            and s["setup_ns"] >= 0 and s["hold_ns"] >= 0)


# --- everything ---------------------------------------------------------------------------------
@dataclass
class Signoff:
    top: str = TOP
    every_cell: bool = True                           # the design is to hold every library cell
    stage_s: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)        # master -> instances
    missing: list = field(default_factory=list)       # catalogue cells not in the block
    foreign: list = field(default_factory=list)       # masters that are not ours
    gds_foreign: list = field(default_factory=list)   # GDS cells other than ours, the top, the flow's vias
    cells: int = 0                                    # instances without fill and tap
    taps: int = 0
    fills: int = 0
    utilisation: float = 0.0                          # (cells + taps) area / row area
    tap_worst_um: float = 0.0
    route_drc: int = -1                               # the detailed router's final violation count
    drc: dict = field(default_factory=dict)           # rule -> markers
    drc_s: float = 0.0
    lvs_circuits: dict = field(default_factory=dict)
    lvs_problems: list = field(default_factory=list)
    lvs_s: float = 0.0
    sta: dict = field(default_factory=dict)
    sta_s: float = 0.0
    antenna: dict = field(default_factory=dict)       # check_antennas on the routed block (netlist_and_antennas)
    antenna_flow: dict = field(default_factory=dict)  # the flow's repair: diodes, violations left (flow_antennas)

    @property
    def layout_ok(self):
        """Everything but the library's full set and the timing: only our cells, the router
        clean, kit DRC clean, taps within reach, kit LVS matching, antennas checked and clean."""
        return bool(not self.foreign and not self.gds_foreign and self.route_drc == 0 and not self.drc
                    and self.tap_worst_um <= LU_UM and self.lvs_circuits and not self.lvs_problems
                    and all(v == "Match" for v in self.lvs_circuits.values()) and antenna_clean(self.antenna))

    @property
    def ok(self):
        return (self.layout_ok and not self.missing
                and set(self.sta) == set(LIBERTY_CORNERS) and all(sta_met(s) for s in self.sta.values()))

    def summary(self) -> str:
        lines = [f"block {self.top}: {self.cells} cells + {self.taps} taps + {self.fills} fills, "
                 f"utilisation {self.utilisation:.1%}, farthest cell from a tap {self.tap_worst_um:.2f} um",
                 "  every library cell placed" if not self.missing else
                 f"  MISSING: {', '.join(self.missing)}" if self.every_cell else
                 f"  library cells it does not use: {', '.join(self.missing)}"]
        if self.foreign or self.gds_foreign:
            lines.append(f"  NOT OURS: {', '.join(self.foreign + self.gds_foreign)}")
        lines.append(f"  detailed router: {self.route_drc} violations")
        lines.append(f"  DRC (kit run_drc.py --no_density): {sum(self.drc.values())} markers, {self.drc_s:.0f} s"
                     + ("" if not self.drc else ": " + ", ".join(f"{r} x{n}" for r, n in self.drc.items())))
        verdict = "match" if self.lvs_circuits and not self.lvs_problems and all(
            v == "Match" for v in self.lvs_circuits.values()) else "MISMATCH"
        lines.append(f"  LVS (kit run_lvs.py, deep): {verdict} ({len(self.lvs_circuits)} circuits), {self.lvs_s:.0f} s")
        lines += [f"    {c}: {m}" for c, m in self.lvs_problems[:20]]
        for k, s in self.sta.items():
            lines.append(f"  STA {k}: worst setup slack {s['setup_ns']} ns ({s['setup_path']}), "
                         f"worst hold slack {s['hold_ns']} ns ({s['hold_path']})"
                         + ("" if not s["problems"] else f"; {len(s['problems'])} warnings/errors"))
            lines += [f"    {l}" for l in s["problems"][:10]]
        a = self.antenna
        lines.append(f"  antennas (check_antennas): {a.get('nets', 0)} nets checked, {a.get('net_violations')} net and "
                     f"{a.get('pin_violations')} pin violations; repair: " + ", ".join(
                         f"{k} {v['diodes']} diodes, {v['net_violations']} nets left" for k, v in self.antenna_flow.items()))
        lines.append("  stages: " + ", ".join(f"{k} {v:.0f} s" for k, v in self.stage_s.items()))
        return "\n".join(lines)


def signoff(stage_s=None, design: frun.Design = frun.BLOCK, platform_dir: Path = plat.PLATFORM_DIR,
            out: Path = SIGNOFF, sta: bool = True, every_cell: bool = True) -> Signoff:
    """The routed design's sign-off (the block, cr_readout, unless said): contents, taps, the
    router's count, kit DRC and LVS, and with sta OpenSTA at every corner of the spec with
    the spec's SDC. Writes out/signoff.json."""
    results = design.results()
    top = design.name
    out.mkdir(parents=True, exist_ok=True)
    res = Signoff(top=top, every_cell=every_cell, stage_s=dict(stage_s or {}))
    cells = build.netlists()

    # cells in the block
    dbu, insts = read_def(results / "6_final.def")
    widths = lef_widths(platform_dir / "lef" / "clusterring.lef", dbu)
    for p in insts:
        res.counts[p.master] = res.counts.get(p.master, 0) + 1
    res.missing = sorted({c.name for c in cells} - set(res.counts))
    res.foreign = sorted(set(res.counts) - {c.name for c in cells})
    res.taps = res.counts.get(TAP, 0)
    res.fills = sum(n for m, n in res.counts.items() if m.startswith("cr_fill"))
    res.cells = len(insts) - res.taps - res.fills
    rows = sum(int(n) * int(step) for n, step in re.findall(
        r"^ROW \S+ \S+ -?\d+ -?\d+ \w+ DO (\d+) BY 1 STEP (\d+) 0", (results / "6_final.def").read_text(), flags=re.M))
    used = sum(widths[p.master] for p in insts if not p.master.startswith("cr_fill"))
    res.utilisation = used / rows
    res.tap_worst_um = tap_distances(insts, widths, dbu)

    res.route_drc = design.route_violations()

    gds = results / "6_final.gds"
    res.gds_foreign = gds_foreign(gds, {c.name for c in cells}, top)
    masters = platform_dir / "cdl" / "clusterring.cdl"

    def drc():
        t = time.time()
        markers = kdrc.run_drc(gds, top, out / "drc")
        return dict(kdrc.by_rule(markers)), time.time() - t

    def lvs():
        t = time.time()
        or_cdl = out / f"{top}_openroad.cdl"
        write_cdl(results / "6_final.odb", or_cdl, masters)
        sch = out / f"{top}.cdl"
        sch.write_text(tie_bulk(or_cdl.read_text(), masters.read_text()))
        lv = klvs.run_lvs(gds, sch, top, out / "lvs")
        return lv, time.time() - t

    # DRC (about a minute, one thread) and LVS side by side
    import concurrent.futures as cf
    with cf.ThreadPoolExecutor(2) as ex:
        fd, fl = ex.submit(drc), ex.submit(lvs)
        res.drc, res.drc_s = fd.result()
        lv, res.lvs_s = fl.result()
    res.lvs_circuits, res.lvs_problems = lv.circuits, lv.problems

    sta_v = out / f"{top}_sta.v"
    res.antenna = netlist_and_antennas(results / "6_final.odb", sta_v, out / "antennas.rpt")
    res.antenna_flow = flow_antennas(design.logs())
    if sta:
        t = time.time()
        for corner in LIBERTY_CORNERS:
            res.sta[corner] = run_sta(corner, results, top, out, netlist=sta_v)
        res.sta_s = time.time() - t
    (out / "signoff.json").write_text(json.dumps(asdict(res), indent=1))
    return res
