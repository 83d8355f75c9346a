"""From a column order to device geometry: Activ, GatPoly and diffusion contacts.

x runs left to right along the columns; nmos devices hang from the top of the
nmos band and pmos devices stand on the bottom of the pmos band, so the gap
between them (pin tracks, gate contacts) is the same in every cell.
"""
from dataclasses import dataclass, field

from ..tech.rules import nm
from ..tech.template import L_MIN, TEMPLATE as T
from .geometry import Rect

L = L_MIN
CNT = nm("Cnt.a")
SLOT = 2 * nm("Cnt.f") + CNT                  # shared, contacted diffusion between two gates
END = nm("Cnt.f") + CNT + nm("Cnt.c")         # diffusion past the last gate of a strip
BREAK = 2 * END + nm("Act.b")                 # two strip ends side by side
CUT = nm("Cnt.f") + CNT // 2                  # gate edge to contact centre
STEP = nm("Gat.d")                            # a wider diffusion keeps this far from a narrower gate


@dataclass
class ContactSite:
    """A diffusion node's column of contacts."""
    x: int
    kind: str
    net: str
    y_lo: int           # contacts fill [y_lo, y_hi] (Activ edges, enclosure included)
    y_hi: int
    contacted: bool = True

    def contact_ys(self):
        pitch = CNT + nm("Cnt.b")
        room = self.y_hi - self.y_lo - 2 * nm("Cnt.c") - CNT
        if room < 0:
            raise ValueError(f"diffusion of {self.net} too narrow for a contact")
        n = room // pitch + 1
        used = (n - 1) * pitch
        y0 = self.y_lo + nm("Cnt.c") + CNT // 2 + (room - used) // 2
        return [y0 + i * pitch for i in range(n)]

    def stub(self) -> Rect:
        """Metal1 over the contacts, with the endcap enclosure M1.c1 at both ends."""
        ys = self.contact_ys()
        half = CNT // 2 + nm("M1.c")
        return Rect(self.x - half, ys[0] - CNT // 2 - nm("M1.c1"), self.x + half, ys[-1] + CNT // 2 + nm("M1.c1"))


@dataclass
class DeviceGeometry:
    activ: list = field(default_factory=list)
    poly: list = field(default_factory=list)
    gates: list = field(default_factory=list)      # (x centre, gate net)
    sites: list = field(default_factory=list)      # ContactSite, also uncontacted ones (router columns)
    x_min: int = 0
    x_max: int = 0


def span(kind, w):
    return (T.n_hi - w, T.n_hi) if kind == "n" else (T.p_lo, T.p_lo + w)


def _width(col, kind):
    return col.wn if kind == "n" else col.wp


def _terms(col, kind):
    return col.n if kind == "n" else col.p


def build(columns, needs_contact) -> DeviceGeometry:
    g = DeviceGeometry()
    # gate left edges
    xs, x = [], END
    for i, c in enumerate(columns):
        if i:
            prev = columns[i - 1]
            broken = any(_terms(prev, k) and _terms(c, k) and _terms(prev, k)[1] != _terms(c, k)[0]
                         or bool(_terms(prev, k)) != bool(_terms(c, k)) for k in "np")
            x += BREAK if broken else SLOT
        xs.append(x)
        x += L
    g.x_min, g.x_max = 0, x + END
    for i, (c, gl) in enumerate(zip(columns, xs)):
        g.gates.append((gl + L // 2, c.gate))
        lo = (T.n_hi - c.wn - nm("Gat.c")) if c.n else T.n_hi + nm("Cnt.e")
        hi = (T.p_lo + c.wp + nm("Gat.c")) if c.p else T.p_lo - nm("Cnt.e")
        g.poly.append(Rect(gl, lo, gl + L, hi))
    for kind in "np":
        _row(g, columns, xs, kind, needs_contact)
    return g


def _row(g, columns, xs, kind, needs_contact):
    m = len(columns)
    for i in range(m + 1):
        left = columns[i - 1] if i > 0 else None
        right = columns[i] if i < m else None
        lt = _terms(left, kind) if left else None
        rt = _terms(right, kind) if right else None
        gr = xs[i - 1] + L if left else None      # right edge of the gate on the left
        gl = xs[i] if right else None             # left edge of the gate on the right
        if lt and rt and lt[1] == rt[0]:
            wl, wr = _width(left, kind), _width(right, kind)
            lo_w, hi_w = min(wl, wr), max(wl, wr)
            y0, y1 = span(kind, lo_w)
            g.activ.append(Rect(gr, y0, gl, y1))
            if wl != wr:   # the wider side steps back Gat.d from the narrower gate
                ty0, ty1 = span(kind, hi_w)
                g.activ.append(Rect(gr, ty0, gl - STEP, ty1) if wl > wr else Rect(gr + STEP, ty0, gl, ty1))
            if gl - gr == SLOT:
                xc = [gr + SLOT // 2]
            else:   # the other row breaks here: two contact places on one diffusion
                xc = [gr + CUT, gl - CUT]
            for x in xc:
                g.sites.append(ContactSite(x, kind, lt[1], y0, y1, needs_contact(lt[1])))
            continue
        if lt:   # a strip ends after the left gate
            y0, y1 = span(kind, _width(left, kind))
            g.activ.append(Rect(gr, y0, gr + END, y1))
            g.sites.append(ContactSite(gr + CUT, kind, lt[1], y0, y1, True))
        if rt:   # a strip starts before the right gate
            y0, y1 = span(kind, _width(right, kind))
            g.activ.append(Rect(gl - END, y0, gl, y1))
            g.sites.append(ContactSite(gl - CUT, kind, rt[0], y0, y1, True))
        if not lt and not rt and left and right:
            pass
    for c, gl in zip(columns, xs):
        t = _terms(c, kind)
        if t:
            y0, y1 = span(kind, _width(c, kind))
            g.activ.append(Rect(gl, y0, gl + L, y1))
