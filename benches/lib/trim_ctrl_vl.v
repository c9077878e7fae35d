// trim_ctrl_vl: trim_ctrl packed into one input and one output vector for ngspice's d_cosim
// through Verilator (vlnggen reorders separate ports; one vector each keeps the order).
// Built by `make cosim` into build/cosim/trim_ctrl_vl.so; used by trim_logic_vl in
// benches/lib/trim_logic.sp. Bit order matches the bridge lists there, MSB first.
// (SystemVerilog content; the .v name is what vlnggen takes as the output's base name.)
`timescale 1ns/1ps
module trim_ctrl_vl (
    input  logic [10:0] din,   // {clk, rst_n, trim_en, start, code_in[4:0], bod, rdy}
    output logic [7:0]  dout   // {trim[4:0], preset, done, err}
);
  trim_ctrl u_trim_ctrl (
      .clk(din[10]), .rst_n(din[9]), .trim_en(din[8]), .start(din[7]),
      .code_in(din[6:2]), .bod(din[1]), .rdy(din[0]),
      .trim(dout[7:3]), .preset(dout[2]), .done(dout[1]), .err(dout[0]));
endmodule
