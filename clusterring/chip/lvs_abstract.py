"""The kit's IO cells as black boxes in the chip's LVS.

The kit's LVS deck (ihp-sg13g2 0.3.0) does not pass the kit's own IO cells: a lone
sg13g2_IOPadIn against libs.ref/sg13g2_io/cdl stops at its rppd resistors ("Can't find a value
for a R, C or L device": the CDL names the model `$[res_rppd]`); with that name changed, or
against libs.ref/sg13g2_io/spice, its diodes and protection resistor do not match
(sg13g2_DCNDiode, sg13g2_DCPDiode, sg13g2_SecondaryProtection: NoMatch). The IO cells are the
kit's, taken as it gives them: their insides are not compared here (the deck cannot, as above);
what the chip's LVS must prove is what they are wired to in the core.
So, as for any hard IP whose netlist the deck cannot read:
- layout: the chip's GDS with every signal pad (sg13g2_IOPadIn, sg13g2_IOPadOut*) emptied
  and drawn as a wire: its core pin (p2c or c2p, the LEF's rectangles) joined to its pad
  strip (the LEF's rectangles on every layer, which our bond pad meets; the bond pad carries
  the port's name); supply pads, IO fillers, corners and their bond pads taken out (they
  carry no signal; the pad ring is checked by the DRC);
- schematic: each signal pad as the same wire (its core net named by its port), the rest
  taken out, and the top's ports that reached only those (IOVDD, IOVSS) dropped.
So each port is checked to reach, through its pad, the core net the schematic gives it.
Everything else, our cells, the rings, the routing, the power grid, the seal ring, is the
chip's GDS as it stands: every transistor of ours is compared.
"""
import re
from pathlib import Path

from ..tech.rules import layer
from ..layout.gds import save_klayout

