# clusterring

A static CMOS cell library and test chip for the IHP SG13G2 130 nm open process: our own
row template, every cell generated from its Boolean function and drawn with gdstk from the
kit's rule values, checked with the kit's own DRC and LVS.

## Set-up and tests (two commands)

```sh
make        # creates .venv (pinned: requirements.txt), builds every cell -> build/gds/clusterring.gds,
            # extracts them with Magic and writes views/ (CDL, Verilog, LEF, Liberty typ + slow), the
            # SDC files from the spec, reports/ (cells, the flip-flop audit) and reports/unmet.md
make test   # the test suite (pytest); .ci/run runs exactly this
```

Needs, as on this machine kind: `python3.11`, `$PDK_ROOT` holding `ihp-sg13g2`,
`$PYTHON_EXE` (the EDA python with klayout, for the kit's run_drc.py / run_lvs.py), `$FLOW_HOME`
(OpenROAD-flow-scripts) and on PATH ngspice, Magic, KLayout, OpenROAD, OpenSTA, Yosys, Icarus
Verilog and setarch (util-linux: each ring's Magic run with address randomisation off). Every target that runs one of them first runs `make tools`
(`clusterring/tech/tools.py`): each tool's version against the oldest accepted and the tested
one, the kit, `$PDK` (the Makefile sets `PDK=ihp-sg13g2`; any other kit name stops the run) and
`$FLOW_HOME`; a missing or too old tool stops the run before anything is built or tested, named.
`.ci/run` (CI) first installs from Debian the packages of `.ci/debian-packages` that are
missing (`apt-get update` first), checks `python3.11`, then runs `make test`; it passes with
HOME pointing at an empty folder.

Every run gives the same files: each ngspice run has a folder of its own named by the run
(`characterise/spice.py`; never two runs in one, never the worker's name) and one thread;
every search, bisection and retry is bounded by a count; the router's seed (`OR_SEED`) is fixed
in both flow configs; GDS files carry a fixed date. Wall-clock limits only stop a hung tool
(far above its measured time) and fail saying so.

**CI time: the 60 minutes on 2 cores are not met, and we have found no way to meet them on the
machines this project now runs on without dropping a check.** What was measured:
- The clean-clone run of 6c1d7a5 (reports/ci_times.md of 8ad351d) took 121.0 min on 2 cores
  (taskset -c 0,1); a second one, of the same work (8ad351d, cloned on 2026-12-20), took 124.0
  min, its two cores busy 89 % of the time (the test process's CPU time and its children's: 222
  CPU-minutes). The work is CPU-bound and nearly all of it is the tools': ngspice, KLayout,
  OpenROAD, Magic. The clean-clone run of a6bc392 took 132.0 min; that of 6cd96ce
  (reports/ci_times.md) 119.0 min, 1241 passed.
- The same work took 56.4 min in the run of fabac3c (reports/ci_times.md of 5162ffd). Nothing that
  the Liberty, block, chip or DRC stages run changed between the two commits (comments and the
  ring report only), yet each stage took 2.2 times as long (the Liberty stage 16.4 -> 36.8 min, the
  chip 13.1 -> 28.7): the machines' speed per core differs by that much, whatever the other cores
  do. The landing CI reported 5605 s for 6c1d7a5 and 3599 s for 8ad351d, which added only two
  reports to it (2296 s for 5162ffd, the work of fabac3c, 37 test runs fewer).
- Where the time went in that run (pytest's --durations): characterising both Liberty corners
  anew 33.3 min (item 6), the kit's DRC of the whole chip 18.8 min (the kit's IO cells hold 2.9 M
  of its 3.5 M shapes; the extra deck alone ran 18 min on one core, the rule tables as long on
  the other), every ring at typ and slow 10.9 min, the big block's flow 6.6 min (with the library
  build), the Liberty's separate bench 5.0, the second ring bench and the kit's rings 6.3, the
  block's flow 4.3, the rings' DRC 3.5, the state bench 3.3, the chip's flow 3.4 and its three
  LVS runs 2.9.
- The two largest alone take 52 of the 60 minutes. To halve the run, CI would have to
  characterise one corner instead of two, leave the kit's IO cells out of the chip's DRC, or
  measure fewer rings: each drops a check, which the project does not do. The CI-time row
  stays in reports/unmet.md with its 60-minute goal.
- Cut without changing a result: the cell and ring router (`layout/router.py`) prices each piece
  once per net, keeps each grid point's moves and compares squared distances in integers: half
  its CPU time (cells 281 -> 141 CPU-s, a third of the rings 113 -> 60), the GDS of every cell and
  every ring byte for byte the same.

Other targets: `make cells` (cells, CDL, Verilog, LEF only, seconds), `make drc` / `make lvs`
(one kit run over all cells, summary per cell), `make rings` (every ring oscillator: DRC, LVS,
oscillating inside its Liberty band), `make report` (the ring measurement beside the kit's
rings, reports/ring_oscillators.md; not timed on this commit), `make sizing` (the
unit-inverter bench, reports/unit_inverter.md), `make clean`.

## Layout of the code (data flows one way)

| stage | where | what |
|---|---|---|
| rules, template, spec | `clusterring/tech/` | `rules.py`: SG13G2 rule values by the deck's names, layers; `template.py`: the 19-track row (docs/template.md); `pdk.py`: where the kit is; `spec.py`: corners, their RC set, SDC values, derates, limits; `goals.py`: the goal of every figure of reports/unmet.md |
| catalogue | `clusterring/catalog.py` | every cell as a Boolean function (`Y = !(A & B)`), drives, ties, tap, fill |
| netlist | `clusterring/netlist/` | expression -> series-parallel tree -> pull-down, dual pull-up, W = l x Wunit; CDL and Verilog |
| layout | `clusterring/layout/` | placement (shared gate columns, Euler order) -> devices (Activ, GatPoly, contacts) -> router (Metal1, rule-checked pieces, negotiated congestion) -> gdstk |
| verification | `clusterring/verify/` | gallery and abutment array, the kit's run_drc.py / run_lvs.py, reading .lyrdb/.lvsdb, damaged copies |
| extraction | `clusterring/extract/` | Magic (kit magicrc): devices, C, and R+C assembled from extresist's network and the C-only capacitances (`rc.py`: each capacitance once, one text per layout); one reader and writer (`subckt.py`); docs/extraction.md |
| views | `clusterring/views/` | LEF read back from the GDS; Liberty writer |
| characterisation | `clusterring/characterise/` | ngspice benches with the kit's models: unit inverter, function after extraction, NLDM tables, pin capacitance, leakage, the ring bench |
| rings | `clusterring/rings/` | spec (cell, input, fan-out, held values) -> block netlist -> layout (rows, taps, guard ring, Metal2/Metal3 router) -> flat R+C extraction and ngspice (`measure.py`) -> fit and report; `kit.py` builds the same rings from sg13g2_stdcell for the comparison (docs/rings.md) |
| flow | `clusterring/flow/`, `flow/` | our ORFS platform (`flow/platform`), the routed block `cr_readout` (`flow/design`), its sign-off |
| chip | `clusterring/chip/`, `flow/chip/` | rings as macros, floorplan and pads, the chip through ORFS, sign-off, the selected path in ngspice, docs/chip.md |
| unmet list | `clusterring/unmet.py` | every figure of `tech/goals.py` measured from the committed reports and views -> reports/unmet.md |

Generated files go to `build/` (ignored). Committed views: `views/clusterring.cdl`,
`views/clusterring.v`, `views/clusterring.lef`, `views/clusterring_typ_1p20V_25C.lib`,
`views/clusterring_slow_1p08V_125C.lib` (tests check they equal what the generator writes now).

## Characterisation: why our own

The well-kept characterisers were tried first. On this machine:
- **lctime** (librecell): PyPI refuses it (`lctime` and `librecell-lib`: 403), so it could
  not be tried.
- **CharLib** 1.0.0 (the only PyPI release): does not run as installed. It needs a PySpice
  fork that returns `.meas` results (stock PySpice 1.5 crashes, CharLib issue #26) and stops
  on ngspice's `Note:` lines; with a local patch it produced delay and transition tables, but
  no internal power, no leakage, no timing_sense, no rise/fall pin capacitance, upper-cased
  names, and took 407 s for one a21oi at one corner on one core (every side-input vector of
  every arc).

So `clusterring/characterise/nldm.py` is ours: per cell and slew, one ngspice deck holds an
instance per arc and load, each on its own supply (for its energy); delays at 50 %,
transitions 20-80 %, input edges raised-cosine with the table's 20-80 % slew; windows and
time steps are sized from the slowest row. An input that alone sets the output in more than
one state of the other inputs (B1 of a21oi with A1 A2 = 00, 01 or 10: 16 inputs of the
complex gates, 50 states) is characterised in each of them (`characterise/arcs.py`): the
Liberty holds one arc per state, with its `when`, and beside them a default arc without
`when` whose delay and transition tables are, point by point, the largest of the states'.
A timer that takes the default whatever the other inputs hold gets the slowest state. Read
over every point of the committed delay tables, the default lies up to 64.9 % above the first
state (the only arc before) at slow (cr_a21oai_1 A cell_rise at 0.0186 ns, 0.001 pF) and up to
59.8 % at typ (cr_a21oai_1 A cell_rise at 0.0186 ns, 0.001 pF); tests/test_liberty_states.py
reads these figures and points here and recomputes them from the committed views.
OpenSTA (3.1.0, on PATH) reads every arc: on a two-state test library (a one-off run, not in
CI), `report_checks` took the largest of an input's arcs on a max path and the least on a min
path, so setup and hold each see their own extreme. Internal energy is written per state with
its `when` and no default; `report_power` on the same test library weighed the states by their
probabilities, normalised over the states written. Both corners of the whole library, the
flip-flop's bisections included, are regenerated in CI's Liberty stage (tests/test_liberty.py,
its independent bench and OpenSTA runs with it): 16.2 minutes on 2 cores in the run of 5a14b70,
with the separate benches of every entry type below; 17.0 in the run of 7a4082b,
with every sensitising state characterised (the state gate, tests/test_liberty_states.py, 1.4 more);
13.8 in the run of 03942ea
(17.1 in the run of 9e051c4, with the same Liberty work: runs on this machine vary that much),
10.9 in the run of fa3dd19, before the flip-flop's searches went to a 0.005 ns step and
32-segment edges; 39.7 in the clean-clone run of a6bc392, with the state arcs and those
searches (reports/ci_times.md gives the last run's). `make` as a whole (venv, cells,
extraction, Liberty, the flip-flop's toggle rate at three corners) has not been timed on this
commit, so no figure is given for it. Values are written with 4 significant digits. The Liberty is
characterised on the C-extracted netlists; the R+C netlists (each capacitance counted once,
one text per layout: docs/extraction.md) are used for the function checks, the ring
oscillators and the chip's selected path. Every MOS instance runs at `pre_layout=0` (the kit
models' layout switch: the extraction holds the layout parasitics; docs/extraction.md), and
every ngspice run refuses a deck that does not set it.

Every entry type the Liberty carries is compared in CI with a separate bench, written apart
from the characteriser (they share the ngspice runner and the bulk ties), at typ and slow,
on the C-extracted netlists:
- `clusterring/verify/liberty_check.py` (tests/test_liberty.py): one instance on its own
  supply, a behavioural raised-cosine input. Every logic cell's first input in its first
  state, and the flip-flop's clk->Q, clk->Q_N, clear and preset arcs, at two points: between
  the 3rd and 4th index values, and at the limits (the input's max_transition, the output's
  max_capacitance: the tables' far corner). cell_rise and cell_fall, the 20-80 % transitions
  and, between index values, the internal energies (the supply's energy over the edge's
  window, less the load's C V^2 when the output rises; the flip-flop's Q energy and its
  clock's own, rising with D = Q and falling) must be within 10 % of the tables, an energy
  within 10 % plus what the cell's leakage draws over the bench's window. At the limits the
  energies of edges that move a load are not compared: the internal energy there is under 1 %
  of the load's C V^2, and the bench and the characteriser differ by up to 20 % of it at slow
  (inverters at 2.5 ns and 0.3 pF per drive; a one-off run of the same functions). Each arc's
  timing_sense must be the truth table's, each function the Verilog model's (the flip-flop's
  ff group its pin roles). Measured on the committed views (a one-off run of the same
  functions on the code of 5a14b70, 2 cores, 71 to 74 s a corner): delays within 0.7 %, transitions within 1.8 %, rise
  energies within 0.4 %; the falling-output energies lie within a femtojoule of zero, and
  the closest to its allowance is cr_nand2_2's at typ (-0.251 against -0.231 fJ, 85 % of it).
  Planted in copies of the committed views and judged on the same runs: each entry of
  cr_nand2_1 A->Y and of the flip-flop's CLK->Q just past its allowance on each side (that
  check alone fails) and just inside (passes); every table of cr_nand2_1's arc and eight of
  the flip-flop's times 2 and 0.5; cell_rise and cell_fall, the transitions and the energies
  swapped; the sense flipped; max_capacitance and max_transition doubled (past the tables:
  named) and halved (inside them the bench agrees, and the spec's limit names it,
  tests/test_spec.py); a function changed.
- The same bench runs every state of every input that has several (50 runs per corner, 34 s a
  corner on 2 cores; `tests/test_liberty_states.py`): each state's arc must be within 10 % of
  its own state in delays and transitions, its internal energy (the group whose `when` holds)
  within 10 % plus the leakage allowance, its timing_sense the truth table's; the default within
  10 % of the slowest state, delay by delay and transition by transition, and, at every point
  of its four tables, the largest of the states' arcs as written. Measured on the committed
  views (a one-off run of the same functions): delays -0.30 to +0.78 % off at typ and -0.28 to
  +0.29 % at slow, transitions -1.8 to -0.5 % and -1.4 to -0.1 %, rising-output energies -0.3 to
  +1.6 %, the falling-output energies at most 75 % of their allowance. Read over every point of
  the committed delay tables (not at the bench's point alone), the slowest state of one input
  takes up to 3.98 times the fastest's delay at typ (cr_a21oai_1 D cell_fall at 2.507 ns, 0.001 pF)
  and up to 1.87 times at slow (cr_a21oai_1 D cell_fall at 2.507 ns, 0.001 pF); the test reads these
  figures and points here and recomputes them from the committed views. The test plants, in copies of the committed
  views, one input's default left in its first state or set to its states' least, a state's arc
  or the default removed, a `when` for a state that does not sensitise, the arcs in the other
  order, one state's energy or transition table times 2 and 0.5, one state's sense flipped; a
  state's bench figure (each delay, transition and energy) 1.01 times its allowance off its
  table, and the default's delays and transitions 10.1 % off the slowest state, on each side
  (0.99 times and 9.9 % must pass); and a copy of the writer patched to write the least.
- Input pin capacitances: `clusterring/verify/pin_charge.py` (tests/test_pin_charge.py) drives
  each pin with a constant current and reads the charge from the time it takes rail to rail
  (C = I t / VDD, settled in pauses; its docstring), the other inputs as the characteriser
  holds them. Every input of every cell (71 pins a corner), but the antenna diode's, at typ and
  slow: rise_capacitance and fall_capacitance within 5 %, and `capacitance` within 5 % of the
  bench's mean. Measured on the committed views (a one-off run of the same functions, 74 s for
  both corners on 2 cores): Liberty over bench 0.965 to 1.023, the closest to the limit the
  inner pins of the NOR cells, whose Liberty fall is 3 to 3.5 % low at both corners. Planted:
  one pin's rise, fall or capacitance 5.5 % off the bench on each side (4.5 % passes), times 2
  and 0.5; an input pin added to the Liberty, or one written as an output. Not caught: a factor 2 on the antenna
  diode's pin (0.63 fF typ, 0.83 fF slow). The bench does not run on the kit's diode model
  (ngspice takes femtosecond steps and gives up once the pin is driven past 0 V); the
  characteriser takes that pin by AC for the same reason. Also not caught: rise and fall
  capacitance exchanged. No pin's two differ by more than 4.5 %, which the 5 % cannot see.
- Leakage: `clusterring/verify/leakage_check.py` (tests/test_leakage_check.py): each cell on its
  own supply, every state a DC operating point (the flip-flop with RESET_B high: clocked into
  its state in a transient, averaged over two quiet windows that must agree within 0.5 %);
  every `leakage_power` state, matched by its `when`, within 10 %, and cell_leakage_power within
  10 % of the bench's mean (262 entries a corner). Measured (a one-off run, 3 s a corner on 2 cores):
  every entry within 0.2 % but one flip-flop state (D=1 CLK=1 RESET_B=0 Q=0), 1.2 % low at typ and
  1.8 % at slow. Planted: one state 11 % off the bench on each side (9 % passes), times 2 and 0.5,
  two states exchanged, a state removed or added, cell_leakage_power doubled; for a logic cell
  and for the flip-flop. Every value is read in the unit the file declares (`leakage_power_unit`,
  as a timer scales it) and compared in pW, the bench's: the same numbers declared in nW, 10 pW or
  100 fW fail every entry by that factor; a unit that is missing or not a power unit stops the check.
- Units and thresholds: `clusterring/verify/liberty_units.py` (tests/test_liberty.py). Each unit
  the Liberty declares must be the one its benches measure in (time ns, capacitance pF, voltage V,
  leakage pW; internal energy is pF x V^2, pJ), its current and resistance units the kit
  Liberty's (it has no entry in either), its delay thresholds 50 %, its slew thresholds 20 and
  80 % (characterise/nldm.py: MID, LO, HI, what its decks measure at) and its slew derate 1; a unit
  attribute of any other name is a fault, each named by its attribute. Planted: each unit
  changed, each threshold 0.5 % off on each side, the derate 0.99 and 1.01, each left out, and
  the two patches of tests/fixtures/c-liberty-units (leakage declared in nW; slew thresholds 10
  and 90 %), each naming its attributes and nothing else.
- The flip-flop's constraint tables and pulse widths: `clusterring/verify/flop_audit.py`
  `entry_gate` (tests/test_flop_constraints.py), on the audit's bench by the characteriser's
  definitions, every entry at typ and slow (18 setup, 18 hold, 9 recovery, 9 removal, CLK high
  and low, RESET_B low): at the Liberty's value the criterion must hold (a good capture; removal:
  the clock edge ignored; the RESET_B pulse: Q cleared at CLK low and high), and at the value
  less 10 % of it, at least 2 ps, it must fail (the Liberty is not pessimistic by more than
  that). Setup, hold and the pulse widths pass on both sides at both corners (the Liberty 0 to
  1.14 ps above the bench's limit). Recovery and removal do not: 7 of 9 recovery entries at typ
  and 6 at slow fail at their value (the Liberty up to 5.4 ps optimistic), and 2 removal
  entries at each corner fail on one side (0.4 to 50 ps off the bench's limit). These are listed misses: the test holds
  exactly those faults, value by value, so a moved value, a changed side or another failing
  entry fails CI, and reports/unmet.md lists them. Planted at typ, one entry of each kind: just
  below the bench's limit, just more than the margin above it, times 2 and 0.5 (each named
  alone), just above the limit (passes); setup rise and fall exchanged; the RESET_B pulse set to
  the narrower CLK level's need. The smallest entry, 1.95 ps (typ setup fall, D 0.0186 ns, CLK
  0.174 ns), is caught at 0.5 by 0.2 ps; an entry well under 2 ps would not be.

## Cells

Inverters and buffers (drives 1, 2, 4), NAND2/3/4 and NOR2/3/4 (drives 1, 2), a21oi,
a22oi, a211oi, o21ai, o22ai, o211ai, the worked gate a21oai (Y = !((A + B.C).D)), the
flip-flop dfrbp_1 (positive edge, active-low asynchronous reset, transmission-gate
master-slave, below), tiehi, tielo, tap, fill 1/2/4, and the antenna diode cr_antenna (2 sites: an
n+ diffusion to the substrate, 0.75 x 0.75 um, under the kit's diode recognition layer, which the
kit's LVS extracts as its `dantenna`; LEF `CLASS CORE ANTENNACELL`): `clusterring/catalog.py`; sizes and kit comparison in
`reports/cells.md`; how they are drawn in `docs/layout.md`.

## The flip-flop cr_dfrbp_1

30 devices from `catalog.py`: two clock inverters (cb, c), an input inverter on D (the pin
sees one gate, not a latch node through a transmission gate), a master latch (transmission
gate open while CLK is low, inverter forward, NAND(., RESET_B) and a transmission gate open
while CLK is high as its feedback), a slave latch (transmission gate from the master open
while CLK is high, NAND(., RESET_B) forward, inverter and a transmission gate open while CLK
is low as its feedback), and separate output inverters for Q and Q_N, so a load on a pin
never touches a latch node. The reset NANDs sit where both latches clear at either clock
level. Static stages are sized W = l x Wunit like the logic cells; the transmission
gates at unit width (they only charge the next gate). Drawn by the same generator (14
columns: annealed order, Metal1 + Metal2 routing, docs/layout.md). Characterised by
`characterise/flipflop.py`: clk->Q and clear arcs as 7x7 tables, setup/hold of D and
recovery/removal of RESET_B as 3x3 tables, minimum pulse widths, all by bisection on the
C-extracted netlist; its highest toggle rate per corner is in `reports/cells.md`. Setup and
hold share one criterion: the clock edge captures a change of Q with a clk->Q at most 1.10 x
that of an undisturbed capture (hold: the flop holds the opposite value, D reaches the value
to capture long before the edge and goes back after it, at the hold). CI re-simulates every
point of both hold tables at typ and slow at the committed Liberty's value, on the audit's
bench (below), and fails when one is not such a capture; it plants one point just below its
true hold, and one at a value where the wrong value is captured, and each must be named alone
(`tests/test_flop_hold.py`). It also runs the hold case of `tests/fixtures/c-flop-hold` on a
bench of its own (linear ramps) at both edges.

Not mended: the removal_rising table of RESET_B is not a measurement to trust. Its criterion
(after the clock edge Q and Q_N stay within 10 % of their rails) sits on a dip that Q_N takes at
every clock edge while the flop is in reset. On the C-extracted cell at slow (RESET_B and CLK
0.0186 ns, 0.005 ns step, 12-segment edges: one deck of `flipflop.run_probes` with eleven
releases, a one-off script not kept), Q_N fell to 0.95 to 0.97 V of 1.08 V (the limit is
0.972 V) for releases 0.21 to 0.28 ns after the edge, and passed at 0.20 ns: pass and fail are
not monotonic in the release time, so the bisection's answer depends on the time step and on
the other points sharing its deck (the same point and settings: 201 ps searched in the deck of
the whole chain, 260 ps alone). When the search went from a 0.02 ns step and 12-segment
edges to 0.005 ns and 32 (the Liberty of fa5f5c1 against that of d3962f9) the table moved by
-59.6 to +18.6 ps at slow and +1.0 to +54.7 ps at typ. The separate bench of
`tests/test_flop_constraints.py` (the Liberty's checks, above) fails 2 removal entries at each corner.

Not mended either: the recovery_rising table of RESET_B is optimistic. The characteriser's search
decks run the points one after another through one instance, each after another point's history;
the separate bench starts each probe in reset from the settled state, from which the flop needs
up to 5.4 ps more, and 7 of 9 entries at typ (6 at slow) fail at their value (the
characteriser's own deck run with a single point fails at typ too). Both are listed misses in
`reports/unmet.md`.

## Checks

- DRC: the kit's `run_drc.py --no_density` (extra rules on) over a gallery with every cell
  alone between two taps and an abutment array where every cell stands beside every cell
  on both sides, in normal, flipped (MX) and mirrored rows. Zero markers is the pass.
  Every kit DRC run here (`verify/drc.py`) gives the deck no worker threads
  (`--density_thr=0`): with threads KLayout 0.30.8 crashes now and then inside the decks (a
  race, KLayout issues 826 and 1907; it stopped the gallery in one CI run and the chip twice in
  a row) and gained little (the whole chip, as the message of commit aa1c3b8 records: 16 minutes on one
  thread, 13 to 16 on six; those runs were not kept).
  run_drc.py's own `--mp` runs the rule tables as separate KLayout processes but, when one of
  them dies, logs it, leaves it out of the merged report and exits 0 on the rest: a crashed
  table read as clean. So every DRC here calls run_drc.py once per rule table of the main deck
  (`--table=<name> --mp=1`, the table list as run_drc.py makes it from the kit's deck folders;
  a test compares the two) and once for the extra deck (pin and forbidden, which have no
  switch, run in that call's main deck), as many calls at a time as the process has CPUs, each
  in a folder of its own. Each call is judged by its own report and logs: a KLayout that dies
  with signal 11 is run again (three tries); a call without its own report, an unreadable
  report, a deck log without the deck's last line, an error that run_drc.py logs and steps
  over, or an exit code that disagrees with the report is no verdict, and the whole DRC fails
  naming the table. Tests plant each of these in one deck while every other passes (a
  stand-in `klayout` first on PATH: tests/cases/drc_standin, and the crash case of
  tests/fixtures/c-drc-table-crash), and a metal1 table that crashes once is run again by the
  real KLayout and finds M1.b in a damaged inverter.
- LVS: one `run_lvs.py --run_mode=deep` run over a row of every cell between taps, against
  the generated schematic (never extracted from layout). The logic cells have no ties of
  their own, so the schematic gives them NWell and substrate pins that the row ties to the
  rails through the taps (a tap without its tie fails). The cells' pin labels are lifted to
  the top so the deck's top-port check holds every pin to its name. The verdict is read from
  the .lvsdb: every circuit's status, every instance of the row that does not pair, and every
  logged mismatch (run_lvs.py exits 0 on a mismatch). A cell is named by its own circuit, by
  its pins lifted to the row, or by its instance in the row; when a cell's own circuit fails,
  the deck does not compare the row, and the other cells are reported undecided, never passed.
- LVS tolerance: the deck sets no tolerance of its own for MOS devices, so KLayout's device
  compare holds W and L to a relative 1e-6 (`clusterring/verify/lvs.py` MOS_TOLERANCE; a test
  reads it back from KLayout's comparer). A schematic device moved 1.1 times that up or down
  (W of cr_inv_1's MN0 and of cr_nand4_1's MP2, L of cr_a21oi_1's MN2 and of cr_buf_1's MP1)
  fails LVS naming that cell alone; the same four moved 0.9 times it match.
- Damaged copies that must fail: a Metal1 gap cut below M1.b (DRC), a node's only contact
  removed (LVS), A1 and B1 of cr_a21oi_1 swapped (LVS), the inner series node of
  cr_nand4_1 cut (LVS), input and output of a buffer swapped (LVS), a tap without its NWell
  tie (LVS), two ports exchanged on a cell's .SUBCKT line of the schematic (A1 and B1 of
  cr_a21oi_1, A and Y of cr_nand4_1, A and VSS of cr_buf_1; LVS names that cell alone).
- No cell is a kit cell: a KLayout XOR of Activ, GatPoly and Metal1 of each of our cells
  against every cell of the kit's sg13g2_stdcell GDS (read in place), as drawn and mirrored,
  is never empty.
- Every signal pin has Metal1 landings under two Metal2 tracks.
- Function after extraction: every cell's Magic R+C netlist in ngspice, every input vector,
  at typical (mos_tt, 1.2 V, 25 C) and slow (mos_ss, 1.08 V, 125 C), against the truth
  tables of views/clusterring.v (iverilog); an output reads 0 below 0.1 and 1 above 0.9 of
  VDD, between is a fault (the spec's GateLimits; one output of one vector of cr_a21oi_1 and of
  cr_nor4_1, and one sample of the flip-flop's Q and Q_N, planted at 0.89 / 0.11 VDD is named
  alone, at 0.91 / 0.09 VDD passes, at typ and slow); a transient
  shows every output switching through every input; ties at their rail; fill and tap draw no
  supply current. Benches tie the substrate and NWell and refuse a netlist with any other bulk.
- R+C against C-only per net (docs/extraction.md): every cell's and every ring's simulated
  R+C netlist holds each net's C-only capacitance to the substrate and to each other net within
  1 %; planted cases on one net (its coupling doubled, its ground or one coupling pair 1.1 % off)
  fail while every other net passes, 0.9 % passes; five extractions of the library in fresh
  folders give the same netlists byte for byte, and so do five of every ring (each ring in its
  own Magic process; `make report`), eight of them again in CI; a deck with a MOS instance without its
  `pre_layout` switch, or with the other kind's value, is refused. `make report` writes the
  figures to reports/extraction.md.
- LEF against GDS (sizes, every pin rectangle on its labelled Metal1, every signal pin's
  ANTENNAGATEAREA / ANTENNADIFFAREA as the GDS gives it: `clusterring/views/antenna.py`, the
  inverter's against figures worked out in the test from the template's widths and the kit's
  contact rules, every input's against the schematic's W x L); a pin moved off its
  shape, a planted or a missing antenna figure are caught.
- Rings (docs/rings.md): the set (every cell, input and fan-out), every stage held through
  tie cells so it passes the edge (checked against the Verilog model), one kit DRC and one
  kit LVS run over all 106 rings, every ring's flat R+C netlist oscillating at typ and slow
  within 0.9-1.6 x the period its cells' Liberty predicts and its node swinging below 0.1 and
  above 0.9 of VDD (the spec's GateLimits; one ring's period planted 0.1 % past either end of
  the band, or its swing 0.1 % short of either share, is named alone, and 0.1 % inside passes,
  on two rings at typ and slow), a ring tied to the wrong values
  caught, a kit counterpart in the same stack position for every ring, the least-squares
  fit in both its forms (Delay = a1·FI + a2·FI² + a3·FO, the specification's, and the same
  plus a constant c) on delays made from known coefficients, with and without a constant.
- The ring report against this run and a second bench (`tests/test_ring_report.py`,
  docs/rings.md): CI measures every ring at typ and slow as `make report` does (the band
  check is that run), and each of our figures in reports/ring_oscillators.md (f, tpHL, tpLH,
  stage delay, energy) must be this run's to its printed digits, every ring listed; the kit
  rings beside one ring per cell family and fan-out (13 rings, `verify/ring_recheck.py`
  SUBSET) are rebuilt and measured the same way, and their figures and the ratios compared
  likewise; the fit rows (each form, corner, family and input class) must be the fit of
  this run's delays. A second bench
  (`clusterring/verify/ring_recheck.py`: the enable stepped from rest, every time an ngspice
  `meas`, the stage delay the mean of tpHL and tpLH rather than derived from the period)
  re-measures those 13 rings and their kit rings at both corners: every figure of the report
  within 1 %. Each ratio must be its row's quotient, each fit row a least-squares fit of the
  table's own delays in the form the row names (the second fit recovers known coefficients
  in both forms). Planted and caught: one figure of one ring 0.6 of its last printed
  digit off this run's (0.4 passes), 1.01 % off the second bench on either side (0.99 %
  passes), a factor 2, tpHL and tpLH exchanged, a ratio or a fit figure just past its
  rounding (in either form), a fit row naming the other form or a form not known, a report
  without a section, column or cell, and two patches to a copy of the report's bench (the
  stage delay halved, the edges exchanged) read on this run's own waveform.
- Liberty regenerated equals committed; OpenSTA reads both corners and times
  a chain through every logic cell; every entry type against a separate bench (the Liberty
  paragraphs above), a halved delay among the damaged copies it catches.

## The routed block (`make block`)

After `make`, `make block` runs `python -m clusterring.flow` (not timed on this commit; CI runs it, with its
sign-off and damaged copies, in tests/test_block.py, whose time reports/ci_times.md gives):
- platform: `build/flow/platform/` from the committed `flow/platform/` (config.mk, tapcell,
  PDN, tracks) plus our LEF, Liberty typ and slow, GDS and tapless CDL, the kit's tech LEF, and
  the KLayout tech, layer map and RC values of `$FLOW_HOME/platforms/ihp-sg13g2`. Only `cr_*`
  cells: `cr_tap` as welltap and row end cap (`tapcell -distance 18`), `cr_fill_*` fillers,
  `cr_tiehi/lo` ties, `cr_buf_*` for buffering and CTS, `cr_antenna` for the routers' antenna
  repair (found by its LEF class, against the kit's antenna rules in the tech LEF). PDN: Metal1
  rails, Metal4 straps, Metal4/5 ring. The platform's defaults (TAP_DISTANCE, CORE_MARGIN in
  whole rows and sites around the core ring, PLACE_DENSITY, FILL_CONFIG: our density-fill rules
  `flow/platform/fill.json` for USE_FILL=1) leave a design's config.mk only the design's own
  variables; `tests/test_platform.py` floorplans a design that names only itself. With
  USE_FILL=1, cr_readout took 3,490 filler squares on Metal1..TopMetal2, the kit's DRC
  (`--no_density`) stayed at 0 markers, and its density check put every metal layer inside its
  bounds (Metal1 40 %, Metal2 39 %, Metal3 48 %, Metal4 54 %, Metal5 55 %, TopMetal1/2 58 %);
  Activ and GatPoly stay below theirs (front-end fill is a tape-out step, not the router's).
- antennas: the LEF's antenna areas against the kit's rules of the tech LEF. On cr_readout
  OpenROAD's `check_antennas` gives 186 of its 207 nets area ratios (without the areas it gave
  none of 208) and finds no violation, so the routers' repair inserts no diode; `keep_antenna`
  is instanced in the block's Verilog on the reset net. With the ratios tightened to 1 % the repair finds
  `cr_antenna` by its class and inserts diodes (`tests/test_block.py`).
- block `flow/design/cr_readout.v`: ring-select decoder, output mux clocking a divider chain of
  `cr_dfrbp_1` (4-stage ripple prescaler, then an 8-bit counter), and one instance by name
  `keep_*` of every library cell. ORFS (NUM_CORES = available cores, at most 4) writes
  to `build/flow/orfs/`.
- sign-off (`build/flow/signoff/`): router violations, the kit's `run_drc.py --no_density`
  (0 markers), the kit's `run_lvs.py` against OpenROAD's `write_cdl -include_fillers` with each
  logic cell's NW/SUB pins on VDD/VSS (tied through `cr_tap`), every catalogue cell placed and
  no other cell in the GDS, every transistor within 20 um of a tie (LU.a/LU.b), antennas
  (`check_antennas` with every net's ratios: nets checked, no violation), OpenSTA at
  every corner of the spec with a Liberty (typ and slow), each with its own SDC (flow/sdc.py:
  the clock of the fastest ring at that corner), Liberty and RC set: both slacks not negative,
  no warnings.

`tests/test_block.py` runs the same, simulates the RTL and the routed netlist, and checks that
LVS rejects damaged copies (taps without ties, an open wire, an NWell off VDD).

## The big block (`make bigblock`)

`make bigblock` runs `python -m clusterring.flow.bigblock`: a design of our own,
`flow/bigblock/cr_engine.v`, through the whole flow on our platform and on the kit's, with the
figures in `reports/bigblock.md` (written by the code) and four rows of `reports/unmet.md`.
- cr_engine: a word-serial vector engine. Two vectors of 16 x 32-bit words circulate, one
  element a clock, through a two-stage datapath: a 32-bit adder (add, subtract, add a scalar
  or a tap element), an 8 x 8 multiplier with a 32-bit accumulator, a 32-bit barrel rotator,
  xor, and an operand tap multiplexer over four ring positions. Host port: bytes in and out
  with a ready handshake (21 pins). About 5,000 cells after synthesis, a quarter of them
  `cr_dfrbp_1` (every register with the asynchronous reset): spec `BIGBLOCK` asks at least
  4,000 and 20 %. Storage circulates instead of holding: with no enable flip-flop and no clock
  gate in the library, a held register costs a multiplexer per bit.
- our platform: its own copy in `build/flow/bigblock/platform/` (so it never shares
  `build/flow/platform/` with `make block` or `make chip`), ORFS in `build/flow/bigblock/orfs/`,
  then the sign-off of `clusterring/flow/signoff.py` (the kit's DRC `--no_density` and LVS of
  the merged GDS, our masters only, taps within reach, the router's count; no STA there: this
  design's timing is the flow's own at typ).
- the kit's ORFS platform: `flow/bigblock_kit/config.mk`, the same RTL and SDC
  (`flow/bigblock/constraint.sdc`, written from the spec: a relaxed clock), the same core
  utilisation and placement density, in `build/flow/bigblock/kit/`.
- the report compares cells, area, core and die, the global route (overflow, antenna), the
  detailed router's count, the best closing period (the period minus the worst setup slack at
  typ, from that one run) and the stage times.

`tests/test_bigblock.py` runs the flow on our platform up to global routing (synthesis,
floorplan, placement, clock tree, global route), checks the synthesised netlist against the
spec's minimums, every placed cell ours, 0 overflow, and runs the RTL and the synthesised
netlist through a directed bench (`tests/cases/cr_engine_tb.v`) against a model of the
engine written from its header (`tests/cases/engine_model.py`).

## The test chip (`make chip`)

`make chip` runs `python -m clusterring.chip` (its wall time is the last line of
reports/chip.md: 11.6 min on 3 cores with `make report` and `make bigblock` running on the 5
others, the whole-chip DRC 490 s of it, in the run of 4be446f; the run of 8c3c1d6, alone on the
machine: 11.5 min and 482 s); `docs/chip.md` is the user's sheet: pin-out, ring addresses, divide ratio,
pad frequency to stage delay; `reports/chip.md` the measured figures):
- every ring of `docs/rings.md` as a hard macro (`clusterring/chip/macros.py`: LEF read back
  from the rings' GDS, EN/OUT on Metal3 at the left edge, VDD/VSS as Metal4 straps of the
  ring's power column; Liberty without arcs but OUT's max_capacitance from the read-out
  buffer's table, so the flow buffers a long output wire);
- the floorplan (`clusterring/chip/design.py`): ring macros on shelves of three rows with a
  standard-cell channel row between shelves, the read-out logic below them; 15 pads of the
  kit's `sg13g2_io` (9 in, 2 out, 4 supply) placed by `flow/chip/pad.tcl`, corners, IO fillers,
  our own bond pad (`clusterring/chip/bondpad.py`: no TopVia2 under the opening, a 12 um metal
  exit), the kit's seal ring (`sealring.py`) merged by the flow;
- read-out: address decoder (one ring enabled), output mux, `keep_clkbuf` and an 8-stage
  ripple divider of `cr_dfrbp_1`: `div_PAD` = ring / 256 (IOPadOut4mA), `tap_PAD` = ring / 16
  (IOPadOut16mA);
- ORFS with `flow/chip/config.mk` and `flow/chip/pdn.tcl` (TopMetal core ring to the pads,
  Metal5 straps that cross every ring's Metal4 straps) into `build/chip/orfs/`;
- sign-off (`build/chip/signoff/`): the kit's `run_drc.py --no_density` over the whole chip,
  `run_drc.py --density_only` reported (density fill is a tape-out step), the kit's
  `run_lvs.py` against OpenROAD's netlist, OpenSTA at typ and slow (each corner's clock, our,
  the pads' and the rings' Liberty of that corner; a negative slack fails);
- the selected path (`clusterring/chip/path_sim.py`): the fastest ring at the fast corner,
  addressed in the routed netlist (a three-valued evaluation with our truth tables finds the
  cells its edge reaches and the values of their other inputs), simulated in ngspice from
  Magic R+C netlists of the ring and of every cell on the path, each net loaded with its
  OpenRCX wire capacitance and the inputs left out; the divider's stages must run at the
  ring's /2, /4, /8, /16;
- a picture rendered with KLayout: `build/chip/cr_chip.png`.

LVS of the pads: the kit's LVS deck does not pass the kit's own IO cells (a lone
`sg13g2_IOPadIn` against `libs.ref/sg13g2_io/cdl` stops at its `$[res_rppd]` resistors, and with
the SPICE netlist its diodes and protection resistor do not match), so the IO cells are black
boxes: each signal pad is a wire from its bond pad (which carries the port's name) to its
core pin, the supply pads, fillers and corners are left out (`clusterring/chip/lvs_abstract.py`).
Every transistor of ours, the rings and the routing is compared.

What CI runs of the chip (`tests/test_chip.py`): the flow, the contents (every ring once,
only our cells, our bond pad and the kit's IO cells, router clean, seal ring merged), the
kit's DRC of the whole chip (0 markers; the maximal deck on the IO cells is most of it;
reports/ci_times.md gives the chip stage's time), LVS (match; two rings exchanged and two address pads' nets
exchanged both caught), every address running its ring alone to the divider, the
selected-path simulation at the fast corner, the floorplan, and `docs/chip.md` current. Each
output pad of the routed netlist (6_final.v) must carry the ratio the sheet states
(`signoff.pad_ratios`: from the pad's c2p back through buffers and inverters, each
flip-flop on the way a divide-by-2 stage with its D on its own Q_N, halving what its CLK
carries, up to the ring select; `docs.sheet_ratios` reads the sheet's Operation section and
its formulas): div_PAD the ring / 256 and tap_PAD / 16. Planted: the two netlists of
tests/fixtures/c-chip-pad-ratio (the tap from the fourth stage passes, from the third names
tap_PAD), a pad moved a stage either way (named alone), a stage whose D is not its Q_N, two
drivers on a net, a master of no known kind, and a sheet without its ratios or whose formulas
disagree with them.
`reports/chip.md` is written from CI's own run (contents, LVS, DRC, the density report, STA at
typ and slow, the selected path) and must equal the committed report line by line, every
figure to its printed digits; only wall times (figures in s or min) are not compared
(`clusterring/verify/figures.py`). The flow gives the same routed DEF with 2 and with 4
threads, so CI's 2 cores build the chip `make chip` built. The density report is a tape-out
fill step, reported and compared, not a verdict.

## The spec: corners, RC, SDC, derates, limits (`clusterring/tech/spec.py`)

One module holds every value that more than one file carries:
- corners: typ (mos_tt, 1.20 V, 25 C), slow (mos_ss, 1.08 V, 125 C), fast (mos_ff, 1.32 V,
  -40 C): the kit's three 1.2 V corners (its Liberty has three more, for 1.5 V cores). Our
  Liberty, the kit's and the IO cells' file names follow from each. `make` characterises typ
  and slow (`LIBERTY_CORNERS`); the fast corner has no Liberty yet (a row of reports/unmet.md).
- RC: the kit (through ORFS's ihp-sg13g2 platform) gives one OpenRCX rule set,
  `rcx_patterns.rules`, and one `setRC.tcl`: typical interconnect. Every corner is paired with
  it explicitly, and each corner's STA reads the SPEF extracted with it.
- SDC: the ring clock of the block and the chip at each corner is the period of the fastest
  ring there, rounded down to 10 ps (typ 1.645 GHz -> 0.60 ns, slow 1.030 GHz -> 0.97 ns,
  fast 2.499 GHz -> 0.40 ns; the figures come from reports/ring_oscillators.md and
  reports/chip.md and a test reads them back there); the divider's generated clocks, I/O
  delays (0.2 of the prescaled period in the block), input transition 0.1 ns, load 10 fF.
  `flow/sdc.py` writes `flow/design/constraint.sdc` and `flow/chip/constraint.sdc` (at typ,
  the corner ORFS optimises at; `make sdc`) and one per corner for sign-off.
- derates: `set_timing_derate -early 0.95 -late 1.05` on cells and nets (no kit figure; they
  differ from 1 so an exchange is visible).
- limits: max_transition 2.5074 ns (the top of the slew index), max_capacitance 0.3 pF per
  unit of drive (the top of the load index), max_fanout 32; in the Liberty and the SDC. The
  kit's 8 made the chip's flow buffer 14 more nets and then stop on a flip-flop's CLK access
  (DRT-0206: cr_dfrbp_1's pin access, issue 16); 16 made it buffer the block's addr[1], which
  ends on a dont_touch keep_ cell (RSZ-3006).

`tests/test_spec.py` reads back every SDC (committed, per corner, the library's OpenSTA
check), every STA script (the Liberty files and SPEF each corner loads), the Liberty limits,
the corner-RC pairs of the platform and the chip's config, and the fastest-ring figures; a
damaged copy of each (a period one step off, early and late derates exchanged, a limit
changed, a corner given another corner's Liberty, another SPEF) must fail.

## Figures not yet met (`reports/unmet.md`)

`clusterring/tech/goals.py` gives every figure its goal; `python -m clusterring.unmet`
(`make unmet`; `make`, `make chip` and `make report` end with it) measures each from the
committed reports and views, the catalogue, the chip's netlist generator and the kit's
Liberty, and writes every figure that misses its goal as a row: area, figure, goal, measured
value, where, issue. Every row is computed, none written in; a row leaves only when its figure meets
its goal. Phase 2 counts what the chip holds (flip-flops in shift-register chains of at least
64; rings for every switching set and held state of the drive-1 multi-input cells).

CI (`tests/test_unmet.py`) fails when the committed list is not the one regenerated from the
committed inputs, and at the end of every run prints the list again with the run's own time
(reports/ci_times.md as the run wrote it: the CI-time row counts only a run on 2 cores).

The flip-flop rows come from `reports/flipflop_audit.md` (`make audit`,
`clusterring/verify/flop_audit.py`): a separate bench on the C-extracted flip-flop, hold
checked by a good capture (the value, clk->Q at most 1.10 x that with D quiet) at the
Liberty's value and by its own bisection, both capture directions of the clock pulse widths, the
energy of a whole toggle cycle and RESET_B's charge while it clears a flop.
