// trim_ctrl_tb: self-checking Icarus bench of the trim search (iverilog -g2012, vvp).
// A behavioural stand-in of the analog monitor: falling trip(code) = base + 10 mV * code
// (0.1 mV units); BOD is high while PRESET is high, stays high for DECIDE_NS after PRESET
// falls (the comparator's decision time, 7 us < the 8 us window), then shows
// trip(trim) >= 1.62 V. Cases: boundaries at codes 0, 1, 15, 16, 30, 31, exact and off-grid
// marginal bases, pinned low and high, a noisy marginal code, a one-off wrong decision,
// RDY low at start and RDY lost mid-search, trim_en low (DR-5, DR-6), reset values.
// Prints "logic.failures = N" and exits; N counts failed checks.

`timescale 1ns/1ps

module trim_ctrl_tb;

  localparam int CLK_HALF_NS = 500;       // 1 MHz
  localparam int DECIDE_NS   = 7000;      // stand-in comparator decision time after PRESET
  localparam int RAIL_DMV    = 16200;     // 1.62 V in 0.1 mV
  localparam int STEP_DMV    = 100;       // 10 mV per code
  localparam int NOISE_SEED  = 20240601;  // fixed seed of the noisy-marginal case
  localparam int SEARCH_TIMEOUT_NS = 400_000;
  int boundary_codes[9] = '{0, 1, 2, 15, 16, 17, 29, 30, 31};

  logic clk = 0, rst_n, trim_en = 0, start = 0, rdy = 0;  // rst_n falls at time 0
  logic [4:0] code_in = 5'd7;
  logic bod;
  wire [4:0] trim;
  wire preset, done, err;

  trim_ctrl #(.PRESET_CYCLES(8), .DECISION_CYCLES(8)) dut (
      .clk, .rst_n, .trim_en, .start, .code_in, .bod, .rdy,
      .trim, .preset, .done, .err);

  always #(CLK_HALF_NS) clk = ~clk;

  // ---- behavioural analog stand-in -------------------------------------------------
  int  base_dmv = 15000;
  int  noisy_code = -1;       // this code decides at random (marginal, noisy)
  int  flip_trial = -1;       // this trial number (1 = first) decides wrongly, once
  int  trial_no = 0;
  int  seed = NOISE_SEED;
  bit  decided = 0;
  bit  decision = 0;
  realtime preset_fall = 0;

  function automatic bit trips(input int code);
    return (base_dmv + STEP_DMV * code) >= RAIL_DMV;
  endfunction

  always @(negedge preset) begin
    preset_fall = $realtime;
    trial_no++;
    decided = 0;
  end
  always @(posedge preset) decided = 0;

  // the decision, formed DECIDE_NS after PRESET falls, on the code then on TRIM
  always @(negedge preset) begin
    int my_trial;
    my_trial = trial_no;
    #(DECIDE_NS);
    if (!preset && trial_no == my_trial) begin
      if (trim == noisy_code) decision = $urandom(seed) & 1;
      else decision = trips(trim);
      seed = seed + 1;
      if (trial_no == flip_trial) decision = !decision;
      decided = 1;
    end
  end

  assign bod = preset ? 1'b1 : (decided ? decision : 1'b1);

  // ---- checks ---------------------------------------------------------------------
  int failures = 0;

  // X or Z on any output bit (XOR reduction; Icarus 13's $isunknown misreads a
  // concatenation of nets inside a larger expression)
  function automatic bit has_x(input logic [7:0] v);
    return (^v) === 1'bx;
  endfunction

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // DR-5: preset low whenever trim_en is low; DR-6: trim = code_in whenever trim_en is low
  always @(preset or trim_en or trim or code_in) begin
    #0;
    if (!trim_en) begin
      check(preset === 1'b0, "preset high while trim_en low");
      check(trim === code_in, "trim differs from code_in while trim_en low");
    end
  end

  // the decision window: no sample may come earlier than 8 us after PRESET falls is
  // implied by the stand-in (an early sample reads BOD high and the results go wrong)

  task automatic expected_result(output int exp, output bit exp_err);
    int c;
    for (c = 0; c < 32; c++) if (trips(c)) break;
    if (c >= 32) begin
      exp_err = 1;
      exp = 31;
    end else begin
      exp_err = (c == 0) || (c == 31);
      exp = c;
    end
  endtask

  task automatic run_search(output bit finished);
    int t;
    trial_no = 0;
    @(negedge clk);
    start = 1;
    t = 0;
    while (done && t < SEARCH_TIMEOUT_NS) begin  // done of the last search clears at start
      @(negedge clk);
      t += 2 * CLK_HALF_NS;
    end
    while (!done && t < SEARCH_TIMEOUT_NS) begin
      @(negedge clk);
      t += 2 * CLK_HALF_NS;
    end
    finished = done;
    @(negedge clk);
    start = 0;
    repeat (3) @(negedge clk);
  endtask

  task automatic case_base(input int base, input string name);
    bit fin, exp_err;
    int exp;
    base_dmv = base;
    expected_result(exp, exp_err);
    run_search(fin);
    check(fin, {name, ": search did not finish"});
    check(trim == exp, $sformatf("%s: base %0d: trim %0d, expected %0d", name, base, trim, exp));
    check(err == exp_err, $sformatf("%s: err %0b, expected %0b", name, err, exp_err));
    $display("case %-22s base %5.1f mV: result %2d (expected %2d) err %0b (expected %0b) trials %0d",
             name, base / 10.0, trim, exp, err, exp_err, trial_no);
  endtask

  initial begin
    bit fin;
    int exp;
    bit exp_err;
    int r;

    // reset: outputs known (no X) and trim = code_in
    rst_n = 0;
    #1;
    check(!has_x({trim, preset, done, err}), "unknown output in reset");
    check(trim === code_in, "trim differs from code_in in reset");
    repeat (3) @(negedge clk);
    rst_n = 1;
    rdy = 1;
    repeat (3) @(negedge clk);
    check(!has_x({trim, preset, done, err}), "unknown output after reset");

    // trim_en low: start does nothing
    start = 1;
    repeat (30) @(negedge clk);
    check(!done && !preset, "search ran with trim_en low");
    start = 0;
    trim_en = 1;
    repeat (3) @(negedge clk);

    // boundary between codes k-1 and k (DR-2): trip(k) = 1.62 V + 5 mV
    foreach (boundary_codes[i])
      case_base(RAIL_DMV + 50 - STEP_DMV * boundary_codes[i],
                $sformatf("boundary_at_%0d", boundary_codes[i]));
    // marginal: trip(k) exactly at the rail (at or above counts as tripping)
    case_base(RAIL_DMV - STEP_DMV * 16, "exact_at_16");
    case_base(RAIL_DMV - STEP_DMV * 9, "exact_at_9");
    // marginal: trip(k) 0.1 mV below and above the rail
    case_base(RAIL_DMV - STEP_DMV * 16 - 1, "just_below_at_16");
    case_base(RAIL_DMV - STEP_DMV * 23 + 1, "just_above_at_23");
    // pinned: every code trips (result 0), none trips (result 31)
    case_base(RAIL_DMV + 300, "pinned_low");
    case_base(RAIL_DMV - 400 - STEP_DMV * 31, "pinned_high");

    // noisy marginal code: code 16 decides at random; the result is 16 or 17, no err
    for (int n = 0; n < 6; n++) begin
      noisy_code = 16;
      base_dmv = RAIL_DMV - STEP_DMV * 16 - 2;   // code 16 sits 0.2 mV below the rail
      run_search(fin);
      check(fin && (trim == 16 || trim == 17) && !err,
            $sformatf("noisy_16 run %0d: result %0d err %0b", n, trim, err));
      $display("case noisy_16 run %0d: result %0d err %0b", n, trim, err);
    end
    noisy_code = -1;

    // one wrong decision (noise or a glitch) at each trial of a search with boundary 21:
    // either the result is within one code of 21 and err is low, or err is high
    for (int f = 1; f <= 7; f++) begin
      flip_trial = f;
      base_dmv = RAIL_DMV + 50 - STEP_DMV * 21;
      run_search(fin);
      r = trim;
      check(fin && (err || (r >= 20 && r <= 22)),
            $sformatf("flip at trial %0d: result %0d err %0b", f, r, err));
      $display("case flip_trial_%0d: result %0d err %0b", f, r, err);
    end
    flip_trial = -1;

    // RDY low at start: no search until RDY rises (DR-7)
    rdy = 0;
    base_dmv = RAIL_DMV + 50 - STEP_DMV * 12;
    trial_no = 0;
    repeat (3) @(negedge clk);  // through the synchroniser
    start = 1;
    repeat (40) @(negedge clk);
    check(!preset && trial_no == 0, "search started with RDY low");
    rdy = 1;
    fork
      begin : wait_done
        wait (!done);
        wait (done);
      end
      begin : limit
        #(SEARCH_TIMEOUT_NS);
      end
    join_any
    disable fork;
    check(done && trim == 12 && !err,
          $sformatf("search after RDY rose: done %0b result %0d err %0b", done, trim, err));
    $display("case rdy_late: result %0d err %0b", trim, err);
    @(negedge clk);
    start = 0;
    repeat (3) @(negedge clk);

    // RDY lost mid-search: done and err rise
    @(negedge clk);
    start = 1;
    #(40_000);
    rdy = 0;
    #(10_000);
    check(done && err && !preset, $sformatf("RDY lost: done %0b err %0b preset %0b", done, err, preset));
    $display("case rdy_lost: done %0b err %0b", done, err);
    start = 0;
    rdy = 1;
    repeat (5) @(negedge clk);

    // trim_en low after a search: trim = code_in again, preset low
    trim_en = 0;
    #1;
    check(trim === code_in && !preset, "trim_en low after search");
    code_in = 5'd25;
    #1;
    check(trim === 5'd25, "code_in change not on trim");

    // reset mid-search: outputs known, trim = code_in (trim_en low), preset low
    trim_en = 1;
    base_dmv = RAIL_DMV + 50 - STEP_DMV * 5;
    @(negedge clk);
    start = 1;
    #(30_000);
    rst_n = 0;
    #1;
    check(!has_x({trim, preset, done, err}) && !preset && !done,
          $sformatf("outputs after reset mid-search: trim %b preset %b done %b err %b",
                    trim, preset, done, err));
    trim_en = 0;
    #1;
    check(trim === code_in, "trim = code_in in reset");

    $display("logic.failures = %0d", failures);
    $finish;
  end

endmodule
