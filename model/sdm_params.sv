// ----------------------------------------------------------------------------
// sdm_params.sv  block figures of the behavioural model
// ----------------------------------------------------------------------------
// Every figure is in SI units (V, s, F, Ohm, V/s, K). Each integrator's
// figures are indexed by its stage, 1 or 2: int2_tau is tau[2].

`timescale 1ns / 1ps

package sdm_params;

  // ---- curves against output level -----------------------------------------
  localparam int  LEVELS      = 31;
  localparam real LEVEL_FIRST = -1.5;
  localparam real LEVEL_STEP  = 0.1;

  // ---- loop and reference --------------------------------------------------
  real fs;
  real vref;
  real vcm;
  real ref_ohm;
  real ref_decoupling;
  real temp_k;

  // ---- integrators ---------------------------------------------------------
  real cs           [1:2];
  real ci           [1:2];
  real cp           [1:2];
  real drop         [1:2];
  real delay        [1:2];
  real tau          [1:2];
  real window       [1:2];
  real clip         [1:2];
  real stop_knee    [1:2];
  real stop_width   [1:2];
  real recovery     [1:2];
  real gain_db      [1:2][0:LEVELS-1];  // secant gain x/e(x)
  real sr_rise      [1:2][0:LEVELS-1];
  real sr_fall      [1:2][0:LEVELS-1];
  real sr_kick_rise [1:2][0:LEVELS-1];  // after a kick into the stop
  real sr_kick_fall [1:2][0:LEVELS-1];

  // ---- first OTA's input-referred noise ------------------------------------
  real ota_thermal_v2hz;
  real ota_flicker_v2;

  // ---- comparator ----------------------------------------------------------
  real comp_offset;
  real comp_hysteresis;
  real comp_delay_1mv;
  real comp_tau;
  real comp_budget;

  // ---- the file as read ----------------------------------------------------
  string read_names  [$];
  real   read_values [$];
  bit    read_taken  [$];
  string read_path;

  // ---- text --------------------------------------------------------------
  // codes, not escapes: Icarus reads "\r" as "r"
  function automatic bit is_space(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd13 || character == 8'd10;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic string trim(string text);
    int first = 0;
    int last  = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  // [+-] digits [. digits] [e [+-] digits], at least one mantissa digit
  function automatic bit is_number(string text);
    int position = 0;
    int digits   = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "+" || text[0] == "-") position++;
    while (position < text.len() && is_digit(text[position])) begin position++; digits++; end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin position++; digits++; end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin position++; digits++; end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_name(string text);
    if (text.len() == 0) return 0;
    for (int position = 0; position < text.len(); position++) begin
      if (!(is_digit(text[position]) || text[position] == "_" ||
            (text[position] >= "a" && text[position] <= "z"))) return 0;
    end
    return 1;
  endfunction

  // ---- plusargs ------------------------------------------------------------
  function automatic real plusarg_real(string name, real default_value);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return default_value;
    if (!is_number(text)) $fatal(1, "+%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  function automatic int plusarg_int(string name, int default_value);
    real value = plusarg_real(name, default_value);
    if (value != $floor(value)) $fatal(1, "+%s is not a whole number", name);
    return int'(value);
  endfunction

  // ---- reading -------------------------------------------------------------
  task automatic read_line(string line, int number);
    string name;
    string value;
    int    equals = -1;

    for (int position = 0; position < line.len(); position++) begin
      if (line[position] == "#") begin
        if (position == 0) line = "";
        else line = line.substr(0, position - 1);
        break;
      end
    end
    line = trim(line);
    if (line.len() == 0) return;

    for (int position = 0; position < line.len(); position++) begin
      if (line[position] == "=") begin
        equals = position;
        break;
      end
    end
    if (equals <= 0 || equals == line.len() - 1)
      $fatal(1, "%s:%0d: not 'name = value': %s", read_path, number, line);
    name  = trim(line.substr(0, equals - 1));
    value = trim(line.substr(equals + 1, line.len() - 1));
    if (!is_name(name))
      $fatal(1, "%s:%0d: not a name: '%s'", read_path, number, name);
    if (!is_number(value))
      $fatal(1, "%s:%0d: %s: not a number: '%s'", read_path, number, name, value);
    foreach (read_names[index])
      if (read_names[index] == name)
        $fatal(1, "%s:%0d: %s given twice", read_path, number, name);

    read_names.push_back(name);
    read_values.push_back(value.atoreal());
    read_taken.push_back(1'b0);
  endtask

  function automatic real take(string name);
    foreach (read_names[index]) begin
      if (read_names[index] == name) begin
        read_taken[index] = 1'b1;
        return read_values[index];
      end
    end
    $fatal(1, "%s: %s is missing", read_path, name);
    return 0.0;
  endfunction

  // Reads +params=FILE: one 'name = value' a line, '#' starts a comment.
  task automatic read_params();
    int    file;
    int    number = 0;
    string line;

    if (!$value$plusargs("params=%s", read_path)) $fatal(1, "no +params=FILE");
    file = $fopen(read_path, "r");
    if (file == 0) $fatal(1, "cannot open %s", read_path);
    while ($fgets(line, file) > 0) begin
      number++;
      read_line(line, number);
    end
    $fclose(file);

    fs             = take("fs");
    vref           = take("vref");
    vcm            = take("vcm");
    ref_ohm        = take("ref_ohm");
    ref_decoupling = take("ref_decoupling");
    temp_k         = take("temp_k");

    for (int stage = 1; stage <= 2; stage++) begin
      string prefix = $sformatf("int%0d_", stage);
      cs[stage]         = take({prefix, "cs"});
      ci[stage]         = take({prefix, "ci"});
      cp[stage]         = take({prefix, "cp"});
      drop[stage]       = take({prefix, "drop"});
      delay[stage]      = take({prefix, "delay"});
      tau[stage]        = take({prefix, "tau"});
      window[stage]     = take({prefix, "window"});
      clip[stage]       = take({prefix, "clip"});
      stop_knee[stage]  = take({prefix, "stop_knee"});
      stop_width[stage] = take({prefix, "stop_width"});
      recovery[stage]   = take({prefix, "recovery"});
      for (int level = 0; level < LEVELS; level++) begin
        gain_db[stage][level]      = take({prefix, $sformatf("gain_db_%0d", level)});
        sr_rise[stage][level]      = take({prefix, $sformatf("sr_rise_%0d", level)});
        sr_fall[stage][level]      = take({prefix, $sformatf("sr_fall_%0d", level)});
        sr_kick_rise[stage][level] = take({prefix, $sformatf("sr_kick_rise_%0d", level)});
        sr_kick_fall[stage][level] = take({prefix, $sformatf("sr_kick_fall_%0d", level)});
      end
    end

    ota_thermal_v2hz = take("ota_thermal_v2hz");
    ota_flicker_v2   = take("ota_flicker_v2");

    comp_offset     = take("comp_offset");
    comp_hysteresis = take("comp_hysteresis");
    comp_delay_1mv  = take("comp_delay_1mv");
    comp_tau        = take("comp_tau");
    comp_budget     = take("comp_budget");

    foreach (read_names[index])
      if (!read_taken[index]) $fatal(1, "%s: unknown name %s", read_path, read_names[index]);
  endtask

endpackage
