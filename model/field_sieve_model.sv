`timescale 1ns / 1ps

// the TIA and the four sections as characterised from the transistors at one corner and draw:
//   vtia = R iin / (1 + a1 s + a2 s^2)
//   out_k = A_k vtia / (1 + s C_k/Gm_k + s^2 C_k/(Gm_k wm_k)) + P_k vdd_ripple
// with 1/Gm, 1/wm, a2 and the rest quadratic in the code through the fit codes
module field_sieve_model (
  input  logic       clk,
  input  logic [4:0] trim,
  input  real        iin,
  input  real        vdd_ripple,
  input  logic       noise_on,
  output real        out3,
  output real        out20,
  output real        out100,
  output real        out500
);
  import sieve_model_pkg::*;

  typedef enum int {CODE, TIA_R, TIA_A1, TIA_A2, GAIN, GM_INVERSE, CAP, MIRROR_INVERSE, FIGURES} figure_e;

  // characterised at the fit codes; a channel's figures sit at FIT_MAX * channel + fit index
  int  fit_count = 0;
  real figure [FIGURES][CHANNELS * FIT_MAX];
  bit  seen [FIGURES][CHANNELS * FIT_MAX];
  // TIA input current noise in A^2/Hz and each section's input voltage noise in V^2/Hz, each as
  // white + flicker/f + rise f^2
  real tia_white = 0.0;
  real tia_flicker = 0.0;
  real tia_rise = 0.0;
  real section_white [CHANNELS];
  real section_flicker [CHANNELS];
  real section_rise [CHANNELS];
  real supply_v_v [CHANNELS];
  bit  has_noise = 1'b0;
  bit  has_supply = 1'b0;
  int  noise_count = 0;
  int  supply_count = 0;
  int  generation = 0;
  int  seed = 1;

  // at the present code
  real r_ohm, tia_a1_s, tia_a2_s2;
  real gain [CHANNELS];
  real gm_s [CHANNELS];
  real cap_f [CHANNELS];
  real mirror_hz [CHANNELS];

  function automatic string channel_name(input int channel);
    return channel == 0 ? "3k" : channel == 1 ? "20k" : channel == 2 ? "100k" : "500";
  endfunction

  function automatic string figure_name(input figure_e kind);
    case (kind)
      CODE: return "code";
      TIA_R: return "tia_r_ohm";
      TIA_A1: return "tia_a1_s";
      TIA_A2: return "tia_a2_s2";
      GAIN: return "gain";
      GM_INVERSE: return "gm";
      CAP: return "c";
      default: return "mirror_hz";
    endcase
  endfunction

  function automatic bit per_channel(input figure_e kind);
    return kind >= GAIN;
  endfunction

  // one "name = value" line of the characterisation
  task automatic store(input string name, input real value);
    if (name == "temp_c" || name == "vdd_v") return;
    if (name == "fit_codes") begin
      fit_count = int'(value);
      return;
    end
    if (name == "noise_tia_white_a2_hz" || name == "noise_tia_flicker_a2" || name == "noise_tia_rise_a2_hz3") begin
      if (name == "noise_tia_white_a2_hz") tia_white = value;
      else if (name == "noise_tia_flicker_a2") tia_flicker = value;
      else tia_rise = value;
      noise_count++;
      return;
    end
    for (int channel = 0; channel < CHANNELS; channel++) begin
      if (name == {"noise_", channel_name(channel), "_white_v2_hz"}) begin
        section_white[channel] = value;
        noise_count++;
        return;
      end
      if (name == {"noise_", channel_name(channel), "_flicker_v2"}) begin
        section_flicker[channel] = value;
        noise_count++;
        return;
      end
      if (name == {"noise_", channel_name(channel), "_rise_v2_hz3"}) begin
        section_rise[channel] = value;
        noise_count++;
        return;
      end
      if (name == {"supply_", channel_name(channel), "_v_v"}) begin
        supply_v_v[channel] = value;
        supply_count++;
        return;
      end
    end
    for (int kind = 0; kind < FIGURES; kind++) begin
      for (int channel = 0; channel < (per_channel(figure_e'(kind)) ? CHANNELS : 1); channel++) begin
        for (int index = 0; index < FIT_MAX; index++) begin
          string expected;
          if (per_channel(figure_e'(kind)))
            expected = $sformatf("%s_%s_%0d", figure_name(figure_e'(kind)), channel_name(channel), index);
          else
            expected = $sformatf("%s_%0d", figure_name(figure_e'(kind)), index);
          if (name == expected) begin
            // Gm and the mirror pole are kept as their inverses, which run linear in the string's resistance
            figure[kind][FIT_MAX * channel + index] = (kind == GM_INVERSE || kind == MIRROR_INVERSE) ? 1.0 / value : value;
            seen[kind][FIT_MAX * channel + index] = 1'b1;
            return;
          end
        end
      end
    end
    $fatal(1, "model parameters: unknown figure '%s'", name);
  endtask

  // least-squares quadratic in the code through the fit codes, exact through three:
  // the normal equations [s0 s1 s2; s1 s2 s3; s2 s3 s4] c = t solved by Cramer's rule
  function automatic real fitted(input figure_e kind, input int channel, input real code);
    real s0, s1, s2, s3, s4, t0, t1, t2, x, y, det, c0, c1, c2;
    s0 = 0.0;
    s1 = 0.0;
    s2 = 0.0;
    s3 = 0.0;
    s4 = 0.0;
    t0 = 0.0;
    t1 = 0.0;
    t2 = 0.0;
    for (int index = 0; index < fit_count; index++) begin
      x = figure[CODE][index];
      y = figure[kind][FIT_MAX * channel + index];
      s0 += 1.0;
      s1 += x;
      s2 += x * x;
      s3 += x * x * x;
      s4 += x * x * x * x;
      t0 += y;
      t1 += y * x;
      t2 += y * x * x;
    end
    det = s0 * (s2 * s4 - s3 * s3) - s1 * (s1 * s4 - s3 * s2) + s2 * (s1 * s3 - s2 * s2);
    c0 = (t0 * (s2 * s4 - s3 * s3) - s1 * (t1 * s4 - s3 * t2) + s2 * (t1 * s3 - s2 * t2)) / det;
    c1 = (s0 * (t1 * s4 - t2 * s3) - t0 * (s1 * s4 - s3 * s2) + s2 * (s1 * t2 - t1 * s2)) / det;
    c2 = (s0 * (s2 * t2 - s3 * t1) - s1 * (s1 * t2 - s2 * t1) + t0 * (s1 * s3 - s2 * s2)) / det;
    return c0 + c1 * code + c2 * code * code;
  endfunction

  // a characterisation, read whole; a bench may load another part's in its place
  task automatic load(input string path);
    string line, name;
    int file;
    real value;
    fit_count = 0;
    noise_count = 0;
    supply_count = 0;
    for (int kind = 0; kind < FIGURES; kind++)
      for (int slot = 0; slot < CHANNELS * FIT_MAX; slot++) seen[kind][slot] = 1'b0;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      if (line.len() > 1 && line[0] != "#") begin
        if ($sscanf(line, "%s = %f", name, value) != 2) $fatal(1, "model parameters: cannot read the line '%s'", line);
        store(name, value);
      end
    end
    $fclose(file);

    if (fit_count < 3 || fit_count > FIT_MAX) $fatal(1, "model parameters: %0d fit codes, where 3 to %0d are needed", fit_count, FIT_MAX);
    for (int kind = 0; kind < FIGURES; kind++)
      for (int channel = 0; channel < (per_channel(figure_e'(kind)) ? CHANNELS : 1); channel++)
        for (int index = 0; index < fit_count; index++)
          if (!seen[kind][FIT_MAX * channel + index])
            $fatal(1, "model parameters: no %s for channel %s at fit %0d", figure_name(figure_e'(kind)), channel_name(channel), index);

    // noise and supply gains come together or not at all; the tester needs neither
    if (noise_count != 0 && noise_count != 3 * CHANNELS + 3) $fatal(1, "model parameters: %0d of the %0d noise figures", noise_count, 3 * CHANNELS + 3);
    if (supply_count != 0 && supply_count != CHANNELS) $fatal(1, "model parameters: %0d of the %0d supply gains", supply_count, CHANNELS);
    has_noise = noise_count != 0;
    has_supply = supply_count != 0;

    // a fit that leaves any code with a pole off the left half plane has no model
    for (int code = 0; code < 32; code++) begin
      if (fitted(TIA_A1, 0, real'(code)) <= 0.0 || fitted(TIA_A2, 0, real'(code)) <= 0.0)
        $fatal(1, "model parameters: the TIA has no stable pole pair at code %0d", code);
      for (int channel = 0; channel < CHANNELS; channel++)
        if (fitted(GM_INVERSE, channel, real'(code)) <= 0.0 || fitted(CAP, channel, real'(code)) <= 0.0
            || fitted(MIRROR_INVERSE, channel, real'(code)) <= 0.0)
          $fatal(1, "model parameters: the %s section has no stable pole pair at code %0d", channel_name(channel), code);
    end
    generation++;
  endtask

  initial begin
    string path;
    void'($value$plusargs("seed=%d", seed));
    if ($value$plusargs("model_params=%s", path)) load(path);
  end

  always @(trim or generation)
    if (generation > 0) begin
      r_ohm = fitted(TIA_R, 0, real'(trim));
      tia_a1_s = fitted(TIA_A1, 0, real'(trim));
      tia_a2_s2 = fitted(TIA_A2, 0, real'(trim));
      for (int channel = 0; channel < CHANNELS; channel++) begin
        gain[channel] = fitted(GAIN, channel, real'(trim));
        gm_s[channel] = 1.0 / fitted(GM_INVERSE, channel, real'(trim));
        cap_f[channel] = fitted(CAP, channel, real'(trim));
        mirror_hz[channel] = 1.0 / fitted(MIRROR_INVERSE, channel, real'(trim));
      end
    end

  always @(posedge clk) begin
    if (noise_on && !has_noise) $fatal(1, "model: noise asked for, but the parameters hold no noise figures");
    if (vdd_ripple != 0.0 && !has_supply) $fatal(1, "model: supply ripple applied, but the parameters hold no supply gains");
  end

  real tia_noise;
  real section_noise [CHANNELS];

  sieve_noise_source #(.STREAM(0)) tia_source (
    .clk(clk), .enable(noise_on), .white(tia_white), .flicker(tia_flicker), .rise(tia_rise), .seed(seed), .value(tia_noise)
  );

  real vtia;
  real section_out [CHANNELS];

  sieve_tia_model tia (.clk(clk), .iin(iin + tia_noise), .r_ohm(r_ohm), .a1_s(tia_a1_s), .a2_s2(tia_a2_s2), .vtia(vtia));

  for (genvar channel = 0; channel < CHANNELS; channel++) begin : section
    sieve_noise_source #(.STREAM(channel + 1)) source (
      .clk(clk), .enable(noise_on), .white(section_white[channel]), .flicker(section_flicker[channel]),
      .rise(section_rise[channel]),
      .seed(seed), .value(section_noise[channel])
    );

    sieve_section_model lowpass (
      .clk(clk), .vin(vtia + section_noise[channel]), .gain(gain[channel]), .gm_s(gm_s[channel]),
      .cap_f(cap_f[channel]), .mirror_hz(mirror_hz[channel]), .vout(section_out[channel])
    );
  end

  assign out3 = section_out[0] + (has_supply ? supply_v_v[0] * vdd_ripple : 0.0);
  assign out20 = section_out[1] + (has_supply ? supply_v_v[1] * vdd_ripple : 0.0);
  assign out100 = section_out[2] + (has_supply ? supply_v_v[2] * vdd_ripple : 0.0);
  assign out500 = section_out[3] + (has_supply ? supply_v_v[3] * vdd_ripple : 0.0);

  // the sampled model's own responses at the present code, for predictions and checks
  function automatic real section_response_sq(input int channel, input real hz);
    return gain[channel] ** 2 * pole_pair_response_sq(cap_f[channel] / gm_s[channel],
                                                      cap_f[channel] / (gm_s[channel] * 2.0 * PI * mirror_hz[channel]), hz);
  endfunction

  function automatic real response_sq(input int channel, input real hz);
    return r_ohm ** 2 * pole_pair_response_sq(tia_a1_s, tia_a2_s2, hz) * section_response_sq(channel, hz);
  endfunction

  function automatic real noise_psd(input int channel, input real hz);
    real own;
    if (!has_noise) $fatal(1, "model: the parameters hold no noise figures");
    case (channel)
      0: own = section[0].source.psd(hz);
      1: own = section[1].source.psd(hz);
      2: own = section[2].source.psd(hz);
      default: own = section[3].source.psd(hz);
    endcase
    return tia_source.psd(hz) * response_sq(channel, hz) + own * section_response_sq(channel, hz);
  endfunction

  // first fall of |H| to half power from the passband, scanned up in 1 % steps and then halved
  function automatic real corner_hz(input int channel);
    real half, low, high, middle;
    half = response_sq(channel, 0.0) / 2.0;
    high = 10.0;
    while (response_sq(channel, high) > half) begin
      high *= 1.01;
      if (high > SAMPLE_HZ / 2.0) $fatal(1, "model: channel %s never falls to half power", channel_name(channel));
    end
    low = high / 1.01;
    for (int step = 0; step < 60; step++) begin
      middle = (low + high) / 2.0;
      if (response_sq(channel, middle) > half) low = middle;
      else high = middle;
    end
    return (low + high) / 2.0;
  endfunction
endmodule
