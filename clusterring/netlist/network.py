"""Transistor networks of one static CMOS stage: pull-down from the tree, pull-up as its dual.

Sizing follows the course recipe: a transistor sitting in a longest series
chain of l devices gets W = l * Wunit (Wn in the pull-down, Wp in the pull-up),
times the stage's drive.
"""
from dataclasses import dataclass

from .logic import Op, Var


@dataclass(frozen=True)
class Device:
    name: str
    kind: str      # "n" (sg13_lv_nmos) or "p" (sg13_lv_pmos)
    d: str         # terminal nearer the stage output
    g: str
    s: str         # terminal nearer the rail
    w: int         # nm
    l: int         # nm
    chain: int     # length of the longest series chain through this device

    @property
    def bulk(self):
        return "VSS" if self.kind == "n" else "VDD"


def _series_kind(kind):
    # pull-down: AND is series; pull-up (the dual): OR is series
    return "and" if kind == "n" else "or"


def depth(tree, kind) -> int:
    """Devices in the longest output-to-rail chain of this subtree."""
    if isinstance(tree, Var):
        return 1
    ds = [depth(k, kind) for k in tree.children]
    return sum(ds) if tree.kind == _series_kind(kind) else max(ds)


def chains(tree, kind, extra=0) -> dict:
    """Input -> longest series chain its device sits in (the l of W = l * Wunit)."""
    if isinstance(tree, Var):
        return {tree.name: extra + 1}
    out = {}
    series = tree.kind == _series_kind(kind)
    ds = [depth(k, kind) for k in tree.children]
    for i, k in enumerate(tree.children):
        out.update(chains(k, kind, extra + (sum(ds) - ds[i] if series else 0)))
    return out


def build_network(tree, kind, out, rail, w_unit, drive, l, prefix, grid):
    """Devices of one network; series children run from `out` (first) to `rail` (last)."""
    ls = chains(tree, kind)
    devs, counter = [], [0]

    def node_name():
        counter[0] += 1
        return f"{prefix}{counter[0]}"

    def walk(t, top, bottom):
        if isinstance(t, Var):
            w = ls[t.name] * w_unit * drive
            w = (w // grid) * grid
            devs.append(Device(f"M{kind.upper()}{len(devs)}_{prefix}", kind, top, t.name, bottom, w, l, ls[t.name]))
            return
        if t.kind == _series_kind(kind):
            nodes = [top] + [node_name() for _ in t.children[:-1]] + [bottom]
            for i, k in enumerate(t.children):
                walk(k, nodes[i], nodes[i + 1])
        else:
            for k in t.children:
                walk(k, top, bottom)

    walk(tree, out, rail)
    return devs


def dual_conducts(tree, kind, values) -> bool:
    """Does the network of this kind conduct for these input values? (for self-checks)"""
    if isinstance(tree, Var):
        return bool(values[tree.name]) if kind == "n" else not values[tree.name]
    vs = [dual_conducts(k, kind, values) for k in tree.children]
    return all(vs) if tree.kind == _series_kind(kind) else any(vs)
