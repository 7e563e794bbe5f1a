.subckt grovedac_cells VDDA VSSA VDDD VSSD IREF CLK D7 D6 D5 D4 D3 D2 D1 D0 CLK_CAL RST_N EN RDY OUTP OUTN

xcore VDDA VSSA IREF CLK D7 D6 D5 D4 D3 D2 D1 D0 OUTP OUTN PD REFEN INTRST STROBE SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 TRIM27 TRIM26 TRIM25 TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP grovedac_core

* controller inputs, the load of grovedac.sp and then an hd inverter where the bridge was
xinput_cmp CMP cmp_b VDDD VSSD controller_input
xinput_en EN en_b VDDD VSSD controller_input
xinput_rst_n RST_N rst_n_b VDDD VSSD controller_input
xinput_clk_cal CLK_CAL clk_cal_b VDDD VSSD controller_input
xrestore_cmp cmp_b VSSD VSSD VDDD VDDD cmp_d sky130_fd_sc_hd__inv_1
xrestore_en en_b VSSD VSSD VDDD VDDD en_d sky130_fd_sc_hd__inv_1
xrestore_rst_n rst_n_b VSSD VSSD VDDD VDDD rst_n_d sky130_fd_sc_hd__inv_1
xrestore_clk_cal clk_cal_b VSSD VSSD VDDD VDDD clk_cal_d sky130_fd_sc_hd__inv_1

* the routed controller's pins in the order that write_cdl gives them, sorted as text
xctrl clk_cal_d cmp_d en_d intrst_d pd_d rdy_d refen_d rst_n_d sel0_d sel1_d sel2_d sel3_d sel4_d
+ sel5_d sel6_d strobe_d trim0_d trim10_d trim11_d trim12_d trim13_d trim14_d trim15_d trim16_d
+ trim17_d trim18_d trim19_d trim1_d trim20_d trim21_d trim22_d trim23_d trim24_d trim25_d trim26_d
+ trim27_d trim2_d trim3_d trim4_d trim5_d trim6_d trim7_d trim8_d trim9_d VSSD VDDD grovedac_ctrl

