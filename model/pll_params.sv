`timescale 1ns / 1fs
// Model parameters
package pll_params;

  localparam int MAX_TEMPS = 3;
  localparam int MAX_POINTS = 7;
  localparam int BANDS = 8;
  localparam int KV_CODES = 4;
  localparam int ICP_CODES = 8;

  // Supply and the temperature of the characterisation
  real vdda = 1.8;
  real temp_corner = 27.0;

  // Delays of nocg after a rising edge of ref_clk
  real t_rst_rise = 0.1e-9;
  real t_rst_fall = 0.7e-9;
  real t_ref_pfd = 2.0e-9;

  // Detector reset, from the later rising output to both falling
  real t_pfd_reset = 0.4e-9;

  // Pump source and sink current of each icp code, leakage into vctrl and vint
  real i_up [0:ICP_CODES-1];
  real i_dn [0:ICP_CODES-1];
  real leak_vctrl = 0.0;
  real leak_vint = 0.0;

  // Filter and integrating capacitor
  real c_prop = 1.45e-12;
  real c_par = 0.9e-12;
  real c_int = 36.0e-12;
  real c_int_seg = 12.0e-12;
  real vctrl_min = 0.0;
  real vctrl_max = 1.8;
  real vctrl_start = 0.0;
  real vint_start = 0.0;

  // C_par as a held pump pulse sees it, which the filter uses. The small-signal run reads
  // about 0.1 pF less (c_par), because the amplifier's input pair follows vctrl at 100 kHz
  // but lags a pulse by a few nanoseconds.
  real c_par_hold = 0.9e-12;

  // Ladder taps as fractions of vdda, and the resistance seen from vctrl and vint together
  real tap_low = 7.0 / 18.0;
  real tap_mid = 9.0 / 18.0;
  real tap_high = 11.0 / 18.0;
  real r_vset = 2.5e3;

  // Oscillator frequency at kv = 2 on a grid of temperature, band and vctrl, and the ratio
  // of each kv code to kv = 2 on the same vctrl points
  real vco_scale = 1.0;
  int vco_temps = 3;
  int vco_points = 5;
  real vco_temp [0:MAX_TEMPS-1];
  real vco_vctrl [0:MAX_POINTS-1];
  real vco_freq [0:MAX_TEMPS-1][0:BANDS-1][0:MAX_POINTS-1];
  real kv_ratio [0:KV_CODES-1][0:MAX_POINTS-1];

  // kv codes whose ratios were measured, one bit a code
  int kv_codes = (1 << KV_CODES) - 1;

  // Set to 0 to stop clk_vco and clk_out edges from the oscillator, for long runs
  int vco_edges = 1;

  // Oscillator cycles for which fb_clk is low before each rising edge
  int div_low_cycles = 3;

  bit loaded = 0;

  // Set the design point, with I_u = 2.86 uA, bands 9% apart, 0.57/V of gain at 0.90 V and
  // 6% of drift from -40 to 125 C
  task automatic set_defaults();
    for (int code = 0; code < ICP_CODES; code++) begin
      i_up[code] = (4 + code) * 2.86e-6;
      i_dn[code] = (4 + code) * 2.86e-6;
    end
    vco_temps = 3;
    vco_temp[0] = -40.0;
    vco_temp[1] = 27.0;
    vco_temp[2] = 125.0;
    vco_points = 5;
    for (int point = 0; point < vco_points; point++)
      vco_vctrl[point] = 0.6 + 0.15 * point;
    for (int temp = 0; temp < vco_temps; temp++)
      for (int band = 0; band < BANDS; band++)
        for (int point = 0; point < vco_points; point++)
          vco_freq[temp][band][point] = 540.0e6 * (1.09 ** band)
              * (1.0 + 0.57 * (vco_vctrl[point] - 0.9))
              * (1.0 - 0.06 * (vco_temp[temp] - 27.0) / 165.0);
    for (int code = 0; code < KV_CODES; code++)
      for (int point = 0; point < MAX_POINTS; point++)
        kv_ratio[code][point] = 1.0;
  endtask

  // Split a name such as vco_freq[1][3][4] into its base and count indices
  task automatic indexed(input string name, input string base, input int count, output bit match,
                         output int first, output int second, output int third);
    string rest, rebuilt;
    int found;
    match = 0;
    first = 0;
    second = 0;
    third = 0;
    if (name.len() <= base.len() || name.substr(0, base.len() - 1) != base) return;
    rest = name.substr(base.len(), name.len() - 1);
    case (count)
      1: found = $sscanf(rest, "[%d]", first);
      2: found = $sscanf(rest, "[%d][%d]", first, second);
      default: found = $sscanf(rest, "[%d][%d][%d]", first, second, third);
    endcase
    if (found != count) return;
    case (count)
      1: rebuilt = $sformatf("[%0d]", first);
      2: rebuilt = $sformatf("[%0d][%0d]", first, second);
      default: rebuilt = $sformatf("[%0d][%0d][%0d]", first, second, third);
    endcase
    match = rebuilt == rest;
  endtask

  function automatic bit in_range(int value, int limit);
    return value >= 0 && value < limit;
  endfunction

  // Store one named value, clearing ok for an unknown name or an index out of range
  task automatic store(input string name, input real value, output bit ok);
    bit match;
    int first, second, third;
    ok = 1;
    if (name == "vdda") vdda = value;
    else if (name == "temp_corner") temp_corner = value;
    else if (name == "t_rst_rise") t_rst_rise = value;
    else if (name == "t_rst_fall") t_rst_fall = value;
    else if (name == "t_ref_pfd") t_ref_pfd = value;
    else if (name == "t_pfd_reset") t_pfd_reset = value;
    else if (name == "leak_vctrl") leak_vctrl = value;
    else if (name == "leak_vint") leak_vint = value;
    else if (name == "c_prop") c_prop = value;
    else if (name == "c_par") c_par = value;
    else if (name == "c_par_hold") c_par_hold = value;
    else if (name == "c_int") c_int = value;
    else if (name == "c_int_seg") c_int_seg = value;
    else if (name == "vctrl_min") vctrl_min = value;
    else if (name == "vctrl_max") vctrl_max = value;
    else if (name == "vctrl_start") vctrl_start = value;
    else if (name == "vint_start") vint_start = value;
    else if (name == "tap_low") tap_low = value;
    else if (name == "tap_mid") tap_mid = value;
    else if (name == "tap_high") tap_high = value;
    else if (name == "r_vset") r_vset = value;
    else if (name == "vco_scale") vco_scale = value;
    else if (name == "vco_temps") begin
      ok = value >= 1 && value <= MAX_TEMPS && value == $floor(value);
      if (ok) vco_temps = int'(value);
    end else if (name == "vco_points") begin
      ok = value >= 2 && value <= MAX_POINTS && value == $floor(value);
      if (ok) vco_points = int'(value);
    end else if (name == "kv_codes") begin
      ok = value >= 1 && value < (1 << KV_CODES) && value == $floor(value);
      if (ok) kv_codes = int'(value);
    end else if (name == "vco_edges") vco_edges = int'(value);
    else if (name == "div_low_cycles") div_low_cycles = int'(value);
    else begin
      ok = 0;
      indexed(name, "i_up", 1, match, first, second, third);
      if (match && in_range(first, ICP_CODES)) begin
        i_up[first] = value;
        ok = 1;
      end
      indexed(name, "i_dn", 1, match, first, second, third);
      if (match && in_range(first, ICP_CODES)) begin
        i_dn[first] = value;
        ok = 1;
      end
      indexed(name, "vco_temp", 1, match, first, second, third);
      if (match && in_range(first, MAX_TEMPS)) begin
        vco_temp[first] = value;
        ok = 1;
      end
      indexed(name, "vco_vctrl", 1, match, first, second, third);
      if (match && in_range(first, MAX_POINTS)) begin
        vco_vctrl[first] = value;
        ok = 1;
      end
      indexed(name, "kv_ratio", 2, match, first, second, third);
      if (match && in_range(first, KV_CODES) && in_range(second, MAX_POINTS)) begin
        kv_ratio[first][second] = value;
        ok = 1;
      end
      indexed(name, "vco_freq", 3, match, first, second, third);
      if (match && in_range(first, MAX_TEMPS) && in_range(second, BANDS)
          && in_range(third, MAX_POINTS)) begin
        vco_freq[first][second][third] = value;
        ok = 1;
      end
    end
  endtask

  // Split a line into words, dropping a comment from # on. Icarus does not leave a loop on
  // break here, so the loops in this package end on flags.
  task automatic words(input string line, output int count, output string first,
                       output string second);
    string word;
    bit done;
    count = 0;
    first = "";
    second = "";
    word = "";
    done = 0;
    for (int position = 0; position <= line.len() && !done; position++) begin
      byte character;
      character = position < line.len() ? line[position] : 8'h20;
      if (character == 8'h23) character = 8'h00;
      if (character == 8'h20 || character == 8'h09 || character == 8'h0a || character == 8'h0d
          || character == 8'h00) begin
        if (word.len() > 0) begin
          if (count == 0) first = word;
          else if (count == 1) second = word;
          count++;
          word = "";
        end
        if (character == 8'h00) done = 1;
      end else word = {word, string'(character)};
    end
  endtask

  // A number in plain or exponent form, with nothing after it
  function automatic bit number_text(string text);
    bit ok;
    byte character;
    ok = text.len() > 0;
    for (int position = 0; position < text.len(); position++) begin
      character = text[position];
      if (!((character >= 8'h30 && character <= 8'h39) || character == 8'h2e
            || character == 8'h65 || character == 8'h45 || character == 8'h2b
            || character == 8'h2d)) ok = 0;
    end
    return ok;
  endfunction

  // Check that the tables can be interpolated
  function automatic bit tables_sound();
    bit ok;
    ok = c_prop > 0.0 && c_par >= 0.0 && c_par_hold >= 0.0 && c_int > 0.0 && c_int_seg >= 0.0
        && r_vset > 0.0 && vctrl_max > vctrl_min && vco_scale > 0.0;
    for (int point = 1; point < vco_points; point++)
      if (vco_vctrl[point] <= vco_vctrl[point - 1]) ok = 0;
    for (int temp = 1; temp < vco_temps; temp++)
      if (vco_temp[temp] <= vco_temp[temp - 1]) ok = 0;
    for (int temp = 0; temp < vco_temps; temp++)
      for (int band = 0; band < BANDS; band++)
        for (int point = 0; point < vco_points; point++)
          if (!(vco_freq[temp][band][point] > 0.0)) ok = 0;
    return ok;
  endfunction

  // Load the defaults, then the file given by +pll_params=FILE, once
  task automatic load_params();
    string path, line, name, text;
    int file, number, count;
    real value;
    bit ok;
    if (loaded) return;
    set_defaults();
    if ($value$plusargs("pll_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "pll_params: cannot open %s", path);
      number = 0;
      while (!$feof(file)) begin
        line = "";
        if ($fgets(line, file) == 0) line = "";
        number++;
        words(line, count, name, text);
        if (count == 0) continue;
        ok = count == 2 && number_text(text) && $sscanf(text, "%f", value) == 1;
        if (!ok) $fatal(1, "pll_params: %s line %0d is not a name and a number: %s", path, number, line);
        store(name, value, ok);
        if (!ok) $fatal(1, "pll_params: %s line %0d: unknown parameter or index %s", path, number, name);
      end
      $fclose(file);
    end
    if (!tables_sound()) $fatal(1, "pll_params: the parameters do not form a usable model");
    loaded = 1;
  endtask

endpackage
