"""Function after extraction: every input vector of every cell, on its Magic R+C netlist,
in ngspice, against the Verilog model; outputs must reach the rails. A transient bench
shows every output switching through every input. Ties: DC level; fill and tap: no
supply current; the antenna diode: one dantenna, no supply current, and only a reverse
leakage into its pin held at VDD. Flip-flops: a transient sequence against the Verilog model simulated by
iverilog (flipflop.sequence_check)."""
import concurrent.futures as cf
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from .bench import header, instance, load
from ..tech.spec import CORNERS, GATES
from .spice import diode_lib_line, jobs, log_path, ngspice

LOW, HIGH = GATES.function_rails      # fractions of VDD an output must pass to read 0 or 1
VERILOG = Path(__file__).resolve().parents[2] / "views" / "clusterring.v"   # the committed model
MAX_IDLE_CURRENT = 1e-12      # A: a fill or tap cell has no path between the supplies
# A: the antenna diode reverse biased at VDD. The kit's model gives 0.09 nA (typ) and 0.7 nA
# (slow, 125 C), mostly its breakdown term; forward, or shorted to a supply, it would be
# microamperes and more
MAX_DIODE_LEAKAGE = 1e-8


@dataclass
class FunctionResult:
    cell: str
    corner: str
    errors: list = field(default_factory=list)
    vectors: int = 0
    switched: int = 0
    volts: dict = field(default_factory=dict)     # what was judged: (vector, output) -> V

    @property
    def ok(self):
        return not self.errors


def level(v: float, vdd: float):
    """The logic value an output at v reads as: 1 above HIGH x VDD, 0 below LOW x VDD, and
    None (no logic value) between."""
    if v > HIGH * vdd:
        return 1
    if v < LOW * vdd:
        return 0
    return None


def dc_faults(cell, table: dict, volts: dict, vdd: float) -> list:
    """Every vector's outputs at DC against the truth table: volts (input bits, output) -> V.
    A missing output, one between the rails' limits, or the wrong level is a fault."""
    errors = []
    for bits in sorted(table):
        for o, want in table[bits].items():
            v = volts.get((bits, o))
            vector = dict(zip(cell.inputs, bits))
            got = None if v is None else level(v, vdd)
            if v is None:
                errors.append(f"{vector} {o}: not simulated")
            elif got is None:
                errors.append(f"{vector}: {o} = {v:.3f} V, not past {LOW} or {HIGH} of VDD")
            elif got != want:
                errors.append(f"{vector}: {o} = {got} ({v:.3f} V), Verilog says {want}")
    return errors


