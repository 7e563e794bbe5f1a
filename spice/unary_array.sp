.subckt unary_array OUTP OUTN CAL REF UP1 UP2 UP3 UP4 UP5 UP6 UP7 UN1 UN2 UN3 UN4 UN5 UN6 UN7 UC1 UC2 UC3 UC4 UC5 UC6 UC7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 REFEN VBN VBC VDDA VSSA

* seven unary cells, each with its own trim
xunary1 OUTP OUTN CAL UP1 UN1 UC1 TRIM0 TRIM1 TRIM2 TRIM3 VBN VBC VDDA VSSA unary_cell
xunary2 OUTP OUTN CAL UP2 UN2 UC2 TRIM4 TRIM5 TRIM6 TRIM7 VBN VBC VDDA VSSA unary_cell
xunary3 OUTP OUTN CAL UP3 UN3 UC3 TRIM8 TRIM9 TRIM10 TRIM11 VBN VBC VDDA VSSA unary_cell
xunary4 OUTP OUTN CAL UP4 UN4 UC4 TRIM12 TRIM13 TRIM14 TRIM15 VBN VBC VDDA VSSA unary_cell
xunary5 OUTP OUTN CAL UP5 UN5 UC5 TRIM16 TRIM17 TRIM18 TRIM19 VBN VBC VDDA VSSA unary_cell
xunary6 OUTP OUTN CAL UP6 UN6 UC6 TRIM20 TRIM21 TRIM22 TRIM23 VBN VBC VDDA VSSA unary_cell
xunary7 OUTP OUTN CAL UP7 UN7 UC7 TRIM24 TRIM25 TRIM26 TRIM27 VBN VBC VDDA VSSA unary_cell

* binary section and the extra LSB
xbinary OUTP OUTN REF BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 REFEN VBN VBC VDDA VSSA binary_cell

.ends unary_array

.subckt unary_cell OUTP OUTN CAL SWP SWN SWC T0 T1 T2 T3 VBN VBC VDDA VSSA

* unit sources
xunit1 sink VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ 10 uA, gm/ID 2.7, sigma 1.44 percent (64 units, tt_mm)
xunit2 sink VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit3 sink VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit4 sink VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit5 sink VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit6 sink VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit7 sink VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit8 sink VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit9 sink VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit10 sink VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit11 sink VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit12 sink VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit13 sink VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit14 sink VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit15 sink VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* two-high stack, one LSB
* 15 units and the stack give 31 LSB, 7.5 trim steps short of 32
xstack1 sink VBN stack VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xstack2 stack VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* cascode
xcascode tail VBC sink VSSA sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 5 uA/um at l 0.5, gm/ID 12.6 (tt), vdsat 0.10 V at ss

* switches
* lvt keeps tail near 0.83 V at ss, -40 C, 1.71 V with OUTP at 1.39 V, where the cascode
* keeps 0.30 V above vdsat. The units' drains sit near 0.42 V there, and the upper unit of
* the binary bit 0 stack, the least of the array, sits 71 mV below its vdsat (88 mV at tt
* and at ff), since VBC stays low for the binary cascodes while REF is on.
* the CAL switch copies the output switches, so the cell sinks the same current
* into CAL as into OUTP (within 0.05 percent at ss)
xswitch_outp OUTP SWP tail VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 19 uA/um
xswitch_outn OUTN SWN tail VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch_cal CAL SWC tail VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* trim source, two units
* 30 cascode fingers of 0.67 uA split it into bits of 1, 2, 4 and 8 fingers, and the
* other 15 are dumped, because separate sources this small would need long narrow
* devices on VBN
xtrim_unit1 trim_sink VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xtrim_unit2 trim_sink VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* fingers
xfinger0_1 bit0 VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.67 uA, gm/ID 13 (tt), sigma 5.2 percent a finger at 1 uA (64 fingers, tt_mm)
xfinger1_1 bit1 VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger1_2 bit1 VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger2_1 bit2 VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger2_2 bit2 VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger2_3 bit2 VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger2_4 bit2 VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger3_1 bit3 VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger3_2 bit3 VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger3_3 bit3 VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger3_4 bit3 VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger3_5 bit3 VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger3_6 bit3 VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger3_7 bit3 VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger3_8 bit3 VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill1 spill VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill2 spill VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill3 spill VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill4 spill VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill5 spill VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill6 spill VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill7 spill VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill8 spill VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill9 spill VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill10 spill VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill11 spill VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill12 spill VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill13 spill VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill14 spill VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill15 spill VBC trim_sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78

