`timescale 1ns / 1ps

// the tester task against the model: over each corner's characterisation, parts whose
// transconductors all sit a factor off the corner's, spread across the code range and placed
// near code boundaries, each trimmed by the task and compared with the code whose 20 kHz corner
// lies nearest the target on the model. Every output is checked for unknown values after reset.
module tester_bench;
  import sieve_model_pkg::*;

  localparam real TARGET_HZ = 20.0e3;
  // the task reads each corner through a single-pole formula, so near a tie it may keep a code
  // whose corner lies up to about 0.06 % of the target farther than the nearest one's
  localparam real RESOLUTION = 1.0e-3;
  localparam real RANGE = 0.03;
  localparam int SAMPLE_LIMIT = 400000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [4:0] trim;
  logic [4:0] reference_trim = 5'd0;
  logic busy, done, fault;
  real iin, out3, out20, out100, out500;
  real reference_out3, reference_out20, reference_out100, reference_out500;

  int failures = 0;
  int mismatches = 0;
  int unknowns = 0;
  int parts = 0;
  int out_of_range_parts = 0;
  int seed = 7;
  bit reset_seen = 1'b0;

  field_sieve_model model (
    .clk(clk), .trim(trim), .iin(iin), .vdd_ripple(0.0), .noise_on(1'b0),
    .out3(out3), .out20(out20), .out100(out100), .out500(out500)
  );

  // a second copy of the same part, whose code the bench sets to read the model's own corners
  field_sieve_model reference (
    .clk(clk), .trim(reference_trim), .iin(0.0), .vdd_ripple(0.0), .noise_on(1'b0),
    .out3(reference_out3), .out20(reference_out20), .out100(reference_out100), .out500(reference_out500)
  );

  sieve_trim_tester tester (
    .clk(clk), .rst_n(rst_n), .start(start), .out20(out20),
    .iin(iin), .trim(trim), .busy(busy), .done(done), .fault(fault)
  );

  always #125 clk = ~clk;

  // after the first reset every output must be a known level at every sample
  always @(posedge clk) begin
    if (rst_n === 1'b0) reset_seen <= 1'b1;
    // one signal at a time, since Icarus reads any concatenation of variables as unknown
    if (reset_seen && ($isunknown(trim) || $isunknown(busy) || $isunknown(done) || $isunknown(fault))) begin
      unknowns <= unknowns + 1;
      if (unknowns < 5) $display("unknown output after reset: trim %b busy %b done %b fault %b", trim, busy, done, fault);
    end
  end

  task automatic check_rest(input string when);
    if (busy !== 1'b0 || done !== 1'b0 || fault !== 1'b0 || trim !== 5'd0) begin
      failures++;
      $display("outputs not at rest %s: trim %b busy %b done %b fault %b, FAILED", when, trim, busy, done, fault);
    end
  endtask

  // a part: the corner's characterisation with Gm and the mirror poles scaled, and the TIA's
  // second-order term scaled back, as the opamp's bandwidth follows the same bias
  task automatic write_part(input string corner_file, input string part_file, input real scale);
    int source, part;
    string line, name;
    real value;
    source = $fopen(corner_file, "r");
    if (source == 0) $fatal(1, "tester bench: cannot open %s", corner_file);
    part = $fopen(part_file, "w");
    if (part == 0) $fatal(1, "tester bench: cannot write %s", part_file);
    while ($fgets(line, source) > 0) begin
      if (line.len() > 1 && line[0] != "#") begin
        if ($sscanf(line, "%s = %f", name, value) != 2) $fatal(1, "tester bench: cannot read the line '%s'", line);
        if (name.substr(0, 2) == "gm_" || name.substr(0, 9) == "mirror_hz_") value *= scale;
        if (name.substr(0, 9) == "tia_a2_s2_") value /= scale;
        $fwrite(part, "%s = %.12e\n", name, value);
      end
    end
    $fclose(source);
    $fclose(part);
  endtask

  task automatic load_part(input string corner_file, input real scale);
    write_part(corner_file, "tester_part.txt", scale);
    model.load("tester_part.txt");
    reference.load("tester_part.txt");
  endtask

  // the 20 kHz channel's corner at a code, from the model's own response
  task automatic corner_at(input int code, output real hz);
    reference_trim = 5'(code);
    #1;
    hz = reference.corner_hz(1);
  endtask

  // every code's 20 kHz corner on the present part, and the nearest to the target
  real corner [32];

  task automatic nearest(output int code);
    real hz;
    code = 0;
    for (int candidate = 0; candidate < 32; candidate++) begin
      corner_at(candidate, hz);
      corner[candidate] = hz;
      if ((corner[candidate] - TARGET_HZ) ** 2 < (corner[code] - TARGET_HZ) ** 2) code = candidate;
    end
  endtask

  task automatic trim_part(input string corner_file, input real scale);
    int expected;
    real loss, distance;
    bit out_of_range, border;
    load_part(corner_file, scale);
    nearest(expected);

    @(negedge clk);
    start = 1'b1;
    for (int n = 0; n < 4 && busy !== 1'b1; n++) @(negedge clk);
    if (busy !== 1'b1) $fatal(1, "tester bench: the task did not start");
    for (int n = 0; n < SAMPLE_LIMIT && done !== 1'b1; n++) @(negedge clk);
    if (done !== 1'b1) $fatal(1, "tester bench: no result within %0d samples", SAMPLE_LIMIT);
    parts++;
    // a part whose nearest code still lies more than RANGE off the target must be failed by the task
    distance = $sqrt((corner[expected] - TARGET_HZ) ** 2) / TARGET_HZ;
    out_of_range = distance > RANGE;
    border = (distance - RANGE) ** 2 < RESOLUTION ** 2;
    if (fault !== 1'(out_of_range)) begin
      mismatches++;
      if (!border) failures++;
      $display("part %0d (%s, scale %.5f): task fault %b, nearest %0d at %.1f Hz, %.3f %% off%s", parts, corner_file,
               scale, fault, expected, corner[expected], 100.0 * distance, border ? ", at the range's edge" : ", FAILED");
    end else if (fault === 1'b0 && trim !== 5'(expected)) begin
      loss = ($sqrt((corner[trim] - TARGET_HZ) ** 2) - $sqrt((corner[expected] - TARGET_HZ) ** 2)) / TARGET_HZ;
      mismatches++;
      if (loss > RESOLUTION) failures++;
      $display("part %0d (%s, scale %.5f): task %0d at %.1f Hz, nearest %0d at %.1f Hz, %.3f %% farther%s",
               parts, corner_file, scale, trim, corner[trim], expected, corner[expected], 100.0 * loss,
               loss > RESOLUTION ? ", FAILED" : ", within the resolution");
    end
    if (out_of_range) out_of_range_parts++;
    start = 1'b0;
    @(negedge clk);
  endtask

  // the scale that puts the 20 kHz corners of codes k and k + 1 either side of the target, equally far
  task automatic boundary_scale(input string corner_file, input int code, output real scale);
    real low, high, middle, below, above;
    low = 0.3;
    high = 3.0;
    for (int step = 0; step < 40; step++) begin
      middle = $sqrt(low * high);
      load_part(corner_file, middle);
      corner_at(code, below);
      corner_at(code + 1, above);
      if (below + above > 2.0 * TARGET_HZ) high = middle;
      else low = middle;
    end
    scale = $sqrt(low * high);
  endtask

  initial begin
    string files [4];
    string list, corner_file;
    int file_count, random_parts, boundary_parts;
    int boundary_codes [4];
    real lowest, highest, scale, draw;
    longint unsigned part_state;
    int expected, position, comma;

    if (!$value$plusargs("cases=%s", list)) $fatal(1, "tester bench: no +cases=FILE,FILE,...");
    if (!$value$plusargs("random_parts=%d", random_parts)) random_parts = 24;
    if (!$value$plusargs("boundary_parts=%d", boundary_parts)) boundary_parts = 1;
    void'($value$plusargs("seed=%d", seed));
    part_state = longint'(seed);
    position = 0;
    file_count = 0;
    while (position < list.len()) begin
      if (file_count == 4) $fatal(1, "tester bench: more than four cases");
      comma = position;
      while (comma < list.len() && list[comma] != ",") comma++;
      files[file_count] = list.substr(position, comma - 1);
      file_count++;
      position = comma + 1;
    end
    boundary_codes[0] = 2;
    boundary_codes[1] = 10;
    boundary_codes[2] = 18;
    boundary_codes[3] = 26;

    // reset with start high: nothing may run and every output rests
    start = 1'b1;
    repeat (4) @(negedge clk);
    check_rest("in reset");
    start = 1'b0;
    rst_n = 1'b1;

    for (int index = 0; index < file_count; index++) begin
      corner_file = files[index];

      // a reset in the middle of a search returns every output to rest
      load_part(corner_file, 1.0);
      @(negedge clk);
      start = 1'b1;
      repeat (30000) @(negedge clk);
      rst_n = 1'b0;
      start = 1'b0;
      repeat (2) @(negedge clk);
      check_rest("after a reset mid-search");
      rst_n = 1'b1;
      @(negedge clk);

      // parts spread in log scale from 7 % beyond code 0's reach to 7 % beyond code 31's
      load_part(corner_file, 1.0);
      nearest(expected);
      lowest = 0.93 * TARGET_HZ / corner[31];
      highest = 1.07 * TARGET_HZ / corner[0];
      for (int part = 0; part < random_parts; part++) begin
        draw = uniform_after(part_state);
        part_state += SPLITMIX_STEP;
        scale = lowest * (highest / lowest) ** draw;
        trim_part(corner_file, scale);
      end

      // parts just either side of a tie between two codes
      for (int code = 0; code < 4 && boundary_parts != 0; code++) begin
        boundary_scale(corner_file, boundary_codes[code], scale);
        trim_part(corner_file, scale * 0.998);
        trim_part(corner_file, scale * 1.002);
      end
    end

    $display("parts = %0d", parts);
    $display("out_of_range_parts = %0d", out_of_range_parts);
    $display("exact_mismatches = %0d", mismatches);
    $display("unknown_outputs = %0d", unknowns);
    $display("failures = %0d", failures + unknowns);
    $finish;
  end
endmodule
