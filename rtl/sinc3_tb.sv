// ----------------------------------------------------------------------------
// sinc3_tb.sv  sinc3 words against a direct convolution of the bits
// ----------------------------------------------------------------------------
// The falling edges after reset are numbered from 0, and bit i of the file is
// the one sampled at edge i. The word registered at edge k = 127, 255, ...
// must equal the sum of taps[i] * bit[k - 3 - i] over the 382 taps: the
// integrator chain's three registers put the newest bit three edges back.
// word_valid must be high after those edges only. Run by python3 -m logic.bench
// (Verilator), with the bitstream as +bits=FILE.
`timescale 1ns / 1fs

module sinc3_tb;

  localparam int      RATIO        = 128;
  localparam int      TAPS         = 3 * RATIO - 2;    // three boxcars convolved
  localparam int      LATENCY      = 3;                // edges from newest bit to word
  localparam int      WIDTH        = 22;
  localparam int      RESET_CYCLES = 4;
  localparam int      MIN_WORDS    = 64;
  localparam int      SHOWN        = 10;               // mismatches printed
  localparam realtime PERIOD       = 195.3125;         // ns, 5.12 MHz
  localparam realtime D_DELAY      = 20.0;             // ns, D valid after CLK rises

  // Words 0 to 2 (edges 127, 255, 383) are skipped: their windows start at
  // edges -257, -129 and -1, before the first bit after reset. Word 3 is the
  // first whole one.
  localparam int      SKIPPED      = (LATENCY + TAPS - 1) / RATIO;
  localparam int      MIN_BITS     = (SKIPPED + MIN_WORDS) * RATIO;

  logic             clk    = 1'b0;
  logic             rst_n  = 1'b0;
  logic             bit_in = 1'b0;
  logic [WIDTH-1:0] word;
  logic             word_valid;

  longint taps [TAPS];
  bit     bits [$];
  int     failures      = 0;
  int     words_checked = 0;

  sinc3 dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .bit_in     (bit_in),
    .word       (word),
    .word_valid (word_valid)
  );

  always #(PERIOD / 2) clk = ~clk;

  // impulse response: a 128-long boxcar convolved with itself twice
  task automatic make_taps();
    longint boxcar2 [2 * RATIO - 1];
    longint total = 0;
    foreach (boxcar2[i]) boxcar2[i] = 0;
    foreach (taps[i]) taps[i] = 0;
    for (int a = 0; a < RATIO; a++)
      for (int b = 0; b < RATIO; b++)
        boxcar2[a + b] += 1;
    for (int a = 0; a < 2 * RATIO - 1; a++)
      for (int b = 0; b < RATIO; b++)
        taps[a + b] += boxcar2[a];
    foreach (taps[i]) total += taps[i];
    if (total != longint'(RATIO) ** 3)
      $fatal(1, "taps sum to %0d, not %0d", total, longint'(RATIO) ** 3);
  endtask

  // the bitstream: 0 and 1 characters, whitespace ignored, anything else fatal
  task automatic read_bits();
    string path;
    int    handle;
    int    character;
    if (!$value$plusargs("bits=%s", path))
      $fatal(1, "no bitstream: pass +bits=FILE");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "%s: cannot be opened", path);
    for (character = $fgetc(handle); character != -1; character = $fgetc(handle)) begin
      case (character)
        "0":                                 bits.push_back(1'b0);
        "1":                                 bits.push_back(1'b1);
        " ", "\t", "\n", "\r", 'h0b, 'h0c: ;
        default: $fatal(1, "%s: character code %0d is not 0, 1 or whitespace", path, character);
      endcase
    end
    $fclose(handle);
    if (bits.size() == 0)
      $fatal(1, "%s: empty bitstream", path);
    if (bits.size() < MIN_BITS)
      $fatal(1, "%s: %0d bits, %0d needed for %0d words", path, bits.size(), MIN_BITS, MIN_WORDS);
  endtask

  // outputs registered at falling edge `edge_index`, read half a cycle later
  task automatic check(int edge_index);
    logic   expected_valid = (edge_index % RATIO == RATIO - 1);
    int     newest         = edge_index - LATENCY;
    longint expected       = 0;
    if (word_valid !== expected_valid) begin
      failures++;
      if (failures <= SHOWN)
        $display("mismatch at edge %0d: word_valid %b, expected %b", edge_index, word_valid, expected_valid);
    end
    if (expected_valid && newest - (TAPS - 1) >= 0) begin
      for (int i = 0; i < TAPS; i++)
        if (bits[newest - i]) expected += taps[i];
      words_checked++;
      if ($isunknown(word) || longint'(word) != expected) begin
        failures++;
        if (failures <= SHOWN)
          $display("mismatch at edge %0d: word %0d, expected %0d", edge_index, word, expected);
      end
    end
  endtask

  // reset for RESET_CYCLES falling edges, then one bit a cycle; every input
  // changes D_DELAY after CLK rises
  initial begin
    make_taps();
    read_bits();
    for (int cycle = 0; cycle < RESET_CYCLES + bits.size(); cycle++) begin
      @(posedge clk);
      if (cycle > RESET_CYCLES) check(cycle - 1 - RESET_CYCLES);
      #(D_DELAY);
      rst_n  = (cycle >= RESET_CYCLES);
      bit_in = (cycle >= RESET_CYCLES) ? bits[cycle - RESET_CYCLES] : 1'b0;
    end
    @(posedge clk);
    check(bits.size() - 1);
    $display("failures = %0d", failures);
    $display("words_checked = %0d", words_checked);
    $finish;
  end

endmodule
