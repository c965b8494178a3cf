`timescale 1ns / 1ps

// vout = gain vin / (1 + s C/Gm + s^2 C/(Gm wm)): the gm-C pole, and the mirror pole wm of
// both transconductors, which raises the -3 dB frequency by about a tenth
module sieve_section_model (
  input  logic clk,
  input  real  vin,
  input  real  gain,
  input  real  gm_s,
  input  real  cap_f,
  input  real  mirror_hz,
  output real  vout
);
  import sieve_model_pkg::*;

  real a1, a2;

  assign a1 = cap_f / gm_s;
  assign a2 = cap_f / (gm_s * 2.0 * PI * mirror_hz);

  sieve_pole_pair transfer (.clk(clk), .a1(a1), .a2(a2), .u(gain * vin), .y(vout));
endmodule
