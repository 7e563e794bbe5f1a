`timescale 1ns / 1ps

module ctrl_bench;

  localparam int CELLS = 7;
  localparam int BITS = 4;
  localparam real PERIOD = 50.0;
  localparam real COLD_LIMIT = 6700.0;
  localparam real WARM_LIMIT = 400.0;

  logic clk_cal = 1'b0;
  logic clk_run = 1'b1;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic cmp;
  logic pd, ref_en, int_rst, strobe, rdy;
  logic [CELLS-1:0] sel;
  logic [CELLS*BITS-1:0] trim;

  int failures = 0;
  int strobes = 0;
  int gated_edges = 0;
  real target[CELLS];

  grovedac_ctrl dut (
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

  always begin
    #(PERIOD / 2);
    if (clk_run) clk_cal = ~clk_cal;
    else clk_cal = 1'b0;
  end

  // array and latch from the real-number model, with each cell's CAL currents moved so that it
  // balances the reference at the bench's own trim target
  grovedac_array #(
      .CELLS(CELLS),
      .BITS (BITS)
  ) array (
      .sel(sel),
      .trim(trim),
      .code(8'd0),
      .ref_en(ref_en),
      .int_rst(int_rst),
      .strobe(strobe),
      .cmp(cmp),
      .v_outp(v_outp),
      .v_outn(v_outn),
      .g_outp(g_outp),
      .g_outn(g_outn)
  );

  real v_outp, v_outn, g_outp, g_outn;
  real measured[CELLS][16];

  function automatic int selected();
    for (int index = 0; index < CELLS; index++) if (sel[index]) return index;
    return -1;
  endfunction

  always @(posedge strobe) begin
    strobes++;
    if (selected() < 0) fail("strobe with no cell on the CAL bus");
  end

  function automatic real reference();
    real sum;
    sum = array.extra_ref;
    for (int bit_index = 0; bit_index < 5; bit_index++) sum += array.binary_ref[bit_index];
    return array.mirror_ratio * sum;
  endfunction

  always @(posedge dut.clk_gated) gated_edges++;

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  task automatic check(bit condition, string what);
    if (!condition) fail(what);
  endtask

  // monitors that hold in every case
  always @(en) begin
    #0.01;
    check(pd == !en, "PD does not follow EN");
    if (!en) check(!rdy, "RDY high while EN is low");
  end

  always @(posedge rdy) check(en, "RDY rose with EN low");

  // the last cell leaves CAL for the output at least half a cycle before RDY
  logic [CELLS-1:0] sel_sampled = '0;
  always @(negedge clk_cal) sel_sampled <= sel;
  always @(posedge rdy) check(sel == '0 && sel_sampled == '0, "RDY within half a cycle of a cell on the CAL bus");

  always @(sel) begin
    #0.01;
    check($countones(sel) <= 1, "more than one cell on the CAL bus");
  end

  always @(posedge strobe) check(ref_en, "decision taken with REF_EN low");

  // the search keeps the code nearest the reference: the highest whose midpoint with the code
  // below still lies under it
  function automatic int expected(int index);
    int code;
    code = 0;
    while (code < 15 && (array.cal_current[index][code] + array.cal_current[index][code + 1]) / 2.0 < reference()) code++;
    return code;
  endfunction

  task automatic check_codes(string label);
    for (int index = 0; index < CELLS; index++) begin
      if (int'(trim[index*BITS+:BITS]) != expected(index))
        fail($sformatf("%s: cell %0d code %0d, expected %0d", label, index + 1, trim[index*BITS+:BITS],
                       expected(index)));
    end
  endtask

  real waited;

  task automatic wait_ready(real limit, string label);
    real start;
    start = $realtime;
    while (!rdy && $realtime - start < limit + 2000.0) #1;
    waited = $realtime - start;
    if (!rdy) fail($sformatf("%s: RDY never rose", label));
    else if (waited > limit) fail($sformatf("%s: RDY after %0.1f ns", label, waited));
  endtask

  // a target of t puts the cell's balance t steps above trim code 0
  task automatic set_targets(int variant);
    real values[2][CELLS] = '{'{7.2, 3.2, 12.7, 0.4, 15.6, 9.1, 5.8}, '{14.3, 8.6, 1.2, 10.2, 6.8, 2.9, 11.4}};
    real step, shift;
    for (int index = 0; index < CELLS; index++) begin
      target[index] = values[variant][index];
      step = (measured[index][15] - measured[index][0]) / 15.0;
      shift = reference() - measured[index][0] - target[index] * step;
      for (int code = 0; code < 16; code++) array.cal_current[index][code] = measured[index][code] + shift;
    end
  endtask

  task automatic power_on(bit enable);
    rst_n = 1'b0;
    en = enable;
    #(3 * PERIOD);
    check(trim == '0, "codes not cleared by RST_N");
    check(!rdy, "RDY high in reset");
    @(negedge clk_cal);
    #7;
    rst_n = 1'b1;
  endtask

  // EN rises 1 ns after a CLK_CAL edge, the slowest phase for the synchroniser
  task automatic enable_on_edge();
    @(posedge clk_cal);
    #1;
    en = 1'b1;
  endtask

  task automatic cold_start(string label);
    int earlier;
    earlier = strobes;
    enable_on_edge();
    wait_ready(COLD_LIMIT, label);
    check(strobes - earlier == CELLS * BITS, $sformatf("%s: %0d decisions", label, strobes - earlier));
    check_codes(label);
  endtask

  task automatic warm_wake(real sleep, string label);
    int earlier;
    @(posedge clk_cal);
    #3;
    en = 1'b0;
    #(sleep);
    earlier = strobes;
    enable_on_edge();
    wait_ready(WARM_LIMIT, label);
    check(strobes == earlier, $sformatf("%s: warm wake ran a search", label));
    check_codes(label);
  endtask

  task automatic wait_decision(int index, int bit_index, int phase);
    do @(posedge clk_cal); while (!(dut.state == 3 && int'(dut.cell_index) == index &&
                                    int'(dut.bit_index) == bit_index && int'(dut.phase) == phase));
  endtask

  task automatic settled_gate(string label);
    int earlier;
    #(4 * PERIOD);
    earlier = gated_edges;
    #(20 * PERIOD);
    check(gated_edges == earlier, $sformatf("%s: controller clock running after RDY", label));
  endtask

  initial begin
    // the model reads its parameters at time 0
    #0.001;
    for (int index = 0; index < CELLS; index++)
      for (int code = 0; code < 16; code++) measured[index][code] = array.cal_current[index][code];
    set_targets(0);

    // cold start and warm wake
    power_on(1'b0);
    #200;
    cold_start("cold start");
    $display("t_cold_ns = %0.1f", waited);
    settled_gate("ready");
    warm_wake(2000.0, "warm wake");
    $display("t_warm_ns = %0.1f", waited);
    settled_gate("ready after wake");
    for (int sleep = 0; sleep < 4; sleep++) warm_wake(1000.0 + 13.0 * sleep, $sformatf("warm wake %0d", sleep));

    // power-down gates the clock too
    @(posedge clk_cal);
    #3;
    en = 1'b0;
    #(6 * PERIOD);
    begin
      int earlier;
      earlier = gated_edges;
      #(20 * PERIOD);
      check(gated_edges == earlier, "controller clock running in power-down");
    end
    enable_on_edge();
    wait_ready(WARM_LIMIT, "wake after gated power-down");

    // power-on with EN already high
    set_targets(1);
    power_on(1'b1);
    wait_ready(COLD_LIMIT + 200.0, "power-on with EN high");
    check_codes("power-on with EN high");

    // RST_N during a search
    set_targets(0);
    en = 1'b0;
    power_on(1'b0);
    enable_on_edge();
    wait_decision(3, 2, 1);
    #10;
    rst_n = 1'b0;
    #1;
    check(trim == '0, "RST_N during search: codes not cleared");
    check(!rdy, "RST_N during search: RDY high");
    #(2 * PERIOD);
    rst_n = 1'b1;
    wait_ready(COLD_LIMIT + 200.0, "RST_N during search");
    check_codes("RST_N during search");

    // EN dropped in each phase of a decision, raised again later
    for (int phase = 0; phase < 4; phase++) begin
      set_targets(phase % 2);
      en = 1'b0;
      power_on(1'b0);
      enable_on_edge();
      wait_decision(2, 1, phase);
      #5;
      en = 1'b0;
      #(8 * PERIOD + 3);
      check(!rdy, $sformatf("EN dropped in phase %0d: RDY high", phase));
      cold_start($sformatf("EN dropped in phase %0d", phase));
    end

    // EN low pulses in each phase of a decision and after RDY
    foreach (pulse_widths[width]) begin
      for (int phase = 0; phase < 4; phase++) begin
        set_targets((phase + width) % 2);
        en = 1'b0;
        power_on(1'b0);
        enable_on_edge();
        wait_decision(4, 3 - phase, phase);
        #5;
        en = 1'b0;
        #(pulse_widths[width]);
        en = 1'b1;
        #1;
        check(!rdy, $sformatf("%0.0f ns pulse in phase %0d: RDY high", pulse_widths[width], phase));
        begin
          real start;
          start = $realtime;
          wait_ready(COLD_LIMIT + 300.0, $sformatf("%0.0f ns pulse in phase %0d", pulse_widths[width], phase));
          check($realtime - start > 6000.0, $sformatf("%0.0f ns pulse in phase %0d: search not restarted",
                                                     pulse_widths[width], phase));
        end
        check_codes($sformatf("%0.0f ns pulse in phase %0d", pulse_widths[width], phase));
      end

      // after RDY
      #(10 * PERIOD + 17);
      begin
        int earlier;
        real start;
        earlier = strobes;
        en = 1'b0;
        #(pulse_widths[width]);
        en = 1'b1;
        #0.5;
        check(!rdy, $sformatf("%0.0f ns pulse after RDY: RDY high", pulse_widths[width]));
        start = $realtime;
        wait_ready(WARM_LIMIT + PERIOD, $sformatf("%0.0f ns pulse after RDY", pulse_widths[width]));
        check($realtime - start > 250.0, $sformatf("%0.0f ns pulse after RDY: no bias wait", pulse_widths[width]));
        check(strobes == earlier, $sformatf("%0.0f ns pulse after RDY: search ran", pulse_widths[width]));
        check_codes($sformatf("%0.0f ns pulse after RDY", pulse_widths[width]));
      end
    end

    // CLK_CAL stopped through power-down, restarted earlier or after EN
    for (int order = 0; order < 2; order++) begin
      #(10 * PERIOD);
      @(posedge clk_cal);
      #3;
      en = 1'b0;
      #0.5;
      check(!rdy, "clock stopped: RDY high after EN fell");
      #20;
      clk_run = 1'b0;
      #3000;
      check(!rdy, "clock stopped: RDY high in power-down");
      if (order == 0) begin
        en = 1'b1;
        #200;
        check(!rdy, "clock stopped: RDY high earlier the clock restarted");
        clk_run = 1'b1;
      end else begin
        clk_run = 1'b1;
        #120;
        en = 1'b1;
      end
      #1;
      check(!rdy, "clock stopped: RDY high at wake-up");
      wait_ready(WARM_LIMIT + 250.0, $sformatf("clock stopped, order %0d", order));
      check_codes($sformatf("clock stopped, order %0d", order));
    end

    $display("decisions = %0d", strobes);
    $display("failures = %0d", failures);
    $finish;
  end

  real pulse_widths[3] = '{10.0, 30.0, 70.0};

  initial begin
    #5ms;
    fail("bench timed out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
