"""OpenROAD's own pin access on every cell of a LEF (run by `openroad -python`, not imported).

    openroad -python -exit openroad_access.py TECH_LEF CELL_LEF SITE OUT_JSON

One instance of every macro, each signal pin on a net of its own, placed in one row on the
site grid with a free site between neighbours; the tracks of flow/platform/make_tracks.tcl;
routing layers Metal2-Metal5 as the platform sets them. The detailed router's pin access
(the step that runs before global and detailed routing) then writes its access points, and
this script lists them per pin: {cell: {pin: [[x, y], ...]}} in nm from the cell origin.
"""
import json
import os
import sys
import tempfile
from collections import defaultdict

import openroad as ord
from openroad import Design, Tech

TRACKS = ("make_tracks {layer} -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42")
LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


def main(tech_lef, cell_lef, site, out):
    tech = Tech()
    design = Design(tech)
    design.evalTclString(f"read_lef {{{tech_lef}}}")
    design.evalTclString(f"read_lef {{{cell_lef}}}")
    masters = sorted((m for lib in ord.get_db().getLibs() for m in lib.getMasters()), key=lambda m: m.getName())
    lines, width = ["module pin_access ();"], 0
    for m in masters:
        pins = [t.getName() for t in m.getMTerms() if t.getSigType() not in ("POWER", "GROUND")]
        nets = [f"n_{m.getName()}_{p}" for p in pins]
        if nets:
            lines.append(f"  wire {', '.join(nets)};")
        lines.append(f"  {m.getName()} u_{m.getName()} ({', '.join(f'.{p}({n})' for p, n in zip(pins, nets))});")
        width += m.getWidth()
    lines.append("endmodule")
    with tempfile.NamedTemporaryFile("w", suffix=".v", delete=False) as f:
        f.write("\n".join(lines) + "\n")
    design.evalTclString(f"read_verilog {{{f.name}}}")
    os.remove(f.name)
    design.evalTclString("link_design pin_access")
    block = ord.get_db().getChip().getBlock()
    site_w = min(m.getWidth() for m in masters)
    row_h = masters[0].getHeight()
    die_w = (width + site_w * (2 * len(masters) + 4)) / 1000
    design.evalTclString(f"initialize_floorplan -site {site} -die_area {{0 0 {die_w} {3 * row_h / 1000}}} "
                         f"-core_area {{0 {row_h / 1000} {die_w} {2 * row_h / 1000}}}")
    for layer in LAYERS:
        design.evalTclString(TRACKS.format(layer=layer))
    x = 2 * site_w
    for inst in sorted(block.getInsts(), key=lambda i: i.getName()):
        inst.setLocation(x, row_h)
        inst.setPlacementStatus("PLACED")
        x += inst.getMaster().getWidth() + 2 * site_w
    design.evalTclString("set_routing_layers -signal Metal2-Metal5")
    design.evalTclString("pin_access")
    found = defaultdict(lambda: defaultdict(set))
    for inst in block.getInsts():
        for it in inst.getITerms():
            mt = it.getMTerm()
            if mt.getSigType() in ("POWER", "GROUND"):
                continue
            found[inst.getMaster().getName()].setdefault(mt.getName(), set())
    for ap in block.getAccessPoints():
        mp = ap.getMPin()
        if mp is None:
            continue
        mt = mp.getMTerm()
        p = ap.getPoint()
        x, y = (p[0], p[1]) if isinstance(p, (list, tuple)) else (p.x(), p.y())
        found[mt.getMaster().getName()][mt.getName()].add((x, y))
    with open(out, "w") as f:
        json.dump({c: {p: sorted(map(list, pts)) for p, pts in sorted(pins.items())}
                   for c, pins in sorted(found.items())}, f, indent=1)


if __name__ == "__main__":
    main(*sys.argv[1:5])
