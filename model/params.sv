// Model parameter file
`timescale 1ns / 1fs

package model_params;

  localparam int SCALAR_COUNT = 20;
  localparam int CODES = 32;
  localparam int MAX_POINTS = 16;

  string names[SCALAR_COUNT] = '{
      "vdd",
      "vmid",
      "doubler_tau_s",
      "doubler_vth_high_v",
      "doubler_vth_low_v",
      "doubler_delay_s",
      "pfd_delay_s",
      "pfd_reset_s",
      "pfd_timeout_t",
      "pump_up_a",
      "pump_dn_a",
      "filter_r1_ohm",
      "filter_c1_f",
      "filter_c2_f",
      "vco_start_delay_s",
      "divider_delay_s",
      "data_tau_s",
      "data_slicer_high_v",
      "data_slicer_low_v",
      "data_delay_s"
  };

  real values[SCALAR_COUNT];
  bit seen[SCALAR_COUNT];

  real table_vctrl[CODES][MAX_POINTS];
  real table_freq[CODES][MAX_POINTS];
  int table_points[CODES];

  bit ready = 0;
  string source = "";

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  // Accept a decimal C float, nothing more
  function automatic bit is_number(string text);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "+" || text[0] == "-") i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_integer(string text);
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++) if (!is_digit(text[i])) return 0;
    return 1;
  endfunction

  // Convert through a plain string, because a method call on an array element crashes Icarus
  function automatic real to_real(string text);
    return text.atoreal();
  endfunction

  function automatic int to_int(string text);
    return text.atoi();
  endfunction

  function automatic int find(string name);
    for (int i = 0; i < SCALAR_COUNT; i++) if (names[i] == name) return i;
    return -1;
  endfunction

  // Return a scalar by name
  function automatic real value(string name);
    int index;
    index = find(name);
    if (index < 0) $fatal(1, "model_params: no parameter named %s", name);
    if (!ready) $fatal(1, "model_params: %s read before the parameter file", name);
    return values[index];
  endfunction

  string words[6];

  // Split a line into whitespace-separated words, comment removed
  function automatic int split(string line);
    int count;
    int start;
    int stop;
    stop = line.len();
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") begin
        stop = i;
        break;
      end
    count = 0;
    start = -1;
    for (int i = 0; i <= stop; i++) begin
      if (i == stop || is_space(line[i])) begin
        if (start >= 0) begin
          if (count < 6) words[count] = line.substr(start, i - 1);
          count++;
          start = -1;
        end
      end else if (start < 0) start = i;
    end
    return count;
  endfunction

  // Insert one table point, kept sorted by vctrl
  task automatic add_point(int code, real vctrl, real freq, int line_number);
    int n;
    n = table_points[code];
    for (int k = 0; k < n; k++)
      if (table_vctrl[code][k] == vctrl)
        $fatal(1, "%s:%0d: code %0d has vctrl %g twice", source, line_number, code, vctrl);
    if (n == MAX_POINTS)
      $fatal(1, "%s:%0d: code %0d has more than %0d points", source, line_number, code, MAX_POINTS);
    while (n > 0 && table_vctrl[code][n-1] > vctrl) begin
      table_vctrl[code][n] = table_vctrl[code][n-1];
      table_freq[code][n]  = table_freq[code][n-1];
      n--;
    end
    table_vctrl[code][n] = vctrl;
    table_freq[code][n]  = freq;
    table_points[code]++;
  endtask

  // Check values that no circuit could give
  task automatic check_values(bit vco_only);
    if (!vco_only) begin
      foreach (names[i])
        if (names[i] != "pfd_delay_s" && names[i] != "doubler_delay_s" && names[i] != "divider_delay_s"
            && names[i] != "data_delay_s" && values[i] <= 0.0)
          $fatal(1, "%s: %s must be positive, not %g", source, names[i], values[i]);
      foreach (names[i])
        if (values[i] < 0.0) $fatal(1, "%s: %s must not be negative, not %g", source, names[i], values[i]);
      if (value("doubler_vth_low_v") >= value("doubler_vth_high_v") || value("doubler_vth_high_v") >= value("vdd"))
        $fatal(1, "%s: the doubler thresholds must lie low < high < vdd", source);
      if (value("data_slicer_low_v") >= value("data_slicer_high_v") || value("data_slicer_high_v") >= value("vdd"))
        $fatal(1, "%s: the slicer thresholds must lie low < high < vdd", source);
    end
    if (value("pfd_timeout_t") <= 0.5 || value("pfd_timeout_t") >= 1.0)
      $fatal(1, "%s: pfd_timeout_t must lie between 0.5 and 1 period, not %g", source, value("pfd_timeout_t"));
    if (value("vco_start_delay_s") <= 0.0)
      $fatal(1, "%s: vco_start_delay_s must be positive", source);
  endtask

  // Read a parameter file, stopping the run on any fault
  task automatic load(string path, bit vco_only = 0);
    int fd;
    int line_number;
    int count;
    int index;
    int code;
    string line;

    source = path;
    ready = 0;
    foreach (seen[i]) seen[i] = 0;
    foreach (table_points[i]) table_points[i] = 0;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_params: cannot open %s", path);
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      count = split(line);
      if (count == 0) continue;

      if (words[0] == "vco") begin
        if (count != 4 || !is_integer(words[1]) || !is_number(words[2]) || !is_number(words[3]))
          $fatal(1, "%s:%0d: expected 'vco CODE VCTRL_V FREQ_HZ': %s", path, line_number, line);
        code = to_int(words[1]);
        if (code > CODES - 1) $fatal(1, "%s:%0d: code %0d is out of range", path, line_number, code);
        if (to_real(words[3]) <= 0.0) $fatal(1, "%s:%0d: frequency must be positive", path, line_number);
        add_point(code, to_real(words[2]), to_real(words[3]), line_number);
        continue;
      end

      index = find(words[0]);
      if (index < 0) $fatal(1, "%s:%0d: unknown name %s", path, line_number, words[0]);
      if (count != 2 || !is_number(words[1]))
        $fatal(1, "%s:%0d: expected '%s VALUE': %s", path, line_number, words[0], line);
      if (seen[index]) $fatal(1, "%s:%0d: %s is given twice", path, line_number, words[0]);
      values[index] = to_real(words[1]);
      seen[index] = 1;
    end
    $fclose(fd);

    // Require every name and a full table
    foreach (names[i])
      if (!seen[i] && (!vco_only || names[i] == "vco_start_delay_s" || names[i] == "pfd_timeout_t"))
        $fatal(1, "%s: %s is missing", path, names[i]);
    foreach (table_points[c])
      if (table_points[c] < 3)
        $fatal(1, "%s: code %0d has %0d vco points, at least 3 are needed", path, c, table_points[c]);

    ready = 1;
    check_values(vco_only);
  endtask

  // Interpolate the table linearly in vctrl, extrapolating from the end segments
  function automatic int segment(int code, real vctrl);
    int k;
    k = 0;
    while (k < table_points[code] - 2 && vctrl > table_vctrl[code][k+1]) k++;
    return k;
  endfunction

  function automatic real segment_slope(int code, int k);
    return (table_freq[code][k+1] - table_freq[code][k]) / (table_vctrl[code][k+1] - table_vctrl[code][k]);
  endfunction

  function automatic real frequency(int code, real vctrl);
    int k;
    k = segment(code, vctrl);
    return table_freq[code][k] + segment_slope(code, k) * (vctrl - table_vctrl[code][k]);
  endfunction

endpackage
