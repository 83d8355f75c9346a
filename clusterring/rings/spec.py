"""Which rings exist, and how each one's off-path inputs are tied.

A ring: an enable stage (cr_nand2_1: A from the last stage, B the enable) and STAGES copies
of the cell under test in a chain, each switching through the same input position. The
other inputs of every stage are tied, through cr_tiehi / cr_tielo, to the first values (in
counting order of the truth table) under which that position alone sets the output, so each
stage passes the edge on (inverting or not). With STAGES even and the enable inverting, a
ring of inverting stages inverts an odd number of times.
"""
from dataclasses import dataclass

from ..verify.liberty_check import sensitising as sensitising_vector

STAGES = 10
FANOUT_CELLS = ("cr_inv_1", "cr_nand2_1", "cr_nand3_1", "cr_nand4_1", "cr_nor2_1", "cr_nor3_1", "cr_nor4_1")
ENABLE = "cr_nand2_1"
KIT_PREFIX = "sg13g2_"


@dataclass(frozen=True)
class RingSpec:
    cell: str
    pin: str          # the switching input
    position: int     # its index among the cell's inputs (0 = first letter)
    fanout: int
    side: tuple       # ((pin, 0/1), ...) the tied inputs
    inverting: bool

    @property
    def name(self):
        if self.cell.startswith(KIT_PREFIX):      # a comparison ring of the kit's cells
            return f"kit_{self.cell[len(KIT_PREFIX):]}_{self.pin}_fo{self.fanout}"
        return f"ring_{self.cell[3:]}_{self.pin}_fo{self.fanout}"


def sensitising(cell, table, j, held=None):
    """(side values, inverting) under which input j alone decides the output: the first
    such vector in counting order, among those that keep the `held` pins at their values."""
    held = held or {}
    keep = {bits: v for bits, v in table.items()
            if all(bits[cell.inputs.index(p)] == x for p, x in held.items())}
    pin, out = cell.inputs[j], cell.outputs[0]
    side = sensitising_vector(cell, pin, keep)
    lo = keep[tuple(0 if p == pin else side[p] for p in cell.inputs)][out]
    hi = keep[tuple(1 if p == pin else side[p] for p in cell.inputs)][out]
    return tuple(side.items()), hi < lo


def ring_specs(cells, tables) -> list:
    """Every ring of the test chip, in catalogue order: FO1 for every logic cell and input,
    FO2 and FO4 as well for the fan-out study cells."""
    out = []
    for c in cells:
        if c.kind != "logic":
            continue
        for j, pin in enumerate(c.inputs):
            side, inv = sensitising(c, tables[c.name], j)
            for fo in ((1, 2, 4) if c.name in FANOUT_CELLS else (1,)):
                out.append(RingSpec(c.name, pin, j, fo, side, inv))
    return out


class RingSpecError(ValueError):
    pass


def check(spec: RingSpec, cell, table: dict):
    """Under its held values, the switching input alone must set the output, inverting as
    the spec says; and the loop (the stages and the inverting enable) must invert an odd
    number of times. table: the cell's truth table from the Verilog model."""
    held = dict(spec.side)
    if set(held) | {spec.pin} != set(cell.inputs) or spec.pin in held:
        raise RingSpecError(f"{spec.name}: holds {sorted(held)}, switches {spec.pin}; the cell has {cell.inputs}")
    out = cell.outputs[0]
    lo = table[tuple(0 if p == spec.pin else held[p] for p in cell.inputs)][out]
    hi = table[tuple(1 if p == spec.pin else held[p] for p in cell.inputs)][out]
    if lo == hi:
        raise RingSpecError(f"{spec.name}: with {held} the output does not follow {spec.pin}")
    if (hi < lo) != spec.inverting:
        raise RingSpecError(f"{spec.name}: the stage {'inverts' if hi < lo else 'does not invert'}, unlike its spec")
    if (STAGES * spec.inverting + 1) % 2 == 0:
        raise RingSpecError(f"{spec.name}: the loop inverts an even number of times")
