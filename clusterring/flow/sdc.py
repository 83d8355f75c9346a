"""The SDC of the block and the chip, written from the spec (clusterring/tech/spec.py), and
read back against it.

flow/design/constraint.sdc and flow/chip/constraint.sdc are these texts at the flow's corner
(ORFS optimises there); sign-off writes one per corner beside its STA run. check() parses any
SDC (or OpenSTA script) and names every value that differs from the spec, so a copy that was
edited after it was written, or a period, derate or limit that drifted, is caught.
"""
import re
from pathlib import Path

from ..tech.spec import BLOCK, CHIP, CHIP_TAP_BIT, CORNERS, DERATE, FLOW_CORNER, LIMITS, Constraints

TOP = {BLOCK.design: BLOCK, CHIP.design: CHIP}
# the ports each design times against a divided clock, and what it declares false
_BLOCK_INPUTS = "rst_n en addr[*] div_sel[*]"
_BLOCK_OUTPUTS = "ring_en[*] div_out probe probe_n id[*]"


def _num(v: float) -> str:
    return f"{v:.6g}"


def div_clock(k: int) -> str:
    """Name of the clock of divider stage k-1's output (/2**k)."""
    return f"ring_div{2 ** k}"


def io_delay(c: Constraints, corner) -> float:
    return round(c.io_delay_share * (2 ** c.io_stage) * CORNERS[corner].clock_period_ns, 6)


def _head(c: Constraints, corner: str, why: str) -> list:
    k = CORNERS[corner]
    lines = [f"# {c.design} at {k.name} ({k.model}, {k.vdd:.2f} V, {k.temp_c:g} C): written by clusterring/flow/sdc.py",
             "# from clusterring/tech/spec.py; do not edit (tests/test_spec.py reads it back).",
             why,
             f"# The ring clock: the fastest ring at this corner ({k.fastest_ring_ghz:g} GHz), its period rounded down.",
             f"current_design {c.design}",
             f"set clk_period {_num(k.clock_period_ns)}",
             f"create_clock -name {c.clock} -period $clk_period [get_pins {c.clock_pin}]",
             "# the ripple divider: each stage's Q clocks the next (all with the master's source pin:",
             "# OpenSTA did not return from timing with -source on each stage's own CLK pin)"]
    for k_ in range(1, c.div_stages + 1):
        lines.append(f"create_generated_clock -name {div_clock(k_)} -source [get_pins {c.clock_pin}] "
                     f"-divide_by {2 ** k_} [get_pins {c.divider}{k_ - 1}/Q]")
    return lines


def _tail(c: Constraints) -> list:
    return ["# on-chip variation on cell and net delays, clock and data paths (spec DERATE)",
            f"set_timing_derate -early {_num(DERATE.early)}",
            f"set_timing_derate -late {_num(DERATE.late)}",
            "# the limits the Liberty carries (max_capacitance stays per output pin there: it scales with drive)",
            f"set_max_transition {_num(LIMITS.max_transition_ns)} [current_design]",
            f"set_max_fanout {LIMITS.max_fanout} [current_design]",
            f"set_input_transition {_num(c.input_transition_ns)} [all_inputs]",
            f"set_load {_num(c.output_load_pf)} [all_outputs]"]


def block_sdc(corner: str = FLOW_CORNER) -> str:
    c = BLOCK
    d = _num(io_delay(c, corner))
    lines = _head(c, corner, "# cr_readout: the selected ring, after the output mux and keep_clkbuf, clocks a ripple prescaler.")
    lines += [f"# the control inputs and the outputs: {c.io_delay_share:g} of the prescaled clock's period",
              f"set_input_delay {d} -clock {div_clock(c.io_stage)} [get_ports {{{_BLOCK_INPUTS}}}]",
              f"set_output_delay {d} -clock {div_clock(c.io_stage)} [get_ports {{{_BLOCK_OUTPUTS}}}]",
              "# rst_n is asynchronous to the rings: its release cannot be timed against a free-running",
              "# oscillator (a prescaler stage that misses the first edge only shifts the count by one)",
              "set_false_path -from [get_ports rst_n]",
              "# the ring outputs only reach the clock definition point (through the mux): not data",
              "set_false_path -from [get_ports {ring[*]}]"]
    return "\n".join(lines + _tail(c)) + "\n"


def chip_sdc(corner: str = FLOW_CORNER) -> str:
    c = CHIP
    lines = _head(c, corner, "# cr_chip: the selected ring, after the output mux and keep_clkbuf, clocks the ripple divider.")
    lines += ["# address, enable and reset are static: set from outside the chip and held (reset is asynchronous to the rings)",
              "set_false_path -from [all_inputs]",
              "# the outputs are divided clocks read by an instrument: each must settle through its pad",
              "# within one period of the clock that launched it (div_PAD: the last stage, clocked by the",
              f"# one before; tap_PAD: stage {CHIP_TAP_BIT}, clocked by the one before it)",
              f"set_output_delay 0 -clock {div_clock(c.div_stages - 1)} [get_ports div_PAD]",
              f"set_output_delay 0 -clock {div_clock(CHIP_TAP_BIT - 1)} [get_ports tap_PAD]"]
    return "\n".join(lines + _tail(c)) + "\n"


