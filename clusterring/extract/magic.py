"""Magic (the kit's magicrc) extraction of every cell in ONE magic run.

For each cell three netlists go to build/extract/: <cell>_lvs.spice (devices only),
<cell>_pex.spice (devices and parasitic capacitance, no threshold) and, with
resistance, <cell>_rcx.spice (extresist). Ports come from the GDS labels; the NWell of
a logic cell is its port NW (label NWell.text), the substrate is Magic's global `sub`.
"""
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..tech.pdk import pdk

KINDS = ("lvs", "pex", "rcx")


def magicrc() -> Path:
    return pdk() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def _script(gds: Path, cells, out: Path, resistance: bool) -> str:
    lines = [f"gds read {gds}"]
    for c in cells:
        lines += [f"load {c}", "select top cell", "extract do local", "extract all",
                  "ext2spice lvs", f"ext2spice -o {out / (c + '_lvs.spice')}",
                  "ext2spice cthresh 0", f"ext2spice -o {out / (c + '_pex.spice')}"]
        if resistance:
            # the substrate is not a wire: keep it one node (Magic's global `sub`), not a resistor mesh
            lines += ["extract do resistance", "extract all", "ext2sim labels on", "ext2sim",
                      f"set f [open {c}.ext]; set ext [read $f]; close $f",
                      'regexp {substrate "([^"]+)"} $ext -> subnode',
                      "extresist tolerance 10", "extresist ignore $subnode", "extresist all",
                      "ext2spice lvs", "ext2spice cthresh 0", "ext2spice extresist on",
                      f"ext2spice -o {out / (c + '_rcx.spice')}",
                      f'set f [open {out / (c + "_rcx.sub")} w]; puts $f $subnode; close $f',
                      "ext2spice extresist off", "extract no resistance"]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def extract(gds: Path, cells, out: Path, resistance=True) -> Path:
    """Extract the named cells of `gds` into `out`; returns the log path."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for f in out.glob("*.spice"):
        f.unlink()
    script = out / "extract.tcl"
    script.write_text(_script(Path(gds).resolve(), cells, out, resistance))
    env = dict(os.environ, PDK="ihp-sg13g2", MAGICRC=str(magicrc()))
    log = out / "magic.log"
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)]
    with open(log, "w") as f:
        subprocess.run(cmd, cwd=out, env=env, stdout=f, stderr=subprocess.STDOUT, timeout=3600, check=False)
    missing = [c for c in cells if not (out / f"{c}_pex.spice").exists()]
    if missing:
        raise RuntimeError(f"Magic did not extract {', '.join(missing)}; see {log}")
    if resistance:
        for c in cells:
            _substrate_is_sub(out / f"{c}_rcx.spice", out / f"{c}_rcx.sub")
    for c in cells:
        for kind in ("lvs", "pex"):
            canonical(out / f"{c}_{kind}.spice")
    return log


def canonical(netlist: Path):
    """Magic writes elements in the order of its hash tables, which changes from run to run
    (it follows memory addresses). Sort the elements, each capacitor's two nodes in order,
    and number them afresh: one layout, one netlist text. (The R+C netlists cannot be made
    repeatable this way: extresist's lumping of capacitance itself follows that order.)"""
    lines = netlist.read_text().splitlines()
    start = next(i for i, l in enumerate(lines) if l.lower().startswith(".subckt"))
    end = next(i for i, l in enumerate(lines) if l.strip().lower() == ".ends")
    elems = []
    for line in lines[start + 1:end]:
        f = line.split()
        if not f:
            continue
        if f[0][0] in "RC" and len(f) == 4:
            f = [f[0][0]] + sorted(f[1:3]) + [f[3]]
        else:
            f = [f[0][0]] + f[1:]
        elems.append(f)
    elems.sort()
    count = {}
    body = []
    for f in elems:
        count[f[0]] = count.get(f[0], -1) + 1
        body.append(f"{f[0]}{count[f[0]]} " + " ".join(f[1:]))
    netlist.write_text("\n".join(lines[:start + 1] + body + lines[end:]) + "\n")


def _substrate_is_sub(netlist: Path, subfile: Path):
    """Name the substrate node `sub` in the R+C netlist, as ext2spice does without R."""
    name = subfile.read_text().strip()
    text = netlist.read_text()
    netlist.write_text(re.sub(rf"(?<![\w#.]){re.escape(name)}(?![\w#.])", "sub", text))
    subfile.unlink()


@dataclass
class Subckt:
    name: str
    ports: list
    text: str
    devices: list      # (name, d, g, s, b, model, params)


_SUB = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.M | re.I)


def read_subckt(path: Path) -> Subckt:
    text = Path(path).read_text()
    # join continuation lines
    text = re.sub(r"\n\+", " ", text)
    m = _SUB.search(text)
    if not m:
        raise ValueError(f"{path}: no .subckt")
    devs = []
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "Xx" and len(f) >= 6 and "sg13_lv" in f[5]:
            devs.append((f[0], f[1], f[2], f[3], f[4], f[5], " ".join(f[6:])))
    return Subckt(m.group(1), m.group(2).split(), text, devs)