IO_PREFIX = "sg13g2_"
CORE_PINS = ("p2c", "c2p")          # the core side of a pad
PAD_PIN, PAD_LAYER = "pad", "TopMetal2"   # the bond pad side
VIA_BETWEEN = {("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4",
               ("Metal5", "TopMetal1"): "TopVia1", ("TopMetal1", "TopMetal2"): "TopVia2"}


def lef_pins(lef: Path) -> dict:
    """macro -> {pin: [(layer, (x0, y0, x1, y1) um)]}, from a LEF."""
    text = Path(lef).read_text()
    out = {}
    for m in re.finditer(r"^MACRO (\S+)(.*?)^END \1", text, flags=re.M | re.S):
        pins = {}
        for p in re.finditer(r"^\s*PIN (\S+)(.*?)^\s*END \1", m.group(2), flags=re.M | re.S):
            shapes, cur = [], None
            for line in p.group(2).splitlines():
                t = line.split()
                if t[:1] == ["LAYER"]:
                    cur = t[1]
                elif t[:1] == ["RECT"] and cur:
                    shapes.append((cur, tuple(float(v) for v in t[1:5])))
            pins[p.group(1)] = shapes
        out[m.group(1)] = pins
    return out


def core_pin(pins: dict):
    """The core-side signal pin of an IO cell, or None (a supply pad, filler or corner)."""
    found = [p for p in CORE_PINS if p in pins]
    return found[0] if found else None


def _pass_through(ly, cell, core: list, pad: list):
    """A signal pad as a wire: its core pin (Metal2/Metal3), its pad strip on every layer
    the LEF gives, vias where consecutive layers of one pin overlap, and a Metal2 run from
    the core pin down to the pad strip."""
    import klayout.db as kdb
    for shapes in (core, pad):
        for lname, rect in shapes:
            cell.shapes(ly.layer(*layer(lname))).insert(kdb.DBox(*rect))
        for (la, ra), (lb, rb) in zip(shapes, shapes[1:]):
            box = kdb.DBox(*ra) & kdb.DBox(*rb)
            if box.empty():
                raise ValueError(f"{cell.name}: {la} and {lb} pieces of a pin do not overlap")
            cell.shapes(ly.layer(*layer(VIA_BETWEEN[(la, lb)]))).insert(box)
    c2 = kdb.DBox(*next(r for l, r in core if l == "Metal2"))
    p2 = kdb.DBox(*next(r for l, r in pad if l == "Metal2"))
    cell.shapes(ly.layer(*layer("Metal2"))).insert(
        kdb.DBox(c2.left, min(c2.bottom, p2.top), c2.right, max(c2.bottom, p2.top)))


def abstract_layout(gds: Path, out: Path, lef: Path, top: str, bondpad: str) -> dict:
    """Write the LVS layout; returns {IO master: its core pin, or None where the cell goes}.
    A signal pad becomes a wire from its pad strip (where the bond pad, which carries the
    port's name, meets it) to its core pin; the cells that carry no signal go, and their
    bond pads with them."""
    import klayout.db as kdb
    pins = lef_pins(lef)
    ly = kdb.Layout()
    ly.read(str(gds))
    kept = {}
    for cell in list(ly.each_cell()):
        if not cell.name.startswith(IO_PREFIX) or cell.name not in pins:
            continue
        pin = core_pin(pins[cell.name])
        kept[cell.name] = pin
        cell.clear_insts()
        cell.clear_shapes()
        if pin is not None:
            _pass_through(ly, cell, pins[cell.name][pin], pins[cell.name][PAD_PIN])
    t = ly.cell(top)
    gone = [i for i in t.each_inst() if i.cell.name in kept and kept[i.cell.name] is None]
    gone_boxes = [i.dbbox() for i in gone]
    for inst in list(t.each_inst()):
        if inst.cell.name == bondpad and any(inst.dbbox().touches(b) for b in gone_boxes):
            gone.append(inst)
    for inst in gone:
        inst.delete()
    for c in list(ly.top_cells()):
        if c.name != top:
            c.prune_cell()
    save_klayout(ly, out)
    return kept


def abstract_schematic(text: str, kept: dict, io_order: dict, top: str, bondpad: str,
                       bond_prefix: str = "XIO_BOND_") -> str:
    """The schematic to match. text: our subckts and the top OpenROAD wrote; kept: IO master
    -> its core pin or None; io_order: IO master -> its pins as write_cdl ordered them (the
    kit's CDL). A signal pad is a wire: its core net takes the name of its pad net (the
    port); the rest of the IO and their bond pads go, and the top's ports that reached only
    them (IOVDD, IOVSS) are dropped."""
    lines = text.splitlines()
    master_of = {t[0]: t[-1] for t in (l.split() for l in lines) if t and t[0][0] in "Xx"}
    out, rename = [], {}
    for line in lines:
        t = line.split()
        if t and t[0][0] in "Xx" and t[-1] in kept:
            pin = kept[t[-1]]
            if pin is not None:
                nets, order = t[1:-1], io_order[t[-1]]
                rename[nets[order.index(pin)]] = nets[order.index(PAD_PIN)]
            continue
        if t and t[0][0] in "Xx" and t[-1] == bondpad:
            if kept.get(master_of.get("X" + t[0][len(bond_prefix):])) is None:
                continue
        out.append(line)
    body = []
    for line in out:
        t = line.split()
        if t and t[0][0] in "XxMm" and rename:
            line = " ".join([t[0], *(rename.get(n, n) for n in t[1:-1]), t[-1]])
        body.append(line)
    return _prune_top_ports(f".SUBCKT {bondpad} {PAD_PIN}\n.ENDS\n" + "\n".join(body) + "\n", top)


def _prune_top_ports(text: str, top: str) -> str:
    """Drop the top's ports no instance line of the top uses any more."""
    m = re.search(rf"^\.SUBCKT {re.escape(top)}\b(.*?)\n(.*?)^\.ENDS", text, flags=re.M | re.S | re.I)
    header, body = m.group(1), m.group(2)
    used = set()
    for line in body.splitlines():
        t = line.split()
        if t and t[0][0] in "XxMm":
            used.update(t[1:-1])
    ports = [p for p in header.split() if p in used]
    return text[:m.start(1)] + " " + " ".join(ports) + text[m.end(1):]
