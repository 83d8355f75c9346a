"""The independent flip-flop audit (clusterring/verify/flop_audit.py, reports/flipflop_audit.md):
one hold point of the committed report re-simulated now, the report's summary read back with
every figure at both corners, and the 2 % rule of the verdicts at its limit."""
import re

import pytest

from clusterring.verify import flop_audit as fa

REPORT = fa.ROOT / fa.REPORT


def test_one_hold_point_resimulated_agrees_with_the_report(extracted_c, tmp_path):
    """The typ point whose Liberty hold is nearest its true hold (the most sensitive row): at the
    Liberty's hold the capture verdict is the report's; at the reported true hold the capture
    is good, 1 ps before it it is not (the search's result, to its resolution)."""
    rows = {k: v for k, v in fa.read_hold_rows(REPORT).items() if k[0] == "typ"}
    assert len(rows) == 18, sorted(rows)
    (corner, edge, d_slew, clk_slew), row = min(rows.items(), key=lambda kv: (abs(kv[1]["optimism"]), kv[0]))
    true = row["true"] / 1e3
    got = fa.hold_check(corner, edge, d_slew, clk_slew, {"liberty": "liberty", "true": true, "before": true - 0.001},
                        extracted_c[fa.CELL], tmp_path)
    kind = {(True, True): "good", (True, False): "pushed out", (False, False): "wrong value"}[got["liberty"]]
    assert kind == row["capture"], (edge, d_slew, clk_slew, got)
    assert got["true"][1], f"no good capture at the reported true hold {row['true']} ps: {got}"
    assert not got["before"][1], f"a good capture 1 ps before the reported true hold {row['true']} ps: {got}"


def test_report_was_made_from_this_netlist_and_the_committed_liberty(extracted_c):
    """The report names the C-extracted netlist (sha256) and each Liberty (digest of the values
    the audit reads) it measured: they must be CI's fresh extraction and the committed views. A
    copy naming another digest for one of them, or no inputs at all, is named as stale."""
    text = REPORT.read_text()
    netlist = extracted_c[fa.CELL]
    assert fa.stale(text, netlist) == []
    line = next(x for x in text.splitlines() if x.startswith("Inputs: "))
    for name in [fa.NETLIST.as_posix()] + [fa.liberty_path(c).as_posix() for c in fa.AUDIT_CORNERS]:
        digest = re.search(rf"`{re.escape(name)}` (?:sha256 )?([0-9a-f]{{16}})", line).group(1)
        bad = text.replace(line, line.replace(f"`{name}` {digest}", f"`{name}` {'0' * 16}")
                           .replace(f"`{name}` sha256 {digest}", f"`{name}` sha256 {'0' * 16}"))
        assert bad != text
        got = fa.stale(bad, netlist)
        assert len(got) == 1 and got[0].startswith(f"{name}: the report's {'0' * 16}"), got
    assert fa.stale(text.replace(line, ""), netlist) == ["the report has no Inputs line"]


def test_hold_rows_are_read_with_their_capture_verdict(tmp_path):
    """Every per-point row of both corners is read with its verdict; a verdict the reader does
    not know stops it."""
    rows = fa.read_hold_rows(REPORT)
    assert len(rows) == 36 and {r["capture"] for r in rows.values()} <= {"good", "pushed out", "wrong value"}
    text = REPORT.read_text()
    bad = tmp_path / "report.md"
    bad.write_text(text.replace("| good |", "| fine |", 1))
    with pytest.raises(ValueError, match="capture 'fine'"):
        fa.read_hold_rows(bad)


def test_report_summary_has_every_figure_at_both_corners():
    summary = fa.read_report(REPORT)
    for corner in fa.AUDIT_CORNERS:
        for fig in fa.FIGURES:
            assert (corner, fig) in summary, (corner, fig)
            measured, liberty, unit, verdict = summary[(corner, fig)]
            assert isinstance(measured, float) and unit and verdict in ("safe", "optimistic")
            assert (liberty is None) == fig.startswith("hold_optimism"), (corner, fig, liberty)
            assert verdict == fa.verdict(fig, measured, liberty), (corner, fig)
    assert set(summary) == {(c, f) for c in fa.AUDIT_CORNERS for f in fa.FIGURES}


