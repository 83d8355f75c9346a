"""Physical stack position of every ring input, ours and the kit's counterpart's.

A ring compares one of our cell's inputs with a kit cell's input (kit.COUNTERPARTS). The
pair is only a fair comparison if both inputs sit at the same place in their transistor
stacks: a device next to the output switches its own drain node only, one nearer the rail
must also pull the stack's internal nodes. This module measures that place from the
netlists (our views/clusterring.cdl and the kit's sg13g2_stdcell.cdl), it changes nothing.

Position of an input in one network (the NMOS pull-down or the PMOS pull-up) of a single
static CMOS stage: (dist, chain)
  dist   graph distance from the output node to the device the input gates, counted in
         devices of that network: 0 = a channel terminal on the output, 1 = one device
         between it and the output, ...; an input gating several devices: the nearest one;
  chain  the number of devices in the longest output-to-rail series path through that
         device (among equally near devices, the longest).
Written "dist/chain": "0/2" is the device at the output end of a two-high stack.

A cell with more than one stage (a buffer, an input inverter: a device gated by an internal
net) has no such position: positions() returns None and undefined() says why.

    python -m clusterring.rings.positions     the pairing table (markdown) and its count
"""
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ..tech.pdk import pdk

OUR_CDL = Path(__file__).resolve().parents[2] / "views" / "clusterring.cdl"
POWER = {"VDD", "VPWR", "VCC"}
GROUND = {"VSS", "VGND", "GND", "0"}
NETWORKS = ("n", "p")


def kit_cdl() -> Path:
    return pdk() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"


# --- CDL -------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    name: str
    kind: str            # "n" or "p"
    d: str
    g: str
    s: str
    b: str
    model: str
    params: tuple = ()   # ((key, value), ...), keys lower case

    def param(self, key, default=None):
        return dict(self.params).get(key.lower(), default)


@dataclass
class Subckt:
    name: str
    ports: list
    pininfo: dict = field(default_factory=dict)    # pin -> "I" | "O" | "B" (from *.PININFO)
    devices: list = field(default_factory=list)    # MOS devices
    others: list = field(default_factory=list)     # every other element line, as read

    @property
    def outputs(self):
        if self.pininfo:
            return [p for p in self.ports if self.pininfo.get(p) == "O"]
        gates = {d.g for d in self.devices}
        return [p for p in self.ports if p not in gates and not _supply(p, self)]

    @property
    def inputs(self):
        if self.pininfo:
            return [p for p in self.ports if self.pininfo.get(p) == "I"]
        gates = {d.g for d in self.devices}
        return [p for p in self.ports if p in gates and not _supply(p, self)]


def _supply(net, cell):
    if cell.pininfo.get(net) == "B":
        return True
    return net.upper() in POWER | GROUND


def _kind(model: str):
    m = model.lower()
    if "nmos" in m:
        return "n"
    if "pmos" in m:
        return "p"
    return None


def _logical_lines(text):
    """Lines with '+' continuations joined; comment lines ('*') kept only for *.PININFO."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        s = line.strip()
        if not s:
            continue
        if s.startswith("+"):
            if not out:
                raise ValueError(f"continuation line with nothing to continue: {raw!r}")
            out[-1] += " " + s[1:].strip()
            continue
        out.append(s)
    return out


def parse(text: str) -> dict:
    """Every .SUBCKT of a CDL/SPICE text: name -> Subckt. MOS devices
    `M<name> d g s b <model> [k=v ...]` (w, l, m, ng in any order and case) are kept as
    Devices of kind n/p when the model name says nmos/pmos; any other element line is kept
    in Subckt.others. Nested .SUBCKT is refused."""
    cells, cur = {}, None
    for line in _logical_lines(text):
        low = line.lower()
        if low.startswith("*.pininfo"):
            if cur is not None:
                for item in line.split()[1:]:
                    pin, _, role = item.rpartition(":")
                    cur.pininfo[pin] = role.upper()
            continue
        if line.startswith("*"):
            continue
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            if cur is not None:
                raise ValueError(f"nested .SUBCKT {tok[1]} inside {cur.name}")
            ports = [t for t in tok[2:] if "=" not in t]
            cur = Subckt(tok[1], ports)
        elif head == ".ends":
            if cur is None:
                raise ValueError(".ENDS without .SUBCKT")
            cells[cur.name] = cur
            cur = None
        elif head.startswith("."):
            continue                       # .GLOBAL, .PARAM, .INCLUDE, ...: no devices
        elif cur is None:
            continue                       # top-level elements: not part of any cell
        elif head.startswith("m"):
            if len(tok) < 6:
                raise ValueError(f"{cur.name}: short MOS line {line!r}")
            params = tuple((k.lower(), v) for k, _, v in (t.partition("=") for t in tok[6:]) if _ == "=")
            kind = _kind(tok[5])
            if kind is None:
                cur.others.append(line)
            else:
                cur.devices.append(Device(tok[0], kind, tok[1], tok[2], tok[3], tok[4], tok[5], params))
        else:
            cur.others.append(line)
    if cur is not None:
        raise ValueError(f".SUBCKT {cur.name} has no .ENDS")
    return cells


@lru_cache(maxsize=None)
def read(path) -> dict:
    return parse(Path(path).read_text())


# --- positions -------------------------------------------------------------------------------
@dataclass(frozen=True)
class Stack:
    """An input's place in one network: dist devices from the output, in a chain of `chain`."""
    dist: int
    chain: int

    def __str__(self):
        return f"{self.dist}/{self.chain}"


