"""Magic (the kit's magicrc) extraction: every cell in ONE Magic process, each ring in one of
its own.

For each cell three netlists go to build/extract/: <cell>_lvs.spice (devices only),
<cell>_pex.spice (devices and parasitic capacitance, no threshold) and, with
resistance, <cell>_rcx.spice (extresist's resistor network with the C-only capacitances,
each once: extract/rc.py, docs/extraction.md). Ports come from the GDS labels; the NWell of
a logic cell is its port NW (label NWell.text), the substrate is Magic's global `sub`.

The antenna cell has no resistance pass: Magic's extresist stops the whole process (a
segmentation fault) on a cell whose only device is a diode subcircuit (dantenna). Its one
signal net is a Metal1 plate over the diode's contacts, so its R+C netlist is its C netlist.
"""
import concurrent.futures as cf
import os
import platform
import shutil
import subprocess
import tempfile
import threading
from dataclasses import replace
from pathlib import Path

import gdstk

from ..layout.gds import writer as gds_writer
from ..tech.pdk import pdk
from ..tech.spec import PRE_LAYOUT
from . import subckt
from .rc import assemble_files
from ..tech.tools import run_guarded

def magicrc() -> Path:
    return pdk() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def _script(gds: Path, cells, out: Path, resistance: bool, no_resistance=()) -> str:
    lines = [f"gds read {gds}"]
    for c in cells:
        lines += [f"load {c}", "select top cell", "extract do local", "extract all",
                  "ext2spice lvs", f"ext2spice -o {out / (c + '_lvs.spice')}",
                  "ext2spice cthresh 0", f"ext2spice -o {out / (c + '_pex.spice')}"]
        if resistance and c not in no_resistance:
            # the substrate is not a wire: keep it one node, not a resistor mesh
            lines += ["extract do resistance", "extract all", "ext2sim labels on", "ext2sim",
                      f"set f [open {c}.ext]; set ext [read $f]; close $f",
                      'regexp {substrate "([^"]+)"} $ext -> subnode',
                      "extresist tolerance 10", "extresist ignore $subnode", "extresist all",
                      "ext2spice lvs", "ext2spice cthresh 0", "ext2spice extresist on",
                      f"ext2spice -o {out / (c + '_extresist.spice')}",
                      "ext2spice extresist off", "extract no resistance"]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def extract(gds: Path, cells, out: Path, resistance=True, no_resistance=()) -> Path:
    """Extract the named cells of `gds` into `out` (replaced whole), in one Magic process run
    as each ring's is (_magic_alone), so that Magic's own files repeat too; returns the log.
    Cells named in `no_resistance` (the antenna cell) get no resistance pass: their R+C
    netlist is their C netlist."""
    out = Path(out).resolve()
    script = _script(Path("layout.gds"), cells, Path("."), resistance, no_resistance)
    _magic_alone(lambda d: shutil.copyfile(gds, d / "layout.gds"), script, out)
    log = out / "magic.log"
    missing = [c for c in cells if not (out / f"{c}_pex.spice").exists()
               or resistance and c not in no_resistance and not (out / f"{c}_extresist.spice").exists()]
    if missing:
        raise RuntimeError(f"Magic did not extract {', '.join(missing)}; see {log}")
    for c in cells:
        canonical(out / f"{c}_lvs.spice")
        finish(out, c, out / c if resistance and c not in no_resistance else None)
        if resistance and c in no_resistance:
            shutil.copyfile(out / f"{c}_pex.spice", out / f"{c}_rcx.spice")
    return log


def canonical(netlist: Path):
    """Magic writes elements in the order of its hash tables, which changes from run to run
    (it follows memory addresses): sorted and numbered afresh, one layout gives one text."""
    subckt.write(subckt.read(netlist), netlist)


