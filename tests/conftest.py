import pytest

from clusterring import build
from clusterring.tech import tools


def pytest_sessionstart(session):
    """No test starts on a machine that lacks a tool, has one too old, or lacks the kit:
    the run stops here, naming each (clusterring/tech/tools.py; `make test` checks first too)."""
    _, faults = tools.check()
    if faults:
        pytest.exit(tools.refusal(faults), returncode=4)


@pytest.fixture(scope="session")
def library():
    """Every cell rebuilt from source: (netlists, layouts); writes build/gds/clusterring.gds."""
    return build.build_library()


@pytest.fixture(scope="session")
def pin_access_openroad(library):
    """OpenROAD's access points on every signal pin of the LEF of the GDS just rebuilt."""
    from clusterring.verify import pin_access
    cells, _ = library
    lef = build.BUILD / "pin_access" / "clusterring.lef"
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.write_text(build.view_texts(cells)["clusterring.lef"])
    return pin_access.openroad_access(lef, build.BUILD / "pin_access" / "openroad")


@pytest.fixture(scope="session")
def drc_result(library):
    from clusterring.verify import library_checks
    return library_checks.drc(*library)


@pytest.fixture(scope="session")
def lvs_result(library):
    from clusterring.verify import library_checks
    return library_checks.lvs(*library)


@pytest.fixture(scope="session")
def extracted(library):
    """Magic R+C netlists of every cell, freshly extracted from the rebuilt GDS."""
    cells, _ = library
    return build.extract(cells)


@pytest.fixture(scope="session")
def truth(library):
    from clusterring.characterise.verilog_model import truth_tables
    return truth_tables(library[0], build.VIEWS / "clusterring.v")


@pytest.fixture(scope="session")
def extracted_c(library, extracted):
    """The C-only netlists of the same extraction (what the Liberty is made from)."""
    return {n: p.with_name(p.name.replace("_rcx", "_pex")) for n, p in extracted.items()}


@pytest.fixture(scope="session")
def characterised(library, extracted_c):
    """corner -> every cell's characterisation, anew from the extracted cells."""
    cells, lays = library
    return build.characterisations(cells, lays, extracted_c)


@pytest.fixture(scope="session")
def liberty_fresh(library, extracted_c, characterised):
    """The Liberty text of both corners, written from this run's characterisation."""
    cells, lays = library
    return build.liberty_texts(cells, lays, extracted_c, chars=characterised)


@pytest.fixture(scope="session")
def library_cells(library, truth):
    cells, lays = library
    return cells, lays, truth


@pytest.fixture(scope="session")
def rings(library_cells):
    """Every ring oscillator laid out from the rebuilt cells (build/gds/rings.gds)."""
    from clusterring.rings import measure
    cells, lays, truth = library_cells
    return measure.build_rings(cells, lays, truth)


@pytest.fixture(scope="session")
def ring_netlists(rings):
    from clusterring.rings import library as rlib, measure
    return measure.extract(rings, rlib.RING_GDS, measure.RINGS / "extract")


@pytest.fixture(scope="session")
def ring_runs(rings, ring_netlists):
    """corner -> (ring name -> (Outcome, predicted period, ratio)): every ring measured once per
    corner, as `make report` measures it (rings/measure.py band_check over report_run)."""
    from clusterring.rings import measure
    done = {}

    def run(corner):
        if corner not in done:
            done[corner] = measure.band_check(rings, ring_netlists, corner, measure.RINGS / "sim" / corner)
        return done[corner]
    return run


# --- the user's CI list, item by item (tests/ci_items.py) ----------------------------------------
import fnmatch
import os
import time

from ci_items import ITEMS

_RESULTS = {}        # node id without parameters -> [outcomes], seconds
_START = time.time()


def _base(nodeid):
    return nodeid.split("[")[0]


def pytest_runtest_logreport(report):
    outs, secs = _RESULTS.setdefault(_base(report.nodeid), ([], [0.0]))
    secs[0] += report.duration
    if report.when == "call" or report.outcome != "passed":
        outs.append(report.outcome)


def _item_tests(patterns):
    return sorted(n for n in _RESULTS if any(fnmatch.fnmatch(n, p) for p in patterns))


