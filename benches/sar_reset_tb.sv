`timescale 1ns/1ps

module sar_reset_tb;

  localparam real CLOCK_PERIOD = 8333.3333;
  localparam int RESET_CYCLES = 4;
  localparam int CONVERSIONS = 3;
  localparam int CYCLE_LIMIT = 100;
  localparam int MEANS = 2;
  localparam int MEAN_LIMIT = 450;
  localparam int MEAN_RESET_CYCLES = 100;

  logic       clk;
  logic       rst_n;
  logic       start;
  real        vbuf;
  logic [9:0] trip;
  logic [3:0] hyst;
  logic       average;
  logic [9:0] code;
  logic [1:0] code_fine;
  logic       done;
  logic       valid;
  logic       alert;

  int         unknowns;
  realtime    last_check;

  elbtherm_converter dut (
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

  // every input is defined from time zero
  initial begin
    clk = 1'b1;
    rst_n = 1'b0;
    start = 1'b0;
    vbuf = 0.135;
    trip = 10'd500;
    hyst = 4'd4;
    average = 1'b0;
  end

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  task automatic check(input string event_name);
    string names;

    if (last_check == $realtime) return;
    last_check = $realtime;

    names = "";
    if ($isunknown(dut.sequencer.sample)) names = {names, " sample"};
    if ($isunknown(dut.sequencer.sample_top)) names = {names, " sample_top"};
    if ($isunknown(dut.sequencer.cmp_clk)) names = {names, " cmp_clk"};
    if ($isunknown(dut.sequencer.dac)) names = {names, " dac"};
    if ($isunknown(dut.sequencer.code)) names = {names, " code"};
    if ($isunknown(dut.sequencer.done)) names = {names, " done"};
    if ($isunknown(dut.sequencer.valid)) names = {names, " valid"};
    if ($isunknown(dut.sequencer.code_fine)) names = {names, " code_fine"};
    if ($isunknown(dut.sequencer.alert)) names = {names, " alert"};
    if ($isunknown(dut.sequencer.count)) names = {names, " count"};
    if ($isunknown(dut.sequencer.sum)) names = {names, " sum"};
    if ($isunknown(dut.sequencer.averaging)) names = {names, " averaging"};
    if ($isunknown(code)) names = {names, " converter code"};
    if ($isunknown(done)) names = {names, " converter done"};
    if ($isunknown(valid)) names = {names, " converter valid"};
    if ($isunknown(code_fine)) names = {names, " converter code_fine"};
    if ($isunknown(alert)) names = {names, " converter alert"};

    if (names != "") begin
      unknowns++;
      $display("unknown at %t after %s:%s", $realtime, event_name, names);
    end
  endtask

  // checks
  // Each check waits 1 ps so that it sees the values that the time step
  // settles on rather than the order in which zero-delay processes ran.
  initial begin
    $timeformat(-6, 4, " us", 0);
    unknowns = 0;
    last_check = -1.0;
    #0.001 check("reset at time zero");
  end

  always @(posedge clk or negedge clk) #0.001 check("clk edge");

  always @(dut.sequencer.sample or dut.sequencer.sample_top or dut.sequencer.cmp_clk or dut.sequencer.dac
           or dut.sequencer.code or dut.sequencer.done or dut.sequencer.valid or dut.sequencer.code_fine
           or dut.sequencer.alert or dut.sequencer.count or dut.sequencer.sum or dut.sequencer.averaging or code
           or done or valid or code_fine or alert)
    #0.001 check("output change");

  task automatic wait_readings(input int readings, input int limit, input string what);
    int seen;
    int cycles;

    seen = 0;
    cycles = 0;
    while (seen < readings && cycles < limit) begin
      @(negedge clk);
      cycles++;
      if (done === 1'b1) seen++;
    end
    if (seen < readings) $fatal(1, "%s: %0d of %0d readings done in %0d cycles", what, seen, readings, limit);
  endtask

  // reset release and conversions, then means with a reset inside one
  // vbuf gives a code below TRIP, so ALERT rises on the second reading.
  initial begin
    repeat (RESET_CYCLES) @(posedge clk);
    #(CLOCK_PERIOD / 4) rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #(CLOCK_PERIOD / 4) start = 1'b1;
    wait_readings(CONVERSIONS, CYCLE_LIMIT, "single conversions");

    // the reading already begun stays a single conversion
    average = 1'b1;
    wait_readings(1 + MEANS, MEAN_LIMIT, "means");

    repeat (MEAN_RESET_CYCLES) @(posedge clk);
    #(CLOCK_PERIOD / 4) rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk);
    #(CLOCK_PERIOD / 4) rst_n = 1'b1;
    wait_readings(1, MEAN_LIMIT, "mean after a reset inside one");

    repeat (2) @(posedge clk);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
