// ============================================================================
// glodub_clock_gate.sv  Latch-based clock gate on the kit ICG
// ============================================================================
// Synthesis instantiates the kit cell so that the latch and AND are never
// rebuilt from loose gates. Simulation uses the equivalent behavioural model.

module glodub_clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated_clock
);

`ifdef SYNTHESIS

  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK  (clock),
    .GATE (enable),
    .GCLK (gated_clock)
  );

`else

  logic enable_latched;

  always_latch
    if (!clock)
      enable_latched = enable;

  assign gated_clock = clock & enable_latched;

`endif

endmodule
