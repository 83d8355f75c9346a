# clusterring: cell library and test chip for IHP SG13G2.
#   make        set up .venv, build every cell (build/gds/clusterring.gds) and every view
#               (CDL, Verilog, LEF; Liberty at typ and slow from the extracted cells), the SDC
#               files from the spec, the flip-flop audit and the list of figures not yet met
#   make test   the test suite (what .ci/run runs)
#   make chip   the test chip, signed off (README.md, docs/chip.md)
#   make bigblock  the big block (cr_engine) on our platform, signed off, and on the kit's (reports/bigblock.md)
PYTHON ?= python3.11
VENV   := .venv
PY     := $(VENV)/bin/python
export PDK := ihp-sg13g2

.PHONY: all tools cells views liberty sdc audit unmet drc lvs rings report sizing test clean
.DEFAULT_GOAL := all

# Every target that runs a tool first checks them all (clusterring/tech/tools.py: each EDA tool's
# version, $PYTHON_EXE's klayout, the kit under $PDK_ROOT, $PDK, $FLOW_HOME) and stops, naming
# what is missing. It needs only python3.11, so it runs before the venv exists.
tools:
	$(PYTHON) -m clusterring.tech.tools

all: tools liberty
	$(PY) -m clusterring sdc
	$(PY) -m clusterring.verify.flop_audit
	$(PY) -m clusterring.unmet

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

cells views: $(VENV)/.installed
	$(PY) -m clusterring cells

# cells and views, then Magic extraction and characterisation at both corners (views/*.lib)
liberty: tools $(VENV)/.installed
	$(PY) -m clusterring liberty

# flow/design/constraint.sdc and flow/chip/constraint.sdc from clusterring/tech/spec.py
sdc: $(VENV)/.installed
	$(PY) -m clusterring sdc

# the flip-flop's Liberty against a separate bench: reports/flipflop_audit.md
audit: tools $(VENV)/.installed
	$(PY) -m clusterring.verify.flop_audit

# reports/unmet.md: every figure below its goal (clusterring/tech/goals.py), from the committed reports
unmet: $(VENV)/.installed
	$(PY) -m clusterring.unmet

drc: tools $(VENV)/.installed
	$(PY) -m clusterring drc

lvs: tools $(VENV)/.installed
	$(PY) -m clusterring lvs

# every ring oscillator: DRC, LVS, and oscillating inside its cells' Liberty band
rings: tools $(VENV)/.installed
	$(PY) -m clusterring rings

# the full ring measurement beside the kit's rings: reports/ring_oscillators.md; then R+C against
# C-only per net for every cell and ring, and the models' layout switch: reports/extraction.md
report: tools $(VENV)/.installed
	$(PY) -m clusterring report
	$(PY) -m clusterring.verify.rc_check
	$(PY) -m clusterring.unmet

# re-run the unit-inverter sizing bench (reports/unit_inverter.md)
sizing: tools $(VENV)/.installed
	$(PY) -m clusterring.characterise.unit_inverter

test: tools $(VENV)/.installed
	$(PY) -m pytest -v tests

clean:
	rm -rf build

# the routed block (issue 7): cr_readout through OpenROAD-flow-scripts on our own platform
# (build/flow/), then kit DRC and LVS of the merged GDS, every cell placed, OpenSTA typ/slow.
# Needs the views of `make` and $FLOW_HOME.
.PHONY: block
block: tools $(VENV)/.installed
	$(PY) -m clusterring.flow

# the test chip (issue 8): every ring as a macro, read-out logic, the kit's pads and seal ring,
# ORFS on our platform, then kit DRC (and the density report), kit LVS, OpenSTA and the
# selected path at the fast corner in ngspice (build/chip/, docs/chip.md, reports/chip.md).
.PHONY: chip
chip: tools $(VENV)/.installed
	$(PY) -m clusterring.chip
	$(PY) -m clusterring.unmet

# the big block: cr_engine (flow/bigblock/) through ORFS on its own copy of our platform
# (build/flow/bigblock/), kit DRC and LVS of the merged GDS, then the same RTL on the kit's ORFS
# platform for the comparison in reports/bigblock.md (clusterring/flow/bigblock.py); the list of
# figures not yet met follows even when the sign-off fails. Needs the views of `make` and $FLOW_HOME.
.PHONY: bigblock
bigblock: tools $(VENV)/.installed
	$(PY) -m clusterring.flow.bigblock; status=$$?; $(PY) -m clusterring.unmet; exit $$status
