// ----------------------------------------------------------------------------
// sinc3_reset_tb.sv  unknown outputs of sinc3 after reset, Icarus Verilog
// ----------------------------------------------------------------------------
// Nothing is initialised: the registers, rst_n and bit_in start unknown, and
// bit_in stays unknown through reset. From the first falling edge with
// rst_n low, every output bit is read 1 ns after each falling edge; each that
// is X or Z counts. A block that stays known by never producing a word
// fails too. Run by python3 -m logic.reset (iverilog -g2012).
`timescale 1ns / 1fs

module sinc3_reset_tb;

  localparam int      RATIO        = 128;
  localparam int      WIDTH        = 22;
  localparam int      RESET_EDGES  = 4;
  localparam int      CYCLES       = 5 * RATIO;       // after release: five words
  localparam realtime PERIOD       = 195.3125;        // ns, 5.12 MHz
  localparam realtime D_DELAY      = 20.0;            // ns, D valid after CLK rises
  localparam realtime READ_DELAY   = 1.0;             // ns, outputs read after the fall
  localparam int      SHOWN        = 10;              // unknown reads printed

  logic             clk = 1'b0;
  logic             rst_n;
  logic             bit_in;
  logic [WIDTH-1:0] word;
  logic             word_valid;

  logic [15:0]      lfsr            = 16'hACE1;
  bit               reset_applied   = 1'b0;
  int               unknown_outputs = 0;
  int               reads           = 0;
  int               unknown_reads   = 0;
  int               words           = 0;

  sinc3 dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .bit_in     (bit_in),
    .word       (word),
    .word_valid (word_valid)
  );

  always #(PERIOD / 2) clk = ~clk;

  // every output bit, after every falling edge from the first reset edge on
  always @(negedge clk) begin
    if (rst_n === 1'b0) reset_applied = 1'b1;
    if (reset_applied) begin
      #(READ_DELAY);
      reads++;
      for (int i = 0; i < WIDTH; i++)
        if (word[i] === 1'bx || word[i] === 1'bz) unknown_outputs++;
      if (word_valid === 1'bx || word_valid === 1'bz) unknown_outputs++;
      if (word_valid === 1'b1) words++;
      if ($isunknown({word, word_valid})) begin
        unknown_reads++;
        if (unknown_reads <= SHOWN)
          $display("unknown at read %0d: word %b, word_valid %b", reads, word, word_valid);
      end
    end
  end

  // known pattern: 16-bit Fibonacci LFSR, taps 16 14 13 11
  function automatic logic [15:0] next_lfsr(logic [15:0] state);
    return {state[14:0], state[15] ^ state[13] ^ state[12] ^ state[10]};
  endfunction

  // reset for RESET_EDGES falls, then the pattern; inputs change D_DELAY
  // after CLK rises
  initial begin
    @(posedge clk);
    #(D_DELAY);
    rst_n = 1'b0;
    repeat (RESET_EDGES) @(negedge clk);
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clk);
      #(D_DELAY);
      rst_n  = 1'b1;
      bit_in = lfsr[0];
      lfsr   = next_lfsr(lfsr);
    end
    @(negedge clk);
    #(2 * READ_DELAY);
    $display("reads = %0d", reads);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (words != CYCLES / RATIO)
      $fatal(1, "%0d words in %0d cycles after reset, not %0d", words, CYCLES, CYCLES / RATIO);
    $finish;
  end

endmodule
