`timescale 1ns / 1ps

module sequencer_tb;

  localparam int ROW = 65;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [1:0] gain_in = 2'b01;
  logic rst, tx, sel, az, fb, hold;
  logic [1:0] gain;

  int unknowns = 0;
  int failures = 0;

  sequencer dut (
    .clk  (clk),
    .rst_n(rst_n),
    .gain_in(gain_in),
    .rst  (rst),
    .tx   (tx),
    .sel  (sel),
    .az   (az),
    .fb   (fb),
    .hold (hold),
    .gain (gain)
  );

  always #10 clk = ~clk;

  // expected {rst, tx, sel, az, fb, hold} at count n
  function automatic logic [5:0] phase(input int n);
    phase = {n <= 9, n >= 38 && n <= 47, 1'b1, n <= 24, n >= 25, n >= 25 && n <= 62};
  endfunction

  function automatic logic [5:0] outputs();
    return {rst, tx, sel, az, fb, hold};
  endfunction

  task automatic check_low(input string when);
    logic [5:0] now;
    now = outputs();
    if ($isunknown(now) || $isunknown(gain)) begin
      unknowns++;
      $display("unknown output %b, gain %b %s", now, gain, when);
    end else if (now !== 6'b0) begin
      failures++;
      $display("output %b not low %s", now, when);
    end else if (gain !== 2'b10) begin
      failures++;
      $display("gain %b, not its reset value 10, %s", gain, when);
    end
  endtask

  // gain_in steps every 11 clocks, so it changes inside reads as well
  function automatic logic [1:0] gain_for(input int k, input int offset);
    return 2'(k / 11 + offset);
  endfunction

  // edge counts, one hex digit an output in the order of phase()
  logic [23:0] rises;
  logic [23:0] falls;

  // check each clock against the table and count the edges
  // gain must follow gain_in at the first clock of a row and hold for the rest of it
  task automatic run_rows(input int clocks, input int offset);
    logic [5:0] previous;
    logic [5:0] now;
    logic [1:0] want_gain;
    previous = outputs();
    want_gain = gain;
    rises = '0;
    falls = '0;
    for (int k = 0; k < clocks; k++) begin
      gain_in = gain_for(k, offset);
      if (k % ROW == 0) want_gain = gain_in;
      @(posedge clk);
      #1;
      now = outputs();
      if ($isunknown(gain)) begin
        unknowns++;
        $display("unknown gain %b at clock %0d", gain, k);
      end else if (gain !== want_gain) begin
        failures++;
        $display("gain %b at clock %0d, expected %b", gain, k, want_gain);
      end
      if ($isunknown(now)) begin
        unknowns++;
        $display("unknown output %b at clock %0d", now, k);
      end else if (now !== phase(k % ROW)) begin
        failures++;
        $display("output %b at clock %0d, expected %b", now, k, phase(k % ROW));
      end
      for (int b = 0; b < 6; b++) begin
        if (now[b] === 1'b1 && previous[b] === 1'b0) rises[4*b +: 4] += 4'd1;
        if (now[b] === 1'b0 && previous[b] === 1'b1) falls[4*b +: 4] += 4'd1;
      end
      previous = now;
      @(negedge clk);
    end
  endtask

  task automatic check_edges(input logic [23:0] want_rises, input logic [23:0] want_falls);
    if (rises !== want_rises || falls !== want_falls) begin
      failures++;
      $display("edges: rises %h falls %h, expected %h and %h",
               rises, falls, want_rises, want_falls);
    end
  endtask

  initial begin
    // held in reset
    repeat (3) begin
      @(posedge clk);
      #1 check_low("during reset");
    end

    // two rows from release
    @(negedge clk) rst_n = 1'b1;
    run_rows(2 * ROW, 3);
    check_edges(24'h221222, 24'h220212);

    // reset during transfer clears every output at once
    repeat (40) @(posedge clk);
    #3 rst_n = 1'b0;
    #1 check_low("after reset during transfer");
    repeat (2) @(posedge clk);
    #1 check_low("during second reset");

    // restart at count 0
    @(negedge clk) rst_n = 1'b1;
    run_rows(30, 1);
    check_edges(24'h101111, 24'h100100);

    $display("unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    if (unknowns != 0 || failures != 0)
      $stop;
    $finish;
  end

endmodule
