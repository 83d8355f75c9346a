"""SG13G2 design-rule values and layers used by the clusterring generators.

Keys are the rule names exactly as the kit's KLayout DRC deck reports them
(Act.a, Gat.c, Cnt.f, M1.b ...). Values are in micrometres, copied from the
kit's deck data (libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json);
tests/test_rules.py checks every entry against that file, so a typo fails.

Layout code reads rule values only through rule()/nm() below: no bare rule
numbers anywhere else in the package.
"""

RULES = {
    # drawing grid
    "grid": 0.005,
    # Activ
    "Act.a": 0.15,    # min width
    "Act.b": 0.21,    # min space
    "Act.c": 0.23,    # min S/D extension past GatPoly (extra deck)
    "Act.d": 0.122,   # min area um2 (extra deck)
    # GatPoly
    "Gat.a": 0.13,    # min width = min L of sg13_lv_nmos / sg13_lv_pmos
    "Gat.b": 0.18,    # min space
    "Gat.c": 0.18,    # min endcap past Activ (extra deck)
    "Gat.d": 0.07,    # min GatPoly space to Activ
    "Gat.e": 0.09,    # min area um2 (extra deck)
    # Cont
    "Cnt.a": 0.16,    # exact size
    "Cnt.b": 0.18,    # min space
    "Cnt.b1": 0.20,   # min space in arrays larger than Cnt.b1_nr x Cnt.b1_nr
    "Cnt.b1_nr": 4,
    "Cnt.c": 0.07,    # min Activ enclosure
    "Cnt.d": 0.07,    # min GatPoly enclosure
    "Cnt.e": 0.14,    # min Cont-on-GatPoly space to Activ
    "Cnt.f": 0.11,    # min Cont-on-Activ space to GatPoly (extra deck)
    "Cnt.g1": 0.09,   # min pSD space to Cont on nSD-Activ
    "Cnt.g2": 0.09,   # min pSD overlap of Cont on pSD-Activ
    # Metal1
    "M1.a": 0.16,     # min width
    "M1.b": 0.18,     # min space
    "M1.c": 0.0,      # min enclosure of Cont
    "M1.c1": 0.05,    # min endcap enclosure of Cont (extra deck)
    "M1.d": 0.09,     # min area um2 (extra deck)
    "M1.e": 0.22,     # min space of wide Metal1 ...
    "M1.e_w": 0.3,    # ... wider than this ...
    "M1.e_cr": 1.0,   # ... over a parallel run longer than this
    # Via1 / Metal2 (the block router's access to our pins, and the ring wiring);
    # the deck names Metal2..5 rules Mn.* and reports them as M2.* ...
    "V1.a": 0.19,     # exact size
    "V1.b": 0.22,     # min space
    "V1.c": 0.01,     # min Metal1 enclosure
    "V1.c1": 0.05,    # min Metal1 endcap enclosure
    "Mn.a": 0.20,     # min width
    "Mn.b": 0.21,     # min space
    "Mn.c": 0.005,    # min enclosure of the via below
    "M2.c1": 0.05,    # min Metal2 endcap enclosure of Via1 (extra deck, value in its text)
    "Mn.d": 0.144,    # min area um2 (extra deck)
    "Mn.e": 0.24,     # min space of wide Metal2 ...
    "Mn.e_w": 0.39,   # ... wider than this ...
    "M3.c1": 0.05,    # min Metal3 endcap enclosure of Via2 (extra deck, value in its text)
    "Vn.a": 0.19,     # Via2..4 exact size
    "Vn.b": 0.22,     # min space
    "Vn.c": 0.005,    # min Metal2 enclosure of Via2
    "V2.c1": 0.05,    # min Metal2 endcap enclosure of Via2 (extra deck, value in its text)
    "V3.c1": 0.05,    # min Metal3 endcap enclosure of Via3 (extra deck, value in its text)
    "M4.c1": 0.05,    # min Metal4 endcap enclosure of Via3 (extra deck, value in its text)
    # NWell
    "NW.a": 0.62,     # min width
    "NW.b": 0.62,     # min space (same net)
    "NW.c": 0.31,     # min enclosure of P+Activ
    "NW.d": 0.31,     # min space to N+Activ
    "NW.e": 0.24,     # min enclosure of NWell tie (N+Activ)
    "NW.f": 0.24,     # min space to substrate tie (P+Activ)
    # pSD
    "pSD.a": 0.31,    # min width
    "pSD.b": 0.31,    # min space
    "pSD.c": 0.18,    # min enclosure of P+Activ in NWell
    "pSD.c1": 0.03,   # min enclosure of substrate-tie P+Activ
    "pSD.d": 0.18,    # min space to N+Activ in PWell
    "pSD.d1": 0.03,   # min space to N+Activ in NWell
    "pSD.i": 0.3,     # min enclosure of PFET gate
    "pSD.j": 0.3,     # min space to NFET gate
    "pSD.k": 0.25,    # min area um2
    # Passiv and bond pads (the chip's own bond pad, chip/bondpad.py)
    "Pas.a": 2.1,     # min Passiv width
    "Pas.c": 2.1,     # min TopMetal2 enclosure of Passiv
    "Pad.aR": 30.0,   # min recommended pad width
    "Pad.dR": 25.0,   # min recommended pad to EdgeSeal space (wedge bonding)
    "Pad.d1R": 11.2,  # min recommended pad to Activ space inside the chip
    "Pad.fR": 7.0,    # min recommended metal exit length from a pad
    # latch-up: max distance of any transistor Activ to its tie
    "LU.a": 20.0,     # P+Activ in NWell to NWell tie
    "LU.b": 20.0,     # N+Activ in PWell to substrate tie
}


# Kit layer names -> (GDS layer, datatype), as in sg13g2.lyp and the decks.
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via1": (19, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    # the upper stack: the chip's power grid and the kit's IO cells (chip/lvs_abstract.py)
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.text": (126, 25),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.text": (134, 25),
    "Passiv": (9, 0),
    "dfpad": (41, 0),
    "NWell": (31, 0),
    "NWell.pin": (31, 2),
    "NWell.text": (31, 25),
    "TEXT": (63, 0),
    # the recognition layer of the kit's antenna diodes (its LVS extracts dantenna under it)
    "Recog.diode": (99, 31),
    "prBoundary": (189, 0),
}

DBU_PER_UM = 1000  # layout coordinates are integer nanometres


class UnknownRule(KeyError):
    """A rule or layer name that is not in our table."""

    def __str__(self):
        return self.args[0]


def rule(name: str) -> float:
    """The value of one rule in um (or um2 / count), by its kit deck name."""
    try:
        return RULES[name]
    except KeyError:
        raise UnknownRule(f"unknown SG13G2 rule '{name}' (not in clusterring/tech/rules.py)") from None


def nm(name: str) -> int:
    """A length rule in integer nanometres."""
    return round(rule(name) * DBU_PER_UM)


def layer(name: str) -> tuple[int, int]:
    try:
        return LAYERS[name]
    except KeyError:
        raise UnknownRule(f"unknown SG13G2 layer '{name}' (not in clusterring/tech/rules.py)") from None
