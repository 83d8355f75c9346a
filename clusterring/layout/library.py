"""Every cell of the catalogue as a layout."""
from .cellgen import generate
from .special import fill, tap


def layout_cell(cell):
    if cell.kind == "tap":
        return tap(cell)
    if cell.kind == "fill":
        return fill(cell)
    return generate(cell)
