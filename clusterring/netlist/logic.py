"""Boolean functions of one complementary static CMOS stage, as series-parallel trees.

A stage is written `OUT = !(expr)` where expr uses input names, `&` (or `*`),
`|` (or `+`) and parentheses. The tree's AND nodes become series connections
in the pull-down network and parallel ones in the pull-up (and OR the reverse).
Children keep their written order: first child nearest the output.
"""
import re
from dataclasses import dataclass


class CatalogError(ValueError):
    """A catalogue entry that cannot be built; the message names the cell."""


@dataclass(frozen=True)
class Var:
    name: str


@dataclass(frozen=True)
class Op:
    kind: str          # "and" | "or"
    children: tuple


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


def _tokens(text, cell):
    out = []
    for m in _TOKEN.finditer(text):
        name, sym = m.groups()
        if name:
            out.append(("name", name))
        elif sym is not None and not sym.isspace():
            out.append(("sym", {"*": "&", "+": "|", "~": "!"}.get(sym, sym)))
    for kind, val in out:
        if kind == "sym" and val not in "&|!()":
            raise CatalogError(f"{cell}: '{val}' is not an operator of a static CMOS stage (use & | ! and parentheses)")
    return out


class _Parser:
    def __init__(self, tokens, cell):
        self.t, self.i, self.cell = tokens, 0, cell

    def peek(self):
        return self.t[self.i] if self.i < len(self.t) else (None, None)

    def take(self, val=None):
        tok = self.peek()
        if tok[0] is None or (val is not None and tok[1] != val):
            raise CatalogError(f"{self.cell}: expected '{val or 'a term'}' in the function")
        self.i += 1
        return tok

    def expr(self):
        kids = [self.term()]
        while self.peek() == ("sym", "|"):
            self.take("|")
            kids.append(self.term())
        return _join("or", kids)

    def term(self):
        kids = [self.factor()]
        while self.peek() == ("sym", "&"):
            self.take("&")
            kids.append(self.factor())
        return _join("and", kids)

    def factor(self):
        kind, val = self.peek()
        if kind == "name":
            self.take()
            return Var(val)
        if val == "(":
            self.take("(")
            e = self.expr()
            self.take(")")
            return e
        if val == "!":
            self.take("!")
            return ("not", self.factor())
        raise CatalogError(f"{self.cell}: unexpected '{val}' in the function")


def _join(kind, kids):
    if len(kids) == 1:
        return kids[0]
    flat = []
    for k in kids:   # (A&B)&C is one series stack of three
        flat.extend(k.children if isinstance(k, Op) and k.kind == kind else [k])
    return Op(kind, tuple(flat))


def parse_stage(text: str, cell: str):
    """'Y = !(A & B)' -> ('Y', tree of the pull-down condition)."""
    if text.count("=") != 1:
        raise CatalogError(f"{cell}: a stage is written 'OUT = !(expr)', got '{text}'")
    out, rhs = (s.strip() for s in text.split("="))
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", out):
        raise CatalogError(f"{cell}: '{out}' is not a net name")
    p = _Parser(_tokens(rhs, cell), cell)
    tree = p.expr()
    if p.i != len(p.t):
        raise CatalogError(f"{cell}: trailing text in the function '{rhs}'")
    if not (isinstance(tree, tuple) and tree[0] == "not"):
        raise CatalogError(f"{cell}: '{text}' is not inverting; one static CMOS stage computes !(expr)")
    tree = tree[1]
    seen = []
    _check_monotone(tree, cell, seen)
    dup = sorted({v for v in seen if seen.count(v) > 1})
    if dup:
        raise CatalogError(f"{cell}: input(s) {', '.join(dup)} used twice; each input drives one n and one p device")
    if out in seen:
        raise CatalogError(f"{cell}: output {out} also appears as an input")
    return out, tree


def _check_monotone(node, cell, seen):
    if isinstance(node, tuple):
        raise CatalogError(f"{cell}: inversion inside the function needs another stage (inner '!')")
    if isinstance(node, Var):
        seen.append(node.name)
        return
    for k in node.children:
        _check_monotone(k, cell, seen)


def inputs(tree) -> list[str]:
    if isinstance(tree, Var):
        return [tree.name]
    return [n for k in tree.children for n in inputs(k)]


def evaluate(tree, values: dict) -> bool:
    if isinstance(tree, Var):
        return bool(values[tree.name])
    vals = (evaluate(k, values) for k in tree.children)
    return all(vals) if tree.kind == "and" else any(vals)


def verilog_expr(tree) -> str:
    if isinstance(tree, Var):
        return tree.name
    op = " & " if tree.kind == "and" else " | "
    return "(" + op.join(verilog_expr(k) for k in tree.children) + ")"


def from_network(edges, top: str, bottom: str, cell: str):
    """A pull-down network given as (gate, node, node) edges -> tree, if it is series-parallel.

    Repeatedly merges parallel edges and series chains through inner nodes of
    degree two; a network that does not reduce to one edge (a bridge) is not
    series-parallel and cannot be sized or dualised by this generator.
    """
    es = [(Var(g), a, b) for g, a, b in edges]
    changed = True
    while changed and len(es) > 1:
        changed = False
        # parallel: same pair of nodes
        for i in range(len(es)):
            for j in range(i + 1, len(es)):
                if {es[i][1], es[i][2]} == {es[j][1], es[j][2]}:
                    t = _join("or", [es[i][0], es[j][0]])
                    es = [e for k, e in enumerate(es) if k not in (i, j)] + [(t, es[i][1], es[i][2])]
                    changed = True
                    break
            if changed:
                break
        if changed:
            continue
        # series: an inner node touched by exactly two edges
        nodes = {n for _, a, b in es for n in (a, b)} - {top, bottom}
        for n in sorted(nodes):
            touching = [k for k, e in enumerate(es) if n in (e[1], e[2])]
            if len(touching) == 2:
                (ta, a1, b1), (tb, a2, b2) = es[touching[0]], es[touching[1]]
                end1 = a1 if b1 == n else b1
                end2 = a2 if b2 == n else b2
                # keep output-to-rail order: the edge nearer `top` first
                first, second = ((ta, tb) if end1 == top or end2 == bottom else (tb, ta))
                t = _join("and", [first, second])
                es = [e for k, e in enumerate(es) if k not in touching] + [(t, end1, end2)]
                changed = True
                break
    if len(es) != 1 or {es[0][1], es[0][2]} != {top, bottom}:
        raise CatalogError(f"{cell}: the pull-down network is not series-parallel (no series/parallel reduction "
                           f"leaves a single branch between {top} and {bottom})")
    return es[0][0]
