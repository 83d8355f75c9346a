"""The kit's KLayout LVS (run_lvs.py) and an honest reading of its result.

run_lvs.py exits 0 even when the netlists differ, so the verdict comes from the
.lvsdb: every circuit pair's status AND the log entries (a swapped pin shows only
as a 'Port mismatch' log line while the cross reference still says Match).
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..tech.pdk import eda_python, klayout_tech
from .kit import run_klayout_script

# How far a MOS device's W or L may differ from the schematic's and still match, as a share of
# it. The kit's deck sets no equal_parameters for its MOS classes (only for inductors, 5 %, and
# diodes, 1 %), so KLayout's own device compare decides: a relative 1e-6 on W and L.
# tests/test_lvs.py reads it back from KLayout's NetlistComparer and, through the deck, plants a
# schematic device just past it on each side (must fail) and just inside (must match).
MOS_TOLERANCE = 1e-6


@dataclass
class LvsResult:
    circuits: dict = field(default_factory=dict)   # layout/schematic circuit -> status
    problems: list = field(default_factory=list)   # (circuit, message) of every mismatch or error
    run_dir: Path = None

    def ok(self, circuit) -> bool:
        return self.circuits.get(circuit) == "Match" and not any(c == circuit for c, _ in self.problems)

    @property
    def clean(self):
        return bool(self.circuits) and not self.problems and all(s == "Match" for s in self.circuits.values())


def run_lvs(gds: Path, cdl: Path, topcell: str, run_dir: Path) -> LvsResult:
    run_dir = Path(run_dir)
    code = run_klayout_script([eda_python(), klayout_tech() / "lvs" / "run_lvs.py", f"--layout={gds}",
                               f"--netlist={cdl}", f"--topcell={topcell}", f"--run_dir={run_dir}",
                               "--run_mode=deep"], run_dir, "run_lvs.log")
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise RuntimeError(f"LVS produced no .lvsdb (exit {code}); see {run_dir}/run_lvs.log")
    res = read_lvsdb(dbs[0])
    res.run_dir = run_dir
    return res


def read_lvsdb(path: Path) -> LvsResult:
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(path))
    res = LvsResult()
    for cp in lvs.xref().each_circuit_pair():
        a, b = cp.first(), cp.second()
        name = (a or b).name
        status = str(cp.status()).split(".")[-1]
        res.circuits[name] = status
        if a is None or b is None:
            res.problems.append((name, "circuit only in the " + ("schematic" if a is None else "layout")))
        elif status != "Match":
            res.problems.append((name, f"circuit status {status}"))
        res.problems += subcircuit_problems(lvs.xref(), cp, name)
    res.problems += compare_log(Path(path).read_text())
    return res


def subcircuit_problems(xref, pair, circuit) -> list:
    """Every instance of a compared circuit whose pairing did not match, named as the schematic
    names it ('X3', of CR_BUF_1). A cell whose input and supply are exchanged on its .SUBCKT line
    matches on its own and shows up only here, as the instance that does not pair with its layout."""
    out = []
    for sp in xref.each_subcircuit_pair(pair):
        status = str(sp.status()).split(".")[-1]
        if status == "Match":
            continue
        a, b = sp.first(), sp.second()
        where = f"X{b.name}" if b is not None else f"layout {a.expanded_name()}"
        ref = (b or a).circuit_ref().name
        out.append((circuit, f"subcircuit {where} of {ref}: {status}"))
    return out


_CIRCUIT = re.compile(r"^ X\((\S+) ")
_ENTRY = re.compile(r"M\(([EW])\w* B\('((?:[^'\\]|\\.)*)'\)")


def compare_log(text: str) -> list:
    """Error and warning entries of the comparison log, per circuit. The Python API
    does not expose them; a swapped pin shows up only here ('Port mismatch ...')."""
    out, circuit = [], ""
    for line in text.splitlines():
        m = _CIRCUIT.match(line)
        if m:
            circuit = m.group(1)
        for sev, msg in _ENTRY.findall(line):
            out.append((circuit, f"{'error' if sev == 'E' else 'warning'}: {msg.replace(chr(92), '')}"))
    return out
