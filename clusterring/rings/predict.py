"""A ring's period as the library's own Liberty tables predict it.

Every stage of the loop (the enable, then the cells under test) is one arc of its cell,
the one written for the state its tied inputs hold (a `when` arc, or the input's only arc);
its load is the sum of the Liberty pin capacitances on its output net (no wire). An edge
is walked round the loop, each stage's output transition becoming the next one's input
slew, until the period settles. The ring's extracted netlist adds the wiring and its
resistance, so the measured period is expected somewhat longer than this.
"""
import re

from ..verify.liberty_check import arc_for_state, interpolate, parse
from ..views import liberty_read as lr
from .spec import STAGES


def pin_caps(text: str) -> dict:
    """(cell, pin) -> capacitance, pF."""
    return {(name, p.args[0]): float(p.attr("capacitance"))
            for name, c in lr.cells(lr.read(text)).items() for p in c.children("pin") if p.attr("capacitance")}


def lookup(table, slew, load):
    """Bilinear in the table, extended linearly past its edges."""
    return interpolate(table, slew, load, extrapolate=True)


def tied(inst) -> dict:
    """A stage's tied inputs: the ring's netlist names a tie cell's net *_hi or *_lo."""
    return {p: int(n.endswith("_hi")) for p, n in inst.pins.items() if n.endswith(("_hi", "_lo"))}


class Predictor:
    def __init__(self, liberty_text: str):
        self.lib = parse(liberty_text)
        self.caps = pin_caps(liberty_text)

    def arc(self, cell, pin, out, state):
        """(sense, tables) of pin -> out with the other inputs at `state`."""
        a = arc_for_state(self.lib[cell], pin, out, state)
        return a.sense, a.tables

    def period(self, block) -> float:
        """ns. The loop: n_STAGES -> enable -> n0 -> s1 -> ... -> n_STAGES."""
        load = {}
        for inst in block.insts:
            for pin, net in inst.pins.items():
                if (inst.cell, pin) in self.caps:
                    load[net] = load.get(net, 0.0) + self.caps[(inst.cell, pin)]
        first, rest = None, []
        for inst in block.insts:
            if inst.name == "en":
                first = (inst.cell, "A", "Y", {"B": 1}, load[inst.pins["Y"]])     # B: EN, high while it runs
            elif re.fullmatch(r"s\d+", inst.name):
                outp = "Y" if "Y" in inst.pins else "X"
                sw = next(p for p, n in inst.pins.items() if re.fullmatch(r"n\d+", n) and p != outp)
                rest.append((int(inst.name[1:]), (inst.cell, sw, outp, tied(inst), load[inst.pins[outp]])))
        stages = [first] + [st for _, st in sorted(rest)]
        if first is None or len(stages) != STAGES + 1:
            raise ValueError(f"{block.name}: {len(stages)} stages in the loop")
        rising, slew, total = True, 0.05, []
        for _ in range(4):                 # four periods: the slews settle within two
            trip = 0.0
            for _ in range(2):
                for cell, pin, outp, state, c in stages:
                    sense, tabs = self.arc(cell, pin, outp, state)
                    out_rising = rising != (sense == "negative_unate")
                    d = lookup(tabs["cell_rise" if out_rising else "cell_fall"], slew, c)
                    slew = lookup(tabs["rise_transition" if out_rising else "fall_transition"], slew, c)
                    trip += d
                    rising = out_rising
            total.append(trip)
        return total[-1]
