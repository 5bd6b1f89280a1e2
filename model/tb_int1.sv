// ----------------------------------------------------------------------------
// tb_int1.sv  first integrator alone through given cycles
// ----------------------------------------------------------------------------
// +steps=FILE holds one sequence a line: a name, the window of the last cycle
// in seconds, then the input u (V) and the bit (0 or 1) of every cycle. Each
// sequence starts from x = 0 and runs every cycle but the last with the whole
// window int1_window. fb comes from an ideal reference, v vref: this bench has
// no source resistance. It prints the end value of each sequence.

`timescale 1ns / 1ps

module tb_int1;
  import sdm_params::*;

  logic clk    = 1'b0;
  real  u      = 0.0;
  real  fb     = 0.0;
  real  span   = 0.0;
  real  x;

  string path;
  int    file;
  int    number = 0;
  string line;
  string words [$];
  string decision;
  real   quarter;

  sdm_integrator #(.STAGE(1)) int1 (.clk, .in(u), .fb, .window(span), .x);

  // whitespace-separated words, '#' to the end of the line dropped
  task automatic split(string text);
    string word = "";
    words.delete();
    for (int position = 0; position < text.len(); position++) begin
      if (text[position] == "#") break;
      if (is_space(text[position])) begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, text.substr(position, position)};
      end
    end
    if (word.len() > 0) words.push_back(word);
  endtask

  function automatic real number_of(string word);
    if (!is_number(word)) $fatal(1, "%s:%0d: not a number: '%s'", path, number, word);
    return word.atoreal();
  endfunction

  initial begin
    read_params();
    if (!$value$plusargs("steps=%s", path)) $fatal(1, "no +steps=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    quarter = 0.25e9 / fs;

    while ($fgets(line, file) > 0) begin
      number++;
      split(line);
      if (words.size() == 0) continue;
      if (words.size() < 4 || words.size() % 2 != 0)
        $fatal(1, "%s:%0d: not 'name window u bit ...'", path, number);

      int1.x = 0.0;
      for (int cycle = 0; 2 * cycle + 2 < words.size(); cycle++) begin
        u = number_of(words[2 * cycle + 2]);
        decision = words[2 * cycle + 3];
        if (decision == "1") fb = vref;
        else if (decision == "0") fb = -vref;
        else $fatal(1, "%s:%0d: a bit is 0 or 1, not '%s'", path, number, decision);
        span = (2 * cycle + 4 == words.size()) ? number_of(words[1]) : window[1];
        #(quarter) clk = 1'b1;
        #(2.0 * quarter) clk = 1'b0;
        #(quarter);
      end
      $display("%s = %.15e", words[0], x);
    end
    $fclose(file);
    $finish;
  end

endmodule
