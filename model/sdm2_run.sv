// watsd2 model runs

`timescale 1ns / 1ps

module sdm2_run;

  localparam real PERIOD = 195.3125;
  localparam real PI = 3.14159265358979323846;

  logic clk = 1'b0;
  logic rst = 1'b1;
  real vin = 0.0;
  logic y;
  logic y_given = 1'b0;
  real v1;
  real v2;
  real v1_given;
  real v2_given;

  sdm2_model model (.clk, .rst, .vin, .y, .v1, .v2);
  sdm2_loop lockstep (.clk, .rst, .vin, .y(y_given), .v1(v1_given), .v2(v2_given));

  always #(PERIOD / 2.0) clk = ~clk;

  string mode;
  string line;
  integer bits_file = 0;
  integer v1_file = 0;
  integer stimulus_file = 0;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) begin
      $display("sdm2_run: no +mode");
      $fatal(1);
    end
    if (mode == "sine") run_sine();
    else if (mode == "lockstep") run_lockstep();
    else if (mode == "drive") run_drive();
    else begin
      $display("sdm2_run: unknown mode %s", mode);
      $fatal(1);
    end
    $finish;
  end

  function automatic integer open_for_writing(input string key);
    string name;
    integer fd;
    if (!$value$plusargs({key, "=%s"}, name)) return 0;
    fd = $fopen(name, "w");
    if (fd == 0) begin
      $display("sdm2_run: cannot write %s", name);
      $fatal(1);
    end
    return fd;
  endfunction

  function automatic integer open_for_reading(input string key);
    string name;
    integer fd;
    if (!$value$plusargs({key, "=%s"}, name)) begin
      $display("sdm2_run: %s mode needs +%s", mode, key);
      $fatal(1);
    end
    fd = $fopen(name, "r");
    if (fd == 0) begin
      $display("sdm2_run: cannot read %s", name);
      $fatal(1);
    end
    return fd;
  endfunction

  // free-running model on a coherent sine, Y and v1 written after the lead-in
  task automatic run_sine();
    real amplitude;
    integer bin;
    integer cycles;
    integer lead;
    if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("bin=%d", bin)
        || !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("lead=%d", lead)) begin
      $display("sdm2_run: sine mode needs +amplitude, +bin, +cycles and +lead");
      $fatal(1);
    end
    bits_file = open_for_writing("bits");
    v1_file = open_for_writing("v1");
    if (bits_file == 0) begin
      $display("sdm2_run: sine mode needs +bits");
      $fatal(1);
    end

    // hold reset for two cycles
    repeat (2) @(posedge clk);
    #1 rst = 1'b0;

    // present sample n before the end of phase 1 of cycle n
    for (integer n = -lead; n < cycles; n++) begin
      vin = amplitude * $sin(2.0 * PI * bin * n / cycles);
      @(negedge clk);
      if (n >= 0 && v1_file != 0) $fdisplay(v1_file, "%.9f", v1);
      #1;
      if (n >= 0) $fdisplay(bits_file, "%0d", y);
      @(posedge clk);
      #1;
    end
    $fclose(bits_file);
    if (v1_file != 0) $fclose(v1_file);
    $display("sdm2_run: %0d cycles written", cycles);
  endtask

  // integrators driven by the input and Y of a transistor run, one 'U Y' line a cycle
  // after a line 'start V1 V2'; v1 is written at the end of every phase 1
  task automatic run_lockstep();
    string word;
    integer count;
    real u;
    integer bit_value;
    integer cycles;
    stimulus_file = open_for_reading("stimulus");
    v1_file = open_for_writing("v1");
    if (v1_file == 0) begin
      $display("sdm2_run: lockstep mode needs +v1");
      $fatal(1);
    end

    // start from the transistor run's integrator outputs
    count = $fgets(line, stimulus_file);
    count = $sscanf(line, "%s %f %f", word, v1_given, v2_given);
    if (count != 3 || word != "start") begin
      $display("sdm2_run: the stimulus must begin with 'start V1 V2'");
      $fatal(1);
    end
    @(posedge clk);
    #1 rst = 1'b0;
    lockstep.v1 = v1_given;
    lockstep.v2 = v2_given;

    // one cycle per line: input and Y at the end of phase 1
    cycles = 0;
    while ($fgets(line, stimulus_file)) begin
      count = $sscanf(line, "%f %d", u, bit_value);
      if (count == 2) begin
        if ($isunknown(bit_value) || (bit_value != 0 && bit_value != 1)) begin
          $display("sdm2_run: Y must be 0 or 1, line %0d", cycles + 2);
          $fatal(1);
        end
        vin = u;
        y_given = bit_value[0];
        @(negedge clk);
        $fdisplay(v1_file, "%.9f", v1_given);
        @(posedge clk);
        #1;
        cycles++;
      end else begin
        $display("sdm2_run: garbled stimulus line %0d", cycles + 2);
        $fatal(1);
      end
    end
    $fdisplay(v1_file, "%.9f", v1_given);
    $fclose(v1_file);
    $display("sdm2_run: %0d lockstep cycles", cycles);
  endtask

  // free-running model on a given input, one 'VIN RST' line a cycle; Y, v1 and v2
  // at the end of every phase 1 are written as 'Y V1 V2'
  task automatic run_drive();
    integer count;
    real u;
    integer reset;
    integer cycles;
    integer output_file;
    stimulus_file = open_for_reading("input");
    output_file = open_for_writing("states");
    if (output_file == 0) begin
      $display("sdm2_run: drive mode needs +states");
      $fatal(1);
    end
    cycles = 0;
    while ($fgets(line, stimulus_file)) begin
      count = $sscanf(line, "%f %d", u, reset);
      if (count == 2 && !$isunknown(reset)) begin
        vin = u;
        rst = reset != 0;
        @(negedge clk);
        #1;
        $fdisplay(output_file, "%0d %.9f %.9f", y, v1, v2);
        @(posedge clk);
        #1;
        cycles++;
      end else begin
        $display("sdm2_run: garbled input line %0d", cycles + 1);
        $fatal(1);
      end
    end
    $fclose(output_file);
    $display("sdm2_run: %0d driven cycles", cycles);
  endtask

endmodule
