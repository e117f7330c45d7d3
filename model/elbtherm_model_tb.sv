`timescale 1ns/1ps

module elbtherm_model_tb;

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
  localparam int CYCLE_LIMIT = 30;

  logic       clk = 1'b1;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  real        temp_c = 25.0;
  real        vbuf = 0.0;
  logic [9:0] trip = 10'd0;
  logic [3:0] hyst = 4'd0;
  logic       average = 1'b0;
  logic [9:0] model_code;
  logic [1:0] model_code_fine;
  logic       model_alert;
  logic       model_done;
  logic       model_valid;
  logic [9:0] converter_code;
  logic [1:0] converter_code_fine;
  logic       converter_alert;
  logic       converter_done;
  logic       converter_valid;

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
      .code     (model_code),
      .code_fine(model_code_fine),
      .done     (model_done),
      .valid    (model_valid),
      .alert    (model_alert)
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
      .code     (converter_code),
      .code_fine(converter_code_fine),
      .done     (converter_done),
      .valid    (converter_valid),
      .alert    (converter_alert)
  );

  string      path;
  logic       from_voltage;
  int         file;
  int         lines;
  string      line;
  string      word;
  int         runs;
  real        value;
  logic [9:0] result;

  // clock high at zero and rising on whole periods, as in the chain bench
  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // one conversion from tracking
  // RST_N and START rise together a quarter period after a rising edge, as in
  // the chain bench, so DONE of the first conversion comes 15 edges later.
  task automatic convert();
    int cycles;

    rst_n = 1'b0;
    start = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk);
    #(CLOCK_PERIOD / 4);
    rst_n = 1'b1;
    start = 1'b1;

    cycles = 0;
    do begin
      @(negedge clk);
      cycles++;
    end while (!(from_voltage ? converter_done : model_done) && cycles < CYCLE_LIMIT);
    if (!(from_voltage ? converter_done : model_done))
      $fatal(1, "no DONE within %0d cycles of the reset release", CYCLE_LIMIT);
    if (!(from_voltage ? converter_valid : model_valid)) $fatal(1, "DONE without VALID");

    result = from_voltage ? converter_code : model_code;
    start = 1'b0;
    rst_n = 1'b0;
  endtask

  initial begin
    from_voltage = $value$plusargs("voltages=%s", path);
    if (!from_voltage && !$value$plusargs("temperatures=%s", path))
      $fatal(1, "no input: give +temperatures=FILE or +voltages=FILE");
    if ($test$plusargs("voltages=") && $test$plusargs("temperatures="))
      $fatal(1, "give only one of +temperatures=FILE and +voltages=FILE");

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    runs = 0;
    lines = 0;
    while ($fgets(line, file) != 0) begin
      lines++;
      if ($sscanf(line, "%s", word) >= 1) begin
        if ($sscanf(line, "%f", value) != 1 || $sscanf(line, "%f %s", value, word) == 2)
          $fatal(1, "line %0d of %s is not one number", lines, path);

        if (from_voltage) vbuf = value;
        else temp_c = value;
        convert();
        runs++;

        if (from_voltage) $display("vbuf %.9g code %0d", value, result);
        else $display("temperature %.9g code %0d", value, result);
      end
    end
    $fclose(file);

    $display("model runs %0d", runs);
    $finish;
  end

endmodule
