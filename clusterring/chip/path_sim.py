"""The selected path of the routed chip in ngspice: ring -> mux -> first divider stages.

What is simulated, at a corner (the fast one for the issue's check):
- the ring: its flat R+C Magic extraction (the macro as placed);
- every cell of the routed netlist (6_final.v) that the running ring's edge reaches, up to
  the first DIV_STAGES flip-flops: the mux cells, the buffers the flow put on the way, the
  clock buffer, the flip-flops; each as its own Magic R+C extraction;
- each of their nets loaded with the capacitance OpenRCX extracted for it in the routed chip
  (6_final.spef, wire only) plus the input capacitance (our Liberty, the pads') of every
  cell on it that is not simulated;
- the other inputs of those cells held at the values the chip gives them with this ring
  addressed (a three-valued evaluation of the routed netlist with our cells' Verilog truth
  tables: the stopped rings rest with OUT high, the running one is unknown).
Routed wire resistance is left out (lumped C); the cells and the ring carry their own R.

From the waveforms: the ring's frequency at its OUT, and every flip-flop's Q frequency,
which must be the ring's divided by 2, 4, 8, ...
"""
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..characterise import bench
from ..characterise.ring_bench import EN_AT, check_bulks, crossings
from ..tech.spec import CORNERS
from ..characterise.spice import log_path, ngspice, run_folder
from ..extract.subckt import read as read_subckt
from ..rings.spec import STAGES

DIV_STAGES = 4
FLOP = "cr_dfrbp_1"
RESET_NS = 0.3          # RESET_B low from the start to here, then high


# --- the routed netlist ---------------------------------------------------------------------
@dataclass
class Inst:
    master: str
    name: str
    pins: dict          # pin -> net


def _net(s: str) -> str:
    s = s.strip()
    return s[1:].strip() if s.startswith("\\") else s


def read_verilog(path: Path) -> list:
    """Instances of a flat structural netlist (ORFS's 6_final.v)."""
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    body = text[text.index(");", text.index("module")) + 2:]
    out = []
    for m in re.finditer(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\);", body, flags=re.M | re.S):
        master, name, conns = m.groups()
        if master in ("wire", "input", "output", "inout", "assign"):
            continue
        pins = {p: _net(n) for p, n in re.findall(r"\.(\w+)\s*\(\s*(\\?[^()]*?)\s*\)", conns)}
        out.append(Inst(master, _net(name), pins))
    return out


def spef_caps(path: Path) -> dict:
    """net -> total capacitance (pF) from the SPEF's *D_NET lines."""
    text = Path(path).read_text()
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", text[:text.index("*D_NET")], flags=re.M))
    out = {}
    for key, cap in re.findall(r"^\*D_NET\s+(\S+)\s+([\d.eE+-]+)", text, flags=re.M):
        out[names.get(key, key).replace("\\", "")] = float(cap)
    return out


# --- static values with one ring running --------------------------------------------------------
X = None


def evaluate(insts, truth: dict, inputs: dict, outputs: dict, fixed: dict) -> dict:
    """net -> 0, 1 or X (None) by repeated evaluation from `fixed` (net -> value). truth:
    cell -> {input bits: {output: value}}; inputs / outputs: cell -> its pins, in the truth
    table's order. A cell's output is known when every completion of its unknown inputs
    gives the same value."""
    val = dict(fixed)
    comb = [i for i in insts if i.master in truth]
    changed = True
    while changed:
        changed = False
        for i in comb:
            known = [val.get(i.pins[p], "?") for p in inputs[i.master]]
            if "?" in known:
                continue
            for o in outputs[i.master]:
                if o not in i.pins or i.pins[o] in val:
                    continue
                seen = {truth[i.master][bits][o] for bits in itertools.product(
                    *[(0, 1) if v is X else (v,) for v in known])}
                val[i.pins[o]] = seen.pop() if len(seen) == 1 else X
                changed = True
    return val


@dataclass
class Path_:
    ring_inst: str
    ring_master: str
    cells: list = field(default_factory=list)     # Inst, in the bench
    nets: dict = field(default_factory=dict)      # net -> node name
    held: dict = field(default_factory=dict)      # net -> 0/1 (side inputs)
    flops: list = field(default_factory=list)     # flip-flop instance names, first stage first
    moving: set = field(default_factory=set)      # nets the running ring's edge reaches


