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
  localparam int MEAN_CONVERSIONS = 16;
  localparam int MEAN_CYCLES = MEAN_CONVERSIONS * CONVERSION_CYCLES;
  localparam int START_TO_MEAN = START_TO_DONE + MEAN_CYCLES - CONVERSION_CYCLES;
  localparam int TOP_CODE = 1023;
  localparam int CYCLE_LIMIT = 40000;
  localparam int STRIDE = 389;
  localparam int MAX_INPUTS = 1400;

  logic       clk = 1'b1;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  real        applied = 0.135;
  real        vbuf;
  logic [9:0] trip = 10'd0;
  logic [3:0] hyst = 4'd0;
  logic       average = 1'b0;
  logic [9:0] code;
  logic [1:0] code_fine;
  logic       done;
  logic       valid;
  logic       alert;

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
  logic       start_before = 1'b0;
  int         position = 0;
  logic       moved = 1'b0;
  logic       mean_mode = 1'b0;
  int         conversions_left = 0;
  int         held_code = 0;
  int         running_sum = 0;
  int         hot_run = 0;
  int         cool_run = 0;
  logic [9:0] model_code = '0;
  logic [1:0] model_fine = '0;
  logic       model_done = 1'b0;
  logic       model_valid = 1'b0;
  logic       model_alert = 1'b0;
  logic [4:0] differing = '0;

  logic       alert_before = 1'b0;
  logic [1:0] fine_before = '0;

  real        feed[$];
  int         expected_quarters[$];
  int         planned_codes[$];
  logic       planned_alerts[$];
  real        mean_inputs[0:MEAN_CONVERSIONS-1];

  elbtherm_converter #(
      .VREFN(VREFN),
      .VREFP(VREFP)
  ) dut (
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
    if (code !== '0 || code_fine !== '0 || done !== 1'b0 || valid !== 1'b0 || alert !== 1'b0)
      fail($sformatf("%s: CODE %0d, CODE_FINE %0d, DONE %b, VALID %b, ALERT %b, all must be cleared", when, code,
                     code_fine, done, valid, alert));
    if (dut.sample !== 1'b1 || dut.sample_top !== 1'b1)
      fail($sformatf("%s: sample %b, sample_top %b, so the array does not track", when, dut.sample, dut.sample_top));
    if (dut.cmp_clk !== 1'b0) fail($sformatf("%s: cmp_clk is %b", when, dut.cmp_clk));
  endtask

  // reference sequence
  // RST_N and START pass two flops each, as in the sequencer. Position 0 is
  // idle or reset, 1 and 2 are S1 and S2, and 3 to 12 are B9 to B0. A reading
  // is one conversion, or 16 in averaging mode, and runs to its end whatever
  // START does, except that a rising synchronised START begins a fresh
  // reading from any position. The conversion's code is taken from vbuf on
  // the edge that ends S2.
  always @(posedge clk or negedge rst_n)
    if (!rst_n) reset_delay <= 2'b00;
    else reset_delay <= {reset_delay[0], 1'b1};

  always @(posedge clk) start_delay <= {start_delay[0], start};

  always @(posedge clk or negedge rst_n)
    if (!rst_n || !reset_delay[1]) begin
      start_before <= 1'b0;
      position <= 0;
      mean_mode <= 1'b0;
      conversions_left <= 0;
      running_sum <= 0;
      hot_run <= 0;
      cool_run <= 0;
      model_code <= '0;
      model_fine <= '0;
      model_done <= 1'b0;
      model_valid <= 1'b0;
      model_alert <= 1'b0;
    end else begin : advance
      logic rise;
      logic ending;
      int   quarter;
      int   reading;

      rise = start_delay[1] && !start_before;
      ending = position == CONVERSION_CYCLES && conversions_left == 0;
      start_before <= start_delay[1];
      model_done <= ending;

      if (position == BIT_FIRST - 1 && !rise) held_code <= expected_code(vbuf);

      // reading delivered, in quarter codes
      if (ending) begin
        quarter = 4 * (running_sum + held_code) / (mean_mode ? MEAN_CONVERSIONS : 1);
        reading = quarter / 4;
        model_code <= reading;
        model_fine <= quarter % 4;
        model_valid <= 1'b1;
      end

      // alert runs
      if (rise) begin
        hot_run <= 0;
        cool_run <= 0;
      end else if (ending) begin
        hot_run <= (reading <= int'(trip)) ? hot_run + 1 : 0;
        cool_run <= (reading > int'(trip) + int'(hyst)) ? cool_run + 1 : 0;
        if (reading <= int'(trip) && hot_run >= 1) model_alert <= 1'b1;
        if (reading > int'(trip) + int'(hyst) && cool_run >= 1) model_alert <= 1'b0;
      end

      // next position
      if (rise || (start_delay[1] && (position == 0 || ending))) begin
        position <= 1;
        mean_mode <= average;
        conversions_left <= average ? MEAN_CONVERSIONS - 1 : 0;
        running_sum <= 0;
      end else if (position == CONVERSION_CYCLES && !ending) begin
        position <= 1;
        conversions_left <= conversions_left - 1;
        running_sum <= running_sum + held_code;
      end else if (position == 0 || ending) position <= 0;
      else position <= position + 1;
    end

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

  // queued inputs, one a conversion, each applied in S1
  always @(negedge clk)
    if (position == 1 && feed.size() > 0) applied = feed.pop_front();

  always @(negedge clk) begin
    #(SETTLE);
    if (armed) check_switches(1'b1);
  end

  // monitors
  always @(posedge clk) last_rise = $realtime;

  always @(code)
    if (armed && rst_n && $realtime != last_rise) fail($sformatf("CODE moved to %0d between clock edges", code));

  always @(code_fine)
    if (armed && rst_n && $realtime != last_rise) fail($sformatf("CODE_FINE moved to %0d between clock edges", code_fine));

  always @(alert)
    if (armed && rst_n && $realtime != last_rise) fail($sformatf("ALERT moved to %b between clock edges", alert));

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
      if ($isunknown(code_fine) || $isunknown(alert)) fail($sformatf("unknown output: CODE_FINE %b, ALERT %b", code_fine, alert));
      if (!rst_n) check_cleared("RST_N low");
      if (done === 1'b1 && done_before === 1'b1) fail("DONE high for more than one cycle");
      if (done !== 1'b1 && code !== code_before && !reset_seen)
        fail($sformatf("CODE moved from %0d to %0d without DONE", code_before, code));
      if (done !== 1'b1 && code_fine !== fine_before && !reset_seen)
        fail($sformatf("CODE_FINE moved from %0d to %0d without DONE", fine_before, code_fine));
      if (done !== 1'b1 && alert !== alert_before && !reset_seen)
        fail($sformatf("ALERT moved from %b to %b without DONE", alert_before, alert));
      if (done === 1'b1 && valid !== 1'b1) fail("DONE without VALID");
      if (done !== 1'b1 && valid !== done_since_reset)
        fail(done_since_reset ? "VALID low after a DONE" : "VALID set before the first DONE after reset");
      if (valid !== 1'b1 && alert !== 1'b0) fail("ALERT high while VALID is low");

      if (done === 1'b1) done_since_reset = 1'b1;
      done_before = done;
      code_before = code;
      fine_before = code_fine;
      alert_before = alert;
      reset_seen = 1'b0;
    end

  // outputs against the reference sequence, one failure where each mismatch begins
  always @(negedge clk)
    if (armed) begin
      if ((code !== model_code) && !differing[0])
        fail($sformatf("CODE %0d where the reference gives %0d", code, model_code));
      if ((code_fine !== model_fine) && !differing[1])
        fail($sformatf("CODE_FINE %0d where the reference gives %0d", code_fine, model_fine));
      if ((done !== model_done) && !differing[2]) fail($sformatf("DONE %b where the reference gives %b", done, model_done));
      if ((valid !== model_valid) && !differing[3])
        fail($sformatf("VALID %b where the reference gives %b", valid, model_valid));
      if ((alert !== model_alert) && !differing[4])
        fail($sformatf("ALERT %b where the reference gives %b", alert, model_alert));
      differing = {alert !== model_alert, valid !== model_valid, done !== model_done, code_fine !== model_fine,
                   code !== model_code};
    end

  // rising edges up to the one that raises DONE, read on the falling edge after it
  // START is dropped after drop_start edges, so that one conversion runs (0 keeps it).
  task automatic wait_done(input int drop_start, output int edges, input int limit = DONE_TIMEOUT);
    edges = 0;
    do begin
      @(posedge clk);
      edges++;
      @(negedge clk);
      if (edges == drop_start) start = 1'b0;
    end while (done !== 1'b1 && edges < limit);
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

  // readings with queued inputs
  function automatic real centre(input int value);
    return VREFN + (value + 0.5) * LSB;
  endfunction

  // a conversion that a restart or a reset drops before it delivers
  task automatic queue_dropped(input int value);
    feed.push_back(centre(value));
  endtask

  task automatic queue_single(input int value);
    feed.push_back(centre(value));
    expected_quarters.push_back(4 * value);
  endtask

  task automatic plan_mean(input logic alert_after);
    queue_mean();
    planned_alerts.push_back(alert_after);
  endtask

  task automatic plan_single(input int value, input logic alert_after);
    queue_single(value);
    planned_codes.push_back(value);
    planned_alerts.push_back(alert_after);
  endtask

  // the 16 inputs of one mean, expected as the sum of their codes >> 2
  task automatic queue_mean();
    int sum;

    sum = 0;
    for (int j = 0; j < MEAN_CONVERSIONS; j++) begin
      feed.push_back(mean_inputs[j]);
      sum += expected_code(mean_inputs[j]);
    end
    expected_quarters.push_back(sum >> 2);
  endtask

  // 16 codes spread about a middle code, summing to 16 times it plus extra
  task automatic set_mean_about(input int middle, input int spread, input int extra);
    int offset;

    for (int j = 0; j < MEAN_CONVERSIONS; j++) begin
      offset = (j % 2 == 1 ? 1 : -1) * spread * (j / 2 % 4 + 1);
      if (j == MEAN_CONVERSIONS - 1) offset += extra;
      mean_inputs[j] = centre(middle + offset);
    end
  endtask

  // the next DONE against the next expected reading
  task automatic next_reading(input int drop_start, input int expected_edges, input logic expected_alert,
                              input string what);
    int edges;
    int quarter;

    wait_done(drop_start, edges, expected_edges + 4);
    if (expected_quarters.size() == 0) begin
      fail($sformatf("%s: no reading left to expect", what));
      return;
    end
    quarter = expected_quarters.pop_front();

    if (done !== 1'b1) begin
      fail($sformatf("%s: no DONE within %0d cycles", what, expected_edges + 4));
      return;
    end
    if (edges != expected_edges) fail($sformatf("%s: DONE on rising edge %0d, expected %0d", what, edges, expected_edges));
    if (code !== quarter / 4 || code_fine !== quarter % 4)
      fail($sformatf("%s: CODE %0d, CODE_FINE %0d, expected %0d and %0d", what, code, code_fine, quarter / 4, quarter % 4));
    if (alert !== expected_alert) fail($sformatf("%s: ALERT %b after the reading, expected %b", what, alert, expected_alert));
  endtask

  // RST_N low for one cycle with START low, so that each case begins cleared
  task automatic pulse_reset();
    start = 1'b0;
    @(posedge clk);
    #(CLOCK_PERIOD / 4) rst_n = 1'b0;
    #(CLOCK_PERIOD) rst_n = 1'b1;
    check_idle(4);
  endtask

  task automatic raise_start();
    @(negedge clk);
    start = 1'b1;
  endtask

  task automatic finish_case(input string what);
    if (feed.size() != 0) fail($sformatf("%s: %0d queued inputs never sampled", what, feed.size()));
    if (expected_quarters.size() != 0)
      fail($sformatf("%s: %0d expected readings never delivered", what, expected_quarters.size()));
    feed.delete();
    expected_quarters.delete();
  endtask

  // alert runs at one TRIP and HYST, one conversion a reading with START held
  // With HYST 0 no code lies between TRIP and TRIP + HYST, so a cool reading
  // stands in for one while ALERT is low and a hot reading while it is high.
  task automatic alert_runs(input int threshold, input int band);
    int    hot_code;
    int    deep_code;
    int    cool_code;
    int    low_quiet;
    int    high_quiet;
    int    low_held;
    int    high_held;
    string what;

    what = $sformatf("TRIP %0d, HYST %0d", threshold, band);
    hot_code = threshold;
    deep_code = threshold / 2;
    cool_code = threshold + band + 1;
    low_quiet = band > 0 ? threshold + 1 : cool_code;
    high_quiet = band > 0 ? threshold + band : TOP_CODE;
    low_held = band > 0 ? threshold + 1 : hot_code;
    high_held = band > 0 ? threshold + band : deep_code;

    pulse_reset();
    trip = threshold;
    hyst = band;
    average = 1'b0;

    // set after the second hot reading in a row
    plan_single(cool_code, 1'b0);
    plan_single(hot_code, 1'b0);
    plan_single(cool_code, 1'b0);
    plan_single(TOP_CODE, 1'b0);
    plan_single(high_quiet, 1'b0);
    plan_single(hot_code, 1'b0);
    plan_single(low_quiet, 1'b0);
    plan_single(deep_code, 1'b0);
    plan_single(hot_code, 1'b1);

    // held between the levels, cleared after the second cool reading in a row
    plan_single(low_held, 1'b1);
    plan_single(high_held, 1'b1);
    plan_single(cool_code, 1'b1);
    plan_single(hot_code, 1'b1);
    plan_single(cool_code, 1'b1);
    plan_single(high_held, 1'b1);
    plan_single(TOP_CODE, 1'b1);
    plan_single(cool_code, 1'b0);

    // low between the levels, set again
    plan_single(low_quiet, 1'b0);
    plan_single(high_quiet, 1'b0);
    plan_single(deep_code, 1'b0);
    plan_single(high_quiet, 1'b0);
    plan_single(hot_code, 1'b0);
    plan_single(hot_code, 1'b1);

    raise_start();
    foreach (planned_alerts[i]) begin
      if (i == planned_alerts.size() - 1) start = 1'b0;
      next_reading(0, i == 0 ? START_TO_DONE : CONVERSION_CYCLES, planned_alerts[i],
                   $sformatf("%s, reading %0d (code %0d)", what, i + 1, planned_codes[i]));
    end
    planned_codes.delete();
    planned_alerts.delete();
    check_idle(2 * CONVERSION_CYCLES);
    finish_case(what);
  endtask

  // TRIP + HYST at or above the top code, so that no reading is cool
  // HYST is then cleared between readings and the alert must follow.
  task automatic alert_at_top(input int threshold);
    string what;

    what = $sformatf("TRIP %0d, HYST 15", threshold);
    pulse_reset();
    trip = threshold;
    hyst = 4'd15;
    average = 1'b0;
    queue_single(threshold);
    queue_single(threshold);
    repeat (3) queue_single(TOP_CODE);
    queue_single(0);
    repeat (2) queue_single(TOP_CODE);

    raise_start();
    next_reading(0, START_TO_DONE, 1'b0, {what, ", first reading at TRIP"});
    next_reading(0, CONVERSION_CYCLES, 1'b1, {what, ", second reading at TRIP"});
    repeat (3) next_reading(0, CONVERSION_CYCLES, 1'b1, {what, ", top code, no release above TRIP + HYST"});
    next_reading(0, CONVERSION_CYCLES, 1'b1, {what, ", code 0"});
    hyst = 4'd0;
    next_reading(0, CONVERSION_CYCLES, 1'b1, {what, ", first top code after HYST cleared"});
    start = 1'b0;
    next_reading(0, CONVERSION_CYCLES, threshold == TOP_CODE, {what, ", second top code after HYST cleared"});
    check_idle(2 * CONVERSION_CYCLES);
    finish_case(what);
  endtask

  // TRIP and HYST moved between readings and a quarter cycle before a reading's end
  task automatic threshold_changes();
    string what;

    what = "TRIP and HYST changed";
    pulse_reset();
    trip = 10'd500;
    hyst = 4'd0;
    average = 1'b0;
    repeat (3) queue_single(600);
    queue_single(606);
    repeat (3) queue_single(600);

    raise_start();
    next_reading(0, START_TO_DONE, 1'b0, {what, ", code 600 above TRIP 500"});
    trip = 10'd700;
    next_reading(0, CONVERSION_CYCLES, 1'b0, {what, ", first code 600 after TRIP raised to 700"});
    next_reading(0, CONVERSION_CYCLES, 1'b1, {what, ", second code 600 after TRIP raised to 700"});
    trip = 10'd590;
    hyst = 4'd15;
    next_reading(0, CONVERSION_CYCLES, 1'b1, {what, ", code 606 above 590 + 15"});
    fork
      begin
        repeat (CONVERSION_CYCLES - 1) @(negedge clk);
        #(CLOCK_PERIOD / 4) hyst = 4'd5;
      end
    join_none
    next_reading(0, CONVERSION_CYCLES, 1'b0, {what, ", code 600 with HYST cut to 5 late in B0"});
    trip = 10'd1023;
    hyst = 4'd0;
    next_reading(0, CONVERSION_CYCLES, 1'b0, {what, ", first code 600 under TRIP 1023"});
    start = 1'b0;
    next_reading(0, CONVERSION_CYCLES, 1'b1, {what, ", second code 600 under TRIP 1023"});
    check_idle(2 * CONVERSION_CYCLES);
    finish_case(what);
  endtask

  // AVERAGE changed inside readings and half a cycle either side of a reading's first edge
  task automatic mode_changes();
    string what;

    what = "AVERAGE changed";
    pulse_reset();
    trip = 10'd0;
    hyst = 4'd0;
    average = 1'b1;
    set_mean_about(200, 9, 5);
    queue_mean();
    queue_single(1000);
    queue_single(990);
    set_mean_about(40, 3, 7);
    queue_mean();
    queue_single(980);
    set_mean_about(700, 20, 2);
    queue_mean();

    raise_start();
    fork
      begin
        repeat (BIT_FIRST + 4 * CONVERSION_CYCLES) @(negedge clk);
        average = 1'b0;
      end
    join_none
    next_reading(0, START_TO_MEAN, 1'b0, {what, ", mean with AVERAGE low from conversion 5"});
    next_reading(0, CONVERSION_CYCLES, 1'b0, {what, ", first single reading"});
    fork
      begin
        @(negedge clk);
        average = 1'b1;
      end
    join_none
    next_reading(0, CONVERSION_CYCLES, 1'b0, {what, ", single reading with AVERAGE high from S2"});
    fork
      begin
        repeat (MEAN_CYCLES - 1) @(negedge clk);
        average = 1'b0;
      end
    join_none
    next_reading(0, MEAN_CYCLES, 1'b0, {what, ", mean after single readings, AVERAGE low in its last B0"});
    average = 1'b1;
    next_reading(0, CONVERSION_CYCLES, 1'b0, {what, ", single reading with AVERAGE high from S1"});
    start = 1'b0;
    next_reading(0, MEAN_CYCLES, 1'b0, {what, ", last mean"});
    check_idle(2 * CONVERSION_CYCLES);
    finish_case(what);
  endtask

  // means against the sum of their 16 codes, with the alert on CODE alone
  task automatic mean_sums();
    string what;
    int    trip_zero_means;

    what = "mean";
    pulse_reset();
    trip = 10'd0;
    hyst = 4'd0;
    average = 1'b1;

    set_mean_about(0, 0, 0);
    plan_mean(1'b0);
    set_mean_about(0, 0, 3);
    plan_mean(1'b1);
    set_mean_about(0, 0, 12);
    plan_mean(1'b1);
    for (int j = 0; j < MEAN_CONVERSIONS; j++) mean_inputs[j] = centre(j);
    plan_mean(1'b1);
    set_mean_about(0, 0, 15);
    plan_mean(1'b1);
    set_mean_about(TOP_CODE, 0, 0);
    plan_mean(1'b1);
    set_mean_about(TOP_CODE, 0, -3);
    plan_mean(1'b0);
    set_mean_about(TOP_CODE, 0, -1);
    plan_mean(1'b0);
    set_mean_about(TOP_CODE, 0, -5);
    plan_mean(1'b0);
    set_mean_about(512, 60, 6);
    plan_mean(1'b0);
    set_mean_about(300, 37, 11);
    plan_mean(1'b0);
    for (int j = 0; j < MEAN_CONVERSIONS; j++) mean_inputs[j] = centre((j * STRIDE + 77) % 1024);
    plan_mean(1'b0);
    for (int j = 0; j < MEAN_CONVERSIONS; j += 2) begin
      mean_inputs[j] = j % 4 == 0 ? 0.0 : VREFN - 0.5 * LSB;
      mean_inputs[j+1] = j % 4 == 0 ? 1.8 : VREFP;
    end
    plan_mean(1'b0);
    for (int j = 0; j < MEAN_CONVERSIONS; j++)
      mean_inputs[j] = VREFN + ((j * STRIDE + 5) % 1000 + 10 + (j % 2 == 1 ? 0.995 : 0.005)) * LSB;
    plan_mean(1'b0);

    // the same near TRIP 500 and HYST 3
    trip_zero_means = planned_alerts.size();
    set_mean_about(500, 5, 12);
    plan_mean(1'b0);
    set_mean_about(500, 9, 14);
    plan_mean(1'b1);
    set_mean_about(504, 2, 0);
    plan_mean(1'b1);
    set_mean_about(503, 6, 15);
    plan_mean(1'b1);
    set_mean_about(504, 3, 0);
    plan_mean(1'b1);
    set_mean_about(504, 1, 4);
    plan_mean(1'b0);
    set_mean_about(501, 2, 0);
    plan_mean(1'b0);
    set_mean_about(500, 4, 15);
    plan_mean(1'b0);

    raise_start();
    foreach (planned_alerts[i]) begin
      if (i == planned_alerts.size() - 1) start = 1'b0;
      next_reading(0, i == 0 ? START_TO_MEAN : MEAN_CYCLES, planned_alerts[i], $sformatf("%s %0d", what, i + 1));
      if (i == trip_zero_means - 1) begin
        trip = 10'd500;
        hyst = 4'd3;
      end
    end
    planned_alerts.delete();
    check_idle(2 * CONVERSION_CYCLES);
    finish_case(what);
  endtask

  // one-cycle START pulses, each giving one whole reading
  // The second pulse's rising START clears the hot run, so ALERT stays low.
  task automatic start_pulses(input logic mode);
    string what;

    what = mode ? "one-cycle START, averaging" : "one-cycle START, single conversions";
    pulse_reset();
    trip = 10'd1023;
    hyst = 4'd0;
    average = mode;
    for (int k = 0; k < 2; k++)
      if (mode) begin
        set_mean_about(300 + 100 * k, 13, 9);
        queue_mean();
      end else queue_single(300 + 100 * k);

    for (int k = 0; k < 2; k++) begin
      raise_start();
      next_reading(1, mode ? START_TO_MEAN : START_TO_DONE, 1'b0, $sformatf("%s, pulse %0d", what, k + 1));
      check_idle(2 * CONVERSION_CYCLES);
    end
    finish_case(what);
  endtask

  // rising START inside a single conversion and on the edge that ends one
  // A rising START clears both runs but keeps ALERT itself.
  task automatic restart_single();
    string what;

    what = "rising START, single conversions";
    pulse_reset();
    trip = 10'd1023;
    hyst = 4'd0;
    average = 1'b0;
    queue_single(400);
    queue_dropped(401);
    for (int k = 2; k < 6; k++) queue_single(400 + k);

    raise_start();
    next_reading(0, START_TO_DONE, 1'b0, {what, ", first hot reading"});

    // START low for one cycle from S1 restarts the conversion in B8
    start = 1'b0;
    @(negedge clk);
    start = 1'b1;
    next_reading(0, START_TO_DONE, 1'b0, {what, ", reading after the restart"});

    // START low for the cycle that ends B3, so that it rises again on the edge after B0
    repeat (CONVERSION_CYCLES - 4) @(negedge clk);
    start = 1'b0;
    @(negedge clk);
    start = 1'b1;
    next_reading(0, 3, 1'b0, {what, ", reading delivered on the rising START"});
    next_reading(0, CONVERSION_CYCLES, 1'b0, {what, ", first hot reading after it"});
    start = 1'b0;
    next_reading(0, CONVERSION_CYCLES, 1'b1, {what, ", second hot reading after it"});
    check_idle(2 * CONVERSION_CYCLES);

    trip = 10'd0;
    queue_single(406);
    queue_single(407);
    raise_start();
    next_reading(0, START_TO_DONE, 1'b1, {what, ", first cool reading after START rose again"});
    start = 1'b0;
    next_reading(0, CONVERSION_CYCLES, 1'b0, {what, ", second cool reading after START rose again"});
    check_idle(2 * CONVERSION_CYCLES);
    finish_case(what);
  endtask

  // rising START inside conversion 6 of a mean drops the mean
  task automatic restart_inside_mean();
    string what;

    what = "rising START inside a mean";
    pulse_reset();
    trip = 10'd0;
    hyst = 4'd0;
    average = 1'b1;
    for (int k = 0; k < 6; k++) queue_dropped(900 + k);
    set_mean_about(100, 3, 10);
    queue_mean();
    set_mean_about(700, 5, 3);
    queue_mean();

    raise_start();
    repeat (BIT_FIRST + 5 * CONVERSION_CYCLES) @(negedge clk);
    start = 1'b0;
    @(negedge clk);
    start = 1'b1;
    next_reading(0, START_TO_MEAN, 1'b0, {what, ", mean after the restart"});
    start = 1'b0;
    next_reading(0, MEAN_CYCLES, 1'b0, {what, ", mean with START low after its S1"});
    check_idle(2 * CONVERSION_CYCLES);
    finish_case(what);
  endtask

  // RST_N asserted a quarter cycle into a cycle of a mean, with START held
  // ALERT is high and CODE_FINE nonzero before the reset, and every code is
  // hot, so a hot run kept through the reset would set ALERT on the first
  // mean after it.
  task automatic reset_inside_mean(input int conversion, input int cycle, input real low, input string what);
    pulse_reset();
    trip = 10'd1023;
    hyst = 4'd0;
    average = 1'b0;
    queue_single(900);
    set_mean_about(600, 7, 9);
    queue_mean();
    for (int k = 0; k < conversion; k++) queue_dropped(1000 + k % 4);

    raise_start();
    fork
      begin
        repeat (BIT_FIRST) @(negedge clk);
        average = 1'b1;
      end
    join_none
    next_reading(0, START_TO_DONE, 1'b0, {what, ", hot single reading"});
    next_reading(0, MEAN_CYCLES, 1'b1, {what, ", hot mean"});

    repeat ((conversion - 1) * CONVERSION_CYCLES + cycle) @(posedge clk);
    #(CLOCK_PERIOD / 4);
    rst_n = 1'b0;
    set_mean_about(20, 2, 5);
    queue_mean();
    set_mean_about(30, 4, 1);
    queue_mean();
    #(low);
    rst_n = 1'b1;

    next_reading(0, START_TO_MEAN, 1'b0, {what, ", first mean after the reset"});
    start = 1'b0;
    next_reading(0, MEAN_CYCLES, 1'b1, {what, ", second mean after the reset"});
    check_idle(2 * CONVERSION_CYCLES);
    finish_case(what);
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

    for (int band = 0; band < 16; band++) alert_runs(band == 0 ? 0 : 61 * band + 37, band);
    alert_runs(0, 15);
    alert_runs(TOP_CODE - 16, 15);
    alert_at_top(TOP_CODE - 15);
    alert_at_top(TOP_CODE - 14);
    alert_at_top(TOP_CODE);
    threshold_changes();
    mode_changes();
    mean_sums();
    start_pulses(1'b0);
    start_pulses(1'b1);
    restart_single();
    restart_inside_mean();
    reset_inside_mean(9, 7, CLOCK_PERIOD, "one-cycle reset in B4 of conversion 9");
    reset_inside_mean(MEAN_CONVERSIONS, 11, CLOCK_PERIOD / 2, "half-cycle reset in B0 of conversion 16");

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
