"""The goals of every figure the project has not necessarily met yet: one entry per figure,
beside the spec. clusterring/unmet.py measures each from the committed reports and views (and
the CI run's own time) and lists, in reports/unmet.md, every one whose measured value misses
its goal. A goal is never moved to make a row leave; a row leaves when its figure meets it.

A measured value is a number compared with `limit` by `sense`: '<=' (at most), '>=' (at
least). Something not built yet is measured as a count of what exists against what the
mission asks for.
"""
from dataclasses import dataclass

from .spec import LIMITS


@dataclass(frozen=True)
class Goal:
    key: str
    area: str        # the part of the project the figure belongs to
    issue: int       # the open issue that is to meet it (0: none filed yet)
    figure: str      # what is measured
    sense: str       # '<=' or '>='
    limit: float
    unit: str = ""

    def met(self, value: float) -> bool:
        if value != value:                      # NaN: not measured, so not met
            return False
        return value <= self.limit if self.sense == "<=" else value >= self.limit

    def text(self) -> str:
        if self.unit == "of all" and self.sense == ">=" and self.limit == 1:
            return "all"
        if self.sense == "<=" and self.limit == 0:
            return f"none ({self.unit})" if self.unit else "none"
        return f"{'at most' if self.sense == '<=' else 'at least'} {self.limit:g}{(' ' + self.unit) if self.unit else ''}"


