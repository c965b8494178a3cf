`timescale 1ns / 1ps

// the production trim: a binary search of the five bits on the 20 kHz channel, each trial read
// from a 20 kHz and a 1 kHz tone, then the nearer of the code found and the next one up
module sieve_trim_tester #(
  parameter real SAMPLE_HZ = 4.0e6,
  parameter real TONE_APP = 0.03e-6,       // a full-scale tone compresses the 20 kHz reading and mis-trims
  parameter real REFERENCE_HZ = 1.0e3,
  parameter real TEST_HZ = 20.0e3,
  parameter real TARGET_HZ = 20.0e3,
  parameter real RANGE = 0.03,             // past half the largest step, so only a part the codes cannot reach
  parameter int  SETTLE_SAMPLES = 2000,    // 30 time constants of the slowest 20 kHz pole at code 0
  parameter int  MEASURE_SAMPLES = 8000    // two periods of the 1 kHz tone, forty of the 20 kHz
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  real        out20,
  output real        iin = 0.0,
  output logic [4:0] trim = 5'd0,
  output logic       busy = 1'b0,
  output logic       done = 1'b0,
  output logic       fault = 1'b0
);
  localparam real PI = 3.14159265358979323846;

  // the ratio a single pole at the target gives, so the 1 kHz tone's own loss is carried
  localparam real THRESHOLD = $sqrt((1.0 + (REFERENCE_HZ / TARGET_HZ) ** 2) / (1.0 + (TEST_HZ / TARGET_HZ) ** 2));

  bit aborted;
  int steps;

  task automatic next_sample();
    @(posedge clk);
    if (rst_n !== 1'b1) aborted = 1'b1;
  endtask

  // amplitude of the 20 kHz channel at a tone, by quadrature sums over whole periods
  task automatic tone_amplitude(input real hz, output real amplitude);
    int period;
    real in_phase, quadrature, phase;
    period = int'(SAMPLE_HZ / hz);
    if (real'(period) * hz != SAMPLE_HZ || MEASURE_SAMPLES % period != 0)
      $fatal(1, "tester: a %0g Hz tone has no whole number of samples over the window", hz);
    in_phase = 0.0;
    quadrature = 0.0;
    for (int n = 0; n < SETTLE_SAMPLES + MEASURE_SAMPLES && !aborted; n++) begin
      phase = 2.0 * PI * real'(n % period) / real'(period);
      iin <= TONE_APP / 2.0 * $sin(phase);
      next_sample();
      // out20 read here answers the tone of two samples back, a fixed phase that the sums drop
      if (n >= SETTLE_SAMPLES) begin
        in_phase += out20 * $cos(phase);
        quadrature += out20 * $sin(phase);
      end
    end
    iin <= 0.0;
    amplitude = 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / real'(MEASURE_SAMPLES);
  endtask

  // one trial code: the ratio of the two tones, and the single-pole corner it gives
  task automatic trial(input logic [4:0] code, output real ratio, output real corner);
    real reference, test;
    trim <= code;
    tone_amplitude(REFERENCE_HZ, reference);
    tone_amplitude(TEST_HZ, test);
    if (aborted) return;
    ratio = test / reference;
    // a ratio that no single pole gives, a dead channel's among them, marks the trial as failed
    if (ratio > 0.0 && ratio < 1.0 && ratio * TEST_HZ > REFERENCE_HZ)
      corner = $sqrt((REFERENCE_HZ ** 2 - ratio ** 2 * TEST_HZ ** 2) / (ratio ** 2 - 1.0));
    else corner = -1.0;
    steps++;
    $display("search step %0d: code %0d, tone ratio %.6f, 20 kHz channel corner %.1f Hz", steps, code, ratio, corner);
  endtask

  task automatic trim_search(output logic [4:0] code, output logic failed);
    real ratio [32];
    real corner [32];
    bit  measured [32];
    logic [4:0] candidate;
    code = 5'd0;
    failed = 1'b0;
    steps = 0;

    // a code stays when its ratio is at or below the -3 dB threshold, its corner at or below the target
    for (int bit_index = 4; bit_index >= 0 && !aborted; bit_index--) begin
      candidate = code | 5'(1 << bit_index);
      trial(candidate, ratio[candidate], corner[candidate]);
      measured[candidate] = 1'b1;
      if (ratio[candidate] <= THRESHOLD) code = candidate;
    end

    // the nearer of the code found and the next one up, the lower on a tie
    if (!aborted && code != 5'd31) begin
      for (int offset = 0; offset < 2 && !aborted; offset++) begin
        candidate = code + 5'(offset);
        if (!measured[candidate]) trial(candidate, ratio[candidate], corner[candidate]);
        measured[candidate] = 1'b1;
      end
      if (!aborted && (corner[code + 5'd1] - TARGET_HZ) ** 2 < (corner[code] - TARGET_HZ) ** 2) code = code + 5'd1;
    end

    // a part whose readings give no single-pole corner, or whose code range cannot bring it within
    // RANGE of the target, has no trim
    for (int index = 0; index < 32; index++)
      if (measured[index] && corner[index] <= 0.0) failed = 1'b1;
    if (!aborted && !failed) begin
      if (!measured[code]) trial(code, ratio[code], corner[code]);
      if (!aborted && (corner[code] <= 0.0 || (corner[code] - TARGET_HZ) ** 2 > (RANGE * TARGET_HZ) ** 2)) failed = 1'b1;
    end
  endtask

  always begin : production_trim
    logic [4:0] found;
    logic failed;
    do @(posedge clk); while (rst_n === 1'b1 && start !== 1'b1);
    if (rst_n !== 1'b1) begin
      iin <= 0.0;
      trim <= 5'd0;
      busy <= 1'b0;
      done <= 1'b0;
      fault <= 1'b0;
    end else begin
      aborted = 1'b0;
      busy <= 1'b1;
      done <= 1'b0;
      fault <= 1'b0;
      trim_search(found, failed);
      iin <= 0.0;
      busy <= 1'b0;
      // a failed part keeps the code found on its pins, for the program to reject it with its reading
      trim <= aborted ? 5'd0 : found;
      done <= !aborted;
      fault <= !aborted && failed;

      // hold the result until start falls or a reset comes
      while (!aborted && start === 1'b1) next_sample();
    end
  end
endmodule