* controller outputs, an hd inverter where the bridge was and then the driver of grovedac.sp
xinvert_rdy rdy_d VSSD VSSD VDDD VDDD rdy_b sky130_fd_sc_hd__inv_1
xinvert_sel6 sel6_d VSSD VSSD VDDD VDDD sel6_b sky130_fd_sc_hd__inv_1
xinvert_sel5 sel5_d VSSD VSSD VDDD VDDD sel5_b sky130_fd_sc_hd__inv_1
xinvert_sel4 sel4_d VSSD VSSD VDDD VDDD sel4_b sky130_fd_sc_hd__inv_1
xinvert_sel3 sel3_d VSSD VSSD VDDD VDDD sel3_b sky130_fd_sc_hd__inv_1
xinvert_sel2 sel2_d VSSD VSSD VDDD VDDD sel2_b sky130_fd_sc_hd__inv_1
xinvert_sel1 sel1_d VSSD VSSD VDDD VDDD sel1_b sky130_fd_sc_hd__inv_1
xinvert_sel0 sel0_d VSSD VSSD VDDD VDDD sel0_b sky130_fd_sc_hd__inv_1
xinvert_strobe strobe_d VSSD VSSD VDDD VDDD strobe_b sky130_fd_sc_hd__inv_1
xinvert_intrst intrst_d VSSD VSSD VDDD VDDD intrst_b sky130_fd_sc_hd__inv_1
xinvert_refen refen_d VSSD VSSD VDDD VDDD refen_b sky130_fd_sc_hd__inv_1
xinvert_pd pd_d VSSD VSSD VDDD VDDD pd_b sky130_fd_sc_hd__inv_1
xinvert_trim27 trim27_d VSSD VSSD VDDD VDDD trim27_b sky130_fd_sc_hd__inv_1
xinvert_trim26 trim26_d VSSD VSSD VDDD VDDD trim26_b sky130_fd_sc_hd__inv_1
xinvert_trim25 trim25_d VSSD VSSD VDDD VDDD trim25_b sky130_fd_sc_hd__inv_1
xinvert_trim24 trim24_d VSSD VSSD VDDD VDDD trim24_b sky130_fd_sc_hd__inv_1
xinvert_trim23 trim23_d VSSD VSSD VDDD VDDD trim23_b sky130_fd_sc_hd__inv_1
xinvert_trim22 trim22_d VSSD VSSD VDDD VDDD trim22_b sky130_fd_sc_hd__inv_1
xinvert_trim21 trim21_d VSSD VSSD VDDD VDDD trim21_b sky130_fd_sc_hd__inv_1
xinvert_trim20 trim20_d VSSD VSSD VDDD VDDD trim20_b sky130_fd_sc_hd__inv_1
xinvert_trim19 trim19_d VSSD VSSD VDDD VDDD trim19_b sky130_fd_sc_hd__inv_1
xinvert_trim18 trim18_d VSSD VSSD VDDD VDDD trim18_b sky130_fd_sc_hd__inv_1
xinvert_trim17 trim17_d VSSD VSSD VDDD VDDD trim17_b sky130_fd_sc_hd__inv_1
xinvert_trim16 trim16_d VSSD VSSD VDDD VDDD trim16_b sky130_fd_sc_hd__inv_1
xinvert_trim15 trim15_d VSSD VSSD VDDD VDDD trim15_b sky130_fd_sc_hd__inv_1
xinvert_trim14 trim14_d VSSD VSSD VDDD VDDD trim14_b sky130_fd_sc_hd__inv_1
xinvert_trim13 trim13_d VSSD VSSD VDDD VDDD trim13_b sky130_fd_sc_hd__inv_1
xinvert_trim12 trim12_d VSSD VSSD VDDD VDDD trim12_b sky130_fd_sc_hd__inv_1
xinvert_trim11 trim11_d VSSD VSSD VDDD VDDD trim11_b sky130_fd_sc_hd__inv_1
xinvert_trim10 trim10_d VSSD VSSD VDDD VDDD trim10_b sky130_fd_sc_hd__inv_1
xinvert_trim9 trim9_d VSSD VSSD VDDD VDDD trim9_b sky130_fd_sc_hd__inv_1
xinvert_trim8 trim8_d VSSD VSSD VDDD VDDD trim8_b sky130_fd_sc_hd__inv_1
xinvert_trim7 trim7_d VSSD VSSD VDDD VDDD trim7_b sky130_fd_sc_hd__inv_1
xinvert_trim6 trim6_d VSSD VSSD VDDD VDDD trim6_b sky130_fd_sc_hd__inv_1
xinvert_trim5 trim5_d VSSD VSSD VDDD VDDD trim5_b sky130_fd_sc_hd__inv_1
xinvert_trim4 trim4_d VSSD VSSD VDDD VDDD trim4_b sky130_fd_sc_hd__inv_1
xinvert_trim3 trim3_d VSSD VSSD VDDD VDDD trim3_b sky130_fd_sc_hd__inv_1
xinvert_trim2 trim2_d VSSD VSSD VDDD VDDD trim2_b sky130_fd_sc_hd__inv_1
xinvert_trim1 trim1_d VSSD VSSD VDDD VDDD trim1_b sky130_fd_sc_hd__inv_1
xinvert_trim0 trim0_d VSSD VSSD VDDD VDDD trim0_b sky130_fd_sc_hd__inv_1
xoutput_rdy rdy_b RDY VDDD VSSD controller_output
xoutput_sel6 sel6_b SEL6 VDDD VSSD controller_output
xoutput_sel5 sel5_b SEL5 VDDD VSSD controller_output
xoutput_sel4 sel4_b SEL4 VDDD VSSD controller_output
xoutput_sel3 sel3_b SEL3 VDDD VSSD controller_output
xoutput_sel2 sel2_b SEL2 VDDD VSSD controller_output
xoutput_sel1 sel1_b SEL1 VDDD VSSD controller_output
xoutput_sel0 sel0_b SEL0 VDDD VSSD controller_output
xoutput_strobe strobe_b STROBE VDDD VSSD controller_output
xoutput_intrst intrst_b INTRST VDDD VSSD controller_output
xoutput_refen refen_b REFEN VDDD VSSD controller_output
xoutput_pd pd_b PD VDDD VSSD controller_output
xoutput_trim27 trim27_b TRIM27 VDDD VSSD controller_output
xoutput_trim26 trim26_b TRIM26 VDDD VSSD controller_output
xoutput_trim25 trim25_b TRIM25 VDDD VSSD controller_output
xoutput_trim24 trim24_b TRIM24 VDDD VSSD controller_output
xoutput_trim23 trim23_b TRIM23 VDDD VSSD controller_output
xoutput_trim22 trim22_b TRIM22 VDDD VSSD controller_output
xoutput_trim21 trim21_b TRIM21 VDDD VSSD controller_output
xoutput_trim20 trim20_b TRIM20 VDDD VSSD controller_output
xoutput_trim19 trim19_b TRIM19 VDDD VSSD controller_output
xoutput_trim18 trim18_b TRIM18 VDDD VSSD controller_output
xoutput_trim17 trim17_b TRIM17 VDDD VSSD controller_output
xoutput_trim16 trim16_b TRIM16 VDDD VSSD controller_output
xoutput_trim15 trim15_b TRIM15 VDDD VSSD controller_output
xoutput_trim14 trim14_b TRIM14 VDDD VSSD controller_output
xoutput_trim13 trim13_b TRIM13 VDDD VSSD controller_output
xoutput_trim12 trim12_b TRIM12 VDDD VSSD controller_output
xoutput_trim11 trim11_b TRIM11 VDDD VSSD controller_output
xoutput_trim10 trim10_b TRIM10 VDDD VSSD controller_output
xoutput_trim9 trim9_b TRIM9 VDDD VSSD controller_output
xoutput_trim8 trim8_b TRIM8 VDDD VSSD controller_output
xoutput_trim7 trim7_b TRIM7 VDDD VSSD controller_output
xoutput_trim6 trim6_b TRIM6 VDDD VSSD controller_output
xoutput_trim5 trim5_b TRIM5 VDDD VSSD controller_output
xoutput_trim4 trim4_b TRIM4 VDDD VSSD controller_output
xoutput_trim3 trim3_b TRIM3 VDDD VSSD controller_output
xoutput_trim2 trim2_b TRIM2 VDDD VSSD controller_output
xoutput_trim1 trim1_b TRIM1 VDDD VSSD controller_output
xoutput_trim0 trim0_b TRIM0 VDDD VSSD controller_output

.ends grovedac_cells

.include controller_interface.sp
.include grovedac_ctrl.cdl
