"""The kit's KLayout DRC (run_drc.py --no_density, extra rules on) and its results per cell.

One run_drc.py call per rule table of the kit's main deck and one for the extra deck, each in a
folder of its own and each judged by its own report and logs: a part that crashed is run again
(verify/kit.py); a part without its own report, with an unreadable one, whose deck did not reach
its last line, for which run_drc.py logged an error it stepped over, or whose exit disagrees
with its report is no verdict, so the whole check fails, naming it."""
import os
import re
import shutil
import xml.etree.ElementTree as ET
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..tech.pdk import eda_python, klayout_tech
from .kit import run_klayout_script


# the deck's thread count that runs it in KLayout's main thread, with no worker threads
SERIAL = 0

# run_drc.py lists the main deck's rule tables as the deck files of these folders, each named by
# its file name less the section number (get_list_of_tables); so does rule_tables() below
TABLE_FOLDERS = ("feol", "beol", "forbidden", "geometry", "pin")
# run_drc.py has a switch for every table group but these two, so the call that runs the extra
# deck (main deck first, every switchable group off) runs them too: their verdict is that call's
WITH_EXTRA = ("forbidden", "pin")
EXTRA = "sg13g2_maximal"
# the last line each deck logs; a log without it belongs to a deck that did not run to its end
DONE = {"table": "KLayout DRC run for tables '{}' completed", EXTRA: "KLayout DRC run for maximum ruleSet completed"}
# run_drc.py logs at ERROR level both its verdict on markers and faults it then steps over (a
# report it cannot parse is left out of the merged one): only the verdict's lines are allowed
SCRIPT_ERROR = re.compile(r"\|\s*ERROR\s*\|(.*)")
VERDICT_LINES = ("Violations were detected", "Violated rules are")


@dataclass(frozen=True)
class Marker:
    rule: str
    cell: str          # the layout cell the deck reported it in
    x: float           # um, in that cell's coordinates (a point of the marker)
    y: float


@dataclass(frozen=True)
class Part:
    """One run_drc.py call: the switches that choose what it runs, the tables it gives the
    verdict of, and per KLayout process it starts (by the deck's `tables` value, which names its
    report and log) the lines its log must hold."""
    name: str
    switches: tuple
    tables: tuple
    logs: tuple        # ((deck, (line, ...)), ...)

    def report(self, stem: str) -> str:
        """run_drc.py names a lone deck's report by it and merges two into *_full.lyrdb."""
        return f"{stem}_{self.logs[0][0] if len(self.logs) == 1 else 'full'}.lyrdb"


def processes() -> int:
    """KLayout processes at a time for one DRC run: the CPUs this process may use."""
    return max(1, len(os.sched_getaffinity(0)))


def rule_tables() -> list[str]:
    """The main deck's rule tables as run_drc.py lists them, from the kit's deck folders."""
    decks = klayout_tech() / "drc" / "rule_decks"
    out = []
    for folder in TABLE_FOLDERS:
        for f in sorted((decks / folder).glob("*.drc")):
            parts = f.stem.split("_")
            out.append("_".join(parts[2:]) if len(parts) >= 3 else f.stem)
    missing = [t for t in WITH_EXTRA if t not in out]
    if not out or missing:
        raise RuntimeError(f"the kit's rule tables under {decks} are not what run_drc.py lists "
                           f"(found {len(out)}, missing {missing})")
    return out


def parts() -> list[Part]:
    """Every table once: the extra deck's call first (the longest), then one call per table."""
    extra = Part(EXTRA, ("--no_feol", "--no_beol", "--no_offgrid", "--no_angle"), WITH_EXTRA + (EXTRA,),
                 (("main", (DONE["table"].format("main"),) + tuple(f"{t.upper()} enabled: true" for t in WITH_EXTRA)),
                  (EXTRA, (DONE[EXTRA],))))
    return [extra] + [Part(t, (f"--table={t}",), (t,), ((t, (DONE["table"].format(t),)),))
                      for t in rule_tables() if t not in WITH_EXTRA]


