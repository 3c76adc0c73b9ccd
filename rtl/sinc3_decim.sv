// sinc3 decimate-by-128 filter

module sinc3_decim (
  input  logic        clk,
  input  logic        rst,
  input  logic        y,
  output logic [21:0] dout,
  output logic        dvalid
);

  localparam int WIDTH = 22;
  localparam logic [6:0] STROBE_PHASE = 7'd1;
  localparam logic [WIDTH-1:0] MID_SCALE = 22'h100000;

  logic             y_sample;
  logic [WIDTH-1:0] integrator1;
  logic [WIDTH-1:0] integrator2;
  logic [WIDTH-1:0] integrator3;
  logic [WIDTH-1:0] delay1;
  logic [WIDTH-1:0] delay2;
  logic [WIDTH-1:0] delay3;
  logic [WIDTH-1:0] comb1;
  logic [WIDTH-1:0] comb2;
  logic [WIDTH-1:0] comb3;
  logic [WIDTH-1:0] word;
  logic [6:0]       phase;
  logic [1:0]       strobes;
  logic             decimate;

  // sample Y half a period after it changes
  always_ff @(posedge clk) begin
    if (rst) y_sample <= 1'b0;
    else y_sample <= y;
  end

  // Count Y as 0 and 1. A window's sum then spans 0 to 2^21, which 22 bits hold
  // without its two ends wrapping onto one code.
  always_ff @(posedge clk) begin
    if (rst) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      integrator1 <= integrator1 + {{(WIDTH - 1){1'b0}}, y_sample};
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
    end
  end

  // count the decimation phase
  always_ff @(posedge clk) begin
    if (rst) phase <= '0;
    else phase <= phase + 7'd1;
  end

  assign decimate = phase == STROBE_PHASE;

  // combs, enabled once every 128 clocks
  assign comb1 = integrator3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // Each enable is a select rather than an if, so that an unknown strobe in
  // simulation makes the registers unknown instead of leaving them as they were.
  always_ff @(posedge clk) begin
    if (rst) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
    end else begin
      delay1 <= decimate ? integrator3 : delay1;
      delay2 <= decimate ? comb1 : delay2;
      delay3 <= decimate ? comb2 : delay3;
    end
  end

  // The first strobe after reset finds the integrators empty, so the fourth is
  // the first whose word covers the whole 382-bit window of bits sampled since.
  always_ff @(posedge clk) begin
    if (rst) strobes <= '0;
    else strobes <= decimate && strobes != 2'd3 ? strobes + 2'd1 : strobes;
  end

  // centre the sum on zero, so that full scale is +-2^20 and every code is used
  assign word = comb3 - MID_SCALE;

  always_ff @(posedge clk) begin
    if (rst) begin
      dout <= '0;
      dvalid <= 1'b0;
    end else begin
      dout <= decimate ? word : dout;
      dvalid <= decimate && strobes == 2'd3;
    end
  end

endmodule
