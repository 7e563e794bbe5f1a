`timescale 1ns / 1ps

// array, front end and latch in real currents
module grovedac_array #(
    parameter int CELLS = 7,
    parameter int BITS = 4,
    parameter int BINARY = 5
) (
    input  logic                  [CELLS-1:0] sel,
    input  logic             [CELLS*BITS-1:0] trim,
    input  logic                        [7:0] code,
    input  logic                              ref_en,
    input  logic                              int_rst,
    input  logic                              strobe,
    output logic                              cmp,
    output real                               v_outp,
    output real                               v_outn,
    output real                               g_outp,
    output real                               g_outn
);

  localparam int CODES = 1 << BITS;

  real cal_current[CELLS][CODES];
  real out_current[CELLS][CODES];
  real unary_conductance[CELLS];
  real binary_ref[BINARY];
  real binary_out[BINARY];
  real binary_conductance[BINARY];
  real extra_ref;
  real mirror_ratio;
  real vdda;
  real level;
  real load_resistance;
  real load_capacitance;

  // lines that begin with '#' are notes, such as the generator of a committed file
  function automatic void expect_key(int file, string key);
    string word, rest;
    if ($fscanf(file, "%s", word) != 1) $fatal(1, "parameter file: expected %s, read nothing", key);
    while (word.len() > 0 && word[0] == "#") begin
      void'($fgets(rest, file));
      if ($fscanf(file, "%s", word) != 1) $fatal(1, "parameter file: expected %s, read nothing", key);
    end
    if (word != key) $fatal(1, "parameter file: expected %s, read '%s'", key, word);
  endfunction

  function automatic real read_real(int file, string key);
    real value;
    if ($fscanf(file, "%f", value) != 1) $fatal(1, "parameter file: no number for %s", key);
    return value;
  endfunction

  function automatic void expect_index(int file, string key, int index);
    int value;
    if ($fscanf(file, "%d", value) != 1 || value != index) $fatal(1, "parameter file: %s %0d out of order", key, index);
  endfunction

  // one "key [index] value..." line each, in a fixed order
  initial begin
    string path;
    int file;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    expect_key(file, "vdda");
    vdda = read_real(file, "vdda");
    expect_key(file, "level");
    level = read_real(file, "level");
    expect_key(file, "load_resistance");
    load_resistance = read_real(file, "load_resistance");
    expect_key(file, "load_capacitance");
    load_capacitance = read_real(file, "load_capacitance");
    expect_key(file, "mirror_ratio");
    mirror_ratio = read_real(file, "mirror_ratio");

    for (int index = 0; index < CELLS; index++) begin
      expect_key(file, "unary_cal");
      expect_index(file, "unary_cal", index + 1);
      for (int trim_code = 0; trim_code < CODES; trim_code++) cal_current[index][trim_code] = read_real(file, "unary_cal");
      expect_key(file, "unary_out");
      expect_index(file, "unary_out", index + 1);
      for (int trim_code = 0; trim_code < CODES; trim_code++) out_current[index][trim_code] = read_real(file, "unary_out");
      expect_key(file, "unary_conductance");
      expect_index(file, "unary_conductance", index + 1);
      unary_conductance[index] = read_real(file, "unary_conductance");
    end

    for (int bit_index = BINARY - 1; bit_index >= 0; bit_index--) begin
      expect_key(file, "binary_ref");
      expect_index(file, "binary_ref", bit_index);
      binary_ref[bit_index] = read_real(file, "binary_ref");
      expect_key(file, "binary_out");
      expect_index(file, "binary_out", bit_index);
      binary_out[bit_index] = read_real(file, "binary_out");
      expect_key(file, "binary_conductance");
      expect_index(file, "binary_conductance", bit_index);
      binary_conductance[bit_index] = read_real(file, "binary_conductance");
    end

    expect_key(file, "extra_ref");
    extra_ref = read_real(file, "extra_ref");
    expect_key(file, "end");
    $fclose(file);
  end

  function automatic int trim_of(int index);
    return int'(trim[index*BITS+:BITS]);
  endfunction

  // integrator and latch: the mirrored reference less the selected cell, both at the reset level,
  // integrated from the release of the reset to the strobe, through any trim change in between
  real reference;
  real difference;
  real charge;
  realtime last_change;

  function automatic real net_current();
    int selected;
    selected = -1;
    for (int index = 0; index < CELLS; index++) if (sel[index]) selected = index;
    if (selected < 0) return 0.0;
    reference = 0.0;
    if (ref_en) begin
      reference = extra_ref;
      for (int bit_index = 0; bit_index < BINARY; bit_index++) reference += binary_ref[bit_index];
    end
    return mirror_ratio * reference - cal_current[selected][trim_of(selected)];
  endfunction

  always @(negedge int_rst) begin
    charge = 0.0;
    last_change = $realtime;
    difference = net_current();
  end

  always @(trim or sel or ref_en) begin
    if (!int_rst) begin
      charge += difference * ($realtime - last_change);
      last_change = $realtime;
      difference = net_current();
    end
  end

  always @(posedge strobe) begin
    if ($countones(sel) != 1) $fatal(1, "strobe with no unary cell on CAL");
    if (int_rst) $fatal(1, "strobe with the integrator in reset");
    charge += difference * ($realtime - last_change);
    last_change = $realtime;
    cmp <= charge > 0.0;
  end

  // settled outputs: each side sinks I0 + G (V - level) from VDDA through the load.
  // OUTN takes each cell's OUTP reading, because the two switches of a pair are drawn alike.
  real current_p, current_n, conductance_p, conductance_n;

  always_comb begin
    current_p = 0.0;
    current_n = 0.0;
    conductance_p = 0.0;
    conductance_n = 0.0;

    // thermometer: unary cell k+1 is on OUTP once code[7:5] exceeds k, and off both sides while on CAL
    for (int index = 0; index < CELLS; index++) begin
      if (!sel[index]) begin
        if (int'(code[7:5]) > index) begin
          current_p += out_current[index][trim_of(index)];
          conductance_p += unary_conductance[index];
        end else begin
          current_n += out_current[index][trim_of(index)];
          conductance_n += unary_conductance[index];
        end
      end
    end

    if (!ref_en) begin
      for (int bit_index = 0; bit_index < BINARY; bit_index++) begin
        if (code[bit_index]) begin
          current_p += binary_out[bit_index];
          conductance_p += binary_conductance[bit_index];
        end else begin
          current_n += binary_out[bit_index];
          conductance_n += binary_conductance[bit_index];
        end
      end
    end

    v_outp = (vdda - load_resistance * (current_p - conductance_p * level)) / (1.0 + load_resistance * conductance_p);
    v_outn = (vdda - load_resistance * (current_n - conductance_n * level)) / (1.0 + load_resistance * conductance_n);
    g_outp = 1.0 / load_resistance + conductance_p;
    g_outn = 1.0 / load_resistance + conductance_n;
  end

endmodule


// controller against the array: cold start, code sweeps and a coherent tone
module grovedac_model;

  localparam int CELLS = 7;
  localparam int BITS = 4;
  localparam real CLK_CAL_PERIOD = 50.0;
  localparam real SAMPLE_PERIOD = 5.0;
  localparam int TONE_SAMPLES = 4096;
  localparam int TONE_CYCLES = 389;
  localparam real PI = 3.14159265358979323846;

  logic clk_cal = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic cmp;
  logic pd, ref_en, int_rst, strobe, rdy;
  logic [CELLS-1:0] sel;
  logic [CELLS*BITS-1:0] trim;
  logic [CELLS*BITS-1:0] trim_array;
  logic [7:0] code = 8'd0;
  logic raw = 1'b0;
  real v_outp, v_outn, g_outp, g_outn;

  grovedac_ctrl controller (
      .clk_cal(clk_cal),
      .rst_n(rst_n),
      .en(en),
      .cmp(cmp),
      .pd(pd),
      .ref_en(ref_en),
      .int_rst(int_rst),
      .strobe(strobe),
      .sel(sel),
      .trim(trim),
      .rdy(rdy)
  );

  assign trim_array = raw ? {CELLS{4'd8}} : trim;

  grovedac_array #(
      .CELLS(CELLS),
      .BITS (BITS)
  ) array (
      .sel(sel),
      .trim(trim_array),
      .code(code),
      .ref_en(ref_en),
      .int_rst(int_rst),
      .strobe(strobe),
      .cmp(cmp),
      .v_outp(v_outp),
      .v_outn(v_outn),
      .g_outp(g_outp),
      .g_outn(g_outn)
  );

  always #(CLK_CAL_PERIOD / 2) clk_cal = ~clk_cal;

  int out_file;
  int cycles;
  int rdy_cycles = 400;

  task automatic sweep(string label);
    for (int value = 0; value < 256; value++) begin
      code = 8'(value);
      #(SAMPLE_PERIOD);
      $fdisplay(out_file, "%s %0d %.12e", label, value, v_outn - v_outp);
    end
  endtask

  // one output through its load: exact step of the RC over a sample, and the sample's average
  function automatic real settle(real start, real target, real conductance, output real average);
    real tau, decay;
    tau = array.load_capacitance / conductance * 1e9;
    decay = $exp(-SAMPLE_PERIOD / tau);
    average = target + (start - target) * tau / SAMPLE_PERIOD * (1.0 - decay);
    return target + (start - target) * decay;
  endfunction

  task automatic tone();
    real node_p, node_n, average_p, average_n;
    node_p = array.vdda;
    node_n = array.vdda;

    // the record is played twice and the second pass written, so the loads start in step
    for (int pass = 0; pass < 2; pass++) begin
      for (int sample = 0; sample < TONE_SAMPLES; sample++) begin
        code = 8'($rtoi($floor(127.5 + 127.5 * $sin(2.0 * PI * TONE_CYCLES * sample / TONE_SAMPLES) + 0.5)));
        #(SAMPLE_PERIOD);
        node_p = settle(node_p, v_outp, g_outp, average_p);
        node_n = settle(node_n, v_outn, g_outn, average_n);
        if (pass == 1)
          $fdisplay(out_file, "tone %0d %0d %.12e %.12e", sample, code, node_n - node_p, average_n - average_p);
      end
    end
  endtask

  initial begin
    string path;
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
    out_file = $fopen(path, "w");
    if (out_file == 0) $fatal(1, "cannot open %s", path);
    void'($value$plusargs("rdy_cycles=%d", rdy_cycles));

    // cold start
    #(2 * CLK_CAL_PERIOD + 1.0);
    rst_n = 1'b1;
    #(CLK_CAL_PERIOD);
    en = 1'b1;
    cycles = 0;
    while (!rdy && cycles < rdy_cycles) begin
      @(posedge clk_cal);
      cycles++;
    end
    if (!rdy) $fatal(1, "no RDY in %0d CLK_CAL cycles", rdy_cycles);
    $fdisplay(out_file, "rdy_cycles %0d", cycles);
    for (int index = 0; index < CELLS; index++) $fdisplay(out_file, "trim %0d %0d", index + 1, trim[index*BITS+:BITS]);

    sweep("sweep");
    raw = 1'b1;
    sweep("raw");
    raw = 1'b0;
    tone();

    $fdisplay(out_file, "end");
    $fclose(out_file);
    $finish;
  end

endmodule
