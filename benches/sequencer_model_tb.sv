`timescale 1ns / 1ps

module sequencer_model_tb #(
  parameter real GAIN_LOW_DB, GAIN_MID_DB, GAIN_HIGH_DB,
  parameter real GBW_MHZ, DOUBLET_ZERO_MHZ, DOUBLET_POLE_MHZ, HIGH_ZERO_MHZ, HIGH_POLE_MHZ,
  parameter real POLE2_MHZ,
  parameter real SLEW_UP_V_US, SLEW_DOWN_V_US,
  parameter real OFFSET_MV, AZ_LEVEL_V, FEEDBACK, CIN_CF, HOLD_NS, VDD_V,
  parameter real FEEDBACK_X1, FEEDBACK_X2, FEEDBACK_X8, CIN_CF_X1, CIN_CF_X2, CIN_CF_X8,
  parameter real COL_TAU_NS
);

  localparam int ROWS = 8;
  localparam int ROW_CLOCKS = 65;
  localparam real RESET_V = 1.0;
  localparam real VREF_V = 0.4;
  localparam real OUTPUT_SPAN_V = 0.4;
  // 0.05% of the output full scale
  localparam real TOLERANCE_V = 0.0005 * OUTPUT_SPAN_V;

  // phases of a row, in order, and the two states outside a row
  localparam int IDLE = 0;
  localparam int RESET = 1;
  localparam int RESET_SETTLE = 2;
  localparam int RELEASE = 3;
  localparam int RECOVER = 4;
  localparam int TRANSFER = 5;
  localparam int SETTLE = 6;
  localparam int HOLD = 7;
  localparam int NONE = 8;

  function automatic int clocks_of(input int p);
    case (p)
      RESET:        return 10;
      RESET_SETTLE: return 15;
      RELEASE:      return 1;
      RECOVER:      return 12;
      TRANSFER:     return 10;
      SETTLE:       return 15;
      HOLD:         return 2;
      default:      return 0;
    endcase
  endfunction

  function automatic int next_of(input int p);
    return (p == HOLD || p == IDLE) ? RESET : p + 1;
  endfunction

  function automatic string name_of(input int p);
    case (p)
      IDLE:         return "idle";
      RESET:        return "reset";
      RESET_SETTLE: return "reset settle";
      RELEASE:      return "release";
      RECOVER:      return "recover";
      TRANSFER:     return "transfer";
      SETTLE:       return "settle";
      HOLD:         return "hold";
      default:      return "no phase";
    endcase
  endfunction

  // rows: x4 from reset, then x8, x2, x1 and x4 again, each mode read from its first row
  function automatic logic [1:0] mode_of(input int k);
    case (k)
      0, 1:    return 2'b10;
      2, 3:    return 2'b11;
      4:       return 2'b01;
      5, 6:    return 2'b00;
      default: return 2'b10;
    endcase
  endfunction

  // share of the mode's column full scale in each row
  function automatic real share_of(input int k);
    case (k)
      1, 2, 4, 5: return 1.0;
      3, 7:       return 0.5;
      default:    return 0.0;
    endcase
  endfunction

  // phase of row k in which gain_in moves to the mode of row k + 1
  localparam int AT_RESET = 0;
  localparam int AT_TRANSFER = 1;
  localparam int AT_HOLD = 2;

  function automatic int change_of(input int k);
    case (k)
      3:       return AT_HOLD;
      4, 6:    return AT_RESET;
      default: return AT_TRANSFER;
    endcase
  endfunction

  function automatic int gain_of(input logic [1:0] mode);
    return 1 << mode;
  endfunction

  function automatic real swing_of(input int k);
    return share_of(k) * OUTPUT_SPAN_V / gain_of(mode_of(k));
  endfunction

  function automatic real feedback_of(input logic [1:0] mode);
    case (mode)
      2'b00:   return FEEDBACK_X1;
      2'b01:   return FEEDBACK_X2;
      2'b11:   return FEEDBACK_X8;
      default: return FEEDBACK;
    endcase
  endfunction

  function automatic real ratio_of(input logic [1:0] mode);
    case (mode)
      2'b00:   return CIN_CF_X1;
      2'b01:   return CIN_CF_X2;
      2'b11:   return CIN_CF_X8;
      default: return CIN_CF;
    endcase
  endfunction

  // held output of row k
  // The step falls short of the mode's gain by the static loop error, 1/(A beta) with the
  // OTA's mid-range gain. At x8 that is about 210 uV on a full-scale row, more than the
  // tolerance, so it is taken out here. The drawn array's ratios sit up to 0.22% from the
  // nominal gains (x1 in the extracted view, 860 uV on a full row), so the row is held to
  // its own cin over cf, and the gain rows hold the ratio.
  function automatic real expected_of(input int k);
    real ratio;
    real loop;
    ratio = ratio_of(mode_of(k));
    loop = 10.0 ** (GAIN_MID_DB / 20.0) * feedback_of(mode_of(k));
    return VREF_V + ratio * (OFFSET_MV * 1e-3 + swing_of(k) * (1.0 - 1.0 / loop));
  endfunction

  function automatic bit near(input real a, input real b);
    return a - b <= TOLERANCE_V && b - a <= TOLERANCE_V;
  endfunction

  function automatic string label_of(input int k);
    string scale;
    scale = share_of(k) == 0.0 ? "dark" : (share_of(k) < 1.0 ? "half" : "full");
    return $sformatf("x%0d, %s", gain_of(mode_of(k)), scale);
  endfunction

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [1:0] gain_in = mode_of(0);
  logic rst, tx, sel, az, fb, hold;
  logic [1:0] gain;

  real source = RESET_V;
  real col = RESET_V;
  real vref = VREF_V;
  real out, held, sum;

  sequencer control (
    .clk(clk), .rst_n(rst_n), .gain_in(gain_in), .rst(rst), .tx(tx), .sel(sel), .az(az), .fb(fb),
    .hold(hold), .gain(gain)
  );

  readout #(
    .GAIN_LOW_DB(GAIN_LOW_DB), .GAIN_MID_DB(GAIN_MID_DB), .GAIN_HIGH_DB(GAIN_HIGH_DB),
    .GBW_MHZ(GBW_MHZ), .DOUBLET_ZERO_MHZ(DOUBLET_ZERO_MHZ), .DOUBLET_POLE_MHZ(DOUBLET_POLE_MHZ),
    .HIGH_ZERO_MHZ(HIGH_ZERO_MHZ), .HIGH_POLE_MHZ(HIGH_POLE_MHZ), .POLE2_MHZ(POLE2_MHZ), .SLEW_UP_V_US(SLEW_UP_V_US), .SLEW_DOWN_V_US(SLEW_DOWN_V_US),
    .OFFSET_MV(OFFSET_MV), .AZ_LEVEL_V(AZ_LEVEL_V), .FEEDBACK(FEEDBACK), .CIN_CF(CIN_CF),
    .FEEDBACK_X1(FEEDBACK_X1), .FEEDBACK_X2(FEEDBACK_X2), .FEEDBACK_X8(FEEDBACK_X8),
    .CIN_CF_X1(CIN_CF_X1), .CIN_CF_X2(CIN_CF_X2), .CIN_CF_X8(CIN_CF_X8),
    .HOLD_NS(HOLD_NS), .VDD_V(VDD_V)
  ) dut (
    .az(az), .fb(fb), .hold(hold), .gain(gain), .col(col), .vref(vref), .out(out), .held(held), .sum(sum)
  );

  always #10 clk = ~clk;

  // bench column, one pole from its source
  localparam real KC = 1.0 - $exp(-0.01 / COL_TAU_NS);
  int row = -1;
  always #0.01 col = col + KC * (source - col);

  // gain_in moves during a row, and the sequencer must take it at the next row alone
  always @(posedge rst) begin
    row++;
    source = RESET_V;
    if (change_of(row) == AT_RESET) #3 gain_in = mode_of(row + 1);
  end

  always @(posedge tx) begin
    source = RESET_V - swing_of(row);
    if (change_of(row) == AT_TRANSFER) gain_in = mode_of(row + 1);
  end

  always @(negedge hold) if (row >= 0 && change_of(row) == AT_HOLD) gain_in = mode_of(row + 1);

  // misses
  int failures = 0;
  int clock = 0;

  task automatic miss(input string reason);
    failures++;
    $display("miss at clock %0d: %s", clock, reason);
  endtask

  function automatic int decode(input logic [5:0] now, input logic [5:0] last, input int previous);
    logic r, t, s, a, f, h;
    {r, t, s, a, f, h} = now;
    if (now == 6'b0) return IDLE;
    if (!s) return NONE;
    if (r && a && !t && !f && !h) return RESET;
    if (!r && a && !t && !f && !h) return RESET_SETTLE;
    if (!r && !a && t && f && h) return TRANSFER;
    if (!r && !a && !t && f && !h) return HOLD;
    if (!r && !a && !t && f && h) begin
      if (last[2]) return RELEASE;
      return (previous == TRANSFER || previous == SETTLE) ? SETTLE : RECOVER;
    end
    return NONE;
  endfunction

  // per-clock checks
  // Outputs are sampled 1 ns after each rising edge, once they have moved, so az falling
  // and fb rising on the same edge is no overlap. out is also taken just ahead of the edge,
  // as the end of the row that the edge closes.
  logic [5:0] now;
  logic [5:0] last = 6'b0;
  logic [1:0] last_gain = 2'b10;
  int phase = IDLE;
  int run = 0;
  int row_start = -1;
  int tx_fall = -1;
  int reads = 0;
  int ends = 0;
  bit released = 1'b0;
  real out_end;
  real out_release;
  real expected;

  always @(posedge clk) begin
    int found;
    out_end = out;
    #1;
    clock++;
    now = {rst, tx, sel, az, fb, hold};

    if ($isunknown(gain))
      miss($sformatf("gain %b unknown", gain));
    else if (gain !== last_gain && !(rst === 1'b1 && !last[5]))
      miss($sformatf("gain moved from %b to %b outside the start of a reset phase", last_gain, gain));
    last_gain = gain;

    if ($isunknown(now)) begin
      miss($sformatf("outputs %b unknown, {rst tx sel az fb hold}", now));
      found = NONE;
    end else begin
      if (rst && tx) miss("rst and tx high together");
      if (az && tx) miss("az and tx high together");
      if (az && fb) miss("az and fb high together");
      if (az && hold) miss("hold high while az is");

      // new row: the last one ends here
      if (rst && !last[5]) begin
        if (row_start >= 0) begin
          ends++;
          if (clock - row_start != ROW_CLOCKS)
            miss($sformatf("row %0d took %0d clocks, not %0d", row - 1, clock - row_start, ROW_CLOCKS));
          if (!released)
            miss($sformatf("row %0d ended with hold never released", row - 1));
          else if (!near(out_release, out_end))
            miss($sformatf("row %0d: out at the hold release %.6f V, at the end of the row %.6f V, %.0f uV apart",
                           row - 1, out_release, out_end, (out_release - out_end) * 1e6));
        end
        row_start = clock;
        released = 1'b0;
        if (row < ROWS && gain !== mode_of(row))
          miss($sformatf("row %0d opened with gain %b, not %b", row, gain, mode_of(row)));
      end

      if (!tx && last[4]) tx_fall = clock;

      // hold release: the held sample
      if (!hold && last[0]) begin
        released = 1'b1;
        out_release = out;
        reads++;
        if (tx_fall <= row_start)
          miss($sformatf("row %0d: hold released with no transfer before it", row));
        else if (clock - tx_fall < clocks_of(SETTLE))
          miss($sformatf("row %0d: hold released %0d clocks after tx fell, fewer than %0d",
                         row, clock - tx_fall, clocks_of(SETTLE)));
        expected = expected_of(row);
        $display("row %0d (%s): held %.6f V, expected %.6f V", row, label_of(row), held, expected);
        if (!near(held, expected))
          miss($sformatf("row %0d (%s): held %.0f uV off", row, label_of(row), (held - expected) * 1e6));
      end

      found = decode(now, last, phase);
      if (found == NONE) miss($sformatf("outputs %b match no phase, {rst tx sel az fb hold}", now));
    end

    // phase order and length
    if (found == phase) begin
      run++;
    end else begin
      if (phase != IDLE && phase != NONE && run != clocks_of(phase))
        miss($sformatf("%s phase lasted %0d clocks, not %0d", name_of(phase), run, clocks_of(phase)));
      if (phase != NONE && found != NONE && found != next_of(phase))
        miss($sformatf("%s phase followed %s", name_of(found), name_of(phase)));
      phase = found;
      run = 1;
    end
    last = now;
  end

  initial begin
    // reset, then the rows and a few clocks of the next
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (ROWS * ROW_CLOCKS + 3) @(posedge clk);
    #2;

    if (reads != ROWS) miss($sformatf("%0d held samples, not %0d", reads, ROWS));
    if (ends != ROWS) miss($sformatf("%0d rows ended, not %0d", ends, ROWS));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
