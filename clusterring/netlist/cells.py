"""Catalogue entry -> cell netlist (devices, pins, function), independent of any layout."""
import dataclasses
import itertools
from dataclasses import dataclass, field

from ..tech.rules import nm
from ..tech.template import L_MIN, WN_UNIT, WP_UNIT, antenna_diode
from .logic import CatalogError, evaluate, from_network, inputs, parse_stage, verilog_expr
from .network import Device, build_network, dual_conducts


# --- catalogue entry kinds -------------------------------------------------
@dataclass(frozen=True)
class Logic:
    """Static CMOS cell: one or more inverting stages, each 'OUT = !(expr)'."""
    base: str
    stages: tuple
    drives: tuple = (1,)
    stage_drives: dict = field(default_factory=dict)   # drive -> drive of each stage
    pulldown: tuple = ()   # alternatively: one stage given by its pull-down edges (gate, a, b)


@dataclass(frozen=True)
class FlipFlop:
    """Static master-slave flip-flop from static stages ('OUT = !(expr)') and transmission
    gates (a, b, nmos gate, pmos gate), all drawn by the same generator as the logic cells."""
    base: str
    stages: tuple
    pass_gates: tuple
    data: str
    clock: str
    reset: str           # active low, asynchronous: Q = 0 while it is low
    outputs: tuple       # (Q, Q_N)
    drives: tuple = (1,)


@dataclass(frozen=True)
class Tie:
    base: str
    output: str
    high: bool


@dataclass(frozen=True)
class Tap:
    base: str
    sites: int


@dataclass(frozen=True)
class Fill:
    base: str
    sites: tuple


@dataclass(frozen=True)
class Antenna:
    """An antenna diode: n+ diffusion to the substrate on one input pin, for the router's
    antenna repair (the kit's dantenna device)."""
    base: str
    pin: str
    sites: int


# --- devices other than transistors ------------------------------------------
@dataclass(frozen=True)
class Diode:
    name: str
    model: str      # the kit's device name (its LVS extracts it by this name)
    anode: str
    cathode: str
    w: int          # nm
    l: int          # nm

    @property
    def area(self):         # nm2
        return self.w * self.l

    @property
    def perimeter(self):    # nm
        return 2 * (self.w + self.l)


# --- the netlist of one cell -----------------------------------------------
@dataclass
class Stage:
    out: str
    tree: object


@dataclass
class CellNetlist:
    name: str
    kind: str                 # logic | seq | tie | tap | fill | antenna
    inputs: list
    outputs: list
    devices: list
    stages: list = field(default_factory=list)   # for the Verilog model
    tie_value: int = None
    sites: int = None         # fixed width (tap, fill)
    seq: dict = None          # flip-flop roles: data, clock, reset (pin names)
    diodes: list = field(default_factory=list)   # Diode (the antenna cell)

    @property
    def pins(self):
        return self.outputs + self.inputs + ["VDD", "VSS"]

    @property
    def has_bulk(self) -> bool:
        """The cell has devices over the substrate or in its NWell, which a row's taps tie:
        its tapless form has the bulk pins NW and SUB."""
        return bool(self.devices or self.diodes)

    def evaluate(self, values: dict) -> dict:
        """Logic value of every stage output for the given input values."""
        v = dict(values)
        for st in self.stages:
            v[st.out] = not evaluate(st.tree, v)
        return {o: int(v[o]) for o in self.outputs}


def cell_name(base, drive=None):
    return f"cr_{base}" if drive is None else f"cr_{base}_{drive}"


def _static_stages(name, parsed, sdrives):
    """Pull-down and dual pull-up of every (out, tree) stage at its drive, each checked
    complementary: (devices, stages, nets the stages drive)."""
    grid = nm("grid")
    devices, stages, driven = [], [], set()
    for si, ((out, tree), sd) in enumerate(zip(parsed, sdrives)):
        if out in driven:
            raise CatalogError(f"{name}: net {out} is driven by two stages")
        driven.add(out)
        _check_complementary(name, tree)
        many = len(parsed) > 1
        devices += build_network(tree, "n", out, "VSS", WN_UNIT, sd, L_MIN, f"sn{si}_" if many else "sn", grid)
        devices += build_network(tree, "p", out, "VDD", WP_UNIT, sd, L_MIN, f"sp{si}_" if many else "sp", grid)
        stages.append(Stage(out, tree))
    return devices, stages, driven


def _logic_cell(entry: Logic, drive: int) -> CellNetlist:
    name = cell_name(entry.base, drive)
    sdrives = entry.stage_drives.get(drive, (drive,) * max(1, len(entry.stages) or 1))
    parsed = []
    if entry.pulldown:
        out = "Y"
        parsed.append((out, from_network(entry.pulldown, out, "VSS", name)))
    for text in entry.stages:
        parsed.append(parse_stage(text, name))
    if len(sdrives) != len(parsed):
        raise CatalogError(f"{name}: {len(parsed)} stages but {len(sdrives)} stage drives")
    devices, stages, driven = _static_stages(name, parsed, sdrives)
    ins = []
    for st in stages:
        ins += [i for i in inputs(st.tree) if i not in driven and i not in ins]
    outs = [stages[-1].out]
    return CellNetlist(name, "logic", ins, outs, _named(devices), stages)


