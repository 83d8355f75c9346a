"""Sign-off of the chip's GDS (build/chip/orfs/results/.../6_final.gds, seal ring merged).

- DRC: the kit's run_drc.py --no_density over the whole chip: 0 markers. Density is a
  tape-out fill step: run_drc.py --density_only is reported beside it, nothing waived.
- LVS: the kit's run_lvs.py (deep) against the CDL OpenROAD writes (write_cdl
  -include_fillers) over our tapless cells and the rings' schematic (from their block
  netlists); our cells' NW and SUB pins on VDD and VSS as in the block (flow/signoff.py).
  The kit's IO cells are black boxes down to their core-side pin (lvs_abstract.py says why).
- Contents: every ring placed once, as a macro; no master but ours, the rings, our bond
  pad and the kit's IO cells; the detailed router ended with 0 violations.
- OpenSTA at every corner of the spec with a Liberty: the divider's setup and hold with our,
  the rings' and the pads' Liberty of that corner, its clock from the fastest ring there
  (flow/sdc.py); a negative slack fails.
"""
import json
import re
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import build
from ..flow import signoff as fsign
from ..netlist.cdl import library_cdl
from ..verify import drc as kdrc, lvs as klvs
from ..tech.pdk import eda_python, klayout_tech
from ..tech.spec import CORNERS, LIBERTY_CORNERS
from ..verify.kit import run_klayout_script
from . import bondpad, flow as cflow, lvs_abstract

SIGNOFF = cflow.CHIP / "signoff"
TOP = cflow.DESIGN.name
BONDPAD = bondpad.NAME
IO_PREFIX = "sg13g2_"


@dataclass
class ChipSignoff:
    die_um: tuple = ()
    rings: int = 0
    pads: dict = field(default_factory=dict)           # master -> count (sg13g2_IOPad*)
    io_cells: int = 0                                  # pads, corners, IO fillers
    missing_rings: list = field(default_factory=list)
    foreign: list = field(default_factory=list)
    cells: int = 0                                     # our standard cells (no taps, fills)
    route_drc: int = -1
    drc: dict = field(default_factory=dict)
    drc_s: float = 0.0
    density: dict = field(default_factory=dict)        # density rule -> markers (reported only)
    density_s: float = 0.0
    lvs_circuits: int = 0
    lvs_problems: list = field(default_factory=list)
    lvs_top: str = ""
    lvs_s: float = 0.0
    sta: dict = field(default_factory=dict)
    stage_s: dict = field(default_factory=dict)

    @property
    def ok(self):
        return (not self.missing_rings and not self.foreign and self.route_drc == 0 and not self.drc
                and self.lvs_top == "Match" and not self.lvs_problems
                and set(self.sta) == set(LIBERTY_CORNERS) and all(fsign.sta_met(s) for s in self.sta.values()))

    def summary(self) -> str:
        pads = sum(self.pads.values())
        lines = [f"chip {TOP}: die {self.die_um[0]:.1f} x {self.die_um[1]:.1f} um, {self.rings} rings, "
                 f"{pads} pads ({', '.join(f'{m} x{n}' for m, n in sorted(self.pads.items()))}), "
                 f"{self.io_cells} IO cells in all, {self.cells} standard cells",
                 "  every ring placed" if not self.missing_rings else f"  MISSING: {', '.join(self.missing_rings)}"]
        if self.foreign:
            lines.append(f"  NOT OURS OR THE KIT'S IO: {', '.join(self.foreign)}")
        lines.append(f"  detailed router: {self.route_drc} violations")
        lines.append(f"  DRC (kit run_drc.py --no_density): {sum(self.drc.values())} markers, {self.drc_s:.0f} s"
                     + ("" if not self.drc else ": " + ", ".join(f"{r} x{n}" for r, n in self.drc.items())))
        if self.density or self.density_s:
            lines.append(f"  density (run_drc.py --density_only, before fill; reported, not waived): "
                         + (", ".join(f"{r} x{n}" for r, n in self.density.items()) or "clean")
                         + f", {self.density_s:.0f} s")
        lines.append(f"  LVS (kit run_lvs.py, deep): top {self.lvs_top or 'none'}, {self.lvs_circuits} circuits, "
                     f"{len(self.lvs_problems)} problems, {self.lvs_s:.0f} s")
        lines += [f"    {c}: {m}" for c, m in self.lvs_problems[:20]]
        for k, s in self.sta.items():
            lines.append(f"  STA {k}: worst setup slack {s['setup_ns']} ns, worst hold slack {s['hold_ns']} ns"
                         f" (clock {s['period_ns']:g} ns)"
                         + ("" if not s["problems"] else f"; {len(s['problems'])} warnings/errors"))
            lines += [f"    {l}" for l in s["problems"][:10]]
        lines.append("  stages: " + ", ".join(f"{k} {v:.0f} s" for k, v in self.stage_s.items()))
        return "\n".join(lines)


