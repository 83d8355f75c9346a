"""The kit's DRC over every cell alone between taps and over the abutment array."""
import itertools
import json
import os
import subprocess
from pathlib import Path

import gdstk
import pytest

from clusterring import build
from clusterring.tech.pdk import eda_python, klayout_tech
from clusterring.verify import damage, drc as kdrc, library_checks
from clusterring.verify.gallery import euler_sequence


def test_library_drc_clean(drc_result):
    print(drc_result.summary())
    assert drc_result.markers == [], drc_result.summary()


def test_gallery_holds_every_cell_alone_and_every_ordered_pair(drc_result, library):
    cells, _ = library
    names = [c.name for c in cells]
    seq = euler_sequence(names)
    assert set(zip(seq, seq[1:])) == set(itertools.product(names, names))
    per_cell_runs = {k for k in drc_result.per_cell}   # empty when clean; the layout is checked below
    assert per_cell_runs == set()
    import gdstk
    lib = gdstk.read_gds(str(library_checks.DRC_DIR / "gallery.gds"))
    top = [c for c in lib.top_level()][0]
    used = {r.cell.name for r in top.references}
    assert used == set(names)
    # four blocks: normal and flipped rows, as drawn and mirrored
    orient = {(bool(r.x_reflection), round(r.rotation, 3)) for r in top.references}
    assert len(orient) == 4


def _inv_and_tap(library):
    cells, lays = library
    return [c for c in cells if c.name in ("cr_inv_1", "cr_tap")], lays


def _hurt_inv(lib):
    damage.narrow_metal1_gap(damage.cell_of(lib, "cr_inv_1"))


def test_drc_catches_metal1_spacing_below_rule(library):
    gap = []

    def hurt(lib):
        gap.append(damage.narrow_metal1_gap(damage.cell_of(lib, "cr_inv_1")))

    res = library_checks.drc(*_inv_and_tap(library), build.BUILD / "damage" / "drc_spacing", damage=hurt)
    rules = set()
    for key, counts in res.per_cell.items():
        if "cr_inv_1" in key:
            rules |= set(counts)
    assert gap and gap[0] < 0.18
    assert "M1.b" in rules, res.summary()


# --- a DRC part that gives no verdict of its own fails the check (verify/drc.py) --------------
CRASH_CASE = Path(__file__).parent / "fixtures" / "c-drc-table-crash"
STANDIN = Path(__file__).parent / "cases" / "drc_standin"


def test_the_parts_run_each_table_of_run_drc_py_once_and_the_extra_deck():
    """Our table list against run_drc.py's own get_list_of_tables with our switches."""
    drc_dir = klayout_tech() / "drc"
    code = ("import sys, json; sys.path.insert(0, sys.argv[1]); import run_drc; "
            "print(json.dumps(run_drc.get_list_of_tables(sys.argv[1], {'no_feol': 'false', 'no_beol': 'false', "
            "'no_forbidden': 'false', 'no_offgrid': 'false', 'no_angle': 'false', 'no_pin': 'false'})))")
    kit = json.loads(subprocess.run([eda_python(), "-c", code, str(drc_dir)], capture_output=True, text=True,
                                    check=True).stdout)
    assert len(kit) > 30 and "metal1" in kit
    covered = [t for p in kdrc.parts() for t in p.tables]
    assert sorted(covered) == sorted(kit + [kdrc.EXTRA])
    assert kdrc.parts()[0].name == kdrc.EXTRA


def _tiny_gds(path: Path) -> Path:
    lib = gdstk.Library()
    lib.new_cell("TOP").add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    lib.write_gds(str(path))
    return path


def _standin(monkeypatch, tmp_path, deck, fault):
    """The stand-in KLayout first on PATH, hurting one deck. Three parts instead of all (each
    costs a run_drc.py start): the extra deck's call (main deck with pin and forbidden, then
    sg13g2_maximal) and two tables; the full list is checked above."""
    monkeypatch.setattr(kdrc, "rule_tables", lambda: ["activ", "metal1", "forbidden", "pin"])
    monkeypatch.setenv("PATH", f"{STANDIN}:{os.environ['PATH']}")
    monkeypatch.setenv("CR_FAULT_DECK", deck)
    monkeypatch.setenv("CR_FAULT", fault)
    monkeypatch.setenv("CR_STATE", str(tmp_path))


def test_the_stand_in_passes_every_deck_when_nothing_is_planted(monkeypatch, tmp_path):
    _standin(monkeypatch, tmp_path, "none", "")
    assert kdrc.run_drc(_tiny_gds(tmp_path / "t.gds"), "TOP", tmp_path / "run") == []


# one deck of one part hurt, every other part passes: a table, the extra deck, and the main
# deck of the extra deck's call (which holds the pin and forbidden tables)
NO_VERDICT = [("metal1", f) for f in ("crash", "kill", "no-report", "no-log", "cut-log", "garbled")] + \
             [(kdrc.EXTRA, f) for f in ("crash", "no-log", "garbled")] + [("main", f) for f in ("crash", "cut-log")]


@pytest.mark.parametrize("deck,fault", NO_VERDICT)
def test_a_part_without_a_verdict_of_its_own_fails_the_drc(monkeypatch, tmp_path, deck, fault):
    _standin(monkeypatch, tmp_path, deck, fault)
    part = kdrc.EXTRA if deck == "main" else deck
    with pytest.raises(RuntimeError, match="no verdict") as e:
        kdrc.run_drc(_tiny_gds(tmp_path / "t.gds"), "TOP", tmp_path / "run")
    named = {line.strip().split(":")[0] for line in str(e.value).splitlines()[1:]}
    assert named == {part}, str(e.value)


@pytest.mark.parametrize("deck", ["metal1", kdrc.EXTRA, "main"])
def test_a_marker_in_one_parts_own_report_is_read(monkeypatch, tmp_path, deck):
    _standin(monkeypatch, tmp_path, deck, "marker")
    markers = kdrc.run_drc(_tiny_gds(tmp_path / "t.gds"), "TOP", tmp_path / "run")
    assert [m.rule for m in markers] == ["M1.b"]


def test_a_crashed_table_is_run_again_and_its_own_report_judged(library, monkeypatch, tmp_path):
    """metal1's KLayout dies once, then the real one runs it on the damaged inverter."""
    _standin(monkeypatch, tmp_path, "metal1", "crash-once")
    run_dir = build.BUILD / "damage" / "drc_crash_once"
    res = library_checks.drc(*_inv_and_tap(library), run_dir, damage=_hurt_inv)
    assert (tmp_path / "metal1").read_text().strip() == "2"
    assert (run_dir / "run" / "metal1_crash1.log").exists()
    assert {m.rule for m in res.markers} == {"M1.b"}, res.summary()


def test_the_drc_fails_when_one_tables_klayout_always_crashes(library, monkeypatch):
    """The crash case as given: metal1's KLayout dies by SIGSEGV, every other table writes an
    empty report at once."""
    monkeypatch.setenv("PATH", f"{CRASH_CASE}:{os.environ['PATH']}")
    monkeypatch.setenv("CK_CRASH_TABLE", "metal1")
    monkeypatch.setenv("CK_OTHER_TABLES", "empty")
    with pytest.raises(RuntimeError, match="no verdict") as e:
        library_checks.drc(*_inv_and_tap(library), build.BUILD / "damage" / "drc_table_crash", damage=_hurt_inv)
    assert "metal1: KLayout crashed in all" in str(e.value)
