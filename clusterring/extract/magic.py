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
