"""python -m clusterring <step>: the build and check steps the Makefile calls."""
import argparse
import sys
import time

from . import build


def main(argv=None):
    ap = argparse.ArgumentParser(prog="clusterring")
    ap.add_argument("step", choices=["cells", "views", "liberty", "drc", "lvs"])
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
