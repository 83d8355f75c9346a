"""Everything that carries a value of the spec (clusterring/tech/spec.py), read back against
it: the STA scripts (which Liberty and which SPEF each corner loads), the Liberty's limits,
the corner-RC pairs the flow is set up with, and the fastest-ring figures the clock periods
come from. Each function returns the differences it finds ('' free: an empty list passes).
The SDC files are read back by flow/sdc.py's check()."""
import re
from pathlib import Path

from ..tech.spec import CORNERS, FASTEST_RING_SOURCE, LIMITS, RC_SETS, max_capacitance
from ..views import liberty_read as lr

SIG = 4          # the Liberty's precision (views/liberty.py writes 4 significant digits)
RING_GHZ_TOL = 5e-4   # the reports print GHz to 3 decimals: half their last digit


def _same(a: float, b: float) -> bool:
    return f"{a:.{SIG}g}" == f"{b:.{SIG}g}"


def sta_script(text: str, corner: str) -> list:
    """An OpenSTA script of one corner must load only that corner's Liberty files and the
    SPEF of the RC set the corner is timed with."""
    k = CORNERS[corner]
    bad = []
    libs = [Path(p).name for p in re.findall(r"^read_liberty\s+(\S+)", text, re.M)]
    if k.liberty not in libs:
        bad.append(f"{corner}: our Liberty {k.liberty} not read (reads {', '.join(libs) or 'none'})")
    own = {k.liberty, k.io_liberty, k.rings_liberty}
    for lib in libs:
        if lib not in own:
            bad.append(f"{corner}: reads {lib}, not a Liberty of this corner ({', '.join(sorted(own))})")
    spef = [Path(p).name for p in re.findall(r"^read_spef\s+(\S+)", text, re.M)]
    want = RC_SETS[k.rc].spef if k.rc in RC_SETS else None
    if spef != [want]:
        bad.append(f"{corner}: reads SPEF {spef}, its RC set {k.rc} is {want}")
    return bad


def rc_pairs(corners=CORNERS, platform_config: str = "") -> list:
    """Every corner names an RC set the spec defines; the platform extracts with its rules."""
    bad = [f"{n}: RC set {c.rc} is not in the spec" for n, c in corners.items() if c.rc not in RC_SETS]
    if platform_config:
        m = re.search(r"^export RCX_RULES\s*=\s*(\S+)", platform_config, re.M)
        used = {RC_SETS[c.rc].rcx_rules for c in corners.values() if c.rc in RC_SETS}
        if not m or Path(m.group(1)).name not in used:
            bad.append(f"platform RCX_RULES {m.group(1) if m else 'unset'} is not a rule set the corners use {sorted(used)}")
    return bad


def flow_libs(config_mk: str, corners=("typ", "slow")) -> list:
    """A design config's ADDITIONAL_<CORNER>_LIBS name that corner's IO and ring Liberty only."""
    bad = []
    for name in corners:
        k = CORNERS[name]
        m = re.search(rf"^export ADDITIONAL_{name.upper()}_LIBS\s*=\s*(.+)$", config_mk, re.M)
        libs = {Path(p).name for p in m.group(1).split()} if m else set()
        if libs != {k.io_liberty, k.rings_liberty}:
            bad.append(f"ADDITIONAL_{name.upper()}_LIBS: {sorted(libs)} vs {sorted({k.io_liberty, k.rings_liberty})}")
    return bad


def _drive(cell: str) -> int:
    tail = cell.rsplit("_", 1)[-1]
    return int(tail) if tail.isdigit() else 1


def liberty_limits(text: str) -> list:
    """default_max_transition, default_max_fanout, every input's max_transition and every
    output's max_capacitance (per unit of drive) as the spec says."""
    lib = lr.read(text)
    bad = []
    if not _same(float(lib.attr("default_max_transition", "nan")), LIMITS.max_transition_ns):
        bad.append(f"default_max_transition {lib.attr('default_max_transition')} vs {LIMITS.max_transition_ns}")
    if lib.attr("default_max_fanout") is None or float(lib.attr("default_max_fanout")) != LIMITS.max_fanout:
        bad.append(f"default_max_fanout {lib.attr('default_max_fanout')} vs {LIMITS.max_fanout}")
    for name, cell in lr.cells(lib).items():
        for pin in cell.children("pin"):
            d = pin.attr("direction")
            if d == "input" and "max_transition" in pin.attrs and \
                    not _same(float(pin.attr("max_transition")), LIMITS.max_transition_ns):
                bad.append(f"{name}/{pin.args[0]}: max_transition {pin.attr('max_transition')}")
            # an output with arcs carries its limit (a tie cell's output has none: it drives no edge)
            if d == "output" and (pin.children("timing") or "max_capacitance" in pin.attrs) and not _same(float(pin.attr("max_capacitance", "nan")), max_capacitance(_drive(name))):
                bad.append(f"{name}/{pin.args[0]}: max_capacitance {pin.attr('max_capacitance')} vs "
                           f"{max_capacitance(_drive(name))}")
    return bad


def ring_frequencies(text: str, corner: str) -> dict:
    """ring -> f GHz, from the table of reports/ring_oscillators.md at one corner."""
    from ..rings.report import read
    return {ring: float(row["f GHz"]) for ring, row in read(text).rows[corner].items()}


def fastest_rings(texts: dict) -> list:
    """Each corner's fastest_ring_ghz against the report it comes from (texts: relative path
    -> its text): the ring report's fastest ring at typ and slow, the chip report's ring alone
    at the fast corner."""
    bad = []
    for name, src in FASTEST_RING_SOURCE.items():
        text = texts[src]
        if src.endswith("ring_oscillators.md"):
            got = max(ring_frequencies(text, name).values())
        else:
            got = float(re.search(r"\(([\d.]+) GHz alone", text).group(1))
        if abs(got - CORNERS[name].fastest_ring_ghz) > RING_GHZ_TOL:
            bad.append(f"{name}: fastest ring {got} GHz in {src}, the spec says {CORNERS[name].fastest_ring_ghz}")
    return bad
