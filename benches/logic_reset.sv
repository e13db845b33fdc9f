// Controller reset from unknown flops

`timescale 1ns / 1ps

module logic_reset;

  localparam int Outputs = 33;

  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic cal = 1'b0;
  logic cmp = 1'b0;

  logic [17:0] enables;
  logic [2:0]  exp_out;
  logic [7:0]  mant_out;
  logic        done, busy, ovf, unf;
  logic [Outputs-1:0] outputs;
  logic [Outputs-1:0] unknown = '0;

  // Flops and the clock-gate latch keep Icarus's X until the reset reaches them
  `include "logic_dut.svh"

  assign outputs = {enables, exp_out, mant_out, done, busy, ovf, unf};

  always #500ns clk = !clk;

  // 1.5 pF less 0.1 count on an ideal charge, trip at 124 counts
  real charge = 0.0;
  always @(posedge clk) begin
    #40ns;
    if (enables[15] === 1'b1) charge = 0.0;
    if (enables[6] === 1'b1) charge = charge + 29.99;
    if (enables[11] === 1'b1) charge = charge - 1.0;
    #520ns;
    cmp = enables[12] === 1'b1 ? charge >= 0.0 : charge >= 124.0;
  end

  // Collect unknown bits before each P1 once the reset has been applied
  task automatic look;
    for (int bit_index = 0; bit_index < Outputs; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
  endtask

  bit watching = 1'b0;
  always @(posedge clk) begin
    #20ns;
    if (watching) look();
  end

  initial begin
    $display("outputs before reset: %b", outputs);

    // hold the reset from the start for three clocks
    #1ns rst_n = 1'b0;
    #10ns watching = 1'b1;
    look();
    repeat (3) @(posedge clk);
    #100ns rst_n = 1'b1;
    $display("reset released, outputs %b", outputs);

    // idle clocks with START low
    repeat (6) @(posedge clk);
    $display("idle outputs %b", outputs);

    // one sensor conversion
    #100ns start = 1'b1;
    @(posedge clk);
    #100ns start = 1'b0;
    fork
      wait (done === 1'b1);
      repeat (400) @(posedge clk);
    join_any
    disable fork;
    repeat (3) @(posedge clk);
    #20ns;
    $display("conversion word n = %0d, m = %0d, ovf = %b, unf = %b", exp_out, mant_out, ovf, unf);
    if (exp_out !== 3'd3 || mant_out !== 8'd240) $display("the word is not n = 3, m = 240");

    for (int bit_index = Outputs - 1; bit_index >= 0; bit_index--)
      if (unknown[bit_index]) $display("output bit %0d was unknown after reset", bit_index);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
