// sinc3_decim outputs after reset from unknown registers

`timescale 1ns / 1ps

module decim_reset;

  localparam real PERIOD = 195.3125;
  localparam int SETTLE = 4;
  localparam int RESET = 2;
  localparam int RUN = 10 * 128;

  logic clk = 1'b0;
  logic rst = 1'b0;
  logic y = 1'bx;
  logic [21:0] dout;
  logic dvalid;
  logic counting = 1'b0;
  int unknown = 0;
  int checked = 0;
  int words = 0;
  int seed = 7;

  sinc3_decim dut (.clk, .rst, .y, .dout, .dvalid);

  always #(PERIOD / 2.0) clk = ~clk;

  function automatic int unknown_bits(input logic [22:0] value);
    int count;
    count = 0;
    for (int i = 0; i < 23; i++)
      if (value[i] === 1'bx || value[i] === 1'bz) count++;
    return count;
  endfunction

  // count unknown output bits in the middle of every cycle from the first reset edge
  always @(negedge clk) begin
    if (counting) begin
      unknown += unknown_bits({dvalid, dout});
      checked++;
      if (dvalid === 1'b1) words++;
    end
  end

  // change Y on the falling edge, as the comparator does
  always @(negedge clk) begin
    if (counting && !rst) y <= $random(seed);
  end

  initial begin
    // clock the registers while they are still unknown
    repeat (SETTLE) @(posedge clk);
    $display("unknown output bits before reset: %0d of 23", unknown_bits({dvalid, dout}));

    #1 rst = 1'b1;
    @(posedge clk);
    counting = 1'b1;
    repeat (RESET - 1) @(posedge clk);
    #1 rst = 1'b0;
    repeat (RUN) @(posedge clk);

    @(negedge clk);
    $display("%0d clocks checked from the first reset edge, %0d words", checked, words);
    // A clean count without a single word would show nothing, so it stops the run.
    if (words == 0 && unknown == 0) begin
      $display("no word came after reset, so the outputs were not exercised");
      $fatal(1);
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
