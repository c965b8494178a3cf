`timescale 1ns / 1ps

package sieve_model_pkg;

  localparam real PI = 3.14159265358979323846;
  localparam real SAMPLE_HZ = 4.0e6;
  localparam real SAMPLE_S = 1.0 / SAMPLE_HZ;
  localparam int CHANNELS = 3;
  localparam int FIT_MAX = 8;

  // exact update of 1/(1 + a1 s + a2 s^2) over one sample with its input held: x = (y, dy/dt),
  // x[n+1] = phi x[n] + gamma u[n], from e^(A T) = e^(mu T) (c I + s (A - mu I)), Cayley-Hamilton
  function automatic void discretise(input real a1, input real a2, output real phi [4], output real gamma [2]);
    real mu, d, c, s, decay;
    mu = -a1 / (2.0 * a2);
    d = mu * mu - 1.0 / a2;
    if (d > 0.0) begin
      c = (($exp($sqrt(d) * SAMPLE_S) + $exp(-$sqrt(d) * SAMPLE_S)) / 2.0);
      s = (($exp($sqrt(d) * SAMPLE_S) - $exp(-$sqrt(d) * SAMPLE_S)) / 2.0) / $sqrt(d);
    end else if (d < 0.0) begin
      c = $cos($sqrt(-d) * SAMPLE_S);
      s = $sin($sqrt(-d) * SAMPLE_S) / $sqrt(-d);
    end else begin
      c = 1.0;
      s = SAMPLE_S;
    end
    decay = $exp(mu * SAMPLE_S);
    phi[0] = decay * (c - s * mu);
    phi[1] = decay * s;
    phi[2] = -decay * s / a2;
    phi[3] = decay * (c + s * mu);
    gamma[0] = 1.0 - phi[0];
    gamma[1] = -phi[2];
  endfunction

  // |H(e^jwT)|^2 of that update, from y = (1 0)(zI - phi)^-1 gamma
  function automatic real pole_pair_response_sq(input real a1, input real a2, input real hz);
    real phi [4];
    real gamma [2];
    real zr, zi, nr, ni, dr, di;
    discretise(a1, a2, phi, gamma);
    zr = $cos(2.0 * PI * hz * SAMPLE_S);
    zi = $sin(2.0 * PI * hz * SAMPLE_S);
    nr = (zr - phi[3]) * gamma[0] + phi[1] * gamma[1];
    ni = zi * gamma[0];
    dr = (zr - phi[0]) * (zr - phi[3]) - zi * zi - phi[1] * phi[2];
    di = zi * (zr - phi[0]) + zi * (zr - phi[3]);
    return (nr * nr + ni * ni) / (dr * dr + di * di);
  endfunction

  // least-squares quadratic in the code through the fit codes, exact through three
  function automatic real quadratic_at(input int count, input real codes [FIT_MAX], input real values [FIT_MAX],
                                       input real code);
    real s [5];
    real t [3];
    real det, c0, c1, c2, power;
    for (int k = 0; k < 5; k++) s[k] = 0.0;
    for (int k = 0; k < 3; k++) t[k] = 0.0;
    for (int i = 0; i < count; i++) begin
      power = 1.0;
      for (int k = 0; k < 5; k++) begin
        s[k] += power;
        if (k < 3) t[k] += values[i] * power;
        power *= codes[i];
      end
    end
    det = s[0] * (s[2] * s[4] - s[3] * s[3]) - s[1] * (s[1] * s[4] - s[3] * s[2]) + s[2] * (s[1] * s[3] - s[2] * s[2]);
    c0 = (t[0] * (s[2] * s[4] - s[3] * s[3]) - s[1] * (t[1] * s[4] - s[3] * t[2]) + s[2] * (t[1] * s[3] - s[2] * t[2])) / det;
    c1 = (s[0] * (t[1] * s[4] - t[2] * s[3]) - t[0] * (s[1] * s[4] - s[3] * s[2]) + s[2] * (s[1] * t[2] - t[1] * s[2])) / det;
    c2 = (s[0] * (s[2] * t[2] - s[3] * t[1]) - s[1] * (s[1] * t[2] - s[2] * t[1]) + t[0] * (s[1] * s[3] - s[2] * s[2])) / det;
    return c0 + c1 * code + c2 * code * code;
  endfunction

  // one standard normal draw, Box-Muller on the seeded $random
  function automatic real gaussian(inout int seed);
    real u1, u2;
    u1 = (real'($random(seed)) + 2147483648.5) / 4294967296.0;
    u2 = (real'($random(seed)) + 2147483648.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

endpackage
