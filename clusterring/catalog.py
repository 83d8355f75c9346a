"""The clusterring cell catalogue: every cell declared by its function, nothing drawn here."""
from .netlist.cells import Fill, Logic, Tap, Tie

CATALOG = [
    Logic("inv", ("Y = !A",), drives=(1, 2, 4)),
    # a buffer is two inverting stages; the first is kept small to load A lightly
    Logic("buf", ("n1 = !A", "X = !n1"), drives=(1, 2, 4),
          stage_drives={1: (1, 1), 2: (1, 2), 4: (2, 4)}),
    # NAND/NOR: input A nearest the output, the last letter nearest the rail
    Logic("nand2", ("Y = !(A & B)",), drives=(1, 2)),
    Logic("nand3", ("Y = !(A & B & C)",), drives=(1, 2)),
    Logic("nand4", ("Y = !(A & B & C & D)",), drives=(1, 2)),
    Logic("nor2", ("Y = !(A | B)",), drives=(1, 2)),
    Logic("nor3", ("Y = !(A | B | C)",), drives=(1, 2)),
    Logic("nor4", ("Y = !(A | B | C | D)",), drives=(1, 2)),
    # AOI / OAI with the kit's pin names
    Logic("a21oi", ("Y = !(A1 & A2 | B1)",)),
    Logic("a22oi", ("Y = !(A1 & A2 | B1 & B2)",)),
    Logic("a211oi", ("Y = !(A1 & A2 | B1 | C1)",)),
    Logic("o21ai", ("Y = !((A1 | A2) & B1)",)),
    Logic("o22ai", ("Y = !((A1 | A2) & (B1 | B2))",)),
    Logic("o211ai", ("Y = !((A1 | A2) & B1 & C1)",)),
    # the worked gate of the course notes
    Logic("a21oai", ("Y = !((A | B & C) & D)",)),
    Tie("tiehi", output="L_HI", high=True),
    Tie("tielo", output="L_LO", high=False),
    Tap("tap", sites=2),
    Fill("fill", sites=(1, 2, 4)),
]
