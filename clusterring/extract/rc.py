"""R+C netlists that count each capacitance once, one text per layout.

Magic 8.3.629's resistance pass (ext2sim, extresist, `ext2spice extresist on`) gives each
net's resistor network, but two things in its netlist are not usable as they are:
- it counts coupling twice: extresist spreads each net's coupling total over the net's
  resistor nodes as capacitance to the substrate, and ext2spice writes the coupling
  capacitors as well; the couplings of the nodes extresist renames (unlabelled `a_*#`
  nodes, `killnode`) are lost as couplings, kept only as that substrate capacitance;
- its node suffixes (`Y.t0` / `Y.t1`) and element order follow memory order, so one layout
  gives another text from run to run.

So the R+C netlist is assembled from the two extractions of the same layout:
- devices and resistors as extresist gives them (values as extracted), nodes renamed
  canonically (the net's name for its main node, `<net>.n<k>` for the others, in an order
  fixed by the node's device terminals and its place in the network, never by Magic's suffix
  or by extresist's node coordinates, which follow memory order too);
- every capacitance from the C-only netlist, counted once: each net's capacitance to the
  substrate spread over the net's resistor nodes in proportion to the capacitance
  extresist put on each (its `rnode` lines: where the net's area is), each coupling
  between the two nets' main nodes, as ext2spice places it. A share below 1 aF stays on
  the main node (ext2spice would write it as 0), so per net the sums equal the C-only
  extraction to the written precision (0.01 aF).
"""
import hashlib
import re
from collections import defaultdict
from dataclasses import replace
from pathlib import Path

from .subckt import Subckt, ohm_text, read

_SUFFIX = re.compile(r"\.[tn]\d+$")
MIN_SHARE = 1e-18            # F: ext2spice writes a capacitor below this as 0
ROUND = 1e-20                # F: the written precision (0.01 aF)
MARK = "* R+C: devices and resistors from extresist, every capacitance once from the C-only extraction"


class AssemblyError(RuntimeError):
    pass


def net_of(node: str, nets) -> str:
    """The net a node of an R+C netlist belongs to: its own name, or its name without the
    resistor-node suffix (.t3, .n0), with the `#` Magic gives unlabelled nets."""
    if node in nets:
        return node
    base = _SUFFIX.sub("", node)
    for cand in (base, base + "#"):
        if base != node and cand in nets:
            return cand
    return None


def rnodes(res_ext: Path) -> dict:
    """extresist's nodes: name -> the capacitance it put there (F, summed over the name's entries)."""
    out = defaultdict(float)
    for line in Path(res_ext).read_text().splitlines():
        f = line.split()
        if f and f[0] == "rnode":
            out[f[1].strip('"')] += float(f[3]) * 1e-18
    return dict(out)


def substrate(ext: Path) -> str:
    m = re.search(r'^substrate "([^"]+)"', Path(ext).read_text(), re.M)
    if not m:
        raise AssemblyError(f"{ext}: no substrate line")
    return m.group(1)


def _digest(*parts) -> str:
    return hashlib.sha1(repr(parts).encode()).hexdigest()


def _canonical_order(members, net, adj, devsig) -> list:
    """The nodes of one net in an order that depends on the network only: a label from the
    node's device terminals, refined by the labels of its resistor neighbours until the
    partition stops growing (at most once per node)."""
    label = {n: _digest(net, sorted(devsig[n])) for n in members}
    for _ in range(len(members)):
        new = {n: _digest(label[n], sorted((ohm_text(r), label[m]) for m, r in adj[n])) for n in members}
        grew = len(set(new.values())) > len(set(label.values()))
        label = new
        if not grew:
            break
    return sorted(members, key=lambda n: label[n])


def assemble(c_only: Subckt, raw: Subckt, extresist: dict, raw_substrate: str) -> Subckt:
    """The R+C netlist of one layout from its C-only netlist and extresist's netlist
    (`extresist`: its rnodes' capacitance; `raw_substrate`: the substrate node's name in the .ext)."""
    nets = c_only.nodes()
    sub = raw_substrate if raw_substrate in nets else "sub"
    rename_sub = {raw_substrate: sub}
    nodes = {rename_sub.get(n, n) for n in raw.nodes()}
    of = {}
    for n in nodes:
        of[n] = net_of(n, nets)
        if of[n] is None:
            raise AssemblyError(f"{c_only.name}: R+C node {n} belongs to no net of the C-only netlist")
    devices = [replace(d, nodes=tuple(rename_sub.get(x, x) for x in d.nodes)) for d in raw.devices]
    want = sorted((d.model, d.params, d.nodes) for d in c_only.devices)
    got = sorted((d.model, d.params, tuple(of[x] for x in d.nodes)) for d in devices)
    if want != got:
        raise AssemblyError(f"{c_only.name}: the R+C devices are not the C-only netlist's devices")

    adj = defaultdict(list)
    for a, b, r in raw.resistors:
        a, b = rename_sub.get(a, a), rename_sub.get(b, b)
        adj[a].append((b, r))
        adj[b].append((a, r))
    devsig = defaultdict(list)
    for d in devices:
        sig = (d.model, d.params, tuple(of[x] for x in d.nodes))
        for role, x in zip(("d", "g", "s", "b"), d.nodes):
            devsig[x].append(sig + ({"d": "sd", "s": "sd"}.get(role, role),))
    members = defaultdict(list)
    for n in sorted(nodes):
        members[of[n]].append(n)

    name = {}
    for net, ms in members.items():
        order = _canonical_order(ms, net, adj, devsig)
        main = net if net in ms else order[0]
        name[main] = net
        for k, n in enumerate(m for m in order if m != main):
            name[n] = f"{net.rstrip('#')}.n{k}"
    for net in nets - set(members):          # a net with capacitance only
        members[net] = [net]
        name[net] = net

    weight = defaultdict(float, {n: max(0.0, extresist.get(n, 0.0)) for n in nodes})
    caps = []
    for a, b, c in c_only.caps:
        if c == 0:
            continue
        if sub in (a, b) and a != b:
            net = b if a == sub else a
            caps += [(name[n], sub, share) for n, share in _spread(c, members[net], weight, name, net)]
        else:
            caps.append((a, b, c))
    devices = tuple(replace(d, nodes=tuple(name.get(x, x) for x in d.nodes)) for d in devices)
    resistors = tuple((name[rename_sub.get(a, a)], name[rename_sub.get(b, b)], r) for a, b, r in raw.resistors)
    return Subckt(c_only.name, c_only.ports, devices, resistors, tuple(caps),
                  head=c_only.head + (MARK,))


def _spread(c: float, ms, weight, name, net):
    """c over the nodes ms by weight; shares below MIN_SHARE and the rounding stay on the
    node named after the net."""
    total = sum(weight[n] for n in ms)
    main = next(n for n in ms if name[n] == net)
    shares = {}
    if total > 0:
        for n in ms:
            s = round(c * weight[n] / total / ROUND) * ROUND
            if n != main and s >= MIN_SHARE:
                shares[n] = s
    shares[main] = c - sum(shares.values())
    return sorted(shares.items(), key=lambda kv: name[kv[0]])


def assemble_files(c_only: Subckt, raw: Path, res_ext: Path, ext: Path) -> Subckt:
    return assemble(c_only, read(raw), rnodes(res_ext), substrate(ext))