def _dc_deck(cell, sc, corner, table):
    lines = [header(corner, f"DC function of {cell.name}"), f".include {sc.path}"]
    probes = []
    for i, bits in enumerate(sorted(table)):
        nets = {p: ("vdd" if b else "vss") for p, b in zip(cell.inputs, bits)}
        for o in cell.outputs:
            nets[o] = f"o{i}_{o}"
            probes.append(f"o{i}_{o}")
        lines.append(instance(sc, str(i), nets))
    lines += [".control", "op", "print " + " ".join(f"v({p})" for p in probes) + " i(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _tran_deck(cell, sc, corner, table):
    """For each input, a vector in which it alone decides the output: pulse it."""
    vdd = CORNERS[corner].vdd
    lines = [header(corner, f"switching of {cell.name}"), f".include {sc.path}"]
    meas = []
    for j, pin in enumerate(cell.inputs):
        sens = None
        for bits, outs in sorted(table.items()):
            if bits[j] == 0:
                flipped = bits[:j] + (1,) + bits[j + 1:]
                if table[flipped] != outs:
                    sens = bits
                    break
        if sens is None:
            continue
        nets = {p: ("vdd" if b else "vss") for p, b in zip(cell.inputs, sens)}
        nets[pin] = f"in{j}"
        lines.append(f"Vin{j} in{j} 0 pulse(0 {vdd} 100p 20p 20p 500p 1n)")
        for o in cell.outputs:
            nets[o] = f"s{j}_{o}"
            lines.append(f"Cl{j}_{o} s{j}_{o} 0 5f")
            meas += [f".meas tran r{j}_{o} when v(s{j}_{o})={vdd / 2} rise=1",
                     f".meas tran f{j}_{o} when v(s{j}_{o})={vdd / 2} fall=1"]
        lines.append(instance(sc, f"t{j}", nets))
    lines += [".tran 1p 1.2n"] + meas + [".end"]
    return "\n".join(lines) + "\n", len(meas) // 2


def check_cell(cell, netlist: Path, corner: str, table: dict, run_dir: Path, verilog: Path = VERILOG) -> FunctionResult:
    if cell.kind == "seq":      # no truth table: a sequence against the Verilog model
        from .flipflop import sequence_check
        return sequence_check(cell, netlist, corner, run_dir, verilog)
    res = FunctionResult(cell.name, corner)
    sc = load(netlist)
    vdd = CORNERS[corner].vdd
    if cell.kind == "antenna":
        return _antenna_check(cell, sc, corner, run_dir, res)
    if cell.kind in ("fill", "tap"):
        # stated DC test: powered, the cell draws no supply current
        if sc.devices:
            res.errors.append(f"{len(sc.devices)} devices in a cell that should have none")
        deck = "\n".join([header(corner, f"supply current of {cell.name}"), f".include {sc.path}",
                          instance(sc, "0", {}), ".control", "op", "print i(vdd)", ".endc", ".end"]) + "\n"
        ngspice(deck, run_dir, f"dc_{cell.name}_{corner}")
        text = log_path(run_dir, f"dc_{cell.name}_{corner}").read_text()
        m = re.search(r"i\(vdd\)\s*=\s*([-+0-9.eE]+)", text)
        if m is None:
            res.errors.append("supply current not simulated")
        elif abs(float(m.group(1))) > MAX_IDLE_CURRENT:
            res.errors.append(f"draws {float(m.group(1)):.3g} A from VDD")
        res.vectors = 1
        return res
    out = ngspice(_dc_deck(cell, sc, corner, table), run_dir, f"dc_{cell.name}_{corner}")
    text = log_path(run_dir, f"dc_{cell.name}_{corner}").read_text()
    printed = {k.lower(): float(v) for k, v in re.findall(r"v\((\w+)\)\s*=\s*([-+0-9.eE]+)", text)}
    for i, bits in enumerate(sorted(table)):
        for o in table[bits]:
            res.vectors += 1
            if f"o{i}_{o}".lower() in printed:
                res.volts[(bits, o)] = printed[f"o{i}_{o}".lower()]
    res.errors += dc_faults(cell, table, res.volts, vdd)
    if cell.inputs:
        deck, n = _tran_deck(cell, sc, corner, table)
        m = ngspice(deck, run_dir, f"tran_{cell.name}_{corner}")
        for j, pin in enumerate(cell.inputs):
            for o in cell.outputs:
                if f"r{j}_{o}".lower() in m and f"f{j}_{o}".lower() in m:
                    res.switched += 1
                else:
                    res.errors.append(f"{o} does not switch when {pin} toggles")
        if res.switched != len(cell.inputs) * len(cell.outputs):
            res.errors.append(f"{res.switched} of {len(cell.inputs) * len(cell.outputs)} arcs switch")
    return res


def _antenna_check(cell, sc, corner, run_dir, res):
    """Stated DC test of the antenna cell: its netlist is one dantenna from the substrate to
    the pin; powered, with the pin at VDD (the diode reverse biased) and at VSS, it draws no
    supply current, and the pin at VDD takes only a reverse leakage."""
    (pin,) = cell.inputs
    models = sorted(d.model for d in sc.devices)
    if models != ["dantenna"]:
        res.errors.append(f"devices {models}, not one dantenna")
    deck = "\n".join([header(corner, f"supply and pin current of {cell.name}"), diode_lib_line(corner),
                      f".include {sc.path}", "Vhi ahi 0 " + str(CORNERS[corner].vdd),
                      instance(sc, "hi", {pin: "ahi"}), instance(sc, "lo", {pin: "vss"}),
                      ".control", "op", "print i(vdd) i(vhi)", ".endc", ".end"]) + "\n"
    name = f"dc_{cell.name}_{corner}"
    ngspice(deck, run_dir, name)
    text = log_path(run_dir, name).read_text()
    got = {k: float(v) for k, v in re.findall(r"i\((vdd|vhi)\)\s*=\s*([-+0-9.eE]+)", text)}
    if set(got) != {"vdd", "vhi"}:
        res.errors.append("currents not simulated")
        return res
    if abs(got["vdd"]) > MAX_IDLE_CURRENT:
        res.errors.append(f"draws {got['vdd']:.3g} A from VDD")
    if not 0 < -got["vhi"] <= MAX_DIODE_LEAKAGE:
        res.errors.append(f"pin {pin} at VDD takes {-got['vhi']:.3g} A (a reverse-biased diode leaks a little)")
    res.vectors = 2
    return res


def check_library(cells, netlists: dict, corners, tables, run_dir: Path) -> list:
    """Every cell at every corner, in parallel ngspice runs."""
    work = [(c, corner) for corner in corners for c in cells]
    with cf.ThreadPoolExecutor(jobs()) as ex:
        futs = [ex.submit(check_cell, c, netlists[c.name], corner, tables.get(c.name, {}), run_dir / corner)
                for c, corner in work]
        return [f.result() for f in futs]
