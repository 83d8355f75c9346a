"""python -m clusterring <step>: the build and check steps the Makefile calls."""
import argparse
import sys
import time

from . import build


def main(argv=None):
    ap = argparse.ArgumentParser(prog="clusterring")
    ap.add_argument("step", choices=["cells", "views", "liberty", "sdc", "drc", "lvs", "rings", "report"])
    args = ap.parse_args(argv)
    t0 = time.time()
    if args.step in ("cells", "views"):
        cells, lays = build.build_library()
        build.write_views(cells, lays)
        print(f"{len(cells)} cells -> {build.GDS.relative_to(build.ROOT)}, views/ ({time.time() - t0:.1f} s)")
    elif args.step == "liberty":
        cells, lays = build.build_library()
        build.write_views(cells, lays)
        build.write_liberty(cells, lays)
        print(f"Liberty of {len(cells)} cells at {', '.join(build.CORNERS)} -> views/ ({time.time() - t0:.0f} s)")
    elif args.step == "sdc":
        from .flow import sdc
        for p in sdc.write_committed(build.ROOT):
            print(f"{p.relative_to(build.ROOT)} from clusterring/tech/spec.py")
    elif args.step == "drc":
        from .verify import library_checks
        res = library_checks.drc()
        print(res.summary())
        return 0 if res.clean else 1
    elif args.step == "lvs":
        from .verify import library_checks
        res = library_checks.lvs()
        print(res.summary())
        return 0 if res.clean else 1
    elif args.step == "rings":
        return rings_summary(t0)
    elif args.step == "report":
        from .rings import report
        report.run()
        print(f"{report.REPORT.relative_to(build.ROOT)}, {report.PLOT.relative_to(build.ROOT)} "
              f"({time.time() - t0:.0f} s)")
    return 0


def rings_summary(t0):
    """Every ring built, DRC and LVS checked, and simulated inside its Liberty band."""
    from .characterise.verilog_model import truth_tables
    from .rings import measure
    from .verify import ring_checks
    cells, lays = build.build_library()
    rings = measure.build_rings(cells, lays, truth_tables(cells, build.VIEWS / "clusterring.v"))
    d = ring_checks.drc(cells, lays, rings)
    v = ring_checks.lvs(cells, lays, rings)
    nets = measure.extract(rings, measure.library.RING_GDS, measure.RINGS / "extract")
    bad = [n for n in v.rings if not v.ok(n)]
    print(f"{len(rings)} rings: DRC {len(d.markers)} markers ({d.seconds:.0f} s), "
          f"LVS {len(rings) - len(bad)} match ({v.seconds:.0f} s)")
    ok = d.clean and v.clean
    for corner in ("typ", "slow"):
        res = measure.band_check(rings, nets, corner, measure.RINGS / "check" / corner)
        off = measure.band_faults(res, corner)
        print(f"{corner}: {len(res) - len(off)} of {len(res)} rings oscillate inside {measure.BAND} and swing "
              f"past {measure.SWING} of VDD; off: {off}")
        ok = ok and not off
    print(f"({time.time() - t0:.0f} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