def ours_cdl(cells) -> str:
    """Our tapless cells and the rings (from their block netlists)."""
    return (library_cdl(cells, bulk_pins=True).rstrip() + "\n\n"
            + (cflow.CHIP / "rings.cdl").read_text().rstrip() + "\n")


def masters_cdl(cells) -> str:
    """What write_cdl needs for the pin order of every master: ours, the kit's IO CDL, an
    empty bond pad."""
    return (ours_cdl(cells) + "\n" + (cflow.CHIP / "io" / "sg13g2_io.cdl").read_text().rstrip() + "\n\n"
            + f".SUBCKT {BONDPAD} pad\n.ENDS\n")


def density(gds: Path, out: Path) -> dict:
    """run_drc.py --density_only: what a fill step must still meet (no verdict here)."""
    code = run_klayout_script([eda_python(), klayout_tech() / "drc" / "run_drc.py", f"--path={gds}",
                               f"--topcell={TOP}", f"--run_dir={out}", "--density_only",
                               f"--density_thr={kdrc.SERIAL}"], out, "run_drc.log")
    dbs = sorted(Path(out).glob("*.lyrdb"))
    return dict(kdrc.by_rule(kdrc.read_lyrdb(dbs[0]))) if dbs else {"no result database": code}


def contents(ring_names, cells, stage_s=None) -> ChipSignoff:
    """What the routed chip holds: rings, pads, IO cells, our cells; the router's verdict."""
    results = cflow.DESIGN.results()
    res = ChipSignoff(stage_s=dict(stage_s or {}))
    ours = {c.name for c in cells}
    rings = set(ring_names)
    dbu, insts = fsign.read_def(results / "6_final.def")
    die = re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", (results / "6_final.def").read_text())
    res.die_um = ((int(die.group(3)) - int(die.group(1))) / dbu, (int(die.group(4)) - int(die.group(2))) / dbu)
    masters = [p.master for p in insts]
    placed = [m for m in masters if m in rings]
    res.rings = len(placed)
    res.missing_rings = sorted(rings - set(placed)) + sorted(m for m in set(placed) if placed.count(m) > 1)
    io = [m for m in masters if m.startswith(IO_PREFIX)]
    res.io_cells = len(io)
    for m in io:
        if m.startswith("sg13g2_IOPad"):
            res.pads[m] = res.pads.get(m, 0) + 1
    res.foreign = sorted({m for m in masters if m not in ours and m not in rings
                          and not m.startswith(IO_PREFIX) and m != BONDPAD})
    res.cells = sum(1 for m in masters if m in ours and m != fsign.TAP and not m.startswith("cr_fill"))
    res.route_drc = cflow.DESIGN.route_violations()
    return res


