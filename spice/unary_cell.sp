.subckt unary_cell OUTP OUTN CAL TAIL SWP SWN SWC VBN VBC VSSA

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

* four-high stack, half an LSB
xstack1 sink VBN stack1 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xstack2 stack1 VBN stack2 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xstack3 stack2 VBN stack3 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xstack4 stack3 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* cascode
xcascode TAIL VBC sink VSSA sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 5 uA/um at l 0.5, gm/ID 12.6 (tt), vdsat 0.10 V at ss

* switches
* lvt keeps TAIL near 0.84 V at ss, 1.71 V, so units and cascode keep about 0.15 V
* above vdsat with OUTP at 1.35 V
* the CAL switch copies the output switches, so the cell sinks the same current
* into CAL as into OUTP (within 0.05 percent at ss)
xswitch_outp OUTP SWP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 19 uA/um
xswitch_outn OUTN SWN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch_cal CAL SWC TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire est, share of the bias nets, the output buses are estimated in the core
cvbn VBN VSSA 10f
cvbc VBC VSSA 6f
ctail TAIL VSSA 3f

.ends unary_cell
