`timescale 1ns / 1ps

module ctrl_reset;

  logic clk_cal = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  logic cmp = 1'b0;
  logic pd, ref_en, int_rst, strobe, rdy;
  logic [6:0] sel;
  logic [27:0] trim;
  int unknown = 0;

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

  always #25 clk_cal = ~clk_cal;

  task automatic count_unknown(string label);
    logic [39:0] outputs;
    outputs = {pd, ref_en, int_rst, strobe, sel, trim, rdy};
    for (int index = 0; index < 40; index++) begin
      if ($isunknown(outputs[index])) begin
        unknown++;
        $display("%s: output bit %0d unknown", label, index);
      end
    end
  endtask

  initial begin
    // reset with EN low, then with EN high
    #1;
    rst_n = 1'b0;
    #10;
    count_unknown("in reset, EN low");
    #100;
    count_unknown("in reset, EN low, clock running");
    en = 1'b1;
    #100;
    count_unknown("in reset, EN high");
    rst_n = 1'b1;
    #300;
    count_unknown("after reset, EN high");
    en = 1'b0;
    #200;
    count_unknown("after reset, EN low");
    $display("checks = 5");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