def finish(out: Path, name: str, ext_stem: Path = None):
    """The netlists the project simulates, from Magic's: <name>_pex.spice (C only) and, where
    `ext_stem` names the .ext/.res.ext of the resistance pass, <name>_rcx.spice (R+C, each
    capacitance once: extract/rc.py). Both canonical, every MOS instance with the switch
    of an extracted netlist (tech/spec.py PRE_LAYOUT)."""
    pex = subckt.read(out / f"{name}_pex.spice")
    subckt.write(extracted(pex), out / f"{name}_pex.spice")
    if ext_stem is not None:
        raw = out / f"{name}_extresist.spice"
        rc = assemble_files(pex, raw, ext_stem.with_suffix(".res.ext"), ext_stem.with_suffix(".ext"))
        subckt.write(extracted(rc), out / f"{name}_rcx.spice")


def extracted(sc: subckt.Subckt) -> subckt.Subckt:
    sc = subckt.with_params(sc, (f"pre_layout={PRE_LAYOUT['extracted']}",))
    mark = subckt.EXTRACTED
    return sc if mark in sc.head else replace(sc, head=sc.head + (mark,))


# --- flat extraction of blocks (the rings) ------------------------------------------------
# Magic's resistance pass (extresist) places a net's inner resistor nodes, and so splits its
# resistances and capacitances, in an order that follows memory addresses: the same ring
# gives other values (up to 1 milliohm, 0.01 aF) whenever the Magic run differs (other rings
# before it, another job count, the address randomisation of the process). So each block is
# extracted alone: its own GDS (the block and the cells it uses, nothing else, in name order,
# a fixed timestamp), its own Magic process with address randomisation off, run in a scratch
# folder of a fixed name length with a fixed environment. The addresses, and so the
# netlists, are then a function of the block's layout (Extraction, "One ring, one Magic process").
# The library's extraction (extract) runs the same way, so Magic's own files (.ext, extresist)
# repeat as well as the netlists made from them.


def _flat_script(cell: str) -> str:
    """The block flattened (its wiring and its cells' devices in one netlist, so the R network
    runs through the cell boundaries), then its C and R+C netlists; every file in the
    current folder: <cell>.gds in, <cell>_pex.spice and <cell>_extresist.spice out."""
    flat = f"{cell}_flat"
    lines = [f"gds read {cell}.gds", f"load {cell}", f"flatten {flat}", f"load {flat}", "select top cell",
             "extract do local", "extract no resistance", "extract all",
             "ext2spice lvs", "ext2spice cthresh 0", "ext2spice extresist off",
             f"ext2spice -o {cell}_pex.spice",
             "extract do resistance", "extract all", "ext2sim labels on", "ext2sim",
             "extresist tolerance 10", "extresist all",
             "ext2spice lvs", "ext2spice cthresh 0", "ext2spice extresist on",
             f"ext2spice -o {cell}_extresist.spice", "ext2spice extresist off",
             "extract no resistance", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def block_gds(lib, name: str, path: Path) -> Path:
    """The block `name` of the gdstk library `lib` alone, with every cell it references, in
    name order and with a fixed timestamp: one layout, one file, whatever else `lib` holds."""
    top = next((c for c in lib.cells if c.name == name), None)
    if top is None:
        raise RuntimeError(f"no cell {name} in the GDS")
    one = gdstk.Library(name, unit=lib.unit, precision=lib.precision)
    for c in sorted({top, *top.dependencies(True)}, key=lambda c: c.name):
        one.add(c)
    gds_writer(one)(path)
    return Path(path)


def _fixed_addresses() -> list:
    """The command prefix that starts a process with address randomisation off (setarch -R)."""
    return ["setarch", platform.machine(), "-R"]


def _magic_alone(write_inputs, script: str, keep: Path):
    """One Magic process in a fresh scratch folder (its path always the same length), fixed
    environment, address randomisation off; the folder is kept as `keep`."""
    scratch = Path(tempfile.mkdtemp(prefix="magic-"))
    try:
        write_inputs(scratch)
        (scratch / "extract.tcl").write_text(script)
        env = {"PDK": "ihp-sg13g2", "PDK_ROOT": os.environ.get("PDK_ROOT", ""), "MAGICRC": str(magicrc()),
               "HOME": str(scratch), "PATH": f"{Path(shutil.which('magic') or 'magic').parent}:/usr/bin:/bin"}
        with open(scratch / "magic.log", "w") as f:
            run_guarded(_fixed_addresses() + ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "extract.tcl"],
                        3600, f"Magic extraction of {keep.name}", cwd=scratch, env=env, stdout=f,
                        stderr=subprocess.STDOUT)
        if keep.exists():
            shutil.rmtree(keep)
        keep.parent.mkdir(parents=True, exist_ok=True)
        shutil.move(str(scratch), str(keep))
    finally:
        if scratch.exists():
            shutil.rmtree(scratch)


