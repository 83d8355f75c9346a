"""Every cell of the catalogue as a layout."""
from .cellgen import generate
from .special import antenna, fill, tap


def layout_cell(cell):
    if cell.kind == "tap":
        return tap(cell)
    if cell.kind == "fill":
        return fill(cell)
    if cell.kind == "antenna":
        return antenna(cell)
    return generate(cell)
