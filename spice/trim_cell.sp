.subckt trim_cell TAIL T0 T1 T2 T3 VBN VBC VDDA VSSA

* source, two units
* the bits are cut from 20 uA by cascode fingers of 1 uA each, because separate
* 1 to 8 uA sources on VBN would need long narrow devices, about 70 fF a cell on VBN
xunit1 sink VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xunit2 sink VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* split fingers, 1, 2, 4 and 8 to the bits, 5 spilled
xfinger0_1 bit0 VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 1 uA, gm/ID 12 (tt), sigma 5.2 percent a finger (64 fingers, tt_mm)
xfinger1_1 bit1 VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger1_2 bit1 VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger2_1 bit2 VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger2_2 bit2 VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger2_3 bit2 VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger2_4 bit2 VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger3_1 bit3 VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger3_2 bit3 VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger3_3 bit3 VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger3_4 bit3 VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger3_5 bit3 VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger3_6 bit3 VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger3_7 bit3 VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfinger3_8 bit3 VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill1 spill VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill2 spill VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill3 spill VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill4 spill VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xspill5 spill VBC sink VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=1.7 ad=0.174 as=0.174 pd=1.78 ps=1.78

* steering, 4 uA/um
xsteer0 TAIL T0 bit0 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump0 VDDA T0b bit0 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer1 TAIL T1 bit1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdump1 VDDA T1b bit1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsteer2 TAIL T2 bit2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump2 VDDA T2b bit2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer3 TAIL T3 bit3 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump3 VDDA T3b bit3 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the spill leaves through a copy of a dump switch, so its fingers see the same
* drain voltage as the others and the split stays 1, 2, 4 and 8 of 20
xspill_dump VDDA VDDA spill VSSA sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* complements
xinverter0_n T0b T0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinverter0_p T0b T0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinverter1_n T1b T1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinverter1_p T1b T1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinverter2_n T2b T2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinverter2_p T2b T2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinverter3_n T3b T3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinverter3_p T3b T3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire est
cvbn VBN VSSA 3f
cvbc VBC VSSA 3f
ctail TAIL VSSA 2f

.ends trim_cell
