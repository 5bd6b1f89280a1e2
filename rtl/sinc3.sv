// ----------------------------------------------------------------------------
// sinc3.sv  sinc3 decimator by 128 for the modulator bitstream
// ----------------------------------------------------------------------------
// Hogenauer form: three integrators at the bit rate, three combs at the word
// rate. Every register wraps modulo 2^22; the words are exact because the
// full-scale response (128^3 = 2^21) fits in 22 bits unsigned.
`timescale 1ns / 1ps

module sinc3 #(
  parameter int RATIO_LOG2 = 7,
  parameter int WIDTH      = 3 * RATIO_LOG2 + 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             bit_in,
  output logic [WIDTH-1:0] word,
  output logic             word_valid
);

  logic [WIDTH-1:0]      integ1, integ2, integ3;
  logic [WIDTH-1:0]      comb1_delay, comb2_delay, comb3_delay;
  logic [WIDTH-1:0]      comb1, comb2;
  logic [RATIO_LOG2-1:0] phase;

  // combs, from the integrator chain's last output
  assign comb1 = integ3 - comb1_delay;
  assign comb2 = comb1 - comb2_delay;

  // The bit is valid from 20 ns after CLK rises to the next rise, so every
  // register takes it on the falling edge.
  always_ff @(negedge clk) begin
    if (!rst_n) begin
      integ1      <= '0;
      integ2      <= '0;
      integ3      <= '0;
      comb1_delay <= '0;
      comb2_delay <= '0;
      comb3_delay <= '0;
      phase       <= '0;
      word        <= '0;
      word_valid  <= 1'b0;
    end else begin
      integ1     <= integ1 + {{(WIDTH-1){1'b0}}, bit_in};
      integ2     <= integ2 + integ1;
      integ3     <= integ3 + integ2;
      phase      <= phase + 1'b1;
      word_valid <= 1'b0;

      if (phase == '1) begin
        comb1_delay <= integ3;
        comb2_delay <= comb1;
        comb3_delay <= comb2;
        word        <= comb2 - comb3_delay;
        word_valid  <= 1'b1;
      end
    end
  end

endmodule