WRITERS = {BLOCK.design: block_sdc, CHIP.design: chip_sdc}


def sdc(design: str, corner: str = FLOW_CORNER) -> str:
    return WRITERS[design](corner)


# --- reading back ------------------------------------------------------------------------------------
def _value(tok: str, env: dict) -> float:
    return float(env[tok[1:]]) if tok.startswith("$") else float(tok)


def read(text: str) -> dict:
    """The values an SDC (or an OpenSTA script) sets: period, generated clocks, derates,
    limits, transition, load and I/O delays. Tcl variables set by `set` are resolved."""
    env, out = {}, {"generated": {}, "derate": {}, "input_delay": [], "output_delay": []}
    for line in text.splitlines():
        t = line.split("#", 1)[0].split()
        if not t:
            continue
        if t[0] == "set" and len(t) == 3:
            env[t[1]] = t[2]
        elif t[0] == "create_clock":
            out["period"] = _value(t[t.index("-period") + 1], env)
            out["clock_pin"] = re.search(r"get_(?:pins|ports) \{?([^\]\}]+)", line).group(1).strip()
        elif t[0] == "create_generated_clock":
            name = t[t.index("-name") + 1]
            pin = re.findall(r"get_pins \{?([^\]\}]+)", line)[-1].strip()
            out["generated"][name] = (int(t[t.index("-divide_by") + 1]), pin)
        elif t[0] == "set_timing_derate":
            for kind in ("-early", "-late"):
                if kind in t:
                    out["derate"][kind[1:]] = float(t[-1])
        elif t[0] in ("set_max_transition", "set_max_fanout", "set_input_transition", "set_load"):
            out[t[0]] = float(t[1])
        elif t[0] in ("set_input_delay", "set_output_delay"):
            clock = t[t.index("-clock") + 1]
            ports = re.search(r"get_ports \{?([^\]\}]+)", line).group(1).split()
            out[t[0][4:]].append((float(t[1]), clock, tuple(ports)))
    return out


def expected(c: Constraints, corner: str) -> dict:
    """What the spec says the SDC of design c at `corner` must set."""
    k = CORNERS[corner]
    exp = {"period": k.clock_period_ns, "clock_pin": c.clock_pin,
           "generated": {div_clock(s): (2 ** s, f"{c.divider}{s - 1}/Q") for s in range(1, c.div_stages + 1)},
           "derate": {"early": DERATE.early, "late": DERATE.late},
           "set_max_transition": LIMITS.max_transition_ns, "set_max_fanout": float(LIMITS.max_fanout),
           "set_input_transition": c.input_transition_ns, "set_load": c.output_load_pf}
    if c.io_stage:
        exp["io_delay"] = (io_delay(c, corner), div_clock(c.io_stage))
    return exp


def check(text: str, design: str, corner: str) -> list:
    """Every difference between an SDC text and the spec, as 'what: found vs spec'."""
    c, got, exp = TOP[design], read(text), expected(TOP[design], corner)
    bad = []
    for key in ("period", "clock_pin", "generated", "derate", "set_max_transition", "set_max_fanout",
                "set_input_transition", "set_load"):
        if key not in got:
            bad.append(f"{key}: missing vs {exp[key]}")
        elif isinstance(exp[key], float) and not isinstance(got[key], (dict, str)):
            if abs(got[key] - exp[key]) > 1e-9:
                bad.append(f"{key}: {got[key]} vs {exp[key]}")
        elif got[key] != exp[key]:
            bad.append(f"{key}: {got[key]} vs {exp[key]}")
    delays = got["input_delay"] + got["output_delay"]
    if c.io_stage:
        want = exp["io_delay"]
        for d, clock, ports in delays:
            if abs(d - want[0]) > 1e-9 or clock != want[1]:
                bad.append(f"I/O delay on {' '.join(ports)}: {d} on {clock} vs {want[0]} on {want[1]}")
        if not delays:
            bad.append("I/O delays: missing")
    else:
        want = {"div_PAD": div_clock(c.div_stages - 1), "tap_PAD": div_clock(CHIP_TAP_BIT - 1)}
        have = {p: (d, clock) for d, clock, ports in got["output_delay"] for p in ports}
        for port, clock in want.items():
            if have.get(port) != (0.0, clock):
                bad.append(f"output delay on {port}: {have.get(port)} vs (0.0, {clock})")
    return bad


# --- the committed copies ----------------------------------------------------------------------------
COMMITTED = {BLOCK.design: "flow/design/constraint.sdc", CHIP.design: "flow/chip/constraint.sdc"}


def write_committed(root) -> list:
    """flow/design/constraint.sdc and flow/chip/constraint.sdc at the flow's corner."""
    out = []
    for design, rel in COMMITTED.items():
        p = Path(root) / rel
        p.write_text(sdc(design))
        out.append(p)
    return out
