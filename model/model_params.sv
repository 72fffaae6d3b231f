// Reader of the model's parameter file, one name = value a line.
`timescale 1ns/1fs

package model_params;

  localparam int CAPACITY = 256;

  string names[CAPACITY];
  real   values[CAPACITY];
  int    count = 0;
  string source = "";

  function automatic bit is_space(input byte character);
    return character == 8'd32 || (character >= 8'd9 && character <= 8'd13);  // space, tab to return
  endfunction

  function automatic string trimmed(input string text);
    int first = 0, last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic int find(input string name);
    for (int i = 0; i < count; i++) if (names[i] == name) return i;
    return -1;
  endfunction

  // A name given twice keeps its last value.
  function automatic void store(input string name, input real value);
    int index = find(name);
    if (index < 0) begin
      if (count == CAPACITY) $fatal(1, "%s: more than %0d names", source, CAPACITY);
      index = count++;
      names[index] = name;
    end
    values[index] = value;
  endfunction

  // One line: blank, a comment (* or #), or name = number with nothing after.
  function automatic void parse_line(input string line, input int number);
    string text, name, value_text, extra;
    real   value;
    int    equals = -1;

    text = trimmed(line);
    if (text.len() == 0 || text[0] == "*" || text[0] == "#") return;

    for (int i = 0; i < text.len() && equals < 0; i++) if (text[i] == "=") equals = i;
    if (equals <= 0 || equals == text.len() - 1)
      $fatal(1, "%s:%0d: not a name = value line: %s", source, number, text);

    name = trimmed(text.substr(0, equals - 1));
    value_text = trimmed(text.substr(equals + 1, text.len() - 1));
    for (int i = 0; i < name.len(); i++)
      if (is_space(name[i])) $fatal(1, "%s:%0d: unparsable name: %s", source, number, text);
    if ($sscanf(value_text, "%f %s", value, extra) != 1)
      $fatal(1, "%s:%0d: unparsable value of %s: %s", source, number, name, value_text);
    store(name, value);
  endfunction

  function automatic int require(input string name);
    if (find(name) >= 0) return 0;
    $display("ERROR: %s gives no %s", source, name);
    return 1;
  endfunction

  // LOAD
  function automatic void load(input string path);
    int    file, number = 0, missing = 0;
    string line;

    source = path;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the parameter file %s", path);
    while ($fgets(line, file)) begin
      number++;
      parse_line(line, number);
    end
    $fclose(file);

    missing += require("vdd");
    missing += require("vtx");
    missing += require("r_s_ohm");
    missing += require("term_code");
    missing += require("flight_ns");
    missing += require("rise_ns");
    missing += require("tail_ns");
    missing += require("preamp_gain");
    missing += require("preamp_pole_ghz");
    missing += require("threshold0_mv");
    missing += require("threshold1_mv");
    missing += require("clk_q0_ps");
    missing += require("clk_q1_ps");
    missing += require("regen_ps");
    missing += require("clkphase_ns");
    for (int code = 0; code < 32; code++) begin
      missing += require($sformatf("r_term_ohm_%0d", code));
      missing += require($sformatf("dac_mv_%0d", code));
      missing += require($sformatf("strim0_mv_%0d", code));
      missing += require($sformatf("strim1_mv_%0d", code));
    end
    if (missing > 0) $fatal(1, "%s: %0d required names missing", path, missing);
  endfunction

  function automatic real get(input string name);
    int index = find(name);
    if (index < 0) $fatal(1, "%s gives no %s", source, name);
    return values[index];
  endfunction

  // Codes must be whole numbers in range.
  function automatic int get_code(input string name);
    real value = get(name);
    if (value != $rtoi(value) || value < 0 || value > 31)
      $fatal(1, "%s: %s = %g is not a code from 0 to 31", source, name, value);
    return $rtoi(value);
  endfunction

endpackage
