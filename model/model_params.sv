// Fitted lane parameters, read once from the file named by +params.
package model_params;

  // NAMES AND VALUE COUNTS
  // A count of 0 takes two or more values, -1 takes one word, and -2 marks an unknown name.
  function automatic int expected(string name);
    if (name == "corner") return -1;
    if (name == "ctle" || name == "ring_drift_ppm") return 2;
    if (name == "ring_low_hz" || name == "ring_high_hz") return 16;
    if (name == "ring_weight_hz") return 10;
    if (name == "delay_s") return 128;
    if (name == "slicer_offset_v") return 9;
    if (name == "pulse_victim" || name == "pulse_aggressor_a" || name == "pulse_aggressor_b") return 0;
    if (name == "ui_s" || name == "pulse_step_s" || name == "pulse_start_s" || name == "v_dc"
        || name == "mute_residual_v" || name == "slicer_trim_step_v" || name == "slicer_hysteresis_v"
        || name == "slicer_noise_v" || name == "slicer_sensitivity_v" || name == "slicer_aperture_s"
        || name == "demux_latency_ui" || name == "tx_jitter_rms_s" || name == "ring_kick_ui_per_unit")
      return 1;
    return -2;
  endfunction

  // ring_weight_hz alone may stand on several lines. It may be left out, and so may ring_drift_ppm,
  // which the ring model reads only when a harness asks for the ends of its drift.
  localparam string REPEATED = "ring_weight_hz";

  // TABLE
  string file_name;
  string corner;
  string entry_name [$];
  int    entry_first [$];
  int    entry_count [$];
  real   values [$];
  bit    loaded;
  string tokens [$];

  // TEXT HELPERS
  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;  // space, tab, line feed, return
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_name(string token);
    byte c;
    if (token.len() == 0) return 0;
    for (int i = 0; i < token.len(); i++) begin
      c = token[i];
      if (!((c >= "a" && c <= "z") || is_digit(c) || c == "_")) return 0;
    end
    return 1;
  endfunction

  // A number is an optional sign, digits with at most one point, and an optional exponent.
  function automatic bit is_number(string token);
    int i = 0;
    int digits = 0;
    if (i < token.len() && (token[i] == "+" || token[i] == "-")) i++;
    while (i < token.len() && is_digit(token[i])) begin i++; digits++; end
    if (i < token.len() && token[i] == ".") i++;
    while (i < token.len() && is_digit(token[i])) begin i++; digits++; end
    if (digits == 0) return 0;
    if (i < token.len() && (token[i] == "e" || token[i] == "E")) begin
      i++;
      digits = 0;
      if (i < token.len() && (token[i] == "+" || token[i] == "-")) i++;
      while (i < token.len() && is_digit(token[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == token.len();
  endfunction

  function automatic real number(string token);
    real result = 0.0;
    void'($sscanf(token, "%g", result));
    return result;
  endfunction

  // words of line into tokens, up to a # comment
  function automatic void split(string line);
    int start = -1;
    bit blank;
    tokens.delete();
    for (int i = 0; i <= line.len(); i++) begin
      blank = (i == line.len()) || is_space(line[i]) || line[i] == "#";
      if (!blank && start < 0) start = i;
      if (blank && start >= 0) begin
        tokens.push_back(line.substr(start, i - 1));
        start = -1;
      end
      if (i < line.len() && line[i] == "#") break;
    end
  endfunction

  function automatic int entry_index(string name);
    foreach (entry_name[i])
      if (entry_name[i] == name) return i;
    return -1;
  endfunction

  // PARSER
  function automatic void parse_line(string line, int line_number);
    string name;
    int    wanted;
    split(line);
    if (tokens.size() == 0) return;
    name = tokens[0];

    wanted = expected(name);
    if (wanted == -2)
      $fatal(1, "%s:%0d: unknown parameter '%s'", file_name, line_number, name);
    if (name != REPEATED && entry_index(name) >= 0)
      $fatal(1, "%s:%0d: %s given twice", file_name, line_number, name);

    if (wanted == -1) begin
      if (tokens.size() != 2 || !is_name(tokens[1]))
        $fatal(1, "%s:%0d: %s takes one word", file_name, line_number, name);
      corner = tokens[1];
      entry_name.push_back(name);
      entry_first.push_back(values.size());
      entry_count.push_back(0);
      return;
    end

    if (wanted > 0 && tokens.size() - 1 != wanted)
      $fatal(1, "%s:%0d: %s takes %0d values, got %0d", file_name, line_number, name,
             wanted, tokens.size() - 1);
    if (wanted == 0 && tokens.size() < 3)
      $fatal(1, "%s:%0d: %s takes two or more values", file_name, line_number, name);

    entry_name.push_back(name);
    entry_first.push_back(values.size());
    entry_count.push_back(tokens.size() - 1);
    for (int i = 1; i < tokens.size(); i++) begin
      if (!is_number(tokens[i]))
        $fatal(1, "%s:%0d: %s value %0d ('%s') is not a number", file_name, line_number, name, i, tokens[i]);
      values.push_back(number(tokens[i]));
    end
  endfunction

  function automatic void load();
    int    fd;
    int    line_number;
    string line;
    if (loaded) return;
    if (!$value$plusargs("params=%s", file_name))
      $fatal(1, "no parameter file: give +params=FILE");
    fd = $fopen(file_name, "r");
    if (fd == 0)
      $fatal(1, "cannot read parameter file %s", file_name);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      parse_line(line, line_number);
    end
    $fclose(fd);
    split({"corner ui_s ctle pulse_step_s pulse_start_s pulse_victim pulse_aggressor_a pulse_aggressor_b ",
           "v_dc mute_residual_v ring_low_hz ring_high_hz delay_s slicer_offset_v slicer_trim_step_v ",
           "slicer_hysteresis_v slicer_noise_v slicer_sensitivity_v slicer_aperture_s demux_latency_ui ",
           "tx_jitter_rms_s ring_kick_ui_per_unit"});
    foreach (tokens[k])
      if (entry_index(tokens[k]) < 0)
        $fatal(1, "%s: required parameter %s is missing", file_name, tokens[k]);
    loaded = 1;
  endfunction

  // LOOKUP
  function automatic int count(string name);
    int entry;
    load();
    entry = entry_index(name);
    return entry < 0 ? 0 : entry_count[entry];
  endfunction

  function automatic real value(string name, int index = 0);
    int entry;
    load();
    entry = entry_index(name);
    if (entry < 0 || index < 0 || index >= entry_count[entry])
      $fatal(1, "%s: no value %0d of %s", file_name, index, name);
    return values[entry_first[entry] + index];
  endfunction

  function automatic int lines(string name);
    int total = 0;
    load();
    foreach (entry_name[i])
      if (entry_name[i] == name) total++;
    return total;
  endfunction

  function automatic real line_value(string name, int line, int index);
    int seen = 0;
    load();
    foreach (entry_name[i])
      if (entry_name[i] == name) begin
        if (seen == line) return values[entry_first[i] + index];
        seen++;
      end
    $fatal(1, "%s: no line %0d of %s", file_name, line, name);
    return 0.0;
  endfunction

  // SLICER OFFSETS
  // +offsets_mv=a,b,... replaces the fitted offsets, data 0 to 3, edge 0 to 3, then the monitor.
  function automatic real slicer_offset(int slicer);
    string text;
    string item;
    real   chosen = 0.0;
    int    items = 0;
    int    start = 0;
    if (!$value$plusargs("offsets_mv=%s", text))
      return value("slicer_offset_v", slicer);
    for (int i = 0; i <= text.len(); i++)
      if (i == text.len() || text[i] == ",") begin
        item = "";
        if (i > start) item = text.substr(start, i - 1);
        if (!is_number(item))
          $fatal(1, "+offsets_mv: '%s' is not a number", item);
        if (items == slicer) chosen = number(item) * 1e-3;
        items++;
        start = i + 1;
      end
    if (items != 9)
      $fatal(1, "+offsets_mv takes nine values, got %0d", items);
    return chosen;
  endfunction

endpackage