def trace(insts, cells, truth, address: int, ring_prefix="ring_", en_net="en", addr_nets=None,
          reset_net="rst_n", clk_pin="CLK") -> Path_:
    """The bench's part of the routed netlist with ring `address` running."""
    cmap = {c.name: c for c in cells}
    inputs = {c.name: list(c.inputs) for c in cells}
    outputs = {c.name: list(c.outputs) for c in cells}
    rings = sorted((i for i in insts if i.master.startswith(ring_prefix)), key=lambda i: i.name)
    sel = rings[address]
    fixed = {i.pins["OUT"]: (X if i is sel else 1) for i in rings}   # a stopped ring rests with OUT high
    for k, net in enumerate(addr_nets):
        fixed[net] = (address >> k) & 1
    fixed[en_net] = 1
    for i in insts:                      # ties, and flip-flop outputs (state: unknown)
        c = cmap.get(i.master)
        if c is not None and c.kind == "tie":
            fixed[i.pins[c.outputs[0]]] = c.tie_value
        elif c is not None and c.kind == "seq":
            for o in c.outputs:
                if o in i.pins:
                    fixed[i.pins[o]] = X
    val = evaluate(insts, truth, inputs, outputs, fixed)
    if val.get(sel.pins["EN"]) != 1:
        raise ValueError(f"address {address}: {sel.name}'s EN is {val.get(sel.pins['EN'])}, not 1")
    others = [i.name for i in rings if i is not sel and val.get(i.pins["EN"]) != 0]
    if others:
        raise ValueError(f"address {address}: rings {others[:5]} are not held stopped")
    # walk the moving edge forward from the ring: cells with a moving input join the bench,
    # their moving outputs carry it on; flip-flops only up to DIV_STAGES along the clock chain
    path = Path_(sel.name, sel.master)
    moving = path.moving
    moving.add(sel.pins["OUT"])
    by_net = {}
    for i in insts:
        if i.master in cmap and cmap[i.master].devices:
            for p, n in i.pins.items():
                if p in cmap[i.master].inputs:
                    by_net.setdefault(n, []).append(i)
    frontier = [sel.pins["OUT"]]
    while frontier:
        net = frontier.pop()
        for i in by_net.get(net, []):
            if i in path.cells:
                continue
            c = cmap[i.master]
            if c.kind == "seq":
                if i.pins.get(clk_pin) != net or len(path.flops) >= DIV_STAGES:
                    continue
                path.flops.append(i.name)
                new = [i.pins[o] for o in c.outputs if o in i.pins]
            else:
                new = [i.pins[o] for o in c.outputs if o in i.pins and val.get(i.pins[o], "?") is X]
            path.cells.append(i)
            for n in new:
                if n not in moving:
                    moving.add(n)
                    frontier.append(n)
    if len(path.flops) < DIV_STAGES:
        raise ValueError(f"address {address}: the ring's edge reaches {len(path.flops)} flip-flops, "
                         f"not {DIV_STAGES}")
    for i in path.cells:
        for p, n in i.pins.items():
            if n in moving or p in cmap[i.master].outputs:
                continue
            if n == reset_net:
                continue
            if val.get(n) not in (0, 1):
                raise ValueError(f"{i.name}.{p} on {n}: neither moving nor held ({val.get(n)})")
            path.held[n] = val[n]
    return path


# --- the bench ------------------------------------------------------------------------------
def _node(net: str) -> str:
    return "n_" + re.sub(r"[^\w]", "_", net)


