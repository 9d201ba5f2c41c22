// vco_ctrl reset test

`timescale 1ns/1ps

module vco_ctrl_reset_tb;

  logic clk_ref = 1'bx, rst_n = 1'bx, fdiv = 1'bx;
  logic load = 1'bx, enable_set = 1'bx, search = 1'bx;
  logic [3:0] band_set = 'x;
  logic [2:0] trim_set = 'x;
  logic [11:0] target = 'x;
  logic [3:0] b;
  logic [2:0] t;
  logic en, ctrl_hold, ctrl_high, busy;

  vco_ctrl dut (.*);

  wire [10:0] outputs = {b, t, en, ctrl_hold, ctrl_high, busy};
  logic [10:0] unknown = '0;
  int wrong = 0;

  // note every output bit that is X or Z, and every one that is not its reset value
  task automatic check(input string step);
    for (int i = 0; i < 11; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    if (outputs !== '0) wrong++;
    $display("%-40s b %b t %b en %b ctrl_hold %b ctrl_high %b busy %b", step, b, t, en, ctrl_hold, ctrl_high,
             busy);
  endtask

  initial begin
    // reset asserted with the clocks stopped and every input unknown
    #5 rst_n = 1'b0;
    #1 check("reset, no clock, inputs unknown");

    // clocks running, inputs still unknown
    fork
      repeat (20) #12.5 clk_ref = clk_ref === 1'b1 ? 1'b0 : 1'b1;
      repeat (50) #2.9 fdiv = fdiv === 1'b1 ? 1'b0 : 1'b1;
    join
    check("reset, clocks running, inputs unknown");

    // release with the inputs idle
    {load, enable_set, search, band_set, trim_set, target} = '0;
    #1 rst_n = 1'b1;
    fork
      repeat (40) #12.5 clk_ref = ~clk_ref;
      repeat (170) #2.9 fdiv = ~fdiv;
    join
    check("released, inputs idle");

    // reset in the middle of a search, with CTRL held at its high end
    fork
      forever #12.5 clk_ref = ~clk_ref;
      forever #2.9 fdiv = ~fdiv;
      begin
        @(negedge clk_ref) {load, band_set, trim_set, enable_set} = {1'b1, 4'd3, 3'd5, 1'b1};
        @(negedge clk_ref) load = 1'b0;
        repeat (2) @(negedge clk_ref);
        search = 1'b1;
        @(negedge clk_ref) search = 1'b0;
        repeat (350) @(negedge clk_ref);
        if (busy !== 1'b1 || ctrl_hold !== 1'b1 || ctrl_high !== 1'b1) begin
          $display("the search did not reach its first count at the high end");
          wrong++;
        end
        #3 rst_n = 1'b0;
        #1 check("reset asserted during a search");
        $display("reset_unknowns = %0d", $countones(unknown));
        $display("reset_mismatches = %0d", wrong);
        if (unknown != 0) $fatal(1, "outputs are unknown after reset");
        if (wrong != 0) $fatal(1, "outputs are not their reset values");
        $finish;
      end
    join
  end

endmodule
