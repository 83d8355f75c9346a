"""Write CellLayouts as gdstk cells on the kit's layers."""
import gdstk

from ..tech.rules import DBU_PER_UM, layer


def to_gdstk(lay) -> gdstk.Cell:
    c = gdstk.Cell(lay.name)
    s = 1.0 / DBU_PER_UM
    for name, rects in lay.shapes.items():
        ly, dt = layer(name)
        for r in rects:
            c.add(gdstk.rectangle((r.x0 * s, r.y0 * s), (r.x1 * s, r.y1 * s), layer=ly, datatype=dt))
    for name, text, x, y in lay.labels:
        ly, dt = layer(name)
        c.add(gdstk.Label(text, (x * s, y * s), layer=ly, texttype=dt))
    return c


def new_library(name="clusterring") -> gdstk.Library:
    return gdstk.Library(name, unit=1e-6, precision=1e-9)
