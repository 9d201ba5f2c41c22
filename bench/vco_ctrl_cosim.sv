// VCO control logic in the analog benches
// ngspice's d_cosim passes one input and one output vector, first pin to the MSB.

`timescale 1ps/1ps

module vco_ctrl_cosim #(
  parameter int WINDOW = 256,
  parameter int TARGET = 0
) (
  input  wire [12:0] pins_in,
  output wire [10:0] pins_out
);

  logic [3:0] b;
  logic [2:0] t;
  logic en, ctrl_hold, ctrl_high, busy;

  // {clk_ref, rst_n, fdiv, load, enable_set, search, trim_set[2:0], band_set[3:0]}
  vco_ctrl #(.WINDOW(WINDOW)) ctrl (
    .clk_ref(pins_in[12]),
    .rst_n(pins_in[11]),
    .fdiv(pins_in[10]),
    .load(pins_in[9]),
    .enable_set(pins_in[8]),
    .search(pins_in[7]),
    .trim_set(pins_in[6:4]),
    .band_set(pins_in[3:0]),
    .target(12'(TARGET)),
    .b(b),
    .t(t),
    .en(en),
    .ctrl_hold(ctrl_hold),
    .ctrl_high(ctrl_high),
    .busy(busy)
  );

  // {en, ctrl_hold, ctrl_high, busy, t[2:0], b[3:0]}
  assign pins_out = {en, ctrl_hold, ctrl_high, busy, t, b};

  // log each band the logic sets, for the search run's record
  always @(b or busy) $display("vco_ctrl at %0t ps: band %0d, busy %b", $time, b, busy);

endmodule
