"""The units and measurement thresholds a Liberty file declares, against those its entries were
measured in.

A number in a Liberty file is an entry only together with the unit and the convention the file
declares for it: a timer scales every leakage value by `leakage_power_unit`, and reads the
transition tables and the slew index as times between `slew_lower_threshold_pct_*` and
`slew_upper_threshold_pct_*` of the swing. What the benches measure in (the characteriser,
characterise/nldm.py, and the separate benches of verify/): times in ns, capacitances in pF,
voltages in V, internal energies in pJ (pF x V^2, so no unit of their own), leakage in pW
(characterise/nldm.leakage, verify/leakage_check), delays from MID of the swing at the input to
MID at the output, transitions and input slews between LO and HI. The file holds no current and
no resistance (no current-source tables, no pulling resistance): the units it declares for those
must be the kit's own Liberty's, so that the two libraries join with one unit per quantity. A
unit attribute of any other name is one no bench measured in, so it is a fault too."""
from ..characterise.nldm import HI, LO, MID
from ..views import liberty_read as lr

# attribute -> what the benches measure in (a complex attribute as the reader gives it)
UNITS = {"time_unit": "1ns", "capacitive_load_unit": ("1", "pf"), "voltage_unit": "1V",
         "leakage_power_unit": "1pW"}
# attribute -> per cent of the swing the benches measure at
THRESHOLDS = {**{f"input_threshold_pct_{e}": 100 * MID for e in ("rise", "fall")},
              **{f"output_threshold_pct_{e}": 100 * MID for e in ("rise", "fall")},
              **{f"slew_lower_threshold_pct_{e}": 100 * LO for e in ("rise", "fall")},
              **{f"slew_upper_threshold_pct_{e}": 100 * HI for e in ("rise", "fall")}}
# the transition tables hold the measured LO-HI times themselves: no derating
DERATE = {"slew_derate_from_library": 1.0}
KIT_UNITS = ("current_unit", "pulling_resistance_unit")


def faults(text: str, kit_text: str) -> list:
    """Every declared unit, threshold and derate of the Liberty text that is not what the benches
    measured in, each naming its attribute; a missing or unreadable one is a fault too. kit_text:
    the kit's Liberty, whose current and resistance units the file must share."""
    lib, kit = lr.read_library(text), lr.read_library(kit_text)
    out = []
    for attr, want in UNITS.items():
        got = lib.attr(attr)
        if got != want:
            out.append(f"{attr}: {_shown(got)}, the benches measure in {_shown(want)}")
    for attr, want in {**THRESHOLDS, **DERATE}.items():
        got = _number(lib.attr(attr))
        if got is None or abs(got - want) > 1e-9:
            out.append(f"{attr}: {_shown(lib.attr(attr))}, the benches measure at {want:g}")
    for attr in KIT_UNITS:
        if kit.attr(attr) is None:
            raise ValueError(f"the kit's Liberty declares no {attr}")
        if lib.attr(attr) != kit.attr(attr):
            out.append(f"{attr}: {_shown(lib.attr(attr))}, the kit's Liberty declares {_shown(kit.attr(attr))}")
    known = set(UNITS) | set(KIT_UNITS)
    out += [f"{attr}: a unit no bench measured in ({_shown(lib.attr(attr))})"
            for attr in sorted(lib.attrs) if attr.endswith("_unit") and attr not in known]
    return out


def _number(value):
    try:
        return float(value)
    except (TypeError, ValueError):
        return None


def _shown(value) -> str:
    if value is None:
        return "not declared"
    return f"({','.join(value)})" if isinstance(value, tuple) else f'"{value}"'
