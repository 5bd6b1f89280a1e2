// ----------------------------------------------------------------------------
// sdm_model.sv  second-order single-bit modulator, behavioural
// ----------------------------------------------------------------------------
// CLK high is P1 and low is P2. At the rising edge the comparator decides on
// the x2 of the last cycle and both integrators sample (int1 the input with
// its noise, int2 the x1 of the last cycle); at the falling edge both
// integrate with the same fb.

`timescale 1ns / 1ps

module sdm_model (
  input  logic clk,
  input  real  u,
  output logic d,
  output real  x1,
  output real  x2
);
  import sdm_params::*;

  real noise;
  real first_input;
  real fb;
  real first_window;
  real second_window;

  assign first_input   = u + noise;
  assign first_window  = window[1];
  assign second_window = window[2];

  sdm_noise      noise_source (.clk, .noise);
  sdm_comparator comparator   (.clk, .x2, .decision(d));
  sdm_reference  reference    (.clk, .decision(d), .first(u), .second(x1), .fb);

  sdm_integrator #(.STAGE(1)) int1 (.clk, .in(first_input), .fb, .window(first_window),  .x(x1));
  sdm_integrator #(.STAGE(2)) int2 (.clk, .in(x1),          .fb, .window(second_window), .x(x2));

endmodule
