`timescale 1ns / 1ps

module model_tb #(
  parameter real GAIN_LOW_DB, GAIN_MID_DB, GAIN_HIGH_DB,
  parameter real GBW_MHZ, DOUBLET_ZERO_MHZ, DOUBLET_POLE_MHZ, HIGH_ZERO_MHZ, HIGH_POLE_MHZ,
  parameter real POLE2_MHZ,
  parameter real SLEW_UP_V_US, SLEW_DOWN_V_US,
  parameter real OFFSET_MV, AZ_LEVEL_V, FEEDBACK, CIN_CF, HOLD_NS, VDD_V,
  parameter real FEEDBACK_X1, FEEDBACK_X2, FEEDBACK_X8, CIN_CF_X1, CIN_CF_X2, CIN_CF_X8,
  parameter real COL_TAU_NS,
  parameter real LEAK_PA = 0.0,
  parameter real CIN_FF = 400.0,
  parameter real RESET_V = 1.0,
  parameter real SWING_V = 0.1,
  parameter real VREF_V = 0.4,
  parameter int MODE = 0,          // 0: the settle deck's read, 1: a ramp of READS reads
  parameter int READS = 64,
  parameter real SETTLE_NS = 1200.0,
  parameter real STEP_NS = 0.01,
  parameter string OUT_FILE = "model.txt"
);

  logic az = 1'b1;
  logic fb = 1'b0;
  logic hold = 1'b0;
  logic [1:0] gain = 2'b10;
  real source = RESET_V;
  real col = RESET_V;
  real vref = VREF_V;
  real out, held, sum;

  readout #(
    .GAIN_LOW_DB(GAIN_LOW_DB), .GAIN_MID_DB(GAIN_MID_DB), .GAIN_HIGH_DB(GAIN_HIGH_DB),
    .GBW_MHZ(GBW_MHZ), .DOUBLET_ZERO_MHZ(DOUBLET_ZERO_MHZ), .DOUBLET_POLE_MHZ(DOUBLET_POLE_MHZ),
    .HIGH_ZERO_MHZ(HIGH_ZERO_MHZ), .HIGH_POLE_MHZ(HIGH_POLE_MHZ), .POLE2_MHZ(POLE2_MHZ), .SLEW_UP_V_US(SLEW_UP_V_US), .SLEW_DOWN_V_US(SLEW_DOWN_V_US),
    .OFFSET_MV(OFFSET_MV), .AZ_LEVEL_V(AZ_LEVEL_V), .FEEDBACK(FEEDBACK), .CIN_CF(CIN_CF),
    .FEEDBACK_X1(FEEDBACK_X1), .FEEDBACK_X2(FEEDBACK_X2), .FEEDBACK_X8(FEEDBACK_X8),
    .CIN_CF_X1(CIN_CF_X1), .CIN_CF_X2(CIN_CF_X2), .CIN_CF_X8(CIN_CF_X8),
    .HOLD_NS(HOLD_NS), .VDD_V(VDD_V), .LEAK_PA(LEAK_PA), .CIN_FF(CIN_FF), .STEP_NS(STEP_NS)
  ) dut (
    .az(az), .fb(fb), .hold(hold), .gain(gain), .col(col), .vref(vref), .out(out), .held(held), .sum(sum)
  );

  // column line, one pole from the bench source through 2 kohm into the line and cin
  localparam real KC = 1.0 - $exp(-STEP_NS / COL_TAU_NS);
  always #(STEP_NS) col = col + KC * (source - col);

  integer file;
  real start;

  // one read: auto-zero 300 ns at the reset level, release, step at 500 ns, then settling
  task automatic read_row(input real step);
    az = 1'b1;
    fb = 1'b0;
    hold = 1'b0;
    source = RESET_V;
    #300;
    az = 1'b0;
    fb = 1'b1;
    hold = 1'b1;
    #199;
    start = held;
    #1;
    source = RESET_V - step;
    #(SETTLE_NS);
  endtask

  initial begin
    file = $fopen(OUT_FILE, "w");
    if (file == 0) begin
      $display("model_tb: cannot write %s", OUT_FILE);
      $finish;
    end
    if (MODE == 0) begin
      fork
        read_row(SWING_V);
        forever begin
          $fdisplay(file, "%.4f %.9f %.9f", $realtime, held, col);
          #0.1;
        end
      join_any
      disable fork;
    end else begin
      if (READS < 2) begin
        $display("model_tb: a ramp needs two reads at least");
        $finish;
      end
      for (int k = 0; k < READS; k++) begin
        read_row(k * SWING_V / (READS - 1));
        $fdisplay(file, "%0d %.9f %.9f %.9f", k, k * SWING_V / (READS - 1), start, held);
      end
    end
    $fclose(file);
    $display("model_tb: done");
    $finish;
  end

endmodule
