# ============================================================================
# ctrl_sta.tcl  Routed controller's slack at one corner
# ============================================================================
# Run by scripts/ctrl_flow.sh, once for each corner, with CTRL_ODB, CTRL_LIB,
# CTRL_RCX, CTRL_SDC and CTRL_OUT set.

foreach name {CTRL_ODB CTRL_LIB CTRL_RCX CTRL_SDC CTRL_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
set out $::env(CTRL_OUT)
file mkdir $out

# ----------------------------------------------------------------------------
# Design, one corner, extracted parasitics
# ----------------------------------------------------------------------------

read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CTRL_RCX)
write_spef $out/glodub_ctrl.spef
read_spef $out/glodub_ctrl.spef

read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]

# The SDC holds the same derate; it is set again here so that the figures
# never depend on what the SDC happens to say.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Checks that the figures can be trusted
# ----------------------------------------------------------------------------

# Every net must carry extracted parasitics. Output pins that drive no net
# (the tree's dummy load, a tie cell's unused side) have nothing to carry.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set section ""
foreach line [split $annotation "\n"] {
  if {[regexp {^Found \d+ (partially )?unannotated} $line -> partial]} {
    set section [expr {$partial eq "" ? "none" : "partial"}]
    continue
  }
  set pin [string trim $line]
  if {$pin eq ""} continue
  if {$section eq "partial" || [[get_pins $pin] net] ne "NULL"} {
    error "net of $pin has no extracted parasitics"
  }
}

# The paths behind the figures, for the record.
with_output_to_variable paths {
  check_setup -verbose
  report_checks -path_delay max -format full_clock_expanded -group_path_count 5
  report_checks -path_delay min -format full_clock_expanded -group_path_count 5
  report_check_types -max_slew -max_capacitance -max_fanout -violators
}
set file [open $out/timing.rpt w]
puts $file $paths
close $file

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Worst slack over every check: register setup and hold, recovery and
# removal, the clock gate's checks, the output ports and the bounds on the
# asynchronous inputs.

foreach {figure side} {setup_slack max hold_slack min} {
  # The body runs in the helper's own scope, so it is passed with $side in.
  with_output_to_variable line [list report_worst_slack -$side -digits 4]
  if {![regexp "worst slack $side (\\S+)" $line -> value]
      || ![string is double -strict $value] || !(abs($value) < 1e6)} {
    error "no $side slack in: $line"
  }
  puts "CTRL_FIGURE $figure $value"
}
