"""Running ngspice with the kit's models (its .spiceinit, cornerMOSlv.lib)."""
import contextlib
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from ..extract.subckt import EXTRACTED, MOS
from ..tech.pdk import pdk
from ..tech.spec import CORNERS, PRE_LAYOUT
from ..tech.tools import run_guarded

_MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
ONE_THREAD = "set num_threads=1"       # the line prepare() adds to the kit's .spiceinit


def prepare(run_dir: Path) -> Path:
    """The kit's .spiceinit in run_dir, with one thread per ngspice run."""
    run_dir.mkdir(parents=True, exist_ok=True)
    init = (pdk() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    # ngspice starts one OpenMP thread per core of the machine, whatever the affinity: two
    # runs on a 2-core CI box then spin against each other (0.4 s becomes 71 s). We run
    # several single-threaded ngspice in parallel instead.
    (run_dir / ".spiceinit").write_text(init + "\n" + ONE_THREAD + "\n")
    return run_dir


class SwitchError(RuntimeError):
    pass


_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.M | re.I)


def _sources(deck: str, run_dir: Path):
    """(where, text) of the deck and of every netlist it includes, however deep."""
    todo, seen = [("deck", deck)], set()
    while todo:
        where, text = todo.pop()
        yield where, text
        for inc in _INCLUDE.findall(text):
            path = (Path(run_dir) / inc.strip("'\"")).resolve()
            if path not in seen:
                seen.add(path)
                todo.append((str(path), path.read_text()))


def switch_faults(text: str, where="deck") -> tuple:
    """(MOS instances, faults) of one netlist text: each instance must set pre_layout to the
    value of its netlist's kind (tech/spec.py PRE_LAYOUT): a netlist made from an extraction
    (its EXTRACTED line) at the extracted value, anything else at the schematic one."""
    want = str(PRE_LAYOUT["extracted" if EXTRACTED in text else "schematic"])
    count, faults = 0, []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        f = line.split()
        if len(f) > 5 and f[0][:1] in "Xx" and any(m in f[1:] for m in MOS):
            count += 1
            got = [p.partition("=")[2] for p in f if p.lower().startswith("pre_layout=")]
            if got != [want]:
                faults.append(f"{Path(where).name}: {f[0]} has pre_layout={','.join(got) or 'unset'}, not {want}")
    return count, faults


def check_switch(deck: str, run_dir: Path):
    """Every MOS instance of the deck and of the netlists it includes sets its layout switch."""
    bad = [f for where, text in _sources(deck, run_dir) for f in switch_faults(text, where)[1]]
    if bad:
        raise SwitchError(f"{len(bad)} MOS instances without their layout switch: " + "; ".join(bad[:5]))


def run_folder(run_dir: Path, name: str) -> Path:
    """The folder of the run `name`: its deck, .spiceinit, log and any data it writes. Each run
    has its own, named by the run (never by the worker that happens to take it), so no two
    parallel runs share a folder and none reads what another left."""
    return Path(run_dir) / name


def log_path(run_dir: Path, name: str) -> Path:
    return run_folder(run_dir, name) / f"{name}.log"


class FolderBusy(RuntimeError):
    pass


_busy, _busy_lock = set(), threading.Lock()


@contextlib.contextmanager
def claim(folder: Path):
    """Hold `folder` for one run; a second run asking for it meanwhile is refused."""
    key = Path(folder).resolve()
    with _busy_lock:
        if key in _busy:
            raise FolderBusy(f"{folder}: another ngspice run is using this folder")
        _busy.add(key)
    try:
        yield
    finally:
        with _busy_lock:
            _busy.discard(key)


def ngspice(deck: str, run_dir: Path, name="deck", timeout=600) -> dict:
    """Run one deck in batch mode in its own folder (run_folder: emptied first); returns every
    `.meas` result. A measurement that ngspice could not make is absent (callers must check
    what they need). A deck with a MOS instance whose layout switch is missing or wrong is
    refused (check_switch). `timeout` (s) is the hung-run guard only (run_guarded)."""
    folder = run_folder(run_dir, name)
    with claim(folder):
        if folder.exists():
            shutil.rmtree(folder)
        prepare(folder)
        check_switch(deck, folder)
        path = folder / f"{name}.sp"
        path.write_text(deck)
        env = dict(os.environ, PDK="ihp-sg13g2")
        p = run_guarded(["ngspice", "-b", path.name], timeout, f"ngspice {path}", cwd=folder, env=env,
                        capture_output=True, text=True)
        log_path(run_dir, name).write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path}: see {log_path(run_dir, name)}")
    return {k.lower(): float(v) for k, v in _MEAS.findall(p.stdout)}


def lib_line(corner: str) -> str:
    return f".lib cornerMOSlv.lib {CORNERS[corner].model}"


def diode_lib_line(corner: str) -> str:
    """The kit's diode models (dantenna) at the corner's section of cornerDIO.lib (mos_tt -> dio_tt)."""
    return f".lib cornerDIO.lib {CORNERS[corner].model.replace('mos_', 'dio_')}"


def jobs() -> int:
    """Parallel ngspice runs: the CPUs this process may actually use."""
    return max(1, len(os.sched_getaffinity(0)))
