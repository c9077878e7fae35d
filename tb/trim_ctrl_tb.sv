// Self-checking testbench of the trim search, with a monitor stand-in read from a trip table.

`timescale 1ns/1ps

module trim_ctrl_tb;

  // SETTINGS
  localparam int CLK_HALF_NS       = 500;         // 1 MHz
  localparam int DECIDE_NS         = 7000;        // stand-in decision time, inside the 8 us window
  localparam int CODE_COUNT        = 32;
  localparam int SEARCH_CYCLES_MAX = 400;         // a search is at most 7 trials of 18 cycles
  localparam int RDY_LOST_WAIT     = 4;           // synchroniser, stop and a spare cycle
  localparam int NOISE_SEED        = 20240601;
  localparam logic [4:0] CODE_STORED = 5'd7;

  // DUT
  logic clk = 0, rst_drive, trim_en = 0, start = 0, rdy = 0;
  logic bod_drives_reset = 0;
  logic [4:0] code_in = CODE_STORED;
  logic bod;
  wire  rst_n = bod_drives_reset ? !bod : rst_drive;
  wire [4:0] trim;
  wire preset, done, err;

  trim_ctrl #(.PRESET_CYCLES(8), .DECISION_CYCLES(8)) dut (
      .clk, .rst_n, .trim_en, .start, .code_in, .bod, .rdy,
      .trim, .preset, .done, .err);

  always #(CLK_HALF_NS) clk = ~clk;

  // CASE TABLE
  string case_name = "reset_values";
  string case_kind;
  int    case_arg, expect_code, expect_err;
  int    rail_uv;
  int    trip_uv[CODE_COUNT];

  // MONITOR STAND-IN
  int  noisy_code = -1;   // decides at random
  int  flip_trial = -1;   // decides wrongly, once
  int  trial_no = 0;
  int  preset_rises = 0;
  int  seed = NOISE_SEED;
  bit  decided = 0;
  bit  decision = 0;

  function automatic bit trips(input logic [4:0] code);
    return trip_uv[code] >= rail_uv;
  endfunction

  always @(posedge preset) begin
    preset_rises++;
    decided = 0;
  end

  task automatic decide(input int trial);
    #(DECIDE_NS);
    if (!preset && trial_no == trial) begin
      if (trim == noisy_code) decision = $urandom(seed) & 1;
      else decision = trips(trim);
      seed = seed + 1;
      if (trial_no == flip_trial) decision = !decision;
      decided = 1;
    end
  endtask

  always @(negedge preset) begin
    trial_no++;
    decided = 0;
    fork
      decide(trial_no);
    join_none
  end

  // A settled comparator follows a code change made outside a trial.
  always @(trim) if (!preset && decided) decision = trips(trim);

  assign bod = preset ? 1'b1 : (decided ? decision : 1'b1);

  // CHECKS
  int case_failed = 0, failures = 0, cases_run = 0;

  // Icarus 13's $isunknown misreads a concatenation of nets inside a larger expression, so
  // the XOR reduction is used.
  function automatic bit has_x(input logic [7:0] v);
    return (^v) === 1'bx;
  endfunction

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      case_failed++;
      failures++;
      $display("FAIL %0t %s: %s", $time, case_name, what);
    end
  endtask

  task automatic end_case(input string details);
    $display("case %s: %0d failed; %s", case_name, case_failed, details);
    case_failed = 0;
    cases_run++;
  endtask

  // preset low and trim = code_in whenever trim_en is low
  always @(preset or trim_en or trim or code_in) begin
    #0;
    if (!trim_en) begin
      check(preset === 1'b0, "preset high while trim_en low");
      check(trim === code_in, "trim differs from code_in while trim_en low");
    end
  end

  // SEARCH DRIVER
  task automatic run_search(output bit finished);
    int n;
    trial_no = 0;
    @(negedge clk);
    start = 1;
    n = 0;
    while (done && n < SEARCH_CYCLES_MAX) begin  // done of the last search clears at start
      @(negedge clk);
      n++;
    end
    while (!done && n < SEARCH_CYCLES_MAX) begin
      @(negedge clk);
      n++;
    end
    finished = done;
    @(negedge clk);
    start = 0;
    repeat (3) @(negedge clk);
  endtask

  task automatic wait_cycles_for_done(input int limit);
    for (int n = 0; n < limit && !done; n++) @(negedge clk);
  endtask

  function automatic string outcome();
    return $sformatf("result %0d err %0b, expected %0d err %0b, %0d trials",
                     trim, err, expect_code, expect_err, trial_no);
  endfunction

  // CASES
  task automatic case_search();
    bit fin;
    run_search(fin);
    check(fin, "search did not finish");
    check(trim == expect_code, $sformatf("result %0d, expected %0d", trim, expect_code));
    check(err == expect_err, $sformatf("err %0b, expected %0b", err, expect_err));
    end_case(outcome());
  endtask

  // The marginal code decides either way, so the result is that code or the next one.
  task automatic case_noisy();
    bit fin;
    noisy_code = case_arg;
    run_search(fin);
    noisy_code = -1;
    check(fin, "search did not finish");
    check(trim == case_arg || trim == case_arg + 1,
          $sformatf("result %0d, expected %0d or %0d", trim, case_arg, case_arg + 1));
    check(err == expect_err, $sformatf("err %0b, expected %0b", err, expect_err));
    end_case(outcome());
  endtask

  // One wrong decision must leave the result within one code, or raise err.
  task automatic case_flip();
    bit fin;
    flip_trial = case_arg;
    run_search(fin);
    flip_trial = -1;
    check(fin, "search did not finish");
    check(err || (trim >= expect_code - 1 && trim <= expect_code + 1),
          $sformatf("result %0d with err low, expected %0d +- 1", trim, expect_code));
    end_case(outcome());
  endtask

  task automatic case_rdy_late();
    rdy = 0;
    trial_no = 0;
    preset_rises = 0;
    repeat (3) @(negedge clk);
    start = 1;
    repeat (case_arg) @(negedge clk);
    check(!preset && preset_rises == 0, "search started with RDY low");
    rdy = 1;
    for (int n = 0; n < SEARCH_CYCLES_MAX && done; n++) @(negedge clk);
    wait_cycles_for_done(SEARCH_CYCLES_MAX);
    check(done, "search did not finish after RDY rose");
    check(trim == expect_code, $sformatf("result %0d, expected %0d", trim, expect_code));
    check(err == expect_err, $sformatf("err %0b, expected %0b", err, expect_err));
    end_case(outcome());
    @(negedge clk);
    start = 0;
    repeat (3) @(negedge clk);
  endtask

  task automatic case_rdy_lost();
    @(negedge clk);
    start = 1;
    repeat (case_arg) @(negedge clk);
    check(!done, "search finished before RDY fell");
    rdy = 0;
    repeat (RDY_LOST_WAIT) @(negedge clk);
    check(done && err && !preset,
          $sformatf("done %0b err %0b preset %0b after RDY fell", done, err, preset));
    end_case($sformatf("done %0b err %0b preset %0b, expected 1 1 0", done, err, preset));
    start = 0;
    rdy = 1;
    repeat (5) @(negedge clk);
  endtask

  task automatic case_trim_en_low();
    trim_en = 0;
    preset_rises = 0;
    repeat (3) @(negedge clk);
    start = 1;
    repeat (case_arg) @(negedge clk);
    check(preset_rises == 0 && !preset, "search ran with trim_en low");
    check(trim === code_in, "trim differs from code_in");
    end_case($sformatf("trim %0d, code_in %0d, %0d PRESET pulses", trim, code_in, preset_rises));
    start = 0;
    trim_en = 1;
    repeat (3) @(negedge clk);
  endtask

  task automatic case_trim_en_falls();
    @(negedge clk);
    start = 1;
    for (int n = 0; n < SEARCH_CYCLES_MAX && !preset; n++) @(negedge clk);
    repeat (case_arg) @(negedge clk);
    check(preset && !done, "no trial running before trim_en fell");
    trim_en = 0;
    #1;
    check(!preset && trim === code_in, "PRESET or TRIM not released at once");
    repeat (SEARCH_CYCLES_MAX) @(negedge clk);
    check(!done && !preset, "search went on with trim_en low");
    end_case($sformatf("preset %0b done %0b trim %0d with trim_en low", preset, done, trim));
    start = 0;
    trim_en = 1;
    repeat (3) @(negedge clk);
  endtask

  task automatic case_code_in_path();
    bit fin;
    run_search(fin);
    check(fin, "search did not finish");
    trim_en = 0;
    #1;
    check(trim === code_in && !preset, "trim_en low after a search");
    code_in = 5'(case_arg);
    #1;
    check(trim === 5'(case_arg), "code_in change not on trim");
    end_case($sformatf("trim %0d with code_in %0d", trim, case_arg));
    code_in = CODE_STORED;
    trim_en = 1;
    repeat (3) @(negedge clk);
  endtask

  task automatic case_reset_mid_search();
    @(negedge clk);
    start = 1;
    repeat (case_arg) @(negedge clk);
    check(preset_rises > 0 && !done, "no search running before the reset");
    rst_drive = 0;
    #1;
    check(!has_x({trim, preset, done, err}) && !preset && !done,
          $sformatf("trim %b preset %b done %b err %b in reset", trim, preset, done, err));
    trim_en = 0;
    #1;
    check(trim === code_in, "trim differs from code_in in reset");
    end_case($sformatf("trim %0d preset %0b done %0b err %0b in reset", trim, preset, done, err));
    start = 0;
    @(negedge clk);
    rst_drive = 1;
    trim_en = 1;
    repeat (3) @(negedge clk);
  endtask

  // The integration rule forbids this: each PRESET drives BOD high and so resets the search.
  task automatic case_bod_reset();
    preset_rises = 0;
    bod_drives_reset = 1;
    @(negedge clk);
    start = 1;
    repeat (case_arg) begin
      @(negedge clk);
      check(!done, "search finished with rst_n driven from BOD");
    end
    check(preset_rises > 1, "search did not restart");
    end_case($sformatf("done %0b after %0d cycles, %0d restarts", done, case_arg,
                       preset_rises));
    start = 0;
    @(negedge clk);
    rst_drive = 0;
    bod_drives_reset = 0;
    @(negedge clk);
    rst_drive = 1;
    repeat (3) @(negedge clk);
  endtask

  // RUN
  initial begin
    string table_path;
    int fd, count, read;

    if (!$value$plusargs("cases=%s", table_path)) $fatal(1, "no +cases=FILE");
    fd = $fopen(table_path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", table_path);
    if ($fscanf(fd, "cases %d rail_uv %d", count, rail_uv) != 2 || count < 1)
      $fatal(1, "%s: no case count and rail", table_path);
    for (int c = 0; c < CODE_COUNT; c++) trip_uv[c] = rail_uv;

    // power-up reset, asynchronous
    #1 rst_drive = 0;
    #1;
    check(!has_x({trim, preset, done, err}), "unknown output in reset");
    check(trim === code_in, "trim differs from code_in in reset");
    repeat (3) @(negedge clk);
    rst_drive = 1;
    rdy = 1;
    repeat (3) @(negedge clk);
    check(!has_x({trim, preset, done, err}), "unknown output after reset");
    end_case($sformatf("trim %0d preset %0b done %0b err %0b", trim, preset, done, err));
    trim_en = 1;
    repeat (3) @(negedge clk);

    for (int k = 0; k < count; k++) begin
      read = $fscanf(fd, " %s %s %d %d %d", case_name, case_kind, case_arg, expect_code,
                     expect_err);
      if (read != 5) $fatal(1, "case %0d of %s: %0d fields", k + 1, table_path, read);
      for (int c = 0; c < CODE_COUNT; c++)
        if ($fscanf(fd, " %d", trip_uv[c]) != 1)
          $fatal(1, "case %s: trip of code %0d missing", case_name, c);
      if (!preset && decided) decision = trips(trim);  // settled comparator on the new trips
      // Icarus 13 mishandles a case statement on a string (it took the first item), so if-else
      // is used.
      if (case_kind == "search") case_search();
      else if (case_kind == "noisy") case_noisy();
      else if (case_kind == "flip") case_flip();
      else if (case_kind == "rdy_late") case_rdy_late();
      else if (case_kind == "rdy_lost") case_rdy_lost();
      else if (case_kind == "trim_en_low") case_trim_en_low();
      else if (case_kind == "trim_en_falls") case_trim_en_falls();
      else if (case_kind == "code_in_path") case_code_in_path();
      else if (case_kind == "reset_mid_search") case_reset_mid_search();
      else if (case_kind == "bod_reset") case_bod_reset();
      else $fatal(1, "case %s: unknown kind %s", case_name, case_kind);
    end
    $fclose(fd);

    $display("end: %0d failed checks in %0d cases", failures, cases_run);
    $finish;
  end

endmodule
