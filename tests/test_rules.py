"""Our rule and layer tables against the kit's own deck data."""
import json
import re

import pytest

from clusterring.tech import rules
from clusterring.tech.pdk import klayout_tech


def kit_rules():
    path = klayout_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    return json.loads(path.read_text())["drc_rules"]


def maximal_deck_value(name):
    """A rule the extra deck states only in its text: output("M2.c1", "... = 0.05")."""
    text = (klayout_tech() / "drc" / "rule_decks" / "sg13g2_maximal.drc").read_text()
    m = re.search(rf'output\("{re.escape(name)}", "[^"]*= *([0-9.]+)"\)', text)
    return float(m.group(1)) if m else None


@pytest.mark.parametrize("name", sorted(rules.RULES))
def test_rule_value_matches_kit_deck(name):
    kit = kit_rules()
    key = name.replace(".", "_")
    value = kit.get(key, maximal_deck_value(name))
    assert value is not None, f"{name} is not a rule of the kit's deck"
    assert rules.RULES[name] == pytest.approx(value, abs=1e-9), f"{name}: ours {rules.RULES[name]}, kit {value}"


def kit_layers():
    """name.purpose -> (layer, datatype) from the kit's sg13g2.lyp."""
    text = (klayout_tech() / "sg13g2.lyp").read_text()
    out = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        src = re.search(r"<source>(\d+)/(\d+)", block)
        if name and src:
            out[name.group(1)] = (int(src.group(1)), int(src.group(2)))
    return out


@pytest.mark.parametrize("name", sorted(rules.LAYERS))
def test_layer_matches_kit_layer_properties(name):
    kit = kit_layers()
    key = name if "." in name else f"{name}.drawing"
    assert kit.get(key) == rules.LAYERS[name], f"{name}: ours {rules.LAYERS[name]}, kit {kit.get(key)}"


def test_unknown_rule_is_named():
    with pytest.raises(rules.UnknownRule, match="'Act.zz'"):
        rules.rule("Act.zz")
    with pytest.raises(rules.UnknownRule, match="'Metal9'"):
        rules.layer("Metal9")


def test_no_bare_rule_numbers_in_layout_code():
    """Layout code reads rules through rules.nm()/rule(): no rule value written as a bare number."""
    from pathlib import Path
    import clusterring
    root = Path(clusterring.__file__).parent
    values = {f"{int(round(v * 1000))}" for k, v in rules.RULES.items() if isinstance(v, float) and v < 1}
    values -= {"0", "5"}
    bad = []
    for f in [*(root / "layout").glob("*.py"), root / "rings" / "layout.py", root / "rings" / "kit.py"]:
        for i, line in enumerate(f.read_text().splitlines(), 1):
            code = line.split("#")[0]
            for num in re.findall(r"(?<![\w.])(\d{2,3})(?![\w.])", code):
                if num in values:
                    bad.append(f"{f.name}:{i}: {line.strip()}")
    assert not bad, "bare rule numbers:\n" + "\n".join(bad)
