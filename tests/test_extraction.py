"""Function after extraction: every cell's Magic R+C netlist in ngspice, every input
vector, against the Verilog model, at the typical and the slow corner."""
import shutil

import pytest

from clusterring import build
from clusterring.characterise import function
from clusterring.characterise.bench import BenchError, load


@pytest.fixture(scope="module")
def function_runs(library, extracted, truth):
    """corner -> every cell's FunctionResult, each corner simulated once."""
    done = {}

    def run(corner):
        if corner not in done:
            done[corner] = function.check_library(library[0], extracted, [corner], truth, build.BUILD / "function")
        return done[corner]
    return run


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_every_cell_works_after_extraction(library, function_runs, truth, corner):
    cells, _ = library
    results = function_runs(corner)
    bad = {r.cell: r.errors for r in results if not r.ok}
    assert not bad, bad
    logic = [r for r in results if r.cell in truth and r.vectors]
    assert len(results) == len(cells)
    assert sum(r.vectors for r in logic) >= sum(2 ** len(c.inputs) for c in cells if c.name in truth)
    flops = [r for r, c in zip(results, cells) if c.kind == "seq"]
    assert flops and all(r.vectors > 0 for r in flops)
    assert all(r.switched == len(c.inputs) for r, c in zip(results, cells) if c.kind == "logic")


# --- the function gate at its rails (the spec's GateLimits), on one output of a real run ---------
NUDGE = 0.01          # of VDD: 0.89 / 0.91 VDD about the 0.9 rail, 0.11 / 0.09 about 0.1


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell_name", ["cr_a21oi_1", "cr_nor4_1"])
@pytest.mark.parametrize("want", [1, 0])
def test_an_output_just_short_of_its_rail_is_named_alone_just_past_passes(library, function_runs, truth, corner,
                                                                           cell_name, want):
    """One output of one vector (the first whose truth is `want`) set NUDGE short of the rail's
    share of this corner's VDD: that vector alone is named; NUDGE past it: nothing."""
    from clusterring.tech.spec import CORNERS, GATES
    cell = next(c for c in library[0] if c.name == cell_name)
    res = next(r for r in function_runs(corner) if r.cell == cell_name)
    table = truth[cell_name]
    assert res.ok and len(res.volts) == res.vectors == len(table) * len(cell.outputs), res.errors
    vdd = CORNERS[corner].vdd
    bits = next(b for b in sorted(table) if table[b]["Y"] == want)
    share = GATES.function_rails[want]
    short = -1 if want else 1
    for k, caught in ((share + short * NUDGE, True), (share - short * NUDGE, False)):
        errors = function.dc_faults(cell, table, {**res.volts, (bits, "Y"): k * vdd}, vdd)
        if caught:
            assert len(errors) == 1 and str(dict(zip(cell.inputs, bits))) in errors[0], (k, errors)
        else:
            assert errors == [], (k, errors)
    gone = {key: v for key, v in res.volts.items() if key != (bits, "Y")}
    assert function.dc_faults(cell, table, gone, vdd) == [f"{dict(zip(cell.inputs, bits))} Y: not simulated"]


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("out, want", [("q", 1), ("q", 0), ("qn", 1), ("qn", 0)])
def test_a_flop_sample_just_short_of_its_rail_is_named_alone_just_past_passes(library, function_runs, corner,
                                                                              out, want):
    """The flip-flop's sequence: one sample of Q or Q_N (the first the model gives as `want`)
    set NUDGE short of the rail: that sample alone is named; NUDGE past it: nothing."""
    from clusterring.characterise import flipflop
    from clusterring.tech.spec import CORNERS, GATES
    cell = next(c for c in library[0] if c.kind == "seq")
    res = next(r for r in function_runs(corner) if r.cell == cell.name)
    want_all = flipflop.verilog_samples(cell, function.VERILOG)
    times = flipflop.sample_times()
    pins = flipflop.pins(cell)
    vdd = CORNERS[corner].vdd
    assert res.ok and not flipflop.sample_faults(res.volts, times, want_all, pins, vdd), res.errors
    j = 0 if out == "q" else 1
    n = next(i for i, w in enumerate(want_all) if w[j] == want)
    share = GATES.function_rails[want]
    short = -1 if want else 1
    for k, caught in ((share + short * NUDGE, True), (share - short * NUDGE, False)):
        errors = flipflop.sample_faults({**res.volts, (n, out): k * vdd}, times, want_all, pins, vdd)
        if caught:
            assert len(errors) == 1 and f"at {times[n]} ns" in errors[0], (k, errors)
        else:
            assert errors == [], (k, errors)
    gone = {key: v for key, v in res.volts.items() if key != (n, out)}
    errors = flipflop.sample_faults(gone, times, want_all, pins, vdd)
    assert len(errors) == 1 and errors[0].endswith("not simulated"), errors


