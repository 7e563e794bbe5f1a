.subckt grovedac_core VDDA VSSA IREF CLK D7 D6 D5 D4 D3 D2 D1 D0 OUTP OUTN PD REFEN INTRST STROBE SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 TRIM27 TRIM26 TRIM25 TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP

* bias and clock
xbias IREF PD VBN VBC VDDA VSSA bias
xclock CLK REFEN CK VDDA VSSA clock_buffer

* decoder
xdecoder D7 D6 D5 D4 D3 D2 D1 D0 T7 T6 T5 T4 T3 T2 T1 B4 B3 B2 B1 B0 VDDA VSSA thermo_decoder

* unary cells, each with its driver and trim
xdriver1 T1 CK SEL0 UP1 UN1 VDDA VSSA switch_driver
xunary1 OUTP OUTN CAL TAIL1 UP1 UN1 SEL0 VBN VBC VSSA unary_cell
xtrim1 TAIL1 TRIM0 TRIM1 TRIM2 TRIM3 VBN VBC VDDA VSSA trim_cell
xdriver2 T2 CK SEL1 UP2 UN2 VDDA VSSA switch_driver
xunary2 OUTP OUTN CAL TAIL2 UP2 UN2 SEL1 VBN VBC VSSA unary_cell
xtrim2 TAIL2 TRIM4 TRIM5 TRIM6 TRIM7 VBN VBC VDDA VSSA trim_cell
xdriver3 T3 CK SEL2 UP3 UN3 VDDA VSSA switch_driver
xunary3 OUTP OUTN CAL TAIL3 UP3 UN3 SEL2 VBN VBC VSSA unary_cell
xtrim3 TAIL3 TRIM8 TRIM9 TRIM10 TRIM11 VBN VBC VDDA VSSA trim_cell
xdriver4 T4 CK SEL3 UP4 UN4 VDDA VSSA switch_driver
xunary4 OUTP OUTN CAL TAIL4 UP4 UN4 SEL3 VBN VBC VSSA unary_cell
xtrim4 TAIL4 TRIM12 TRIM13 TRIM14 TRIM15 VBN VBC VDDA VSSA trim_cell
xdriver5 T5 CK SEL4 UP5 UN5 VDDA VSSA switch_driver
xunary5 OUTP OUTN CAL TAIL5 UP5 UN5 SEL4 VBN VBC VSSA unary_cell
xtrim5 TAIL5 TRIM16 TRIM17 TRIM18 TRIM19 VBN VBC VDDA VSSA trim_cell
xdriver6 T6 CK SEL5 UP6 UN6 VDDA VSSA switch_driver
xunary6 OUTP OUTN CAL TAIL6 UP6 UN6 SEL5 VBN VBC VSSA unary_cell
xtrim6 TAIL6 TRIM20 TRIM21 TRIM22 TRIM23 VBN VBC VDDA VSSA trim_cell
xdriver7 T7 CK SEL6 UP7 UN7 VDDA VSSA switch_driver
xunary7 OUTP OUTN CAL TAIL7 UP7 UN7 SEL6 VBN VBC VSSA unary_cell
xtrim7 TAIL7 TRIM24 TRIM25 TRIM26 TRIM27 VBN VBC VDDA VSSA trim_cell

* binary section, steered to REF while the front end is on
xdriverb4 B4 CK REFEN BP4 BN4 VDDA VSSA switch_driver
xdriverb3 B3 CK REFEN BP3 BN3 VDDA VSSA switch_driver
xdriverb2 B2 CK REFEN BP2 BN2 VDDA VSSA switch_driver
xdriverb1 B1 CK REFEN BP1 BN1 VDDA VSSA switch_driver
xdriverb0 B0 CK REFEN BP0 BN0 VDDA VSSA switch_driver
xbinary OUTP OUTN REF BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 REFEN VBN VBC VDDA VSSA binary_cell

* calibration front end and latch
xfrontend REF CAL INTN REFEN INTRST VBN VBC VDDA VSSA cal_frontend
xlatch CAL INTN STROBE CMP VDDA VSSA strongarm

* wire est: output rails across the array, CAL and REF buses
cwireoutp OUTP VSSA 60f
cwireoutn OUTN VSSA 60f
cwirecal CAL VSSA 40f
cwireref REF VSSA 40f

.ends grovedac_core
