// ----------------------------------------------------------------------------
// cal_reset_tb.sv    unknown outputs of cal_top under reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module cal_reset_tb;

  localparam real PERIOD = 25.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b1;
  logic       q = 1'b1;
  logic [4:0] trim2, trim3;
  logic       done, integrate, hold_a, hold_b, az, cmp_clk, dump;

  cal_top dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // outputs found unknown at any check, one bit each
  logic [8:0] unknown = '0;

  task automatic check(input string when);
    logic [8:0] now;
    now = {$isunknown(trim2), $isunknown(trim3), $isunknown(done), $isunknown(integrate),
           $isunknown(hold_a), $isunknown(hold_b), $isunknown(az), $isunknown(cmp_clk), $isunknown(dump)};
    if (now != '0)
      $display("unknown outputs %s: trim2 %b trim3 %b done %b integrate %b hold_a %b hold_b %b az %b cmp_clk %b dump %b",
               when, trim2, trim3, done, integrate, hold_a, hold_b, az, cmp_clk, dump);
    unknown |= now;
  endtask

  initial begin
    int count;

    // inputs driven and the clock running, registers still unknown
    repeat (2) @(posedge clk);

    // asynchronous assertion, between clock edges
    #(PERIOD / 4) rst_n = 1'b0;
    #1 check("right after reset asserted");

    repeat (4) @(posedge clk);
    #1 check("after four clock edges in reset");

    // released with start high: outputs stay known through the wait
    @(negedge clk) rst_n = 1'b1;
    repeat (8) @(posedge clk);
    #1 check("eight clock edges after release");

    count = $countones(unknown);
    $display("reset_x_outputs = %0d", count);
    // run with vvp -N, so that $stop exits with 1
    if (count != 0)
      $stop;
    $finish;
  end

endmodule
