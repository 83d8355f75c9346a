"""The delay fit of the course notes, Delay = a1*FI + a2*FI^2 + a3*FO + c, by least squares.

Over the drive-1 NAND and NOR rings (the inverter stands for FI = 1 in both families),
separately per family and per input-position class: the input nearest the output (A)
and the one nearest the rail (the last letter). The constant c is kept: the stage's own
output (drain) capacitance and its wiring set a delay that no term in FI or FO carries.
"""
import re
from dataclasses import dataclass

import numpy as np

FAMILIES = {"NAND": ("cr_inv_1", "cr_nand2_1", "cr_nand3_1", "cr_nand4_1"),
            "NOR": ("cr_inv_1", "cr_nor2_1", "cr_nor3_1", "cr_nor4_1")}
CLASSES = ("nearest output", "nearest rail")


@dataclass
class Fit:
    family: str
    klass: str
    a1: float          # ps per input
    a2: float          # ps per input^2
    a3: float          # ps per fan-out
    c: float           # ps
    r2: float
    worst: float       # largest |residual|, ps
    points: int


def fan_in(cell: str) -> int:
    """cr_inv_1 -> 1, cr_nand3_1 -> 3, cr_nor4_1 -> 4."""
    m = re.fullmatch(r"cr_(?:nand|nor)(\d)_\d", cell)
    return int(m.group(1)) if m else 1


def least_squares(points) -> tuple:
    """points: [(FI, FO, delay)] -> (a1, a2, a3, c, R^2, largest |residual|)."""
    a = np.array([[fi, fi * fi, fo, 1.0] for fi, fo, _ in points])
    y = np.array([d for _, _, d in points])
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    res = y - a @ coef
    ss_tot = float(((y - y.mean()) ** 2).sum())
    r2 = 1.0 - float((res ** 2).sum()) / ss_tot if ss_tot else 1.0
    return (*map(float, coef), r2, float(np.abs(res).max()))


def select(specs, delays: dict, family: str, klass: str) -> list:
    """(FI, FO, delay ps) of the family's rings in one position class."""
    out = []
    for s in specs:
        if s.cell not in FAMILIES[family] or s.name not in delays:
            continue
        fi = fan_in(s.cell)
        pos = 0 if klass == CLASSES[0] else fi - 1
        if s.position == pos:
            out.append((fi, s.fanout, delays[s.name]))
    return out


def fits(specs, delays: dict) -> list:
    """delays: ring name -> stage delay in ps. One Fit per family and class."""
    out = []
    for fam in FAMILIES:
        for klass in CLASSES:
            pts = select(specs, delays, fam, klass)
            if len(pts) < 5:
                raise ValueError(f"{fam} {klass}: {len(pts)} rings are too few for a 4-term fit")
            out.append(Fit(fam, klass, *least_squares(pts), len(pts)))
    return out
