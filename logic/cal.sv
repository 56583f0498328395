// ----------------------------------------------------------------------------
// cal.sv    trim search of paths 2 and 3
// ----------------------------------------------------------------------------

module cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       frame_end,
  input  logic       new_better,
  output logic       seq_rst_n,
  output logic       reference,
  output logic [4:0] trim2,
  output logic [4:0] trim3,
  output logic       done
);

  localparam logic [8:0] WAIT_CYCLES = 9'd400;   // 10 us at 40 MHz
  localparam logic [2:0] LAST_ROUND  = 3'd7;
  localparam logic [4:0] MID_CODE    = 5'd16;
  localparam logic [4:0] TOP_CODE    = 5'd31;
  localparam logic [1:0] MAJORITY    = 2'd2;   // of three votes

  typedef enum logic [1:0] {IDLE, REFERENCE, SEARCH, FINISHED} state_t;
  typedef enum logic [1:0] {FIRST_UP, UP, DOWN} trial_t;

  // registers
  state_t     state;
  trial_t     kind;
  logic [8:0] wait_count;
  logic [1:0] start_sync;
  logic       requested;
  logic       on_path3;
  logic [4:0] best2;
  logic [4:0] best3;
  logic [4:0] trial;
  logic [2:0] round;
  logic       changed;
  logic       rereading;
  logic [1:0] ayes;
  logic [1:0] noes;

  // next state
  state_t     next_state;
  trial_t     next_kind;
  logic       next_on_path3;
  logic [4:0] next_best2;
  logic [4:0] next_best3;
  logic [4:0] next_trial;
  logic [2:0] next_round;
  logic       next_changed;
  logic       next_rereading;
  logic [1:0] next_ayes;
  logic [1:0] next_noes;

  logic waited;
  assign waited = (wait_count == WAIT_CYCLES);

  // A path's first trial is +1. From code 31 that step is not tried and
  // counts as not better, so the path starts at once with its -1 trial.
  function automatic logic [4:0] first_trial(input logic [4:0] code);
    return (code == TOP_CODE) ? code - 5'd1 : code + 5'd1;
  endfunction

  function automatic trial_t first_kind(input logic [4:0] code);
    if (code == TOP_CODE)
      return DOWN;
    else
      return FIRST_UP;
  endfunction

  // decision on the trial read in the frame that ends at this edge
  always_comb begin
    logic [4:0] best;
    logic       path_over;
    logic       any_change;
    logic [1:0] votes;

    next_state    = state;
    next_kind     = kind;
    next_on_path3 = on_path3;
    next_best2    = best2;
    next_best3    = best3;
    next_trial    = trial;
    next_round    = round;
    next_changed  = changed;
    next_rereading = rereading;
    next_ayes      = ayes;
    next_noes      = noes;

    best       = on_path3 ? best3 : best2;
    path_over  = 1'b0;
    any_change = changed;
    votes      = new_better ? ayes + 2'd1 : noes + 2'd1;

    case (state)
      IDLE:
        if (waited && requested)
          next_state = REFERENCE;

      // The first frame reads the mid codes onto both caps. It starts from
      // the caps' idle level and holds a few tenths of a mV off, so the first
      // trial too follows a reference reading of its own.
      REFERENCE:
        if (frame_end) begin
          next_state     = SEARCH;
          next_rereading = 1'b1;
          next_on_path3  = 1'b0;
          next_trial    = first_trial(best2);
          next_kind     = first_kind(best2);
        end

      // Every trial reading follows a reference reading of the best code, and
      // a trial is decided by two agreeing votes of up to three such pairs:
      // one reading's noise is a sizeable part of a 1-LSB step.
      SEARCH:
        if (frame_end && rereading) begin
          next_rereading = 1'b0;
        end else if (frame_end && votes != MAJORITY) begin
          next_rereading = 1'b1;
          if (new_better)
            next_ayes = votes;
          else
            next_noes = votes;
        end else if (frame_end) begin
          next_rereading = 1'b1;
          next_ayes      = 2'd0;
          next_noes      = 2'd0;
          if (new_better) begin
            best       = trial;
            any_change = 1'b1;
            if (kind == DOWN) begin
              if (trial == 5'd0)
                path_over = 1'b1;
              else
                next_trial = trial - 5'd1;
            end else begin
              next_kind = UP;
              if (trial == TOP_CODE)
                path_over = 1'b1;
              else
                next_trial = trial + 5'd1;
            end
          end else if (kind == FIRST_UP && best != 5'd0) begin
            next_trial = best - 5'd1;
            next_kind  = DOWN;
          end else begin
            path_over = 1'b1;
          end

          if (on_path3)
            next_best3 = best;
          else
            next_best2 = best;
          next_changed = any_change;

          // path 2 hands over to path 3, and path 3 ends the round
          if (path_over) begin
            if (!on_path3) begin
              next_on_path3 = 1'b1;
              next_trial    = first_trial(best3);
              next_kind     = first_kind(best3);
            end else if (!any_change || round == LAST_ROUND) begin
              next_state = FINISHED;
            end else begin
              next_round    = round + 3'd1;
              next_changed  = 1'b0;
              next_on_path3 = 1'b0;
              next_trial    = first_trial(best2);
              next_kind     = first_kind(best2);
            end
          end
        end

      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      kind       <= FIRST_UP;
      wait_count <= 9'd0;
      start_sync <= 2'b00;
      requested  <= 1'b0;
      on_path3   <= 1'b0;
      best2      <= MID_CODE;
      best3      <= MID_CODE;
      trial      <= MID_CODE;
      round      <= 3'd0;
      changed    <= 1'b0;
      rereading  <= 1'b0;
      ayes       <= 2'd0;
      noes       <= 2'd0;
      reference  <= 1'b1;
      seq_rst_n  <= 1'b0;
      trim2      <= MID_CODE;
      trim3      <= MID_CODE;
      done       <= 1'b0;
    end else begin
      if (!waited)
        wait_count <= wait_count + 9'd1;

      // start may come at any time, and one that comes early is kept
      start_sync <= {start_sync[0], start};
      requested  <= requested | start_sync[1];

      state     <= next_state;
      kind      <= next_kind;
      on_path3  <= next_on_path3;
      best2     <= next_best2;
      best3     <= next_best3;
      trial     <= next_trial;
      round     <= next_round;
      changed   <= next_changed;
      rereading <= next_rereading;
      ayes      <= next_ayes;
      noes      <= next_noes;
      reference <= (next_state != SEARCH) || next_rereading;

      // seq runs only for the search. Its first reading, which it holds as
      // the best, must be taken with the start-up tone present.
      seq_rst_n <= (next_state == REFERENCE) || (next_state == SEARCH);
      done      <= (next_state == FINISHED);

      // codes change on the frame's last edge, as seq registers its decision
      trim2 <= (next_state == SEARCH && !next_rereading && !next_on_path3) ? next_trial : next_best2;
      trim3 <= (next_state == SEARCH && !next_rereading &&  next_on_path3) ? next_trial : next_best3;
    end
  end

endmodule
