// ============================================================================
// glodub_run.sv  Model testbench for wake-up and long records
// ============================================================================
// The fitted parameters come in as the text of an override list,
// fit.svh, which glodub.model writes next to the run.

`timescale 1ns / 1ps

module glodub_run;

  // --------------------------------------------------------------------------
  // Run settings
  // --------------------------------------------------------------------------

  real    iload      = 20.0e-6;  // A
  real    stop_us    = 30.0;
  real    en_us      = 0.2;      // first EN rise
  real    period_us  = 0.0;      // EN cycle, 0 for a single wake-up
  real    high_us    = 0.0;      // EN high time within a cycle
  real    sample_ns  = 5.0;
  integer hold_clk   = 0;
  integer eq_off     = 0;

  initial begin
    void'($value$plusargs("iload=%f",     iload));
    void'($value$plusargs("stop_us=%f",   stop_us));
    void'($value$plusargs("en_us=%f",     en_us));
    void'($value$plusargs("period_us=%f", period_us));
    void'($value$plusargs("high_us=%f",   high_us));
    void'($value$plusargs("sample_ns=%f", sample_ns));
    void'($value$plusargs("hold_clk=%d",  hold_clk));
    void'($value$plusargs("eq_off=%d",    eq_off));
  end

  // --------------------------------------------------------------------------
  // Model
  // --------------------------------------------------------------------------

  logic CLK      = 1'b0;
  logic EN;
  logic HOLD_CLK = 1'b0;
  logic EQ_OFF   = 1'b0;
  logic READY;
  real  vout;
  real  supply_charge;
  real  load_energy = 0.0;

  glodub_model #(
`include "fit.svh"
  ) dut (
    .CLK           (CLK),
    .EN            (EN),
    .HOLD_CLK      (HOLD_CLK),
    .EQ_OFF        (EQ_OFF),
    .iload         (iload),
    .vout          (vout),
    .supply_charge (supply_charge),
    .READY         (READY)
  );

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  always #50 CLK = ~CLK;

  // EN starts unknown and falls at 1 ns, so that the controller's
  // asynchronous reset sees an edge.

  initial begin
    HOLD_CLK = (hold_clk != 0);
    EQ_OFF   = (eq_off != 0);
    #1 EN = 1'b0;
    #(en_us * 1000.0 - 1.0);
    EN = 1'b1;
    if (period_us > 0.0)
      forever begin
        #(high_us * 1000.0)                EN = 1'b0;
        #((period_us - high_us) * 1000.0)  EN = 1'b1;
      end
  end

  // --------------------------------------------------------------------------
  // Record
  // --------------------------------------------------------------------------
  // One row per sample: time (s), VOUT, CMP, READY, EN, supply charge (nC)
  // and load energy (nJ), the columns that glodub.measure reads.

  integer record;

  initial begin
    record = $fopen("model.dat", "w");
    $fdisplay(record, "time vout cmp ready en qsup eload");
    forever begin
      $fdisplay(record, "%.6e %.6f %0d %0d %0d %.6e %.6e", $realtime * 1.0e-9, vout,
                dut.cmp === 1'b1, READY === 1'b1, EN === 1'b1, supply_charge * 1.0e9, load_energy * 1.0e9);
      #(sample_ns);
      load_energy = load_energy + vout * (vout > 0.0 ? iload : 0.0) * sample_ns * 1.0e-9;
      if ($realtime >= stop_us * 1000.0) begin
        $fclose(record);
        $display("model run complete");
        $finish;
      end
    end
  end

endmodule
