// ----------------------------------------------------------------------------
// cal_cosim.sv    one-vector wrapper of cal_top for ngspice d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// d_cosim hands the first node of a list to the vector's top bit, so the
// concatenations below read in the order that the deck lists its nodes
module cal_cosim (
  input  logic [3:0]  inputs,
  output logic [16:0] outputs
);

  logic       clk, rst_n, start, q;
  logic [4:0] trim2, trim3;
  logic       done, integrate, hold_a, hold_b, az, cmp_clk, dump;

  assign {clk, rst_n, start, q} = inputs;
  assign outputs = {trim2, trim3, done, integrate, hold_a, hold_b, az, cmp_clk, dump};

  cal_top trim_logic (.*);

endmodule
