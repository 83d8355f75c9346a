"""Where the kit is: $PDK_ROOT/ihp-sg13g2 and the EDA python that runs its KLayout scripts.
On the ground floor, so every stage above (extraction, characterisation, views, flow,
verify) finds the kit the same way."""
import os
from pathlib import Path

KIT = "ihp-sg13g2"


def pdk(kit: str = KIT) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError(f"PDK_ROOT is not set (the {kit} kit must be under $PDK_ROOT)")
    p = Path(root) / kit
    if not p.is_dir():
        raise RuntimeError(f"no {kit} kit under $PDK_ROOT ({root})")
    return p


def klayout_tech() -> Path:
    return pdk() / "libs.tech" / "klayout" / "tech"


def eda_python() -> str:
    """The EDA python that has klayout, docopt and pandas for the kit's run scripts."""
    return os.environ.get("PYTHON_EXE", "python3")


def stdcell_lib(name: str) -> Path:
    """A Liberty file of the kit's sg13g2_stdcell (name: e.g. sg13g2_stdcell_typ_1p20V_25C.lib)."""
    return pdk() / "libs.ref" / "sg13g2_stdcell" / "lib" / name
