// ----------------------------------------------------------------------------
// seq.sv    reading sequencer for the trim comparisons
// ----------------------------------------------------------------------------

module seq (
  input  logic clk,
  input  logic rst_n,
  input  logic q,
  input  logic reference,
  output logic step,
  output logic integrate,
  output logic hold_a,
  output logic hold_b,
  output logic az,
  output logic cmp_clk,
  output logic dump,
  output logic better,
  output logic valid,
  output logic frame_end,
  output logic new_better
);

  // frame of 24 cycles
  // int is held for 14 cycles because the rectifier integrates one IF period
  // from the first sign edge inside it: half a period at 4.7 MHz to wait and a
  // whole one to integrate
  localparam logic [4:0] SETTLE_LAST = 5'd5;
  localparam logic [4:0] INT_LAST    = 5'd19;
  localparam logic [4:0] HOLD        = 5'd20;
  localparam logic [4:0] AUTO_ZERO   = 5'd21;
  localparam logic [4:0] COMPARE     = 5'd22;
  localparam logic [4:0] DUMP        = 5'd23;

  logic [4:0] cycle;
  logic       first;
  logic       best_b;

  // A reference reading is held as the best with no compare. The first one
  // after reset always is, and the search asks for one before every trial,
  // so that each trial is compared with a reading of its own.
  logic refer;
  assign refer = first | reference;

  // the new reading always goes on the cap that does not hold the best one
  logic new_b;
  assign new_b = ~best_b;

  logic [4:0] next_cycle;
  assign next_cycle = (cycle == DUMP) ? 5'd0 : cycle + 5'd1;

  // q is high when ha > hb, and a held reading falls as the IF amplitude rises:
  // a new reading is better (a smaller residual) when it is the higher one
  assign new_better = new_b ? ~q : q;

  // a search changes its codes on the frame's last edge, with the decision,
  // so that every code settles the full six cycles
  assign frame_end = (cycle == DUMP);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      // In reset dump holds the integrator empty and both caps follow its idle
      // level. A cap left at its power-up level moves the other one through
      // the comparator's input stage by several mV when it is first written.
      cycle     <= 5'd0;
      first     <= 1'b1;
      best_b    <= 1'b1;
      step      <= 1'b0;
      integrate <= 1'b0;
      hold_a    <= 1'b1;
      hold_b    <= 1'b1;
      az        <= 1'b0;
      cmp_clk   <= 1'b0;
      dump      <= 1'b1;
      better    <= 1'b0;
      valid     <= 1'b0;
    end else begin
      cycle     <= next_cycle;
      step      <= (next_cycle == 5'd0);
      integrate <= (next_cycle > SETTLE_LAST) && (next_cycle <= INT_LAST);
      // the first reading goes on both caps, so the first trial steps B by a
      // few mV only
      hold_a    <= (next_cycle == HOLD) && (first || !new_b);
      hold_b    <= (next_cycle == HOLD) && (first || new_b);
      az        <= (next_cycle == AUTO_ZERO) && !refer;
      cmp_clk   <= (next_cycle == COMPARE) && !refer;
      dump      <= (next_cycle == DUMP);

      // decision at the end of the dump cycle
      if (cycle == DUMP) begin
        if (refer) begin
          first  <= 1'b0;
          best_b <= new_b;
          valid  <= 1'b0;
        end else begin
          better <= new_better;
          valid  <= 1'b1;
          if (new_better)
            best_b <= new_b;
        end
      end
    end
  end

endmodule
