// ----------------------------------------------------------------------------
// cal_tb.sv    trim search against a model of the readings
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module cal_tb;

  localparam real PERIOD      = 25.0;
  localparam int  WAIT_CYCLES = 400;
  localparam int  CODES       = 32;
  localparam int  MAX_CYCLES  = 60000;
  localparam int  MAX_READS   = 4096;

  // a draw passes within one LSB of the best code on each path, or within
  // this amplitude of the best, in units of path 1's amplitude
  localparam real MARGIN = 0.005;

  // comparator answers
  typedef enum int {MODEL, STUCK_LOW, STUCK_HIGH, NEW_BETTER, FIRST_VOTE_WRONG} answer_t;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       q = 1'b0;
  logic [4:0] trim2, trim3;
  logic       done, integrate, hold_a, hold_b, az, cmp_clk, dump;

  cal_top dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;

  // ==========================================================================
  // model of the readings
  // ==========================================================================

  real     amplitude [0:CODES * CODES - 1];
  real     offset;
  real     dc2 [0:CODES - 1];
  real     dc3 [0:CODES - 1];
  real     dc_step;
  real     noise;
  int      seed;
  real     move_first;
  real     move_later;
  answer_t answer;

  function automatic real gain(input real scale, input int code);
    return scale * (84.0 + code) / 100.0;
  endfunction

  // residual |1 + g2 e^(j theta2) + g3 e^(j theta3)| over every code pair
  task automatic fill_model(input real scale2, input real angle2, input real scale3, input real angle3);
    real pi, x, y;
    pi = 3.14159265358979;
    for (int c2 = 0; c2 < CODES; c2++)
      for (int c3 = 0; c3 < CODES; c3++) begin
        x = 1.0 + gain(scale2, c2) * $cos(angle2 * pi / 180.0) + gain(scale3, c3) * $cos(angle3 * pi / 180.0);
        y = gain(scale2, c2) * $sin(angle2 * pi / 180.0) + gain(scale3, c3) * $sin(angle3 * pi / 180.0);
        amplitude[c2 * CODES + c3] = $sqrt(x * x + y * y);
      end
    offset = 0.0;
    no_dc();
  endtask

  task automatic no_dc();
    foreach (dc2[code]) begin
      dc2[code] = 0.0;
      dc3[code] = 0.0;
    end
    dc_step = 0.0;
    noise = 0.0;
    seed = 1;
    move_first = 0.0;
    move_later = 0.0;
  endtask

  // Table of one draw, in plain text. Blank lines and lines that start with
  // '#' are skipped. One line 'offset VALUE' gives the comparator offset, and
  // one line 'C2 C3 AMPLITUDE' for each of the 1024 code pairs (0 to 31, any
  // order) gives the residual amplitude at the IF for those codes. Amplitude
  // and offset are in units of path 1's own amplitude, and a positive offset
  // favours the reading held on cap A. A table may add the DC at the TIA
  // output that each code of path 2 and of path 3 brings, one line 'dc2 C
  // VALUE' or 'dc3 C VALUE' for every code of a path, and 'dcstep VALUE', the
  // share of a DC change, with its sign, that a reading taken after the
  // change still holds. It may also give 'noise SIGMA SEED', the rms noise of
  // one reading and the seed of its normal draws, and 'moves FIRST LATER',
  // the change of the held reading on the cap not written at the first
  // compare after reset and at each later one, in the same units.
  // Any other line, a pair or code given twice or missing, or a negative
  // amplitude refuses the table.
  task automatic read_table(input string path, output bit ok, output string why);
    int    file, c2, c3, count, fields, number, code, dc_count2, dc_count3;
    real   value;
    string line, extra;
    bit    seen [0:CODES * CODES - 1];
    bit    seen2 [0:CODES - 1];
    bit    seen3 [0:CODES - 1];
    bit    has_offset, has_step, has_noise, has_moves;
    real   later;
    int    number_seed;

    ok = 1'b0;
    why = "";
    count = 0;
    number = 0;
    has_offset = 1'b0;
    has_step = 1'b0;
    has_noise = 1'b0;
    has_moves = 1'b0;
    dc_count2 = 0;
    dc_count3 = 0;
    foreach (seen[index]) seen[index] = 1'b0;
    foreach (seen2[index]) begin
      seen2[index] = 1'b0;
      seen3[index] = 1'b0;
    end
    no_dc();

    file = $fopen(path, "r");
    if (file == 0) begin
      why = "cannot be opened";
      return;
    end

    while ($fgets(line, file) > 0) begin
      number++;
      fields = $sscanf(line, " %s", extra);
      if (fields < 1 || extra.substr(0, 0) == "#")
        continue;

      if ($sscanf(line, "offset %f %s", value, extra) == 1) begin
        if (has_offset) begin
          why = $sformatf("line %0d gives a second offset", number);
          $fclose(file);
          return;
        end
        offset = value;
        has_offset = 1'b1;
        continue;
      end

      if ($sscanf(line, "dcstep %f %s", value, extra) == 1) begin
        if (has_step) begin
          why = $sformatf("line %0d gives a second dcstep", number);
          $fclose(file);
          return;
        end
        dc_step = value;
        has_step = 1'b1;
        continue;
      end

      if ($sscanf(line, "noise %f %d %s", value, number_seed, extra) == 2) begin
        if (has_noise || value < 0.0 || value != value) begin
          why = $sformatf("line %0d gives a second noise or a negative one", number);
          $fclose(file);
          return;
        end
        noise = value;
        seed = number_seed;
        has_noise = 1'b1;
        continue;
      end

      if ($sscanf(line, "moves %f %f %s", value, later, extra) == 2) begin
        if (has_moves) begin
          why = $sformatf("line %0d gives a second moves", number);
          $fclose(file);
          return;
        end
        move_first = value;
        move_later = later;
        has_moves = 1'b1;
        continue;
      end

      if ($sscanf(line, "dc%d %d %f %s", c2, code, value, extra) == 3) begin
        if (!(c2 == 2 || c2 == 3) || code < 0 || code >= CODES ||
            (c2 == 2 && seen2[code]) || (c2 == 3 && seen3[code])) begin
          why = $sformatf("line %0d is not a new 'dc2 C VALUE' or 'dc3 C VALUE'", number);
          $fclose(file);
          return;
        end
        if (c2 == 2) begin
          dc2[code] = value;
          seen2[code] = 1'b1;
          dc_count2++;
        end else begin
          dc3[code] = value;
          seen3[code] = 1'b1;
          dc_count3++;
        end
        continue;
      end

      fields = $sscanf(line, "%d %d %f %s", c2, c3, value, extra);
      if (fields != 3 || c2 < 0 || c2 >= CODES || c3 < 0 || c3 >= CODES || value < 0.0) begin
        why = $sformatf("line %0d is not 'C2 C3 AMPLITUDE' or 'offset VALUE'", number);
        $fclose(file);
        return;
      end
      if (seen[c2 * CODES + c3]) begin
        why = $sformatf("line %0d repeats codes %0d %0d", number, c2, c3);
        $fclose(file);
        return;
      end
      seen[c2 * CODES + c3] = 1'b1;
      amplitude[c2 * CODES + c3] = value;
      count++;
    end
    $fclose(file);

    if (!has_offset)
      why = "has no offset line";
    else if (count != CODES * CODES)
      why = $sformatf("gives %0d of the %0d code pairs", count, CODES * CODES);
    else if ((dc_count2 != 0 && dc_count2 != CODES) || (dc_count3 != 0 && dc_count3 != CODES))
      why = $sformatf("gives the DC of %0d and %0d codes of paths 2 and 3, not all or none", dc_count2, dc_count3);
    else
      ok = 1'b1;
  endtask

  // the start-up tone is present from the first start on; before it the
  // readings are empty
  bit tone;

  always @(posedge clk)
    tone <= rst_n && (tone || start);

  function automatic real amplitude_at(input logic [4:0] c2, input logic [4:0] c3);
    return tone ? amplitude[c2 * CODES + c3] : 0.0;
  endfunction

  // integrate, hold and compare: a held level falls as the amplitude rises,
  // and q is high when cap A holds the higher level. A reading after a code
  // change also holds the share dc_step of the change in DC, and each
  // reading its own noise. At a compare the cap that was not written moves.
  real sum, held_a, held_b, level, dc_now, dc_last;
  int  samples;
  bit  new_on_b, compared;

  always @(posedge clk) begin
    if (dump) begin
      sum = 0.0;
      samples = 0;
    end
    if (integrate) begin
      sum += amplitude_at(trim2, trim3);
      samples++;
    end
    if ((hold_a || hold_b) && samples > 0) begin
      dc_now = dc2[trim2] + dc3[trim3];
      level = sum / samples + dc_step * (dc_now - dc_last) + noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
      dc_last = dc_now;
      if (hold_a)
        held_a = level;
      if (hold_b)
        held_b = level;
      new_on_b = hold_b;
    end
    if (cmp_clk) begin
      if (new_on_b)
        held_a += compared ? move_later : move_first;
      else
        held_b += compared ? move_later : move_first;
      compared = 1'b1;
    end
    if (cmp_clk)
      case (answer)
        MODEL:      q <= (held_b - held_a + offset) > 0.0;
        STUCK_LOW:  q <= 1'b0;
        STUCK_HIGH: q <= 1'b1;
        NEW_BETTER: q <= !new_on_b;
        FIRST_VOTE_WRONG:
          q <= ((held_b - held_a + offset) > 0.0) ^ (dut.search.ayes + dut.search.noes == 0);
      endcase
  end

  // ==========================================================================
  // monitors
  // ==========================================================================

  string      case_name;
  int         cycle;
  int         first_move;
  int         reads;
  int         codes2 [0:MAX_READS - 1];
  int         codes3 [0:MAX_READS - 1];
  bit         refs [0:MAX_READS - 1];
  int         trials;
  int         trial2 [0:MAX_READS - 1];
  int         trial3 [0:MAX_READS - 1];
  logic [9:0] last_codes;
  logic       last_done, last_rst_n;

  // every failure counts, and the first few of a case are printed
  int case_failures;

  task automatic fail(input string message);
    failures++;
    case_failures++;
    if (case_failures <= 5)
      $display("FAIL %s: %s", case_name, message);
  endtask

  always @(posedge clk) begin
    if (!rst_n) begin
      cycle = 0;
    end else begin
      cycle++;

      // Icarus reads $isunknown of a concatenation as unknown: one signal a call
      if ($isunknown(trim2) || $isunknown(trim3) || $isunknown(done))
        fail($sformatf("unknown code or done at cycle %0d", cycle));

      if (first_move < 0 && (!dump || integrate || {trim2, trim3} != {5'd16, 5'd16}))
        first_move = cycle;

      if (last_rst_n && {trim2, trim3} != last_codes && !dut.sequencer.step)
        fail($sformatf("codes changed at cycle %0d, not with step", cycle));

      if (!dut.seq_rst_n && !(hold_a && hold_b && dump && !az && !cmp_clk && !integrate))
        fail($sformatf("detector not idle with both holds on in the sequencer's reset, cycle %0d", cycle));

      if (last_rst_n && last_done && (!done || {trim2, trim3} != last_codes))
        fail($sformatf("done fell or codes moved after done, cycle %0d", cycle));

      // A reading is a hold pulse; in reset both holds stay high with dump.
      // Every trial must follow a reference reading of the best codes, and
      // the votes on one trial count as one trial.
      if ((hold_a || hold_b) && !dump && reads < MAX_READS) begin
        codes2[reads] = trim2;
        codes3[reads] = trim3;
        refs[reads]   = dut.reference;
        if (dut.reference && {trim2, trim3} != {dut.search.best2, dut.search.best3})
          fail($sformatf("reference reading %0d at codes %0d %0d, best %0d %0d", reads, trim2, trim3,
                         dut.search.best2, dut.search.best3));
        if (!dut.reference && (reads == 0 || !refs[reads - 1]))
          fail($sformatf("trial reading %0d at codes %0d %0d follows no reference reading", reads, trim2, trim3));
        if (!dut.reference && (trials == 0 || trial2[trials - 1] != trim2 || trial3[trials - 1] != trim3 ||
                               dut.search.ayes + dut.search.noes == 0)) begin
          trial2[trials] = trim2;
          trial3[trials] = trim3;
          trials++;
        end
        reads++;
      end
    end
    last_codes = {trim2, trim3};
    last_done  = done;
    last_rst_n = rst_n;
  end

  // ==========================================================================
  // case runner
  // ==========================================================================

  // reset, start at start_at cycles after release (negative: never), and run
  // until done or for cycles
  task automatic run(input string name, input int start_at, input int cycles);
    case_name = name;
    case_failures = 0;
    rst_n = 1'b0;
    start = 1'b0;
    repeat (3) @(negedge clk);
    reads = 0;
    trials = 0;
    first_move = -1;
    held_a = 0.0;
    held_b = 0.0;
    compared = 1'b0;
    dc_last = dc2[16] + dc3[16];
    rst_n = 1'b1;

    while (cycle < cycles && !done) begin
      @(negedge clk);
      start = (start_at >= 0 && cycle >= start_at && cycle < start_at + 4);
    end
    start = 1'b0;
  endtask

  task automatic expect_done(input int cycles);
    if (!done)
      fail($sformatf("done not raised within %0d cycles", cycles));
  endtask

  task automatic expect_codes(input int c2, input int c3);
    if (trim2 !== c2 || trim3 !== c3)
      fail($sformatf("ended at codes %0d %0d, expected %0d %0d", trim2, trim3, c2, c3));
  endtask

  task automatic expect_reads(input int count);
    if (reads != count)
      fail($sformatf("%0d readings, expected %0d", reads, count));
  endtask

  task automatic expect_trials(input int count);
    if (trials != count)
      fail($sformatf("%0d trials, expected %0d", trials, count));
  endtask

  task automatic expect_reading(input int index, input int c2, input int c3);
    if (index >= reads)
      fail($sformatf("reading %0d never taken, expected at codes %0d %0d", index, c2, c3));
    else if (codes2[index] != c2 || codes3[index] != c3)
      fail($sformatf("reading %0d at codes %0d %0d, expected %0d %0d", index, codes2[index], codes3[index], c2, c3));
  endtask

  task automatic expect_trial(input int index, input int c2, input int c3);
    if (index >= trials)
      fail($sformatf("trial %0d never read, expected at codes %0d %0d", index, c2, c3));
    else if (trial2[index] != c2 || trial3[index] != c3)
      fail($sformatf("trial %0d at codes %0d %0d, expected %0d %0d", index, trial2[index], trial3[index], c2, c3));
  endtask

  // A trial steps one code and a return to the best code after a rejected
  // +1 trial, before the -1 trial, is two: a larger jump is a wrapped code.
  task automatic expect_no_wrap();
    for (int index = 1; index < reads; index++)
      if (codes2[index] - codes2[index - 1] > 2 || codes2[index - 1] - codes2[index] > 2 ||
          codes3[index] - codes3[index - 1] > 2 || codes3[index - 1] - codes3[index] > 2)
        fail($sformatf("codes jump from %0d %0d to %0d %0d at reading %0d", codes2[index - 1],
                       codes3[index - 1], codes2[index], codes3[index], index));
  endtask

  task automatic expect_wait();
    if (first_move >= 0 && first_move <= WAIT_CYCLES)
      fail($sformatf("readings or codes moved at cycle %0d, within the %0d-cycle wait", first_move, WAIT_CYCLES));
  endtask

  // ==========================================================================
  // cases
  // ==========================================================================

  task automatic rejected_step();
    // null at (18, 16): the trial at 19 is worse, path 2 goes back to 18 and
    // path 3 is compared with the reading at 18, not with the one at 19
    answer = MODEL;
    fill_model(1.0 / 1.02, 120.0, 1.0, -120.0);
    run("rejected step", 0, MAX_CYCLES);
    expect_done(MAX_CYCLES);
    expect_wait();
    expect_reading(0, 16, 16);
    expect_trial(0, 17, 16);
    expect_trial(1, 18, 16);
    expect_trial(2, 19, 16);
    expect_trial(3, 18, 17);
    expect_trial(4, 18, 15);
    expect_trial(5, 19, 16);
    expect_trial(6, 17, 16);
    expect_trial(7, 18, 17);
    expect_trial(8, 18, 15);
    expect_trials(9);
    // the first reading, then two agreeing votes a trial, each a reference
    // and a trial reading
    expect_reads(37);
    expect_codes(18, 16);
  endtask

  task automatic outvoted();
    // the first vote on every trial is wrong and the other two right, so each
    // trial takes three votes and the search still ends at the null
    answer = FIRST_VOTE_WRONG;
    fill_model(1.0 / 1.02, 120.0, 1.0, -120.0);
    run("first vote wrong", 0, MAX_CYCLES);
    expect_done(MAX_CYCLES);
    expect_trial(0, 17, 16);
    expect_trial(1, 18, 16);
    expect_trial(2, 19, 16);
    expect_trials(9);
    expect_reads(55);
    expect_codes(18, 16);
  endtask

  task automatic early_start();
    answer = MODEL;
    fill_model(1.0, 120.0, 1.0, -120.0);
    run("early start", 50, MAX_CYCLES);
    expect_done(MAX_CYCLES);
    expect_wait();
    if (first_move < 0)
      fail("the search never began");
    expect_trials(4);
    expect_reads(17);
    expect_codes(16, 16);
  endtask

  task automatic late_start();
    answer = MODEL;
    fill_model(1.0, 120.0, 1.0, -120.0);
    run("no start", -1, 1500);
    if (first_move >= 0 || done)
      fail($sformatf("the search moved at cycle %0d with no start", first_move));
    run("late start", 1500, MAX_CYCLES);
    expect_done(MAX_CYCLES);
    if (first_move >= 0 && first_move <= 1500)
      fail($sformatf("the search moved at cycle %0d, before its start at 1500", first_move));
    expect_codes(16, 16);
  endtask

  task automatic null_at_edges();
    answer = MODEL;
    fill_model(1.0 / 0.84, 120.0, 1.0, -120.0);
    run("null at code 0 of path 2", 0, MAX_CYCLES);
    expect_done(MAX_CYCLES);
    expect_no_wrap();
    expect_codes(0, 16);

    fill_model(1.0, 120.0, 1.0 / 1.15, -120.0);
    run("null at code 31 of path 3", 0, MAX_CYCLES);
    expect_done(MAX_CYCLES);
    expect_no_wrap();
    expect_codes(16, 31);
  endtask

  task automatic broken_comparator();
    fill_model(1.0, 120.0, 1.0, -120.0);
    answer = STUCK_LOW;
    run("comparator stuck at 0", 0, MAX_CYCLES);
    expect_done(MAX_CYCLES);
    expect_no_wrap();

    answer = STUCK_HIGH;
    run("comparator stuck at 1", 0, MAX_CYCLES);
    expect_done(MAX_CYCLES);
    expect_no_wrap();

    // every trial better: codes sweep between 0 and 31 and eight rounds end it
    answer = NEW_BETTER;
    run("every trial better", 0, MAX_CYCLES);
    expect_done(MAX_CYCLES);
    expect_no_wrap();
    expect_trials(464);
    expect_reads(1857);
    expect_codes(0, 0);
  endtask

  task automatic table_reader(input string garbled);
    bit    ok;
    string why;
    case_name = "table reader";
    case_failures = 0;
    read_table(garbled, ok, why);
    if (ok)
      fail($sformatf("took the garbled table %s", garbled));
    read_table("tests/cases/no_such_table.txt", ok, why);
    if (ok)
      fail("took a table that does not exist");
  endtask

  task automatic draw(input string path);
    bit    ok;
    string why;
    int    best2, best3;
    real   best, found;

    answer = MODEL;
    case_name = path;
    case_failures = 0;
    read_table(path, ok, why);
    if (!ok) begin
      fail($sformatf("table %s", why));
      return;
    end

    best2 = 0;
    best3 = 0;
    for (int index = 0; index < CODES * CODES; index++)
      if (amplitude[index] < amplitude[best2 * CODES + best3]) begin
        best2 = index / CODES;
        best3 = index % CODES;
      end
    best = amplitude[best2 * CODES + best3];

    run(path, 0, MAX_CYCLES);
    expect_done(MAX_CYCLES);
    expect_no_wrap();
    found = amplitude[trim2 * CODES + trim3];
    $display("draw %s found %0d %0d amplitude %.5f, best %0d %0d amplitude %.5f", path, trim2, trim3,
             found, best2, best3, best);
    if ((trim2 > best2 + 1 || trim2 + 1 < best2 || trim3 > best3 + 1 || trim3 + 1 < best3) &&
        found > best + MARGIN)
      fail($sformatf("codes %0d %0d more than 1 LSB from %0d %0d, and amplitude %.5f over %.5f",
                     trim2, trim3, best2, best3, found, best + MARGIN));
  endtask

  // draws: a file that lists one table a line
  task automatic draws(input string list);
    int    file, count;
    string line, path;

    file = $fopen(list, "r");
    if (file == 0) begin
      case_name = "draws";
      case_failures = 0;
      fail($sformatf("cannot open the list of draws %s", list));
      return;
    end
    count = 0;
    while ($fgets(line, file) > 0)
      if ($sscanf(line, " %s", path) == 1 && path.substr(0, 0) != "#") begin
        draw(path);
        count++;
      end
    $fclose(file);
    if (count == 0) begin
      case_name = "draws";
      case_failures = 0;
      fail($sformatf("%s lists no table", list));
    end
  endtask

  initial begin
    string list, garbled;

    if (!$value$plusargs("draws=%s", list))
      list = "tests/cases/cal_draws.txt";
    if (!$value$plusargs("garbled=%s", garbled))
      garbled = "tests/cases/cal_table_garbled.txt";

    // +only_draws runs the search on the listed draws alone
    if (!$test$plusargs("only_draws")) begin
      rejected_step();
      outvoted();
      early_start();
      late_start();
      null_at_edges();
      broken_comparator();
      table_reader(garbled);
    end
    draws(list);

    $display("failures = %0d", failures);
    // run with vvp -N, so that $stop exits with 1
    if (failures != 0)
      $stop;
    $finish;
  end

endmodule
