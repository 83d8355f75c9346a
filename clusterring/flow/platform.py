"""The build-time ORFS platform in build/flow/platform/.

Committed: flow/platform/ (config.mk, tapcell, PDN, tracks, global-route settings).
Copied at build time: our views (LEF with SITE and MACROs, Liberty typ and slow), our GDS,
the tapless CDL written from the catalogue, the kit's tech LEF, and from the ORFS
ihp-sg13g2 platform the KLayout tech file (its <map-file> made absolute, since the flow
looks for the map under $FLOW_HOME/platforms/$PLATFORM otherwise), the layer map and the
RC values (detail_place.tcl always sources $PLATFORM_DIR/setRC.tcl).
"""
import os
import re
import shutil
from pathlib import Path

from .. import build
from ..netlist.cdl import library_cdl
from ..tech.pdk import pdk
from ..tech.spec import CORNERS, LIBERTY_CORNERS

FLOW_SRC = build.ROOT / "flow"
PLATFORM_SRC = FLOW_SRC / "platform"
DESIGN_SRC = FLOW_SRC / "design"
FLOW_BUILD = build.BUILD / "flow"
PLATFORM_DIR = FLOW_BUILD / "platform"
PLATFORM = "clusterring"
LIBS = {k: CORNERS[k].liberty for k in LIBERTY_CORNERS}       # corner -> our Liberty (tech/spec.py)
# from $FLOW_HOME/platforms/ihp-sg13g2: KLayout tech and layer map, RC values
ORFS_FILES = ("sg13g2.lyt", "sg13g2.map", "setRC.tcl", "rcx_patterns.rules")


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise RuntimeError("FLOW_HOME must point to OpenROAD-flow-scripts/flow")
    return Path(home)


def written_under_flow_home(since: float) -> list:
    """Files and folders under $FLOW_HOME changed after `since` (epoch s): a run on our
    platform writes none."""
    out = []
    for root, dirs, files in os.walk(flow_home()):
        out += [str(Path(root) / n) for n in dirs + files if os.lstat(Path(root) / n).st_mtime > since]
    return out


def liberty_cells(path: Path) -> set:
    return set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", Path(path).read_text(), flags=re.M))


def lef_macros(path: Path) -> set:
    return set(re.findall(r"^MACRO\s+(\S+)", Path(path).read_text(), flags=re.M))


def check_views(cells, views: Path = build.VIEWS, gds: Path = build.GDS):
    """Every catalogue cell must be in the LEF, both Liberty files and the GDS."""
    import gdstk
    names = {c.name for c in cells}
    have = {"LEF": lef_macros(views / "clusterring.lef"),
            "GDS": {c.name for c in gdstk.read_gds(str(gds)).cells}}
    for k, f in LIBS.items():
        have[f"Liberty {k}"] = liberty_cells(views / f)
    missing = {k: sorted(names - v) for k, v in have.items() if names - v}
    if missing:
        raise RuntimeError("library views are behind the catalogue (run `make`): "
                           + "; ".join(f"{k} lacks {', '.join(v)}" for k, v in missing.items()))


def generate(cells=None, out: Path = PLATFORM_DIR) -> Path:
    """Write the platform folder; returns it."""
    if cells is None:
        cells = build.netlists()
    check_views(cells)
    if out.exists():
        shutil.rmtree(out)
    for sub in ("lef", "lib", "gds", "cdl"):
        (out / sub).mkdir(parents=True)
    for f in PLATFORM_SRC.iterdir():
        shutil.copy(f, out / f.name)
    shutil.copy(pdk() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef", out / "lef")
    shutil.copy(build.VIEWS / "clusterring.lef", out / "lef")
    for f in LIBS.values():
        shutil.copy(build.VIEWS / f, out / "lib")
    shutil.copy(build.GDS, out / "gds" / "clusterring.gds")
    # tapless form: logic cells have NW and SUB pins, which the block ties through cr_tap
    (out / "cdl" / "clusterring.cdl").write_text(library_cdl(cells, bulk_pins=True))
    kit = flow_home() / "platforms" / "ihp-sg13g2"
    for f in ORFS_FILES:
        shutil.copy(kit / f, out / f)
    lyt = (out / "sg13g2.lyt").read_text()
    lyt, n = re.subn(r"<map-file>[^<]*</map-file>", f"<map-file>{out / 'sg13g2.map'}</map-file>", lyt)
    if n != 1:
        raise RuntimeError("sg13g2.lyt: expected one <map-file> element")
    (out / "sg13g2.lyt").write_text(lyt)
    return out
