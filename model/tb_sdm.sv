// ----------------------------------------------------------------------------
// tb_sdm.sv  coherent sine through the modulator, bits to a file
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_sdm;
  import sdm_params::*;

  localparam real PI = 3.141592653589793;

  logic  clk = 1'b0;
  real   u   = 0.0;
  logic  d;
  real   x1;
  real   x2;

  real   amplitude;
  int    bin;
  int    length;
  int    warmup;
  string path;
  int    file;
  real   quarter;
  real   x1_peak = 0.0;
  real   x2_peak = 0.0;

  sdm_model modulator (.clk, .u, .d, .x1, .x2);

  initial begin
    read_params();
    amplitude = plusarg_real("amplitude", 0.4);
    bin       = plusarg_int("bin", 13);
    length    = plusarg_int("length", 65536);
    warmup    = plusarg_int("warmup", 64);
    if (length < 1 || (length & (length - 1)) != 0) $fatal(1, "+length=%0d is not a power of two", length);
    if (!$value$plusargs("bits=%s", path)) $fatal(1, "no +bits=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    quarter = 0.25e9 / fs;

    // u changes in P2, a quarter period before the edge that samples it
    for (int n = -warmup; n < length; n++) begin
      u = amplitude * $sin(2.0 * PI * bin * n / length);
      #(quarter) clk = 1'b1;
      #(2.0 * quarter) clk = 1'b0;
      #(quarter);
      if (n >= 0) $fwrite(file, "%0d", d);
      if (x1 > x1_peak) x1_peak = x1;
      if (-x1 > x1_peak) x1_peak = -x1;
      if (x2 > x2_peak) x2_peak = x2;
      if (-x2 > x2_peak) x2_peak = -x2;
    end
    $fwrite(file, "\n");
    $fclose(file);

    $display("x1_peak = %.9f", x1_peak);
    $display("x2_peak = %.9f", x2_peak);
    $finish;
  end

endmodule
