"""python -m clusterring.chip: the whole test chip, from the catalogue to the signed-off GDS.

cells -> rings (laid out) -> build/chip inputs -> ORFS -> sign-off (kit DRC, density report,
kit LVS, OpenSTA) -> the selected path at the fast corner in ngspice -> picture, docs/chip.md
and reports/chip.md."""
import sys
import time

from .. import build
from ..characterise.verilog_model import truth_tables
from ..rings import library as rlib
from ..tech.spec import CORNERS
from . import docs, flow, path_sim, picture, report, signoff

DOC = build.ROOT / "docs" / "chip.md"


def ring_list(cells, lays, truth):
    return rlib.lay_out(rlib.rings(cells, truth), lays)


def main() -> int:
    t0 = time.time()
    cells, lays = build.build_library()
    truth = truth_tables(cells, build.VIEWS / "clusterring.v")
    rings = ring_list(cells, lays, truth)
    build.atomic_text(DOC, docs.chip_md(rings))
    fp, times = flow.run(cells, lays, rings)
    res = signoff.signoff([r.name for r in rings], times)
    print(res.summary())
    t = time.time()
    addr, p, ghz, path = path_sim.fastest_path(cells, rings, truth, flow.DESIGN.results(), flow.CHIP / "rings.gds",
                                               flow.CHIP / "io" / CORNERS["typ"].io_liberty,
                                               flow.CHIP / "path")
    t_path = time.time() - t
    png = picture.render(flow.DESIGN.results() / "6_final.gds", flow.CHIP / "cr_chip.png")
    build.atomic_text(report.REPORT, report.write(res, addr, p, ghz, path, t_path, time.time() - t0))
    follows = all(abs(r - 2 ** (k + 1)) / 2 ** (k + 1) < 0.01 for k, r in enumerate(p.ratios))
    print(f"path: {p.ring} at {p.ring_ghz:.3f} GHz, divider ratios {[round(r, 3) for r in p.ratios]}; "
          f"picture {png.relative_to(build.ROOT)}; {time.time() - t0:.0f} s")
    return 0 if res.ok and follows else 1


if __name__ == "__main__":
    sys.exit(main())