def _flip_flop(entry: FlipFlop, drive: int) -> CellNetlist:
    """Stages as in a logic cell; each transmission gate is an nmos and a pmos between the
    same two nets. Devices are listed so that the k-th nmos and the k-th pmos of one gate
    net (the placer pairs them on one poly column) share a diffusion net."""
    name = cell_name(entry.base, drive)
    parsed = [parse_stage(text, name) for text in entry.stages]
    devices, stages, driven = _static_stages(name, parsed, (drive,) * len(parsed))
    for a, b, gn, gp in entry.pass_gates:
        # a pass gate only charges the next gate: unit width, like an inverter's devices
        devices.append(Device("", "n", b, gn, a, WN_UNIT * drive, L_MIN, 1))
        devices.append(Device("", "p", b, gp, a, WP_UNIT * drive, L_MIN, 1))
    ins = [entry.data, entry.clock, entry.reset]
    nets = {d.g for d in devices} | {t for d in devices for t in (d.d, d.s)}
    missing = [p for p in ins + list(entry.outputs) if p not in nets]
    if missing:
        raise CatalogError(f"{name}: pins {missing} touch no device")
    undriven = {d.g for d in devices} - driven - set(ins) - {t for a, b, _, _ in entry.pass_gates for t in (a, b)}
    if undriven:
        raise CatalogError(f"{name}: gate nets {sorted(undriven)} are driven by nothing")
    return CellNetlist(name, "seq", ins, list(entry.outputs), _named(devices), stages,
                       seq={"data": entry.data, "clock": entry.clock, "reset": entry.reset})


def _check_complementary(name, tree):
    """Pull-up and pull-down must conduct exclusively for every input vector."""
    names = inputs(tree)
    for bits in itertools.product((0, 1), repeat=len(names)):
        v = dict(zip(names, bits))
        if dual_conducts(tree, "n", v) == dual_conducts(tree, "p", v):
            raise CatalogError(f"{name}: pull-up and pull-down are not complementary")


def _named(devices):
    """MN0.. / MP0.. in generation order: short names, numbered as the devices were made."""
    out, count = [], {"n": 0, "p": 0}
    for d in devices:
        out.append(dataclasses.replace(d, name=f"M{d.kind.upper()}{count[d.kind]}"))
        count[d.kind] += 1
    return out


def _tie_cell(entry: Tie) -> CellNetlist:
    # A diode-connected device holds the internal gate net t at its rail; the
    # output device, gated by t, drives the pin. No gate touches a rail directly.
    name, o = cell_name(entry.base), entry.output
    if entry.high:
        devs = [Device("", "n", "t", "t", "VSS", WN_UNIT, L_MIN, 1),
                Device("", "p", o, "t", "VDD", WP_UNIT, L_MIN, 1)]
    else:
        devs = [Device("", "n", o, "t", "VSS", WN_UNIT, L_MIN, 1),
                Device("", "p", "t", "t", "VDD", WP_UNIT, L_MIN, 1)]
    return CellNetlist(name, "tie", [], [o], _named(devs), tie_value=int(entry.high))


def _antenna_cell(entry: Antenna) -> CellNetlist:
    # the substrate is the anode: VSS here, the cell's SUB pin in the tapless form
    side = antenna_diode(entry.sites)
    d = Diode("D0", "dantenna", "VSS", entry.pin, side, side)
    return CellNetlist(cell_name(entry.base), "antenna", [entry.pin], [], [], sites=entry.sites, diodes=[d])


def build_cells(catalog) -> list[CellNetlist]:
    cells = []
    for entry in catalog:
        if isinstance(entry, Logic):
            cells += [_logic_cell(entry, d) for d in entry.drives]
        elif isinstance(entry, FlipFlop):
            cells += [_flip_flop(entry, d) for d in entry.drives]
        elif isinstance(entry, Tie):
            cells.append(_tie_cell(entry))
        elif isinstance(entry, Tap):
            cells.append(CellNetlist(cell_name(entry.base), "tap", [], [], [], sites=entry.sites))
        elif isinstance(entry, Fill):
            cells += [CellNetlist(cell_name(entry.base, s), "fill", [], [], [], sites=s) for s in entry.sites]
        elif isinstance(entry, Antenna):
            cells.append(_antenna_cell(entry))
        else:
            raise CatalogError(f"unknown catalogue entry {entry!r}")
    names = [c.name for c in cells]
    dup = {n for n in names if names.count(n) > 1}
    if dup:
        raise CatalogError(f"duplicate cell names: {', '.join(sorted(dup))}")
    return cells
