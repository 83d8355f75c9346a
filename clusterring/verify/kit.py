"""How to call the kit's tools (where the kit is: clusterring/tech/pdk.py)."""
import shutil
import subprocess
from pathlib import Path

from ..tech.tools import run_guarded

# the hung-run guard of one kit script: the longest, the chip's DRC on one thread, took 14 to
# 27 min on 2 cores
HUNG_S = 3 * 3600


def run(cmd, log: Path, timeout=HUNG_S):
    """Run a tool, keep its output in `log`; return the exit code (the caller reads results)."""
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        p = run_guarded([str(c) for c in cmd], timeout, f"{Path(str(cmd[1])).name} (log {log})", stdout=f,
                        stderr=subprocess.STDOUT)
    return p.returncode


# KLayout 0.30.8 sometimes dies with signal 11: in the DRC decks' worker threads (so drc.py
# runs the decks on none) and in the deep-mode shape store's destructor, after the report is
# written (KLayout issue 1907 tells of random crashes on the IHP decks). The kit's run scripts
# then stop without a verdict: such a run is repeated, never read. KLayout's own handler says
# the first; a segmentation fault while the deck's Ruby runs is reported by Ruby, the second.
KLAYOUT_CRASH = ("ERROR: Signal number:", "[BUG] Segmentation fault")
ATTEMPTS = 3


def run_klayout_script(cmd, run_dir: Path, log_name: str) -> int:
    """Run one of the kit's KLayout run scripts in a fresh run_dir, again if KLayout crashed.
    Returns the exit code of the run that did not crash; raises if every attempt crashed."""
    run_dir = Path(run_dir)
    for attempt in range(1, ATTEMPTS + 1):
        if run_dir.exists():
            shutil.rmtree(run_dir)
        run_dir.mkdir(parents=True)
        log = run_dir / log_name
        code = run(cmd, log)
        text = log.read_text(errors="replace")
        if code == 0 or not any(c in text for c in KLAYOUT_CRASH):
            return code
        # the crashed run's log stays beside the next run, so a repeat is visible
        shutil.copy(log, run_dir.parent / f"{run_dir.name}_crash{attempt}.log")
    raise RuntimeError(f"KLayout crashed in all {ATTEMPTS} runs; see {run_dir}/{log_name}")
