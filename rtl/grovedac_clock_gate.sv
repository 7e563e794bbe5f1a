module grovedac_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic clk_gated
);

  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign clk_gated = clk & enable_latched;

endmodule
