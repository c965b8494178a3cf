`timescale 1ns / 1ps

// vtia = r iin / (1 + a1 s + a2 s^2): a1 is Rf Cf, a2 falls as the opamp's bandwidth rises with the code
module sieve_tia_model (
  input  logic clk,
  input  real  iin,
  input  real  r_ohm,
  input  real  a1_s,
  input  real  a2_s2,
  output real  vtia
);
  sieve_pole_pair transfer (.clk(clk), .a1(a1_s), .a2(a2_s2), .u(r_ohm * iin), .y(vtia));
endmodule
