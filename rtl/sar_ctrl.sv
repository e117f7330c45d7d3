module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic       sample,
    output logic       sample_top,
    output logic       cmp_clk,
    output logic [9:0] dac,
    output logic [9:0] code,
    output logic       done,
    output logic       valid
);

  // conversion steps
  localparam logic [3:0] IDLE = 4'd0;
  localparam logic [3:0] SAMPLE_FIRST = 4'd1;
  localparam logic [3:0] SAMPLE_LAST = 4'd2;
  localparam logic [3:0] BIT_FIRST = 4'd3;
  localparam logic [3:0] BIT_LAST = 4'd12;

  localparam logic [9:0] MSB = 10'b10_0000_0000;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic       start_meta;
  logic       start_seen;
  logic [3:0] step;
  logic [3:0] step_next;
  logic       bit_cycle;
  logic [9:0] trial;
  logic [9:0] kept;
  logic       released;
  logic       eval_rise;
  logic       eval_fall;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // start synchroniser
  // These flops have no reset, so a start held through reset is already
  // seen on the first edge after the reset synchroniser releases.
  always_ff @(posedge clk) begin
    start_meta <= start;
    start_seen <= start_meta;
  end

  // trial bit and decision
  assign bit_cycle = step >= BIT_FIRST && step <= BIT_LAST;
  assign trial = MSB >> (step - BIT_FIRST);
  assign kept = cmp ? dac : dac & ~trial;

  // next step
  // Only the synchronised start moves the counter out of idle or the last
  // bit. Unused codes return to idle.
  always_comb begin
    step_next = step + 4'd1;
    if (step == IDLE || step >= BIT_LAST) step_next = start_seen ? SAMPLE_FIRST : IDLE;
  end

  // sequencer
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      step <= IDLE;
      released <= 1'b0;
      dac <= '0;
      code <= '0;
      done <= 1'b0;
      valid <= 1'b0;
    end else begin
      step <= step_next;
      released <= step_next >= BIT_FIRST;
      done <= step == BIT_LAST;

      if (step == SAMPLE_LAST) dac <= MSB;
      else if (bit_cycle && step != BIT_LAST) dac <= kept | trial >> 1;
      else dac <= '0;

      if (step == BIT_LAST) begin
        code  <= kept;
        valid <= 1'b1;
      end
    end

  // Every flop resets to zero, so the Verilator model, which starts from
  // zero without a reset edge, is in its reset state from time zero.
  assign sample = ~released;
  assign sample_top = ~released;

  // comparator clock
  // One flop toggles on each clk edge and cmp_clk is their XOR. Only one XOR
  // input moves at any edge, so cmp_clk is glitch-free without gating clk.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) eval_fall <= 1'b0;
    else eval_fall <= eval_rise ^ bit_cycle;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) eval_rise <= 1'b0;
    else eval_rise <= eval_fall;

  assign cmp_clk = eval_rise ^ eval_fall;

endmodule
