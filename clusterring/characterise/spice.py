"""Running ngspice with the kit's models (its .spiceinit, cornerMOSlv.lib)."""
import os
import re
import threading
import subprocess
from pathlib import Path

from ..tech.pdk import pdk
from ..tech.spec import CORNERS

_MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def prepare(run_dir: Path) -> Path:
    run_dir.mkdir(parents=True, exist_ok=True)
    init = (pdk() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    # ngspice starts one OpenMP thread per core of the machine, whatever the affinity: two
    # runs on a 2-core CI box then spin against each other (0.4 s becomes 71 s). We run
    # several single-threaded ngspice in parallel instead.
    want = init + "\nset num_threads=1\n"
    path = run_dir / ".spiceinit"
    if not path.exists() or path.read_text() != want:
        # parallel runs share the folder: replace the file whole, never truncate it under a reader
        tmp = run_dir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        tmp.write_text(want)
        os.replace(tmp, path)
    return run_dir


def ngspice(deck: str, run_dir: Path, name="deck", timeout=600) -> dict:
    """Run one deck in batch mode; returns every `.meas` result. A measurement that
    ngspice could not make is absent (callers must check what they need)."""
    prepare(run_dir)
    path = run_dir / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    p = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, env=env, capture_output=True,
                       text=True, timeout=timeout)
    (run_dir / f"{name}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path}: see {name}.log")
    return {k.lower(): float(v) for k, v in _MEAS.findall(p.stdout)}


def lib_line(corner: str) -> str:
    return f".lib cornerMOSlv.lib {CORNERS[corner].model}"


def jobs() -> int:
    """Parallel ngspice runs: the CPUs this process may actually use."""
    return max(1, len(os.sched_getaffinity(0)))
