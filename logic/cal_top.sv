// ----------------------------------------------------------------------------
// cal_top.sv    trim logic: search and reading sequencer
// ----------------------------------------------------------------------------

module cal_top (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       q,
  output logic [4:0] trim2,
  output logic [4:0] trim3,
  output logic       done,
  output logic       integrate,
  output logic       hold_a,
  output logic       hold_b,
  output logic       az,
  output logic       cmp_clk,
  output logic       dump
);

  // reset synchroniser: asserted at once, released on the clock
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // search
  logic seq_rst_n, frame_end, new_better, reference;

  cal search (
    .clk       (clk),
    .rst_n     (reset_n),
    .start     (start),
    .frame_end (frame_end),
    .new_better(new_better),
    .seq_rst_n (seq_rst_n),
    .reference (reference),
    .trim2     (trim2),
    .trim3     (trim3),
    .done      (done)
  );

  // readings
  seq sequencer (
    .clk       (clk),
    .rst_n     (seq_rst_n),
    .q         (q),
    .reference (reference),
    .step      (),
    .integrate (integrate),
    .hold_a    (hold_a),
    .hold_b    (hold_b),
    .az        (az),
    .cmp_clk   (cmp_clk),
    .dump      (dump),
    .better    (),
    .valid     (),
    .frame_end (frame_end),
    .new_better(new_better)
  );

endmodule
