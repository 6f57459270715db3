// ============================================================================
// glodub.sv  Real-number model of the GLODUB rail
// ============================================================================
// The two doubler stages are one pump of N = 2 stages with the effective
// capacitor C of a chain, 2/C = 1/C1 + 1/C2 (24 pF and 8 pF). While it
// pumps, the output obeys
//
//   CL dVOUT/dt = (Vinf - VOUT)/Ro - Io,   Vinf = VPUMP (1 + N C/(C + Ct))
//   Ro          = N/(2 f C) coth(1/(4 f Ron C))
//
// so it settles toward Vinf - Io Ro with time constant Ro CL. The supply
// gives (N + 1) times the pump's output current plus Iq. Ron, Ct and Iq come
// from the pump bench at each corner, the comparator's levels and delay from
// its trip bench, and the VPUMP ramp and bias start from the header bench.
// The defaults are the fit at tt.

`timescale 1ns / 1ps

module glodub_model #(
  parameter real VDD           = 1.8,       // V
  parameter real F_CLK         = 10.0e6,    // Hz
  parameter real N             = 2.0,
  parameter real C             = 12.04e-12, // F, effective stage capacitor
  parameter real CL            = 200.3e-12, // F, Cres and the 100 pF load
  parameter real RON           = 1588.0,    // ohm
  parameter real CT            = 0.829e-12, // F
  parameter real IQ            = 63.1e-6,   // A, clock running
  parameter real IQ_EQ_OFF     = 72.4e-6,   // A, equalisation held off
  parameter real I_IDLE        = 9.77e-6,   // A, clock stopped
  parameter real V_UP          = 4.0175,    // V, upward trip at VOUT
  parameter real V_DOWN        = 3.9843,    // V, downward trip at VOUT
  parameter real T_CMP         = 30.3,      // ns, comparator decision
  parameter real T_VPUMP_10    = 1304.0,    // ns, EN to VPUMP at 10%
  parameter real T_VPUMP_90    = 3293.0,    // ns, EN to VPUMP at 90%
  parameter real T_BIAS        = 245.0,     // ns, EN to a valid decision
  parameter real V_START       = 0.914,     // V, VPUMP at which pumping starts
  parameter real R_DIV         = 13.0e6,    // ohm, comparator's divider
  parameter real I_PULL        = 0.4e-3,    // A, power-down pull-down
  parameter real T_STEP        = 1.0        // ns, integration step
) (
  input  logic CLK,
  input  logic EN,
  input  logic HOLD_CLK,
  input  logic EQ_OFF,
  input  real  iload,
  output real  vout,
  output real  supply_charge,
  output logic READY
);

  // --------------------------------------------------------------------------
  // Pump constants
  // --------------------------------------------------------------------------

  function automatic real coth(input real x);
    return (1.0 + $exp(-2.0 * x)) / (1.0 - $exp(-2.0 * x));
  endfunction

  localparam real RO   = N / (2.0 * F_CLK * C) * coth(1.0 / (4.0 * F_CLK * RON * C));
  localparam real GAIN = 1.0 + N * C / (C + CT);

  // --------------------------------------------------------------------------
  // Controller
  // --------------------------------------------------------------------------

  logic gclk;
  logic run;
  logic pd;
  logic cmp;

  glodub_ctrl ctrl (
    .CLK      (CLK),
    .EN       (EN),
    .CMP      (cmp),
    .HOLD_CLK (HOLD_CLK),
    .GCLK     (gclk),
    .RUN      (run),
    .PD       (pd),
    .READY    (READY)
  );

  // --------------------------------------------------------------------------
  // Freeze latch
  // --------------------------------------------------------------------------
  // Every GCLK edge is a transition if RUN is high at that edge, and the
  // pump then moves charge for the half period that follows.

  logic   pumping = 1'b0;
  integer transitions = 0;

  always @(gclk or pd) begin
    if (pd) begin
      pumping = 1'b0;
    end else if (gclk !== 1'bx) begin
      pumping = (run === 1'b1);
      if (pumping) transitions = transitions + 1;
    end
  end

  // --------------------------------------------------------------------------
  // Header soft start
  // --------------------------------------------------------------------------
  // VPUMP ramps at a constant slope through 10% and 90% of VDD at the
  // header bench's times. The switches pass no charge until VPUMP reaches
  // V_START, the level at which the pump bench's output begins to move.

  real en_time = 0.0;
  real vpump   = 0.0;
  real ramp;

  always @(posedge EN) en_time = $realtime;

  // --------------------------------------------------------------------------
  // Output and supply
  // --------------------------------------------------------------------------

  real  pump_current;
  real  supply_current;
  logic cmp_level = 1'b1;

  initial begin
    vout          = 0.0;
    supply_charge = 0.0;
    forever begin
      #(T_STEP);

      ramp  = 0.1 + 0.8 * ($realtime - en_time - T_VPUMP_10) / (T_VPUMP_90 - T_VPUMP_10);
      vpump = (EN === 1'b1) ? VDD * (ramp < 0.0 ? 0.0 : ramp > 1.0 ? 1.0 : ramp) : 0.0;

      pump_current   = (pumping && vpump >= V_START) ? (vpump * GAIN - vout) / RO : 0.0;
      if (pump_current < 0.0) pump_current = 0.0;
      supply_current = pumping ? (N + 1.0) * pump_current + (EQ_OFF ? IQ_EQ_OFF : IQ)
                               : (EN === 1'b1 ? I_IDLE : 0.0);

      vout = vout + (pump_current - (vout > 0.0 ? iload : 0.0) - vout / R_DIV
                     - (pd === 1'b1 && vout > 0.0 ? I_PULL : 0.0)) * T_STEP * 1.0e-9 / CL;
      if (vout < 0.0) vout = 0.0;
      supply_charge = supply_charge + supply_current * T_STEP * 1.0e-9;

      if (EN !== 1'b1 || $realtime - en_time < T_BIAS)  cmp_level = 1'b1;
      else if (vout > V_UP)                             cmp_level = 1'b1;
      else if (vout < V_DOWN)                           cmp_level = 1'b0;
    end
  end

  // --------------------------------------------------------------------------
  // Comparator
  // --------------------------------------------------------------------------
  // The decision is taken in the loop above, held high in power-down and
  // until the bias has started. Each change reaches CMP T_CMP later.

  always @(cmp_level) cmp <= #(T_CMP) cmp_level;

  initial cmp = 1'b1;

endmodule
