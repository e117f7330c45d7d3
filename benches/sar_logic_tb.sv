`timescale 1ns/1ps

module sar_logic_tb;

  localparam real VREFN = 0.0751;
  localparam real VREFP = 0.2001;
  localparam real WINDOW = VREFP - VREFN;
  localparam real LSB = WINDOW / 1024.0;
  localparam real CLOCK_PERIOD = 8333.3333;
  localparam real NEAR_EDGE = 1.0;
  localparam real SETTLE = 1.0;
  localparam int CONVERSION_CYCLES = 12;
  localparam int BIT_FIRST = 3;
  // START and the reset release each pass two flops and S1 begins on the
  // next edge, so DONE rises on the 15th rising edge after either
  localparam int START_TO_DONE = 15;
  localparam int DONE_TIMEOUT = 20;
  localparam int CYCLE_LIMIT = 40000;
  localparam int STRIDE = 389;
  localparam int MAX_INPUTS = 1400;

  logic       clk = 1'b1;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  real        applied = 0.135;
  real        vbuf;
  logic [9:0] code;
  logic       done;
  logic       valid;

  int            failures = 0;
  logic [1023:0] checked = '0;
  real           inputs[0:MAX_INPUTS-1];
  int            input_count;

  logic       armed = 1'b0;
  logic       done_before = 1'b0;
  logic [9:0] code_before = '0;
  logic       reset_seen = 1'b0;
  logic       done_since_reset = 1'b0;
  realtime    last_rise = -1.0;

  logic [1:0] reset_delay = '0;
  logic [1:0] start_delay;
  int         position = 0;
  logic       moved = 1'b0;

  elbtherm_converter #(
      .VREFN(VREFN),
      .VREFP(VREFP)
  ) dut (
      .vbuf (vbuf),
      .clk  (clk),
      .rst_n(rst_n),
      .start(start),
      .code (code),
      .done (done),
      .valid(valid)
  );

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %t: %s", $realtime, what);
  endtask

  function automatic int expected_code(input real value);
    real scaled;
    scaled = $floor(1024.0 * (value - VREFN) / WINDOW);
    if (scaled < 0.0) return 0;
    if (scaled > 1023.0) return 1023;
    return int'(scaled);
  endfunction

  // outputs in reset
  task automatic check_cleared(input string when);
    if (code !== '0 || done !== 1'b0 || valid !== 1'b0)
      fail($sformatf("%s: CODE %0d, DONE %b, VALID %b, all must be cleared", when, code, done, valid));
    if (dut.sample !== 1'b1 || dut.sample_top !== 1'b1)
      fail($sformatf("%s: sample %b, sample_top %b, so the array does not track", when, dut.sample, dut.sample_top));
    if (dut.cmp_clk !== 1'b0) fail($sformatf("%s: cmp_clk is %b", when, dut.cmp_clk));
  endtask

  // reference sequence
  // RST_N and START pass two flops each, as in the sequencer. Position 0 is
  // idle or reset, 1 and 2 are S1 and S2, and 3 to 12 are B9 to B0.
  always @(posedge clk or negedge rst_n)
    if (!rst_n) reset_delay <= 2'b00;
    else reset_delay <= {reset_delay[0], 1'b1};

  always @(posedge clk) start_delay <= {start_delay[0], start};

  always @(posedge clk or negedge rst_n)
    if (!rst_n || !reset_delay[1]) position <= 0;
    else if (position == 0 || position == CONVERSION_CYCLES) position <= start_delay[1] ? 1 : 0;
    else position <= position + 1;

  function automatic string cycle_name(input int at);
    if (!rst_n) return "reset";
    if (at == 0) return "idle";
    if (at < BIT_FIRST) return $sformatf("S%0d", at);
    return $sformatf("B%0d", CONVERSION_CYCLES - at);
  endfunction

  // The array holds vbuf from the edge that ends S2. vbuf is then moved to
  // its mirror image about mid-scale, so an array that still tracks in a bit
  // cycle gets the MSB wrong.
  always @* vbuf = moved ? VREFN + VREFP - applied : applied;

  // switches and comparator clock, checked just after each edge
  task automatic check_switches(input logic second_half);
    logic tracking;
    logic evaluating;

    tracking = position < BIT_FIRST;
    evaluating = second_half && !tracking;
    if (dut.sample !== tracking)
      fail($sformatf("sample is %b in %s, expected %b", dut.sample, cycle_name(position), tracking));
    if (dut.sample_top !== tracking)
      fail($sformatf("sample_top is %b in %s, expected %b", dut.sample_top, cycle_name(position), tracking));
    if (dut.cmp_clk !== evaluating)
      fail($sformatf("cmp_clk is %b in the %s half of %s, expected %b", dut.cmp_clk, second_half ? "second" : "first",
                     cycle_name(position), evaluating));
  endtask

  always @(posedge clk) begin
    #(SETTLE);
    if (armed) check_switches(1'b0);
    moved = position >= BIT_FIRST;
  end

  always @(negedge clk) begin
    #(SETTLE);
    if (armed) check_switches(1'b1);
  end

  // monitors
  always @(posedge clk) last_rise = $realtime;

  always @(code)
    if (armed && rst_n && $realtime != last_rise) fail($sformatf("CODE moved to %0d between clock edges", code));

  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    done_since_reset = 1'b0;
    moved = 1'b0;
    #1;
    if (armed) check_cleared("1 ns after RST_N fell");
  end

  // Outputs are sampled on the falling edge, half a cycle away from every
  // edge on which they may move.
  always @(negedge clk)
    if (armed) begin
      // Icarus reports every concatenation as unknown, so each output is tested alone.
      if ($isunknown(code) || $isunknown(done) || $isunknown(valid)) fail($sformatf("unknown output: CODE %b, DONE %b, VALID %b", code, done, valid));
      if (!rst_n) check_cleared("RST_N low");
      if (done === 1'b1 && done_before === 1'b1) fail("DONE high for more than one cycle");
      if (done !== 1'b1 && code !== code_before && !reset_seen)
        fail($sformatf("CODE moved from %0d to %0d without DONE", code_before, code));
      if (done === 1'b1 && valid !== 1'b1) fail("DONE without VALID");
      if (done !== 1'b1 && valid !== done_since_reset)
        fail(done_since_reset ? "VALID low after a DONE" : "VALID set before the first DONE after reset");

      if (done === 1'b1) done_since_reset = 1'b1;
      done_before = done;
      code_before = code;
      reset_seen = 1'b0;
    end

  // rising edges up to the one that raises DONE, read on the falling edge after it
  // START is dropped after drop_start edges, so that one conversion runs (0 keeps it).
  task automatic wait_done(input int drop_start, output int edges);
    edges = 0;
    do begin
      @(posedge clk);
      edges++;
      @(negedge clk);
      if (edges == drop_start) start = 1'b0;
    end while (done !== 1'b1 && edges < DONE_TIMEOUT);
  endtask

  task automatic check_conversion(input real value, input int edges, input int expected_edges, input string what);
    int expected;

    expected = expected_code(value);
    checked[expected] = 1'b1;

    if (done !== 1'b1) begin
      fail($sformatf("%s: no DONE within %0d cycles (vbuf %.7f V)", what, DONE_TIMEOUT, value));
      return;
    end
    if (edges != expected_edges) fail($sformatf("%s: DONE on rising edge %0d, expected %0d", what, edges, expected_edges));
    if (code !== expected[9:0]) fail($sformatf("%s: vbuf %.7f V gave CODE %0d, expected %0d", what, value, code, expected));
  endtask

  task automatic check_idle(input int cycles);
    repeat (cycles) begin
      @(negedge clk);
      if (done === 1'b1) fail("DONE with START low");
    end
  endtask

  // one conversion with START raised near a rising edge
  // lead > 0 raises START lead ns before the edge, lead < 0 raises it -lead ns after.
  task automatic single_conversion(input real value, input real lead, input string what);
    int edges;

    applied = value;
    @(posedge clk);
    if (lead > 0.0) #(CLOCK_PERIOD - lead);
    else #(-lead);
    start = 1'b1;

    wait_done(4, edges);
    check_conversion(value, edges, START_TO_DONE, what);
    check_idle(2 * CONVERSION_CYCLES);
  endtask

  // back-to-back conversions over the input list with START held
  // Each input is applied in S1, one cycle before the array holds it.
  task automatic sweep();
    int edges;

    applied = inputs[0];
    @(negedge clk);
    start = 1'b1;
    wait_done(0, edges);
    check_conversion(inputs[0], edges, START_TO_DONE, "first conversion of the sweep");

    for (int i = 1; i < input_count; i++) begin
      applied = inputs[i];
      if (i == input_count - 1) start = 1'b0;
      wait_done(0, edges);
      check_conversion(inputs[i], edges, CONVERSION_CYCLES, "back-to-back conversion");
    end
    check_idle(2 * CONVERSION_CYCLES);
  endtask

  // RST_N asserted a quarter cycle into a conversion's cycle, with START held
  // The second input is applied with the reset, while the array tracks.
  task automatic reset_during_conversion(input real first_input, input real second_input, input int cycle,
                                         input real low, input string what);
    int edges;

    applied = first_input;
    @(negedge clk);
    start = 1'b1;
    wait_done(0, edges);
    check_conversion(first_input, edges, START_TO_DONE, {what, ", conversion before the reset"});

    repeat (cycle) @(posedge clk);
    #(CLOCK_PERIOD / 4);
    rst_n = 1'b0;
    applied = second_input;
    #(low);
    rst_n = 1'b1;

    wait_done(0, edges);
    check_conversion(second_input, edges, START_TO_DONE, {what, ", first conversion after the reset"});
    start = 1'b0;
    wait_done(0, edges);
    check_conversion(second_input, edges, CONVERSION_CYCLES, {what, ", second conversion after the reset"});
    check_idle(2 * CONVERSION_CYCLES);
  endtask

  // every code at its centre, some near both code edges, and both ends
  task automatic add_input(input real value);
    inputs[input_count] = value;
    input_count++;
  endtask

  task automatic build_inputs();
    int code_index;

    input_count = 0;
    for (int k = 0; k < 1024; k++) begin
      code_index = (k * STRIDE) % 1024;
      add_input(VREFN + (code_index + 0.5) * LSB);
      if (k % 8 == 3) begin
        add_input(VREFN + (code_index + 0.005) * LSB);
        add_input(VREFN + (code_index + 0.995) * LSB);
      end
    end

    add_input(0.0);
    add_input(VREFN - 0.02);
    add_input(VREFN - 0.5 * LSB);
    add_input(VREFN);
    add_input(VREFP);
    add_input(VREFP + 0.5 * LSB);
    add_input(VREFP + 0.02);
    add_input(1.8);
  endtask

  int codes;

  initial begin
    $timeformat(-6, 4, " us", 0);
    build_inputs();

    // first reset, released with START low
    #(CLOCK_PERIOD / 4);
    armed = 1'b1;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(CLOCK_PERIOD / 4) rst_n = 1'b1;
    check_idle(2 * CONVERSION_CYCLES);

    single_conversion(VREFN + 600.5 * LSB, NEAR_EDGE, "START just before a rising edge");
    single_conversion(VREFN + 17.995 * LSB, -NEAR_EDGE, "START just after a rising edge");

    sweep();

    reset_during_conversion(VREFN + 1000.5 * LSB, VREFN + 23.5 * LSB, 2, CLOCK_PERIOD, "one-cycle reset in B9");
    reset_during_conversion(VREFN + 511.995 * LSB, VREFN + 512.005 * LSB, 7, CLOCK_PERIOD / 2,
                            "half-cycle reset in B4");
    reset_during_conversion(VREFN + 300.5 * LSB, VREFN + 700.5 * LSB, 0, CLOCK_PERIOD, "reset while DONE is high");

    codes = 0;
    for (int c = 0; c < 1024; c++) codes += checked[c];
    $display("failures = %0d", failures);
    $display("checked_codes = %0d", codes);
    $finish;
  end

  initial begin
    repeat (CYCLE_LIMIT) @(posedge clk);
    $fatal(1, "bench still running after %0d cycles", CYCLE_LIMIT);
  end

endmodule
