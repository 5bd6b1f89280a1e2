// ----------------------------------------------------------------------------
// tb_noise.sv  int1's input-referred noise samples to a file
// ----------------------------------------------------------------------------
// Writes +count=N values to +samples=FILE, one a line; each is the mean of
// +average=M successive cycles' samples (1 by default).

`timescale 1ns / 1ps

module tb_noise;
  import sdm_params::*;

  logic  clk = 1'b0;
  real   noise;
  int    count;
  int    average;
  string path;
  int    file;
  real   quarter;
  real   total;

  sdm_noise noise_source (.clk, .noise);

  initial begin
    read_params();
    count   = plusarg_int("count", 16384);
    average = plusarg_int("average", 1);
    if (count < 1 || average < 1) $fatal(1, "+count and +average must be positive");
    if (!$value$plusargs("samples=%s", path)) $fatal(1, "no +samples=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    quarter = 0.25e9 / fs;

    for (int index = 0; index < count; index++) begin
      total = 0.0;
      for (int cycle = 0; cycle < average; cycle++) begin
        #(quarter) clk = 1'b1;
        #(2.0 * quarter) clk = 1'b0;
        #(quarter);
        total = total + noise;
      end
      $fwrite(file, "%.17e\n", total / average);
    end
    $fclose(file);
    $finish;
  end

endmodule