GOALS = {g.key: g for g in (
    # --- phase 2 -------------------------------------------------------------------------------------
    Goal("shift_register_chains", "Phase 2", 23,
         "shift-register chains on the chip: flip-flops in chains of at least 64 (a configuration "
         "chain and a measurement chain)", ">=", 128, "flip-flops"),
    Goal("data_dependent_array", "Phase 2", 24,
         "data-dependent delay array: rings on the chip for every (cell, inputs switching together, "
         "held state of the others) that inverts, drive-1 multi-input cells", ">=", 1.0, "of all"),
    # --- Liberty ---------------------------------------------------------------------------------------
    Goal("liberty_state_arcs", "Liberty", 19,
         "timing arcs per side-input state (when/sdf_cond) beside a worst-case default, for every "
         "sensitising state of every multi-input cell", ">=", 1.0, "of all"),
    Goal("liberty_corners", "Liberty", 19,
         "corners of the spec with a Liberty in views/ (the kit writes 6: typ 1.20 V, slow 1.08 V, "
         "fast 1.32 V for 1.2 V cells, and three for 1.5 V)", ">=", 3, "corners"),
    Goal("liberty_referee_types", "Liberty", 18,
         "Liberty entry types re-simulated by an independent bench", ">=", 1.0, "of all"),
    Goal("liberty_referee_arcs", "Liberty", 18,
         "timing arcs re-simulated by an independent bench (each at more than one point)", ">=", 1.0, "of all"),
    Goal("ff_constraint_slew_range", "Liberty", 18,
         "flip-flop constraint tables reach the largest slew index (max_transition)", ">=",
         LIMITS.max_transition_ns, "ns"),
    Goal("ff_hold_safe", "Liberty", 18,
         "flip-flop hold_rising safe: points where D changing at the Liberty's hold value is "
         "captured wrongly or late (clk->Q pushed out)", "<=", 0, "points"),
    Goal("ff_mpw_low", "Liberty", 18,
         "CLK min_pulse_width_low in both capture directions: needed minus the Liberty's", "<=", 0, "ps"),
    Goal("ff_entries_bench", "Liberty", 18,
         "flip-flop constraint and pulse-width entries the separate bench fails on either side (the "
         "criterion fails at the Liberty's value, or still holds at it less 10 %, at least 2 ps)", "<=", 0,
         "entries"),
    Goal("ff_toggle_energy", "Liberty", 18,
         "flip-flop internal energy per toggle cycle, Liberty over measured", ">=", 0.98),
    Goal("ff_reset_b_cap", "Liberty", 18,
         "RESET_B capacitance in its switching state, Liberty over measured, worse edge", ">=", 0.98),
    Goal("output_transition_limit", "Liberty", 18,
         "transition tables that pass max_transition before max_capacitance", "<=", 0, "tables"),
    # --- cells against the kit --------------------------------------------------------------------------
    Goal("area_vs_kit", "Cells vs kit", 0,
         "area ours/kit at the same function and drive (worst cell)", "<=", 1.5),
    Goal("delay_vs_kit", "Cells vs kit", 0,
         "worst-arc delay ours/kit at 50 ps input slew and 11.5 fF, typ", "<=", 1.0),
    Goal("ff_clk_to_q_vs_kit", "Cells vs kit", 0,
         "flip-flop CLK->Q ours/kit, worse edge, at 50 ps and 11.5 fF, typ", "<=", 1.0),
    # --- rings -------------------------------------------------------------------------------------------
    Goal("ring_vs_liberty", "Rings", 21,
         "ring period against the period its cells' Liberty predicts: the largest distance of the ratio from 1", "<=", 0.10),
    Goal("ring_kit_position", "Rings", 21,
         "ring inputs whose kit counterpart input sits at another physical stack position", "<=", 0, "inputs"),
    Goal("fit_r2", "Rings", 22,
         "R^2 of the fit Delay = a1 FI + a2 FI^2 + a3 FO (no constant) per corner, family and input class",
         ">=", 0.98),
    Goal("fit_std_errors", "Rings", 22,
         "fit coefficients reported with their standard error", ">=", 1.0, "of all"),
    # --- extraction --------------------------------------------------------------------------------------
    Goal("rc_vs_c_per_net", "Extraction", 28,
         "R+C against C-only extraction per net, to the substrate and to each other net: the largest "
         "deviation over every cell and ring", "<=", 1, "%"),
    Goal("pre_layout_set", "Extraction", 28,
         "MOS instances the project simulates that set the models' pre_layout switch to their "
         "netlist's value", ">=", 1.0, "of all"),
    Goal("rc_repeatable", "Extraction", 15,
         "rings (ours and the kit's) whose C-only, R+C and simulated netlists are the same text over "
         "five extractions", ">=", 1.0, "of all"),
    # --- LEF ---------------------------------------------------------------------------------------------
    Goal("lef_antenna", "LEF", 16,
         "signal pins with antenna data (ANTENNAGATEAREA on inputs, ANTENNADIFFAREA on outputs)",
         ">=", 1.0, "of all"),
    Goal("antenna_cell", "LEF", 16, "antenna diode cells (LEF CLASS CORE ANTENNACELL)", ">=", 1, "cells"),
    # --- chip ---------------------------------------------------------------------------------------------
    Goal("chip_sta_corners", "Chip", 19,
         "corners of the spec at which the chip is timed (setup and hold, slack not negative)", ">=", 3,
         "corners"),
    # --- the big block ----------------------------------------------------------------------------------
    Goal("bigblock_route_drc", "Big block", 16,
         "big block (cr_engine) on our platform: the detailed router's violations", "<=", 0, "violations"),
    Goal("bigblock_antenna", "Big block", 16,
         "big block on our platform: nets violating the antenna rules after the detailed router's repair, "
         "checked against antenna data in the LEF", "<=", 0, "nets"),
    Goal("bigblock_area_vs_kit", "Big block", 0,
         "big block standard-cell area after global routing (the cells detailed routing keeps), ours over "
         "the kit platform's (same RTL, SDC, utilisation and placement density)", "<=", 1.5),
    Goal("bigblock_period_vs_kit", "Big block", 0,
         "big block best closing period at typ (period minus worst setup slack after routing; after global "
         "routing on both while ours is not routed), ours over the kit platform's", "<=", 1.1),
    # --- CI --------------------------------------------------------------------------------------------------
    Goal("ci_minutes", "CI", 17, "whole CI run on 2 cores, measured by the run itself", "<=", 60, "min"),
)}
