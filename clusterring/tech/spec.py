"""The spec: the one place for every corner, the RC set each corner is timed with, the
clocks and constraints of the SDC files (block, chip, the library's OpenSTA checks), the
timing derates and the limits that the Liberty and the SDC use.

Written from here: the Liberty's limits (views/liberty.py), the SDC files (flow/sdc.py:
flow/design/constraint.sdc, flow/chip/constraint.sdc, one per corner for sign-off), the
OpenSTA scripts (verify/sta.py, flow/signoff.py). Read back against it by
tests/test_spec.py: every SDC, derate, limit and corner-RC pair, with a damaged copy of each.
"""
import math
from dataclasses import dataclass


# --- RC: what the routed designs are extracted and estimated with ------------------------------
@dataclass(frozen=True)
class RCSet:
    name: str
    rcx_rules: str     # OpenRCX rules: the SPEF of a routed design (ORFS RCX_RULES)
    layer_rc: str      # set_layer_rc / set_wire_rc: the flow's estimates before extraction
    note: str
    spef: str = "6_final.spef"     # what ORFS writes with rcx_rules (its RCX_RULES)


# The kit, through ORFS's ihp-sg13g2 platform, gives ONE OpenRCX rule set (rcx_patterns.rules;
# IHP_rcx_patterns.rules beside it is the same file) and one setRC.tcl: typical interconnect,
# no corner of its own. Every corner below is timed with it, and says so.
RC_TYP = RCSet("sg13g2_rc_typ", "rcx_patterns.rules", "setRC.tcl",
               "the kit's only RC set (typical interconnect), used at every corner")
RC_SETS = {RC_TYP.name: RC_TYP}


# --- the kit's MOS models: the layout switch ---------------------------------------------------
# sg13_lv_nmos / sg13_lv_pmos take pre_layout (default 1): 1 lengthens the gate overlap (lov) and
# the charge length (dlq) in sg13g2_moslv_parm.lib to stand in for the layout parasitics that a
# schematic lacks. An extracted netlist holds them itself (gate to contact and to Metal1 by
# extraction), so it runs at 0; a schematic bench at 1 (docs/extraction.md). Every MOS instance
# the project simulates sets it: characterise/spice.py refuses a deck in which one does not.
PRE_LAYOUT = {"extracted": 0, "schematic": 1}


# --- corners ------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    model: str                 # section of the kit's cornerMOSlv.lib
    vdd: float                 # V
    temp_c: float              # C
    rc: str                    # the RC set (RC_SETS) this corner is timed with
    io_tag: str                # sg13g2_io's name for the corner (its core and pad supplies)
    fastest_ring_ghz: float    # our fastest ring at this corner (FASTEST_RING_SOURCE)

    @property
    def tag(self) -> str:
        """typ_1p20V_25C, fast_1p32V_m40C: the kit's naming of its Liberty files."""
        t = f"m{-int(self.temp_c)}" if self.temp_c < 0 else f"{int(self.temp_c)}"
        return f"{self.name}_{self.vdd:.2f}".replace(".", "p") + f"V_{t}C"

    @property
    def liberty(self) -> str:
        return f"clusterring_{self.tag}.lib"

    @property
    def kit_liberty(self) -> str:
        return f"sg13g2_stdcell_{self.tag}.lib"

    @property
    def io_liberty(self) -> str:
        return f"sg13g2_io_{self.io_tag}.lib"

    @property
    def rings_liberty(self) -> str:
        """The chip's ring macros (clusterring/chip/macros.py)."""
        return f"rings_{self.name}.lib"

    @property
    def clock_period_ns(self) -> float:
        """The read-out clock at this corner: the fastest ring's period, rounded down to a
        whole CLOCK_STEP_NS, so every ring the decoder can select is covered."""
        return round(math.floor(1.0 / self.fastest_ring_ghz / CLOCK_STEP_NS) * CLOCK_STEP_NS, 6)


CLOCK_STEP_NS = 0.01
# where fastest_ring_ghz is measured (tests/test_spec.py reads it back from there): typ and
# slow from the ring report, fast from the chip's selected-path simulation (the ring alone)
FASTEST_RING_SOURCE = {"typ": "reports/ring_oscillators.md", "slow": "reports/ring_oscillators.md",
                       "fast": "reports/chip.md"}

# The kit's three 1.2 V corners (its Liberty also has three for 1.5 V cores: typ 1.50 V,
# slow 1.35 V, fast 1.65 V; the mission's cells are 1.2 V cells).
CORNERS = {c.name: c for c in (
    Corner("typ", "mos_tt", 1.20, 25.0, RC_TYP.name, "typ_1p2V_3p3V_25C", 1.645),
    Corner("slow", "mos_ss", 1.08, 125.0, RC_TYP.name, "slow_1p08V_3p0V_125C", 1.030),
    Corner("fast", "mos_ff", 1.32, -40.0, RC_TYP.name, "fast_1p32V_3p6V_m40C", 2.499),
)}
# the corners `make` characterises into views/ (the fast corner's Liberty is still to come:
# a row of reports/unmet.md until it lands); the flow and sign-off time these
LIBERTY_CORNERS = ("typ", "slow")
FLOW_CORNER = "typ"          # the corner ORFS optimises at (its LIB_FILES); the others are signed off


# --- derates and limits ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Derate:
    """set_timing_derate on cell and net delays, clock and data paths alike: on-chip
    variation the single-corner Liberty does not carry (no kit figure; a common +-5 %)."""
    early: float
    late: float


DERATE = Derate(early=0.95, late=1.05)