def run_drc(gds: Path, topcell: str, run_dir: Path) -> list[Marker]:
    """One DRC run over a whole layout. Returns every marker; [] means clean. Raises, naming
    each part, when any table or deck gave no verdict of its own."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    # run_drc.py takes the deck's thread count from --density_thr. With worker threads KLayout
    # 0.30.8 crashes now and then in the decks (a race on a shared cache, KLayout issues 826
    # and 1907: the gallery in CI, the chip twice in a row with 6 threads) and gains little
    # (the chip: 16 min on none, 13-16 min on 6), so the deck runs in KLayout's main thread.
    # run_drc.py's own --mp runs the tables side by side too, but logs a table whose KLayout
    # died, leaves it out of the merged report and exits 0 on the rest: so each table is a
    # call of its own here (--mp=1: a KLayout that dies ends the call with an error), as many
    # at a time as this process has CPUs.
    with ThreadPoolExecutor(max_workers=processes()) as pool:
        results = list(pool.map(lambda p: _run_part(gds, topcell, p, run_dir), parts()))
    problems = [x for _, probs in results for x in probs]
    if problems:
        raise RuntimeError(f"DRC of {gds.name} gave no verdict for {len(problems)} part(s) "
                           f"(see {run_dir}):\n  " + "\n  ".join(problems))
    return [m for markers, _ in results for m in markers]


def _run_part(gds: Path, topcell: str, part: Part, run_dir: Path):
    """(markers, problems) of one run_drc.py call, judged by its own report and logs."""
    out = run_dir / part.name
    cmd = [eda_python(), klayout_tech() / "drc" / "run_drc.py", f"--path={gds}", f"--topcell={topcell}",
           f"--run_dir={out}", "--no_density", f"--density_thr={SERIAL}", "--mp=1", *part.switches]
    try:
        code = run_klayout_script(cmd, out, "run_drc.log")
    except RuntimeError as e:                       # it crashed in every attempt
        return [], [f"{part.name}: {e}"]
    stem = f"{gds.stem}_{topcell}"
    problems = [f"{part.name}: run_drc.py logged an error:{e}" for e in _script_errors(out / "run_drc.log")]
    for deck, lines in part.logs:
        log = out / f"{stem}_{deck}.log"
        problems += [f"{part.name}: {log.name} lacks '{line}' (exit {code})" for line in lines if line not in _text(log)]
    report = out / part.report(stem)
    if not report.exists():
        return [], problems + [f"{part.name}: no report of its own, {report.name} (exit {code})"]
    try:
        markers = read_lyrdb(report)
    except ET.ParseError as e:
        return [], problems + [f"{part.name}: {report.name} unreadable ({e})"]
    # run_drc.py exits 1 on markers and 0 on none: anything else is an error of the call
    if (code, bool(markers)) not in ((0, False), (1, True)):
        problems.append(f"{part.name}: exit {code} with {len(markers)} markers in {report.name}")
    return markers, problems


def _text(log: Path) -> str:
    """A log's text; a log that is missing holds nothing, so every line asked of it is missing."""
    return log.read_text(errors="replace") if log.exists() else ""


def _script_errors(log: Path) -> list[str]:
    return [e for e in SCRIPT_ERROR.findall(_text(log)) if e.strip("= ") and not any(v in e for v in VERDICT_LINES)]


_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:e-?\d+)?")


def read_lyrdb(path: Path) -> list[Marker]:
    root = ET.parse(path).getroot()
    out = []
    for item in root.iter("item"):
        cat = (item.findtext("category") or "").strip().strip("'")
        cell = (item.findtext("cell") or "").strip()
        text = " ".join(v.text or "" for v in item.iter("value"))
        nums = [float(n) for n in _NUM.findall(text.split(":", 1)[-1])]
        x, y = (nums[0], nums[1]) if len(nums) >= 2 else (0.0, 0.0)
        out.append(Marker(cat, cell, x, y))
    return out


def by_rule(markers) -> Counter:
    return Counter(m.rule for m in markers)


def attribute(markers, placed, topcell, margin_um=1.0) -> dict:
    """cell or gallery group -> Counter of rules. Markers in a library cell's own
    coordinates name that cell; markers in the top name every instance near them."""
    out = {}
    for m in markers:
        if m.cell and m.cell != topcell:
            out.setdefault(m.cell, Counter())[m.rule] += 1
            continue
        hits = [p for p in placed
                if p.x0 / 1000 - margin_um <= m.x <= p.x1 / 1000 + margin_um
                and p.y0 / 1000 - margin_um <= m.y <= p.y1 / 1000 + margin_um]
        for p in hits or [None]:
            key = f"{p.group}/{p.cell}" if p else "unplaced"
            out.setdefault(key, Counter())[m.rule] += 1
    return out
