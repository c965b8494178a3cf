`timescale 1ns / 1ps

// the production trim on the model of one draw: the code found and the fault flag are written as an
// ngspice raw file
module tester_main;
  localparam int SAMPLE_LIMIT = 400000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [4:0] trim;
  logic busy, done, fault;
  real iin, out3, out20, out100, out500;

  field_sieve_model model (
    .clk(clk), .trim(trim), .iin(iin), .vdd_ripple(0.0), .noise_on(1'b0),
    .out3(out3), .out20(out20), .out100(out100), .out500(out500)
  );

  sieve_trim_tester tester (
    .clk(clk), .rst_n(rst_n), .start(start), .out20(out20),
    .iin(iin), .trim(trim), .busy(busy), .done(done), .fault(fault)
  );

  always #125 clk = ~clk;

  initial begin
    string code_file;
    int file;
    if (!$value$plusargs("code_file=%s", code_file)) $fatal(1, "tester: no +code_file=FILE");

    repeat (4) @(negedge clk);
    if (model.generation == 0) $fatal(1, "tester: no +model_params=FILE");
    rst_n = 1'b1;
    start = 1'b1;
    for (int n = 0; n < SAMPLE_LIMIT && done !== 1'b1; n++) @(negedge clk);
    if (done !== 1'b1) $fatal(1, "tester: no result within %0d samples", SAMPLE_LIMIT);
    if (fault !== 1'b0) $display("tester: the part fails: a reading gives no single-pole corner, or no code brings it within range");

    file = $fopen(code_file, "w");
    if (file == 0) $fatal(1, "tester: cannot write %s", code_file);
    $fwrite(file, "Title: tester\nDate: -\nPlotname: tester\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n");
    $fwrite(file, "Variables:\n\t0\ttester_code\tnotype\n\t1\ttester_fault\tnotype\nValues:\n 0\t%0d\n\t%0d\n\n", trim, fault);
    $fclose(file);
    $display("tester code %0d", trim);
    $finish;
  end
endmodule