def lvs(cells, results: Path, out: Path, edit=None):
    """Kit LVS of the chip, its IO cells black boxes (lvs_abstract.py), against the schematic
    OpenROAD writes; edit(text) may alter that schematic first (a negative test)."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    mcdl = out / "masters.cdl"
    mcdl.write_text(masters_cdl(cells))
    or_cdl = out / f"{TOP}_openroad.cdl"
    fsign.write_cdl(results / "6_final.odb", or_cdl, mcdl)
    io_cdl = (cflow.CHIP / "io" / "sg13g2_io.cdl").read_text()
    gds = out / f"{TOP}_lvs.gds"
    kept = lvs_abstract.abstract_layout(results / "6_final.gds", gds, cflow.CHIP / "io" / "sg13g2_io.lef",
                                        TOP, BONDPAD)
    text = fsign.tie_bulk(or_cdl.read_text(), ours_cdl(cells))
    if edit:
        text = edit(text)
    sch = out / f"{TOP}.cdl"
    sch.write_text(lvs_abstract.abstract_schematic(text, kept, fsign.subckt_pins(io_cdl), TOP, BONDPAD))
    return klvs.run_lvs(gds, sch, TOP, out / "lvs")


def take_lvs(res: ChipSignoff, lv):
    """The LVS verdict into the sign-off record."""
    res.lvs_circuits, res.lvs_problems, res.lvs_top = len(lv.circuits), lv.problems, lv.circuits.get(TOP, "")


def sta(results: Path) -> dict:
    """OpenSTA of the routed chip at every corner of the spec that has a Liberty, on the routed
    netlist with the antenna diodes the repair inserted (flow/signoff.py sta_netlist)."""
    SIGNOFF.mkdir(parents=True, exist_ok=True)
    v = fsign.sta_netlist(results / "6_final.odb", SIGNOFF / f"{TOP}_sta.v")
    return {k: fsign.run_sta(k, results, TOP, SIGNOFF, extra_libs(k), netlist=v) for k in LIBERTY_CORNERS}


def extra_libs(corner: str) -> list:
    """The chip's other Liberty files at a corner: the kit's IO cells, our ring macros."""
    return [cflow.CHIP / "io" / CORNERS[corner].io_liberty, cflow.CHIP / CORNERS[corner].rings_liberty]


def signoff(ring_names, stage_s=None, with_density=True) -> ChipSignoff:
    results = cflow.DESIGN.results()
    SIGNOFF.mkdir(parents=True, exist_ok=True)
    cells = build.netlists()
    res = contents(ring_names, cells, stage_s)
    gds = results / "6_final.gds"

    t = time.time()
    take_lvs(res, lvs(cells, results, SIGNOFF))
    res.lvs_s = time.time() - t

    t = time.time()
    res.drc = dict(kdrc.by_rule(kdrc.run_drc(gds, TOP, SIGNOFF / "drc")))
    res.drc_s = time.time() - t

    if with_density:
        t = time.time()
        res.density = density(gds, SIGNOFF / "density")
        res.density_s = time.time() - t

    res.sta = sta(results)
    (SIGNOFF / "signoff.json").write_text(json.dumps(asdict(res), indent=1))
    return res


# --- what each output pad carries, from the routed netlist ------------------------------------------
class PadTraceError(RuntimeError):
    pass


# the kit IO cells' core-side pins: an input pad drives p2c into the core, an output pad takes c2p
IO_OUT, IO_IN = "p2c", "c2p"


RING_OUT = "OUT"          # a ring macro's output (rings/library.py)


def pad_ratios(insts, cells, ring_names=()) -> dict:
    """Output pad port -> the selected ring's frequency over the pad's, from the routed
    netlist's structure alone (path_sim.read_verilog instances): from the pad's c2p net back
    through every buffer and inverter (one input, frequency kept) to a flip-flop's Q or Q_N;
    each such flip-flop must be a divide-by-2 stage (its D on its own Q_N) and halves the
    frequency of its CLK, which is traced the same way; the first driver that is neither (the
    ring select), or a net no cell drives (a port), is the ring. A flip-flop that is not a
    stage, a net with two drivers, a master this project does not know or a loop stops the
    trace with an error. ring_names: the ring macros' masters (their OUT drives a net)."""
    kinds = {c.name: c for c in cells}
    driver = {}
    for i in insts:
        c = kinds.get(i.master)
        outs = c.outputs if c is not None else [IO_OUT] if i.master.startswith("sg13g2_IOPad") else \
            [RING_OUT] if i.master in ring_names else None
        if outs is None:
            raise PadTraceError(f"{i.name}: master {i.master} is neither ours nor a kit IO cell")
        for p in outs:
            if p in i.pins:
                driver.setdefault(i.pins[p], []).append(i)
    out = {}
    for i in insts:
        if i.master.startswith("sg13g2_IOPad") and IO_IN in i.pins:
            if "pad" not in i.pins:
                raise PadTraceError(f"{i.name}: no pad pin")
            out[i.pins["pad"]] = 2 ** _stages(i.pins[IO_IN], driver, kinds, i.name)
    return out


def _stages(net, driver, kinds, pad) -> int:
    stages, seen = 0, set()
    while True:
        got = driver.get(net, [])
        if not got:            # a port of the module (the case's netlists): no stage beyond it
            return stages
        if len(got) > 1:
            raise PadTraceError(f"{pad}: net {net} has {len(got)} drivers")
        d = got[0]
        if d.name in seen:
            raise PadTraceError(f"{pad}: the trace comes back to {d.name}")
        seen.add(d.name)
        c = kinds.get(d.master)
        if c is not None and c.kind == "seq":
            if d.pins.get("D") is None or d.pins.get("D") != d.pins.get("Q_N"):
                raise PadTraceError(f"{pad}: {d.name} is not a divide-by-2 stage (D on {d.pins.get('D')}, "
                                    f"Q_N on {d.pins.get('Q_N')})")
            stages, net = stages + 1, d.pins["CLK"]
        elif c is not None and c.kind == "logic" and len(c.inputs) == 1:
            net = d.pins[c.inputs[0]]
        else:
            return stages


def pad_faults(insts, cells, sheet: dict, ring_names=()) -> list:
    """Each output pad whose ratio is not the sheet's (docs.sheet_ratios), and each the sheet
    names that the netlist lacks, naming the pad."""
    got = pad_ratios(insts, cells, ring_names)
    return [f"{port}: the ring / {got.get(port, 'nothing')} in the routed netlist, the sheet says / {want}"
            for port, want in sorted(sheet.items()) if got.get(port) != want] + \
        [f"{port}: the ring / {n} in the routed netlist, the sheet states no ratio" for port, n in sorted(got.items())
         if port not in sheet]
