// Converter core parameter file

module tdc_params;

  real delay_rise[6];
  real delay_fall[6];
  real slope_rise[6];
  real slope_fall[6];
  real sampler_offset[6];
  real prescaler_delay;
  real start_delay;
  real stop_delay;
  real halt_delay;
  real ring_lsb;

  localparam int NAME_COUNT = 35;
  real   values[NAME_COUNT];
  bit    seen[NAME_COUNT];
  string first_word;
  string second_word;
  int    word_count;

  // Name of each line, the per-position groups first
  function automatic string name_of(int index);
    case (index / 6)
      0: return $sformatf("delay_rise_%0d", index % 6);
      1: return $sformatf("delay_fall_%0d", index % 6);
      2: return $sformatf("slope_rise_%0d", index % 6);
      3: return $sformatf("slope_fall_%0d", index % 6);
      4: return $sformatf("sampler_offset_%0d", index % 6);
      default:
        case (index)
          30: return "prescaler_delay";
          31: return "start_delay";
          32: return "stop_delay";
          33: return "halt_delay";
          default: return "ring_lsb";
        endcase
    endcase
  endfunction

  // Accept a decimal number with an optional sign, point and exponent, and nothing else
  function automatic bit is_number(string text);
    int  position;
    int  digits;
    byte character;

    if (text.len() == 0) return 1'b0;
    position = 0;
    digits = 0;
    character = text[0];
    if (character == "+" || character == "-") position++;
    while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  // Cut a comment and split the rest at white space, keeping the first two words
  function automatic void split(string line);
    int  position;
    int  first;
    bit  blank;

    word_count = 0;
    first = -1;
    for (position = 0; position <= line.len(); position++) begin
      if (position == line.len() || line[position] == "#") blank = 1'b1;
      else blank = line[position] == " " || line[position] == "\t" || line[position] == "\n"
                   || line[position] == 8'd13;
      if (blank && first >= 0) begin
        if (word_count == 0) first_word = line.substr(first, position - 1);
        if (word_count == 1) second_word = line.substr(first, position - 1);
        word_count++;
        first = -1;
      end else if (!blank && first < 0) begin
        first = position;
      end
      if (position < line.len() && line[position] == "#") position = line.len();
    end
  endfunction

  function automatic int find(string name);
    int n;
    int found;

    found = -1;
    for (n = 0; n < NAME_COUNT; n++)
      if (name_of(n) == name) found = n;
    return found;
  endfunction

  function automatic real value(string name);
    int index;

    index = find(name);
    if (index < 0) $fatal(1, "parameter %s unknown to the reader", name);
    return values[index];
  endfunction

  // Read every NAME VALUE line; any line that does not parse, or a name read twice, stops the run
  function automatic void read(string path);
    int    file;
    int    line_number;
    string line;
    int    index;
    int    k;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: cannot open the parameter file", path);
    line_number = 0;

    while ($fgets(line, file) != 0) begin
      line_number++;
      split(line);
      if (word_count == 0) continue;
      if (word_count != 2 || !is_number(second_word))
        $fatal(1, "%s:%0d: expected 'name value', read '%s'", path, line_number, line);
      index = find(first_word);
      if (index < 0) $fatal(1, "%s:%0d: unknown parameter %s", path, line_number, first_word);
      if (seen[index]) $fatal(1, "%s:%0d: %s given twice", path, line_number, first_word);
      values[index] = second_word.atoreal();
      seen[index] = 1'b1;
    end
    $fclose(file);

    // The ring fixture's LSB is for the bench alone and may be left out
    for (index = 0; index < NAME_COUNT; index++)
      if (!seen[index] && name_of(index) != "ring_lsb") $fatal(1, "%s: no line for %s", path, name_of(index));

    for (k = 0; k < 6; k++) begin
      delay_rise[k]     = value($sformatf("delay_rise_%0d", k));
      delay_fall[k]     = value($sformatf("delay_fall_%0d", k));
      slope_rise[k]     = value($sformatf("slope_rise_%0d", k));
      slope_fall[k]     = value($sformatf("slope_fall_%0d", k));
      sampler_offset[k] = value($sformatf("sampler_offset_%0d", k));
      if (delay_rise[k] <= 0.0 || delay_fall[k] <= 0.0)
        $fatal(1, "%s: delays of position %0d must be positive", path, k);
      if (slope_rise[k] <= 0.0 || slope_fall[k] >= 0.0)
        $fatal(1, "%s: phase %0d needs a positive rising and a negative falling slope", path, k);
    end
    prescaler_delay = value("prescaler_delay");
    start_delay     = value("start_delay");
    stop_delay      = value("stop_delay");
    halt_delay      = value("halt_delay");
    ring_lsb        = value("ring_lsb");
    if (prescaler_delay <= 0.0 || start_delay <= 0.0 || stop_delay <= 0.0 || halt_delay <= 0.0)
      $fatal(1, "%s: the prescaler, start, stop and halt delays must be positive", path);

    // Refuse figures in ps or mV, which would still parse
    for (k = 0; k < 6; k++)
      if (delay_rise[k] > 1e-9 || delay_fall[k] > 1e-9 || sampler_offset[k] > 0.1 || sampler_offset[k] < -0.1)
        $fatal(1, "%s: position %0d has a delay over 1 ns or an offset over 0.1 V, not in s and V", path, k);
    if (prescaler_delay > 10e-9 || start_delay > 10e-9 || stop_delay > 10e-9 || halt_delay > 10e-9)
      $fatal(1, "%s: a path delay over 10 ns, not in s", path);
  endfunction

endmodule
