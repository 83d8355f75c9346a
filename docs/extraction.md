# Extraction: the parasitic netlists and the models' layout switch

The test chip shows how delay changes once layout parasitics are included, so the parasitic
netlists are the instrument. This page says how they are made, what is checked, and which
setting of the kit's transistor models goes with them. Figures: `reports/extraction.md`
(`make report`).

## Three netlists per layout (`clusterring/extract/magic.py`)

One Magic process (the kit's magicrc) for the whole library, one per ring, each run alone (below):

| netlist | what | used for |
|---|---|---|
| `<cell>_lvs.spice` | devices only | the devices of each extraction, compared across runs (the project's LVS is the kit's KLayout deck against the schematic) |
| `<cell>_pex.spice` | devices and every capacitance (`ext2spice cthresh 0`), no resistance | Liberty, flip-flop audit, toggle rate |
| `<cell>_rcx.spice` | devices, resistor network, every capacitance once | function checks, rings, the chip's selected path |

The antenna cell (cr_antenna) extracts as one `dantenna` subcircuit from the substrate to its
pin, at the drawn size. It has no resistance pass: Magic 8.3.629's extresist ends the whole Magic
process with a segmentation fault on a cell whose only device is that diode subcircuit. Its one
signal net is a Metal1 plate over the diode's contacts, so its `_rcx` netlist is its `_pex`
netlist. Its Liberty pin capacitance is the diode's and the plate's charge over a 0 to VDD swing,
taken as the small-signal capacitance (AC) at seven pin voltages and averaged: a transient of the
kit's diode model takes minutes per edge in ngspice (`nldm.diode_pin_caps`).

Every one is written by one writer (`clusterring/extract/subckt.py`): elements sorted, numbered
afresh, capacitance in fF with 5 decimals (0.01 aF), resistance with 6 significant digits.
Magic's ext2spice itself writes any capacitor below 1 aF as 0; the R+C assembly never writes a
share below 1 aF (below).

## Why the R+C netlist is assembled, not taken from Magic

Magic 8.3.629's resistance pass (`extract do resistance`, `ext2sim`, `extresist`,
`ext2spice extresist on`) gives each net's resistor network, but its netlist:
- **counts coupling twice.** extresist spreads each net's coupling total over the net's
  resistor nodes as capacitance to the substrate, and ext2spice writes the coupling capacitors
  as well. The nets extresist renames (unlabelled `a_*#` nodes, its `killnode`) keep only that
  substrate capacitance: their couplings and their own capacitance to the substrate are lost.
  Over the library Magic's R+C netlists hold about twice the capacitance of the C-only ones
  (`reports/extraction.md` gives the figure; `tests/test_extraction.py` checks the effect).
  No extresist or ext2spice option of this version avoids it.
