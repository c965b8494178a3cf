`timescale 1ns / 1ps

package sieve_model_pkg;

  localparam real PI = 3.14159265358979323846;
  localparam real SAMPLE_HZ = 4.0e6;
  localparam real SAMPLE_S = 1.0 / SAMPLE_HZ;
  localparam int CHANNELS = 4;
  localparam int FIT_MAX = 8;

  typedef enum int {PHI11, PHI12, PHI21, PHI22, GAMMA1, GAMMA2} coefficient_e;

  // exact update of 1/(1 + a1 s + a2 s^2) over one sample with its input held: x = (y, dy/dt),
  // x[n+1] = phi x[n] + gamma u[n], from e^(A T) = e^(mu T) (c I + s (A - mu I)), Cayley-Hamilton
  function automatic real coefficient(input real a1, input real a2, input coefficient_e which);
    real mu, d, c, s, decay, phi11, phi12, phi21, phi22;
    mu = -a1 / (2.0 * a2);
    d = mu * mu - 1.0 / a2;
    if (d > 0.0) begin
      c = ($exp($sqrt(d) * SAMPLE_S) + $exp(-$sqrt(d) * SAMPLE_S)) / 2.0;
      s = ($exp($sqrt(d) * SAMPLE_S) - $exp(-$sqrt(d) * SAMPLE_S)) / 2.0 / $sqrt(d);
    end else if (d < 0.0) begin
      c = $cos($sqrt(-d) * SAMPLE_S);
      s = $sin($sqrt(-d) * SAMPLE_S) / $sqrt(-d);
    end else begin
      c = 1.0;
      s = SAMPLE_S;
    end
    decay = $exp(mu * SAMPLE_S);
    phi11 = decay * (c - s * mu);
    phi12 = decay * s;
    phi21 = -decay * s / a2;
    phi22 = decay * (c + s * mu);
    case (which)
      PHI11: return phi11;
      PHI12: return phi12;
      PHI21: return phi21;
      PHI22: return phi22;
      GAMMA1: return 1.0 - phi11;
      default: return -phi21;
    endcase
  endfunction

  // |H(e^jwT)|^2 of that update, from y = (1 0)(zI - phi)^-1 gamma
  function automatic real pole_pair_response_sq(input real a1, input real a2, input real hz);
    real phi11, phi12, phi21, phi22, gamma1, gamma2;
    real zr, zi, nr, ni, dr, di;
    phi11 = coefficient(a1, a2, PHI11);
    phi12 = coefficient(a1, a2, PHI12);
    phi21 = coefficient(a1, a2, PHI21);
    phi22 = coefficient(a1, a2, PHI22);
    gamma1 = 1.0 - phi11;
    gamma2 = -phi21;
    zr = $cos(2.0 * PI * hz * SAMPLE_S);
    zi = $sin(2.0 * PI * hz * SAMPLE_S);
    nr = (zr - phi22) * gamma1 + phi12 * gamma2;
    ni = zi * gamma1;
    dr = (zr - phi11) * (zr - phi22) - zi * zi - phi12 * phi21;
    di = zi * (zr - phi11) + zi * (zr - phi22);
    return (nr * nr + ni * ni) / (dr * dr + di * di);
  endfunction

  // SplitMix64: the state moves on by STEP for every uniform draw. These are pure functions of the
  // state, since a task's inout state was not written back in some modules under Verilator 5.046.
  localparam longint unsigned SPLITMIX_STEP = 64'h9E3779B97F4A7C15;

  // the uniform draw on (0, 1) that follows a state
  function automatic real uniform_after(input longint unsigned state);
    longint unsigned mixed;
    mixed = state + SPLITMIX_STEP;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    mixed = mixed ^ (mixed >> 31);
    return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // the standard normal draw that follows a state, Box-Muller on the next two uniforms; the caller
  // moves its state on by two steps. Consecutive draws of the seeded $random are correlated: through
  // Box-Muller they gave a biased draw whose density below 1 kHz at 4 MHz was 0.62 of its mean.
  function automatic real normal_after(input longint unsigned state);
    return $sqrt(-2.0 * $ln(uniform_after(state))) * $cos(2.0 * PI * uniform_after(state + SPLITMIX_STEP));
  endfunction

endpackage
