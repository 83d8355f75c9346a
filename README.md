# clusterring

A static CMOS cell library and test chip for the IHP SG13G2 130 nm open process: our own
row template, every cell generated from its Boolean function and drawn with gdstk from the
kit's rule values, checked with the kit's own DRC and LVS.

## Set-up and tests (two commands)

```sh
make        # creates .venv (pinned: requirements.txt), builds every cell -> build/gds/clusterring.gds, views/, reports/cells.md
make test   # the test suite (pytest); .ci/run runs exactly this
```

Needs, as on this machine kind: `python3.11`, `$PDK_ROOT` holding `ihp-sg13g2`,
`$PYTHON_EXE` (the EDA python with klayout, for the kit's run_drc.py / run_lvs.py),
`ngspice` and `iverilog` on PATH.

Other targets: `make drc` / `make lvs` (one kit run over all cells, summary per cell),
`make sizing` (the unit-inverter bench, reports/unit_inverter.md), `make clean`.

## Layout of the code (data flows one way)

| stage | where | what |
|---|---|---|
| rules and template | `clusterring/tech/` | `rules.py`: SG13G2 rule values by the deck's names, layers; `template.py`: the 19-track row (docs/template.md) |
| catalogue | `clusterring/catalog.py` | every cell as a Boolean function (`Y = !(A & B)`), drives, ties, tap, fill |
| netlist | `clusterring/netlist/` | expression -> series-parallel tree -> pull-down, dual pull-up, W = l x Wunit; CDL and Verilog |
| layout | `clusterring/layout/` | placement (shared gate columns, Euler order) -> devices (Activ, GatPoly, contacts) -> router (Metal1, rule-checked pieces, negotiated congestion) -> gdstk |
| verification | `clusterring/verify/` | gallery and abutment array, the kit's run_drc.py / run_lvs.py, reading .lyrdb/.lvsdb, damaged copies |
| characterisation | `clusterring/characterise/` | ngspice benches with the kit's models |

Generated files go to `build/` (ignored). Committed views: `views/clusterring.cdl`,
`views/clusterring.v` (tests check they equal what the generator writes).

## Cells

Inverters and buffers (drives 1, 2, 4), NAND2/3/4 and NOR2/3/4 (drives 1, 2), a21oi,
a22oi, a211oi, o21ai, o22ai, o211ai, the worked gate a21oai (Y = !((A + B.C).D)), tiehi,
tielo, tap, fill 1/2/4: `clusterring/catalog.py`; sizes and kit comparison in
`reports/cells.md`; how they are drawn in `docs/layout.md`.

## Checks

- DRC: one `run_drc.py --no_density` run (extra rules on) over a gallery with every cell
  alone between two taps and an abutment array where every cell stands beside every cell
  on both sides, in normal, flipped (MX) and mirrored rows. Zero markers is the pass.
- LVS: one `run_lvs.py --run_mode=deep` run over a row of every cell between taps, against
  the generated schematic (never extracted from layout). The logic cells have no ties of
  their own, so the schematic gives them NWell and substrate pins that the row ties to the
  rails through the taps (a tap without its tie fails). The cells' pin labels are lifted to
  the top so the deck's top-port check holds every pin to its name. The verdict is read from
  the .lvsdb: every circuit's status and every logged mismatch (run_lvs.py exits 0 on a
  mismatch).
- Damaged copies that must fail: a Metal1 gap cut below M1.b (DRC), a node's only contact
  removed (LVS), A1 and B1 of cr_a21oi_1 swapped (LVS), the inner series node of
  cr_nand4_1 cut (LVS), input and output of a buffer swapped (LVS), a tap without its NWell
  tie (LVS).
- No cell is a kit cell: a KLayout XOR of Activ, GatPoly and Metal1 of each of our cells
  against every cell of the kit's sg13g2_stdcell GDS (read in place), as drawn and mirrored,
  is never empty.
- Every signal pin has Metal1 landings under two Metal2 tracks.
