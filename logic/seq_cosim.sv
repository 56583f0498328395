// ----------------------------------------------------------------------------
// seq_cosim.sv    one-vector wrapper of seq for ngspice d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// d_cosim hands the first node of a list to the vector's top bit, so the
// concatenations below read in the order that the deck lists its nodes
module seq_cosim (
  input  logic [2:0] inputs,
  output logic [8:0] outputs
);

  logic clk, rst_n, q;
  logic step, integrate, hold_a, hold_b, az, cmp_clk, dump, better, valid;
  logic frame_end, new_better;

  assign {clk, rst_n, q} = inputs;
  assign outputs = {step, integrate, hold_a, hold_b, az, cmp_clk, dump, better, valid};

  // the whole-circuit benches step the codes themselves and ask for no
  // reference reading after the first
  seq sequencer (.reference(1'b0), .*);

endmodule
