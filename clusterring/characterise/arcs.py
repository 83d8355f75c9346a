"""Timing arcs of a cell from its truth table: for every input and output, the other
inputs' values that make this input decide the output (the first such vector in
counting order), and the sense (inverting or not)."""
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
                    break
    return out
