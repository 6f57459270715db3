# ============================================================================
# Makefile  GLODUB benches, netlist generation and sign-off
# ============================================================================

CONFIG ?= signoff/glodub.toml
CORNER ?= tt
BENCHES = load20 load0 eqsave powerdown trip tapstep reenable pdhold pdclk pdshort

.PHONY: all ctrl branches meters layout layout-png test signoff signoff-stage2 pytest sim trip-corners pnp-study \
        model-records ctrl-flow $(BENCHES)

all: test

# ----------------------------------------------------------------------------
# Generated netlist
# ----------------------------------------------------------------------------

ctrl: cells/glodub_ctrl.spice

cells/glodub_ctrl.spice: rtl/glodub_ctrl.sv rtl/glodub_clock_gate.sv scripts/map_ctrl.sh
	scripts/map_ctrl.sh

# eqsave's top level with a 0 V meter on each block's supply pins

branches: benches/glodub_branches.spice

benches/glodub_branches.spice: cells/glodub.spice scripts/branch_top.py
	python3 scripts/branch_top.py

# Device meters of the power-down block, the comparator and the stages'
# plate drivers for the stress benches

meters: benches/control_stress.spice benches/driver_stress.spice

benches/control_stress.spice benches/driver_stress.spice &: cells/glodub.spice cells/glodub_powerdown.spice cells/glodub_comparator.spice cells/glodub_stage1.spice cells/glodub_stage2.spice scripts/control_meter.py
	python3 scripts/control_meter.py

# ----------------------------------------------------------------------------
# Drawn second stage
# ----------------------------------------------------------------------------
# Magic exits 0 even when the script stops on an error, so the GDS is removed
# first and its absence fails the target.

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
STAGE2  = build/layout/glodub_stage2

layout:
	mkdir -p build/layout && rm -f $(STAGE2).gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/glodub_stage2.tcl > $(STAGE2).log 2>&1 < /dev/null
	test -s $(STAGE2).gds

layout-png: layout
	$(PYTHON_EXE) scripts/plot_layout.py $(STAGE2).gds doc/glodub_stage2_layout.png

# ----------------------------------------------------------------------------
# One bench at one corner
# ----------------------------------------------------------------------------

$(BENCHES): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Trip-centre spread at the extreme corners
# ----------------------------------------------------------------------------
# The sign-off judges trip_sigma at tt only. This runs the same 30 mismatch
# samples at slow_cold and fast_hot, outside the sign-off.

JOBS ?= 2

trip-corners: layout
	signoff sim $(CONFIG) trip --corner slow_cold,fast_hot --samples 30 -j $(JOBS)

# ----------------------------------------------------------------------------
# Model study of the start-up junctions
# ----------------------------------------------------------------------------
# load20 on a copy of the tree with the stage PMOS drain junctions as the kit's
# vertical PNPs and an assumed substrate share of the p-well junctions'
# conduction (benches/pnp_junctions.patch), with the stage 2 schematic. Not
# part of the sign-off. signoff sim exits non-zero while a row such as
# wake_stress is missed; the figures are in the lines that it prints, and the
# log is kept in build/pnp_study.log. Example:
# make pnp-study STUDY_CORNERS=slow_cold STUDY_AT=pw_alpha=0.25,0.5

STUDY         = build/pnp_study
STUDY_CORNERS ?= tt,slow_cold,fast_hot
STUDY_AT      ?= pw_alpha=0

pnp-study:
	rm -rf $(STUDY) && mkdir -p $(STUDY)
	tar -cf - --exclude=./build --exclude=./.git . | tar -xf - -C $(STUDY)
	cd $(STUDY) && patch -p1 < benches/pnp_junctions.patch
	cd $(STUDY) && signoff sim $(CONFIG) load20 --schematic --corner $(STUDY_CORNERS) --at $(STUDY_AT) -j $(JOBS) > ../pnp_study.log 2>&1; \
	  status=$$?; cat ../pnp_study.log; echo "signoff sim exit $$status"

# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------
# The model bench at the three corners, then long records from the fitted
# model: efficiency against load from 0 to 50 uA and a duty-cycled run of 20
# wake-ups at 20 uA. Writes doc/model_records.rst and the datasheet's curves
# (doc/glodub_wakeup.png, glodub_ripple.png, glodub_efficiency.png). Plots
# need matplotlib.

RECORDS = build/records

model-records: layout
	rm -rf $(RECORDS)
	signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot -j 3 --out $(RECORDS)
	python3 -m glodub.records $(RECORDS)/spec/model --source "$$(git describe --always --dirty)"

# ----------------------------------------------------------------------------
# Controller flow alone
# ----------------------------------------------------------------------------

ctrl-flow:
	signoff sim $(CONFIG) ctrl_flow --corner tt

# ----------------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------------

signoff: layout
	signoff run $(CONFIG)

signoff-stage2: layout
	signoff run signoff/glodub_stage2.toml

pytest:
	python3 -m pytest -q tests

test: signoff-stage2 signoff pytest

# ----------------------------------------------------------------------------
# Crossing corners
# ----------------------------------------------------------------------------
# Each block's shortest bench once at the six crossings, outside the sign-off.
# signoff sim exits non-zero on a missed row or a void run, so every bench is
# still run and its status logged, and the target fails at the end if any
# bench did. The log stays in build/crossings.log, and doc/crossings.rst
# records its figures.

CROSSINGS        = crossings/crossings.toml
CROSSING_CORNERS = ss_cold_low,ff_hot_low,ff_cold_high,ss_hot_low,ss_passive_fast,ff_passive_slow
CROSSING_BENCHES = stage2 phase tapstep trip pdhold reenable
CROSSING_LOG     = build/crossings.log
CROSSING_STATUS  = build/crossings

.PHONY: crossings

crossings: layout
	signoff validate $(CROSSINGS)
	rm -rf $(CROSSING_STATUS) && mkdir -p $(CROSSING_STATUS)
	@{ echo "sources $$(git rev-parse HEAD)"; \
	   git status --porcelain --untracked-files=no -- . ':!$(CROSSING_LOG)' | sed 's/^/changed /'; \
	   echo "started $$(date -u '+%Y-%m-%d %H:%M:%S') UTC"; } > $(CROSSING_LOG)
	@start=$$(date +%s); \
	for bench in $(CROSSING_BENCHES); do \
	  begin=$$(date +%s); \
	  echo "== signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) -j $(JOBS)"; \
	  { signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) -j $(JOBS) 2>&1; \
	    echo $$? > $(CROSSING_STATUS)/$$bench.status; }; \
	  echo "== $$bench exit $$(cat $(CROSSING_STATUS)/$$bench.status), $$(( $$(date +%s) - begin )) s"; \
	done 2>&1 | tee -a $(CROSSING_LOG); \
	echo "finished $$(date -u '+%Y-%m-%d %H:%M:%S') UTC, $$(( $$(date +%s) - start )) s in all" | tee -a $(CROSSING_LOG)
	@failed=""; \
	for bench in $(CROSSING_BENCHES); do \
	  test "$$(cat $(CROSSING_STATUS)/$$bench.status 2>/dev/null)" = 0 || failed="$$failed $$bench"; \
	done; \
	test -z "$$failed" || { echo "crossings: missed rows or void runs in$$failed"; exit 1; }
