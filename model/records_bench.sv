`timescale 1ns / 1ps

module records_bench;
  import sieve_model_pkg::*;

  // Lorentzian sensor current S(f) = S0 / (1 + (f/fL)^2) of 12.5 nA rms. Its corner between the 3 kHz
  // and 20 kHz sections gives each channel its own share, and S0 lies four decades above the noise of
  // every section referred to the input.
  localparam real S0_A2_HZ = 1.0e-20;
  localparam real LORENTZIAN_HZ = 1.0e4;
  localparam real TARGET_HZ = 2.0e4;
  localparam real HALF_PERIOD_NS = 0.5e9 * SAMPLE_S;
  localparam int POINTS_PER_DECADE = 100;
  localparam real GRID_LOW_HZ = 0.1;

  logic clk = 1'b0;
  logic [4:0] trim = 5'd0;
  real iin = 0.0;
  logic noise_on = 1'b1;
  real out3, out20, out100, out500;

  field_sieve_model dut (
    .clk(clk), .trim(trim), .iin(iin), .vdd_ripple(0.0), .noise_on(noise_on),
    .out3(out3), .out20(out20), .out100(out100), .out500(out500)
  );

  string record_path, response_path, params_path;
  int samples, keep, source_seed, model_seed;
  int record, response;
  longint unsigned source_state;

  // the code whose 20 kHz corner on the model lies nearest 20 kHz
  task automatic trim_nearest();
    real corner, error, best_error;
    int best;
    best_error = 1.0e30;
    best = 0;
    for (int code = 0; code < 32; code++) begin
      trim = 5'(code);
      #1;
      corner = dut.corner_hz(1);
      error = corner > TARGET_HZ ? corner - TARGET_HZ : TARGET_HZ - corner;
      if (error < best_error) begin
        best_error = error;
        best = code;
      end
    end
    trim = 5'(best);
    #1;
  endtask

  task automatic write_point(input real hz);
    $fwrite(response, "%.9e", hz);
    for (int channel = 0; channel < CHANNELS; channel++) $fwrite(response, " %.9e", dut.response_sq(channel, hz));
    for (int channel = 0; channel < CHANNELS; channel++) $fwrite(response, " %.9e", dut.noise_psd(channel, hz));
    $fwrite(response, "\n");
  endtask

  task automatic write_response();
    real hz;
    $fwrite(response, "frequency response_3k response_20k response_100k response_500 noise_3k noise_20k noise_100k noise_500\n");
    for (int point = 0; GRID_LOW_HZ * 10.0 ** (real'(point) / POINTS_PER_DECADE) < SAMPLE_HZ / 2.0; point++) begin
      hz = GRID_LOW_HZ * 10.0 ** (real'(point) / POINTS_PER_DECADE);
      write_point(hz);
    end
    // the Nyquist frequency closes the grid, so the prediction's band is covered
    hz = SAMPLE_HZ / 2.0;
    write_point(hz);
  endtask

  initial begin
    real sigma, decay, spread, current, draw;
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "records bench: no +record=FILE");
    if (!$value$plusargs("response=%s", response_path)) $fatal(1, "records bench: no +response=FILE");
    if (!$value$plusargs("samples=%d", samples) || samples < 1) $fatal(1, "records bench: no +samples=N");
    if (!$value$plusargs("keep=%d", keep) || keep < 1) $fatal(1, "records bench: no +keep=N");
    if (!$value$plusargs("source_seed=%d", source_seed)) $fatal(1, "records bench: no +source_seed=N");
    void'($value$plusargs("model_params=%s", params_path));
    model_seed = 1;
    void'($value$plusargs("seed=%d", model_seed));

    #1;
    trim_nearest();

    response = $fopen(response_path, "w");
    if (response == 0) $fatal(1, "records bench: cannot write %s", response_path);
    write_response();
    $fclose(response);

    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "records bench: cannot write %s", record_path);
    $fwrite(record, "# model_params %s\n# trim_code %0d\n", params_path, trim);
    $fwrite(record, "# corner_3k_hz %.6e\n# corner_20k_hz %.6e\n# corner_100k_hz %.6e\n# corner_500_hz %.6e\n",
            dut.corner_hz(0), dut.corner_hz(1), dut.corner_hz(2), dut.corner_hz(3));
    $fwrite(record, "# s0_a2_hz %.6e\n# lorentzian_hz %.6e\n# sample_hz %.6e\n# kept_every %0d\n",
            S0_A2_HZ, LORENTZIAN_HZ, SAMPLE_HZ, keep);
    $fwrite(record, "# samples %0d\n# source_seed %0d\n# model_seed %0d\n# noise_on %0d\n",
            samples, source_seed, model_seed, noise_on);
    $fwrite(record, "time out3 out20 out100 out500\n");

    // exact first-order update at fL, started from its stationary spread
    sigma = $sqrt(S0_A2_HZ * PI * LORENTZIAN_HZ / 2.0);
    decay = $exp(-2.0 * PI * LORENTZIAN_HZ * SAMPLE_S);
    spread = sigma * $sqrt(1.0 - decay * decay);
    source_state = longint'(source_seed);
    draw = normal_after(source_state);
    source_state += 2 * SPLITMIX_STEP;
    current = sigma * draw;

    for (int sample = 0; sample < samples; sample++) begin
      iin = current;
      #(HALF_PERIOD_NS) clk = 1'b1;
      #(HALF_PERIOD_NS) clk = 1'b0;
      if (sample % keep == 0) $fwrite(record, "%.9e %.6e %.6e %.6e %.6e\n", sample * SAMPLE_S, out3, out20, out100, out500);
      draw = normal_after(source_state);
      source_state += 2 * SPLITMIX_STEP;
      current = decay * current + spread * draw;
    end
    $fclose(record);
    $finish;
  end
endmodule
