"""OpenSTA reads our Liberty and times a small netlist built from every logic cell."""
import re
import subprocess
import tempfile
from pathlib import Path


def chain_netlist(cells, truth: dict, top="cr_sta_chain") -> str:
    """A chain through the first input of every logic cell; the other inputs come from the
    tie cells, at values that let the first input decide the output (from the truth table)."""
    logic = [c for c in cells if c.kind == "logic"]
    lines = [f"module {top} (in, out);", "  input in;", "  output out;", "  wire hi, lo;",
             "  cr_tiehi u_hi (.L_HI(hi));", "  cr_tielo u_lo (.L_LO(lo));"]
    net = "in"
    for k, c in enumerate(logic):
        first = c.inputs[0]
        table = truth[c.name]
        side = None
        for bits in sorted(table):
            if bits[0] == 0 and table[bits] != table[(1,) + bits[1:]]:
                side = dict(zip(c.inputs[1:], bits[1:]))
                break
        out = f"n{k}"
        conn = [f".{c.outputs[0]}({out})", f".{first}({net})"]
        conn += [f".{p}({'hi' if v else 'lo'})" for p, v in side.items()]
        lines += [f"  wire {out};", f"  {c.name} u{k} ({', '.join(conn)});"]
        net = out
    lines += [f"  assign out = {net};", "endmodule"]
    return "\n".join(lines) + "\n"


def run(libs, verilog: str, top: str, script_extra: str = "") -> str:
    """Run sta: read the Liberty files and the netlist, report; returns its output."""
    with tempfile.TemporaryDirectory() as d:
        v = Path(d) / "top.v"
        v.write_text(verilog)
        tcl = Path(d) / "run.tcl"
        lines = [f"read_liberty {lib}" for lib in libs]
        lines += [f"read_verilog {v}", f"link_design {top}", script_extra]
        tcl.write_text("\n".join(lines) + "\n")
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                           timeout=300)
        return p.stdout + p.stderr


def problems(output: str) -> list:
    return [l for l in output.splitlines() if re.search(r"\b(Error|Warning)\b", l)]
