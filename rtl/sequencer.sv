module sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic [1:0] gain_in,
  output logic rst,
  output logic tx,
  output logic sel,
  output logic az,
  output logic fb,
  output logic hold,
  output logic [1:0] gain
);

  localparam int unsigned ROW_CLOCKS = 65;
  localparam int unsigned LAST = ROW_CLOCKS - 1;

  logic [6:0] count;
  logic [6:0] count_next;

  assign count_next = (count == 7'(LAST)) ? 7'd0 : count + 7'd1;

  // row counter
  // The counter resets to the last count, so the first clock after release
  // enters count 0 and the outputs stay low until then.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count <= 7'(LAST);
    else
      count <= count_next;
  end

  // phase outputs, decoded from the next count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel  <= 1'b0;
      rst  <= 1'b0;
      az   <= 1'b0;
      fb   <= 1'b0;
      hold <= 1'b0;
      tx   <= 1'b0;
    end else begin
      sel  <= 1'b1;
      rst  <= count_next <= 7'd9;
      az   <= count_next <= 7'd24;
      fb   <= count_next >= 7'd25;
      hold <= count_next >= 7'd25 && count_next <= 7'd62;
      tx   <= count_next >= 7'd38 && count_next <= 7'd47;
    end
  end

  // gain register
  // gain_in is taken on the edge that opens the reset phase, so a change
  // never lands inside a read. The reset value is x4.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      gain <= 2'b10;
    else if (count_next == 7'd0)
      gain <= gain_in;
  end

endmodule
