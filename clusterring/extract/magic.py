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

from ..verify.kit import pdk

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
    with open(log, "w") as f:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                       cwd=out, env=env, stdout=f, stderr=subprocess.STDOUT, timeout=3600, check=False)
    missing = [c for c in cells if not (out / f"{c}_pex.spice").exists()]
    if missing:
        raise RuntimeError(f"Magic did not extract {', '.join(missing)}; see {log}")
    if resistance:
        for c in cells:
            _substrate_is_sub(out / f"{c}_rcx.spice", out / f"{c}_rcx.sub")
    for f in out.glob("*.spice"):
        canonical(f)
    return log


def canonical(netlist: Path):
    """Magic writes parasitics in hash order and numbers extresist's sub-nodes (Y.t0,
    Y.n1 ...) differently from run to run, and ngspice's last digits follow the element
    order. Rename every sub-node by what it touches (Weisfeiler-Lehman colours over the R,
    C and device graph, seeded with the net it belongs to), then sort the elements, so one
    layout gives one netlist, byte for byte."""
    lines = netlist.read_text().splitlines()
    elems, head, tail = [], [], []
    for line in lines:
        f = line.split()
        if f and f[0][0] in "RCX" and not line.lower().startswith(".subckt"):
            elems.append(f)
        elif elems or (f and f[0].lower() == ".ends"):
            tail.append(line)
        else:
            head.append(line)
    if not elems:
        return

    def nodes_of(e):
        return e[1:3] if e[0][0] in "RC" else e[1:5]

    def value(e):
        return e[3] if e[0][0] in "RC" else " ".join(e[5:])

    names = sorted({n for e in elems for n in nodes_of(e)})
    colour = {n: n.split(".")[0] if "." in n else n for n in names}
    for _ in range(4):
        touch = {n: [] for n in names}
        for e in elems:
            ns = nodes_of(e)
            for k, n in enumerate(ns):
                others = tuple(colour[m] for j, m in enumerate(ns) if j != k)
                touch[n].append((e[0][0], value(e), k if e[0][0] == "X" else 0, others))
        colour = {n: (colour[n], tuple(sorted(map(str, touch[n])))) for n in names}
        colour = {n: str(hash_str(str(c))) for n, c in colour.items()}
    rename = {}
    for base in sorted({n.split(".")[0] for n in names if "." in n}):
        subs = sorted((colour[n], n) for n in names if n.startswith(base + "."))
        for k, (_, n) in enumerate(subs):
            rename[n] = f"{base}.{k}"
    out = []
    for e in elems:
        ns = [rename.get(n, n) for n in nodes_of(e)]
        if e[0][0] in "RC":
            ns = sorted(ns)
        out.append((e[0][0], ns, value(e)))
    out.sort()
    count = {}
    body = []
    for kind, ns, v in out:
        count[kind] = count.get(kind, -1) + 1
        body.append(f"{kind}{count[kind]} {' '.join(ns)} {v}")
    netlist.write_text("\n".join(head + body + tail) + "\n")


def hash_str(s: str) -> str:
    import hashlib
    return hashlib.sha1(s.encode()).hexdigest()[:16]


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
