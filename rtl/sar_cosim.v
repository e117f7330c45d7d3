`timescale 1ns / 1ps

// d_cosim lists each vector msb first, so the instance reads
// [average hyst3..hyst0 trip9..trip0 cmp start rst_n clk]
module sar_cosim (
    input  wire [18:0] in,
    output wire [27:0] out
);

  wire       sample;
  wire       sample_top;
  wire       cmp_clk;
  wire [9:0] dac;
  wire [9:0] code;
  wire [1:0] code_fine;
  wire       done;
  wire       valid;
  wire       alert;

  sar_ctrl ctrl (
      .clk       (in[0]),
      .rst_n     (in[1]),
      .start     (in[2]),
      .cmp       (in[3]),
      .trip      (in[13:4]),
      .hyst      (in[17:14]),
      .average   (in[18]),
      .sample    (sample),
      .sample_top(sample_top),
      .cmp_clk   (cmp_clk),
      .dac       (dac),
      .code      (code),
      .code_fine (code_fine),
      .done      (done),
      .valid     (valid),
      .alert     (alert)
  );

  // out[27:0] = {sample, sample_top, cmp_clk, dac[9:0], code[9:0], done, valid, code_fine[1:0], alert}
  assign out = {sample, sample_top, cmp_clk, dac, code, done, valid, code_fine, alert};

endmodule
