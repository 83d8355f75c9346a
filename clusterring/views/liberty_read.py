"""A small generic Liberty reader: groups, attributes and tables, for our files and the kit's
alike (the kit writes each table's index inside the table, we in its template).

read(text) -> the library Group; Group.find(name) walks the tree, children(name) and one(name)
look one level down; table(group, templates) gives (index_1, index_2, rows) of a lookup table
and interpolate() reads it, clamped to its edges. read_library(text) is the strict reader (one
library group, every statement well formed), and Table.of(group, library) the strict table: the
template's variables, the index, the value count checked against it, and Table.at(variable=value)
a bilinear lookup that raises outside the index.
"""
import re
from dataclasses import dataclass, field

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')
TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")


@dataclass
class Group:
    name: str
    args: tuple
    attrs: dict = field(default_factory=dict)     # name -> value text (last wins; complex: tuple of args)
    groups: list = field(default_factory=list)

    def find(self, name: str) -> list:
        """Every group of that name below this one, in file order."""
        out = []
        for g in self.groups:
            if g.name == name:
                out.append(g)
            out += g.find(name)
        return out

    def children(self, name: str, *args) -> list:
        """The groups of that name directly in this one (with exactly these args, if any given)."""
        return [g for g in self.groups if g.name == name and (not args or tuple(args) == g.args)]

    def one(self, name: str, *args) -> "Group":
        """The one group of that name (and args) directly in this one; an error for none or more."""
        found = self.children(name, *args)
        if len(found) != 1:
            raise ValueError(f"{self.name}({','.join(self.args)}): {len(found)} {name}({','.join(args)}) groups")
        return found[0]

    def attr(self, name, default=None):
        return self.attrs.get(name, default)


def _strip(tok: str) -> str:
    return tok[1:-1] if tok.startswith('"') else tok


