.subckt grovedac VDDA VSSA VDDD VSSD IREF CLK D7 D6 D5 D4 D3 D2 D1 D0 CLK_CAL RST_N EN RDY OUTP OUTN

xcore VDDA VSSA IREF CLK D7 D6 D5 D4 D3 D2 D1 D0 OUTP OUTN PD REFEN INTRST STROBE SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 TRIM27 TRIM26 TRIM25 TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP grovedac_core

* controller inputs, each a standard-cell input load ahead of the bridge
xinput_cmp CMP cmp_b VDDD VSSD controller_input
xinput_en EN en_b VDDD VSSD controller_input
xinput_rst_n RST_N rst_n_b VDDD VSSD controller_input
xinput_clk_cal CLK_CAL clk_cal_b VDDD VSSD controller_input
ainputs [cmp_b en_b rst_n_b clk_cal_b] [cmp_d en_d rst_n_d clk_cal_d] input_bridge

* controller: ports in the order of the generated outputs.h, most significant bit first
actrl [~cmp_d ~en_d ~rst_n_d ~clk_cal_d] [rdy_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d strobe_d intrst_d refen_d pd_d trim27_d trim26_d trim25_d trim24_d trim23_d trim22_d trim21_d trim20_d trim19_d trim18_d trim17_d trim16_d trim15_d trim14_d trim13_d trim12_d trim11_d trim10_d trim9_d trim8_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] controller

* controller outputs, inverted by the bridge and again by a standard-cell sized driver
aoutputs [~rdy_d ~sel6_d ~sel5_d ~sel4_d ~sel3_d ~sel2_d ~sel1_d ~sel0_d ~strobe_d ~intrst_d ~refen_d ~pd_d ~trim27_d ~trim26_d ~trim25_d ~trim24_d ~trim23_d ~trim22_d ~trim21_d ~trim20_d ~trim19_d ~trim18_d ~trim17_d ~trim16_d ~trim15_d ~trim14_d ~trim13_d ~trim12_d ~trim11_d ~trim10_d ~trim9_d ~trim8_d ~trim7_d ~trim6_d ~trim5_d ~trim4_d ~trim3_d ~trim2_d ~trim1_d ~trim0_d] [rdy_b sel6_b sel5_b sel4_b sel3_b sel2_b sel1_b sel0_b strobe_b intrst_b refen_b pd_b trim27_b trim26_b trim25_b trim24_b trim23_b trim22_b trim21_b trim20_b trim19_b trim18_b trim17_b trim16_b trim15_b trim14_b trim13_b trim12_b trim11_b trim10_b trim9_b trim8_b trim7_b trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b] output_bridge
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

.model input_bridge adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p
.model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=1f t_rise=80p t_fall=80p
.model controller d_cosim simulation="$ROOT/build/cosim/grovedac_cosim.so"

.ends grovedac

.include controller_interface.sp