def test_extracted_netlists_have_resistance_and_capacitance(extracted):
    text = extracted["cr_nand2_1"].read_text()
    assert any(l.startswith("R") for l in text.splitlines())
    assert any(l.startswith("C") for l in text.splitlines())


def test_function_check_catches_swapped_inputs(library, extracted, truth, tmp_path):
    """A netlist whose pins A1 and B1 reach each other's devices (as if the layout's pin
    labels were swapped) must fail."""
    import re
    cells, _ = library
    cell = [c for c in cells if c.name == "cr_a21oi_1"][0]
    text = extracted[cell.name].read_text()
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.lower().startswith(".subckt"))
    swap = {"A1": "B1", "B1": "A1"}
    body = [re.sub(r"(?<![\w.])(A1|B1)(?=[\s.]|$)", lambda m: swap[m.group(1)], l) for l in lines[k + 1:]]
    assert body != lines[k + 1:]
    bad = tmp_path / "cr_a21oi_1_rcx.spice"
    bad.write_text("\n".join(lines[:k + 1] + body) + "\n")
    res = function.check_cell(cell, bad, "typ", truth[cell.name], tmp_path)
    assert not res.ok


def test_bench_refuses_a_floating_bulk(extracted, tmp_path):
    """An nmos whose bulk is not the substrate would float in the bench: refused."""
    text = extracted["cr_inv_1"].read_text()
    bad = tmp_path / "cr_inv_1_rcx.spice"
    bad.write_text(text.replace(" sub sg13_lv_nmos", " floating sg13_lv_nmos"))
    with pytest.raises(BenchError, match="bulk"):
        load(bad)


def test_c_extraction_is_repeatable(library, extracted_c, tmp_path):
    """The same layout extracts to the same C netlist, byte for byte, wherever it runs
    (the committed Liberty depends on it)."""
    cells, _ = library
    again = build.extract(cells, out=tmp_path / "elsewhere", kind="pex")
    for c in cells:
        assert again[c.name].read_text() == extracted_c[c.name].read_text(), c.name


# --- R+C counts each capacitance once (clusterring/extract/rc.py, clusterring/verify/rc_check.py) ---
from collections import defaultdict
from dataclasses import replace

from clusterring.characterise.spice import SwitchError, check_switch, switch_faults
from clusterring.extract import subckt
from clusterring.extract.rc import net_of, substrate
from clusterring.tech.spec import PRE_LAYOUT
from clusterring.verify import rc_check

PLANT = ("cr_nand4_1", "Y", "A")      # cell, net, the net it couples to in the pair case


def test_rc_equals_c_per_net_every_cell(library, extracted, extracted_c):
    """Every cell, tap and fill included: per net, R+C equals C-only within the limit."""
    cells, _ = library
    checks = {c.name: rc_check.compare_files(extracted_c[c.name], extracted[c.name]) for c in cells}
    bad = {n: (c.errors, c.failing()[:3]) for n, c in checks.items() if not c.ok()}
    assert not bad, bad
    assert all(c.pairs for n, c in checks.items()), [n for n, c in checks.items() if not c.pairs]


