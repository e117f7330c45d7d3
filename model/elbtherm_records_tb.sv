`timescale 1ns/1ps

module elbtherm_records_tb;

  parameter real CORE_LEVEL = 0.135;
  parameter real CORE_SLOPE = -0.29e-3;
  parameter real CORE_CURVATURE = 0.0;
  parameter real CORE_CUBIC = 0.0;
  parameter real BUFFER_OFFSET = 0.0;
  parameter real BUFFER_GAIN = 1.0;
  parameter real BUFFER_CURVATURE = 0.0;
  parameter real VREFN = 0.0751;
  parameter real VREFP = 0.2001;
  parameter real COMPARATOR_OFFSET = 0.0;
  parameter real NOISE_RMS = 0.0;
  parameter integer NOISE_SEED = 1;

  localparam real CLOCK_PERIOD = 8333.3333;
  localparam int RESET_CYCLES = 3;
  localparam int CYCLE_LIMIT = 16 * 12 + 30;

  logic       clk = 1'b1;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  real        temp_c = 25.0;
  logic [9:0] trip = 10'd0;
  logic [3:0] hyst = 4'd0;
  logic       average = 1'b0;
  logic [9:0] code;
  logic [1:0] code_fine;
  logic       done;
  logic       valid;
  logic       alert;

  elbtherm_model #(
      .CORE_LEVEL       (CORE_LEVEL),
      .CORE_SLOPE       (CORE_SLOPE),
      .CORE_CURVATURE   (CORE_CURVATURE),
      .CORE_CUBIC       (CORE_CUBIC),
      .BUFFER_OFFSET    (BUFFER_OFFSET),
      .BUFFER_GAIN      (BUFFER_GAIN),
      .BUFFER_CURVATURE (BUFFER_CURVATURE),
      .VREFN            (VREFN),
      .VREFP            (VREFP),
      .COMPARATOR_OFFSET(COMPARATOR_OFFSET),
      .NOISE_RMS        (NOISE_RMS),
      .NOISE_SEED       (NOISE_SEED)
  ) model (
      .temp_c   (temp_c),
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

  string path;
  int    file;
  int    lines;
  string line;
  string word;
  int    readings;
  int    setting;
  real   value;

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // one reading of the free-running converter
  // The next temperature is applied on the falling edge after DONE, while the
  // array is still tracking for the first conversion of the next reading.
  task automatic take_reading();
    int cycles;

    cycles = 0;
    do begin
      @(negedge clk);
      cycles++;
    end while (!done && cycles < CYCLE_LIMIT);
    if (!done) $fatal(1, "no DONE within %0d cycles", CYCLE_LIMIT);
    if (!valid) $fatal(1, "DONE without VALID");
  endtask

  initial begin
    if (!$value$plusargs("temperatures=%s", path)) $fatal(1, "no input: give +temperatures=FILE");
    if ($value$plusargs("trip=%d", setting)) trip = setting;
    if ($value$plusargs("hyst=%d", setting)) hyst = setting;
    average = $test$plusargs("average");

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    readings = 0;
    lines = 0;
    while ($fgets(line, file) != 0) begin
      lines++;
      if ($sscanf(line, "%s", word) >= 1) begin
        if ($sscanf(line, "%f", value) != 1 || $sscanf(line, "%f %s", value, word) == 2)
          $fatal(1, "line %0d of %s is not one number", lines, path);
        temp_c = value;

        // START rises once with the reset release and then stays high
        if (readings == 0) begin
          repeat (RESET_CYCLES) @(posedge clk);
          #(CLOCK_PERIOD / 4);
          rst_n = 1'b1;
          start = 1'b1;
        end

        take_reading();
        readings++;
        $display("reading %.3f temperature %.9g code %0d fine %0d alert %0d", $realtime / 1e3, value, code,
                 code_fine, alert);
      end
    end
    $fclose(file);

    $display("model readings %0d trip %0d hyst %0d average %0d", readings, trip, hyst, average);
    $finish;
  end

endmodule
