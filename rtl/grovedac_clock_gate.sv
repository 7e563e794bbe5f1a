module grovedac_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic clk_gated
);

`ifdef GROVEDAC_SKY130_ICG

  // the flow maps the gate onto the kit's integrated clock gate, so that its
  // enable gets the cell's own setup and hold checks against CLK_CAL
  sky130_fd_sc_hd__dlclkp_1 integrated_gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(clk_gated)
  );

`else

  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign clk_gated = clk & enable_latched;

`endif

endmodule
