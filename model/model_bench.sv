`timescale 1ns / 1ps

// each channel's -3 dB frequency on the running model at the codes asked for: a cosine and a sine
// drive two copies, so the steady amplitude is read from one sample as |H| = |y_cos + j y_sin|
module model_bench;
  import sieve_model_pkg::*;

  localparam real DRIVE_A = 1.0e-9;
  localparam int SETTLE_SAMPLES = 20000;   // 60 time constants of the slowest pole a part can have
  localparam int STEPS = 24;

  logic clk = 1'b0;
  logic [4:0] trim = 5'd0;
  real drive_cos = 0.0;
  real drive_sin = 0.0;
  real out_cos [CHANNELS];
  real out_sin [CHANNELS];

  field_sieve_model cos_copy (
    .clk(clk), .trim(trim), .iin(drive_cos), .vdd_ripple(0.0), .noise_on(1'b0),
    .out3(out_cos[0]), .out20(out_cos[1]), .out100(out_cos[2]), .out500(out_cos[3])
  );
  field_sieve_model sin_copy (
    .clk(clk), .trim(trim), .iin(drive_sin), .vdd_ripple(0.0), .noise_on(1'b0),
    .out3(out_sin[0]), .out20(out_sin[1]), .out100(out_sin[2]), .out500(out_sin[3])
  );

  always #125 clk = ~clk;

  task automatic magnitude(input int channel, input real hz, output real ohm);
    for (int n = 0; n < SETTLE_SAMPLES; n++) begin
      @(negedge clk);
      drive_cos = DRIVE_A * $cos(2.0 * PI * hz * real'(n) * SAMPLE_S);
      drive_sin = DRIVE_A * $sin(2.0 * PI * hz * real'(n) * SAMPLE_S);
    end
    @(negedge clk);
    ohm = $sqrt(out_cos[channel] ** 2 + out_sin[channel] ** 2) / DRIVE_A;
  endtask

  task automatic corner(input int channel, output real hz);
    real passband, low, high, middle, level;
    magnitude(channel, 0.0, passband);
    low = cos_copy.corner_hz(channel) / 1.2;
    high = cos_copy.corner_hz(channel) * 1.2;
    magnitude(channel, low, level);
    if (level < passband / $sqrt(2.0)) $fatal(1, "model bench: the corner lies below its bracket");
    magnitude(channel, high, level);
    if (level > passband / $sqrt(2.0)) $fatal(1, "model bench: the corner lies above its bracket");
    for (int step = 0; step < STEPS; step++) begin
      middle = $sqrt(low * high);
      magnitude(channel, middle, level);
      if (level > passband / $sqrt(2.0)) low = middle;
      else high = middle;
    end
    hz = $sqrt(low * high);
  endtask

  // output noise over a band at the present code, from the model's own density on a log grid
  function automatic real noise_rms(input int channel, input real low_hz, input real high_hz);
    localparam int POINTS = 2000;
    real total, step, previous, hz, density;
    step = $ln(high_hz / low_hz) / real'(POINTS);
    total = 0.0;
    previous = cos_copy.noise_psd(channel, low_hz) * low_hz;
    for (int point = 1; point <= POINTS; point++) begin
      hz = low_hz * $exp(step * real'(point));
      density = cos_copy.noise_psd(channel, hz) * hz;
      total += (previous + density) / 2.0 * step;
      previous = density;
    end
    return $sqrt(total);
  endfunction

  initial begin
    string list, band;
    int codes [$];
    int value, position, noise_code;
    real running, exact, low_hz, high_hz;
    if (!$value$plusargs("codes=%s", list)) $fatal(1, "model bench: no +codes=A,B,...");
    position = 0;
    while (position < list.len()) begin
      if ($sscanf(list.substr(position, list.len() - 1), "%d", value) != 1) $fatal(1, "model bench: cannot read the codes '%s'", list);
      if (value < 0 || value > 31) $fatal(1, "model bench: code %0d lies outside 0 to 31", value);
      codes.push_back(value);
      while (position < list.len() && list[position] != ",") position++;
      position++;
    end

    @(negedge clk);
    if (cos_copy.generation == 0) $fatal(1, "model bench: no +model_params=FILE");
    foreach (codes[index]) begin
      trim = 5'(codes[index]);
      @(negedge clk);
      for (int channel = 0; channel < CHANNELS; channel++) begin
        corner(channel, running);
        exact = cos_copy.corner_hz(channel);
        $display("model corner: code %0d channel %0d running %.4f Hz analytic %.4f Hz", codes[index], channel, running, exact);
      end
    end

    if ($value$plusargs("noise_code=%d", noise_code)) begin
      if (!$value$plusargs("noise_band=%s", band) || $sscanf(band, "%f,%f", low_hz, high_hz) != 2 || !(low_hz > 0.0 && high_hz > low_hz))
        $fatal(1, "model bench: no +noise_band=LOW,HIGH in Hz");
      trim = 5'(noise_code);
      @(negedge clk);
      for (int channel = 0; channel < CHANNELS; channel++)
        $display("model noise: code %0d channel %0d rms %.6e V", noise_code, channel, noise_rms(channel, low_hz, high_hz));
    end
    $finish;
  end
endmodule