def _supplies_are_ports(sc: subckt.Subckt, supplies=("VDD", "VSS")):
    missing = [s for s in supplies if s not in sc.ports]
    if missing:
        raise RuntimeError(f"{sc.path.name}: {', '.join(missing)} not a port (no pin shape in the layout?)")


def extract_flat(gds: Path, cells, out: Path, jobs=1):
    """Flat Magic extraction of the named blocks of `gds` into `out`, each block alone in its
    own Magic process (out/magic/<block>/: its GDS, script, log, .ext), `jobs` at once:
    <block>_pex.spice (C) and <block>_rcx.spice (R+C, extract/rc.py)."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    lib = gdstk.read_gds(str(gds))
    lock = threading.Lock()

    def inputs(c, d):
        with lock:
            block_gds(lib, c, d / f"{c}.gds")

    def run(c):
        keep = out / "magic" / c
        _magic_alone(lambda d: inputs(c, d), _flat_script(c), keep)
        for kind in ("pex", "extresist"):
            if (keep / f"{c}_{kind}.spice").exists():
                shutil.copyfile(keep / f"{c}_{kind}.spice", out / f"{c}_{kind}.spice")

    for c in cells:
        for kind in ("pex", "extresist", "rcx"):
            (out / f"{c}_{kind}.spice").unlink(missing_ok=True)
    with cf.ThreadPoolExecutor(max(1, min(jobs, len(cells)))) as ex:
        list(ex.map(run, cells))
    missing = [c for c in cells for kind in ("pex", "extresist") if not (out / f"{c}_{kind}.spice").exists()]
    if missing:
        raise RuntimeError(f"Magic did not extract {', '.join(missing[:5])}; see {out}/magic/<block>/magic.log")
    for c in cells:
        finish(out, c, out / "magic" / c / f"{c}_flat")
        for kind in ("pex", "rcx"):
            _supplies_are_ports(subckt.read(out / f"{c}_{kind}.spice"))
    return {c: out / f"{c}_rcx.spice" for c in cells}


def reduce_resistors(netlist: Path, out: Path, r_min: float) -> Path:
    """A copy of an R+C netlist with every resistor below r_min ohms shorted (its two
    nodes merged, ports keeping their names). Such a resistor with the femtofarads
    around it has a time constant far below a picosecond; it only makes ngspice take
    tiny steps. Capacitors between merged nodes vanish; zero capacitors are dropped."""
    sc = subckt.read(netlist)
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    def rank(n):                     # a port's name survives, then a net's (no suffix)
        return (n in sc.ports, "." not in n and not n.startswith("a_"), n)

    for a, b, r in sc.resistors:
        if r < r_min:
            ra, rb = find(a), find(b)
            if ra != rb:
                ra, rb = (ra, rb) if rank(ra) > rank(rb) else (rb, ra)
                parent[rb] = ra
    res = tuple((find(a), find(b), r) for a, b, r in sc.resistors if r >= r_min and find(a) != find(b))
    caps = tuple((find(a), find(b), c) for a, b, c in sc.caps if find(a) != find(b) and c != 0)
    devs = tuple(replace(d, nodes=tuple(find(x) for x in d.nodes)) for d in sc.devices)
    return subckt.write(replace(sc, devices=devs, resistors=res, caps=caps), out)
