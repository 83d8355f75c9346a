"""Antenna figures of every pin, read from the cell's GDS (not from the generator's data).

A net's gate area is the GatPoly over Activ (the transistor channels) whose GatPoly is on
that net; its diffusion area is the Activ outside GatPoly (sources, drains, diode and tie
diffusion) that a Cont joins to that net. The net of a pin is the connected conductor under
its Metal1 label: GatPoly - Cont - Metal1 - Via1 - Metal2, and Activ - Cont - Metal1.
LEF 5.8 writes them on the pin as ANTENNAGATEAREA (inputs) and ANTENNADIFFAREA (outputs,
and the antenna diode's pin), in um2, on the layer the pin is drawn on (LEF/DEF 5.8
Language Reference, "Macro Pin Statements": ANTENNAGATEAREA, ANTENNADIFFAREA).
"""
from dataclasses import dataclass, field

import klayout.db as kdb

from ..tech.rules import layer

# conductors joined by a cut, in the order the connectivity is declared
CONNECT = (("GatPoly", "Cont"), ("Diffusion", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"))
PIN_LAYER = "Metal1"


@dataclass
class NetAntenna:
    gate: dict = field(default_factory=dict)    # net -> nm2 of gate (GatPoly over Activ)
    diff: dict = field(default_factory=dict)    # net -> nm2 of diffusion (Activ not under GatPoly)


def _layer(ly, l2n, name):
    li = ly.find_layer(*layer(name))
    if li is None:
        li = ly.layer(*layer(name))     # an empty layer: the cell has none of it
    return l2n.make_layer(li, name)


def net_areas(ly, cell) -> NetAntenna:
    """Gate and diffusion area of every labelled net of one cell (flat: our cells have no hierarchy)."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    activ, poly = _layer(ly, l2n, "Activ"), _layer(ly, l2n, "GatPoly")
    regions = {"GatPoly": poly, "Diffusion": activ - poly}
    gate = activ & poly
    for name in ("Cont", "Metal1", "Via1", "Metal2"):
        regions[name] = _layer(ly, l2n, name)
    l2n.register(regions["Diffusion"], "Diffusion")
    l2n.register(gate, "Gate")
    for r in regions.values():
        l2n.connect(r)
    for a, b in CONNECT:
        l2n.connect(regions[a], regions[b])
    l2n.connect(gate, poly)             # a channel belongs to its gate's net
    text = ly.find_layer(*layer("Metal1.text"))
    if text is not None:
        labels = l2n.make_text_layer(text, "Metal1.text")
        l2n.connect(regions["Metal1"], labels)
    l2n.extract_netlist()
    out = NetAntenna()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    for net in circuit.each_net():
        if not net.name:
            continue
        for key, reg in (("gate", gate), ("diff", regions["Diffusion"])):
            area = l2n.shapes_of_net(net, reg, True).merged().area()
            if area:
                getattr(out, key)[net.name] = getattr(out, key).get(net.name, 0) + area
    return out


def um2(v_nm2: int) -> str:
    """An area in um2 as LEF writes it: exact (our grid is 5 nm, so at most 6 decimals), at least 3."""
    s = f"{v_nm2 / 1e6:.6f}".rstrip("0")
    whole, frac = s.split(".")
    return f"{whole}.{frac.ljust(3, '0')}"


def pin_lines(areas: NetAntenna, pin: str, direction: str, indent="    ") -> list:
    """The antenna statements of one signal pin: the gate area it drives into (an input) or the
    diffusion it connects (an output, or an input that is a diode's cathode)."""
    lines = []
    if direction == "INPUT" and areas.gate.get(pin):
        lines.append(f"{indent}ANTENNAGATEAREA {um2(areas.gate[pin])} LAYER {PIN_LAYER} ;")
    if areas.diff.get(pin) and (direction == "OUTPUT" or not areas.gate.get(pin)):
        lines.append(f"{indent}ANTENNADIFFAREA {um2(areas.diff[pin])} LAYER {PIN_LAYER} ;")
    return lines


def parse(lef_text: str) -> dict:
    """(macro, pin) -> {"ANTENNAGATEAREA": um2, "ANTENNADIFFAREA": um2} from LEF text."""
    out, macro, pin = {}, None, None
    for line in lef_text.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == "MACRO":
            macro, pin = f[1], None
        elif f[0] == "PIN" and macro:
            pin = f[1]
        elif f[0] == "END" and len(f) > 1 and f[1] in (pin, macro):
            pin = None if f[1] == pin else pin
            macro = None if f[1] == macro else macro
        elif f[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") and macro and pin:
            out.setdefault((macro, pin), {})[f[0]] = float(f[1])
    return out