@pytest.mark.parametrize("fig", ["toggle_energy", "reset_b_cap_fall", "reset_b_cap_rise"])
def test_the_2_percent_rule_at_its_limit(fig):
    measured = 10.0
    assert fa.verdict(fig, measured, 9.81) == "safe"           # 1.9 % below: inside
    assert fa.verdict(fig, measured, 9.79) == "optimistic"     # 2.1 % below: past the limit
    assert fa.verdict(fig, measured, 12.0) == "safe"


def test_timing_verdicts_have_no_tolerance():
    assert fa.verdict("mpw_low_capture0", 170.8, 170.7) == "optimistic"
    assert fa.verdict("mpw_low_capture0", 170.7, 170.7) == "safe"
    assert fa.verdict("hold_optimism_max", 0.1, None) == "optimistic"
    assert fa.verdict("hold_optimism_max", 0.0, None) == "safe"
    assert fa.verdict("hold_bad_captures", 1, 18) == "optimistic"
    assert fa.verdict("hold_bad_captures", 0, 18) == "safe"


def test_liberty_reader_takes_the_hold_slews_from_the_template():
    """index_1 of constraint_3x3 is the constrained pin (D): the first rows differ in D slew."""
    text = (fa.ROOT / fa.liberty_path("typ")).read_text()
    lib = fa.read_liberty(fa.ROOT / fa.liberty_path("typ"))
    pts = fa.hold_points(lib)
    assert len(pts) == 18
    t = lib["hold"]["rise"]
    assert t.variables == ("constrained_pin_transition", "related_pin_transition")
    swapped = text.replace("variable_1 : constrained_pin_transition;", "variable_1 : X;") \
                  .replace("variable_2 : related_pin_transition;", "variable_2 : constrained_pin_transition;") \
                  .replace("variable_1 : X;", "variable_1 : related_pin_transition;")
    lib2 = fa.read_liberty_text(swapped)
    by = {(p.edge, p.d_slew, p.clk_slew): p.liberty for p in fa.hold_points(lib2)}
    for p in pts:
        assert by[(p.edge, p.clk_slew, p.d_slew)] == p.liberty


def test_liberty_reader_refuses_damaged_copies():
    """The audit's checks on what it reads (the generic reader's strict path): the units, one
    library and one flop cell, one table of each kind, the values against the index, the
    lookup inside the index, and well-formed statements."""
    text = (fa.ROOT / fa.liberty_path("typ")).read_text()
    cell = text[text.index(f"  cell ({fa.CELL})"):]
    cell = cell[:cell.index("\n  }\n") + 5]
    hold = text[text.index("timing_type : hold_rising;"):]
    hold = hold[hold.index("rise_constraint"):]
    row = re.findall(r'"[^"]*"', hold[:hold.index(");")])[-1]     # the hold table's last row
    end = ' \\\n          );\n        }\n'
    assert text.count(row) == 1 and text.count(row + end) == 1
    damaged = {
        "units": text.replace('time_unit : "1ns";', 'time_unit : "1ps";'),
        "2 cell": text.replace(cell, cell + cell),
        "2 library": text + text,
        "2 rise_constraint": text.replace(row + end, row + end + "        rise_constraint (constraint_3x3) {\n"
                                          '          values ("0, 0, 0", "0, 0, 0", "0, 0, 0");\n        }\n', 1),
        "8 values for index": text.replace(row, row.rsplit(",", 1)[0] + '"'),
        "unexpected": text.replace('time_unit : "1ns";', 'time_unit : "1ns"; stray'),
    }
    for why, bad in damaged.items():
        assert bad != text, why
        with pytest.raises(ValueError, match=why):
            fa.read_liberty_text(bad)
    lib = fa.read_liberty_text(text)
    with pytest.raises(ValueError, match="outside"):
        fa.toggle_liberty(lib, 3.0, fa.LIGHT_LOAD)      # past the last slew of the power tables
