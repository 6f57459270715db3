// ============================================================================
// ctrl_bench.sv  Self-checking controller testbench around the model
// ============================================================================

`timescale 1ns / 1ps

module ctrl_bench;

  // --------------------------------------------------------------------------
  // Timing and levels
  // --------------------------------------------------------------------------
  // Edges are GCLK rising edges counted from EN rising. The release is the
  // second edge (RUN allowed), armed is set 16 edges later, and READY can rise
  // from the edge after that. CMP takes two edges through the synchroniser.

  localparam real HALF_PERIOD  = 50.0;      // ns
  localparam real PERIOD       = 2.0 * HALF_PERIOD;
  localparam int  RELEASE_EDGE = 2;
  localparam int  ARM_EDGE     = RELEASE_EDGE + 16;
  localparam int  SYNC_EDGES   = 2;
  localparam real STEP         = 0.001;     // ns, settling of zero-delay logic
  localparam real WAKE_LIMIT   = 20000.0;   // ns, EN to READY
  localparam real TIME_LIMIT   = 1.0e6;     // ns, whole run
  localparam real LOAD         = 20.0e-6;   // A
  localparam real V_UPPER      = 4.03;      // V

  // --------------------------------------------------------------------------
  // Model
  // --------------------------------------------------------------------------
  // EN starts unknown and falls at 1 ns, so that the asynchronous reset sees
  // an edge.

  logic CLK      = 1'b0;
  logic EN;
  logic HOLD_CLK = 1'b0;
  logic EQ_OFF   = 1'b0;
  real  iload    = LOAD;
  real  vout;
  real  supply_charge;
  logic READY;

  glodub_model dut (
    .CLK           (CLK),
    .EN            (EN),
    .HOLD_CLK      (HOLD_CLK),
    .EQ_OFF        (EQ_OFF),
    .iload         (iload),
    .vout          (vout),
    .supply_charge (supply_charge),
    .READY         (READY)
  );

  // CLK keeps its level while stopped and restarts on the same 50 ns grid
  bit clock_running = 1'b1;

  always #(HALF_PERIOD)
    if (clock_running)
      CLK = ~CLK;

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  int    failures = 0;
  int    checks   = 0;
  int    reports  = 0;
  string scenario = "start";

  task automatic check(input bit pass, input string expectation);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %0.3f us, %s: expected %s", $realtime / 1000.0, scenario, expectation);
    end
  endtask

  // Monitor failures are counted per scenario and the first ones printed
  function automatic void report(input string message);
    if (reports < 30)
      $display("monitor %0.3f us, %s: %s", $realtime / 1000.0, scenario, message);
    reports++;
  endfunction

  // --------------------------------------------------------------------------
  // Reference of the specification
  // --------------------------------------------------------------------------
  // READY rises on the first edge after ARM_EDGE at which the CMP sampled
  // two edges earlier was high, and holds until EN falls.

  int   edges          = 0;
  int   ready_edge     = -1;
  real  ready_vout     = 0.0;
  int   cmp_rise_edge  = 0;
  bit   cmp_previous   = 1'b0;
  bit   cmp_before     = 1'b0;
  bit   ready_expected = 1'b0;
  event edge_counted;

  always @(posedge dut.gclk or negedge EN)
    if (EN !== 1'b1) begin
      edges          = 0;
      cmp_previous   = 1'b0;
      cmp_before     = 1'b0;
      ready_expected = 1'b0;
      ready_edge     = -1;
      cmp_rise_edge  = 0;
    end else begin
      edges++;
      if (edges > ARM_EDGE && cmp_before)
        ready_expected = 1'b1;
      cmp_before   = cmp_previous;
      cmp_previous = (dut.cmp === 1'b1);
      -> edge_counted;
    end

  function automatic bit run_expected();
    return EN === 1'b1 && edges >= RELEASE_EDGE && (HOLD_CLK === 1'b1 || dut.cmp === 1'b0);
  endfunction

  function automatic int max_int(input int a, input int b);
    return a > b ? a : b;
  endfunction

  // --------------------------------------------------------------------------
  // Monitors
  // --------------------------------------------------------------------------

  int  gclk_errors    = 0;
  int  run_errors     = 0;
  int  ready_errors   = 0;
  int  pd_errors      = 0;
  int  unknown_errors = 0;
  int  clock_rises    = 0;
  int  gclk_rises     = 0;
  int  output_events  = 0;
  real gclk_rise_time = -1.0e9;
  real gclk_fall_time = -1.0e9;

  // GCLK: whole CLK pulses only
  always @(posedge CLK)
    clock_rises++;

  always @(posedge dut.gclk) begin
    gclk_rises++;
    if (CLK !== 1'b1) begin
      gclk_errors++;
      report("GCLK rose while CLK was not high");
    end
    if ($realtime - gclk_fall_time < HALF_PERIOD - STEP) begin
      gclk_errors++;
      report($sformatf("GCLK low for only %0.3f ns", $realtime - gclk_fall_time));
    end
    gclk_rise_time = $realtime;
  end

  always @(negedge dut.gclk) begin
    if ($realtime - gclk_rise_time < HALF_PERIOD - STEP) begin
      gclk_errors++;
      report($sformatf("GCLK high for only %0.3f ns", $realtime - gclk_rise_time));
    end
    gclk_fall_time = $realtime;
  end

  always @(CLK or dut.gclk) begin
    #(STEP);
    if (dut.gclk === 1'b1 && CLK !== 1'b1) begin
      gclk_errors++;
      report("GCLK high while CLK is low");
    end
  end

  // RUN: combinational from CMP, HOLD_CLK and the release
  always @(dut.cmp or HOLD_CLK or EN or dut.gclk) begin
    #(STEP);
    if (dut.run !== run_expected()) begin
      run_errors++;
      report($sformatf("RUN %b with EN %b, edge %0d, HOLD_CLK %b, CMP %b",
                       dut.run, EN, edges, HOLD_CLK, dut.cmp));
    end
  end

  // READY: against the reference after every edge and EN change
  always @(posedge dut.gclk or EN) begin
    #(STEP);
    if (READY !== ready_expected) begin
      ready_errors++;
      report($sformatf("READY %b at edge %0d, the specification gives %b",
                       READY, edges, ready_expected));
    end
  end

  always @(EN) begin
    #(STEP);
    if (dut.pd !== ~EN) begin
      pd_errors++;
      report($sformatf("PD %b with EN %b", dut.pd, EN));
    end
  end

  // Unknowns, sampled off the 50 ns grid once reset has been applied.
  // Icarus 13 finds a concatenation that holds a net unknown, so each output
  // is tested alone.
  initial begin
    #2.5;
    forever begin
      #5.0;
      if ($isunknown(dut.gclk) || $isunknown(dut.run) || $isunknown(dut.pd) || $isunknown(READY)) begin
        unknown_errors++;
        report($sformatf("unknown output: GCLK %b, RUN %b, PD %b, READY %b",
                         dut.gclk, dut.run, dut.pd, READY));
      end
    end
  end

  always @(dut.gclk or dut.run or dut.pd or READY)
    output_events++;

  always @(posedge READY) begin
    ready_edge = edges;
    ready_vout = vout;
  end

  always @(posedge dut.cmp)
    cmp_rise_edge = edges;

  // --------------------------------------------------------------------------
  // Scenario bookkeeping
  // --------------------------------------------------------------------------

  int marks [5];

  task automatic begin_scenario(input string name);
    scenario = name;
    marks    = '{gclk_errors, run_errors, ready_errors, pd_errors, unknown_errors};
    $display("-- %0.3f us  %s", $realtime / 1000.0, name);
  endtask

  task automatic end_scenario();
    check(gclk_errors == marks[0], "GCLK made of whole CLK pulses, with no glitch");
    check(run_errors == marks[1], "RUN = enabled & (HOLD_CLK | ~CMP) after every input change");
    check(ready_errors == marks[2], "READY as the specification after every GCLK edge");
    check(pd_errors == marks[3], "PD = ~EN");
    check(unknown_errors == marks[4], "no unknown controller output");
  endtask

  // --------------------------------------------------------------------------
  // Stimulus helpers
  // --------------------------------------------------------------------------

  // EN moves 30 ns into the low half of CLK, away from every edge
  task automatic set_enable(input logic level);
    @(negedge CLK);
    #30.0;
    EN = level;
  endtask

  task automatic power_cycle(input real low_time);
    set_enable(1'b0);
    #(low_time);
    set_enable(1'b1);
  endtask

  // Returns on the edge itself, so that offsets can be counted from it
  task automatic wait_edge(input int number);
    fork
      while (edges < number) @(edge_counted);
      #((number - edges + 10) * PERIOD);
    join_any
    disable fork;
    if (edges < number)
      check(1'b0, $sformatf("GCLK edge %0d after EN rose", number));
  endtask

  task automatic wait_ready(output bit seen);
    real deadline;
    deadline = $realtime + WAKE_LIMIT;
    while (READY !== 1'b1 && $realtime < deadline)
      #1.0;
    seen = (READY === 1'b1);
  endtask

  task automatic wait_cmp(input logic level, input real limit, output bit seen);
    real deadline;
    deadline = $realtime + limit;
    while (dut.cmp !== level && $realtime < deadline)
      #1.0;
    seen = (dut.cmp === level);
  endtask

  task automatic wait_run(input logic level, input real limit, output bit seen);
    real deadline;
    deadline = $realtime + limit;
    while (dut.run !== level && $realtime < deadline)
      #1.0;
    seen = (dut.run === level);
  endtask

  task automatic stop_clock(input logic level);
    while (CLK !== level)
      @(CLK);
    clock_running = 1'b0;
  endtask

  // READY on the first trip after arming, or at arming when CMP was high
  task automatic check_trip_ready(input string reason);
    bit seen;
    int expected;
    wait_ready(seen);
    expected = max_int(ARM_EDGE + 1, cmp_rise_edge + SYNC_EDGES + 1);

    // An early READY is also flagged by the monitor on every edge up to the
    // expected one, so those edges are waited for within this scenario
    wait_edge(max_int(edges, expected) + 1);
    check(seen, $sformatf("READY within %0.0f us of EN rising (%s)", WAKE_LIMIT / 1000.0, reason));
    if (seen)
      $display("   READY on edge %0d, CMP rose after edge %0d, VOUT %0.3f V", ready_edge, cmp_rise_edge, ready_vout);
    if (seen)
      check(ready_edge == expected,
            $sformatf("READY on edge %0d, CMP rose after edge %0d (%s), seen on edge %0d",
                      expected, cmp_rise_edge, reason, ready_edge));
    if (seen && expected > ARM_EDGE + 1)
      check(ready_vout > V_UPPER - 0.08 && ready_vout < V_UPPER + 0.2,
            $sformatf("VOUT near the upper threshold when READY rose, seen %0.3f V", ready_vout));
  endtask

  // --------------------------------------------------------------------------
  // Scenarios
  // --------------------------------------------------------------------------

  task automatic reset_state();
    begin_scenario("reset with the clock running");
    #1.0 EN = 1'b0;
    #1000.0;
    check(gclk_rises == 0, "no GCLK pulse in reset");
    check(dut.run === 1'b0 && dut.pd === 1'b1 && READY === 1'b0,
          "RUN low, PD high and READY low in reset");
    check(dut.transitions == 0 && vout < 0.01, "no pump transition and VOUT at 0 V in reset");
    end_scenario();
  endtask

  task automatic wake_with_toggle();
    int rises;
    int transitions;
    begin_scenario("EN toggled during wake-up");
    set_enable(1'b1);
    wait_edge(8);
    #20.0;
    EN          = 1'b0;
    rises       = gclk_rises;
    transitions = dut.transitions;
    #(STEP);
    check(dut.run === 1'b0 && dut.pd === 1'b1 && READY === 1'b0,
          "RUN low, PD high and READY low at once when EN falls");
    check(dut.gclk === 1'b1, "the GCLK pulse in progress kept to its full width");
    #600.0;
    check(gclk_rises == rises, "no GCLK pulse with EN low");
    check(dut.transitions == transitions, "no pump transition with EN low");
    set_enable(1'b1);
    check_trip_ready("wake-up from 0 V after the toggle");
    end_scenario();
  endtask

  // EN falls in a burst, with GCLK high (30 ns before CLK falls) or low
  task automatic burst_toggle(input bit gclk_low);
    bit seen;
    int burst_start;
    int rises;
    int transitions;
    begin_scenario(gclk_low ? "EN toggled mid-burst, GCLK low" : "EN toggled mid-burst, GCLK high");
    #3000.0;
    wait_run(1'b0, 5000.0, seen);
    wait_run(1'b1, 5000.0, seen);
    check(seen, "a burst within 5 us in regulation");
    burst_start = dut.transitions;
    wait_edge(edges + 1);
    #(gclk_low ? 70.0 : 20.0);
    check(dut.run === 1'b1 && dut.transitions > burst_start && READY === 1'b1,
          "a burst in regulation when EN falls");
    EN          = 1'b0;
    rises       = gclk_rises;
    transitions = dut.transitions;
    #(STEP);
    check(dut.run === 1'b0 && dut.pd === 1'b1 && READY === 1'b0,
          "RUN low, PD high and READY low at once when EN falls");
    check(dut.gclk === !gclk_low, "GCLK unchanged when EN falls");
    #500.0;
    check(gclk_rises == rises && dut.gclk === 1'b0, "GCLK low with EN low");
    check(dut.transitions == transitions, "no pump transition with EN low");
    set_enable(1'b1);
    check_trip_ready("wake-up from a partly discharged output");
    end_scenario();
  endtask

  task automatic hold_clock();
    bit seen;
    int transitions;
    begin_scenario("HOLD_CLK high in regulation");
    #2000.0;
    wait_cmp(1'b1, 5000.0, seen);
    check(seen, "CMP high in regulation");
    wait_edge(edges + 1);
    #25.0;
    HOLD_CLK = 1'b1;
    #(STEP);
    check(dut.run === 1'b1, "RUN high at once when HOLD_CLK rises with CMP high");
    wait_edge(edges + 1);
    #1.0;
    transitions = dut.transitions;
    wait_edge(edges + 10);
    #1.0;
    check(dut.transitions - transitions == 20, "a pump transition on every GCLK edge with HOLD_CLK high");
    #5000.0;
    check(vout > V_UPPER + 0.3 && dut.cmp === 1'b1,
          $sformatf("VOUT well past the upper threshold, seen %0.3f V", vout));
    check(dut.run === 1'b1 && READY === 1'b1, "RUN and READY high");
    end_scenario();
  endtask

  // HOLD_CLK stays high, so VOUT stays above the threshold through a short
  // power-down and CMP is high before arming.
  task automatic held_trip();
    begin_scenario("trip before arming, from the held output");
    power_cycle(200.0);
    check_trip_ready("CMP high before arming");
    check(cmp_rise_edge + SYNC_EDGES < ARM_EDGE && dut.cmp === 1'b1,
          $sformatf("CMP high from before arming, seen rising after edge %0d", cmp_rise_edge));
    end_scenario();
  endtask

  task automatic equalisation_off();
    real charge [3];
    int  rises [3];
    int  transitions [3];
    int  events;
    logic [3:0] outputs;
    begin_scenario("EQ_OFF with the clock held on");

    // VOUT settles within a few Ro CL of the end of the VPUMP ramp
    #15000.0;
    for (int window = 0; window < 3; window++) begin
      wait_edge(edges + 1);
      #20.0;
      events  = output_events;
      outputs = {dut.gclk, dut.run, dut.pd, READY};
      EQ_OFF  = (window == 1);
      #10.0;
      if (window > 0)
        check(output_events == events && {dut.gclk, dut.run, dut.pd, READY} == outputs,
              "no controller output change when EQ_OFF moves");
      charge[window]      = supply_charge;
      rises[window]       = gclk_rises;
      transitions[window] = dut.transitions;
      #(10.0 * PERIOD);
      charge[window]      = supply_charge - charge[window];
      rises[window]       = gclk_rises - rises[window];
      transitions[window] = dut.transitions - transitions[window];
    end
    $display("   supply charge over 1 us: %0.2f pC, EQ_OFF high %0.2f pC, %0.2f pC",
             charge[0] * 1.0e12, charge[1] * 1.0e12, charge[2] * 1.0e12);
    check(rises[1] == rises[0] && rises[2] == rises[0] &&
          transitions[1] == transitions[0] && transitions[2] == transitions[0],
          "the same GCLK pulses and pump transitions with EQ_OFF high");
    check(charge[1] > charge[0] && charge[1] > charge[2],
          "more supply charge with EQ_OFF high than on either side of it");
    end_scenario();
  endtask

  task automatic hold_release();
    bit seen;
    begin_scenario("HOLD_CLK released");
    wait_edge(edges + 1);
    #30.0;
    HOLD_CLK = 1'b0;
    #(STEP);
    check(dut.run === 1'b0, "RUN low at once when HOLD_CLK falls with CMP high");

    // A heavier load brings VOUT back to regulation sooner
    iload = 10.0 * LOAD;
    wait_cmp(1'b0, 10000.0, seen);
    iload = LOAD;
    check(seen, "CMP low as the load discharges VOUT");
    #3000.0;
    check(vout > 3.9 && vout < 4.1 && READY === 1'b1,
          $sformatf("regulation with READY high, VOUT %0.3f V", vout));
    end_scenario();
  endtask

  task automatic clock_stop(input logic level);
    bit seen;
    int rises;
    int clocks;
    int transitions;
    begin_scenario(level ? "CLK stopped high and restarted" : "CLK stopped low and restarted");
    #2000.0;
    stop_clock(level);
    #(STEP);
    rises       = gclk_rises;
    transitions = dut.transitions;
    check(dut.gclk === level, "GCLK at the level CLK stopped at");
    #3000.0;
    check(gclk_rises == rises && dut.gclk === level, "GCLK still while CLK is stopped");
    check(READY === 1'b1, "READY held while CLK is stopped");
    if (!level) begin
      check(dut.transitions == transitions, "no pump transition while CLK is stopped low");
      check(dut.cmp === 1'b0 && dut.run === 1'b1, "RUN high on CMP alone while CLK is stopped");
    end
    clocks        = clock_rises;
    rises         = gclk_rises;
    clock_running = 1'b1;
    repeat (20) @(posedge CLK);
    #(STEP);
    check(gclk_rises - rises == clock_rises - clocks, "a GCLK pulse for every CLK pulse after the restart");
    wait_cmp(1'b1, 5000.0, seen);
    check(seen && READY === 1'b1, "regulation again after the restart");
    end_scenario();
  endtask

  // --------------------------------------------------------------------------
  // Scenarios with CMP forced
  // --------------------------------------------------------------------------

  task automatic forced_trip_before_arming();
    begin_scenario("trip before arming, CMP forced high");
    force dut.cmp = 1'b1;
    power_cycle(300.0);
    wait_edge(ARM_EDGE + 4);
    check(ready_edge == ARM_EDGE + 1, $sformatf("READY on edge %0d, seen on edge %0d", ARM_EDGE + 1, ready_edge));
    end_scenario();
  endtask

  task automatic forced_wake_toggle();
    begin_scenario("EN toggled before arming, CMP forced high");
    power_cycle(300.0);
    wait_edge(ARM_EDGE - 8);
    #20.0;
    EN = 1'b0;
    #300.0;
    set_enable(1'b1);
    wait_edge(ARM_EDGE + 4);
    check(ready_edge == ARM_EDGE + 1,
          $sformatf("READY on edge %0d after the second EN rise, seen on edge %0d", ARM_EDGE + 1, ready_edge));
    end_scenario();
  endtask

  task automatic forced_clock_stop();
    int rises;
    begin_scenario("CLK stopped before arming, CMP forced high");
    power_cycle(300.0);
    wait_edge(ARM_EDGE - 8);
    stop_clock(1'b0);
    rises = gclk_rises;
    #2000.0;
    check(gclk_rises == rises && READY === 1'b0, "no GCLK pulse and READY low while CLK is stopped");
    clock_running = 1'b1;
    wait_edge(ARM_EDGE + 4);
    check(ready_edge == ARM_EDGE + 1,
          $sformatf("READY on edge %0d counted over the stop, seen on edge %0d", ARM_EDGE + 1, ready_edge));
    end_scenario();
  endtask

  // CMP rises between edge and edge + 1, around arming
  task automatic forced_trip_edges();
    int expected;
    begin_scenario("CMP trips around arming");
    for (int edge_number = ARM_EDGE - 4; edge_number <= ARM_EDGE + 1; edge_number++) begin
      force dut.cmp = 1'b0;
      power_cycle(300.0);
      wait_edge(edge_number);
      #40.0;
      force dut.cmp = 1'b1;
      expected = max_int(ARM_EDGE + 1, edge_number + SYNC_EDGES + 1);
      wait_edge(expected + 2);
      check(READY === 1'b1 && ready_edge == expected,
            $sformatf("READY on edge %0d for CMP rising after edge %0d, seen on edge %0d",
                      expected, edge_number, ready_edge));
    end
    end_scenario();
  endtask

  // Each offset is counted from a GCLK rising edge. An offset of 0 is left
  // out. A CMP change on the sampling edge is a race in zero-delay
  // simulation, and the synchroniser is there to settle it.
  task automatic forced_cmp_phases();
    real offsets [11] = '{1.0, 10.0, 25.0, 40.0, 49.0, 50.0, 51.0, 60.0, 75.0, 90.0, 99.0};
    real offset;
    int  edge_number;
    begin_scenario("CMP moved at every phase of GCLK");
    foreach (offsets[index]) begin
      offset = offsets[index];
      force dut.cmp = 1'b0;
      power_cycle(300.0);
      wait_edge(ARM_EDGE + 3);
      check(READY === 1'b0, "READY low after arming with CMP low");

      // Pulse that no edge samples
      wait_edge(edges + 1);
      edge_number = edges;
      #(offset);
      force dut.cmp = 1'b1;
      #(STEP);
      check(dut.run === 1'b0, $sformatf("RUN low 1 ps after CMP rose %0.0f ns after an edge", offset));
      #(PERIOD - 0.5 - offset - STEP);
      force dut.cmp = 1'b0;
      #(STEP);
      check(dut.run === 1'b1, $sformatf("RUN high 1 ps after CMP fell %0.1f ns after an edge", PERIOD - 0.5));
      wait_edge(edge_number + 4);
      #1.0;
      check(READY === 1'b0, $sformatf("READY low after a CMP pulse from %0.0f to %0.1f ns that no edge sampled",
                                      offset, PERIOD - 0.5));

      // Pulse over exactly one edge
      wait_edge(edges + 1);
      edge_number = edges;
      #(offset);
      force dut.cmp = 1'b1;
      #(STEP);
      check(dut.run === 1'b0, $sformatf("RUN low 1 ps after CMP rose %0.0f ns after an edge", offset));
      wait_edge(edge_number + 1);
      #(offset);
      force dut.cmp = 1'b0;
      #(STEP);
      check(dut.run === 1'b1, $sformatf("RUN high 1 ps after CMP fell %0.0f ns after an edge", offset));
      wait_edge(edge_number + SYNC_EDGES);
      #1.0;
      check(READY === 1'b0, $sformatf("READY still low on edge %0d for CMP sampled on edge %0d, offset %0.0f ns",
                                      edge_number + SYNC_EDGES, edge_number + 1, offset));
      wait_edge(edge_number + SYNC_EDGES + 1);
      #1.0;
      check(READY === 1'b1, $sformatf("READY high on edge %0d for CMP sampled on edge %0d, offset %0.0f ns",
                                      edge_number + SYNC_EDGES + 1, edge_number + 1, offset));
      wait_edge(edge_number + SYNC_EDGES + 4);
      #1.0;
      check(READY === 1'b1, "READY held with CMP low");
    end
    end_scenario();
  endtask

  // After the release the model's CMP keeps the forced level until its
  // comparator decides again, which a wake-up from a low output makes it do.
  task automatic wake_after_release();
    begin_scenario("wake-up after CMP is released");
    release dut.cmp;
    power_cycle(2500.0);
    check_trip_ready("wake-up after the forced scenarios");
    end_scenario();
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    reset_state();
    wake_with_toggle();
    burst_toggle(1'b0);
    burst_toggle(1'b1);
    hold_clock();
    held_trip();
    equalisation_off();
    hold_release();
    clock_stop(1'b0);
    clock_stop(1'b1);
    forced_trip_before_arming();
    forced_wake_toggle();
    forced_clock_stop();
    forced_trip_edges();
    forced_cmp_phases();
    wake_after_release();

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("ctrl_bench finished");
    $finish;
  end

  // A run that hangs prints no end line, so the script fails it
  initial begin
    #(TIME_LIMIT);
    $display("ctrl_bench stopped at %0.0f us in %s", TIME_LIMIT / 1000.0, scenario);
    $finish;
  end

endmodule