def _parse(text: str, strict: bool) -> Group:
    """Every top-level group in a Group "root". Not strict: what is not a statement is passed
    over; strict: it is an error, and so are unbalanced braces."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    toks = _TOKEN.findall(text)
    root = Group("root", ())
    stack, i = [root], 0
    while i < len(toks):
        t = toks[i]
        if t == "}":
            if strict and len(stack) == 1:
                raise ValueError("Liberty: a } without its group")
            stack.pop()
            i += 1
            continue
        name = t
        if i + 1 < len(toks) and toks[i + 1] == ":":           # simple attribute
            j = toks.index(";", i + 2)
            stack[-1].attrs[name] = " ".join(_strip(x) for x in toks[i + 2:j])
            i = j + 1
        elif i + 1 < len(toks) and toks[i + 1] == "(":        # group or complex attribute
            j = toks.index(")", i + 2)
            args = tuple(_strip(x) for x in toks[i + 2:j] if x != ",")
            if j + 1 < len(toks) and toks[j + 1] == "{":
                g = Group(name, args)
                stack[-1].groups.append(g)
                stack.append(g)
                i = j + 2
            else:
                stack[-1].attrs[name] = args
                i = j + 2 if j + 1 < len(toks) and toks[j + 1] == ";" else j + 1
        elif strict:
            raise ValueError(f"Liberty: unexpected {toks[i + 1] if i + 1 < len(toks) else 'end'!r} after {name!r}")
        else:
            i += 1
    if strict and len(stack) > 1:
        raise ValueError(f"Liberty: {stack[-1].name}({','.join(stack[-1].args)}) is not closed")
    return root


def read(text: str) -> Group:
    root = _parse(text, strict=False)
    return root.groups[0] if len(root.groups) == 1 else root


def read_library(text: str) -> Group:
    """The one library group of the text, read strictly."""
    return _parse(text, strict=True).one("library")


def _floats(args) -> list:
    return [float(v) for a in args for v in a.split(",") if v.strip()]


def templates(lib: Group) -> dict:
    out = {}
    for kind in TEMPLATE_KINDS:
        for g in lib.children(kind):
            out[g.args[0]] = (_floats(g.attr("index_1", ())), _floats(g.attr("index_2", ())))
    return out


def _index(g: Group, n: int, default: list) -> list:
    """index_n of a table group: its own if it has one, else `default` (the template's)."""
    key = f"index_{n}"
    return _floats(g.attrs[key]) if key in g.attrs else default


def table(g: Group, tmpl: dict):
    """(index_1, index_2, rows) of a table group; a scalar or 1-D table has one column."""
    i1, i2 = tmpl.get(g.args[0] if g.args else "", ([], []))
    i1, i2 = _index(g, 1, i1), _index(g, 2, i2)
    flat = _floats(g.attrs.get("values", ()))
    width = len(i2) or 1
    return i1, i2, [flat[k:k + width] for k in range(0, len(flat), width)]


def blend(rows, a: int, fa: float, b: int, fb: float) -> float:
    """Bilinear between rows a, a + 1 and columns b, b + 1 (the last row and column stand in
    for the ones past the edge) at fractions fa, fb."""
    r0, r1 = rows[a], rows[min(a + 1, len(rows) - 1)]
    b1 = min(b + 1, len(r0) - 1)
    top = r0[b] * (1 - fb) + r0[b1] * fb
    bot = r1[b] * (1 - fb) + r1[b1] * fb
    return top * (1 - fa) + bot * fa


def interpolate(tab, x1: float, x2: float) -> float:
    """Bilinear inside the table (clamped to its edges: used at points inside the index)."""
    i1, i2, rows = tab

    def at(idx, v):
        if len(idx) < 2:
            return 0, 0.0
        v = min(max(v, idx[0]), idx[-1])
        k = max(j for j in range(len(idx) - 1) if idx[j] <= v)
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    return blend(rows, *at(i1, x1), *at(i2, x2))


def _bracket(idx: list, v: float) -> tuple:
    """(k, fraction) of v between idx[k] and idx[k + 1]; an error outside the index."""
    if len(idx) == 1:
        return 0, 0.0
    for k in range(len(idx) - 1):
        if idx[k] - 1e-12 <= v <= idx[k + 1] + 1e-12:
            return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    raise ValueError(f"{v} outside {idx}")


@dataclass
class Table:
    """A lookup table by its template's variables. Unlike table(), a 1-D table is one row."""
    variables: tuple     # variable_1, variable_2 (a 1-D table has one)
    index: tuple         # index_1, index_2
    rows: list           # rows over index_1, each over index_2 (1-D: one row over index_1)

    @classmethod
    def of(cls, g: Group, lib: Group) -> "Table":
        """The table group g, its template (by name, in lib) giving the variables and the index
        the group does not carry; the number of values must be the index's."""
        name = g.args[0] if g.args else ""
        tmpl = next((t for kind in TEMPLATE_KINDS for t in lib.children(kind, name)), None)
        if tmpl is None:
            raise ValueError(f"{g.name}({name}): no such template")
        variables = tuple(tmpl.attrs[f"variable_{n}"] for n in (1, 2) if f"variable_{n}" in tmpl.attrs)
        index = tuple(_index(g, n, _floats(tmpl.attrs.get(f"index_{n}", ()))) for n in range(1, len(variables) + 1))
        flat = _floats(g.attrs.get("values", ()))
        if not index or not all(index):
            raise ValueError(f"{g.name}({name}): index {[len(i) for i in index]} for variables {variables}")
        width, height = len(index[-1]), (len(index[0]) if len(index) == 2 else 1)
        if len(flat) != width * height:
            raise ValueError(f"{g.name}({name}): {len(flat)} values for index {[len(i) for i in index]}")
        return cls(variables, index, [flat[r * width:(r + 1) * width] for r in range(height)])

    def at(self, **point) -> float:
        """Value at {variable: value}, bilinear inside the table (an error outside it)."""
        where = [_bracket(idx, point[v]) for v, idx in zip(self.variables, self.index)]
        if len(where) == 1:
            return blend(self.rows, 0, 0.0, *where[0])
        return blend(self.rows, *where[0], *where[1])


def cells(lib: Group) -> dict:
    return {c.args[0]: c for c in lib.children("cell")}


_COND = re.compile(r"\s*(?:([A-Za-z_]\w*)|(1'b[01]|[01])|([!&*|+()]))")


def when_holds(expr: str, values: dict) -> bool:
    """Whether a `when` condition holds for pin values {pin: 0/1}: ! negates, & and * (or a
    space) are AND, | and + OR; a pin the condition names but `values` lacks is an
    error, as is anything else in the text."""
    toks, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        m = _COND.match(expr, pos)
        if not m or m.end() == pos:
            raise ValueError(f"when {expr!r}: cannot read it at {expr[pos:]!r}")
        toks.append(m.group(1) or m.group(2) or m.group(3))
        pos = m.end()

    def atom(i):
        t = toks[i] if i < len(toks) else None
        if t == "!":
            v, i = atom(i + 1)
            return not v, i
        if t == "(":
            v, i = either(i + 1)
            if i >= len(toks) or toks[i] != ")":
                raise ValueError(f"when {expr!r}: a ( without its )")
            return v, i + 1
        if t in ("1", "1'b1", "0", "1'b0"):
            return t.endswith("1"), i + 1
        if t is None or not re.fullmatch(r"[A-Za-z_]\w*", t):
            raise ValueError(f"when {expr!r}: {t!r} where a pin should be")
        if t not in values:
            raise ValueError(f"when {expr!r}: no value for {t}")
        return bool(values[t]), i + 1

    def both(i):
        v, i = atom(i)
        while i < len(toks) and (toks[i] in ("&", "*", "!", "(") or re.fullmatch(r"\w+", toks[i])):
            w, i = atom(i + 1 if toks[i] in ("&", "*") else i)
            v = v and w
        return v, i

    def either(i):
        v, i = both(i)
        while i < len(toks) and toks[i] in "|+":
            w, i = both(i + 1)
            v = v or w
        return v, i
    v, end = either(0)
    if end != len(toks):
        raise ValueError(f"when {expr!r}: {toks[end]!r} left over")
    return v
