"""Catalogue entries written for the tests: good references and bad inputs."""
from clusterring.netlist.cells import Logic

# the worked gate of the course notes and two classic ones, for the sizing tests
WORKED = Logic("a21oai", ("Y = !((A | B & C) & D)",))
NAND4 = Logic("nand4", ("Y = !(A & B & C & D)",), drives=(1, 2))
NOR4 = Logic("nor4", ("Y = !(A | B | C | D)",), drives=(1, 2))
A21OI = Logic("a21oi", ("Y = !(A1 & A2 | B1)",))

# each must be refused with an error naming the cell
BAD = {
    "cr_and2_1": Logic("and2", ("Y = A & B",)),                      # not inverting
    "cr_inner_1": Logic("inner", ("Y = !(A & !B)",)),                # inversion inside a stage
    "cr_xor2_1": Logic("xor2", ("Y = !(A ^ B)",)),                   # not an operator of a CMOS stage
    "cr_dup_1": Logic("dup", ("Y = !(A & B | A & C)",)),             # an input used twice
    "cr_open_1": Logic("open", ("Y = !(A & (B | C)",)),              # unbalanced parenthesis
    # a bridge: A-B and C-D paths with E across the middle is not series-parallel
    "cr_bridge_1": Logic("bridge", (), pulldown=(("A", "Y", "m1"), ("B", "m1", "VSS"), ("C", "Y", "m2"),
                                                 ("D", "m2", "VSS"), ("E", "m1", "m2"))),
}
