.subckt bias IREF PD VBN VBC VDDA VSSA

* IREF is copied up fourfold into the VBN diode, because 10 uA alone would settle
* the pin's 1 pF and the array's 1.3 pF far too slowly

* input, wide-swing
xcascode_input IREF VBC input_drain VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinput1 input_drain IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ 2.5 uA each
xinput2 input_drain IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xinput3 input_drain IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xinput4 input_drain IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* copy, 20 uA
xcascode_copy mirror_gate VBC copy_drain VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy1 copy_drain IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy2 copy_drain IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy3 copy_drain IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy4 copy_drain IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy5 copy_drain IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy6 copy_drain IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy7 copy_drain IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy8 copy_drain IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* pmos mirror, 1 to 2.017
* l 4 keeps the copy within 0.5 to 1.6 percent (low) over the corners, although
* the two drains sit up to 0.57 V apart at ss
xmirror_input mirror_gate mirror_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 20 uA, gm/ID 4.3 (tt), mirror_gate 0.6 V at ss
xmirror_output1 VBN mirror_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12.1 l=4 ad=3.51 as=3.51 pd=24.78 ps=24.78 $ 0.8 percent wide, which centres full scale on 1.28 mA at tt
xmirror_output2 VBN mirror_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12.1 l=4 ad=3.51 as=3.51 pd=24.78 ps=24.78

* vbn diode, wide-swing like the array
xcascode_vbn VBN VBC diode_drain VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode1 diode_drain VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ 10 uA each, the array's replica
xdiode2 diode_drain VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xdiode3 diode_drain VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xdiode4 diode_drain VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* vbc branch
* the feed copy has no cascode, so VBC comes up from IREF alone and the bias
* cannot rest at zero current
xfeed1 feed IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xfeed2 feed IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xfeed3 feed IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xfeed4 feed IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xfeed_input feed feed VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xfeed_output VBC feed VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5.5 l=2 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ 13.75 uA
* The lower device of the stack is five units wide, so VBC leaves the binary cascodes 0.23 V
* during calibration at ss, 85 C, 1.71 V, where the REF switch lowers each tail by about 45 mV.
* With a one-unit stack they had 0.14 V, and a binary cell's current into REF moved 0.19 percent
* from its current into OUTP. The units' drains then sit at their vdsat at ss, -40 C (0.44 V),
* where the cascodes have 0.41 V.
xvbc_stack1 VBC VBC vbc_middle VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_stack2 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.75 l=2.1 ad=0.7975 as=0.7975 pd=6.08 ps=6.08

* power-down
xinverter_n PDb PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinverter_p PDb PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclamp_iref IREF PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_vbn VBN PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_vbc VBC PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease_mirror mirror_gate PDb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease_feed feed PDb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire est, run to the array
cvbn VBN VSSA 20f
cvbc VBC VSSA 20f

.ends bias
