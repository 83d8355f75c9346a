"""Test layouts built from the library cells: each cell alone between two taps, and an
abutment array where every cell stands beside every other cell, in normal rows, in
rows flipped the way a placer flips them (MX), and mirrored left-right (FN/FS).
"""
import math
from dataclasses import dataclass

import gdstk

from ..tech.rules import DBU_PER_UM
from ..tech.template import TEMPLATE as T

ROW_GAP = 4 * T.height                   # rows of the "alone" gallery never interact
MAX_ROW = 30_000                         # nm: taps at both row ends keep LU.a/LU.b (20 um) with margin


@dataclass
class Placed:
    """A cell instance in a gallery, with its footprint (nm) for attributing DRC markers."""
    cell: str
    x0: int
    y0: int
    x1: int
    y1: int
    group: str


def _ref(cell, x, y_row, flip_y, mirror_x, width):
    """A reference to `cell` placed in a row whose lower edge is y_row (nm)."""
    s = 1.0 / DBU_PER_UM
    ox = x + (width if mirror_x else 0)
    oy = y_row + (T.height if flip_y else 0)
    if flip_y and mirror_x:        # R180
        return gdstk.Reference(cell, (ox * s, oy * s), rotation=math.pi)
    if flip_y:                     # MX (FS)
        return gdstk.Reference(cell, (ox * s, oy * s), x_reflection=True)
    if mirror_x:                   # MY (FN)
        return gdstk.Reference(cell, (ox * s, oy * s), rotation=math.pi, x_reflection=True)
    return gdstk.Reference(cell, (ox * s, oy * s))


def _row(top, cells, widths, names, y_row, flip_y, mirror_x, group, placed):
    x = 0
    for n in names:
        w = widths[n]
        top.add(_ref(cells[n], x, y_row, flip_y, mirror_x, w))
        placed.append(Placed(n, x, y_row, x + w, y_row + T.height, group))
        x += w
    return x


def euler_sequence(names):
    """A walk through every ordered pair (a, b) of cells, self-pairs included: each
    cell appears once beside every cell on each side (de Bruijn-like, Hierholzer)."""
    succ = {a: list(names) for a in names}
    stack, out = [names[0]], []
    while stack:
        v = stack[-1]
        if succ[v]:
            stack.append(succ[v].pop(0))
        else:
            out.append(stack.pop())
    return out[::-1]


def alone_gallery(top, cells, widths, names, tap, y0=0):
    """Each cell between two taps, one row each, far from the others."""
    placed = []
    for i, n in enumerate(names):
        _row(top, cells, widths, [tap, n, tap], y0 + i * ROW_GAP, False, False, f"alone:{n}", placed)
    return placed, y0 + len(names) * ROW_GAP


def abutment_array(top, cells, widths, names, tap, y0=0):
    """Rows cut from one Euler walk (consecutive rows overlap by one cell so no pair is
    lost), taps at the row ends; four blocks: rows starting normal or flipped, cells
    as drawn or mirrored left-right. Rows of a block share their rails."""
    seq = euler_sequence(names)
    chunks, cur, width = [], [seq[0]], widths[seq[0]]
    for n in seq[1:]:
        if width + widths[n] > MAX_ROW:
            chunks.append(cur)
            cur, width = [cur[-1]], widths[cur[-1]]
        cur.append(n)
        width += widths[n]
    chunks.append(cur)
    placed, y = [], y0
    for start_flipped in (False, True):
        for mirror in (False, True):
            group = f"abut:{'MX' if start_flipped else 'R0'}{'-mirrored' if mirror else ''}"
            for r, chunk in enumerate(chunks):
                flip = (r % 2 == 1) != start_flipped
                _row(top, cells, widths, [tap] + chunk + [tap], y + r * T.height, flip, mirror, group, placed)
            y += (len(chunks) + 1) * T.height + ROW_GAP
    return placed, y


def build_gallery(lib_cells: dict, widths: dict, logic: list, tap: str, name="cr_gallery"):
    """One top cell holding the alone gallery and the abutment array."""
    top = gdstk.Cell(name)
    placed, y = alone_gallery(top, lib_cells, widths, logic, tap)
    more, _ = abutment_array(top, lib_cells, widths, logic, tap, y + ROW_GAP)
    return top, placed + more
