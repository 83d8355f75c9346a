"""The kit's KLayout DRC (run_drc.py --no_density, extra rules on) and its results per cell."""
import os
import re
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ..tech.pdk import eda_python, klayout_tech
from .kit import run_klayout_script


# the deck's thread count that runs it in KLayout's main thread, with no worker threads
SERIAL = 0


@dataclass(frozen=True)
class Marker:
    rule: str
    cell: str          # the layout cell the deck reported it in
    x: float           # um, in that cell's coordinates (a point of the marker)
    y: float


def processes() -> int:
    """KLayout processes for one DRC run: the CPUs this process may use."""
    return max(1, len(os.sched_getaffinity(0)))


def run_drc(gds: Path, topcell: str, run_dir: Path) -> list[Marker]:
    """One DRC run over a whole layout. Returns every marker; [] means clean."""
    run_dir = Path(run_dir)
    deck = klayout_tech() / "drc" / "run_drc.py"
    # run_drc.py takes the deck's thread count from --density_thr. With worker threads KLayout
    # 0.30.8 crashes now and then in the decks (a race on a shared cache, KLayout issues 826
    # and 1907: the gallery in CI, the chip twice in a row with 6 threads) and gains little
    # (the chip: 16 min on none, 13-16 min on 6), so the deck runs in KLayout's main thread.
    # Without --mp (its default is 1) run_drc.py runs the main deck and then the extra deck
    # (sg13g2_maximal) in one process: on the chip 390 s and then 742 s, one core waiting. With
    # --mp it runs every rule table and the extra deck as separate KLayout processes, that many
    # at a time, each in its main thread as above: the same decks and switches, side by side.
    code = run_klayout_script([eda_python(), deck, f"--path={gds}", f"--topcell={topcell}",
                               f"--run_dir={run_dir}", "--no_density", f"--density_thr={SERIAL}",
                               f"--mp={processes()}"], run_dir, "run_drc.log")
    dbs = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"DRC produced no result database (exit {code}); see {run_dir}/run_drc.log")
    markers = []
    for db in dbs:
        markers += read_lyrdb(db)
    if code != 0 and not markers:
        raise RuntimeError(f"DRC failed (exit {code}) without markers; see {run_dir}/run_drc.log")
    return markers


_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:e-?\d+)?")


def read_lyrdb(path: Path) -> list[Marker]:
    root = ET.parse(path).getroot()
    out = []
    for item in root.iter("item"):
        cat = (item.findtext("category") or "").strip().strip("'")
        cell = (item.findtext("cell") or "").strip()
        text = " ".join(v.text or "" for v in item.iter("value"))
        nums = [float(n) for n in _NUM.findall(text.split(":", 1)[-1])]
        x, y = (nums[0], nums[1]) if len(nums) >= 2 else (0.0, 0.0)
        out.append(Marker(cat, cell, x, y))
    return out


def by_rule(markers) -> Counter:
    return Counter(m.rule for m in markers)


def attribute(markers, placed, topcell, margin_um=1.0) -> dict:
    """cell or gallery group -> Counter of rules. Markers in a library cell's own
    coordinates name that cell; markers in the top name every instance near them."""
    out = {}
    for m in markers:
        if m.cell and m.cell != topcell:
            out.setdefault(m.cell, Counter())[m.rule] += 1
            continue
        hits = [p for p in placed
                if p.x0 / 1000 - margin_um <= m.x <= p.x1 / 1000 + margin_um
                and p.y0 / 1000 - margin_um <= m.y <= p.y1 / 1000 + margin_um]
        for p in hits or [None]:
            key = f"{p.group}/{p.cell}" if p else "unplaced"
            out.setdefault(key, Counter())[m.rule] += 1
    return out