def pin_caps(lib_texts) -> dict:
    """(cell, pin) -> capacitance (pF) from Liberty texts (first definition wins)."""
    out = {}
    for text in lib_texts:
        for cm in re.finditer(r"\n\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text):
            cell = cm.group(1)
            end = text.find("\n  cell", cm.end())
            block = text[cm.end(): end if end > 0 else len(text)]
            for pm in re.finditer(r"pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{([^{}]*?(?:\{[^{}]*\}[^{}]*?)*?)\bcapacitance\s*:\s*([\d.eE+-]+)",
                                  block, flags=re.S):
                out.setdefault((cell, pm.group(1)), float(pm.group(3)))
    return out


def deck(path: Path_, insts, netlists: dict, ring_netlist: Path, caps: dict, pins: dict,
         corner: str, t_stop: float, t_max: float, data: str) -> str:
    """netlists: cell -> its extracted R+C netlist; caps: net -> SPEF wire pF; pins: (cell,
    pin) -> input pF of cells that stay out of the bench."""
    vdd = CORNERS[corner].vdd
    lines = [bench.header(corner, f"chip path from {path.ring_inst} ({path.ring_master})"),
             ".option rshunt=1e12"]
    subs = {}
    for f in sorted({netlists[i.master] for i in path.cells} | {ring_netlist}):
        lines.append(f".include {Path(f).resolve()}")
    ring = read_subckt(ring_netlist)
    check_bulks(ring, ring_netlist)
    out_net = next(n for n in path.moving if any(i.pins.get("OUT") == n for i in insts
                                                    if i.name == path.ring_inst))
    ring_nodes = {"EN": "en", "OUT": _node(out_net), "VDD": "vdd", "VSS": "vss"}
    lines.append(f"Ven en 0 PWL(0 0 {EN_AT}n 0 {EN_AT + 0.02}n {vdd})")
    lines.append(f"Xring {' '.join(ring_nodes[p] for p in ring.ports)} {ring.name}")
    lines.append(f"Vrst rst 0 PWL(0 0 {RESET_NS}n 0 {RESET_NS + 0.02}n {vdd})")
    held = {n: ("vdd" if v else "vss") for n, v in path.held.items()}
    in_bench = {i.name for i in path.cells}
    for i in path.cells:
        sc = subs.setdefault(i.master, bench.load(netlists[i.master]))
        nets = {}
        for p in sc.ports:
            if p in i.pins:
                n = i.pins[p]
                nets[p] = held.get(n) or ("rst" if n == "rst_n" else _node(n))
            elif p not in ("VDD", "VSS", "NW", "sub"):
                nets[p] = f"open_{i.name}_{p}"
        lines.append(bench.instance(sc, re.sub(r"[^\w]", "_", i.name), nets))
    # every moving net: its routed wire and the inputs on it that the bench leaves out
    for n in sorted(path.moving):
        load = caps.get(n, 0.0)
        for i in insts:
            if i.name in in_bench or i.name == path.ring_inst:
                continue
            for p, m in i.pins.items():
                if m == n:
                    load += pins.get((i.master, p), 0.0)
        if load > 0:
            lines.append(f"C_{_node(n)} {_node(n)} 0 {load * 1e3:.5g}f")
    probes = [_node(out_net)] + [_node(next(i.pins["Q"] for i in path.cells if i.name == f)) for f in path.flops]
    # the ring's resting state as the operating point's hint
    high = [True]
    for _ in range(STAGES):
        high.append(not high[-1])
    lines.append(".nodeset " + " ".join(f"v(xring.n{k})={vdd if h else 0}" for k, h in enumerate(high)))
    lines += [f".tran {t_max / 4:.4g}n {t_stop:.4g}n 0 {t_max:.4g}n", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=7", "run",
              f"wrdata {data} " + " ".join(f"v({p})" for p in probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class PathResult:
    ring: str
    corner: str
    ring_ghz: float
    q_ghz: list              # frequency of each flip-flop's Q, first stage first
    ratios: list             # ring / Q: 2, 4, 8, ...
    swing: tuple             # (min, max) of the last Q, V


def frequency(t, v, level, t_from):
    rises = [x for x, d in crossings(t, v, level) if d > 0 and x >= t_from]
    if len(rises) < 2:
        return 0.0, len(rises)
    return (len(rises) - 1) / (rises[-1] - rises[0]), len(rises)


def measure(data: Path, path: Path_, corner: str, t_from: float) -> PathResult:
    vdd = CORNERS[corner].vdd
    a = np.loadtxt(data, skiprows=1)
    t = a[:, 0] * 1e9
    f_ring, _ = frequency(t, a[:, 1], vdd / 2, t_from)
    qs = [frequency(t, a[:, 2 + k], vdd / 2, t_from)[0] for k in range(len(path.flops))]
    ratios = [f_ring / q if q else float("inf") for q in qs]
    last = a[t >= t_from, 1 + len(path.flops)]
    return PathResult(path.ring_master, corner, f_ring, qs, ratios, (float(last.min()), float(last.max())))


def simulate(path: Path_, insts, netlists, ring_netlist, caps, pins, corner, ring_ghz_guess, run_dir: Path,
             name="path") -> PathResult:
    """Long enough for four periods of the last stage after the reset; a time step of 1/40
    of the ring's period."""
    period = 1.0 / ring_ghz_guess
    settle = RESET_NS + 2 * period
    t_stop = settle + (2 ** len(path.flops)) * 4 * period
    data = f"{name}.dat"
    ngspice(deck(path, insts, netlists, ring_netlist, caps, pins, corner, t_stop, period / 40, data),
            run_dir, name, timeout=3600)
    out = run_folder(run_dir, name) / data
    if not out.exists():
        raise RuntimeError(f"ngspice wrote no data; see {log_path(run_dir, name)}")
    return measure(out, path, corner, settle)


# --- the whole check ------------------------------------------------------------------------------
def fastest_path(cells, ring_list, truth, results: Path, chip_gds: Path, io_lib: Path, run_dir: Path,
                 corner="fast") -> tuple:
    """(address, PathResult, GHz alone, Path_): the fastest ring at `corner` (rings/measure.py's
    search among the rings our Liberty predicts fastest, extracted from the chip's ring GDS)
    selected in the routed chip and simulated to the divider."""
    from .. import build
    from ..rings import measure
    from .design import ADDR_BITS
    run_dir = Path(run_dir)
    pred = measure.predicted(ring_list, "typ")
    picks = sorted(ring_list, key=lambda r: pred[r.name])[:3]
    ring_netlists = measure.extract(picks, chip_gds, run_dir / "rings")
    name, ghz = measure.fastest(picks, ring_netlists, corner, run_dir / "fastest")
    address = [r.name for r in ring_list].index(name)
    insts = read_verilog(results / "6_final.v")
    path = trace(insts, cells, truth, address, addr_nets=[f"addr[{k}]" for k in range(ADDR_BITS)])
    used = sorted({i.master for i in path.cells})
    lib = build.extract([c for c in cells if c.name in used], gds=chip_gds, out=run_dir / "cells")
    views = [(build.VIEWS / CORNERS["typ"].liberty).read_text(), Path(io_lib).read_text()]
    res = simulate(path, insts, lib, ring_netlists[name], spef_caps(results / "6_final.spef"), pin_caps(views),
                   corner, ghz, run_dir / "sim")
    return address, res, ghz, path