@dataclass(frozen=True)
class Position:
    n: Stack    # None if the pin gates no NMOS
    p: Stack    # None if the pin gates no PMOS

    def __str__(self):
        return f"n {self.n or '-'}, p {self.p or '-'}"


def _rail(cell: Subckt, kind: str) -> str:
    names = GROUND if kind == "n" else POWER
    bulks = {d.b for d in cell.devices if d.kind == kind}
    for net in sorted(bulks) + cell.ports:
        if net.upper() in names:
            return net
    raise ValueError(f"{cell.name}: no {'ground' if kind == 'n' else 'power'} rail among {cell.ports}")


def undefined(cell: Subckt):
    """Why the cell has no stack positions (a text), or None for a single inverting stage."""
    outs = cell.outputs
    if len(outs) != 1:
        return f"{len(outs)} outputs {outs}: not a single stage"
    if cell.others:
        return f"other elements than MOS devices: {cell.others[0].split()[0]}..."
    if not cell.devices:
        return "no MOS devices"
    out = outs[0]
    ins = set(cell.inputs)
    inner = sorted({d.g for d in cell.devices if d.g not in ins})
    if inner:
        drv = sorted(d.name for d in cell.devices if inner[0] in (d.d, d.s))
        return (f"multi-stage: gate net {inner[0]} is not an input "
                f"(driven by {', '.join(drv) or 'nothing'}), e.g. an internal inverter")
    for kind in NETWORKS:
        devs = [d for d in cell.devices if d.kind == kind]
        if not devs:
            return f"no {kind}mos network"
        try:
            rail = _rail(cell, kind)
        except ValueError as e:
            return str(e)
        chain = _longest(devs, out, rail)
        lost = sorted(n for n, c in chain.items() if c == 0)
        if lost:
            return (f"{kind}mos {', '.join(lost)} on no path from the output {out} to {rail}: "
                    f"not a single stage")
    return None


def _distances(devs, out, rail) -> dict:
    """Net -> fewest devices between the output and it (breadth first; never through the rail)."""
    dist, todo = {out: 0}, [out]
    while todo:
        nxt = []
        for net in todo:
            if net == rail:
                continue
            for d in devs:
                for a, b in ((d.d, d.s), (d.s, d.d)):
                    if a == net and b not in dist:
                        dist[b] = dist[net] + 1
                        nxt.append(b)
        todo = nxt
    return dist


def _longest(devs, out, rail) -> dict:
    """Device name -> devices in the longest simple output-to-rail path through it."""
    best = {d.name: 0 for d in devs}

    def walk(net, seen_nets, path):
        if net == rail:
            for name in path:
                best[name] = max(best[name], len(path))
            return
        for d in devs:
            if d.name in path or net not in (d.d, d.s):
                continue
            other = d.s if net == d.d else d.d
            if other in seen_nets:
                continue
            walk(other, seen_nets | {other}, path + (d.name,))

    walk(out, frozenset({out}), ())
    return best


def network(cell: Subckt, kind: str) -> dict:
    """Input pin -> Stack in one network of a single-stage cell (pins gating none: absent)."""
    out = cell.outputs[0]
    rail = _rail(cell, kind)
    devs = [d for d in cell.devices if d.kind == kind]
    dist = _distances(devs, out, rail)
    chain = _longest(devs, out, rail)
    res = {}
    for pin in cell.inputs:
        cands = [Stack(min(dist.get(d.d, 1 << 30), dist.get(d.s, 1 << 30)), chain[d.name])
                 for d in devs if d.g == pin]
        if cands:
            near = min(c.dist for c in cands)
            res[pin] = Stack(near, max(c.chain for c in cands if c.dist == near))
    return res


