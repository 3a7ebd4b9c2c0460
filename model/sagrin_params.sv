// ==========================================================================
//  sagrin_params.sv  Parameter table reader for the LNA model
// ==========================================================================

package sagrin_params;
  timeunit      1fs;
  timeprecision 1fs;

  // ------------------------------------------------------------------------
  //  Table path
  // ------------------------------------------------------------------------

  // +sagrin_params=PATH wins over the parameter
  function automatic string table_path(input string default_path);
    string path;
    path = default_path;
    void'($value$plusargs("sagrin_params=%s", path));
    return path;
  endfunction

  // ------------------------------------------------------------------------
  //  Words and numbers
  // ------------------------------------------------------------------------

  // Carriage return as 13: Icarus reads the literal "\r" as the letter r
  function automatic bit is_space(input byte c);
    return c == " " || c == "\t" || c == "\n" || c == 8'd13;
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // Word number index of a line, empty past the last
  function automatic string word(input string line, input int index);
    int i;
    int start;
    int count;
    i     = 0;
    count = 0;
    while (i < line.len()) begin
      while (i < line.len() && is_space(line[i])) i++;
      if (i >= line.len()) break;
      start = i;
      while (i < line.len() && !is_space(line[i])) i++;
      if (count == index) return line.substr(start, i - 1);
      count++;
    end
    return "";
  endfunction

  // Decimal number: sign, digits with one optional point, optional exponent
  function automatic bit is_number(input string text);
    int i;
    int digits;
    int exponent_digits;
    i      = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      exponent_digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; exponent_digits++; end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  // Text from start equals spelling, letters in any case
  function automatic bit matches_folded(input string text, input int start, input string spelling);
    byte c;
    if (text.len() - start != spelling.len()) return 0;
    for (int i = 0; i < spelling.len(); i++) begin
      c = text[start + i];
      if (c >= "A" && c <= "Z") c = c + 8'd32;
      if (c != spelling[i]) return 0;
    end
    return 1;
  endfunction

  // inf, infinity and nan, signed or not
  function automatic bit names_non_finite(input string text);
    int start;
    start = (text.len() > 0 && (text[0] == "+" || text[0] == "-")) ? 1 : 0;
    return matches_folded(text, start, "inf") || matches_folded(text, start, "infinity")
        || matches_folded(text, start, "nan");
  endfunction

  // Test the exponent bits for infinity and NaN, because NaN compares equal
  // in Verilator.
  function automatic bit is_finite(input real value);
    logic [63:0] bits;
    bits = $realtobits(value) & 64'h7FF0_0000_0000_0000;
    return bits != 64'h7FF0_0000_0000_0000;
  endfunction

  // ------------------------------------------------------------------------
  //  Reader
  // ------------------------------------------------------------------------

  task automatic fail(input string path, input int line_number, input string what);
    $fatal(1, "sagrin_params: %s line %0d: %s", path, line_number, what);
  endtask

  // gain_db, nf_db, ip1db_dbm and r0_ohm, each once
  task automatic read_table(input  string path,
                            output real   gain_db,
                            output real   nf_db,
                            output real   ip1db_dbm,
                            output real   r0_ohm);
    int    fd;
    int    line_number;
    int    gain_line;
    int    nf_line;
    int    ip1db_line;
    int    r0_line;
    string line;
    string name;
    string text;
    real   value;

    gain_db     = 0.0;
    nf_db       = 0.0;
    ip1db_dbm   = 0.0;
    r0_ohm      = 0.0;
    gain_line   = 0;
    nf_line     = 0;
    ip1db_line  = 0;
    r0_line     = 0;
    line_number = 0;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "sagrin_params: cannot open parameter table %s", path);

    while ($fgets(line, fd) > 0) begin
      line_number++;
      name = word(line, 0);
      if (name.len() == 0 || name[0] == "#") continue;

      // Name
      if (name != "gain_db" && name != "nf_db" && name != "ip1db_dbm" && name != "r0_ohm")
        fail(path, line_number, $sformatf("unknown name '%s' (gain_db, nf_db, ip1db_dbm and r0_ohm are read)", name));
      if (name == "gain_db" && gain_line != 0)
        fail(path, line_number, $sformatf("duplicate gain_db (first on line %0d)", gain_line));
      if (name == "nf_db" && nf_line != 0)
        fail(path, line_number, $sformatf("duplicate nf_db (first on line %0d)", nf_line));
      if (name == "ip1db_dbm" && ip1db_line != 0)
        fail(path, line_number, $sformatf("duplicate ip1db_dbm (first on line %0d)", ip1db_line));
      if (name == "r0_ohm" && r0_line != 0)
        fail(path, line_number, $sformatf("duplicate r0_ohm (first on line %0d)", r0_line));

      // Value
      text = word(line, 1);
      if (text.len() == 0)
        fail(path, line_number, $sformatf("%s has no value where a number belongs", name));
      if (names_non_finite(text))
        fail(path, line_number, $sformatf("value '%s' of %s is not finite", text, name));
      if (!is_number(text))
        fail(path, line_number, $sformatf("value '%s' of %s is not a number", text, name));
      value = text.atoreal();
      if (!is_finite(value))
        fail(path, line_number, $sformatf("value '%s' of %s is not finite", text, name));

      if (name == "gain_db") begin
        gain_db   = value;
        gain_line = line_number;
      end else if (name == "nf_db") begin
        nf_db     = value;
        nf_line   = line_number;
      end else if (name == "ip1db_dbm") begin
        ip1db_dbm  = value;
        ip1db_line = line_number;
      end else begin
        r0_ohm  = value;
        r0_line = line_number;
      end
      if (name == "nf_db" && value < 0.0)
        fail(path, line_number, $sformatf("nf_db %s dB is below 0 dB", text));
      if (name == "r0_ohm" && value <= 0.0)
        fail(path, line_number, $sformatf("r0_ohm %s is not a positive resistance", text));
    end
    $fclose(fd);

    if (gain_line == 0)  $fatal(1, "sagrin_params: %s: no gain_db line", path);
    if (nf_line == 0)    $fatal(1, "sagrin_params: %s: no nf_db line", path);
    if (ip1db_line == 0) $fatal(1, "sagrin_params: %s: no ip1db_dbm line", path);
    if (r0_line == 0)    $fatal(1, "sagrin_params: %s: no r0_ohm line", path);
  endtask

endpackage
