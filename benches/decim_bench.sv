// sinc3_decim on the modulator model's bitstream

`timescale 1ns / 1ps

module decim_bench;

  localparam real PERIOD = 195.3125;
  localparam real PI = 3.14159265358979323846;
  localparam real FULL_SCALE = 0.5;
  localparam int RATIO = 128;
  localparam int TAPS = 3 * (RATIO - 1) + 1;
  localparam longint WEIGHT_SUM = 64'sd1 <<< 21;
  localparam longint TOP = 64'sd1 <<< 20;
  localparam int HISTORY = 512;
  localparam int REPORTED = 10;

  // The word shown after clock edge k covers the bits sampled at edges k - 385
  // to k - 4, so the first word after reset comes at edge 386 and then every 128.
  localparam int LATENCY = 4;
  localparam int FIRST_WORD = TAPS + LATENCY;

  localparam real SINE_AMPLITUDE = 0.4;
  localparam int SINE_PERIOD = 64 * RATIO;
  localparam real DC_LEVEL = 0.45;
  localparam real OVERLOAD = 0.75;
  localparam real DC_TOLERANCE = 0.002;
  localparam real PEAK_TOLERANCE = 0.01;

  logic clk = 1'b0;
  logic model_rst = 1'b1;
  logic rst = 1'b1;
  real vin = 0.0;
  logic y;
  real v1;
  real v2;
  logic [21:0] dout;
  logic dvalid;

  sdm2_model modulator (.clk, .rst(model_rst), .vin, .y, .v1, .v2);
  sinc3_decim dut (.clk, .rst, .y, .dout, .dvalid);

  always #(PERIOD / 2.0) clk = ~clk;

  longint weight [0:TAPS-1];
  logic history [0:HISTORY-1];
  int clocks = 0;
  int failures = 0;
  int words = 0;
  int top_words = 0;
  int bottom_words = 0;

  // words of the segment being run
  string segment = "reset";
  int segment_words = 0;
  int skip_words = 0;
  real word_sum = 0.0;
  real word_max = -2.0;
  real word_min = 2.0;

  function automatic longint pairs(input int n);
    return n >= 2 ? longint'(n) * (n - 1) / 2 : 0;
  endfunction

  // Take the sinc3 weights in closed form, as the third difference of the
  // triangular numbers, rather than from integrators and combs.
  task automatic make_weights();
    longint total;
    total = 0;
    for (int d = 0; d < TAPS; d++) begin
      weight[d] = pairs(d + 2) - 3 * pairs(d + 2 - RATIO) + 3 * pairs(d + 2 - 2 * RATIO)
                  - pairs(d + 2 - 3 * RATIO);
      total += weight[d];
    end
    if (total != WEIGHT_SUM || weight[0] != 1 || weight[TAPS - 1] != 1) begin
      $display("weights sum to %0d, expected %0d", total, WEIGHT_SUM);
      failures++;
    end
  endtask

  // Weigh Y as +1 and -1; the word is half that sum, full scale being 2^20.
  function automatic longint reference_word(input int newest);
    longint sum;
    sum = 0;
    for (int d = 0; d < TAPS; d++)
      sum += history[(newest - d) % HISTORY] === 1'b1 ? weight[d] : -weight[d];
    return sum / 2;
  endfunction

  function automatic void fail(input string message);
    failures++;
    if (failures <= REPORTED)
      $display("%.3f us, %s, clock %0d: %s", $realtime / 1000.0, segment, clocks, message);
    if (failures == REPORTED) $display("further failures are counted, not shown");
  endfunction

  // sample Y as the decimator does, counting clocks since reset
  always @(posedge clk) begin
    if (rst) clocks = 0;
    else begin
      clocks = clocks + 1;
      history[clocks % HISTORY] = y;
    end
  end

  // check every clock in the middle of the cycle
  always @(negedge clk) begin : check
    logic expected;
    longint reference;
    real level;
    expected = clocks >= FIRST_WORD && (clocks - FIRST_WORD) % RATIO == 0;
    if (dvalid !== expected)
      fail($sformatf("dvalid is %b, expected %b", dvalid, expected));
    if (expected) begin
      reference = reference_word(clocks - LATENCY);
      words++;
      if (dout !== reference[21:0])
        fail($sformatf("dout is %0d (%h), expected %0d", $signed(dout), dout, reference));
      if (reference == TOP) top_words++;
      if (reference == -TOP) bottom_words++;
      if (skip_words > 0) skip_words--;
      else begin
        level = real'(reference) / real'(TOP);
        segment_words++;
        word_sum += level;
        if (level > word_max) word_max = level;
        if (level < word_min) word_min = level;
      end
    end
  end

  task automatic start_segment(input string name, input int skipped);
    segment = name;
    segment_words = 0;
    skip_words = skipped;
    word_sum = 0.0;
    word_max = -2.0;
    word_min = 2.0;
  endtask

  task automatic reset_model();
    @(posedge clk);
    #1 model_rst = 1'b1;
    repeat (2) @(posedge clk);
    #1 model_rst = 1'b0;
  endtask

  task automatic reset_decimator(input int length);
    @(posedge clk);
    #1 rst = 1'b1;
    repeat (length) @(posedge clk);
    #1 rst = 1'b0;
  endtask

  task automatic wait_for_word();
    int waited;
    waited = 0;
    do begin
      @(negedge clk);
      waited++;
    end while (dvalid !== 1'b1 && waited < 2 * RATIO);
    if (dvalid !== 1'b1) fail("no word within two frames");
  endtask

  task automatic run_level(input real level, input int cycles);
    for (int n = 0; n < cycles; n++) begin
      @(posedge clk);
      #1 vin = level;
    end
  endtask

  // Hold the mean of a DC segment to its input. This checks the sign and scale
  // of the reference itself, which the word comparison cannot.
  task automatic check_mean(input real level);
    real mean;
    if (segment_words < 8) fail($sformatf("only %0d settled words", segment_words));
    else begin
      mean = word_sum / segment_words;
      $display("%s: %0d words, mean %.5f of full scale, input %.5f", segment, segment_words, mean,
               level / FULL_SCALE);
      if (mean - level / FULL_SCALE > DC_TOLERANCE || level / FULL_SCALE - mean > DC_TOLERANCE)
        fail($sformatf("mean word %.5f of full scale, input %.5f", mean, level / FULL_SCALE));
    end
  endtask

  initial begin
    make_weights();

    // start both from reset
    repeat (4) @(posedge clk);
    #1;
    rst = 1'b0;
    model_rst = 1'b0;

    // sine of 0.8 full scale at 625 Hz, with the decimator reset twice on the way
    start_segment("sine", 0);
    for (int n = 0; n < 4 * SINE_PERIOD; n++) begin
      @(posedge clk);
      #1 vin = SINE_AMPLITUDE * $sin(2.0 * PI * n / SINE_PERIOD);
      if (n == 9001) reset_decimator(3);
      if (n == 2 * SINE_PERIOD) begin
        wait_for_word();
        reset_decimator(1);
      end
      if (n == 3 * SINE_PERIOD) start_segment("sine, last period", 0);
    end
    $display("%s: %0d words from %.4f to %.4f of full scale", segment, segment_words, word_min, word_max);
    if (segment_words < 60) fail($sformatf("only %0d words in the last sine period", segment_words));
    if (word_max - SINE_AMPLITUDE / FULL_SCALE > PEAK_TOLERANCE
        || SINE_AMPLITUDE / FULL_SCALE - word_max > PEAK_TOLERANCE
        || word_min + SINE_AMPLITUDE / FULL_SCALE > PEAK_TOLERANCE
        || -SINE_AMPLITUDE / FULL_SCALE - word_min > PEAK_TOLERANCE)
      fail("sine peaks away from the input's");

    // DC near each end of the range
    reset_model();
    start_segment("dc high", 8);
    run_level(DC_LEVEL, 40 * RATIO);
    check_mean(DC_LEVEL);
    reset_model();
    start_segment("dc low", 8);
    run_level(-DC_LEVEL, 40 * RATIO);
    check_mean(-DC_LEVEL);

    // overload both ways, which must reach both ends of the output
    reset_model();
    start_segment("overload high", 0);
    run_level(OVERLOAD, 20 * RATIO);
    reset_model();
    start_segment("overload low", 0);
    run_level(-OVERLOAD, 20 * RATIO);
    if (top_words == 0) fail("no word at the top of the range");
    if (bottom_words == 0) fail("no word at the bottom of the range");

    @(negedge clk);
    $display("%0d words checked, %0d at the top code and %0d at the bottom", words, top_words, bottom_words);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
