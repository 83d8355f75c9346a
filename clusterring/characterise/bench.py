"""Instancing an extracted cell in an ngspice bench, with its bulks tied honestly.

A tapless cell's nmos bulk is Magic's global substrate `sub` and its pmos bulk the
NWell port NW; left alone they float and ngspice says nothing (delays come out ~10 %
fast). Every bench ties `sub` to ground and NW to VDD, and refuses a netlist with
any other bulk node.
"""
from pathlib import Path

from ..extract.subckt import DIODES, read as read_subckt
from ..tech.spec import CORNERS
from .spice import lib_line


class BenchError(RuntimeError):
    pass


def header(corner: str, title: str) -> str:
    vdd, temp = CORNERS[corner].vdd, CORNERS[corner].temp_c
    return "\n".join([f"* {title} ({corner})", lib_line(corner), f".temp {temp}",
                      ".global sub", "Vsub sub 0 0", f"Vdd vdd 0 {vdd}", "Vss vss 0 0", ""])


def load(netlist: Path):
    """The subckt, after checking that every bulk is the substrate or a supply port."""
    sc = read_subckt(netlist)
    for k, dev in enumerate(sc.devices):
        name, model = f"X{k}", dev.model
        # a MOS instance's bulk is its fourth node, a diode's substrate its anode (first)
        b = dev.nodes[0] if model in DIODES else dev.nodes[3]
        base = b.split(".")[0]
        ok = (model in ("sg13_lv_nmos", *DIODES) and base in ("sub", "VSS")) or \
             (model == "sg13_lv_pmos" and base in ("NW", "VDD") and base in sc.ports)
        if not ok:
            raise BenchError(f"{netlist.name}: {name} ({model}) has bulk {b}, which no bench drives")
    return sc


def instance(sc, name: str, nets: dict) -> str:
    """X line for the subckt; nets maps port -> node (VDD/VSS/NW default to the supplies)."""
    default = {"VDD": "vdd", "VSS": "vss", "NW": "vdd", "sub": "sub"}   # a tap joins VSS to the substrate
    missing = [p for p in sc.ports if p not in nets and p not in default]
    if missing:
        raise BenchError(f"{sc.name}: ports {missing} left unconnected")
    return f"X{name} " + " ".join(nets.get(p, default.get(p)) for p in sc.ports) + f" {sc.name}"