def _scaled(sc, nets, net, other, factor):
    """The R+C netlist with every capacitor between `net`'s nodes and `other`'s scaled
    (nets: the C-only netlist's, which name the R+C nodes' nets)."""
    caps = tuple((a, b, c * factor if {net_of(a, nets), net_of(b, nets)} == {net, other} else c)
                 for a, b, c in sc.caps)
    return replace(sc, caps=caps)


def _coupling_doubled(c_only, rc, net):
    """What extresist does: the net's coupling total once more as capacitance to the substrate."""
    total = sum(c for a, b, c in c_only.caps if net in (a, b) and "sub" not in (a, b))
    return replace(rc, caps=rc.caps + ((net, "sub", total),))


@pytest.mark.parametrize("case, factor, passes", [
    ("ground", 1.011, False), ("ground", 0.989, False), ("pair", 1.011, False), ("pair", 0.989, False),
    ("ground", 1.009, True), ("ground", 0.991, True), ("pair", 1.009, True), ("pair", 0.991, True),
    ("coupling doubled", None, False)])
def test_rc_check_planted_on_one_net(library, extracted, extracted_c, case, factor, passes):
    """One net of one cell changed: only that net-pair fails (or, just inside the limit,
    passes), every other net of every cell passes."""
    cells, _ = library
    cell, net, other = PLANT
    c_only, rc = subckt.read(extracted_c[cell]), subckt.read(extracted[cell])
    if case == "coupling doubled":
        rc, pair = _coupling_doubled(c_only, rc, net), (net, "sub")
    else:
        pair = (net, "sub") if case == "ground" else (other, net)
        rc = _scaled(rc, c_only.nodes(), *pair, factor)
    failing = []
    for c in cells:
        chk = rc_check.compare(c_only, rc) if c.name == cell else \
            rc_check.compare_files(extracted_c[c.name], extracted[c.name])
        assert not chk.errors
        failing += [(c.name, p.net, p.other) for p in chk.failing()]
    assert failing == ([] if passes else [(cell, *sorted(pair))])


def test_magic_rc_held_each_coupling_twice(library, extracted, extracted_c):
    """What the assembly leaves out: in Magic's own R+C netlist each net that extresist renames
    (an unlabelled a_*# node) has, as capacitance to the substrate, its coupling total (within
    2 aF) and none of its couplings; over the library it holds about twice the C-only total."""
    cells, _ = library
    renamed, c_sum, raw_sum = 0, 0.0, 0.0
    for c in cells:
        if c.diodes:            # the antenna cell has no resistance pass (extract/magic.py)
            continue
        pex = subckt.read(extracted_c[c.name])
        raw_path = extracted[c.name].with_name(f"{c.name}_extresist.spice")
        raw, nets = subckt.read(raw_path), pex.nodes()
        sub_raw = substrate(extracted[c.name].with_name(f"{c.name}.ext"))
        sub = sub_raw if sub_raw in nets else "sub"
        ground, couple = defaultdict(float), defaultdict(float)
        for a, b, v in pex.caps:
            if sub in (a, b):
                ground[b if a == sub else a] += v
            else:
                couple[a] += v
                couple[b] += v
        c_sum += sum(v for *_, v in pex.caps)
        raw_sum += sum(v for *_, v in raw.caps)
        raw_nodes = raw.nodes()
        for n in couple:
            if n in raw_nodes or n == sub:
                continue
            renamed += 1
            got = sum(v for a, b, v in raw.caps if sub_raw in (a, b) and net_of(b if a == sub_raw else a, nets) == n)
            assert abs(got - couple[n]) < 2e-18, (c.name, n, got, couple[n])
            assert not [1 for a, b, _ in raw.caps if sub_raw not in (a, b) and n in (net_of(a, nets), net_of(b, nets))]
    assert renamed > 20
    assert raw_sum > 1.9 * c_sum, (raw_sum, c_sum)


