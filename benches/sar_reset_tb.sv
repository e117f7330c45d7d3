`timescale 1ns/1ps

module sar_reset_tb;

  localparam real CLOCK_PERIOD = 8333.3333;
  localparam int RESET_CYCLES = 4;
  localparam int CONVERSIONS = 3;
  localparam int CYCLE_LIMIT = 100;

  logic       clk;
  logic       rst_n;
  logic       start;
  real        vbuf;
  logic [9:0] code;
  logic       done;
  logic       valid;

  int         unknowns;
  int         conversions;
  realtime    last_check;

  elbtherm_converter dut (
      .vbuf (vbuf),
      .clk  (clk),
      .rst_n(rst_n),
      .start(start),
      .code (code),
      .done (done),
      .valid(valid)
  );

  // every input is defined from time zero
  initial begin
    clk = 1'b1;
    rst_n = 1'b0;
    start = 1'b0;
    vbuf = 0.135;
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
    if ($isunknown(code)) names = {names, " converter code"};
    if ($isunknown(done)) names = {names, " converter done"};
    if ($isunknown(valid)) names = {names, " converter valid"};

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
           or dut.sequencer.code or dut.sequencer.done or dut.sequencer.valid or code or done or valid)
    #0.001 check("output change");

  // reset release and conversions
  initial begin
    int cycles;

    repeat (RESET_CYCLES) @(posedge clk);
    #(CLOCK_PERIOD / 4) rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #(CLOCK_PERIOD / 4) start = 1'b1;

    conversions = 0;
    cycles = 0;
    while (conversions < CONVERSIONS && cycles < CYCLE_LIMIT) begin
      @(negedge clk);
      cycles++;
      if (done === 1'b1) conversions++;
    end
    if (conversions < CONVERSIONS)
      $fatal(1, "%0d of %0d conversions done in %0d cycles", conversions, CONVERSIONS, CYCLE_LIMIT);

    repeat (2) @(posedge clk);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
