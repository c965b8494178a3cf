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

  real phi [4];
  real gamma [2];
  real position = 0.0;
  real slope = 0.0;

  // until its figures are known the state is held at rest
  always @(a1 or a2)
    if (a1 > 0.0 && a2 > 0.0) discretise(a1, a2, phi, gamma);
    else begin
      phi = '{1.0, 0.0, 0.0, 1.0};
      gamma = '{0.0, 0.0};
    end

  always @(posedge clk) begin
    position <= phi[0] * position + phi[1] * slope + gamma[0] * u;
    slope <= phi[2] * position + phi[3] * slope + gamma[1] * u;
  end

  assign y = position;
endmodule
