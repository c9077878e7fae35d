// One-vector wrapper of trim_ctrl for ngspice's d_cosim through Verilator.

`timescale 1ns/1ps

// vlnggen reorders separate ports, so one vector each way keeps the bridges' bit order. The
// file holds SystemVerilog under a .v name because vlnggen takes that name for its output.
module trim_ctrl_vl (
    input  logic [10:0] din,   // {clk, rst_n, trim_en, start, code_in[4:0], bod, rdy}
    output logic [7:0]  dout   // {trim[4:0], preset, done, err}
);
  trim_ctrl u_trim_ctrl (
      .clk(din[10]), .rst_n(din[9]), .trim_en(din[8]), .start(din[7]),
      .code_in(din[6:2]), .bod(din[1]), .rdy(din[0]),
      .trim(dout[7:3]), .preset(dout[2]), .done(dout[1]), .err(dout[0]));
endmodule
