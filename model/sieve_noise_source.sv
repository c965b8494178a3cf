`timescale 1ns / 1ps

// noise of one-sided density white + flicker/f + rise f^2, a new sample each rising edge:
//   white  from held white noise of variance white fs/2
//   flicker from twelve first-order processes with corners half a decade apart from 0.3 Hz, each of
//          variance flicker ln(sqrt 10), whose sum runs as 1/f from about 1 Hz to 30 kHz
//   rise   from the difference of held white noise, as an input capacitance makes of a voltage noise
module sieve_noise_source #(
  parameter int STREAM = 0
) (
  input  logic clk,
  input  logic enable,
  input  real  white,
  input  real  flicker,
  input  real  rise,
  input  int   seed,
  output real  value
);
  import sieve_model_pkg::*;

  localparam int BANK = 12;
  localparam real LOWEST_HZ = 0.3;
  localparam real SPACING = 3.16227766016837933;

  longint unsigned state;
  real lorentzian [BANK];
  real held = 0.0;

  function automatic real lorentzian_hz(input int index);
    return LOWEST_HZ * SPACING ** index;
  endfunction

  function automatic real decay(input int index);
    return $exp(-2.0 * PI * lorentzian_hz(index) * SAMPLE_S);
  endfunction

  initial begin
    state = 64'(seed) * 64'd1000003 + 64'(STREAM);
    for (int index = 0; index < BANK; index++) lorentzian[index] = 0.0;
  end

  always @(posedge clk) begin : draw_sample
    real draw, sum, step;
    longint unsigned cursor;
    sum = 0.0;
    cursor = state;
    if (enable) begin
      draw = normal_after(cursor);
      cursor += 2 * SPLITMIX_STEP;
      sum = $sqrt(white * SAMPLE_HZ / 2.0) * draw;
      for (int index = 0; index < BANK; index++) begin
        draw = normal_after(cursor);
        cursor += 2 * SPLITMIX_STEP;
        sum += lorentzian[index];
        lorentzian[index] <= decay(index) * lorentzian[index]
                             + $sqrt(flicker * $ln(SPACING) * (1.0 - decay(index) ** 2)) * draw;
      end
      draw = normal_after(cursor);
      cursor += 2 * SPLITMIX_STEP;
      step = $sqrt(rise * SAMPLE_HZ ** 3 / (8.0 * PI * PI)) * draw;
      sum += step - held;
      held <= step;
    end
    state <= cursor;
    value <= sum;
  end

  // the one-sided density these draws make at hz, exactly for the sampled processes
  function automatic real psd(input real hz);
    real omega, total;
    omega = 2.0 * PI * hz * SAMPLE_S;
    total = white + rise * SAMPLE_HZ ** 2 * $sin(omega / 2.0) ** 2 / (PI * PI);
    for (int index = 0; index < BANK; index++)
      total += 2.0 / SAMPLE_HZ * flicker * $ln(SPACING) * (1.0 - decay(index) ** 2)
               / (1.0 - 2.0 * decay(index) * $cos(omega) + decay(index) ** 2);
    return total;
  endfunction
endmodule
