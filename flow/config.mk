# ============================================================================
# config.mk  Controller design setup for the stock OpenROAD flow
# ============================================================================
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; scripts/ctrl_flow.sh
# runs it with WORK_HOME under build/. Paths count from this file's folder.

GLODUB_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = glodub_ctrl
export DESIGN_NICKNAME = glodub_ctrl
export PLATFORM        = sky130hd

# ----------------------------------------------------------------------------
# Sources and constraints
# ----------------------------------------------------------------------------
# The slang front end is the one scripts/map_ctrl.sh uses; it defines
# SYNTHESIS, so the clock gate is the kit's dlclkp_1.

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(GLODUB_ROOT)/rtl/glodub_clock_gate.sv \
                            $(GLODUB_ROOT)/rtl/glodub_ctrl.sv
export SDC_FILE           = $(GLODUB_ROOT)/flow/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The rail runs at 1.62 to 1.98 V and -40 to 125 C. The kit's hd Liberty
# stops at 1.60 V slow, 1.95 V fast and 100 C. Slow is ss_n40C_1v60: at
# 1.60 V the cold corner is the slower one (temperature inversion; the
# longest register path takes 1.81 ns against 1.44 ns in ss_100C_1v60, so
# 125 C would be faster still), and 1.60 V lies under the rail's 1.62 V. Fast
# is ff_n40C_1v95, faster than ff_100C_1v95 on the shortest paths; it is
# 30 mV under the rail's top, which the 5% early derate covers. Synthesis
# keeps the platform's typical view.

SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# About 20 cells, 350 um2. A 50 um square holds two met4 and two met5 straps
# of the stock grid, and leaves the router room around eight pins.

export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52

export PLACE_DENSITY = 0.40

# The port buffers would otherwise be clkdlybuf4s15_1 delay cells, which add
# half a nanosecond to CMP's way to RUN and to the forwarded GCLK.

export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# A free site on each side of the tie cell, before every legalisation.

export PRE_DETAIL_PLACE_TCL             = $(GLODUB_ROOT)/flow/pad_tie.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(GLODUB_ROOT)/flow/pad_tie.tcl
export PRE_CTS_TCL                      = $(GLODUB_ROOT)/flow/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(GLODUB_ROOT)/flow/pad_tie.tcl

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
# Hold is repaired at both corners with a margin, since the flow estimates
# the parasitics that the sign-off extracts.

export HOLD_SLACK_MARGIN = 0.10
export TNS_END_PERCENT   = 100
