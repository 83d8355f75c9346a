"""Router landings on every signal pin, read from the LEF the block router reads.

A landing is a Via1 that the block router can drop onto a pin on its tracks: x on a vertical
Metal2 track (the site centres, flow/platform/make_tracks.tcl) and y on a horizontal track of
the row (0.42 um pitch). It is legal when
- the via cut lies on the pin's Metal1 and the via's Metal1 enclosure (V1.c on the sides,
  V1.c1 at the ends: the tech LEF's Via1_XY and Via1_YY) keeps M1.b from every Metal1 of
  other nets (OBS and the other pins), in one of its two orientations;
- the via's Metal2 with the router's minimum-area patch (Mn.a wide and Mn.d / Mn.a long along
  the track: the tech LEF's Via1_YY_s) keeps Mn.b from every Metal2 of the cell (OBS and the
  other pins); Metal2 of the pin's own net (in its PORT) may touch it or must keep Mn.b too
  (a narrower gap is a notch); and it keeps half of Mn.b from the cell's edges, so that two
  abutting cells' landings never come closer than Mn.b.
A pin needs landings on two different Metal2 tracks (MIN_TRACKS), so that the router has a
choice when a neighbour's wire takes one.
"""
import json
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..tech.pdk import pdk
from ..tech.rules import nm
from ..tech.tools import run_guarded
from ..tech.template import SITE_NAME, SITE_W, TRACK, VIA1_PATCH_HALF_L as PATCH_HALF_L, VIA1_PATCH_HALF_W as PATCH_HALF_W
from .lef_check import parse_lef

MIN_TRACKS = 2
GRID = nm("grid")
CUT = nm("V1.a")
ENC_SIDE = CUT // 2 + nm("V1.c")
ENC_END = CUT // 2 + nm("V1.c1")
POWER = ("VDD", "VSS")


@dataclass(frozen=True)
class Landing:
    x: int
    y: int


@dataclass(frozen=True)
class PinAccess:
    cell: str
    pin: str
    landings: tuple          # every legal Landing
    tracks: tuple            # distinct x of the landings

    @property
    def ok(self) -> bool:
        return len(self.tracks) >= MIN_TRACKS


def _region(rects):
    reg = kdb.Region()
    for r in rects:
        reg.insert(kdb.Box(*r))
    return reg.merged()


def _box(x, y, hx, hy):
    return kdb.Region(kdb.Box(x - hx, y - hy, x + hx, y + hy))


def _clear(shape: kdb.Region, others: kdb.Region, space: int) -> bool:
    """No shape of `others` closer than `space` (touching counts as closer)."""
    return (others & shape.sized(space - 1)).is_empty() if not others.is_empty() else True


def _metal2_ok(patch, own, others, space) -> bool:
    if not _clear(patch, others, space):
        return False
    # own-net Metal2: merged with the patch (touching it) or at least one space away
    near = own.interacting(patch.sized(space - 1))
    return near.interacting(patch).count() == near.count()


def macro_access(name: str, macro: dict) -> list:
    """PinAccess of every signal pin of one parsed LEF macro."""
    w, h = macro["size"]
    m1_all = {p: _region(l.get("Metal1", [])) for p, l in macro["ports"].items()}
    m2_all = {p: _region(l.get("Metal2", [])) for p, l in macro["ports"].items()}
    obs1 = _region(macro["obs"].get("Metal1", []))
    obs2 = _region(macro["obs"].get("Metal2", []))
    edge = nm("Mn.b") // 2
    inside = kdb.Region(kdb.Box(edge, edge, w - edge, h - edge))
    out = []
    for pin in macro["ports"]:
        if pin in POWER:
            continue
        m1 = m1_all[pin]
        other1 = obs1 + sum((r for p, r in m1_all.items() if p != pin), kdb.Region())
        other2 = obs2 + sum((r for p, r in m2_all.items() if p != pin), kdb.Region())
        found = []
        for x in range(SITE_W // 2, w, SITE_W):
            for y in range(TRACK, h, TRACK):
                cut = _box(x, y, CUT // 2, CUT // 2)
                if not (cut - m1).is_empty():
                    continue
                if not any(_clear(_box(x, y, hx, hy), other1, nm("M1.b")) and (_box(x, y, hx, hy) - m1).is_empty()
                           for hx, hy in ((ENC_SIDE, ENC_END), (ENC_END, ENC_SIDE))):
                    continue
                patch = _box(x, y, PATCH_HALF_W, PATCH_HALF_L)
                if not (patch - inside).is_empty():
                    continue
                if _metal2_ok(patch, m2_all[pin], other2, nm("Mn.b")):
                    found.append(Landing(x, y))
        out.append(PinAccess(name, pin, tuple(found), tuple(sorted({l.x for l in found}))))
    return out


def library_access(lef_text: str) -> list:
    """PinAccess of every signal pin of every macro in the LEF text."""
    return [a for name, m in parse_lef(lef_text).items() for a in macro_access(name, m)]


def problems(lef_text: str) -> list:
    """One line per signal pin with landings on fewer than MIN_TRACKS tracks."""
    return [f"{a.cell}.{a.pin}: landings on {len(a.tracks)} track(s) {[x / 1000 for x in a.tracks]}"
            for a in library_access(lef_text) if not a.ok]


# --- OpenROAD's own pin access (verify/openroad_access.py run by openroad -python) ----------
SCRIPT = Path(__file__).with_name("openroad_access.py")


def on_track(points) -> list:
    """The access points that stand on a Metal2 track and a row track."""
    return [(x, y) for x, y in points if (x - SITE_W // 2) % SITE_W == 0 and y % TRACK == 0]


def on_track_tracks(points) -> set:
    """x of the access points that stand on a Metal2 track and a row track."""
    return {x for x, _ in on_track(points)}


def openroad_access(lef: Path, run_dir: Path) -> dict:
    """{cell: {pin: [[x, y], ...]}}: the access points OpenROAD's detailed router finds on
    every signal pin of the LEF (one thread, one instance of each cell in a row)."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    out = run_dir / "access.json"
    tech = pdk() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    cmd = ["openroad", "-python", "-exit", "-threads", "1", str(SCRIPT), str(tech), str(Path(lef).resolve()),
           SITE_NAME, str(out)]
    with open(run_dir / "openroad.log", "w") as log:
        # hung-run guard only: the run takes about 15 s
        p = run_guarded(cmd, 600, "OpenROAD pin access", stdout=log, stderr=subprocess.STDOUT, cwd=run_dir)
    if p.returncode != 0 or not out.exists():
        raise RuntimeError(f"OpenROAD pin access failed (exit {p.returncode}); see {run_dir / 'openroad.log'}")
    return json.loads(out.read_text())


def access_table(lef_text: str, openroad: dict) -> list:
    """Markdown rows for reports/cells.md: per signal pin, our landings (tracks, points) and
    OpenROAD's access points (all, on track, on how many tracks)."""
    rows = ["| cell | pin | landing tracks | landings | OpenROAD access points | on track | on tracks |",
            "|---|---|---|---|---|---|---|"]
    for a in library_access(lef_text):
        pts = openroad.get(a.cell, {}).get(a.pin, [])
        on = on_track(pts)
        rows.append(f"| {a.cell} | {a.pin} | {len(a.tracks)} | {len(a.landings)} | {len(pts)} | {len(on)} | "
                    f"{len({x for x, _ in on})} |")
    return rows
