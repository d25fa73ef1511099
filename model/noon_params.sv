// parameters of the real-number model, read from the file named by +params=FILE;
// the model bench writes that file from same-corner block simulations
package noon_params;

  function automatic bit is_number(input string text);
    bit digits = 0;
    byte c;
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++) begin
      c = text[i];
      if (c >= "0" && c <= "9") digits = 1;
      else if (!(c == "." || c == "-" || c == "+" || c == "e" || c == "E")) return 0;
    end
    return digits;
  endfunction

  function automatic string path();
    string name;
    if (!$value$plusargs("params=%s", name)) $fatal(1, "model: no +params=FILE given");
    return name;
  endfunction

  // every call reads the whole file, so a garbled line anywhere fails every block
  function automatic real value(input string key);
    string file, line, name, text, extra;
    int fd, fields, found;
    real number, result;
    file = path();
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", file);
    found = 0;
    while ($fgets(line, fd)) begin
      name = "";
      text = "";
      extra = "";
      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0 || name.len() == 0 || name[0] == "#") continue;
      if (fields != 2 || !is_number(text) || $sscanf(text, "%f", number) != 1)
        $fatal(1, "model: garbled line in %s: %s", file, line);
      if (name == key) begin
        if (found) $fatal(1, "model: %s given twice in %s", key, file);
        found = 1;
        result = number;
      end
    end
    $fclose(fd);
    if (!found) $fatal(1, "model: %s missing from %s", key, file);
    return result;
  endfunction

endpackage
