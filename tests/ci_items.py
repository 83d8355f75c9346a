"""The user's CI list (issue 9), item by item, and the tests that carry each one.

conftest.py prints, at the end of every run, each item by name with the tests that ran for
it, their outcome and their time, and fails the run when an item had no test or a failing
one. With CR_CI_TIMES=<file> (set by .ci/run) it also writes the per-stage times there.
A test file name is the stage; a test id pattern (fnmatch, on the node id without its
parameters) names the tests of an item.
"""
ITEMS = {
    1: ("Rebuild every cell from source",
        ["tests/test_build.py::*", "tests/test_netlist.py::*", "tests/test_template.py::*",
         "tests/test_rules.py::*"]),
    2: ("Kit run_drc.py --no_density: 0 on each cell between taps and on an abutment array",
        ["tests/test_drc.py::test_library_drc_clean", "tests/test_drc.py::test_gallery_holds_*",
         "tests/test_drc.py::test_the_*", "tests/test_drc.py::test_a_*"]),
    3: ("LVS against a schematic not derived from the layout",
        ["tests/test_lvs.py::test_library_lvs_clean", "tests/test_netlist.py::test_cdl_devices_*",
         "tests/test_rings.py::test_every_ring_matches_*"]),
    4: ("ngspice on Magic-extracted netlists matches the Verilog model at typ and slow (DC test for cells without logic)",
        ["tests/test_extraction.py::*", "tests/test_flipflop.py::test_sequence_*"]),
    5: ("OpenSTA reads the Liberty; OpenROAD places and routes a block of every cell; its merged GDS passes DRC and LVS",
        ["tests/test_liberty.py::test_opensta_*", "tests/test_flipflop.py::test_opensta_*", "tests/test_block.py::*",
         "tests/test_pin_access.py::*", "tests/test_bigblock.py::*"]),
    6: ("Committed LEF and Liberty equal the regenerated ones; one arc a cell re-simulates within 10 %",
        ["tests/test_views.py::test_committed_view_is_current", "tests/test_liberty.py::test_committed_*",
         "tests/test_liberty.py::test_independent_bench_agrees_*", "tests/test_lef.py::test_lef_agrees_*",
         "tests/test_liberty_states.py::test_every_state_*",
         "tests/test_pin_charge.py::test_liberty_pin_capacitances_agree_*",
         "tests/test_leakage_check.py::test_committed_leakage_agrees_*",
         "tests/test_flop_constraints.py::test_committed_liberty_holds_*",
         "tests/test_liberty.py::test_liberty_functions_are_*"]),
    7: ("A KLayout XOR of Activ, GatPoly and Metal1 finds no cell equal to a kit cell",
        ["tests/test_xor.py::*"]),
    8: ("Damaged copies are caught: spacing below rule, a node's only contact removed, two inputs of an "
        "asymmetric cell swapped, an inner node cut, a LEF pin moved off its shape, a Liberty delay halved",
        ["tests/test_drc.py::test_drc_catches_metal1_spacing_below_rule",
         "tests/test_lvs.py::test_lvs_catches_a_nodes_only_contact_removed",
         "tests/test_lvs.py::test_lvs_catches_a21oi_with_a1_and_b1_swapped",
         "tests/test_lvs.py::test_lvs_catches_nand4_with_its_inner_series_node_cut",
         "tests/test_lvs.py::test_lvs_fails_a_schematic_device_just_past_*",
         "tests/test_lvs.py::test_lvs_matches_schematic_devices_just_inside_*",
         "tests/test_lvs.py::test_lvs_catches_two_ports_swapped_*",
         "tests/test_lef.py::test_lef_check_catches_a_pin_moved_off_its_shape",
         "tests/test_liberty.py::test_independent_bench_catches_a_halved_delay"]),
}
