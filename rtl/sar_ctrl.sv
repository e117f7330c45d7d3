module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic [9:0] trip,
    input  logic [3:0] hyst,
    input  logic       average,
    output logic       sample,
    output logic       sample_top,
    output logic       cmp_clk,
    output logic [9:0] dac,
    output logic [9:0] code,
    output logic [1:0] code_fine,
    output logic       done,
    output logic       valid,
    output logic       alert
);

  // conversion steps
  localparam logic [3:0] IDLE = 4'd0;
  localparam logic [3:0] SAMPLE_FIRST = 4'd1;
  localparam logic [3:0] BIT_FIRST = 4'd3;
  localparam logic [3:0] BIT_LAST = 4'd12;

  localparam logic [9:0] MSB = 10'b10_0000_0000;
  localparam logic [3:0] LAST_OF_MEAN = 4'd15;

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic        start_meta;
  logic        start_seen;
  logic        start_last;
  logic        start_rise;
  logic [3:0]  step;
  logic [3:0]  step_next;
  logic        bit_cycle;
  logic        converted;
  logic [9:0]  trial;
  logic [9:0]  kept;
  logic        released;
  logic        eval_rise;
  logic        eval_fall;

  logic        averaging;
  logic [3:0]  count;
  logic [13:0] sum;
  logic [13:0] total;
  logic        reading_end;
  logic        reading_begins;
  logic [9:0]  reading;
  logic [1:0]  reading_fine;
  logic        hot;
  logic        cool;
  logic        hot_seen;
  logic        cool_seen;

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

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) start_last <= 1'b0;
    else start_last <= start_seen;

  assign start_rise = start_seen && !start_last;

  // trial bit and decision
  assign bit_cycle = step >= BIT_FIRST && step <= BIT_LAST;
  assign converted = step == BIT_LAST;
  assign trial = MSB >> (step - BIT_FIRST);
  assign kept = cmp ? dac : dac & ~trial;

  // reading of one conversion, or the mean of 16
  assign total = sum + {4'd0, kept};
  assign reading_end = converted && (!averaging || count == LAST_OF_MEAN);
  assign reading = averaging ? total[13:4] : kept;
  assign reading_fine = averaging ? total[3:2] : 2'b00;

  // next step
  // A rising start begins a fresh conversion from any step. Otherwise only
  // the synchronised start or an unfinished mean moves the counter out of
  // idle or the last bit, and unused codes return to idle.
  always_comb begin
    step_next = step + 4'd1;
    if (step == IDLE || step >= BIT_LAST)
      step_next = start_seen || (converted && !reading_end) ? SAMPLE_FIRST : IDLE;
    if (start_rise) step_next = SAMPLE_FIRST;
  end

  assign reading_begins = step_next == SAMPLE_FIRST && (start_rise || reading_end || !converted);

  // sequencer
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      step <= IDLE;
      released <= 1'b0;
      dac <= '0;
      code <= '0;
      code_fine <= '0;
      done <= 1'b0;
      valid <= 1'b0;
    end else begin
      step <= step_next;
      released <= step_next >= BIT_FIRST;
      done <= reading_end;

      if (step_next == BIT_FIRST) dac <= MSB;
      else if (step_next > BIT_FIRST && step_next <= BIT_LAST) dac <= kept | trial >> 1;
      else dac <= '0;

      if (reading_end) begin
        code <= reading;
        code_fine <= reading_fine;
        valid <= 1'b1;
      end
    end

  // conversion count and sum
  // A rising start drops a mean that is under way, so that no reading mixes
  // conversions from two starts. The mode is taken as each reading begins.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      averaging <= 1'b0;
      count <= '0;
      sum <= '0;
    end else begin
      if (start_rise || reading_end) begin
        count <= '0;
        sum <= '0;
      end else if (converted) begin
        count <= count + 4'd1;
        sum <= total;
      end

      if (reading_begins) averaging <= average;
    end

  // thermal alert
  // The code falls as temperature rises. The release level has one more
  // bit, so TRIP + HYST never wraps.
  assign hot = reading <= trip;
  assign cool = {1'b0, reading} > {1'b0, trip} + {7'd0, hyst};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      hot_seen <= 1'b0;
      cool_seen <= 1'b0;
      alert <= 1'b0;
    end else if (start_rise) begin
      hot_seen <= 1'b0;
      cool_seen <= 1'b0;
    end else if (reading_end) begin
      hot_seen <= hot;
      cool_seen <= cool;
      if (hot && hot_seen) alert <= 1'b1;
      if (cool && cool_seen) alert <= 1'b0;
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
