// watsd2 modulator, real-number model

// Two delaying switched-capacitor integrators with their DAC, driven by a given Y
//
// Phase 1 is CLK high. When it ends, Cs1 holds the input and Cs2 holds v1; in phase 2
// both integrate against the DAC level that Y selects, so the outputs move at the
// rising edge of CLK:
//   v1[n+1] = p1 v1[n] + g1 (a1 u[n]  - b1 Y[n] + c1)
//   v2[n+1] = p2 v2[n] + g2 (a2 v1[n] - b2 Y[n] + c2)
// with Y[n] = +1 or -1. a and b are the input and DAC weights from the block
// simulation, c the step that the switches' charge leaves each cycle, and p and g
// follow from the open-loop gain A at the end-of-phase output:
//   p = (1 + 1/A) / (1 + (1 + k)/A),  g = 1 / (1 + (1 + k)/A),  k = Cs/Ci
// A part r of each step is left unsettled at the end of phase 2, and the input carries
// white noise of n_rms per sample.
module sdm2_loop (
  input  logic clk,
  input  logic rst,
  input  real  vin,
  input  logic y,
  output real  v1,
  output real  v2
);

  localparam int MAX_POINTS = 128;
  localparam real NO_LIMIT = 1.0e12;

  // block parameters, the ideal loop of the specification unless a file is given
  real input_weight1 = 0.5;
  real dac_weight1 = 0.25;
  real input_weight2 = 0.5;
  real dac_weight2 = 0.25;
  real offset1 = 0.0;
  real offset2 = 0.0;
  real cap_ratio1 = 0.5;
  real cap_ratio2 = 0.5;
  real residue1 = 0.0;
  real residue2 = 0.0;
  real noise_rms = 0.0;
  real comparator_offset = 0.0;
  integer seed = 1;

  // open-loop gain (dB) against differential output (V), rising in output
  real gain1_volts [MAX_POINTS];
  real gain1_db [MAX_POINTS];
  int gain1_points = 0;
  real gain2_volts [MAX_POINTS];
  real gain2_db [MAX_POINTS];
  int gain2_points = 0;

  real u_sample;
  real v1_sample;
  logic parameters_ready = 1'b0;

  // read the parameter file named by +model_params=FILE
  initial begin : read_parameters
    string path;
    string name;
    integer fd;
    integer count;
    real first;
    real second;
    if ($value$plusargs("model_params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) begin
        $display("sdm2_model: cannot open %s", path);
        $fatal(1);
      end
      while (!$feof(fd)) begin
        count = $fscanf(fd, "%s", name);
        if (count == 1) begin
          if (name == "gain1" || name == "gain2") begin
            count = $fscanf(fd, "%f %f", first, second);
            if (count != 2) begin
              $display("sdm2_model: garbled %s line in %s", name, path);
              $fatal(1);
            end
            add_gain_point(name == "gain1" ? 1 : 2, first, second);
          end else if (name == "seed") begin
            count = $fscanf(fd, "%d", seed);
            if (count != 1) begin
              $display("sdm2_model: garbled seed in %s", path);
              $fatal(1);
            end
          end else begin
            count = $fscanf(fd, "%f", first);
            if (count != 1) begin
              $display("sdm2_model: garbled %s line in %s", name, path);
              $fatal(1);
            end
            set_parameter(name, first);
          end
        end
      end
      $fclose(fd);
    end
    parameters_ready = 1'b1;
  end

  task automatic set_parameter(input string name, input real value);
    if (name == "input_weight1") input_weight1 = value;
    else if (name == "dac_weight1") dac_weight1 = value;
    else if (name == "input_weight2") input_weight2 = value;
    else if (name == "dac_weight2") dac_weight2 = value;
    else if (name == "offset1") offset1 = value;
    else if (name == "offset2") offset2 = value;
    else if (name == "cap_ratio1") cap_ratio1 = value;
    else if (name == "cap_ratio2") cap_ratio2 = value;
    else if (name == "residue1") residue1 = value;
    else if (name == "residue2") residue2 = value;
    else if (name == "noise_rms") noise_rms = value;
    else if (name == "comparator_offset") comparator_offset = value;
    else begin
      $display("sdm2_model: unknown parameter %s", name);
      $fatal(1);
    end
  endtask

  task automatic add_gain_point(input int stage, input real volts, input real db);
    if (stage == 1) begin
      if (gain1_points == MAX_POINTS || (gain1_points > 0 && volts <= gain1_volts[gain1_points - 1])) begin
        $display("sdm2_model: gain1 points must rise in output, at most %0d", MAX_POINTS);
        $fatal(1);
      end
      gain1_volts[gain1_points] = volts;
      gain1_db[gain1_points] = db;
      gain1_points++;
    end else begin
      if (gain2_points == MAX_POINTS || (gain2_points > 0 && volts <= gain2_volts[gain2_points - 1])) begin
        $display("sdm2_model: gain2 points must rise in output, at most %0d", MAX_POINTS);
        $fatal(1);
      end
      gain2_volts[gain2_points] = volts;
      gain2_db[gain2_points] = db;
      gain2_points++;
    end
  endtask

  // Interpolate the gain in dB. Beyond the swept outputs the gain of the last point
  // holds, and the output is held at the sweep's end by limit_output.
  function automatic real volts_at(input int stage, input int i);
    return stage == 1 ? gain1_volts[i] : gain2_volts[i];
  endfunction

  function automatic real db_at(input int stage, input int i);
    return stage == 1 ? gain1_db[i] : gain2_db[i];
  endfunction

  function automatic real open_loop_gain(input int stage, input real volts);
    int points;
    int low;
    int high;
    int middle;
    real share;
    points = stage == 1 ? gain1_points : gain2_points;
    if (points == 0) return NO_LIMIT;
    if (volts <= volts_at(stage, 0)) return 10.0 ** (db_at(stage, 0) / 20.0);
    if (volts >= volts_at(stage, points - 1)) return 10.0 ** (db_at(stage, points - 1) / 20.0);

    // find the interval by halving
    low = 0;
    high = points - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (volts < volts_at(stage, middle)) high = middle;
      else low = middle;
    end
    share = (volts - volts_at(stage, low)) / (volts_at(stage, high) - volts_at(stage, low));
    return 10.0 ** ((db_at(stage, low) + share * (db_at(stage, high) - db_at(stage, low))) / 20.0);
  endfunction

  function automatic real limit_output(input int stage, input real volts);
    int points;
    real low;
    real high;
    points = stage == 1 ? gain1_points : gain2_points;
    if (points == 0) return volts;
    low = stage == 1 ? gain1_volts[0] : gain2_volts[0];
    high = stage == 1 ? gain1_volts[points - 1] : gain2_volts[points - 1];
    if (volts < low) return low;
    if (volts > high) return high;
    return volts;
  endfunction

  // one phase 2 of an integrator
  function automatic real integrate(input int stage, input real v, input real step,
                                    input real k, input real residue);
    real gain;
    real pole;
    real weight;
    real settled;

    // take the gain at the output the step heads for
    gain = open_loop_gain(stage, v + step);
    pole = (1.0 + 1.0 / gain) / (1.0 + (1.0 + k) / gain);
    weight = 1.0 / (1.0 + (1.0 + k) / gain);
    settled = pole * v + weight * step;
    return limit_output(stage, settled - residue * (settled - v));
  endfunction

  function automatic real dac_sign(input logic bit_value);
    return bit_value ? 1.0 : -1.0;
  endfunction

  // end of phase 1: Cs1 samples the input, Cs2 samples v1
  always @(negedge clk) begin
    u_sample <= vin + noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
    v1_sample <= v1;
  end

  // end of phase 2
  always @(posedge clk) begin
    if (rst) begin
      v1 <= 0.0;
      v2 <= 0.0;
    end else begin
      v1 <= integrate(1, v1, input_weight1 * u_sample - dac_weight1 * dac_sign(y) + offset1, cap_ratio1, residue1);
      v2 <= integrate(2, v2, input_weight2 * v1_sample - dac_weight2 * dac_sign(y) + offset2, cap_ratio2, residue2);
    end
  end

  initial begin
    v1 = 0.0;
    v2 = 0.0;
    u_sample = 0.0;
    v1_sample = 0.0;
  end

endmodule


// The loop closed by the comparator, which resolves v2 when phase 1 ends
module sdm2_model (
  input  logic clk,
  input  logic rst,
  input  real  vin,
  output logic y,
  output real  v1,
  output real  v2
);

  sdm2_loop loop (.clk, .rst, .vin, .y, .v1, .v2);

  always @(negedge clk) begin
    if (rst) y <= 1'b0;
    else y <= v2 > loop.comparator_offset;
  end

  initial y = 1'b0;

endmodule
