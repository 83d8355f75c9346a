"""A small grid router for the wiring inside one cell (Metal1, and GatPoly for gate contacts).

The grid's columns are the cell's gate and contact columns, the Metal2 track columns
and spare ones in the margins; its rows are the 0.42 um Metal1 tracks. Every wire
piece or access shape is a real rectangle on a kit layer. Two pieces conflict when
their distance is below the rule table's spacing (M1.b, M1.e beside the wide rails,
Gat.b), so what the router returns is legal by construction and the kit's DRC only
confirms it.

Nets grow as Steiner trees from terminal groups (a contact column, a gate, the rail,
pin landings), each group offering alternative access points. All nets are routed
together by negotiated congestion (PathFinder): nets may first overlap each other's
keep-out, then pay more for contested pieces each round until none is contested.
"""
import heapq
import itertools
from collections import defaultdict
from dataclasses import dataclass, field

from ..tech.rules import nm, rule
from ..tech.template import STUB_W, TRACK, WIRE_W
from .geometry import Rect

HW = WIRE_W // 2         # half a track wire
HS = STUB_W // 2         # half a vertical wire
M1 = "Metal1"
WIDE = nm("M1.e_w")
SPACE = {"Metal1": nm("M1.b"), "GatPoly": nm("Gat.b"), "Metal2": nm("Mn.b"), "Via1": nm("V1.b"),
         "Metal3": nm("Mn.b"), "Via2": nm("Vn.b")}
WIDE_RULE = {"Metal1": ("M1.e_w", "M1.e"), "Metal2": ("Mn.e_w", "Mn.e"), "Metal3": ("Mn.e_w", "Mn.e")}
BUCKET = 1000           # nm, spatial hash of the resources
CONGESTION_PRICE = 256  # first price of a contested piece (grows each round)
HISTORY_PRICE = 100     # added for good to a piece each round it is contested


class RouteError(RuntimeError):
    pass


# the wide-metal rules in nm, looked up once: spacing() runs millions of times per library
WIDE_NM = {layer: (nm(w), nm(space)) for layer, (w, space) in WIDE_RULE.items()}


def spacing(layer, a: Rect, b: Rect) -> int:
    """The rule table's space between two shapes of one layer (the wide-metal rule when
    either is wider than its threshold; applied whatever the parallel run, to be safe)."""
    wide = WIDE_NM.get(layer)
    if wide is not None and max(min(a.x1 - a.x0, a.y1 - a.y0), min(b.x1 - b.x0, b.y1 - b.y0)) > wide[0]:
        return wide[1]
    return SPACE[layer]


REACH = max(nm("M1.e"), nm("Mn.e"), nm("V1.b"), nm("Vn.b"))     # nm around a piece where a neighbour is looked for


def too_close(layer, a: Rect, b: Rect) -> bool:
    """a.distance(b) < spacing(layer, a, b), in integers (the squared gap against the squared
    space: the same verdict as the Euclidean distance, without a square root per pair)."""
    dx = max(0, b.x0 - a.x1, a.x0 - b.x1)
    dy = max(0, b.y0 - a.y1, a.y0 - b.y1)
    s = spacing(layer, a, b)
    return dx * dx + dy * dy < s * s


def notch_patches(layer, rects) -> list:
    """Rectangles that fill every gap or notch of one net's merged shape narrower than
    its space rule (two pieces of one net too close to each other but not touching)."""
    import klayout.db as kdb
    reg = kdb.Region()
    for r in rects:
        reg.insert(kdb.Box(r.x0, r.y0, r.x1, r.y1))
    out = []
    for ep in reg.merged().space_check(SPACE[layer], False, kdb.Metrics.Projection).each():
        b = ep.bbox()
        out.append(Rect(b.left, b.bottom, b.right, b.top))
    return out


