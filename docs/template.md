# The clusterring row template

All numbers come from `clusterring/tech/template.py`, which derives them from the rule
table `clusterring/tech/rules.py` (values checked against the kit's deck by
`tests/test_rules.py`). Coordinates: origin at the cell's lower-left corner, VSS rail on
y = 0, VDD rail on y = height, nanometres.

| item | value | why |
|---|---|---|
| row height | 19 tracks x 0.42 um = **7.98 um** | room for unfolded 4-stacks (below); sg13g2_stdcell has 9 tracks |
| site | `clusterring_site`, **0.48 x 7.98 um** | width = Metal2 (vertical routing) pitch of the kit's tech LEF |
| Metal1 rails | **0.48 um**, centred on the row edges | shared with the row above/below (rows flip in Y) |
| tie band | 0 .. 0.48 um above VSS, 7.50 .. 7.98 under VDD | only tap cells draw here: p+ tie under VSS, n+ tie under VDD |
| nmos band | y = 0.48 .. 2.48 um (2.00 um) | devices hang from its top; bottom set by pSD.j/pSD.d to the tie's pSD and Gat.c + Gat.d to the tie |
| gap | y = 2.48 .. 4.50 um | gate contacts on tracks 7..10 (y = 2.94, 3.36, 3.78, 4.20), Cnt.e from both bands |
| pmos band | y = 4.50 .. 7.50 um (3.00 um) | devices stand on its bottom; top set by pSD.i + pSD.d1 to the NWell tie |
| NWell | y = 3.49 um .. 8.37 um | edge midway between NW.d (to n+ 2.48) and NW.c (to p+ 4.50); top NW.e past the n+ tie on the VDD line, merging with the flipped row above |
| pSD | y = 4.20 .. 7.80 um | pSD.i around the pmos gates; stops pSD.d1 (0.03 um) short of the n+ tie |
| pin landings | Metal1 0.29 x 0.24 um centred under a Metal2 track (site centre), any track 2..17 | a Via1 (V1.a) with V1.c1 endcaps; every signal pin has landings under two tracks |

Every cell draws the rails, the NWell band and the pSD band from edge to edge, so any two
cells abut in normal, flipped (MX) and mirrored rows.

## Unit inverter: Wn = 0.50 um, Wp = 0.75 um

Wn is a design choice (small enough that an unfolded NAND4 stack, 4 x Wn = 2.0 um, fills
the nmos band). Wp is set by simulation: `make sizing` runs
`clusterring/characterise/unit_inverter.py`, an FO4 inverter chain at the typical corner
(mos_tt, 1.2 V, 25 C) with Wp swept from 1.0 to 2.4 x Wn; the symmetric point
(tpLH = tpHL), snapped to 50 nm, is Wp = 0.75 um (Wp/Wn = 1.5), which is also where the
mean delay is smallest. Results: `reports/unit_inverter.md`; `tests/test_template.py`
re-runs the bench and fails if the template's Wp differs.

## Why 19 tracks

Every transistor is sized W = l x Wunit, l = the longest series chain it sits in. The
tallest stacks of the mission are 4 long: NAND4 pull-down (4 x 0.50 = 2.0 um per device)
and NOR4 pull-up (4 x 0.75 = 3.0 um per device). The bands are exactly those heights, so at
drive 1 no stacked device is folded, and at drive 2 (twice the width) each device folds
into exactly two fingers (`tests/test_template.py` checks NOR4_2 and NAND4_2). Add the
two tie bands (0.48 um each, from the latch-up and implant rules to the ties under the
rails) and a 2.02 um gap for four gate-contact tracks and the NWell edge: 7.96 um, rounded
up to 19 tracks.

The price is area: a cell is about twice as tall as its sg13g2_stdcell counterpart, so
the smallest cells are about twice the area (`reports/cells.md`); wide cells come close
to the kit's because nothing folds.

## Taps

Logic cells carry no ties. `cr_tap` (2 sites) holds a p+ substrate tie under VSS and an n+
NWell tie under VDD, each the full cell width, with contacts at site centres so taps in
neighbouring rows (which share a rail) coincide exactly. Its pSD and NWell reach past the
cell edges by pSD.c1 and NW.e so a tap may end a row. LU.a / LU.b (20 um) allow a tap every
40 um of row; the DRC gallery keeps rows to 30 um between taps.
