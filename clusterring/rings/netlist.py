"""The netlist of a ring (instances of library cells and their nets), independent of layout.

Groups of instances, in the order they will sit along the rows: each stage with the tie
cells its tied inputs need and, for fan-out above one, the extra copies it drives.
"""
from dataclasses import dataclass, field

from .spec import ENABLE, STAGES



@dataclass(frozen=True)
class Parts:
    """The cells a ring is made of besides the cell under test."""
    enable: str = ENABLE                  # a NAND2: A from the last stage, B the enable
    buffer: str = "cr_buf_1"              # reads the ring out, so no stage sees the pad side
    tiehi: str = "cr_tiehi"
    tielo: str = "cr_tielo"

    def tie(self, value):
        return (self.tiehi, "L_HI") if value else (self.tielo, "L_LO")


OURS = Parts()


@dataclass
class Inst:
    name: str
    cell: str
    pins: dict            # pin -> net


@dataclass
class Block:
    name: str
    groups: list = field(default_factory=list)     # [[Inst]] in placement order
    ports: list = field(default_factory=list)      # port nets besides VDD and VSS
    probes: list = field(default_factory=list)     # inner nets named in the layout (bench probes)

    @property
    def insts(self):
        return [i for g in self.groups for i in g]


def _tied(prefix, side, parts):
    """Tie cells for the inputs in `side` ((pin, value), ...); the pins they drive."""
    ties, pins = [], {}
    for value in sorted({v for _, v in side}):
        cell, out = parts.tie(value)
        net = f"{prefix}_{'hi' if value else 'lo'}"
        ties.append(Inst(f"{prefix}_tie{'hi' if value else 'lo'}", cell, {out: net}))
        for p, v in side:
            if v == value:
                pins[p] = net
    return ties, pins


def ring_block(spec, cells: dict, parts: Parts = OURS) -> Block:
    """cells: name -> a netlist of the cell under test (for its pin names)."""
    c = cells[spec.cell]
    out_pin = c.outputs[0]
    net = [f"n{k}" for k in range(STAGES + 1)]
    b = Block(spec.name, ports=["EN", "OUT"], probes=net)
    # the enable stage, and the loads on its output beyond the first stage
    enable = Inst("en", parts.enable, {"A": net[STAGES], "B": "EN", "Y": net[0]})
    b.groups.append([enable] + _loads(spec, out_pin, 0, net[0], parts))
    for k in range(1, STAGES + 1):
        ties, tied = _tied(f"s{k}", spec.side, parts)
        stage = Inst(f"s{k}", spec.cell, dict(tied, **{spec.pin: net[k - 1], out_pin: net[k]}))
        b.groups.append(ties + [stage] + _loads(spec, out_pin, k, net[k], parts, tied))
    # the ring is read through a buffer, so no stage sees the pad side
    b.groups.append([Inst("obuf", parts.buffer, {"A": net[STAGES], "X": "OUT"})])
    return b


def _loads(spec, out_pin, k, drive_net, parts, tied=None):
    """FO-1 more copies of the cell at the same input position, loading `drive_net`."""
    if spec.fanout == 1:
        return []
    out = []
    if tied is None:
        ties, tied = _tied(f"l{k}", spec.side, parts)
        out += ties
    for j in range(1, spec.fanout):
        out.append(Inst(f"l{k}_{j}", spec.cell, dict(tied, **{spec.pin: drive_net, out_pin: f"l{k}_{j}_y"})))
    return out


def block_cdl(block: Block, cells: dict) -> str:
    """The block as a .SUBCKT of library cells: ports, then VDD VSS; a cell with devices
    gets its NWell and substrate pins (the tapless LVS form) tied to VDD and VSS."""
    lines = [f".SUBCKT {block.name} {' '.join(block.ports)} VDD VSS"]
    for inst in block.insts:
        c = cells[inst.cell]
        nets = [inst.pins.get(p, p if p in ("VDD", "VSS") else f"{inst.name}_{p}_open") for p in c.pins]
        if c.has_bulk:
            nets += ["VDD", "VSS"]
        lines.append(f"X{inst.name} {' '.join(nets)} {inst.cell}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
