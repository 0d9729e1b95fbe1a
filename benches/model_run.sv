// Conversions of the sequencer and the real-number model on a list of inputs.
`timescale 1ns / 1ps

module model_run;

  localparam int READY_CLOCKS = 40;    // longest wait for one conversion

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic hi, lo, zc_done;
  logic sample, arm, win, en, ma, mb, ready, ovr;
  logic a_out, a_p1, a_n1, a_p2, a_n2, b_out, b_p1, b_n1, b_p2, b_n2;
  logic [9:0] code;
  real  vin = 0.0;

  spazc_seq   sequencer (.*);
  spazc_model model (.*);

  always #31.25 clk = ~clk;

  // FILE LINES
  function string uncommented(input string line);
    int k;
    for (k = 0; k < line.len(); k++)
      if (line[k] == "#") return line.substr(0, k - 1);
    return line;
  endfunction

  // PARAMETERS
  string names[$] = '{"gain_ab", "gain_ba", "vr", "threshold_hi", "threshold_lo", "strobe_shift",
                      "sample_offset", "sample_cap", "temperature", "detector_noise", "out_high", "out_low", "seed"};
  real   values[$];
  logic  given[$];

  function int name_index(input string name);
    foreach (names[k])
      if (names[k] == name) return k;
    return -1;
  endfunction

  function real value_of(input string name);
    return values[name_index(name)];
  endfunction

  // Error tables: error_ab and error_ba for d = 0, with _up and _down for d = +1 and -1
  function automatic int table_index(input string name);
    if (name == "error_ab_down") return 0;
    if (name == "error_ab")      return 1;
    if (name == "error_ab_up")   return 2;
    if (name == "error_ba_down") return 3;
    if (name == "error_ba")      return 4;
    if (name == "error_ba_up")   return 5;
    return -1;
  endfunction

  task automatic add_row(input string file, input int number, input string name, input real level,
                         input real error);
    int wanted, row, count;
    wanted = table_index(name);
    count  = model.error_table.size();
    for (row = 0; row < count; row++)
      if (model.error_table[row] == wanted && level <= model.error_level[row])
        $fatal(1, "model_run: %s line %0d: %s levels must rise", file, number, name);
    model.error_table.push_back(wanted);
    model.error_level.push_back(level);
    model.error_value.push_back(error);
  endtask

  function automatic int table_rows(input int wanted);
    int rows, row, count;
    rows  = 0;
    count = model.error_table.size();
    for (row = 0; row < count; row++)
      if (model.error_table[row] == wanted) rows++;
    return rows;
  endfunction

  task automatic read_parameters(input string file);
    int    fd, number, fields, index;
    string line, name, rest;
    real   first, second;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model_run: cannot open parameter file %s", file);
    foreach (names[k]) begin
      values.push_back(0.0);
      given.push_back(1'b0);
    end

    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      line = uncommented(line);
      if ($sscanf(line, "%s", name) <= 0) continue;
      if (table_index(name) >= 0) begin
        fields = $sscanf(line, "%s %f %f %s", name, first, second, rest);
        if (fields != 3)
          $fatal(1, "model_run: %s line %0d: expected %s LEVEL ERROR", file, number, name);
        add_row(file, number, name, first, second);
      end else begin
        index = name_index(name);
        if (index < 0) $fatal(1, "model_run: %s line %0d: unknown parameter %s", file, number, name);
        fields = $sscanf(line, "%s %f %s", name, first, rest);
        if (fields != 2) $fatal(1, "model_run: %s line %0d: expected %s VALUE", file, number, name);
        if (given[index]) $fatal(1, "model_run: %s line %0d: %s given twice", file, number, name);
        values[index] = first;
        given[index]  = 1'b1;
      end
    end
    $fclose(fd);

    // Checks
    foreach (names[k])
      if (!given[k]) $fatal(1, "model_run: %s gives no %s", file, names[k]);
    if (table_rows(1) < 2 || table_rows(4) < 2)
      $fatal(1, "model_run: %s needs two rows or more of error_ab and of error_ba", file);
    if (value_of("gain_ab") <= 1.0 || value_of("gain_ba") <= 1.0 || value_of("vr") <= 0.0)
      $fatal(1, "model_run: %s needs gains above 1 and a positive vr", file);
    if (value_of("threshold_lo") >= value_of("threshold_hi") || value_of("out_low") >= value_of("out_high"))
      $fatal(1, "model_run: %s has a low threshold or limit above the high one", file);
    if (value_of("sample_cap") < 0.0 || value_of("detector_noise") < 0.0 || value_of("temperature") < -273.15)
      $fatal(1, "model_run: %s has a negative capacitance, noise or absolute temperature", file);
    if (value_of("seed") != $floor(value_of("seed")) || value_of("seed") < -2147483648.0
        || value_of("seed") > 2147483647.0)
      $fatal(1, "model_run: %s has a seed that is not a 32-bit integer", file);

    model.gain_ab        = value_of("gain_ab");
    model.gain_ba        = value_of("gain_ba");
    model.vr             = value_of("vr");
    model.threshold_hi   = value_of("threshold_hi");
    model.threshold_lo   = value_of("threshold_lo");
    model.strobe_shift   = value_of("strobe_shift");
    model.sample_offset  = value_of("sample_offset");
    model.sample_cap     = value_of("sample_cap");
    model.temperature    = value_of("temperature");
    model.detector_noise = value_of("detector_noise");
    model.out_high       = value_of("out_high");
    model.out_low        = value_of("out_low");
    model.seed           = $rtoi(value_of("seed"));
  endtask

  // INPUTS
  real inputs[$];

  task automatic read_inputs(input string file);
    int    fd, number;
    string line, rest;
    real   value;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model_run: cannot open input file %s", file);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      line = uncommented(line);
      if ($sscanf(line, "%s", rest) <= 0) continue;
      if ($sscanf(line, "%f %s", value, rest) != 1)
        $fatal(1, "model_run: %s line %0d: expected one input in V", file, number);
      inputs.push_back(value);
    end
    $fclose(fd);
    if (inputs.size() == 0) $fatal(1, "model_run: %s holds no inputs", file);
  endtask

  // READY WATCHDOG
  int clocks_waiting = 0;
  int converted = 0;

  always @(posedge clk) begin
    clocks_waiting = ready ? 0 : clocks_waiting + 1;
    if (clocks_waiting > READY_CLOCKS)
      $fatal(1, "model_run: no ready within %0d clocks in conversion %0d", READY_CLOCKS, converted + 1);
  end

  // RUN
  string params_file, inputs_file, codes_file;
  int    codes;

  initial begin
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "model_run: +params=FILE is missing");
    if (!$value$plusargs("inputs=%s", inputs_file)) $fatal(1, "model_run: +inputs=FILE is missing");
    if (!$value$plusargs("codes=%s", codes_file))   $fatal(1, "model_run: +codes=FILE is missing");
    read_parameters(params_file);
    read_inputs(inputs_file);
    codes = $fopen(codes_file, "w");
    if (codes == 0) $fatal(1, "model_run: cannot write %s", codes_file);

    vin = inputs[0];
    repeat (3) @(posedge clk);
    #5 pd = 1'b0;

    // The input changes right after ready, in the idle clocks before the next sample.
    foreach (inputs[k]) begin
      vin = inputs[k];
      @(posedge ready);
      #1;
      if ($isunknown(code) || $isunknown(ovr)) $fatal(1, "model_run: unknown code in conversion %0d", k + 1);
      $fwrite(codes, "%.9g %0d %0d\n", inputs[k], code, ovr);
      converted++;
    end

    $fclose(codes);
    $display("model_run: %0d conversions written to %s", converted, codes_file);
    if (model.sample_cap > 0.0 || model.detector_noise > 0.0)
      $display("model_run: the noise is kT/C and an estimate from .noise for the detector");
    else
      $display("model_run: no noise");
    $finish;
  end

endmodule
