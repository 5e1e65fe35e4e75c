`timescale 1ns / 1ps
// The synthesised controller with one input and one output vector, as d_cosim maps the
// A element's node lists to the top module's ports in order, a vector MSB first.
module sar_ctrl_cosim (
  input  logic [3:0]  ins,   // clk start pd dec
  output logic [21:0] outs   // d8..d0 smp en gclk code8..code0 done
);

  sar_ctrl ctrl (
    .clk(ins[3]), .start(ins[2]), .pd(ins[1]), .dec(ins[0]),
    .\d[8] (outs[21]), .\d[7] (outs[20]), .\d[6] (outs[19]), .\d[5] (outs[18]),
    .\d[4] (outs[17]), .\d[3] (outs[16]), .\d[2] (outs[15]), .\d[1] (outs[14]),
    .\d[0] (outs[13]),
    .smp(outs[12]), .en(outs[11]), .gclk(outs[10]),
    .\code[8] (outs[9]), .\code[7] (outs[8]), .\code[6] (outs[7]), .\code[5] (outs[6]),
    .\code[4] (outs[5]), .\code[3] (outs[4]), .\code[2] (outs[3]), .\code[1] (outs[2]),
    .\code[0] (outs[1]),
    .done(outs[0])
  );

endmodule
