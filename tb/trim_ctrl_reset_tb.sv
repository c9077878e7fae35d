// Reset test of the trim logic from unknown flops, with trim_en low and high.

`timescale 1ns/1ps

module trim_ctrl_reset_tb;

  // SETTINGS
  localparam int CLK_HALF_NS   = 500;       // 1 MHz
  localparam int ASSERT_NS     = 2300;      // reset asserted after a few clock edges
  localparam int RESET_CYCLES  = 8;
  localparam int RUN_CYCLES    = 400;       // three searches' worth after release
  localparam logic [4:0] CODE_STORED   = 5'd7;
  localparam logic [4:0] CODE_BOUNDARY = 5'd12;

  // INPUTS
  // rst_n is left unknown until the assert, and the flops are never initialised.
  logic clk = 0, rst_n, start = 1, rdy = 0;
  logic [4:0] code_in = CODE_STORED;
  always #(CLK_HALF_NS) clk = ~clk;

  // DUT PAIR
  wire [4:0] trim_low, trim_high;
  wire preset_low, done_low, err_low, preset_high, done_high, err_high;
  wire bod_low  = preset_low  | (trim_low  >= CODE_BOUNDARY);
  wire bod_high = preset_high | (trim_high >= CODE_BOUNDARY);

  trim_ctrl dut_low (
      .clk, .rst_n, .trim_en(1'b0), .start, .code_in, .bod(bod_low), .rdy,
      .trim(trim_low), .preset(preset_low), .done(done_low), .err(err_low));

  trim_ctrl dut_high (
      .clk, .rst_n, .trim_en(1'b1), .start, .code_in, .bod(bod_high), .rdy,
      .trim(trim_high), .preset(preset_high), .done(done_high), .err(err_high));

  // COUNTS
  int unknown_low = 0, unknown_high = 0, samples = 0;

  function automatic int unknowns(input logic [4:0] trim, input logic preset, done, err);
    return int'((^trim) === 1'bx) + int'(preset !== 1'b0 && preset !== 1'b1)
         + int'(done !== 1'b0 && done !== 1'b1) + int'(err !== 1'b0 && err !== 1'b1);
  endfunction

  task automatic sample(input string when);
    int low, high;
    low  = unknowns(trim_low, preset_low, done_low, err_low);
    high = unknowns(trim_high, preset_high, done_high, err_high);
    if (low)  $display("UNKNOWN %0t %s, trim_en low: trim %b preset %b done %b err %b",
                       $time, when, trim_low, preset_low, done_low, err_low);
    if (high) $display("UNKNOWN %0t %s, trim_en high: trim %b preset %b done %b err %b",
                       $time, when, trim_high, preset_high, done_high, err_high);
    unknown_low  += low;
    unknown_high += high;
    samples++;
  endtask

  // RUN
  initial begin
    #(ASSERT_NS) rst_n = 0;
    #1 sample("at the assert");
    repeat (RESET_CYCLES) begin
      @(posedge clk) #1 sample("in reset");
      @(negedge clk) #1 sample("in reset");
    end

    rst_n = 1;
    rdy = 1;
    repeat (RUN_CYCLES) begin
      @(posedge clk) #1 sample("after release");
      @(negedge clk) #1 sample("after release");
    end

    $display("reset trim_en low: %0d unknown in %0d samples; trim %0d done %b err %b",
             unknown_low, samples, trim_low, done_low, err_low);
    $display("reset trim_en high: %0d unknown in %0d samples; trim %0d done %b err %b",
             unknown_high, samples, trim_high, done_high, err_high);
    $display("end: %0d unknown in %0d samples", unknown_low + unknown_high, 2 * samples);
    $finish;
  end

endmodule
