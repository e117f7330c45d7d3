`timescale 1ns/1ps

module elbtherm_front #(
    parameter real CORE_LEVEL = 0.135,
    parameter real CORE_SLOPE = -0.29e-3,
    parameter real CORE_CURVATURE = 0.0,
    parameter real CORE_CUBIC = 0.0,
    parameter real BUFFER_OFFSET = 0.0,
    parameter real BUFFER_GAIN = 1.0,
    parameter real BUFFER_CURVATURE = 0.0
) (
    input  real temp_c,
    output real vctat,
    output real vbuf
);

  // core and buffer are both expanded about 35 C
  localparam real CENTRE_C = 35.0;

  real excursion;
  real swing;

  assign excursion = temp_c - CENTRE_C;
  assign vctat = CORE_LEVEL + CORE_SLOPE * excursion + CORE_CURVATURE * excursion * excursion
                 + CORE_CUBIC * excursion * excursion * excursion;

  assign swing = vctat - CORE_LEVEL;
  assign vbuf = CORE_LEVEL + BUFFER_OFFSET + BUFFER_GAIN * swing + BUFFER_CURVATURE * swing * swing;

endmodule

module elbtherm_converter #(
    parameter real VREFN = 0.0751,
    parameter real VREFP = 0.2001,
    parameter real COMPARATOR_OFFSET = 0.0,
    parameter real NOISE_RMS = 0.0,
    parameter integer NOISE_SEED = 1
) (
    input  real        vbuf,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [9:0] trip,
    input  logic [3:0] hyst,
    input  logic       average,
    output logic [9:0] code,
    output logic [1:0] code_fine,
    output logic       done,
    output logic       valid,
    output logic       alert
);

  localparam real WINDOW = VREFP - VREFN;
  localparam integer NOISE_SCALE = 1_000_000;

  logic       sample;
  logic       sample_top;
  logic       cmp_clk;
  logic       cmp;
  logic [9:0] dac;
  real        held;
  real        level;
  real        noise = 0.0;
  integer     noise_seed = NOISE_SEED;

  sar_ctrl sequencer (
      .clk       (clk),
      .rst_n     (rst_n),
      .start     (start),
      .cmp       (cmp),
      .trip      (trip),
      .hyst      (hyst),
      .average   (average),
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

  // array
  // The top-plate switch alone sets the sampling instant, because it opens
  // before the bottom plates leave vbuf.
  always_latch
    if (sample_top) held = vbuf;

  assign level = VREFN + WINDOW * real'(dac) / 1024.0;

  // input-referred noise
  // One draw is taken as the top plates open and holds for that conversion.
  // Without an amplitude nothing is drawn and the term stays exactly zero, so
  // the codes are those of the noiseless model.
  always @(negedge sample_top)
    if (NOISE_RMS != 0.0)
      noise = NOISE_RMS * real'($dist_normal(noise_seed, 0, NOISE_SCALE)) / real'(NOISE_SCALE);

  // comparator and output latch
  // A decision taken while the bottom plates are still on vbuf compares no
  // trial level, so it gives an unknown bit that reaches CODE.
  always_ff @(posedge cmp_clk)
    if (sample) cmp <= 1'bx;
    else cmp <= (held + noise - level) > COMPARATOR_OFFSET;

endmodule

module elbtherm_model #(
    parameter real CORE_LEVEL = 0.135,
    parameter real CORE_SLOPE = -0.29e-3,
    parameter real CORE_CURVATURE = 0.0,
    parameter real CORE_CUBIC = 0.0,
    parameter real BUFFER_OFFSET = 0.0,
    parameter real BUFFER_GAIN = 1.0,
    parameter real BUFFER_CURVATURE = 0.0,
    parameter real VREFN = 0.0751,
    parameter real VREFP = 0.2001,
    parameter real COMPARATOR_OFFSET = 0.0,
    parameter real NOISE_RMS = 0.0,
    parameter integer NOISE_SEED = 1
) (
    input  real        temp_c,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [9:0] trip,
    input  logic [3:0] hyst,
    input  logic       average,
    output logic [9:0] code,
    output logic [1:0] code_fine,
    output logic       done,
    output logic       valid,
    output logic       alert
);

  real vctat;
  real vbuf;

  elbtherm_front #(
      .CORE_LEVEL      (CORE_LEVEL),
      .CORE_SLOPE      (CORE_SLOPE),
      .CORE_CURVATURE  (CORE_CURVATURE),
      .CORE_CUBIC      (CORE_CUBIC),
      .BUFFER_OFFSET   (BUFFER_OFFSET),
      .BUFFER_GAIN     (BUFFER_GAIN),
      .BUFFER_CURVATURE(BUFFER_CURVATURE)
  ) front (
      .temp_c(temp_c),
      .vctat (vctat),
      .vbuf  (vbuf)
  );

  elbtherm_converter #(
      .VREFN            (VREFN),
      .VREFP            (VREFP),
      .COMPARATOR_OFFSET(COMPARATOR_OFFSET),
      .NOISE_RMS        (NOISE_RMS),
      .NOISE_SEED       (NOISE_SEED)
  ) converter (
      .vbuf     (vbuf),
      .clk      (clk),
      .rst_n    (rst_n),
      .start    (start),
      .trip     (trip),
      .hyst     (hyst),
      .average  (average),
      .code     (code),
      .code_fine(code_fine),
      .done     (done),
      .valid    (valid),
      .alert    (alert)
  );

endmodule
