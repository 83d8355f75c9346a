"""Rings from layout to numbers: lay out (in parallel), write the GDS, extract flat with
Magic (R and C), simulate every ring at a corner in parallel ngspice runs.

One measurement of our rings (report_run) for two uses: `make report` (with the kit's
comparison rings) and the CI check, which takes the same run to see every ring oscillate
inside the band its cells' Liberty sets and to compare every figure with the committed
report.
"""
import concurrent.futures as cf
import os
from dataclasses import dataclass
from pathlib import Path

from .. import build
from ..characterise import ring_bench
from ..characterise.spice import jobs as ngspice_jobs
from ..extract.magic import extract_flat, reduce_resistors
from ..tech.spec import CORNERS, GATES
from ..views.liberty import lib_name
from . import kit, library
from .predict import Predictor
from .spec import STAGES
from ..layout.gds import writer as gds_writer

RINGS = build.BUILD / "rings"
BAND = GATES.ring_band       # measured / Liberty-predicted period (the spec says why)
SWING = GATES.ring_swing     # of VDD: the ring's node must pass below the first, above the second
R_MIN = 10.0          # ohm: smaller extracted resistors are shorted (changes periods < 0.5 %)
REPORT = dict(periods=2, steps=8)     # within 0.5 % of 16 steps and every resistor
WINDOW = 1.3          # a ring's first window: this times its expected period (then doubled as needed)


def workers() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def build_rings(cells, lays, tables, only=None, gds: Path = library.RING_GDS):
    """Our rings, laid out, written to build/gds/rings.gds. Returns the ring list."""
    rings = library.lay_out(library.rings(cells, tables, only), lays)
    library.write(cells, lays, rings, gds)
    return rings


def build_kit_rings(rings, gds: Path = build.BUILD / "gds" / "kit_rings.gds"):
    """The kit's comparison rings; (kit ring list, our ring name -> kit ring name)."""
    kit_list, of = kit.kit_rings(rings)
    library.lay_out(kit_list, kit.kit_layouts(kit.used_cells(kit_list)), style=kit.ROW)
    lib = kit.gds_library(kit_list)
    build.atomic_write(gds, gds_writer(lib))
    return kit_list, of


def extract(rings, gds: Path, out: Path) -> dict:
    """Flat R+C netlists of the rings, resistors below R_MIN shorted: name -> path."""
    names = [r.name for r in rings]
    full = extract_flat(gds, names, out, jobs=workers())
    return {n: reduce_resistors(p, p.with_name(f"{n}_sim.spice"), R_MIN) for n, p in full.items()}


def predicted(rings, corner) -> dict:
    text = (build.VIEWS / f"{lib_name(corner)}.lib").read_text()
    p = Predictor(text)
    return {r.name: p.period(r.block) for r in rings}


@dataclass
class Outcome:
    name: str
    result: object = None         # RingResult
    error: str = ""


def simulate(rings, netlists: dict, corner: str, guesses: dict, periods: int, steps: int,
             run_dir: Path, extend=0) -> dict:
    """Every ring at one corner, ngspice runs in parallel: name -> Outcome."""
    def one(r):
        name = r.name
        try:
            res = ring_bench.simulate(netlists[name], corner, STAGES, guesses[name], periods, run_dir, name,
                                      r.spec.inverting, extend=extend, steps=steps)
            return Outcome(name, res)
        except (ring_bench.RingBenchError, RuntimeError) as e:
            return Outcome(name, error=str(e))
    # the biggest first, so the pool ends together
    order = sorted(rings, key=lambda r: -len(r.block.insts))
    with cf.ThreadPoolExecutor(ngspice_jobs()) as ex:
        return {o.name: o for o in ex.map(one, order)}


def report_run(rings, netlists, corner: str, run_dir: Path) -> dict:
    """Our rings at one corner as reports/ring_oscillators.md measures them: name -> Outcome.
    The window starts at WINDOW x the Liberty's period and is doubled up to twice."""
    pred = predicted(rings, corner)
    return simulate(rings, netlists, corner, {n: p * WINDOW for n, p in pred.items()}, REPORT["periods"],
                    REPORT["steps"], run_dir, extend=2)


def band_check(rings, netlists, corner, run_dir: Path) -> dict:
    """name -> (Outcome, predicted period, ratio or None), from report_run."""
    pred = predicted(rings, corner)
    out = report_run(rings, netlists, corner, run_dir)
    return {n: (o, pred[n], o.result.period / pred[n] if o.result else None) for n, o in out.items()}


def in_band(ratio) -> bool:
    return ratio is not None and BAND[0] <= ratio <= BAND[1]


def band_faults(checked: dict, corner: str) -> dict:
    """The ring gate over band_check's result: name -> why the ring fails (it does not
    oscillate, its period over the Liberty's prediction is outside BAND, or its node does not
    swing past SWING of the corner's VDD); rings that pass are not named. The ratio is taken
    afresh from the outcome's period."""
    vdd = CORNERS[corner].vdd
    out = {}
    for name, (o, pred, _) in checked.items():
        if o.result is None:
            out[name] = o.error or "no result"
            continue
        why = []
        ratio = o.result.period / pred
        if not in_band(ratio):
            why.append(f"period {ratio:.4f} x the Liberty's, outside {BAND[0]} .. {BAND[1]}")
        lo, hi = o.result.swing
        if not lo < SWING[0] * vdd:
            why.append(f"swings down to {lo / vdd:.4f} VDD only, not below {SWING[0]}")
        if not hi > SWING[1] * vdd:
            why.append(f"swings up to {hi / vdd:.4f} VDD only, not above {SWING[1]}")
        if why:
            out[name] = "; ".join(why)
    return out


def fastest(rings, netlists, corner: str, run_dir: Path, candidates=3):
    """(ring name, frequency GHz) of the fastest ring at a corner: the `candidates` rings
    our typ Liberty predicts fastest, simulated there (R+C) with the report's settings."""
    pred = predicted(rings, "typ")
    pick = sorted(rings, key=lambda r: pred[r.name])[:candidates]
    guesses = {r.name: pred[r.name] * BAND[1] for r in pick}
    out = simulate(pick, netlists, corner, guesses, REPORT["periods"], REPORT["steps"], run_dir)
    bad = {n: o.error for n, o in out.items() if o.result is None}
    if bad:
        raise RuntimeError(f"rings did not oscillate at {corner}: {bad}")
    name, o = min(out.items(), key=lambda kv: kv[1].result.period)
    return name, 1.0 / o.result.period
