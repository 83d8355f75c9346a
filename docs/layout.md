# How a cell is drawn (clusterring/layout)

One generator draws every transistor cell; nothing is drawn per cell.

1. **Fingers** (`placement.py`): each input drives one nmos and one pmos; a device wider
   than its band (nmos 2.0 um, pmos 3.0 um) is folded into k equal fingers, and its partner
   in the other row into the same k, so every finger pair shares one poly column.
2. **Order** (`placement.py`): every distinct order of the columns is scored: diffusion
   breaks first (a shared diffusion needs a common Euler path through pull-down and pull-up),
   then contacts, then the spread of every net. The six best are kept. Up to 9 columns every
   order is scored; the flip-flop's 14 come from a seeded simulated annealing over the same
   score (8 starts), so a rebuild draws the same cell.
3. **Devices** (`devices.py`): Activ, GatPoly and contact columns from the order. Narrower
   devices hang from the top of the nmos band / stand on the bottom of the pmos band; where
   two neighbours differ in width the wider diffusion steps back Gat.d from the narrower
   gate. Inner series nodes seen once stay uncontacted: the stack is exactly the network.
4. **Routing** (`router.py`, `cellgen.py`): Metal1 on a grid of the cell's columns and the
   0.42 um tracks. Terminals: contact columns (outputs and rails: contacts along the whole
   diffusion; inner nodes of folded stacks: one contact where the router wants it), gate
   contacts on the gap tracks (two neighbouring fingers of one input share a poly bar and one
   contact), the rails, and for each pin two landings under two Metal2 tracks. Every piece is
   a rectangle checked against the rule table's spacings; all nets are routed together by
   negotiated congestion, and same-net notches are filled at the end.
   The flip-flop (`kind == "seq"`) cannot be wired in Metal1 alone: its two clock phases reach
   both latches and cross every latch node. It is routed by `CellRouter12`: the same Metal1
   grid plus Metal2 on the block's Metal2 tracks only (site centres), joined by Via1. A strip
   between two tracks would take both from the block router; one on a track leaves its
   neighbours free (0.48 um pitch, 0.20 um wire: 0.28 um apart, above Mn.b). A via costs as
   much as 64 tracks of wire, so Metal2 is used only where Metal1 cannot pass: cr_dfrbp_1
   draws 14 Metal2 strips on 13 of its 25 tracks and leaves 12 free over its whole height.
   While it routes, every pin landing reserves the Metal2 a block router's Via1 would need
   with its minimum-area stretch (0.20 x 0.72 um, the tech LEF's Via1_YY_s), so the cell's
   own Metal2 never blocks its pins; islands below M1.d / Mn.d are grown after.
   The LEF writes the metal of a pin's own net (Metal2 and the Metal1 beyond it) in that
   pin's PORT, and only other nets' metal as OBS.
   **Landings** (`verify/pin_access.py`) are measured on the LEF as the router reads it: a
   Via1 at a Metal2 track and a row track whose Metal1 enclosure sits on the pin and keeps
   M1.b from other nets, whose minimum-area Metal2 keeps Mn.b from every Metal2 of the cell
   (its own net's only if it does not touch) and half of Mn.b from the cell edge. Every signal
   pin has landings on two tracks; OpenROAD's own pin access on the same LEF is in
   reports/cells.md beside them.
5. **Writing** (`gds.py`): rectangles per kit layer and Metal1.text labels with gdstk.

If no placement routes at the narrowest width, the cell is widened by a site (at most two).

Cells without transistors (`special.py`) draw from the same template: the tap, the fills, and
the antenna diode cr_antenna. The diode is a square of n+ Activ (no pSD, outside the NWell)
top-aligned in the nmos band, as wide as two sites allow with half the Activ space (Act.b) to
each edge (`template.antenna_diode`; one site cannot hold a contact with its Activ enclosure),
under the kit's diode recognition layer (Recog.diode, 99/31) across the nmos band, so the kit's
LVS extracts its `dantenna` there. A 2 x 2 contact array joins it to a Metal1 plate, and a pin
bar on the track through the diode's middle reaches under both Metal2 tracks with a Via1
landing under each, like every signal pin.
