// d_cosim takes packed vectors of 32 bits at most, and vlnggen may reorder separate ports,
// so the netlist follows the order in the generated outputs.h, checked by the build
module grovedac_cosim (
    input  wire [3:0]  digital_in,
    output wire [27:0] trim_out,
    output wire [11:0] control_out
);

  grovedac_ctrl ctrl (
      .clk_cal(digital_in[0]),
      .rst_n(digital_in[1]),
      .en(digital_in[2]),
      .cmp(digital_in[3]),
      .pd(control_out[0]),
      .ref_en(control_out[1]),
      .int_rst(control_out[2]),
      .strobe(control_out[3]),
      .sel(control_out[10:4]),
      .trim(trim_out),
      .rdy(control_out[11])
  );

endmodule