# --- flat extraction of blocks (the rings) ------------------------------------------------
def _flat_script(gds: Path, cells, out: Path) -> str:
    """Each block flattened (its wiring and its cells' devices in one netlist, so the R
    network runs through the cell boundaries), then C and R+C netlists."""
    lines = [f"gds read {gds}"]
    for c in cells:
        flat = f"{c}_flat"
        lines += [f"load {c}", f"flatten {flat}", f"load {flat}", "select top cell",
                  "extract do local", "extract no resistance", "extract all",
                  "ext2spice lvs", "ext2spice cthresh 0", "ext2spice extresist off",
                  f"ext2spice -o {out / (c + '_pex.spice')}",
                  "extract do resistance", "extract all", "ext2sim labels on", "ext2sim",
                  "extresist tolerance 10", "extresist all",
                  "ext2spice lvs", "ext2spice cthresh 0", "ext2spice extresist on",
                  f"ext2spice -o {out / (c + '_rcx.spice')}", "ext2spice extresist off",
                  "extract no resistance"]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def _supplies_are_ports(netlist: Path, supplies=("VDD", "VSS")):
    m = _SUB.search(netlist.read_text())
    missing = [s for s in supplies if s not in m.group(2).split()]
    if missing:
        raise RuntimeError(f"{netlist.name}: {', '.join(missing)} not a port (no pin shape in the layout?)")


def extract_flat(gds: Path, cells, out: Path, jobs=1):
    """Flat Magic extraction of the named blocks of `gds` into `out`, in `jobs` magic runs
    at once: <block>_pex.spice (C) and <block>_rcx.spice (R+C)."""
    import concurrent.futures as cf
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", MAGICRC=str(magicrc()))
    chunks = [list(cells[k::jobs]) for k in range(jobs) if cells[k::jobs]]

    def run(k):
        d = out / f"magic{k}"
        d.mkdir(exist_ok=True)
        (d / "extract.tcl").write_text(_flat_script(Path(gds).resolve(), chunks[k], out))
        with open(d / "magic.log", "w") as f:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "extract.tcl"],
                           cwd=d, env=env, stdout=f, stderr=subprocess.STDOUT, timeout=3600, check=False)

    for c in cells:
        for kind in ("pex", "rcx"):
            (out / f"{c}_{kind}.spice").unlink(missing_ok=True)
    with cf.ThreadPoolExecutor(len(chunks)) as ex:
        list(ex.map(run, range(len(chunks))))
    missing = [c for c in cells for kind in ("pex", "rcx") if not (out / f"{c}_{kind}.spice").exists()]
    if missing:
        raise RuntimeError(f"Magic did not extract {', '.join(missing[:5])}; see {out}/magic*/magic.log")
    for c in cells:
        for kind in ("pex", "rcx"):
            _supplies_are_ports(out / f"{c}_{kind}.spice")
    return {c: out / f"{c}_rcx.spice" for c in cells}


def reduce_resistors(netlist: Path, out: Path, r_min: float) -> Path:
    """A copy of an R+C netlist with every resistor below r_min ohms shorted (its two
    nodes merged, ports keeping their names). Such a resistor with the femtofarads
    around it has a time constant far below a picosecond; it only makes ngspice take
    tiny steps. Capacitors between merged nodes vanish; zero capacitors are dropped."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = _SUB.search(text)
    ports = m.group(2).split()
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    def rank(n):                     # a port's name survives, then a label's (no '.')
        return (n in ports, "." not in n and not n.startswith("a_"))

    def union(a, b):
        ra, rb = find(a), find(b)
        if ra != rb:
            if rank(rb) > rank(ra):
                ra, rb = rb, ra
            parent[rb] = ra

    body = text[m.end():].split("\n.ends")[0].splitlines()
    for line in body:
        f = line.split()
        if f and f[0][0] in "Rr" and float(f[3]) < r_min:
            union(f[1], f[2])
    out_lines = [f".subckt {m.group(1)} {' '.join(ports)}"]
    for line in body:
        f = line.split()
        if not f:
            continue
        if f[0][0] in "Rr":
            if float(f[3]) < r_min:
                continue
            a, b = find(f[1]), find(f[2])
            if a != b:
                out_lines.append(f"{f[0]} {a} {b} {f[3]}")
        elif f[0][0] in "Cc":
            a, b = find(f[1]), find(f[2])
            if a == b or f[3] in ("0", "0f"):
                continue
            out_lines.append(f"{f[0]} {a} {b} {f[3]}")
        elif f[0][0] in "Xx":
            out_lines.append(" ".join([f[0]] + [find(n) for n in f[1:5]] + f[5:]))
        else:
            out_lines.append(line)
    out_lines.append(".ends")
    Path(out).write_text(text[:m.start()] + "\n".join(out_lines) + "\n")
    return Path(out)
