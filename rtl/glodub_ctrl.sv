// ============================================================================
// glodub_ctrl.sv  Clock gate, reset release and READY logic
// ============================================================================

module glodub_ctrl (
  input  logic CLK,
  input  logic EN,
  input  logic CMP,
  input  logic HOLD_CLK,
  output logic GCLK,
  output logic RUN,
  output logic PD,
  output logic READY
);

  logic       release_stage;
  logic       enabled;
  logic [4:0] arm_lfsr;
  logic       arm_tap;
  logic       armed;
  logic       cmp_meta;
  logic       cmp_sync;

  // --------------------------------------------------------------------------
  // Clock gate
  // --------------------------------------------------------------------------

  glodub_clock_gate clock_gate (
    .clock       (CLK),
    .enable      (EN),
    .gated_clock (GCLK)
  );

  // --------------------------------------------------------------------------
  // Reset release
  // --------------------------------------------------------------------------
  // EN clears every flop asynchronously and can rise just ahead of a GCLK
  // edge. Only release_stage and cmp_meta see a 1 on that first edge, and both
  // are followed by a second stage. Every other flop has D low until enabled.

  always_ff @(posedge GCLK or negedge EN)
    if (!EN) begin
      release_stage <= 1'b0;
      enabled       <= 1'b0;
    end else begin
      release_stage <= 1'b1;
      enabled       <= release_stage;
    end

  // --------------------------------------------------------------------------
  // Arming delay
  // --------------------------------------------------------------------------
  // A five-bit LFSR (x^5 + x^3 + 1) replaces a counter to save the adder. It
  // holds at zero until enabled, then runs as an XNOR LFSR. Bits 0, 1 and 3
  // are first all high 15 steps after the release, so armed rises on the
  // 16th GCLK edge after the release and holds. Once armed, zeros are shifted
  // in, so the LFSR is all zero five edges later and its flops stop toggling.

  assign arm_tap = arm_lfsr[0] & arm_lfsr[1] & arm_lfsr[3];

  always_ff @(posedge GCLK or negedge EN)
    if (!EN) begin
      arm_lfsr <= '0;
      armed    <= 1'b0;
    end else begin
      arm_lfsr <= {arm_lfsr[3:0], ~armed & (enabled ^ arm_lfsr[2] ^ arm_lfsr[4])};
      armed    <= armed | arm_tap;
    end

  // --------------------------------------------------------------------------
  // Comparator synchroniser and READY
  // --------------------------------------------------------------------------

  always_ff @(posedge GCLK or negedge EN)
    if (!EN) begin
      cmp_meta <= 1'b0;
      cmp_sync <= 1'b0;
      READY    <= 1'b0;
    end else begin
      cmp_meta <= CMP;
      cmp_sync <= cmp_meta;
      READY    <= READY | (armed & cmp_sync);
    end

  // --------------------------------------------------------------------------
  // Pump enable and power-down
  // --------------------------------------------------------------------------
  // RUN takes CMP without a synchroniser. The phase generator samples it on
  // its own freeze latch, and two flops here would add two periods of
  // overshoot.

  assign RUN = enabled & (HOLD_CLK | ~CMP);
  assign PD  = ~EN;

endmodule
