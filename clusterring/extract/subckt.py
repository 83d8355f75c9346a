"""The one reader and writer of extracted SPICE netlists (Magic's ext2spice output and the
netlists made from it): one .subckt of X (MOS, and the antenna cell's diode), R and C elements.

The writer is canonical: elements sorted, each capacitor's and resistor's two nodes in
order, numbered afresh, values in one format. Capacitance is written in fF with 5 decimals
(0.01 aF), as ext2spice writes it; ext2spice itself writes any capacitor below 1 aF as 0.
"""
import re
from dataclasses import dataclass, replace
from pathlib import Path

from ..tech.spec import PRE_LAYOUT

_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.I)
_UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
DIODES = ("dantenna",)    # the kit's antenna diode, (anode, cathode) = (substrate, n+)
# the first comment line of every netlist the project makes from an extraction: its MOS
# instances carry the switch of an extracted netlist (tech/spec.py PRE_LAYOUT)
EXTRACTED = f"* layout-extracted netlist: pre_layout={PRE_LAYOUT['extracted']} on every MOS instance"


def value(text: str) -> float:
    """A SPICE number with an optional scale letter: '0.13313f', '7.09619', '0'."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"not a SPICE number: {text}")
    scale = m.group(2)[:1].lower()
    return float(m.group(1)) * _UNIT.get(scale, 1.0)


def cap_text(farad: float) -> str:
    ff = round(farad * 1e15, 5)
    return "0" if ff == 0 else f"{ff:.5f}".rstrip("0").rstrip(".") + "f"


def ohm_text(ohm: float) -> str:
    return f"{ohm:.6g}"


@dataclass(frozen=True)
class Device:
    nodes: tuple          # drain, gate, source, bulk (MOS); anode, cathode (diode)
    model: str
    params: tuple         # "w=1u", "l=0.13u", ...

    def line(self) -> str:
        return " ".join(self.nodes + (self.model,) + self.params)


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple        # Device
    resistors: tuple      # (node, node, ohm)
    caps: tuple           # (node, node, farad)
    head: tuple = ()      # comment lines before .subckt
    path: Path = None

    def nodes(self) -> set:
        out = set(self.ports)
        for d in self.devices:
            out.update(d.nodes)
        for a, b, _ in self.resistors + self.caps:
            out.update((a, b))
        return out


def parse(text: str, path: Path = None) -> Subckt:
    lines = re.sub(r"\n\+", " ", text).splitlines()
    start = next((i for i, l in enumerate(lines) if _SUBCKT.match(l.strip())), None)
    if start is None:
        raise ValueError(f"{path or 'netlist'}: no .subckt")
    m = _SUBCKT.match(lines[start].strip())
    devices, res, caps = [], [], []
    for line in lines[start + 1:]:
        f = line.split(" $")[0].split()          # ext2spice's trailing comments: `$ **FLOATING`
        if not f or f[0].startswith("*"):
            continue
        if f[0].lower() == ".ends":
            break
        kind = f[0][0].upper()
        if kind == "X" and len(f) >= 4:
            # nodes, the model (the last word without '='), then its parameters
            k = next((i for i, t in enumerate(f) if "=" in t), len(f))
            if k < 4:
                raise ValueError(f"{path or 'netlist'}: element not read: {line}")
            devices.append(Device(tuple(f[1:k - 1]), f[k - 1], tuple(f[k:])))
        elif kind == "R" and len(f) == 4:
            res.append((f[1], f[2], value(f[3])))
        elif kind == "C" and len(f) == 4:
            caps.append((f[1], f[2], value(f[3])))
        else:
            raise ValueError(f"{path or 'netlist'}: element not read: {line}")
    head = tuple(l for l in lines[:start] if l.strip())
    return Subckt(m.group(1), tuple(m.group(2).split()), tuple(devices), tuple(res), tuple(caps),
                  head, Path(path).resolve() if path else None)


def read(path) -> Subckt:
    return parse(Path(path).read_text(), path)


def text(sc: Subckt) -> str:
    """Canonical text: devices, resistors, capacitors, each sorted and numbered from 0."""
    devs = sorted(d.line() for d in sc.devices)
    res = sorted((min(a, b), max(a, b), ohm_text(r)) for a, b, r in sc.resistors)
    caps = sorted((min(a, b), max(a, b), cap_text(c)) for a, b, c in sc.caps)
    body = [f"X{k} {l}" for k, l in enumerate(devs)]
    body += [f"R{k} {a} {b} {r}" for k, (a, b, r) in enumerate(res)]
    body += [f"C{k} {a} {b} {c}" for k, (a, b, c) in enumerate(caps)]
    head = list(sc.head) + [""] if sc.head else []
    return "\n".join(head + [f".subckt {sc.name} {' '.join(sc.ports)}"] + body + [".ends"]) + "\n"


def write(sc: Subckt, path: Path) -> Path:
    Path(path).write_text(text(sc))
    return Path(path)


def with_params(sc: Subckt, extra: tuple) -> Subckt:
    """Every MOS instance with `extra` parameters set (replacing a value already there)."""
    keys = {p.partition("=")[0] for p in extra}
    devs = tuple(replace(d, params=tuple(p for p in d.params if p.partition("=")[0] not in keys) + extra)
                 if d.model in MOS else d for d in sc.devices)
    return replace(sc, devices=devs)
