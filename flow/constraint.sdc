# ============================================================================
# constraint.sdc  Timing constraints of the GLODUB controller
# ============================================================================
# Read by the flow and, on the routed design, by scripts/ctrl_flow.sh. Times
# in ns, loads in pF (the kit's Liberty units).

current_design glodub_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# CLK is the rail's 10 MHz pump clock, 50% duty. The kit's dlclkp_1 gates it
# onto GCLK, which clocks every flop and leaves as the phase generator's
# clock; the timer carries clk through the gate.

set period 100.0
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
# 5% on cell and net delays, early and late, at every corner.

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
# Every input comes from a small kit-size driver inside the macro, and every
# output drives a few gates of a neighbouring block over tens of um.

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# EN and CMP have no timing relation to CLK. EN clears every flop at once and
# its release is safe on any edge (see rtl/glodub_ctrl.sv); CMP enters a
# two-flop synchroniser and reaches RUN combinationally. Neither gets a
# clock-based check; each keeps a bound of a tenth of the period instead,
# so that a release or a trip reaches all its loads well inside one cycle.
# The input delay only gives the bound a start; hold and removal against
# an unrelated edge mean nothing, so they are false.

set async_inputs [get_ports {EN CMP}]
set_input_delay 0.0 -clock clk $async_inputs
# Bound, not clock-based: EN and CMP are asynchronous to CLK.
set_max_delay [expr {$period / 10}] -ignore_clock_latency -from $async_inputs
# No hold or removal check against a clock they do not follow.
set_false_path -hold -from $async_inputs

# HOLD_CLK is a static strap: it does not change while the rail runs.
set_false_path -from [get_ports HOLD_CLK]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# RUN, PD and READY stay inside the macro. The phase generator makes a pump
# transition on both GCLK edges and its freeze latch takes RUN at either, so
# a change launched by a rising edge must settle before the falling edge half
# a period later: a zero output delay against the falling edge says that. PD
# and READY go to asynchronous loads and take the same budget. No consumer
# has a hold requirement on them, so the least delay is zero as well. GCLK is
# the clock itself and has no data check.

set data_outputs [get_ports {RUN PD READY}]
set_output_delay 0.0 -clock clk -clock_fall -max $data_outputs
set_output_delay 0.0 -clock clk -clock_fall -min $data_outputs
