`timescale 1ns/1ps

package analog_pkg;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real KELVIN    = 273.15;

  // array sides
  localparam int P = 0;
  localparam int N = 1;

  // parameters, SI units
  real vref;
  real vdd;
  real temp_c;

  real c_bit     [0:1][0:11];
  real c_half    [0:1];
  real c_quarter [0:1];
  real c_term    [0:1];
  real c_bridge  [0:1];
  real c_lsb_par [0:1];
  real c_top_par [0:1];

  real track [0:3];

  // settling residue, ln of the share of the step from the previous sample left at the hold,
  // at rising input voltages
  localparam int SETTLE_POINTS = 5;
  real settle_v  [0:SETTLE_POINTS-1];
  real settle_ln [0:SETTLE_POINTS-1];

  real cmp_offset_v;
  real cmp_slope_v;
  real cmp_unit_pos;
  real cmp_unit_neg;
  // temperature at which the law was measured
  real cmp_trim_temp_c;
  real cmp_noise_v;

  // measured offsets less the law at the five trim codes from cmp_near_code up
  localparam int NEAR_CODES = 5;
  int  cmp_near_code;
  real cmp_near_residual [0:NEAR_CODES-1];

  // hold leakage into each top plate, siemens from the side's input; a negative value is a
  // plate that leaks away from its input
  real hold_leak [0:1];

  bit  loaded   = 1'b0;
  bit  noise_on = 1'b1;

  localparam int PARAM_COUNT = 67;

  function automatic string chomp(input string line);
    int last = line.len() - 1;
    while (last >= 0 && (line[last] == 8'h0a || line[last] == 8'h0d))
      last--;
    return line.substr(0, last);
  endfunction

  // text fields
  // $sscanf is kept to single fields that are known to hold a number, because simulators disagree
  // on its count when a line ends before the format does
  function automatic bit is_space(input byte character);
    return character == " " || character == "\t" || character == 8'h0a || character == 8'h0d;
  endfunction

  // the index-th whitespace-separated word of a line, empty past the last
  function automatic string word(input string line, input int index);
    int first = 0;
    int last;
    for (int count = 0; ; count++) begin
      while (first < line.len() && is_space(line[first]))
        first++;
      if (first >= line.len())
        return "";
      last = first;
      while (last + 1 < line.len() && !is_space(line[last + 1]))
        last++;
      if (count == index)
        return line.substr(first, last);
      first = last + 1;
    end
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // [+-]digits[.digits][e[+-]digits], at least one digit before the exponent
  function automatic bit is_real(input string text);
    int place = 0;
    int digits = 0;
    if (place < text.len() && (text[place] == "+" || text[place] == "-"))
      place++;
    while (place < text.len() && is_digit(text[place])) begin
      place++;
      digits++;
    end
    if (place < text.len() && text[place] == ".") begin
      place++;
      while (place < text.len() && is_digit(text[place])) begin
        place++;
        digits++;
      end
    end
    if (digits == 0)
      return 1'b0;
    if (place < text.len() && (text[place] == "e" || text[place] == "E")) begin
      place++;
      if (place < text.len() && (text[place] == "+" || text[place] == "-"))
        place++;
      if (!(place < text.len() && is_digit(text[place])))
        return 1'b0;
      while (place < text.len() && is_digit(text[place]))
        place++;
    end
    return place == text.len();
  endfunction

  function automatic bit is_integer(input string text);
    int place = (text.len() > 0 && (text[0] == "+" || text[0] == "-")) ? 1 : 0;
    if (place >= text.len())
      return 1'b0;
    for (; place < text.len(); place++)
      if (!is_digit(text[place]))
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic void stop(input string message);
    $display("model: %s", message);
    $fatal(1, "model: stopped");
  endfunction

  // parameter names in file order, sides p then n
  function automatic string param_name(input int index);
    string sides [0:1] = '{"p", "n"};
    string lsb_names [0:5] = '{"bh", "bq", "bt", "bridge", "lsb_par", "top_par"};
    string cmp_names [0:5] = '{"cmp_offset_v", "cmp_slope_v", "cmp_unit_pos", "cmp_unit_neg",
                               "cmp_trim_temp_c", "cmp_noise_v"};
    int    side_index;
    int    item;

    if (index == 0) return "vref";
    if (index == 1) return "vdd";
    if (index == 2) return "temp_c";
    if (index < 39) begin
      side_index = (index - 3) / 18;
      item = (index - 3) % 18;
      if (item < 12)
        return $sformatf("c_%s_b%0d", sides[side_index], 11 - item);
      return $sformatf("c_%s_%s", sides[side_index], lsb_names[item - 12]);
    end
    if (index < 43) return $sformatf("track_%0d", index - 39);
    if (index < 48) return $sformatf("settle_v_%0d", index - 43);
    if (index < 53) return $sformatf("settle_ln_%0d", index - 48);
    if (index < 59) return cmp_names[index - 53];
    if (index == 59) return "cmp_near_code";
    if (index < 65) return $sformatf("cmp_near_residual_%0d", index - 60);
    return $sformatf("hold_leak_%s", sides[index - 65]);
  endfunction

  function automatic int param_index(input string name);
    for (int index = 0; index < PARAM_COUNT; index++)
      if (param_name(index) == name)
        return index;
    return -1;
  endfunction

  function automatic void load_params(input string path);
    real    values [0:PARAM_COUNT-1];
    bit     seen [0:PARAM_COUNT-1];
    int     handle;
    int     line_number = 0;
    int     index;
    string  line;
    string  name;
    real    value;

    foreach (seen[index]) seen[index] = 1'b0;

    handle = $fopen(path, "r");
    if (handle == 0)
      stop($sformatf("cannot open parameter file %s", path));

    while ($fgets(line, handle) > 0) begin
      line_number++;
      name = word(line, 0);
      if (name.len() == 0 || name[0] == "#")
        continue;
      if (!is_real(word(line, 1)) || $sscanf(word(line, 1), "%f", value) != 1 || word(line, 2) != "")
        stop($sformatf("%s:%0d: expected 'name value', read '%s'", path, line_number, chomp(line)));
      index = param_index(name);
      if (index < 0)
        stop($sformatf("%s:%0d: unknown parameter %s", path, line_number, name));
      if (seen[index])
        stop($sformatf("%s:%0d: %s given twice", path, line_number, name));
      values[index] = value;
      seen[index] = 1'b1;
    end
    $fclose(handle);

    foreach (seen[index])
      if (!seen[index])
        stop($sformatf("%s: parameter %s is missing", path, param_name(index)));

    vref   = values[0];
    vdd    = values[1];
    temp_c = values[2];
    for (int side = P; side <= N; side++) begin
      int base = 3 + 18 * side;
      for (int item = 0; item < 12; item++)
        c_bit[side][11 - item] = values[base + item];
      c_half[side]    = values[base + 12];
      c_quarter[side] = values[base + 13];
      c_term[side]    = values[base + 14];
      c_bridge[side]  = values[base + 15];
      c_lsb_par[side] = values[base + 16];
      c_top_par[side] = values[base + 17];
    end
    for (int order = 0; order < 4; order++)
      track[order] = values[39 + order];
    for (int point = 0; point < SETTLE_POINTS; point++) begin
      settle_v[point]  = values[43 + point];
      settle_ln[point] = values[48 + point];
    end
    cmp_offset_v    = values[53];
    cmp_slope_v     = values[54];
    cmp_unit_pos    = values[55];
    cmp_unit_neg    = values[56];
    cmp_trim_temp_c = values[57];
    cmp_noise_v     = values[58];
    cmp_near_code   = int'(values[59]);
    for (int point = 0; point < NEAR_CODES; point++)
      cmp_near_residual[point] = values[60 + point];
    hold_leak[P] = values[65];
    hold_leak[N] = values[66];

    if (real'(cmp_near_code) != values[59] || cmp_near_code < -31 || cmp_near_code > 31 - NEAR_CODES + 1)
      stop($sformatf("%s: cmp_near_code must be an integer from -31 to %0d", path, 31 - NEAR_CODES + 1));

    for (int point = 1; point < SETTLE_POINTS; point++)
      if (!(settle_v[point] > settle_v[point - 1]))
        stop($sformatf("%s: settle_v_%0d does not rise", path, point));
    for (int point = 0; point < SETTLE_POINTS; point++)
      if (!(settle_ln[point] <= 0.0))
        stop($sformatf("%s: settle_ln_%0d must not be positive", path, point));

    for (int index = 3; index < 39; index++)
      if (!(values[index] >= 0.0))
        stop($sformatf("%s: %s must not be negative", path, param_name(index)));

    loaded = 1'b1;
  endfunction

  // capacitance on a side's top node with its lsb node held: the msb bits, the bridge and the
  // node's parasitics
  function automatic real top_node_capacitance(input int side);
    real total = c_bridge[side] + c_top_par[side];
    for (int k = 4; k < 12; k++)
      total += c_bit[side][k];
    return total;
  endfunction

  // noise source: L'Ecuyer's MRG32k3a, exact in double precision, and Box-Muller
  // the 64-bit seed is spread over the six state words by splitmix64, once
  localparam real M1 = 4294967087.0;
  localparam real M2 = 4294944443.0;

  real s10 = 12345.0, s11 = 12345.0, s12 = 12345.0;
  real s20 = 12345.0, s21 = 12345.0, s22 = 12345.0;
  bit  spare_valid = 1'b0;
  real spare;

  bit [63:0] seed_state;

  function automatic real seed_word(input real modulus);
    bit [63:0] z;
    seed_state += 64'h9e3779b97f4a7c15;
    z = seed_state;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    z = z ^ (z >> 31);
    return real'(z[31:0]) - modulus * $floor(real'(z[31:0]) / modulus);
  endfunction

  function automatic void seed_noise(input bit [63:0] seed);
    seed_state = seed;
    s10 = seed_word(M1);
    s11 = seed_word(M1);
    s12 = seed_word(M1);
    s20 = seed_word(M2);
    s21 = seed_word(M2);
    s22 = seed_word(M2);
    // each component needs a non-zero state
    if (s10 == 0.0 && s11 == 0.0 && s12 == 0.0)
      s10 = 1.0;
    if (s20 == 0.0 && s21 == 0.0 && s22 == 0.0)
      s20 = 1.0;
    spare_valid = 1'b0;
  endfunction

  // uniform in (0, 1)
  function automatic real uniform();
    real p1;
    real p2;

    p1 = 1403580.0 * s11 - 810728.0 * s10;
    p1 -= M1 * $floor(p1 / M1);
    s10 = s11;
    s11 = s12;
    s12 = p1;

    p2 = 527612.0 * s22 - 1370589.0 * s20;
    p2 -= M2 * $floor(p2 / M2);
    s20 = s21;
    s21 = s22;
    s22 = p2;

    return (p1 > p2 ? p1 - p2 : p1 - p2 + M1) / (M1 + 1.0);
  endfunction

  function automatic real gaussian();
    real radius;
    real angle;
    if (spare_valid) begin
      spare_valid = 1'b0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * 3.14159265358979323846 * uniform();
    spare = radius * $sin(angle);
    spare_valid = 1'b1;
    return radius * $cos(angle);
  endfunction

endpackage