def positions(cell: Subckt):
    """Input pin -> Position, or None when the cell is not a single inverting stage
    (undefined(cell) says why)."""
    if undefined(cell) is not None:
        return None
    nets = {k: network(cell, k) for k in NETWORKS}
    return {pin: Position(nets["n"].get(pin), nets["p"].get(pin)) for pin in cell.inputs}


# --- pairings --------------------------------------------------------------------------------
@dataclass
class Row:
    cell: str
    pin: str
    kit_cell: str
    kit_pin: str
    ours: Position        # None: undefined (multi-stage)
    kit: Position
    same: bool            # None when either position is undefined
    why: str = ""
    note: str = ""        # the COUNTERPARTS note


def _differs(a: Position, b: Position) -> str:
    """Which network differs, and how: 'pmos ours 0/2, kit 1/2 (distance)'."""
    parts = []
    for k in NETWORKS:
        x, y = getattr(a, k), getattr(b, k)
        if x == y:
            continue
        if x is None or y is None:
            how = "one gates no device here"
        else:
            how = "distance from the output" if x.dist != y.dist else "same distance, longer chain" \
                if x.chain > y.chain else "same distance, shorter chain"
        parts.append(f"{k}mos ours {x or 'none'}, kit {y or 'none'} ({how})")
    return "; ".join(parts)


def pairings(counterparts=None, ours=None, kit=None) -> list:
    """One Row per (our cell, our input) of COUNTERPARTS (every input of our cell, also those
    the kit maps onto one and the same kit pin). ours, kit: parsed CDL (name -> Subckt),
    default our views/clusterring.cdl and the kit's sg13g2_stdcell.cdl."""
    if counterparts is None:
        from .kit import COUNTERPARTS as counterparts
    ours = read(OUR_CDL) if ours is None else ours
    kit = read(kit_cdl()) if kit is None else kit
    rows = []
    for name, (kname, pinmap, held, note) in counterparts.items():
        if name not in ours:
            raise KeyError(f"{name} is not in our CDL")
        if kname not in kit:
            raise KeyError(f"{kname} is not in the kit CDL")
        oc, kc = ours[name], kit[kname]
        op, kp = positions(oc), positions(kc)
        for pin in oc.inputs or list(pinmap):
            kpin = pinmap.get(pin)
            a = op[pin] if op else None
            b = kp.get(kpin) if kp and kpin else None
            row = Row(name, pin, kname, kpin, a, b, None, "", note)
            if kpin is None:
                row.why = "no kit pin paired"
            elif op is None or kp is None:
                row.why = "; ".join(f"{w} {c.name}: position undefined, {undefined(c)}"
                                    for w, c, p in (("ours", oc, op), ("kit", kc, kp)) if p is None)
            else:
                row.same = a == b
                if not row.same:
                    match = [q for q in kc.inputs if q not in held and kp[q] == a]
                    diff = _differs(a, b)
                    if match:
                        row.why = f"{diff}; kit pin {'/'.join(match)} has our position"
                    else:
                        row.why = (f"{diff}; topology differs: no kit input "
                                   f"{'(held: ' + ', '.join(held) + ') ' if held else ''}"
                                   f"has our position {a}")
            rows.append(row)
    return rows


def count(rows) -> tuple:
    """(same, defined): ring inputs paired at the same position, of those with a position."""
    defined = [r for r in rows if r.same is not None]
    return sum(r.same for r in defined), len(defined)


def table(rows) -> str:
    out = ["| our cell | pin | kit cell | kit pin | ours n | ours p | kit n | kit p | same | why |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        cols = [r.cell, r.pin, r.kit_cell, r.kit_pin or "-"]
        for pos in (r.ours, r.kit):
            cols += [str(pos.n or "-"), str(pos.p or "-")] if pos else ["undef", "undef"]
        cols += ["-" if r.same is None else ("yes" if r.same else "**no**"), r.why.replace("|", "/")]
        out.append("| " + " | ".join(cols) + " |")
    return "\n".join(out)


def report(rows=None) -> str:
    rows = pairings() if rows is None else rows
    n, m = count(rows)
    undef = sorted({r.cell for r in rows if r.same is None})
    lines = ["Stack position of each ring input, written dist/chain per network: devices between "
             "the output and the input's device / devices in the longest output-to-rail series "
             "path through it.", "", table(rows), "",
             f"{n} of {m} ring inputs paired at the same physical position"]
    if undef:
        lines.append(f"({len(undef)} more cells with no stack position, multi-stage: {', '.join(undef)})")
    return "\n".join(lines)


def main(argv=None):
    print(report())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
