// ----------------------------------------------------------------------------
// seq.sv    reading sequencer for the trim comparisons
// ----------------------------------------------------------------------------

module seq (
  input  logic clk,
  input  logic rst_n,
  input  logic q,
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

  // frame of 16 cycles
  localparam logic [3:0] SETTLE_LAST = 4'd3;
  localparam logic [3:0] INT_LAST    = 4'd11;
  localparam logic [3:0] HOLD        = 4'd12;
  localparam logic [3:0] AUTO_ZERO   = 4'd13;
  localparam logic [3:0] COMPARE     = 4'd14;
  localparam logic [3:0] DUMP        = 4'd15;

  logic [3:0] cycle;
  logic       first;
  logic       best_b;

  // the new reading always goes on the cap that does not hold the best one
  logic new_b;
  assign new_b = ~best_b;

  logic [3:0] next_cycle;
  assign next_cycle = cycle + 4'd1;

  // q is high when ha > hb, and a held reading falls as the IF amplitude rises:
  // a new reading is better (a smaller residual) when it is the higher one
  assign new_better = new_b ? ~q : q;

  // a search changes its codes on the frame's last edge, with the decision,
  // so that every code settles the full four cycles
  assign frame_end = (cycle == DUMP);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      // dump holds the integrator empty in reset, so the first reading starts from zero
      cycle     <= 4'd0;
      first     <= 1'b1;
      best_b    <= 1'b1;
      step      <= 1'b0;
      integrate <= 1'b0;
      hold_a    <= 1'b0;
      hold_b    <= 1'b0;
      az        <= 1'b0;
      cmp_clk   <= 1'b0;
      dump      <= 1'b1;
      better    <= 1'b0;
      valid     <= 1'b0;
    end else begin
      cycle     <= next_cycle;
      step      <= (next_cycle == 4'd0);
      integrate <= (next_cycle > SETTLE_LAST) && (next_cycle <= INT_LAST);
      hold_a    <= (next_cycle == HOLD) && !new_b;
      hold_b    <= (next_cycle == HOLD) && new_b;
      az        <= (next_cycle == AUTO_ZERO);
      cmp_clk   <= (next_cycle == COMPARE);
      dump      <= (next_cycle == DUMP);

      // decision at the end of the dump cycle
      if (cycle == DUMP) begin
        if (first) begin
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
