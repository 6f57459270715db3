// ============================================================================
// ctrl_reset_tb.sv  Controller outputs known after reset, every input case
// ============================================================================
// The same testbench runs on the RTL and on the mapped netlist. No flop or
// latch is given an initial value, so all of them start unknown.

`timescale 1ns/1ps

module ctrl_reset_tb;

  // --------------------------------------------------------------------------
  // Cases and timeline
  // --------------------------------------------------------------------------
  // Case index = hold + 2 * compare mode + 6 * phase + 12 * start. Compare
  // modes: low, high from the start, and high from after arming in each run.
  // EN moves 30 ns into the low half of CLK (phase 0) or the high half (phase
  // 1). Before reset, EN is unknown (start 0) or high (start 1).
  //
  // Every stimulus edge lies on a 10 ns grid and every sample 5 ns after it,
  // so the unit delays of the cell models never meet a sample and the RTL and
  // netlist traces can be compared line by line.

  localparam int  CASES        = 24;
  localparam real HALF_PERIOD  = 50.0;

  localparam real RESET_START  = 300.0;
  localparam real FIRST_START  = 800.0;
  localparam real SECOND_RESET = 4800.0;
  localparam real SECOND_START = 5100.0;
  localparam real END_TIME     = 8200.0;
  localparam real SAMPLE_STEP  = 10.0;

  localparam real COMPARE_RISE_1 = 3060.0;
  localparam real COMPARE_FALL_1 = 4060.0;
  localparam real COMPARE_RISE_2 = 7060.0;

  logic             clock = 1'b0;
  logic [CASES-1:0] enable;
  logic [CASES-1:0] compare;
  logic [CASES-1:0] hold;
  wire  [CASES-1:0] gated_clock;
  wire  [CASES-1:0] run;
  wire  [CASES-1:0] power_down;
  wire  [CASES-1:0] ready;

  real reset_time [CASES];
  real gate_time  [CASES];

  always #(HALF_PERIOD) clock = ~clock;

  // CLK rises at 50 ns and falls at 100 ns in every 100 ns period
  function automatic real first_clock_fall(input real time_ns);
    real period = 2.0 * HALF_PERIOD;
    real phase  = time_ns - period * $floor(time_ns / period);
    return phase < HALF_PERIOD ? time_ns : time_ns - phase + period;
  endfunction

  task automatic wait_until(input real time_ns);
    if (time_ns > $realtime)
      #(time_ns - $realtime);
  endtask

  // --------------------------------------------------------------------------
  // Controllers and their stimulus
  // --------------------------------------------------------------------------

  for (genvar index = 0; index < CASES; index++) begin : cases

    localparam int  HOLD   = index % 2;
    localparam int  MODE   = (index / 2) % 3;
    localparam real OFFSET = ((index / 6) % 2) ? 80.0 : 30.0;
    localparam int  START  = index / 12;

    glodub_ctrl dut (
      .CLK      (clock),
      .EN       (enable[index]),
      .CMP      (compare[index]),
      .HOLD_CLK (hold[index]),
      .GCLK     (gated_clock[index]),
      .RUN      (run[index]),
      .PD       (power_down[index]),
      .READY    (ready[index])
    );

    initial begin
      reset_time[index] = RESET_START + OFFSET;
      gate_time[index]  = first_clock_fall(RESET_START + OFFSET);
      hold[index]       = HOLD[0];
      compare[index]    = (MODE == 1);
      enable[index]     = START ? 1'b1 : 1'bx;

      wait_until(RESET_START + OFFSET);
      enable[index] = 1'b0;
      wait_until(FIRST_START + OFFSET);
      enable[index] = 1'b1;

      if (MODE == 2) begin
        wait_until(COMPARE_RISE_1);
        compare[index] = 1'b1;
        wait_until(COMPARE_FALL_1);
        compare[index] = 1'b0;
      end

      wait_until(SECOND_RESET + OFFSET);
      enable[index] = 1'b0;
      wait_until(SECOND_START + OFFSET);
      enable[index] = 1'b1;

      if (MODE == 2) begin
        wait_until(COMPARE_RISE_2);
        compare[index] = 1'b1;
      end
    end

  end

  // --------------------------------------------------------------------------
  // Sampling
  // --------------------------------------------------------------------------
  // Samples before reset are counted apart. They must show unknowns, or the
  // simulator has given the flops a value and the test proves nothing.
  //
  // GCLK is checked from the first CLK fall in reset. The gate latch is
  // opaque while CLK is high, so a reset that starts then lets the pulse in
  // progress finish, and after an unknown EN that pulse is unknown.

  int    unknown_outputs      = 0;
  int    unknown_before_reset = 0;
  int    samples              = 0;
  int    reported             = 0;
  int    trace                = 0;
  string trace_path;

  function automatic int count_unknown(input int index, input bit with_clock);
    return (with_clock ? $isunknown(gated_clock[index]) : 0) + $isunknown(run[index]) +
           $isunknown(power_down[index]) + $isunknown(ready[index]);
  endfunction

  initial begin
    bit with_clock;

    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0)
        $fatal(1, "cannot write %s", trace_path);
    end

    for (real now = 5.0; now < END_TIME; now += SAMPLE_STEP) begin
      wait_until(now);

      for (int index = 0; index < CASES; index++) begin
        if (now < reset_time[index]) begin
          unknown_before_reset += count_unknown(index, 1'b1);
          continue;
        end

        with_clock = now >= gate_time[index];
        samples   += with_clock ? 4 : 3;
        if (count_unknown(index, with_clock) != 0) begin
          unknown_outputs += count_unknown(index, with_clock);
          if (reported < 20) begin
            $display("unknown output in case %0d at %0.0f ns: GCLK %b, RUN %b, PD %b, READY %b",
                     index, now, gated_clock[index], run[index], power_down[index], ready[index]);
            reported++;
          end
        end

        if (trace != 0)
          $fwrite(trace, "%0.0f %0d %b %b %b %b\n", now, index,
                  gated_clock[index], run[index], power_down[index], ready[index]);
      end
    end

    if (trace != 0)
      $fclose(trace);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("unknown_before_reset = %0d", unknown_before_reset);
    $display("samples = %0d", samples);
    $display("ctrl_reset_tb finished");
    $finish;
  end

endmodule
