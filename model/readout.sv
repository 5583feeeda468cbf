`timescale 1ns / 1ps

module readout #(
  parameter real GAIN_LOW_DB,        // OTA DC gain at out 0.4 V
  parameter real GAIN_MID_DB,        // at out 0.6 V
  parameter real GAIN_HIGH_DB,       // at out 0.8 V
  parameter real GBW_MHZ,            // OTA gain-bandwidth, loop unity frequency over FEEDBACK
  parameter real DOUBLET_ZERO_MHZ,   // slow doublet of the boosted cascode, below the crossing
  parameter real DOUBLET_POLE_MHZ,
  parameter real HIGH_ZERO_MHZ,      // pole-zero pair above the crossing
  parameter real HIGH_POLE_MHZ,
  parameter real POLE2_MHZ,          // far pole of the loop
  parameter real SLEW_UP_V_US,       // output slew rate, rising
  parameter real SLEW_DOWN_V_US,     // output slew rate, falling
  parameter real OFFSET_MV,          // residual offset at the column
  parameter real AZ_LEVEL_V,         // summing node and output level in auto-zero
  parameter real FEEDBACK,           // Cf over the summing node's total capacitance, x4
  parameter real CIN_CF,             // Cin over Cf, x4
  parameter real FEEDBACK_X1,        // the same in the other modes
  parameter real FEEDBACK_X2,
  parameter real FEEDBACK_X8,
  parameter real CIN_CF_X1,
  parameter real CIN_CF_X2,
  parameter real CIN_CF_X8,
  parameter real HOLD_NS,            // hold switch time constant into its load
  parameter real VDD_V,              // output rails are 0 and VDD_V
  parameter real LEAK_PA = 0.0,      // current into the floating summing node
  parameter real CIN_FF = 400.0,     // cin in fF, for the leakage's rate
  parameter real STEP_NS = 0.01      // integration step
) (
  input  logic az,
  input  logic fb,
  input  logic hold,
  input  logic [1:0] gain,
  input  real  col,
  input  real  vref,
  output real  out,
  output real  held,
  output real  sum
);

  localparam real PI = 3.141592653589793;
  localparam real WT = 2.0 * PI * GBW_MHZ * 1.0e-3;          // rad/ns
  localparam real WZ = 2.0 * PI * DOUBLET_ZERO_MHZ * 1.0e-3;
  localparam real WP = 2.0 * PI * DOUBLET_POLE_MHZ * 1.0e-3;
  localparam real WH = 2.0 * PI * HIGH_ZERO_MHZ * 1.0e-3;
  localparam real WQ = 2.0 * PI * HIGH_POLE_MHZ * 1.0e-3;
  localparam real W2 = 2.0 * PI * POLE2_MHZ * 1.0e-3;
  localparam real SR_UP = SLEW_UP_V_US * 1.0e-3;              // V/ns
  localparam real SR_DOWN = SLEW_DOWN_V_US * 1.0e-3;
  localparam real OFFSET = OFFSET_MV * 1.0e-3;
  // exact first-order updates over one step
  localparam real KP = 1.0 - $exp(-WP * STEP_NS);
  localparam real KQ = 1.0 - $exp(-WQ * STEP_NS);
  localparam real K2 = 1.0 - $exp(-W2 * STEP_NS);
  localparam real KH = 1.0 - $exp(-STEP_NS / HOLD_NS);
  // leakage in V/ns on cin; the summing node's capacitance is cin over a
  localparam real LEAK = LEAK_PA * 1.0e-12 / (CIN_FF * 1.0e-15) * 1.0e-9;

  // 1/A(v) through the three levels, g(v) = c0 + c1 u + c2 u^2 with u = v - 0.6
  localparam real G_LOW = 10.0 ** (-GAIN_LOW_DB / 20.0);
  localparam real G_MID = 10.0 ** (-GAIN_MID_DB / 20.0);
  localparam real G_HIGH = 10.0 ** (-GAIN_HIGH_DB / 20.0);
  localparam real C0 = G_MID;
  localparam real C1 = (G_HIGH - G_LOW) / 0.4;
  localparam real C2 = (G_HIGH + G_LOW - 2.0 * G_MID) / 0.08;

  // U(v), the integral of g, with g held at its edge values outside 0.4 to 0.8 V
  function automatic real g_integral(input real v);
    real u;
    real part;
    u = (v < 0.4 ? 0.4 : (v > 0.8 ? 0.8 : v)) - 0.6;
    part = C0 * u + C1 * u * u / 2.0 + C2 * u * u * u / 3.0;
    if (v < 0.4) return part + G_LOW * (v - 0.4);
    if (v > 0.8) return part + G_HIGH * (v - 0.8);
    return part;
  endfunction

  function automatic real finite_gain(input real v);
    return g_integral(v) - g_integral(AZ_LEVEL_V);
  endfunction

  // summing node weights of col and of the feedback plate in the selected mode
  // An unknown gain gives zero weights, so the output stays at vref and every
  // read but a dark one fails.
  real a;
  real b;
  real ratio;

  always_comb begin
    case (gain)
      2'b00:   begin ratio = CIN_CF_X1; b = FEEDBACK_X1; end
      2'b01:   begin ratio = CIN_CF_X2; b = FEEDBACK_X2; end
      2'b10:   begin ratio = CIN_CF;    b = FEEDBACK;    end
      2'b11:   begin ratio = CIN_CF_X8; b = FEEDBACK_X8; end
      default: begin ratio = 0.0;       b = 0.0;         end
    endcase
    a = ratio * b;
  end

  real x = AZ_LEVEL_V;   // integrator
  real d = AZ_LEVEL_V;   // doublet state
  real e = AZ_LEVEL_V;   // state of the pair above the crossing
  real q = 0.0;          // charge on the summing node over its capacitance
  real vfb = 0.0;        // output plate of cf
  real rate;
  real y;
  real z;
  real target;

  initial begin
    out = AZ_LEVEL_V;
    held = AZ_LEVEL_V;
    sum = AZ_LEVEL_V;
  end

  // release
  // The charge left on the summing node puts out at vref plus CIN_CF times the
  // residual offset for the column level of this instant.
  always @(negedge az) begin
    target = vref + ratio * OFFSET;
    q = AZ_LEVEL_V - finite_gain(target) - a * col - b * target;
  end

  // sum = q + a col + b vfb, with vfb at vref (fbrst) in auto-zero, out while fb,
  // and floating in between; in auto-zero the OTA is in unity feedback
  always #(STEP_NS) begin
    if (az) begin
      vfb = vref;
      sum = out;
    end else begin
      if (fb) vfb = out;
      q = q + LEAK * a * STEP_NS;
      sum = q + a * col + b * vfb;
    end

    // slew-limited integrator, dx/dt = sr tanh(wt (vaz - sum - U(x)) / sr)
    rate = WT * (AZ_LEVEL_V - sum - finite_gain(x));
    if (rate > 0.0) rate = SR_UP * $tanh(rate / SR_UP);
    else rate = SR_DOWN * $tanh(rate / SR_DOWN);
    x = x + rate * STEP_NS;
    if (x < 0.0) x = 0.0;
    if (x > VDD_V) x = VDD_V;

    // slow doublet (1 + s/wz) / (1 + s/wp), the pair above the crossing, the far pole
    d = d + KP * (x - d);
    y = (WP / WZ) * x + (1.0 - WP / WZ) * d;
    e = e + KQ * (y - e);
    z = (WQ / WH) * y + (1.0 - WQ / WH) * e;
    out = out + K2 * (z - out);

    if (hold) held = held + KH * (out - held);
  end

endmodule
