# CI times (written by the test run that .ci/run starts; do not edit)

Whole run: 119.0 min wall on 2 CPUs, 348 test functions (1241 runs with their parameters). A session fixture (the rebuilt library, its extraction, the rings) is timed with the first test that needs it.

| stage (test file) | test functions | not passed | minutes |
|---|---|---|---|
| tests/test_liberty.py | 17 | 0 | 35.7 |
| tests/test_chip.py | 20 | 0 | 25.2 |
| tests/test_ring_report.py | 20 | 0 | 16.6 |
| tests/test_bigblock.py | 18 | 0 | 6.9 |
| tests/test_drc.py | 9 | 0 | 6.9 |
| tests/test_rings.py | 15 | 0 | 4.7 |
| tests/test_block.py | 19 | 0 | 4.4 |
| tests/test_flop_constraints.py | 12 | 0 | 3.8 |
| tests/test_liberty_states.py | 17 | 0 | 3.5 |
| tests/test_flipflop.py | 5 | 0 | 2.9 |
| tests/test_pin_charge.py | 7 | 0 | 2.7 |
| tests/test_lvs.py | 14 | 0 | 2.1 |
| tests/test_extraction.py | 16 | 0 | 1.0 |
| tests/test_unmet.py | 17 | 0 | 0.8 |
| tests/test_leakage_check.py | 11 | 0 | 0.6 |
| tests/test_platform.py | 6 | 0 | 0.3 |
| tests/test_flop_hold.py | 8 | 0 | 0.3 |
| tests/test_rc_repeat.py | 3 | 0 | 0.1 |
| tests/test_tools.py | 10 | 0 | 0.1 |
| tests/test_flop_audit.py | 8 | 0 | 0.1 |
| tests/test_template.py | 4 | 0 | 0.1 |
| tests/test_lef.py | 9 | 0 | 0.1 |
| tests/test_runs.py | 8 | 0 | 0.0 |
| tests/test_pin_access.py | 13 | 0 | 0.0 |
| tests/test_xor.py | 2 | 0 | 0.0 |
| tests/test_views.py | 3 | 0 | 0.0 |
| tests/test_spec.py | 19 | 0 | 0.0 |
| tests/test_rules.py | 4 | 0 | 0.0 |
| tests/test_kit_runs.py | 3 | 0 | 0.0 |
| tests/test_positions.py | 13 | 0 | 0.0 |
| tests/test_build.py | 2 | 0 | 0.0 |
| tests/test_liberty_read.py | 9 | 0 | 0.0 |
| tests/test_netlist.py | 7 | 0 | 0.0 |

| CI item | test functions | passed | minutes |
|---|---|---|---|
| 1. Rebuild every cell from source | 17 | 17 | 0.1 |
| 2. Kit run_drc.py --no_density: 0 on each cell between taps and on an abutment array | 8 | 8 | 4.9 |
| 3. LVS against a schematic not derived from the layout | 3 | 3 | 0.7 |
| 4. ngspice on Magic-extracted netlists matches the Verilog model at typ and slow (DC test for cells without logic) | 17 | 17 | 1.1 |
| 5. OpenSTA reads the Liberty; OpenROAD places and routes a block of every cell; its merged GDS passes DRC and LVS | 52 | 52 | 11.3 |
| 6. Committed LEF and Liberty equal the regenerated ones; one arc a cell re-simulates within 10 % | 10 | 10 | 42.8 |
| 7. A KLayout XOR of Activ, GatPoly and Metal1 finds no cell equal to a kit cell | 2 | 2 | 0.0 |
| 8. Damaged copies are caught: spacing below rule, a node's only contact removed, two inputs of an asymmetric cell swapped, an inner node cut, a LEF pin moved off its shape, a Liberty delay halved | 9 | 9 | 3.5 |
