`timescale 1ns / 1ps

module caelum_model (
    input  logic clk,
    input  real  u,
    output logic bit_out,
    output real  y1,
    output real  y2,
    output logic ready
);

  localparam int MaxRows = 1024;

  // loop
  real fs_hz, fullscale_v, band_hz, a1, a2, g;

  // integrators and comparator
  real tau1_s, slew1_vps, tau2_s, slew2_vps, t_int_s;
  real comp_offset_v, comp_hysteresis_v;

  // noise
  real noise_inband_vrms, seed, sigma;
  logic [63:0] random_state;
  logic spare_ready;
  real spare;

  // ota transfer of each stage: output v, dc gain v/v, first and last rows the saturation
  real table_v[1:2][0:MaxRows-1];
  real table_gain[1:2][0:MaxRows-1];
  int rows[1:2];

  int d;

  function automatic real clip(input int stage, input real y);
    if (y < table_v[stage][0]) return table_v[stage][0];
    if (y > table_v[stage][rows[stage]-1]) return table_v[stage][rows[stage]-1];
    return y;
  endfunction

  function automatic real gain(input int stage, input real y);
    int k;
    real share;
    if (y <= table_v[stage][0]) return table_gain[stage][0];
    for (k = 1; k < rows[stage]; k++)
      if (y <= table_v[stage][k]) begin
        share = (y - table_v[stage][k-1]) / (table_v[stage][k] - table_v[stage][k-1]);
        return table_gain[stage][k-1] + share * (table_gain[stage][k] - table_gain[stage][k-1]);
      end
    return table_gain[stage][rows[stage]-1];
  endfunction

  // part of a step reached in t_int: slews while the linear rate would exceed the slew rate,
  // then settles exponentially
  function automatic real settle(input real step, input real tau, input real slew);
    real size, t_slew;
    size = step < 0 ? -step : step;
    if (size <= slew * tau) return step * (1.0 - $exp(-t_int_s / tau));
    t_slew = (size - slew * tau) / slew;
    if (t_slew >= t_int_s) size = slew * t_int_s;
    else size = size - slew * tau * $exp(-(t_int_s - t_slew) / tau);
    return step < 0 ? -size : size;
  endfunction

  // splitmix64 stream, then box-muller
  function automatic real uniform();
    logic [63:0] z;
    random_state = random_state + 64'h9e3779b97f4a7c15;
    z = random_state;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1;
    return radius * $cos(angle);
  endfunction

  // parameter file
  function automatic string before_comment(input string line);
    int k;
    for (k = 0; k < line.len(); k++)
      if (line[k] == "#") return line.substr(0, k - 1);
    return line;
  endfunction

  function automatic string folder_of(input string path);
    int k;
    for (k = path.len() - 1; k >= 0; k--)
      if (path[k] == "/") return path.substr(0, k);
    return "";
  endfunction

  // a relative table path is taken from the parameter file's folder
  function automatic string place(input string folder, input string path);
    if (path[0] == "/") return path;
    return {folder, path};
  endfunction

  function automatic real number(input string text, input string where);
    real value;
    string rest;
    if ($sscanf(text, "%f%s", value, rest) != 1)
      $fatal(1, "%s: '%s' is not a number", where, text);
    return value;
  endfunction

  task automatic load_table(input int stage, input string path);
    int file, line_number, count;
    string line, first, second, extra;
    real value, previous;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: cannot open transfer table", path);
    rows[stage] = 0;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      count = $sscanf(before_comment(line), "%s %s %s", first, second, extra);
      if (count <= 0) continue;
      if (count != 2) $fatal(1, "%s:%0d: expected output and gain", path, line_number);
      if (rows[stage] == MaxRows) $fatal(1, "%s: more than %0d rows", path, MaxRows);
      value = number(first, $sformatf("%s:%0d", path, line_number));
      if (rows[stage] > 0 && value <= previous)
        $fatal(1, "%s:%0d: outputs must rise", path, line_number);
      table_v[stage][rows[stage]] = value;
      table_gain[stage][rows[stage]] = number(second, $sformatf("%s:%0d", path, line_number));
      if (table_gain[stage][rows[stage]] <= 0)
        $fatal(1, "%s:%0d: gain must be positive", path, line_number);
      previous = value;
      rows[stage]++;
    end
    $fclose(file);
    if (rows[stage] < 2) $fatal(1, "%s: needs at least two rows", path);
  endtask

  task automatic load(input string path);
    string names[17] = '{"fs_hz", "fullscale_v", "band_hz", "a1", "a2", "g", "transfer1", "transfer2",
                         "tau1_s", "slew1_vps", "tau2_s", "slew2_vps", "t_int_s", "comp_offset_v",
                         "comp_hysteresis_v", "noise_inband_vrms", "seed"};
    bit found[17];
    string transfer1, transfer2;
    int file, line_number, count, k, key;
    string line, name, value, extra, where, folder;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: cannot open parameter file", path);
    folder = folder_of(path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      where = $sformatf("%s:%0d", path, line_number);
      count = $sscanf(before_comment(line), "%s %s %s", name, value, extra);
      if (count <= 0) continue;
      if (count != 2) $fatal(1, "%s: expected name and value", where);
      key = -1;
      for (k = 0; k < 17; k++) if (names[k] == name) key = k;
      if (key < 0) $fatal(1, "%s: unknown parameter %s", where, name);
      if (found[key]) $fatal(1, "%s: %s given twice", where, name);
      found[key] = 1;

      if (name == "fs_hz") fs_hz = number(value, where);
      else if (name == "fullscale_v") fullscale_v = number(value, where);
      else if (name == "band_hz") band_hz = number(value, where);
      else if (name == "a1") a1 = number(value, where);
      else if (name == "a2") a2 = number(value, where);
      else if (name == "g") g = number(value, where);
      else if (name == "transfer1") transfer1 = place(folder, value);
      else if (name == "transfer2") transfer2 = place(folder, value);
      else if (name == "tau1_s") tau1_s = number(value, where);
      else if (name == "slew1_vps") slew1_vps = number(value, where);
      else if (name == "tau2_s") tau2_s = number(value, where);
      else if (name == "slew2_vps") slew2_vps = number(value, where);
      else if (name == "t_int_s") t_int_s = number(value, where);
      else if (name == "comp_offset_v") comp_offset_v = number(value, where);
      else if (name == "comp_hysteresis_v") comp_hysteresis_v = number(value, where);
      else if (name == "noise_inband_vrms") noise_inband_vrms = number(value, where);
      else if (name == "seed") seed = number(value, where);
    end
    $fclose(file);
    for (k = 0; k < 17; k++) if (!found[k]) $fatal(1, "%s: no %s", path, names[k]);
    load_table(1, transfer1);
    load_table(2, transfer2);

    // ranges
    if (fs_hz <= 0 || band_hz <= 0 || 2 * band_hz > fs_hz) $fatal(1, "%s: needs 0 < 2 band_hz <= fs_hz", path);
    if (fullscale_v <= 0 || a1 <= 0 || a2 <= 0) $fatal(1, "%s: fullscale_v, a1 and a2 must be positive", path);
    if (tau1_s <= 0 || tau2_s <= 0 || slew1_vps <= 0 || slew2_vps <= 0 || t_int_s <= 0)
      $fatal(1, "%s: tau, slew and t_int must be positive", path);
    if (comp_hysteresis_v < 0 || noise_inband_vrms < 0) $fatal(1, "%s: hysteresis and noise must not be negative", path);
    if (seed < 0 || seed != $floor(seed) || seed > 2147483647.0) $fatal(1, "%s: seed must be a whole number below 2^31", path);
    for (k = 1; k <= 2; k++)
      if (table_v[k][0] > 0 || table_v[k][rows[k]-1] < 0)
        $fatal(1, "transfer%0d: the saturation must enclose 0 V", k);
  endtask

  initial begin
    string path;
    ready = 0;
    bit_out = 0;
    y1 = 0;
    y2 = 0;
    d = -1;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params= file");
    load(path);

    // white input-referred noise: per-sample sigma is the in-band rms times sqrt(osr), so that its
    // rms up to band_hz equals noise_inband_vrms
    sigma = noise_inband_vrms * $sqrt(fs_hz / (2.0 * band_hz));
    random_state = 64'($rtoi(seed));
    spare_ready = 0;
    ready = 1;
  end

  // one cycle: d[n] from y2[n], then y1[n+1] and y2[n+1]
  always @(posedge clk) begin
    real x, leak1, leak2, step1, step2;
    if (!ready) $fatal(1, "clock before the parameters are loaded");

    // comparator: trips at offset +- hysteresis/2, away from the last decision
    d = y2 > comp_offset_v - d * comp_hysteresis_v / 2 ? 1 : -1;

    x = u + sigma * normal();

    // finite gain: pole error at the present output
    leak1 = (a1 + (g < 0 ? -g : g)) / gain(1, y1);
    leak2 = a2 / gain(2, y2);

    step1 = a1 * (x - d * fullscale_v) - g * y2 - leak1 * y1;
    step2 = a2 * (y1 - d * fullscale_v) - leak2 * y2;

    bit_out <= d > 0;
    y1 <= clip(1, y1 + settle(step1, tau1_s, slew1_vps));
    y2 <= clip(2, y2 + settle(step2, tau2_s, slew2_vps));
  end

endmodule