@dataclass(frozen=True)
class Candidate:
    point: tuple                 # (column index, track index)
    shapes: tuple = ()           # (layer, Rect) checked and added when this access is used
    extra: tuple = ()            # (layer, Rect) drawn with it, nothing to check (contacts, pin marks)
    cost: int = 0


@dataclass
class Group:
    name: str
    candidates: list
    needs: int = 1       # a pin group is met by landings on `needs` different columns


@dataclass
class NetRoute:
    net: str
    shapes: list = field(default_factory=list)     # (layer, Rect)
    extras: list = field(default_factory=list)     # (layer, Rect)
    points: set = field(default_factory=set)
    res: set = field(default_factory=set)          # resource ids used


class Router:
    def __init__(self, xs, n_tracks, fixed, layer=M1, half_h=HW, half_v=HS, ys=None, rail_rows=True):
        """layer: the routing layer; half_h / half_v: half widths of its horizontal and
        vertical wires; ys: the track heights (default: the row's tracks); rail_rows: no
        wire along the two rows next to the cell's rails."""
        self.xs = list(xs)
        self.ys = list(ys) if ys is not None else [k * TRACK for k in range(n_tracks + 1)]
        self.layer, self.half_h, self.half_v, self.rail_rows = layer, half_h, half_v, rail_rows
        self.fixed = list(fixed)           # (layer, Rect, net)
        self.res = []                      # id -> (layer, Rect)
        self.rid = {}
        self.nbrs = []                     # id -> ids closer than their spacing
        self.fixed_nets = []               # id -> nets whose fixed shapes it violates
        self.buckets = defaultdict(list)
        self.fixed_by_net = defaultdict(list)
        self.move_cache = {}               # point -> its moves (a pure function of the grid)
        for ly, r, n in self.fixed:
            self.fixed_by_net[n].append((ly, r))

    # --- resources ---------------------------------------------------------
    def resource(self, layer, rect) -> int:
        key = (layer, rect)
        if key in self.rid:
            return self.rid[key]
        i = len(self.res)
        self.res.append(key)
        self.rid[key] = i
        g = rect.grown(REACH)
        cells = [(bx, by) for bx in range(g.x0 // BUCKET, g.x1 // BUCKET + 1)
                 for by in range(g.y0 // BUCKET, g.y1 // BUCKET + 1)]
        near = set()
        for c in cells:
            for j in self.buckets[c]:
                ly, other = self.res[j]
                if ly == layer and j not in near and too_close(layer, rect, other):
                    near.add(j)
            self.buckets[c].append(i)
        self.nbrs.append(near)
        for j in near:
            self.nbrs[j].add(i)
        self.fixed_nets.append({n for ly, r, n in self.fixed if ly == layer and too_close(layer, rect, r)})
        return i

    def edge_rect(self, a, b) -> Rect:
        (ca, ka), (cb, kb) = sorted([a, b])
        if ka == kb:
            return Rect(self.xs[ca] - self.half_v, self.ys[ka] - self.half_h, self.xs[cb] + self.half_v,
                        self.ys[ka] + self.half_h)
        return Rect(self.xs[ca] - self.half_v, self.ys[ka] - self.half_h, self.xs[ca] + self.half_v,
                    self.ys[kb] + self.half_h)

    # --- one net ------------------------------------------------------------
    def route_net(self, net, groups, occ, pfac, hist) -> NetRoute:
        r = NetRoute(net)
        if not groups:
            return r
        groups = [Group(g.name, list(g.candidates), g.needs) for g in groups]
        # occ, hist and pfac change only between nets, so within one net a piece's price is
        # fixed: each is worked out once (its resource made on first use, as before)
        prices = {}

        def price(layer, rect):
            """None if illegal for this net, else the congestion price of using it."""
            key = (layer, rect)
            if key in prices:
                return prices[key]
            i = self.resource(layer, rect)
            if self.fixed_nets[i] - {net}:
                prices[key] = None
                return None
            pres = sum(1 for j in itertools.chain((i,), self.nbrs[i]) for m in occ[j] if m != net)
            prices[key] = pfac * pres + hist[i]
            return prices[key]

        def cand_price(c):
            total = c.cost
            for ly, s in c.shapes:
                p = price(ly, s)
                if p is None:
                    return None
                total += p
            return total

        def add(shapes, extras, points):
            for ly, s in shapes:
                r.shapes.append((ly, s))
                r.res.add(self.resource(ly, s))
            r.extras.extend(extras)
            r.points.update(points)

        pending = sorted(groups, key=lambda g: len(g.candidates))
        first = pending.pop(0)
        sources = {}
        for c in first.candidates:
            p = cand_price(c)
            if p is not None and (c.point not in sources or p < sources[c.point][0]):
                sources[c.point] = (p, c)
        if not sources:
            raise RouteError(f"{net}: no legal access to {first.name}")
        tree = None
        while pending:
            starts = {p: 0 for p in tree} if tree is not None else {p: v[0] for p, v in sources.items()}
            found = self._search(starts, pending, price, cand_price)
            if found is None:
                raise RouteError(f"{net}: cannot reach {', '.join(g.name for g in pending)}")
            path, hit_group, hit = found
            shapes, extras = list(hit.shapes), list(hit.extra)
            if tree is None:   # the first group is joined by the path that reaches the second
                src = sources[path[0]][1]
                shapes += src.shapes
                extras += src.extra
            for a, b in zip(path, path[1:]):
                shapes += self.step_shapes(a, b)
            add(shapes, extras, path)
            tree = set(r.points)
            hit_group.needs -= 1
            if hit_group.needs <= 0:
                pending.remove(hit_group)
            else:   # the next landing must be on another column
                hit_group.candidates = [c for c in hit_group.candidates if c.point[0] != hit.point[0]]
                if not hit_group.candidates:
                    raise RouteError(f"{net}: no second landing for {hit_group.name}")
        if tree is None:   # a single group: take its cheapest access
            _, c = min(sources.values(), key=lambda v: (v[0], v[1].cost))
            add(c.shapes, c.extra, [c.point])
        return r

    def moves(self, p):
        """(next point, its shapes, its length cost) of every step from p: one wire layer,
        horizontal and vertical."""
        ci, k = p
        for q in ((ci - 1, k), (ci + 1, k), (ci, k - 1), (ci, k + 1)):
            if not (0 <= q[0] < len(self.xs) and 0 <= q[1] < len(self.ys)):
                continue
            if self.rail_rows and q[1] == k and k in (1, len(self.ys) - 2):
                continue     # no wire runs along a rail
            rect = self.edge_rect(p, q)
            # prefer horizontal runs on the tracks
            yield q, ((self.layer, rect),), rect.w + rect.h - 2 * self.half_h + (TRACK // 2 if q[1] != k else 0)

    def step_shapes(self, a, b):
        return [(self.layer, self.edge_rect(a, b))]

    def cached_moves(self, p):
        """moves(p), worked out once per point: the grid never changes while routing."""
        got = self.move_cache.get(p)
        if got is None:
            got = self.move_cache[p] = tuple(self.moves(p))
        return got

    def heuristic(self, targets):
        """A lower bound of the cost from a point to the targets (0: plain Dijkstra, which
        the cell generator keeps so that its cells stay exactly as they are)."""
        return lambda p: 0

    def _search(self, starts, groups, price, cand_price):
        targets = defaultdict(list)
        for g in groups:
            for c in g.candidates:
                targets[c.point].append((g, c))
        h = self.heuristic(targets)
        dist, prev, heap = {}, {}, []
        for p, d0 in starts.items():
            dist[p] = d0
            heapq.heappush(heap, (d0 + h(p), p))
        best = None
        while heap:
            f, p = heapq.heappop(heap)
            d = dist[p]
            if f > d + h(p):
                continue                 # a stale entry
            if best is not None and f >= best[0]:
                break
            for g, c in targets.get(p, ()):
                cp = cand_price(c)
                if cp is not None and (best is None or d + cp < best[0]):
                    best = (d + cp, p, g, c)
            for q, shapes, extra in self.cached_moves(p):
                step = extra
                for ly, rect in shapes:
                    pr = price(ly, rect)
                    if pr is None:
                        break
                    step += pr
                else:
                    nd = d + step
                    if nd < dist.get(q, 1 << 60):
                        dist[q] = nd
                        prev[q] = p
                        heapq.heappush(heap, (nd + h(q), q))
        if best is None:
            return None
        _, p, g, c = best
        path = [p]
        while path[-1] in prev:
            path.append(prev[path[-1]])
        return path[::-1], g, c

    # --- all nets -------------------------------------------------------------
    def route(self, nets: dict, order_hint=None, rounds=40) -> dict:
        """nets: name -> [Group]. Negotiated congestion until no piece is contested."""
        order = list(order_hint or nets)
        occ = defaultdict(set)
        hist = defaultdict(int)
        done = {}
        pfac = CONGESTION_PRICE
        for rnd in range(rounds):
            for n in order:
                if n in done:
                    for i in done[n].res:
                        occ[i].discard(n)
                done[n] = self.route_net(n, nets[n], occ, pfac, hist)
                for i in done[n].res:
                    occ[i].add(n)
            contested = self._contested(done, occ)
            if not contested:
                self._fill_notches(done)
                return done
            for i in contested:
                hist[i] += HISTORY_PRICE
            pfac = int(pfac * 1.6)
            # nets in conflict are routed first next round
            bad = {m for i in contested for m in occ[i]}
            order = [n for n in order if n in bad] + [n for n in order if n not in bad]
        raise RouteError(f"congestion not resolved after {rounds} rounds between "
                         f"{', '.join(sorted({m for i in contested for m in occ[i]}))}")

    def _contested(self, done, occ):
        out = set()
        for n, nr in done.items():
            for i in nr.res:
                for j in itertools.chain((i,), self.nbrs[i]):
                    if occ[j] - {n}:
                        out.add(i)
                        out.add(j)
        return out

    def _fill_notches(self, done):
        """Fill the same-net gaps the wires left (a piece ending just short of another of
        its own net); the filled metal must still keep its spacing to every other net."""
        for n, nr in done.items():
            own = [(ly, s) for ly, s in self.fixed_by_net[n] if min(s.w, s.h) <= WIDE]
            for layer in SPACE:
                for patch in notch_patches(layer, [s for ly, s in nr.shapes + own if ly == layer]):
                    others = [(r, m) for ly, r, m in self.fixed if ly == layer and m != n]
                    others += [(r, m) for m, o in done.items() if m != n for ly, r in o.shapes if ly == layer]
                    for r, m in others:
                        if patch.distance(r) < spacing(layer, patch, r):
                            raise RouteError(f"{n}: filling a notch of its {layer} comes too close to {m}")
                    nr.shapes.append((layer, patch))


class SmallIsland(RouteError):
    pass


def min_area(routed, layers=("Metal2", "Metal3"), fixed=(), inside=None):
    """Grow every island smaller than its area rule (M1.d, Mn.d: a lone via pad) along a
    free direction until it has the area, keeping the spacing to every other net.
    fixed: (layer, Rect, net) shapes drawn outside the router, counted with their net;
    inside: layer -> Rect the grown shape must stay within (a cell's edge margins)."""
    import klayout.db as kdb
    from ..tech.rules import DBU_PER_UM
    grid = nm("grid")
    for layer in layers:
        mine = {n: [r for ly, r in nr.shapes if ly == layer] for n, nr in routed.items()}
        held = defaultdict(list)
        for ly, r, n in fixed:
            if ly == layer:
                held[n].append(r)
        for net, rects in mine.items():
            reg = kdb.Region()
            for r in rects + held[net]:
                reg.insert(kdb.Box(r.x0, r.y0, r.x1, r.y1))
            for poly in reg.merged().each():
                area_rule = "M1.d" if layer == "Metal1" else "Mn.d"
                need = rule(area_rule) * DBU_PER_UM ** 2
                if poly.area() >= need:
                    continue
                b = poly.bbox()
                options = []
                for along_y in ((False, True) if layer == "Metal3" else (True, False)):
                    w, h = (b.width(), b.height()) if along_y else (b.height(), b.width())
                    for wide in (w, w + 2 * grid * 6):           # as drawn, or 60 nm wider
                        long = -(-int(need) // wide // grid) * grid
                        extra = max(0, long - h)
                        # centred first, then shifted a grid step at a time towards either end
                        shifts = sorted(range(0, extra + 1, 2 * grid), key=lambda d: abs(2 * d - extra))
                        for d in shifts:
                            lo = (b.bottom if along_y else b.left) - d
                            # across: the island's own span, or that span widened on both sides
                            a0 = (b.left if along_y else b.bottom) - (wide - w) // 2
                            if along_y:
                                options.append(Rect(a0, lo, a0 + wide, lo + max(long, h)))
                            else:
                                options.append(Rect(lo, a0, lo + max(long, h), a0 + wide))
                others = [r for m, rs in mine.items() if m != net for r in rs]
                others += [r for m, rs in held.items() if m != net for r in rs]
                box = (inside or {}).get(layer)
                for grown in options:
                    if box and not (box.x0 <= grown.x0 and grown.x1 <= box.x1 and box.y0 <= grown.y0
                                    and grown.y1 <= box.y1):
                        continue
                    if all(grown.distance(r) >= spacing(layer, grown, r) for r in others):
                        routed[net].shapes.append((layer, grown))
                        mine[net].append(grown)
                        break
                else:
                    raise SmallIsland(f"{net}: no room to give its {layer} island the area {area_rule}",
                                      ((b.left + b.right) // 2, (b.bottom + b.top) // 2))


class TwoLayerRouter(Router):
    """Wires run along the tracks on `hlayer` and along the columns on `vlayer`; a via
    (shapes from via_shapes(x, y)) joins the two at a grid point. Points are
    (column, track, 0) on hlayer and (column, track, 1) on vlayer."""

    def __init__(self, xs, ys, fixed, hlayer, vlayer, half_w, via_shapes, via_cost, no_via=()):
        super().__init__(xs, None, fixed, layer=hlayer, half_h=half_w, half_v=half_w, ys=ys, rail_rows=False)
        self.vlayer, self.via_shapes, self.via_cost = vlayer, via_shapes, via_cost
        self.no_via = set(no_via)          # (column, track) where no via may stand

    def wire(self, a, b):
        (ca, ka, la), (cb, kb, _) = sorted([a, b])
        h = self.half_h
        if la == 0:
            return self.layer, Rect(self.xs[ca] - h, self.ys[ka] - h, self.xs[cb] + h, self.ys[ka] + h)
        return self.vlayer, Rect(self.xs[ca] - h, self.ys[ka] - h, self.xs[ca] + h, self.ys[kb] + h)

    def moves(self, p):
        ci, k, lv = p
        steps = ((ci - 1, k, 0), (ci + 1, k, 0)) if lv == 0 else ((ci, k - 1, 1), (ci, k + 1, 1))
        for q in steps:
            if 0 <= q[0] < len(self.xs) and 0 <= q[1] < len(self.ys):
                ly, rect = self.wire(p, q)
                yield q, ((ly, rect),), rect.w + rect.h - 2 * self.half_h
        if (ci, k) not in self.no_via:
            yield (ci, k, 1 - lv), self.via_shapes(self.xs[ci], self.ys[k]), self.via_cost

    def heuristic(self, targets):
        """A*: the Manhattan distance to the targets' bounding box (every step costs at
        least its length, so this never overestimates)."""
        xs = [self.xs[p[0]] for p in targets]
        ys = [self.ys[p[1]] for p in targets]
        x0, x1, y0, y1 = min(xs), max(xs), min(ys), max(ys)

        def h(p):
            x, y = self.xs[p[0]], self.ys[p[1]]
            return max(x0 - x, 0, x - x1) + max(y0 - y, 0, y - y1)
        return h

    def step_shapes(self, a, b):
        if a[2] != b[2]:
            return list(self.via_shapes(self.xs[a[0]], self.ys[a[1]]))
        return [self.wire(a, b)]


class CellRouter12(Router):
    """The cell router with a second layer, for cells too tangled for Metal1 alone (the
    flip-flop): Metal1 as in Router, plus Metal2 along the cell's Metal2 track columns,
    joined by a Via1 on a Metal1 landing. Points are (column, track, 0) on Metal1 and
    (column, track, 1) on Metal2; candidates of the Metal1 terminals are lifted to layer 0."""

    def __init__(self, xs, n_tracks, fixed, m2_columns, via_cost):
        super().__init__(xs, n_tracks, fixed)
        self.m2_columns, self.via_cost = set(m2_columns), via_cost

    def route(self, nets, order_hint=None, rounds=16):
        # measured on the flip-flop: a placement that routes at all converges within about
        # 10 rounds; one that does not stalls on a few contested pieces, so give up sooner
        return super().route(nets, order_hint, rounds)

    @staticmethod
    def lift(groups):
        return [Group(g.name, [Candidate(c.point + (0,), c.shapes, c.extra, c.cost) for c in g.candidates], g.needs)
                for g in groups]

    # half length of a Via1's Metal1 landing along the track: V1.c1 endcaps, and long enough
    # to meet M1.d alone, so a via between two Metal2 runs leaves no small Metal1 island
    LANDING_REACH = max(nm("V1.a") // 2 + nm("V1.c1"),
                        -(-int(rule("M1.d") * 1e6) // (2 * WIRE_W) // nm("grid")) * nm("grid"))

    def via_shapes(self, x, y):
        v, reach = nm("V1.a") // 2, self.LANDING_REACH
        return (("Metal1", Rect(x - reach, y - HW, x + reach, y + HW)),
                ("Via1", Rect(x - v, y - v, x + v, y + v)),
                ("Metal2", Rect(x - v - nm("Mn.c"), y - v - nm("M2.c1"), x + v + nm("Mn.c"), y + v + nm("M2.c1"))))

    def m2_wire(self, a, b):
        (ca, ka, _), (_, kb, _) = sorted([a, b])
        h = nm("Mn.a") // 2
        return "Metal2", Rect(self.xs[ca] - h, self.ys[ka] - h, self.xs[ca] + h, self.ys[kb] + h)

    def moves(self, p):
        ci, k, lv = p
        if lv == 0:
            for q, shapes, cost in super().moves((ci, k)):
                yield q + (0,), shapes, cost
        else:
            for kk in (k - 1, k + 1):
                if 1 <= kk < len(self.ys) - 1:
                    ly, rect = self.m2_wire(p, (ci, kk, 1))
                    yield (ci, kk, 1), ((ly, rect),), rect.h - nm("Mn.a")
        if ci in self.m2_columns and 1 < k < len(self.ys) - 2:
            yield (ci, k, 1 - lv), self.via_shapes(self.xs[ci], self.ys[k]), self.via_cost

    def step_shapes(self, a, b):
        if a[2] != b[2]:
            return list(self.via_shapes(self.xs[a[0]], self.ys[a[1]]))
        if a[2] == 1:
            return [self.m2_wire(a, b)]
        return [(self.layer, self.edge_rect(a[:2], b[:2]))]
