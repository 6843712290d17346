// Co-simulation top that gives ngspice one input vector and the outputs in port order.
`timescale 1ns / 1ps

// The Icarus shim of d_cosim carries at most 32 bits a port and hangs on a
// wider one, so the outputs are split into ports of 32 bits or fewer. Icarus
// keeps the declaration order, and ngspice sees them as one output list.
module mrss_cosim (
  input  logic [8:0]  pins_in,      // {clk, rst_n, cmp of column 0 to 6}
  output logic [5:0]  control_out,  // {run, az, azo, eq, strobe, done}
  output logic [27:0] select_out,   // sel[3:0] of column 0 to 6
  output logic [9:0]  code0,
  output logic [9:0]  code1,
  output logic [9:0]  code2,
  output logic [9:0]  code3,
  output logic [9:0]  code4,
  output logic [9:0]  code5,
  output logic [9:0]  code6
);

  localparam int COLUMNS = 7;

  logic [COLUMNS-1:0]      cmp;
  logic [COLUMNS-1:0][3:0] sel;
  logic [COLUMNS-1:0][9:0] code;

  mrss_control #(.COLUMNS(COLUMNS)) control (
    .clk(pins_in[8]),
    .rst_n(pins_in[7]),
    .cmp,
    .run(control_out[5]),
    .az(control_out[4]),
    .azo(control_out[3]),
    .eq(control_out[2]),
    .strobe(control_out[1]),
    .done(control_out[0]),
    .sel,
    .code
  );

  // PIN ORDER
  // d_cosim lists a vector MSB first, so column 0 is placed at the top.
  assign cmp = {pins_in[0], pins_in[1], pins_in[2], pins_in[3], pins_in[4], pins_in[5], pins_in[6]};
  assign select_out = {sel[0], sel[1], sel[2], sel[3], sel[4], sel[5], sel[6]};
  assign {code0, code1, code2, code3, code4, code5, code6} = {code[0], code[1], code[2], code[3], code[4], code[5], code[6]};

endmodule
