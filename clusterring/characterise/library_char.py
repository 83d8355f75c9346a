"""Characterising the whole library at one corner: arcs, pin capacitances, leakage.

Work is cut into independent ngspice runs spread over the CPUs: first the slowest
input slew of every arc (it sizes the windows and steps of the others) and the static
decks, then every remaining deck of every arc. A flip-flop's work (flipflop.jobs) goes
into the same pool, first: its constraint searches are the longest chains of decks.
"""
import concurrent.futures as cf
from dataclasses import dataclass, field
from pathlib import Path

from ..tech.template import TEMPLATE
from . import flipflop, nldm
from .arcs import arcs as cell_arcs
from .bench import load
from .spice import jobs


@dataclass
class CellChar:
    cell: object
    area: float
    drive: int
    arcs: list = field(default_factory=list)         # [(Arc, ArcTables)]
    caps: dict = field(default_factory=dict)         # pin -> (rise pF, fall pF)
    leakage: dict = field(default_factory=dict)      # input bits -> pW (a flop: (D, CLK, RESET_B, Q))
    seq: object = None                               # a flip-flop's flipflop.FlopChar


def drive_of(cell) -> int:
    tail = cell.name.rsplit("_", 1)[-1]
    return int(tail) if tail.isdigit() and cell.kind == "logic" else 1


def characterise(cells, widths: dict, netlists: dict, tables: dict, corner: str, run_dir: Path) -> dict:
    run_dir = Path(run_dir)
    out, subs = {}, {}
    for c in cells:
        out[c.name] = CellChar(c, widths[c.name] * TEMPLATE.height / 1e6, drive_of(c))
        if c.devices:
            subs[c.name] = load(netlists[c.name])
    last = len(nldm.SLEWS) - 1
    flops = [c for c in cells if c.name in subs and c.kind == "seq"]
    arcs = {c.name: cell_arcs(c, tables.get(c.name, {})) for c in cells if c.name in subs and c.kind != "seq"}
    with cf.ThreadPoolExecutor(jobs()) as ex:
        # flip-flops first: their searches are the longest chains of decks
        seq = {c.name: [(k, ex.submit(f, *a)) for k, f, a in flipflop.jobs(c, netlists[c.name], corner, run_dir)]
               for c in flops}
        first = {n: [(i, g, st, ex.submit(nldm.characterise_rows, subs[n], a, corner, out[n].drive, i, run_dir,
                                          g, w, st)) for i, g, w, st in nldm.first_jobs(corner)]
                 for n, a in arcs.items() if a}
        static = []
        for c in cells:
            if c.kind == "antenna":     # the diode's pin: a capacitance, no arc
                static.append((c.name, "caps", ex.submit(nldm.diode_pin_caps, load(netlists[c.name]), c,
                                                         corner, run_dir)))
            if c.name in arcs:
                t = tables.get(c.name, {})
                static.append((c.name, "leakage", ex.submit(nldm.leakage, subs[c.name], c, t, corner, run_dir)))
                if arcs[c.name]:
                    static.append((c.name, "caps", ex.submit(nldm.pin_caps, subs[c.name], c,
                                                             arcs[c.name], corner, run_dir)))
        parts = {}
        for n, decks in first.items():
            got = [(i, g, st, f.result()) for i, g, st, f in decks]
            redo = nldm.jobs(got)
            parts[n] = {i: [] for i in range(last + 1)}
            for i, rows in nldm.kept(got, redo).items():
                parts[n][i] += rows
            for i, g, w, st in redo:
                parts[n][i].append(ex.submit(nldm.characterise_rows, subs[n], arcs[n], corner, out[n].drive,
                                             i, run_dir, g, w, st))
        for n, p in parts.items():
            done = {i: [d.result() if isinstance(d, cf.Future) else d for d in decks] for i, decks in p.items()}
            out[n].arcs = list(zip(arcs[n], nldm.assemble(done, len(arcs[n]))))
        for name, kind, fut in static:
            setattr(out[name], kind, fut.result())
        for n, work in seq.items():
            out[n].seq, out[n].caps, out[n].leakage = flipflop.assemble({k: f.result() for k, f in work})
    return out
