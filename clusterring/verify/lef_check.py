"""LEF against GDS: every macro's SIZE is its boundary, every pin rectangle lies on the metal
of that pin's net in the GDS (the labelled Metal1 and what Via1 joins to it), and every signal
pin states the antenna area the GDS gives it. Reads the LEF text, not our data."""
import re

import klayout.db as kdb

from ..views import antenna
from ..views.lef import BOUNDARY, pin_nets


def parse_lef(text: str) -> dict:
    """macro -> {"size": (w, h) nm, "pins": {pin: [Metal1 rect]}, "ports": {pin: {layer: [rect]}},
    "obs": {layer: [rect]}}; rectangles (x0, y0, x1, y1) in nm."""
    out, macro, pin, layer, in_obs = {}, None, None, None, False
    for line in text.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == "MACRO":
            macro = out.setdefault(f[1], {"size": None, "pins": {}, "ports": {}, "obs": {}})
        elif f[0] == "END" and macro is not None and len(f) > 1 and f[1] in out:
            macro = None
        elif macro is None:
            continue
        elif f[0] == "SIZE":
            macro["size"] = (round(float(f[1]) * 1000), round(float(f[3]) * 1000))
        elif f[0] == "PIN":
            pin, in_obs = f[1], False
            macro["pins"][pin] = []
            macro["ports"][pin] = {}
        elif f[0] == "OBS":
            pin, in_obs = None, True
        elif f[0] == "LAYER":
            layer = f[1]
        elif f[0] == "RECT":
            r = tuple(round(float(v) * 1000) for v in f[1:5])
            if pin is not None:
                macro["ports"][pin].setdefault(layer, []).append(r)
                if layer == "Metal1":
                    macro["pins"][pin].append(r)
            elif in_obs:
                macro["obs"].setdefault(layer, []).append(r)
        elif f[0] == "END" and len(f) > 1 and f[1] == pin:
            pin = None
        elif f[0] == "END" and len(f) == 1 and in_obs:
            in_obs = False
    return out


def check(lef_text: str, gds_path, cells) -> list:
    """Problems found; [] means the LEF agrees with the GDS for every cell."""
    lef = parse_lef(lef_text)
    ants = antenna.parse(lef_text)
    ly = kdb.Layout()
    ly.read(str(gds_path))
    problems = []
    for c in cells:
        if c.name not in lef:
            problems.append(f"{c.name}: no MACRO")
            continue
        m = lef[c.name]
        cell = ly.cell(c.name)
        box = kdb.Region(cell.begin_shapes_rec(ly.find_layer(*BOUNDARY))).bbox()
        if m["size"] != (box.width(), box.height()):
            problems.append(f"{c.name}: SIZE {m['size']} but boundary {box.width()} x {box.height()}")
        nets = pin_nets(ly, cell)
        for pin in c.outputs + c.inputs + ["VDD", "VSS"]:
            ports = m["ports"].get(pin)
            if not ports or not ports.get("Metal1"):
                problems.append(f"{c.name}.{pin}: no PORT rectangles")
                continue
            for lname, rects in ports.items():
                metal = nets.get(pin, {}).get(lname, kdb.Region())
                for r in rects:
                    if not (kdb.Region(kdb.Box(*r)) - metal).is_empty():
                        problems.append(f"{c.name}.{pin}: RECT {r} is not on its {lname} in the GDS")
        problems += antenna_problems(ants, ly, cell, c)
    return problems


def antenna_problems(ants: dict, ly, cell, c) -> list:
    """Each signal pin's ANTENNAGATEAREA (inputs) and ANTENNADIFFAREA (outputs, and an input
    that only reaches diffusion) against the areas of the GDS; a statement the GDS does not
    call for is a problem too."""
    areas = antenna.net_areas(ly, cell)
    out = []
    for pin in c.outputs + c.inputs:
        want = {}
        for line in antenna.pin_lines(areas, pin, "OUTPUT" if pin in c.outputs else "INPUT"):
            f = line.split()
            want[f[0]] = float(f[1])
        got = ants.get((c.name, pin), {})
        for key in sorted(set(want) | set(got)):
            if key not in got:
                out.append(f"{c.name}.{pin}: no {key} (the GDS gives {want[key]:g} um2)")
            elif key not in want:
                out.append(f"{c.name}.{pin}: {key} {got[key]:g} but the GDS gives none")
            elif abs(got[key] - want[key]) > 1e-6:
                out.append(f"{c.name}.{pin}: {key} {got[key]:g} but the GDS gives {want[key]:g} um2")
    return out


def _edit_first(lef_text: str, macro: str, pin: str, key: str, edit) -> str:
    """Damage: the first line of one pin that starts with `key`, rewritten by edit(line, fields)."""
    lines = lef_text.splitlines()
    inside_macro = inside_pin = False
    for i, line in enumerate(lines):
        f = line.split()
        if f[:2] == ["MACRO", macro]:
            inside_macro = True
        elif inside_macro and f[:2] == ["PIN", pin]:
            inside_pin = True
        elif inside_pin and f and f[0] == key:
            lines[i] = edit(line, f)
            return "\n".join(lines) + "\n"
    raise ValueError(f"{macro}.{pin}: no {key}")


def plant_antenna(lef_text: str, macro: str, pin: str, key: str, value_um2: float) -> str:
    """Damage: write another figure into one pin's antenna statement."""
    return _edit_first(lef_text, macro, pin, key, lambda line, f: re.sub(rf"{key} \S+", f"{key} {value_um2:.6f}", line))


def move_pin(lef_text: str, macro: str, pin: str, dx_um: float) -> str:
    """Damage: shift the first rectangle of one pin sideways."""
    def shift(line, f):
        x0, y0, x1, y1 = (float(v) for v in f[1:5])
        return re.sub(r"RECT .*;", f"RECT {x0 + dx_um:.3f} {y0:.3f} {x1 + dx_um:.3f} {y1:.3f} ;", line)
    return _edit_first(lef_text, macro, pin, "RECT", shift)
