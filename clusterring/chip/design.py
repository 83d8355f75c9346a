"""The test chip as data: ring addresses, pads, floorplan, and the files the flow reads.

Everything here is computed from the ring list (rings/spec.py) and the ring macros' sizes,
so a new cell or ring moves the chip along with it:
- every ring gets an address (its index in the ring list);
- the pads: address, enable and reset in, the divided output and a less divided tap out,
  core and IO supplies (the kit's sg13g2_io cells);
- the floorplan: ring macros on shelves of three rows, a channel row of standard cells
  between shelves (buffers for the long ring outputs, taps), the read-out logic in the rows
  below the shelves; die and core on the site and row grid;
- the Verilog of the chip (pads, read-out logic, ring macros), the macro placement and the
  pad placement for ORFS.
"""
from dataclasses import dataclass, field

from ..tech.spec import CHIP, CHIP_TAP_BIT
from ..tech.template import SITE_W, TEMPLATE, TRACK

ROW = TEMPLATE.height / 1000          # um
SITE = SITE_W / 1000
PITCH_Y = TRACK / 1000                 # Metal1/3/5 tracks start at the die origin (make_tracks.tcl)

# --- the divider ----------------------------------------------------------------------------
# The fastest ring at the fast corner (mos_ff 1.32 V -40 C) runs at 1.77 GHz (reports/cells.md,
# tests/test_flipflop.py). sg13g2_IOPadOut4mA makes a 9.2 ns edge into 10 pF (kit Liberty, typ):
# a clean square wave needs an edge below a tenth of the period, so under 11 MHz. 1.77 GHz / 256
# = 6.9 MHz. The tap (/16) goes out through sg13g2_IOPadOut16mA (3.5 ns into 10 pF, clean up to
# 28 MHz): for rings below 450 MHz, eight bits more of resolution in the same gate time.
DIV_BITS = CHIP.div_stages              # div_out = selected ring / 2**DIV_BITS (tech/spec.py)
TAP_BIT = CHIP_TAP_BIT                  # tap_out = selected ring / 2**TAP_BIT

# --- floorplan (um) ----------------------------------------------------------------------------
IO_OFFSET = 70 + 70                    # bondpad + seal-ring offset (pad.tcl, IO_SEALRING_OFFSET)
IO_LENGTH = 180
CORE_X0 = 750 * SITE                   # 360.0: pads end at 320, the TopMetal core ring fits between
CORE_Y0 = 855 * PITCH_Y                # 359.1 = 45 rows
CORE_SITES = 1200                      # core width 576 um
LOGIC_ROWS = 8                         # rows below the shelves for the read-out logic
SHELF_ROWS = 3                         # a shelf: three rows (23.94 um) hold a 19.56 um ring
GAP_X = 12 * SITE                      # between macros: room for the pins at their left edges
HALO = 1.5                             # MACRO_PLACE_HALO: rows stay this far from a macro
MACRO_TRACK0 = 1.8                     # the rings' own tracks start 1.8 um above their origin


@dataclass
class Pad:
    inst: str            # instance name (the flow's pad scripts want sg13g2_IOPad*)
    master: str
    port: str = None     # top-level port, or None for a supply pad
    net: str = None      # the core-side net (p2c of an input, c2p of an output)
    direction: str = None


@dataclass
class Floorplan:
    die: tuple                                     # (w, h) um
    core: tuple                                    # (x0, y0, x1, y1) um
    macros: dict = field(default_factory=dict)     # ring name -> (x, y) um, R0


def pads():
    """Every pad of the chip, in the order they go round the die (north, east, south, west)."""
    out = [Pad(f"sg13g2_IOPad_addr{i}", "sg13g2_IOPadIn", f"addr_PAD[{i}]", f"addr[{i}]", "input")
           for i in range(ADDR_BITS)]
    out += [Pad("sg13g2_IOPad_en", "sg13g2_IOPadIn", "en_PAD", "en", "input"),
            Pad("sg13g2_IOPad_rst_n", "sg13g2_IOPadIn", "rst_n_PAD", "rst_n", "input"),
            Pad("sg13g2_IOPad_div", "sg13g2_IOPadOut4mA", "div_PAD", "div_out", "output"),
            Pad("sg13g2_IOPad_tap", "sg13g2_IOPadOut16mA", "tap_PAD", "tap_out", "output")]
    out += [Pad("sg13g2_IOPad_vdd", "sg13g2_IOPadVdd"), Pad("sg13g2_IOPad_vss", "sg13g2_IOPadVss"),
            Pad("sg13g2_IOPad_iovdd", "sg13g2_IOPadIOVdd"), Pad("sg13g2_IOPad_iovss", "sg13g2_IOPadIOVss")]
    return out


ADDR_BITS = 7


def sides(pad_list):
    """Pads per side, so that supplies sit apart and inputs/outputs spread round the die:
    north, east, south, west (ORFS: north and south left to right, east and west bottom up)."""
    a = [f"sg13g2_IOPad_addr{i}" for i in range(ADDR_BITS)]
    out = {"NORTH": [a[0], a[1], "sg13g2_IOPad_vdd", a[2], a[3]],
           "EAST": [a[4], a[5], "sg13g2_IOPad_iovdd", a[6]],
           "SOUTH": ["sg13g2_IOPad_en", "sg13g2_IOPad_rst_n", "sg13g2_IOPad_vss"],
           "WEST": ["sg13g2_IOPad_div", "sg13g2_IOPad_iovss", "sg13g2_IOPad_tap"]}
    placed = sorted(i for v in out.values() for i in v)
    if placed != sorted(p.inst for p in pad_list):
        raise ValueError("every pad goes on exactly one side")
    return out


