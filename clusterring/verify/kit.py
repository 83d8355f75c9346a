"""Where the kit's tools are, and how to call them."""
import os
import subprocess
from pathlib import Path


def pdk() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set (the ihp-sg13g2 kit must be under $PDK_ROOT)")
    p = Path(root) / "ihp-sg13g2"
    if not p.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under $PDK_ROOT ({root})")
    return p


def klayout_tech() -> Path:
    return pdk() / "libs.tech" / "klayout" / "tech"


def eda_python() -> str:
    """The EDA python that has klayout, docopt and pandas for the kit's run scripts."""
    return os.environ.get("PYTHON_EXE", "python3")


def run(cmd, log: Path, timeout=3600):
    """Run a tool, keep its output in `log`; return the exit code (the caller reads results)."""
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        p = subprocess.run([str(c) for c in cmd], stdout=f, stderr=subprocess.STDOUT, timeout=timeout)
    return p.returncode
