"""The clusterring cell catalogue: every cell declared by its function, nothing drawn here."""
from .netlist.cells import Fill, Logic, Tap, Tie

CATALOG = [
    Logic("inv", ("Y = !A",), drives=(1, 2, 4)),
    # a buffer is two inverting stages; the first is kept small to load A lightly
    Logic("buf", ("n1 = !A", "X = !n1"), drives=(1, 2, 4),
          stage_drives={1: (1, 1), 2: (1, 2), 4: (2, 4)}),
    Tie("tiehi", output="L_HI", high=True),
    Tie("tielo", output="L_LO", high=False),
    Tap("tap", sites=2),
    Fill("fill", sites=(1, 2, 4)),
]
