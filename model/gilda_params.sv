`timescale 1ps/100fs
// Parameter file of the model, read once on first use
package gilda_params;

  real values[string];
  bit loaded = 0;
  string source = "";

  function automatic void load();
    int file;
    int count;
    int line_number;
    string line;
    string name;
    real number;

    if (loaded) return;
    if (!$value$plusargs("params=%s", source))
      $fatal(1, "gilda_model: no parameter file, give +params=FILE");
    file = $fopen(source, "r");
    if (file == 0) $fatal(1, "gilda_model: cannot open parameter file %s", source);

    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      line = strip(line);
      if (line.len() == 0 || line.getc(0) == "#") continue;
      name = "";
      count = $sscanf(line, "%s %f", name, number);
      if (count != 2 || !(number > -1e30 && number < 1e30))
        $fatal(1, "gilda_model: %s line %0d is not 'name value': %s", source, line_number, line);
      if (values.exists(name))
        $fatal(1, "gilda_model: %s line %0d repeats %s", source, line_number, name);
      values[name] = number;
    end
    $fclose(file);
    if (values.num() == 0) $fatal(1, "gilda_model: %s holds no parameters", source);
    loaded = 1;
  endfunction

  // Drop a trailing comment, the newline and surrounding blanks
  function automatic string strip(string text);
    int first;
    int last;

    for (int index = 0; index < text.len(); index++)
      if (text.getc(index) == "#" && index > 0) begin
        text = text.substr(0, index - 1);
        break;
      end
    first = 0;
    last = text.len() - 1;
    while (first <= last && is_blank(text.getc(first))) first++;
    while (last >= first && is_blank(text.getc(last))) last--;
    if (last < first) return "";
    return text.substr(first, last);
  endfunction

  function automatic bit is_blank(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic real get(string name);
    load();
    if (!values.exists(name)) $fatal(1, "gilda_model: %s has no parameter %s", source, name);
    return values[name];
  endfunction

  function automatic bit has(string name);
    load();
    return values.exists(name);
  endfunction

  function automatic real indexed(string stem, int index);
    return get($sformatf("%s_%0d", stem, index));
  endfunction

  // Integer plusarg with a default
  function automatic int plusarg_int(string name, int fallback);
    int value;
    if ($value$plusargs({name, "=%d"}, value)) return value;
    return fallback;
  endfunction

  // Real plusarg (in the unit the caller expects) with a default
  function automatic real plusarg_real(string name, real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  function automatic bit noise_on();
    return plusarg_int("noise", 1) != 0;
  endfunction

endpackage