- **is not repeatable.** Its node suffixes (`Y.t0`, `Y.t1`) and element order follow memory
  order, so the same layout gives another text from run to run. In the flat rings the values
  follow memory order too: where extresist puts a net's inner node moves between runs, and with
  it resistances (by up to 1 milliohm) and each node's share of the capacitance (0.01 aF); the
  networks (resistors and nodes per net) stay the same. Over five runs, each holding other
  rings before a ring in the same Magic process, 88 of the 193 rings (ours and the kit's)
  gave another R+C text in at least one run.

So `clusterring/extract/rc.py` assembles the R+C netlist from the two extractions of the same
layout:
- devices and resistors as extresist gives them (resistances as extracted);
- nodes renamed canonically: each net's main node carries the net's name, its other nodes
  `<net>.n<k>`, ordered by a label built from the node's device terminals and refined through
  its resistor neighbours (never from Magic's suffix or from node coordinates, which also
  follow memory order for a node that touches several devices);
- every capacitance from the C-only netlist, counted once: a net's capacitance to the
  substrate is spread over its resistor nodes in proportion to the capacitance extresist put on
  each (its `rnode` lines: where the net's area is); a coupling goes between the two nets' main
  nodes, as ext2spice places it. A share below 1 aF stays on the main node, which also takes the
  rounding, so per net the sums equal the C-only extraction to 0.01 aF.

The same assembly makes the flat netlists of every ring (ours and the kit's comparison rings)
and so of the chip's selected path. The rings' netlists then have resistors below 10 ohm
shorted (`measure.R_MIN`): merging two nodes of one net moves no capacitance between nets.

## One ring, one Magic process (`extract_flat`)

Magic's memory order is a function of what the process did before and of its addresses. So each
ring is extracted alone: its own GDS file (the ring and the cells it uses, nothing else, in
name order, with a fixed date), its own Magic process started with address randomisation off
(`setarch -R`), in a fresh scratch folder whose path always has the same length, with a fixed
environment. What Magic computes then depends on the ring's layout only: Magic's own extresist
text is the same from run to run, and so are the assembled netlists. Several such processes
run at once (`jobs`); the job count and the order of the rings change nothing. The addresses
still depend on the Magic build, the kit's files and the lengths of the environment's paths
(`$PDK_ROOT`, the temporary folder), so the same text is promised on one installation, not
across machines. The library's extraction (`extract`) runs the same way (the
library's GDS copied into the scratch folder), so Magic's own `.ext` and extresist files repeat
too; `tests/test_extraction.py` compares them over four re-extractions.

The substrate keeps the name the C-only netlist gives it: `sub` for a cell whose substrate is
an unlabelled node, `VSS` for cr_tap (whose substrate is its VSS port) and for the rings (tied
by their taps and guard ring).

## Checks

- Per net (`clusterring/verify/rc_check.py`): the R+C netlist that is simulated holds, summed
  over each net's nodes, the C-only capacitance of that net to the substrate and to each other
  net within 1 % (the goal in `clusterring/tech/goals.py`); a capacitor inside one net, a pair
  only one netlist has, and a node of no net fail. In CI for every cell, tap and fill
  (`tests/test_extraction.py`) and every ring (`tests/test_rings.py`); planted cases on one net
  of cr_nand4_1 (its coupling doubled as extresist does, its ground 1.1 % high and low, one
  coupling pair 1.1 % high and low) fail while every other net passes, and 0.9 % passes.
- Repeatable: the whole library extracted five times in fresh folders gives the same C, R+C
  and LVS netlists byte for byte (CI does it on every run). Every ring, ours and the kit's,
  extracted five times in fresh folders, the rings in another order each run
  (`clusterring/verify/rc_repeat.py`; `make report` writes the counts and times to the
  extraction report, section Repeatability), gives the same C-only, R+C and simulated netlists byte for byte.
  In CI (`tests/test_rc_repeat.py`) the largest ring and the first ring of each cell family
  extracted again with another job count and in reverse order equal the session's netlists,
  and a one-character change in one netlist of one ring is found in that ring alone.

## The models' layout switch: pre_layout

The kit's `sg13_lv_nmos` and `sg13_lv_pmos` take `pre_layout`, default 1. At 1 the model
lengthens the gate overlap (`lov` +9 nm) and the charge length (`dlq`) in
`sg13g2_moslv_parm.lib`: a stand-in, in a schematic simulation, for the layout parasitics
around the gate (gate to contact, gate to Metal1) that no schematic has.

The project sets it on every MOS instance it simulates (`clusterring/tech/spec.py` PRE_LAYOUT):
- **0 on every extracted netlist** (our cells, the flip-flop, every ring, the kit's comparison
  rings, the chip's selected path; C-only and R+C alike). The extraction holds the layout's
  capacitance itself: the kit's Magic rules count GatPoly, the gates included, against Metal1
  above and beside it (overlap and fringe, `ihp-sg13g2-extract.tech`), and all the wiring. At
  1 the stand-in would be counted on top of what the extraction measured. (The sidewall of a
  Cont plug facing the gate is no term of Magic's rules; a field solver is the judge of how
  much of it the stand-in covers.)
- **1 on a schematic bench** (the unit-inverter sizing bench, `reports/unit_inverter.md`),
  where nothing else stands for the layout.

The kit's own Liberty points the same way: its sg13g2_inv_1 input capacitance (2.87 fF at typ)
matches the input charge of its schematic at pre_layout=0 (2.66 fF) far better than at 1
(3.75 fF), so the kit's cells look characterised at 0 with layout parasitics from extraction.

Every netlist the project makes from an extraction carries the line
`* layout-extracted netlist: pre_layout=0 on every MOS instance`. Every ngspice run of the
project (`clusterring/characterise/spice.py`) reads its deck and every netlist the deck
includes, and refuses to run when a MOS instance lacks the switch or has the other kind's
value. The Liberty header and `reports/ring_oscillators.md` name the setting;
`reports/extraction.md` counts the instances.
