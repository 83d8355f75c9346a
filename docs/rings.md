# Ring oscillators

`clusterring/rings/`: spec -> block netlist -> layout -> GDS; `measure.py` extracts and
simulates; `report.py` writes `reports/ring_oscillators.md` (`make report`).

## What a ring is

- One ring per logic cell (every drive), per input position, at fan-out 1; also FO2 and
  FO4 for cr_inv_1 and every input of cr_nand2/3/4_1 and cr_nor2/3/4_1: 106 rings.
- The loop: an enable stage (cr_nand2_1: A from the last stage, B = EN) and 10 stages of
  the cell, each switching through the same input. Ten inverting stages plus the inverting
  enable make 11 inversions, so the ring runs when EN is high and rests (n0 high) when low.
  (A buffer ring inverts once, in the enable.) The specification reads "an odd number of
  inverting stages plus one enable stage"; with an inverting NAND2 enable only an even
  number of stages oscillates, so the loop as a whole is odd: 10 + 1.
- Held inputs: through cr_tiehi / cr_tielo, one pair per stage, never a rail. The values
  are the first vector (in counting order of the Verilog truth table) under which the
  switching input alone sets the output: NAND others high, NOR others low, AOI/OAI and the
  worked gate as the report's "held" column states. `spec.check` verifies each ring
  against the Verilog model.
- Fan-out k: k-1 more copies of the same cell, switching input on the ring node, their
  other inputs held the same way, outputs open (named in the layout so LVS pairs them).
- Read-out: cr_buf_1 from the last node to OUT, so nothing outside loads a stage.

## Layout

Two abutted rows of our cells (the second flipped, sharing VDD), tap cells at the row
ends and every 30 um, a p+ guard ring around (its Metal1 joined to both VSS rails). Nets
are routed over the cells by `layout/router.py`'s `TwoLayerRouter` (A* search, negotiated
congestion): Metal2 along the 0.48 um columns, Metal3 along the 0.42 um tracks, Via1 onto
the cells' pin landings and Via2 between. Metal1 stays the cells' own, so the rows abut
exactly as in a placed block; the issue's "Metal1/Metal2" became Metal2/Metal3 for that
reason. Islands of Metal2/3 under Mn.d (a lone via stack) are grown where the spacing
allows; where none can be, the router runs again without a via at that point. EN, OUT
(Metal3.pin), VDD, VSS (Metal1.pin) are the ring's pins; so that the chip can place a ring
as a macro, a power column right of the rows (where no signal runs) carries the supplies up
to Metal4: VSS as a strap over the guard ring's right side with a via stack every two
tracks, VDD as a strap in the gap, fed by the shared VDD rail carried into it, both
Metal4.pin; the nodes n0..n10 carry text
labels for the bench.

Checks: one kit DRC run over all 106 rings (0 markers), one kit LVS run over all 106
against a schematic built from the block netlist (every ring matches).

## Measurement

- Magic flattens each ring and extracts C, and R with extresist; the R+C netlist is assembled
  from the two so that each capacitance counts once (docs/extraction.md); every transistor at
  the models' `pre_layout=0`, as every extracted netlist. Resistors under 10 ohm are
  shorted (their time constants are far below a picosecond; periods move < 0.5 %, and the
  simulation runs twice as fast).
- ngspice, kit models, `.nodeset` of the resting state (the operating point otherwise takes
  long gmin stepping), a 1 Tohm shunt per node (`rshunt`: a floating metal piece, coupled
  only by capacitance, leaves the DC matrix singular), time step at most 1/8 of a stage
  delay. Against a reference at 1/16 with every resistor: 0.5 % largest period error.
- From the waveforms: period over whole periods after the first, tpHL / tpLH at every stage,
  the enable's delay, stage delay = (period/2 - enable delay)/10, energy per transition =
  energy from VDD per period / 22, the supply current integrated between two rises of n0
  (each end interpolated: the current peaks there, and leaving out the partial time steps at
  the ends took up to 1 % off a kit ring's energy over two periods).
- The fit (reports/ring_oscillators.md, Delay fit) is made from the stage delays as the table
  prints them (0.1 ps), so it can be redone from the report alone. It is made in two forms,
  each row naming its own: Delay = a1·FI + a2·FI² + a3·FO, the form the specification asks
  for, and the same plus a constant c (the stage's own drain capacitance and wiring, which
  no FI or FO term carries). R² is taken about the mean in both, so the two compare.
  reports/unmet.md judges the R² of the specification's form alone.
- CI measures every ring at typ and slow as `make report` does (`measure.report_run`). Every
  ring must oscillate rail to rail with its period between 0.9 and
  1.6 times the period predicted by walking an edge round the loop through our own Liberty
  tables (pin capacitances as loads, no wire). Measured ratios 1.06 to 1.28 (1.05 to 1.45 before the R+C netlists counted each
  capacitance once and the switch was set): the wiring adds
  what the cell tables cannot know. A ring tied to the wrong values stops and is caught.
- CI compares the committed report with that run (tests/test_ring_report.py): each of our
  figures (f, tpHL, tpLH, stage delay, energy) of every ring at both corners must be this
  run's to its printed digits, and the fit rows the fit of this run's delays. The kit rings
  beside `verify/ring_recheck.py`'s SUBSET (one ring per cell family and fan-out: 13 rings)
  are rebuilt and measured the same way, and their figures and the ratios compared likewise.
- A second bench (`verify/ring_recheck.py`), written apart from the report's, re-measures
  SUBSET and the kit rings beside it at both corners. The enable steps from rest; every time
  is an ngspice `meas` (each stage's tpHL and tpLH as TRIG/TARG pairs, the charge from VDD as
  INTEG between two rises of n0); the stage delay is the mean of tpHL and tpLH, not derived
  from the period. Every figure of the report must be within 1 % of it (measured on the 26
  rings at both corners: 0.44 % at most, a kit ring's energy; the delays within 0.29 %). The report's ratios must be its own
  figures' quotients, and each fit row a least-squares fit of the table's own delays.

## Kit comparison

`rings/kit.py` builds the same bench from sg13g2_stdcell cells (read in place from the kit
GDS into build/ only), laid out by the same generator with the kit's row (9 tracks, no taps:
its cells carry their ties) and pin landings found on the kit pins' Metal1 (one kit pin,
nand4_1's A, is too small for a Via1 and gets a Metal1 patch that keeps M1.b). The input is
matched by stack position: the kit NOR has A nearest VDD, ours nearest the output.
