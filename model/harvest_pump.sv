// Real-number model of the regulated Dickson pump, equations (2) to (6) of Tokuda and Tanzawa.
`timescale 1ns / 1fs

module harvest_pump (
  input  real  vout,
  input  logic run,
  output real  iout,
  output real  iin
);

  localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;  // V/K
  localparam int  COUNT = 13;

  // PARAMETERS
  int  stages;
  real c_stage, freq, vin, swing, conduction, i_s, slope_n, temp_c;
  real alpha_t, alpha_b, i_cmp, i_clock;

  // DERIVED
  real nvt, vth_eff, v_max, r_pmp, i_pump;
  bit  ready = 1'b0;

  // PARAMETER NAMES
  function automatic string param_name(input int index);
    case (index)
      0:       return "stages";
      1:       return "c_stage";
      2:       return "freq";
      3:       return "vin";
      4:       return "swing";
      5:       return "conduction";
      6:       return "i_s";
      7:       return "slope_n";
      8:       return "temp_c";
      9:       return "alpha_t";
      10:      return "alpha_b";
      11:      return "i_cmp";
      default: return "i_clock";
    endcase
  endfunction

  function automatic int param_index(input string name);
    for (int index = 0; index < COUNT; index++)
      if (name == param_name(index)) return index;
    return -1;
  endfunction

  // TEXT
  function automatic bit is_space(input byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic string trim(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic int find(input string text, input byte character);
    for (int position = 0; position < text.len(); position++)
      if (text[position] == character) return position;
    return -1;
  endfunction

  // $sscanf takes a leading number and drops the rest, so the whole text is
  // checked against the decimal form first. Overflow to inf fails the last test.
  function automatic bit is_number(input string text);
    int  position, mantissa, exponent;
    real value;
    position = 0;
    mantissa = 0;
    exponent = 0;
    if (text.len() == 0) return 1'b0;
    if (text[0] == "+" || text[0] == "-") position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      mantissa++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        mantissa++;
      end
    end
    if (mantissa == 0) return 1'b0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        exponent++;
      end
      if (exponent == 0) return 1'b0;
    end
    if (position != text.len()) return 1'b0;
    if ($sscanf(text, "%f", value) != 1) return 1'b0;
    return value - value == 0.0;
  endfunction

  function automatic real to_real(input string text);
    real value;
    value = 0.0;
    void'($sscanf(text, "%f", value));
    return value;
  endfunction

  // LOADING
  task automatic load(input string path);
    int    file, number, split;
    string line, name, text;
    real   values [COUNT];
    bit    seen [COUNT];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "harvest_pump: cannot open parameter file %s", path);
    for (int index = 0; index < COUNT; index++) seen[index] = 1'b0;

    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      split = find(line, "#");
      if (split == 0) line = "";
      else if (split > 0) line = line.substr(0, split - 1);
      line = trim(line);
      if (line.len() == 0) continue;

      split = find(line, "=");
      if (split < 0) $fatal(1, "harvest_pump: %s:%0d: expected 'name = value', got '%s'", path, number, line);
      name = "";
      text = "";
      if (split > 0) name = trim(line.substr(0, split - 1));
      if (split < line.len() - 1) text = trim(line.substr(split + 1, line.len() - 1));
      if (param_index(name) < 0)
        $fatal(1, "harvest_pump: %s:%0d: unknown parameter '%s'", path, number, name);
      if (seen[param_index(name)])
        $fatal(1, "harvest_pump: %s:%0d: parameter %s is given twice", path, number, name);
      if (!is_number(text))
        $fatal(1, "harvest_pump: %s:%0d: parameter %s is not a finite number: '%s'", path, number, name, text);
      values[param_index(name)] = to_real(text);
      seen[param_index(name)] = 1'b1;
    end
    $fclose(file);

    // RANGE CHECKS
    for (int index = 0; index < COUNT; index++) begin
      name = param_name(index);
      if (!seen[index])
        $fatal(1, "harvest_pump: %s: parameter %s is missing", path, name);
      if (name == "alpha_t" || name == "alpha_b" || name == "i_cmp" || name == "i_clock") begin
        if (values[index] < 0.0)
          $fatal(1, "harvest_pump: %s: parameter %s must not be negative: %g", path, name, values[index]);
      end else if (name == "temp_c") begin
        if (values[index] <= -273.15)
          $fatal(1, "harvest_pump: %s: parameter %s must be above -273.15 C: %g", path, name, values[index]);
      end else if (values[index] <= 0.0) begin
        $fatal(1, "harvest_pump: %s: parameter %s must be positive: %g", path, name, values[index]);
      end
    end
    if (values[param_index("stages")] != $floor(values[param_index("stages")])
        || values[param_index("stages")] > 1000.0)
      $fatal(1, "harvest_pump: %s: parameter stages must be a whole number up to 1000: %g", path,
             values[param_index("stages")]);
    if (values[param_index("conduction")] > 1.0)
      $fatal(1, "harvest_pump: %s: parameter conduction must not exceed 1: %g", path,
             values[param_index("conduction")]);

    stages     = $rtoi(values[param_index("stages")]);
    c_stage    = values[param_index("c_stage")];
    freq       = values[param_index("freq")];
    vin        = values[param_index("vin")];
    swing      = values[param_index("swing")];
    conduction = values[param_index("conduction")];
    i_s        = values[param_index("i_s")];
    slope_n    = values[param_index("slope_n")];
    temp_c     = values[param_index("temp_c")];
    alpha_t    = values[param_index("alpha_t")];
    alpha_b    = values[param_index("alpha_b")];
    i_cmp      = values[param_index("i_cmp")];
    i_clock    = values[param_index("i_clock")];
  endtask

  // EQUATIONS (3) TO (5)
  // As in "Toward a Minimum-Operating-Voltage Design of DC-DC Charge Pump Circuits
  // for Energy Harvesting", section II, with n V_T for V_T and the plate swing for
  // V_DD except at the first diode, which takes vin. The conduction fraction
  // shortens the time a diode has to pass its charge, so f/D enters the drive term
  // only. The reverse leakage flows for the whole half period and keeps f.
  initial begin
    string path;
    if (!$value$plusargs("params=%s", path) || path.len() == 0)
      $fatal(1, "harvest_pump: plusarg +params=FILE is missing");
    load(path);

    nvt = slope_n * BOLTZMANN_OVER_Q * (temp_c + 273.15);
    vth_eff = nvt * $ln($pow(4.0, 1.0 / (stages + 1)) * (1 + alpha_t) * (freq / conduction) * c_stage * nvt / i_s)
              + i_s / (2 * freq * c_stage * (1 + alpha_t));
    v_max = vin + stages * swing / (1 + alpha_t) - (stages + 1) * vth_eff;
    r_pmp = stages / ((1 + alpha_t) * c_stage * freq);
    ready = 1'b1;
  end

  // EQUATIONS (2) AND (6)
  always @* begin
    if (!ready) begin
      i_pump = 0.0;
      iout = 0.0;
      iin = 0.0;
    end else begin
      i_pump = run === 1'b1 && v_max > vout ? (v_max - vout) / r_pmp : 0.0;
      iout = i_pump - i_cmp;
      iin = (stages / (1 + alpha_t) + 1) * i_pump + stages * i_s / 2;
      if (run === 1'b1)
        iin += (alpha_t / (1 + alpha_t) + alpha_b) * freq * stages * c_stage * swing + i_clock;
    end
  end

endmodule
