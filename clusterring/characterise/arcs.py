"""Timing arcs of a cell from its truth table: for every input and output, every state of
the other inputs that lets this input alone decide the output (in counting order), and
the sense (inverting or not). An input of a complex gate has several such states, and
its delay differs between them (the stack that conducts beside it is not the same): each
is characterised, and the Liberty writes one arc per state and a worst-case default."""
from dataclasses import dataclass


@dataclass(frozen=True)
class Arc:
    pin: str
    out: str
    side: tuple          # ((pin, value), ...) for the other inputs
    sense: str           # negative_unate | positive_unate

    @property
    def inverting(self):
        return self.sense == "negative_unate"


def arcs(cell, table) -> list:
    """Every (input, output, sensitising state) of the cell: inputs in the cell's order,
    each input's states in counting order (its first is the state the pin capacitance
    and the rings take)."""
    out = []
    for j, pin in enumerate(cell.inputs):
        for o in cell.outputs:
            for bits in sorted(table):
                if bits[j]:
                    continue
                hi = bits[:j] + (1,) + bits[j + 1:]
                lo_v, hi_v = table[bits][o], table[hi][o]
                if lo_v != hi_v:
                    side = tuple((p, b) for k, (p, b) in enumerate(zip(cell.inputs, bits)) if k != j)
                    out.append(Arc(pin, o, side, "positive_unate" if hi_v > lo_v else "negative_unate"))
    return out


def by_pin(arc_list) -> dict:
    """(input, output) -> its arcs, one per sensitising state, in the order given."""
    out = {}
    for a in arc_list:
        out.setdefault((a.pin, a.out), []).append(a)
    return out
