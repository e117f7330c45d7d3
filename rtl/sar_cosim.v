`timescale 1ns / 1ps

// d_cosim lists each vector msb first, so the instance reads [cmp start rst_n clk]
module sar_cosim (
    input  wire [3:0]  in,
    output wire [24:0] out
);

  wire       sample;
  wire       sample_top;
  wire       cmp_clk;
  wire [9:0] dac;
  wire [9:0] code;
  wire       done;
  wire       valid;

  sar_ctrl ctrl (
      .clk       (in[0]),
      .rst_n     (in[1]),
      .start     (in[2]),
      .cmp       (in[3]),
      .sample    (sample),
      .sample_top(sample_top),
      .cmp_clk   (cmp_clk),
      .dac       (dac),
      .code      (code),
      .done      (done),
      .valid     (valid)
  );

  // out[24:0] = {sample, sample_top, cmp_clk, dac[9:0], code[9:0], done, valid}
  assign out = {sample, sample_top, cmp_clk, dac, code, done, valid};

endmodule