* steering, near 2.7 uA/um (bit 0 at the narrowest device) so that the bits see
* nearly equal drain voltages
xsteer0 tail T0 bit0 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump0 VDDA T0b bit0 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer1 tail T1 bit1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdump1 VDDA T1b bit1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsteer2 tail T2 bit2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump2 VDDA T2b bit2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer3 tail T3 bit3 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump3 VDDA T3b bit3 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the spill leaves through a copy of a dump switch, so its fingers see the same
* drain voltage as the others and the split stays 1, 2, 4 and 8 of 30
xspill_dump VDDA VDDA spill VSSA sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

* complements
xinverter0_n T0b T0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinverter0_p T0b T0 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt, a kept 1 holds it off across the supply in power-down
xinverter1_n T1b T1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinverter1_p T1b T1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinverter2_n T2b T2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinverter2_p T2b T2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinverter3_n T3b T3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinverter3_p T3b T3 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends unary_cell

.subckt binary_cell OUTP OUTN REF SWP4 SWP3 SWP2 SWP1 SWP0 SWN4 SWN3 SWN2 SWN1 SWN0 REFEN VBN VBC VDDA VSSA

* every cell runs its switches at the unary current density (19 uA/um, 0.42 um at least)
* the REF switch is the same device as the output switches and REFEN swings to VDDA,
* so each cell gives REF the current it gives OUTP (within 0.06 percent at ss, REF 0.78 V)

* bit 4, 16 LSB
xunit4_1 sink4 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit4_2 sink4 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit4_3 sink4 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit4_4 sink4 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit4_5 sink4 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit4_6 sink4 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit4_7 sink4 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit4_8 sink4 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcascode4 tail4 VBC sink4 VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_outp4 OUTP SWP4 tail4 VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_outn4 OUTN SWN4 tail4 VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_ref4 REF REFEN tail4 VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 3, 8 LSB
xunit3_1 sink3 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit3_2 sink3 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit3_3 sink3 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit3_4 sink3 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcascode3 tail3 VBC sink3 VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch_outp3 OUTP SWP3 tail3 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_outn3 OUTN SWN3 tail3 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_ref3 REF REFEN tail3 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2, 4 LSB
xunit2_1 sink2 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit2_2 sink2 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcascode2 tail2 VBC sink2 VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_outp2 OUTP SWP2 tail2 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_outn2 OUTN SWN2 tail2 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_ref2 REF REFEN tail2 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 LSB
xunit1_1 sink1 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcascode1 tail1 VBC sink1 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_outp1 OUTP SWP1 tail1 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswitch_outn1 OUTN SWN1 tail1 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswitch_ref1 REF REFEN tail1 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 0, 1 LSB, two-high stack
xstack0_1 sink0 VBN middle0 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xstack0_2 middle0 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcascode0 tail0 VBC sink0 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_outp0 OUTP SWP0 tail0 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_outn0 OUTN SWN0 tail0 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_ref0 REF REFEN tail0 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* extra LSB, two-high stack, dumped unless REFEN is high
xstack_extra1 sink_extra VBN middle_extra VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xstack_extra2 middle_extra VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcascode_extra tail_extra VBC sink_extra VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_ref_extra REF REFEN tail_extra VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_dump_extra VDDA REFENb tail_extra VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinverter_n REFENb REFEN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinverter_p REFENb REFEN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends binary_cell
