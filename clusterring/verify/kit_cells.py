"""Facts about the kit's sg13g2_stdcell that we compare with (read from the kit, never copied)."""
import re
from functools import lru_cache

from ..tech.pdk import pdk


@lru_cache(maxsize=1)
def kit_areas() -> dict:
    """sg13g2 cell name -> area in um2, from the kit's LEF SIZE statements."""
    text = (pdk() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef").read_text()
    out = {}
    for name, w, h in re.findall(r"MACRO (\S+)\s.*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S):
        out[name] = round(float(w) * float(h), 4)
    return out


# cells whose kit counterpart has another name: the kit's antenna cell holds an n+ diode to the
# substrate (ours) and a p+ diode to its NWell
NAMED = {"cr_antenna": "sg13g2_antennanp"}


def counterpart(cr_name: str) -> str:
    """cr_inv_1 -> sg13g2_inv_1 (the nearest kit cell by name, or NAMED; None if the kit has none)."""
    k = NAMED.get(cr_name, "sg13g2_" + cr_name[len("cr_"):])
    return k if k in kit_areas() else None
