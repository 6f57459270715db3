# ============================================================================
# Makefile  GLODUB benches, netlist generation and sign-off
# ============================================================================

CONFIG ?= signoff/glodub.toml
CORNER ?= tt
BENCHES = load20 load0 eqsave powerdown trip

.PHONY: all ctrl test signoff pytest sim $(BENCHES)

all: test

# ----------------------------------------------------------------------------
# Generated netlist
# ----------------------------------------------------------------------------

ctrl: cells/glodub_ctrl.spice

cells/glodub_ctrl.spice: rtl/glodub_ctrl.sv rtl/glodub_clock_gate.sv scripts/map_ctrl.sh
	scripts/map_ctrl.sh

# ----------------------------------------------------------------------------
# One bench at one corner
# ----------------------------------------------------------------------------

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------------

signoff:
	signoff run $(CONFIG)

pytest:
	python3 -m pytest -q tests

test: signoff pytest
