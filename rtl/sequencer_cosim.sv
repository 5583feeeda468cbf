// d_cosim maps vector bits msb first: din[3] is the first input of the
// instance and dout[7] the first output.
module sequencer_cosim (
  input  logic [3:0] din,
  output logic [7:0] dout
);

  // din = {clk, rst_n, gain_in[1], gain_in[0]}
  // dout = {rst, tx, sel, az, fb, hold, gain[1], gain[0]}
  sequencer core (
    .clk    (din[3]),
    .rst_n  (din[2]),
    .gain_in(din[1:0]),
    .rst    (dout[7]),
    .tx     (dout[6]),
    .sel    (dout[5]),
    .az     (dout[4]),
    .fb     (dout[3]),
    .hold   (dout[2]),
    .gain   (dout[1:0])
  );

endmodule
