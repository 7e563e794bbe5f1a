.subckt grovedac_core VDDA VSSA IREF CLK D7 D6 D5 D4 D3 D2 D1 D0 OUTP OUTN PD REFEN INTRST STROBE SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 TRIM27 TRIM26 TRIM25 TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP

* bias, array and front end first, in the order of tb/model_dc.sp, because a fixed seed draws
* the kit's mismatch device by device in netlist order and the model must see the same sample
xbias IREF PD VBN VBC VDDA VSSA bias
xarray OUTP OUTN CAL REF UP1 UP2 UP3 UP4 UP5 UP6 UP7 UN1 UN2 UN3 UN4 UN5 UN6 UN7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 REFEN VBN VBC VDDA VSSA unary_array
xfrontend REF CAL INTN REFEN INTRST VBN VBC VDDA VSSA cal_frontend

* clock and decoder
xclock CLK REFEN PD CK VDDA VSSA clock_buffer
xdecoder D7 D6 D5 D4 D3 D2 D1 D0 T7 T6 T5 T4 T3 T2 T1 B4 B3 B2 B1 B0 VDDA VSSA thermo_decoder

* unary drivers
xdriver1 T1 CK SEL0 UP1 UN1 VDDA VSSA switch_driver
xdriver2 T2 CK SEL1 UP2 UN2 VDDA VSSA switch_driver
xdriver3 T3 CK SEL2 UP3 UN3 VDDA VSSA switch_driver
xdriver4 T4 CK SEL3 UP4 UN4 VDDA VSSA switch_driver
xdriver5 T5 CK SEL4 UP5 UN5 VDDA VSSA switch_driver
xdriver6 T6 CK SEL5 UP6 UN6 VDDA VSSA switch_driver
xdriver7 T7 CK SEL6 UP7 UN7 VDDA VSSA switch_driver

* binary drivers, steered to REF while the front end is on
xdriverb4 B4 CK REFEN BP4 BN4 VDDA VSSA switch_driver
xdriverb3 B3 CK REFEN BP3 BN3 VDDA VSSA switch_driver
xdriverb2 B2 CK REFEN BP2 BN2 VDDA VSSA switch_driver
xdriverb1 B1 CK REFEN BP1 BN1 VDDA VSSA switch_driver
xdriverb0 B0 CK REFEN BP0 BN0 VDDA VSSA switch_driver

* latch
xlatch CAL INTN STROBE CMP VDDA VSSA strongarm

.ends grovedac_core