@dataclass(frozen=True)
class Limits:
    max_transition_ns: float      # every input pin; the top of the characterised slew index
    max_capacitance_pf: float     # per output, per unit of drive; the top of the load index
    max_fanout: int               # per net


# max_fanout: a net of more than 32 pins is buffered (32 of our lightest inputs, 3.1 fF, load a
# drive-1 output with a third of its max_capacitance before any wire). Tighter limits met two
# defects of their own: the kit's 8 made the chip's repair_design buffer 14 more nets and the
# router then found no access to a divider flip-flop's CLK (DRT-0206, cr_dfrbp_1's pin access:
# issue 16); 16 made it buffer the block's addr[1] (18 pins), which ends on a dont_touch keep_
# cell, and repair_design stops there (RSZ-3006).
LIMITS = Limits(max_transition_ns=2.5074, max_capacitance_pf=0.3, max_fanout=32)


def max_capacitance(drive: int) -> float:
    return round(LIMITS.max_capacitance_pf * drive, 6)


# --- the gates' limits -----------------------------------------------------------------------------
@dataclass(frozen=True)
class GateLimits:
    """Where each check of the library draws its line. The gates read their limits from here,
    and their tests plant a value just past each limit on each side (must fail) and just inside
    (must pass) from here too, so a gate that drew its line elsewhere fails them. The kit's LVS
    tolerance on W and L is the deck's, not ours: verify/lvs.py MOS_TOLERANCE."""
    liberty_bench: float          # |Liberty - bench| / |Liberty|: delays, transitions, energies (verify/liberty_check.py)
    pin_capacitance: float        # |Liberty / bench - 1|: rise_, fall_capacitance, capacitance (verify/pin_charge.py)
    leakage: float                # |Liberty / bench - 1|: every leakage state and the mean (verify/leakage_check.py)
    constraint_margin: float      # a constraint or pulse width less this share of it must fail (verify/flop_audit.py) ...
    constraint_floor_ns: float    # ... and less at least this much
    ring_band: tuple              # measured / Liberty-predicted ring period, least and most (rings/measure.py)
    ring_swing: tuple             # of VDD: a ring's node passes below the first and above the second
    function_rails: tuple         # of VDD: an output below the first reads 0, above the second 1 (characterise/function.py)


# ring_band: the tables hold the cells alone; a ring adds its Metal2/Metal3 wiring and its
# resistance, which can only slow it: below 0.9 a load is missing, above 1.6 the ring is far off
# its cells (reports/unmet.md gives the range measured, from reports/ring_oscillators.md)
GATES = GateLimits(liberty_bench=0.10, pin_capacitance=0.05, leakage=0.10, constraint_margin=0.10,
                   constraint_floor_ns=0.002, ring_band=(0.9, 1.6), ring_swing=(0.1, 0.9),
                   function_rails=(0.1, 0.9))


# --- SDC values -------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Constraints:
    """One design's SDC, per corner: the ring clock (period from the corner), the ripple
    divider's generated clocks, I/O delays as a share of the clock that launches or
    captures them, input transition and output load."""
    design: str
    clock: str                    # name of the ring clock
    clock_pin: str                # where it is defined (after the output mux and its buffer)
    divider: str                  # instance prefix of the ripple divider (<divider>0 .. )
    div_stages: int               # generated clocks: one per stage, /2 .. /2**div_stages
    io_stage: int                 # inputs/outputs timed against this stage's clock (0: none)
    io_delay_share: float         # I/O delay = share x that clock's period
    input_transition_ns: float
    output_load_pf: float


BLOCK = Constraints("cr_readout", "ring_clk", "keep_clkbuf/X", "keep_div", div_stages=4, io_stage=4,
                    io_delay_share=0.2, input_transition_ns=0.1, output_load_pf=0.01)
# the chip: inputs are static, set from outside the chip and held (false paths); div_PAD is launched by the last
# divider stage and tap_PAD by stage TAP_BIT, each timed (delay 0) against its launching clock
CHIP = Constraints("cr_chip", "ring_clk", "keep_clkbuf/X", "keep_div", div_stages=8, io_stage=0,
                   io_delay_share=0.0, input_transition_ns=0.1, output_load_pf=0.01)
CHIP_TAP_BIT = 4              # tap_PAD = ring / 2**CHIP_TAP_BIT

# the library's own OpenSTA checks (verify/sta.py): a register chain at a relaxed clock
STA_CHECK_PERIOD_NS = 2.0
STA_CHECK_IO_DELAY_NS = 0.1
STA_CHECK_INPUT_TRANSITION_NS = 0.05


# --- the big block ------------------------------------------------------------------------------------
@dataclass(frozen=True)
class BigBlock:
    """The big block (flow/bigblock/, clusterring/flow/bigblock.py): a design of our own that
    uses the library as a real design does. Its minimums are read from the synthesised
    netlist (every instance counted); its clock is a relaxed one, the same on our platform and
    on the kit's, from which each platform's best closing period is measured (the period minus
    the worst setup slack after routing, at the flow's corner)."""
    design: str
    min_cells: int                # instances in the synthesised netlist, at least
    min_flop_share: float         # flip-flops among them, at least
    period_ns: float              # the relaxed clock of both platforms' runs
    io_delay_share: float         # input and output delay = share x period
    input_transition_ns: float
    output_load_pf: float


BIGBLOCK = BigBlock("cr_engine", min_cells=4000, min_flop_share=0.20, period_ns=10.0, io_delay_share=0.2,
                    input_transition_ns=0.1, output_load_pf=0.01)