def test_rc_extraction_is_repeatable(library, extracted, tmp_path):
    """One layout, one R+C netlist text: the whole library extracted four more times in fresh
    folders gives the same C, R+C and LVS netlists, byte for byte, and Magic's own extraction
    (.ext) and resistor network (extresist) too."""
    cells, _ = library
    for k in range(4):
        again = build.extract(cells, out=tmp_path / f"run{k}")
        for c in cells:
            raw = () if c.diodes else (f"{c.name}_extresist.spice",)    # no resistance pass: extract/magic.py
            for name in (f"{c.name}_rcx.spice", f"{c.name}_pex.spice", f"{c.name}_lvs.spice", *raw, f"{c.name}.ext"):
                mine = extracted[c.name].with_name(name)
                assert again[c.name].with_name(name).read_bytes() == mine.read_bytes(), (k, name)


def test_tap_keeps_its_vss_port(extracted, extracted_c):
    """cr_tap's substrate is its VSS: the R+C netlist keeps VSS a port (not renamed `sub`)."""
    for path in (extracted["cr_tap"], extracted_c["cr_tap"]):
        sc = subckt.read(path)
        assert sc.ports == ("VSS", "VDD") and "sub" not in sc.nodes(), path.name


# --- the models' layout switch (tech/spec.py PRE_LAYOUT) -----------------------------------------------------
def test_every_extracted_instance_sets_the_switch(extracted, extracted_c):
    for path in list(extracted.values()) + list(extracted_c.values()):
        count, faults = switch_faults(path.read_text(), path)
        assert not faults, faults
        devices = subckt.read(path).devices
        assert count == sum(1 for d in devices if d.model in subckt.MOS)
        assert all(d.model in subckt.MOS + subckt.DIODES for d in devices), path.name
    assert sum(len(subckt.read(p).devices) for p in extracted.values()) > 200


@pytest.mark.parametrize("damage", ["unset", "opposite", "twice"])
def test_switch_check_catches_one_instance(extracted, tmp_path, damage):
    """One instance of one included extracted netlist without its switch, with the schematic
    value, or with two values: the deck is refused; the undamaged deck is taken."""
    text = extracted["cr_nand2_1"].read_text()
    on = f"pre_layout={PRE_LAYOUT['extracted']}"
    new = {"unset": "", "opposite": f" pre_layout={PRE_LAYOUT['schematic']}", "twice": f" {on} {on}"}[damage]
    good, bad = tmp_path / "good.spice", tmp_path / "bad.spice"
    good.write_text(text)
    bad.write_text(text.replace(f" {on}\n", new + "\n", 1))
    check_switch(f"* deck\n.include {good.name}\n", tmp_path)
    with pytest.raises(SwitchError, match="1 MOS instances"):
        check_switch(f"* deck\n.include {bad.name}\n", tmp_path)


def test_switch_check_holds_schematic_decks_to_their_value(tmp_path):
    ok = f"XN y a 0 0 sg13_lv_nmos w=0.5u l=0.13u pre_layout={PRE_LAYOUT['schematic']}\n"
    check_switch("* schematic\n" + ok, tmp_path)
    with pytest.raises(SwitchError):
        check_switch("* schematic\n" + ok.replace(f"pre_layout={PRE_LAYOUT['schematic']}",
                                                  f"pre_layout={PRE_LAYOUT['extracted']}"), tmp_path)


def test_antenna_cell_extracts_its_diode_and_keeps_its_c_netlist_as_rc(library, extracted, extracted_c):
    """Magic finds the antenna cell's dantenna (substrate to the pin) at the drawn size; the cell
    has no resistance pass (Magic's extresist stops on a lone diode subcircuit: extract/magic.py),
    so its R+C netlist is its C netlist, and no extresist output stands for one."""
    from clusterring.tech.template import antenna_diode
    cells, _ = library
    for c in (c for c in cells if c.diodes):
        (d,) = c.diodes
        sc = subckt.read(extracted_c[c.name])
        assert [(x.nodes, x.model) for x in sc.devices] == [(("sub", d.cathode), "dantenna")]
        side = f"{antenna_diode(c.sites) / 1000:g}u"
        assert sorted(sc.devices[0].params) == [f"l={side}", f"w={side}"]
        assert extracted[c.name].read_text() == extracted_c[c.name].read_text()
        assert not extracted[c.name].with_name(f"{c.name}_extresist.spice").exists()
