# ============================================================================
# Makefile  GLODUB benches, netlist generation and sign-off
# ============================================================================

CONFIG ?= signoff/glodub.toml
CORNER ?= tt
BENCHES = load20 load0 eqsave powerdown trip

.PHONY: all ctrl test signoff pytest sim pnp-study $(BENCHES)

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
# Model study of the start-up junctions
# ----------------------------------------------------------------------------
# load20 on a copy of the tree with the stage PMOS drain junctions as the kit's
# vertical PNPs and an assumed substrate share of the p-well junction current
# (benches/pnp_junctions.patch). Not part of the sign-off. signoff sim exits
# non-zero while a row such as device_stress is missed; the figures are in the
# lines that it prints. Example: make pnp-study STUDY_CORNERS=slow_cold
# STUDY_AT=pw_alpha=0.25,0.5

STUDY         = build/pnp_study
STUDY_CORNERS ?= tt,slow_cold,fast_hot
STUDY_AT      ?= pw_alpha=0

pnp-study:
	rm -rf $(STUDY) && mkdir -p $(STUDY)
	tar -cf - --exclude=./build --exclude=./.git . | tar -xf - -C $(STUDY)
	cd $(STUDY) && patch -p1 < benches/pnp_junctions.patch
	cd $(STUDY) && signoff sim $(CONFIG) load20 --corner $(STUDY_CORNERS) --at $(STUDY_AT) -j 3

# ----------------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------------

signoff:
	signoff run $(CONFIG)

pytest:
	python3 -m pytest -q tests

test: signoff pytest