def floorplan(widths: dict) -> Floorplan:
    """widths: ring name -> (w, h) um, in address order. Shelves fill left to right, bottom up."""
    core_w = CORE_SITES * SITE
    x0, y0 = CORE_X0, CORE_Y0
    # macro bottom inside its three rows: a margin of at least HALO on both sides, and the
    # rings' tracks on the chip's Metal3 tracks
    h = max(hh for _, hh in widths.values())
    room = SHELF_ROWS * ROW - h
    off = next(o for o in (k * 0.005 for k in range(int(room / 0.005)))
               if o >= HALO and room - o >= HALO
               and abs(((o + MACRO_TRACK0) / PITCH_Y) - round((o + MACRO_TRACK0) / PITCH_Y)) < 1e-6)
    macros, shelf, x = {}, 0, GAP_X
    for name, (w, _) in widths.items():
        if x + w + GAP_X > core_w:
            shelf, x = shelf + 1, GAP_X
        row = LOGIC_ROWS + shelf * (SHELF_ROWS + 1) + 1       # a channel row under every shelf
        macros[name] = (round(x0 + x, 3), round(y0 + row * ROW + off, 3))
        x += w + GAP_X
        x = round(-(-x // SITE) * SITE, 3)                   # next macro on the site grid
    rows = LOGIC_ROWS + (shelf + 1) * (SHELF_ROWS + 1) + 1     # a channel row above the last shelf
    core = (x0, y0, round(x0 + core_w, 3), round(y0 + rows * ROW, 3))
    die = (round(core[2] + x0, 3), round(core[3] + y0, 3))
    return Floorplan(die, core, macros)


# --- files for the flow -------------------------------------------------------------------------
def verilog(ring_names) -> str:
    """cr_chip: pads, the read-out logic and one macro per ring."""
    n = len(ring_names)
    if n > 2 ** ADDR_BITS:
        raise ValueError(f"{n} rings need more than {ADDR_BITS} address bits")
    pl = pads()
    ports = [f"  {p.direction} {p.port.split('[')[0]}" for p in pl if p.port and "[" not in p.port]
    lines = ["// cr_chip: generated by clusterring.chip.design; do not edit.",
             "// Pads (kit sg13g2_io), the ring read-out logic (clusterring cells only) and every ring.",
             "module cr_chip (", f"  input [{ADDR_BITS - 1}:0] addr_PAD,", ",\n".join(ports), ");",
             f"  wire [{ADDR_BITS - 1}:0] addr;", "  wire en, rst_n, div_out, tap_out;"]
    for p in pl:
        if p.port is None:
            lines.append(f"  (* keep *) {p.master} {p.inst} ();")
        elif p.direction == "input":
            lines.append(f"  (* keep *) {p.master} {p.inst} (.pad({p.port}), .p2c({p.net}));")
        else:
            lines.append(f"  (* keep *) {p.master} {p.inst} (.c2p({p.net}), .pad({p.port}));")
    lines += [
        "",
        "  // ring select: exactly one ring runs (EN high), the others rest",
        f"  wire [{n - 1}:0] ring_en, ring_out;",
        "  genvar i;",
        "  generate",
        f"    for (i = 0; i < {n}; i = i + 1) begin : dec",
        "      assign ring_en[i] = en & (addr == i);",
        "    end",
        "  endgenerate",
        "",
        "  // output mux; the selected ring, buffered, clocks the divider (clock defined on keep_clkbuf/X)",
        f"  wire ring_sel = (addr < {n}) ? ring_out[addr] : 1'b0;",
        "  wire ring_clk;",
        "  cr_buf_4 keep_clkbuf (.A(ring_sel), .X(ring_clk));",
        "",
        f"  // ripple divider: {DIV_BITS} cr_dfrbp_1, each Q_N to its own D",
        f"  wire [{DIV_BITS - 1}:0] q, qn;",
    ]
    for k in range(DIV_BITS):
        clk = "ring_clk" if k == 0 else f"q[{k - 1}]"
        lines.append(f"  cr_dfrbp_1 keep_div{k} (.D(qn[{k}]), .CLK({clk}), .RESET_B(rst_n), .Q(q[{k}]), .Q_N(qn[{k}]));")
    lines += [f"  assign div_out = q[{DIV_BITS - 1}];", f"  assign tap_out = q[{TAP_BIT - 1}];", "",
              "  // the rings"]
    for i, r in enumerate(ring_names):
        lines.append(f"  {r} ring{i:03d} (.EN(ring_en[{i}]), .OUT(ring_out[{i}]));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def macro_tcl(fp: Floorplan, ring_names) -> str:
    lines = ["# ring macros on their shelves: generated by clusterring.chip.design"]
    for i, r in enumerate(ring_names):
        x, y = fp.macros[r]
        lines.append(f"place_macro -macro_name ring{i:03d} -location {{{x:.3f} {y:.3f}}} -orientation R0 -exact")
    return "\n".join(lines) + "\n"


def env(fp: Floorplan) -> dict:
    """The flow variables that come from the floorplan and the pad list."""
    s = sides(pads())
    return {"DIE_AREA": f"0 0 {fp.die[0]:.3f} {fp.die[1]:.3f}",
            "CORE_AREA": " ".join(f"{v:.3f}" for v in fp.core),
            "MACRO_PLACE_HALO": f"{HALO} {HALO}",
            **{f"IO_{k}_PINS": " ".join(v) for k, v in s.items()}}
