"""The clusterring cell catalogue: every cell declared by its function, nothing drawn here."""
from .netlist.cells import Antenna, Fill, FlipFlop, Logic, Tap, Tie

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
    # positive-edge D flip-flop, active-low asynchronous reset: D through an inverter (a
    # small, gate-only load on the pin) into a transmission-gate master (open while CLK is
    # low) and slave (open while CLK is high). The reset NANDs sit in the master's feedback
    # and the slave's forward path, so both latches clear at either clock level.
    FlipFlop("dfrbp",
             stages=("cb = !CLK", "c = !cb", "dn = !D",                 # clock phases, data in
                     "mb = !m", "mf = !(mb & RESET_B)",                  # master loop
                     "sb = !(s & RESET_B)", "sf = !sb",                  # slave loop
                     "Q = !sb", "Q_N = !s"),                             # outputs, off the loops
             # (a, b, nmos gate, pmos gate): dn->m and the slave's hold open while CLK is low
             pass_gates=(("dn", "m", "cb", "c"), ("mf", "m", "c", "cb"),
                         ("mb", "s", "c", "cb"), ("sf", "s", "cb", "c")),
             data="D", clock="CLK", reset="RESET_B", outputs=("Q", "Q_N")),
    Tie("tiehi", output="L_HI", high=True),
    Tie("tielo", output="L_LO", high=False),
    Tap("tap", sites=2),
    Fill("fill", sites=(1, 2, 4)),
    # antenna diode for the router's antenna repair, the kit's pin name; one site cannot hold
    # a contacted diffusion with half the Activ space to either edge (template.antenna_diode)
    Antenna("antenna", pin="A", sites=2),
]
