"""The delay fit, by least squares, in two forms, each row naming the one it measures:

- SPEC_FORM, Delay = a1*FI + a2*FI^2 + a3*FO: the form the specification asks for;
- CONST_FORM, the same plus a constant c: the stage's own output (drain) capacitance and its
  wiring set a delay that no term in FI or FO carries, and c takes it.

Over the drive-1 NAND and NOR rings (the inverter stands for FI = 1 in both families),
separately per family and per input-position class: the input nearest the output (A) and
the one nearest the rail (the last letter). R^2 is 1 - SS_res / SS_tot with SS_tot taken
about the mean in both forms, so the two forms' R^2 compare.
"""
import re
from dataclasses import dataclass
from typing import Optional

import numpy as np

FAMILIES = {"NAND": ("cr_inv_1", "cr_nand2_1", "cr_nand3_1", "cr_nand4_1"),
            "NOR": ("cr_inv_1", "cr_nor2_1", "cr_nor3_1", "cr_nor4_1")}
CLASSES = ("nearest output", "nearest rail")
SPEC_FORM = "a1·FI + a2·FI² + a3·FO"
CONST_FORM = "a1·FI + a2·FI² + a3·FO + c"
FORMS = {SPEC_FORM: False, CONST_FORM: True}      # form -> whether it has the constant c


@dataclass
class Fit:
    form: str          # SPEC_FORM or CONST_FORM
    family: str
    klass: str
    a1: float          # ps per input
    a2: float          # ps per input^2
    a3: float          # ps per fan-out
    c: Optional[float]  # ps; None in SPEC_FORM, which has no constant
    r2: float
    worst: float       # largest |residual|, ps
    points: int


def fan_in(cell: str) -> int:
    """cr_inv_1 -> 1, cr_nand3_1 -> 3, cr_nor4_1 -> 4."""
    m = re.fullmatch(r"cr_(?:nand|nor)(\d)_\d", cell)
    return int(m.group(1)) if m else 1


def least_squares(points, const: bool) -> tuple:
    """points: [(FI, FO, delay)] -> (a1, a2, a3, c, R^2, largest |residual|); c is None
    without const."""
    a = np.array([[fi, fi * fi, fo] + ([1.0] if const else []) for fi, fo, _ in points])
    y = np.array([d for _, _, d in points])
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    res = y - a @ coef
    ss_tot = float(((y - y.mean()) ** 2).sum())
    r2 = 1.0 - float((res ** 2).sum()) / ss_tot if ss_tot else 1.0
    a1, a2, a3, *c = map(float, coef)
    return a1, a2, a3, (c[0] if const else None), r2, float(np.abs(res).max())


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
    """delays: ring name -> stage delay in ps. One Fit per form, family and class."""
    out = []
    for form, const in FORMS.items():
        terms = 4 if const else 3
        for fam in FAMILIES:
            for klass in CLASSES:
                pts = select(specs, delays, fam, klass)
                if len(pts) <= terms:
                    raise ValueError(f"{fam} {klass}: {len(pts)} rings are too few for a {terms}-term fit")
                out.append(Fit(form, fam, klass, *least_squares(pts, const), len(pts)))
    return out