def _verdicts():
    """item -> (tests, passed, failed, seconds, missing patterns)."""
    out = {}
    for k, (_, patterns) in ITEMS.items():
        tests = _item_tests(patterns)
        passed = sum(1 for n in tests if _RESULTS[n][0] and all(o == "passed" for o in _RESULTS[n][0]))
        failed = len(tests) - passed
        missing = [p for p in patterns if not _item_tests([p])]      # item 8: every damage its own test
        out[k] = (tests, passed, failed, sum(_RESULTS[n][1][0] for n in tests), missing)
    return out


def _whole(config):
    """The whole suite ran (not a chosen file, nor -k)."""
    return [os.path.abspath(a) for a in config.args] == [os.path.dirname(os.path.abspath(__file__))] \
        and not config.option.keyword


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if not _RESULTS:
        return
    tr = terminalreporter
    tr.section("the user's CI list" + ("" if _whole(config) else " (part of the suite ran)"))
    for k, (tests, passed, failed, secs, missing) in _verdicts().items():
        state = "OK" if tests and not failed and not missing else "NOT MET"
        tr.write_line(f"CI item {k} [{state}] {ITEMS[k][0]}: {passed} passed, {failed} failed, {secs:.0f} s")
        for p in missing if _whole(config) else ():
            tr.write_line(f"    no test ran for {p}")
    _print_unmet(tr)


_UNMET = {}


def _regenerate_unmet():
    """The list of figures not yet met, from the committed inputs and this run's time
    (reports/ci_times.md as this run wrote it). The test test_unmet.py compares the committed
    copy with the list regenerated before the run's time was written."""
    try:
        from clusterring import unmet
        _UNMET["rows"] = unmet.rows(unmet.measure())
    except Exception as e:                       # shown, and the run fails
        _UNMET["error"] = f"{type(e).__name__}: {e}"


def _print_unmet(tr):
    if "error" in _UNMET:
        tr.section("figures not yet met: could not be measured")
        tr.write_line(_UNMET["error"])
        return
    rows = _UNMET.get("rows")
    if rows is None:
        return
    tr.section(f"figures not yet met: {len(rows)} (reports/unmet.md; goals in clusterring/tech/goals.py)")
    for r in rows:
        area, fig, goal, meas, where, issue = r.cells()
        tr.write_line(f"[{area}, {issue}] {fig}: goal {goal}; measured {meas} ({where})")


def pytest_sessionfinish(session, exitstatus):
    if not _RESULTS:
        return
    verdicts = _verdicts()
    # the whole suite ran: every item must be met
    if _whole(session.config) and exitstatus == 0 and any(not t or f or m for t, _, f, _, m in verdicts.values()):
        session.exitstatus = 1
    out = os.environ.get("CR_CI_TIMES")
    if out:
        _write_times(out, verdicts)
    _regenerate_unmet()
    if "error" in _UNMET:
        session.exitstatus = 1


def _write_times(path, verdicts):
    """reports/ci_times.md: per stage (test file) and per CI item, from this run."""
    wall = time.time() - _START
    stages = {}
    for n, (outs, secs) in _RESULTS.items():
        f = n.split("::")[0]
        t, c, bad = stages.get(f, (0.0, 0, 0))
        stages[f] = (t + secs[0], c + 1, bad + (0 if outs and all(o == "passed" for o in outs) else 1))
    cpus = len(os.sched_getaffinity(0))
    lines = ["# CI times (written by the test run that .ci/run starts; do not edit)", "",
             f"Whole run: {wall / 60:.1f} min wall on {cpus} CPUs, {len(_RESULTS)} test functions "
             f"({sum(len(outs) for outs, _ in _RESULTS.values())} runs with their parameters). A session fixture "
             "(the rebuilt library, its extraction, the rings) is timed with the first test that needs it.", "",
             "| stage (test file) | test functions | not passed | minutes |", "|---|---|---|---|"]
    for f, (t, c, bad) in sorted(stages.items(), key=lambda kv: -kv[1][0]):
        lines.append(f"| {f} | {c} | {bad} | {t / 60:.1f} |")
    lines += ["", "| CI item | test functions | passed | minutes |", "|---|---|---|---|"]
    for k, (tests, passed, _, secs, _) in verdicts.items():
        lines.append(f"| {k}. {ITEMS[k][0]} | {len(tests)} | {passed} | {secs / 60:.1f} |")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
