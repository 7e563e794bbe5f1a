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

* wire est, share of the bias nets, the output buses are estimated in the core
cvbn VBN VSSA 10f
cvbc VBC VSSA 6f

.ends binary_cell
