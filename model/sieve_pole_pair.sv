`timescale 1ns / 1ps

// y = u / (1 + a1 s + a2 s^2), updated exactly once a sample with u held
module sieve_pole_pair (
  input  logic clk,
  input  real  a1,
  input  real  a2,
  input  real  u,
  output real  y
);
  import sieve_model_pkg::*;

  real phi11, phi12, phi21, phi22, gamma1, gamma2;
  real position = 0.0;
  real slope = 0.0;

  // until its figures are known the state is held at rest
  always @(a1 or a2)
    if (a1 > 0.0 && a2 > 0.0) begin
      phi11 = coefficient(a1, a2, PHI11);
      phi12 = coefficient(a1, a2, PHI12);
      phi21 = coefficient(a1, a2, PHI21);
      phi22 = coefficient(a1, a2, PHI22);
      gamma1 = coefficient(a1, a2, GAMMA1);
      gamma2 = coefficient(a1, a2, GAMMA2);
    end else begin
      phi11 = 1.0;
      phi12 = 0.0;
      phi21 = 0.0;
      phi22 = 1.0;
      gamma1 = 0.0;
      gamma2 = 0.0;
    end

  always @(posedge clk) begin
    position <= phi11 * position + phi12 * slope + gamma1 * u;
    slope <= phi21 * position + phi22 * slope + gamma2 * u;
  end

  assign y = position;
endmodule
