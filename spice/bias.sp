.subckt bias IREF PD VBN VBC VDDA VSSA

* IREF is copied up eightfold into the VBN diode, because 10 uA alone would settle
* the pin's 1 pF and the array's 1.3 pF far too slowly

* input, two-high stacks of units at 1.25 uA
* The cascode gates sit on IREF, not on VBC, so that the pin has its diode as soon as it
* rises. With VBC on the gates IREF had no path until VBC was up after power-down, and
* overshot by 0.2 V.
* More area here would lower the gain error further, but every gate sits on the pin, which
* 10 uA charges, and VBN then misses 300 ns at ff.
xcascode_input IREF IREF input_drain VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, so the stacks keep their vdsat under the cascode
xinput1_1 input_drain IREF input_middle1 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ the copy ratio's sigma near 0.9 percent (10 samples), against 1.9 for four single units at 2.5 uA
xinput1_2 input_middle1 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xinput2_1 input_drain IREF input_middle2 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xinput2_2 input_middle2 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xinput3_1 input_drain IREF input_middle3 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xinput3_2 input_middle3 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xinput4_1 input_drain IREF input_middle4 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xinput4_2 input_middle4 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xinput5_1 input_drain IREF input_middle5 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xinput5_2 input_middle5 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xinput6_1 input_drain IREF input_middle6 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xinput6_2 input_middle6 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xinput7_1 input_drain IREF input_middle7 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xinput7_2 input_middle7 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xinput8_1 input_drain IREF input_middle8 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xinput8_2 input_middle8 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* copy, 20 uA
xcascode_copy mirror_gate IREF copy_drain VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the input cascode's density, so both stacks see one drain voltage
xcopy1_1 copy_drain IREF copy_middle1 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy1_2 copy_middle1 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy2_1 copy_drain IREF copy_middle2 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy2_2 copy_middle2 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy3_1 copy_drain IREF copy_middle3 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy3_2 copy_middle3 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy4_1 copy_drain IREF copy_middle4 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy4_2 copy_middle4 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy5_1 copy_drain IREF copy_middle5 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy5_2 copy_middle5 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy6_1 copy_drain IREF copy_middle6 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy6_2 copy_middle6 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy7_1 copy_drain IREF copy_middle7 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy7_2 copy_middle7 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy8_1 copy_drain IREF copy_middle8 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy8_2 copy_middle8 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy9_1 copy_drain IREF copy_middle9 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy9_2 copy_middle9 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy10_1 copy_drain IREF copy_middle10 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy10_2 copy_middle10 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy11_1 copy_drain IREF copy_middle11 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy11_2 copy_middle11 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy12_1 copy_drain IREF copy_middle12 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy12_2 copy_middle12 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy13_1 copy_drain IREF copy_middle13 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy13_2 copy_middle13 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy14_1 copy_drain IREF copy_middle14 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy14_2 copy_middle14 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy15_1 copy_drain IREF copy_middle15 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy15_2 copy_middle15 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy16_1 copy_drain IREF copy_middle16 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcopy16_2 copy_middle16 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* feed of VBC, 5 uA, without a cascode, since its ratio sets only the level of VBC
xfeed1_1 feed IREF feed_middle1 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xfeed1_2 feed_middle1 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xfeed2_1 feed IREF feed_middle2 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xfeed2_2 feed_middle2 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xfeed3_1 feed IREF feed_middle3 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xfeed3_2 feed_middle3 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xfeed4_1 feed IREF feed_middle4 VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xfeed4_2 feed_middle4 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* pmos mirror
xmirror_input mirror_gate mirror_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 20 uA, gm/ID 4.3 (tt)
xmirror_output1 VBN mirror_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12.14 l=4 ad=3.52 as=3.52 pd=24.86 ps=24.86 $ 1.2 percent wide, which centres full scale on 1.276 mA at tt
xmirror_output2 VBN mirror_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12.14 l=4 ad=3.52 as=3.52 pd=24.86 ps=24.86
xmirror_output3 VBN mirror_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12.14 l=4 ad=3.52 as=3.52 pd=24.86 ps=24.86
xmirror_output4 VBN mirror_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12.14 l=4 ad=3.52 as=3.52 pd=24.86 ps=24.86

* vbn diode, eight units at 10 uA, wide-swing like the array
* The cascode takes a local copy of VBC, which rises with VBN, because the array's gates
* hold VBC back, and a VBN diode without its path until then overshot by 2 to 5 percent.
xcascode_vbn VBN vbc_local diode_drain VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the array cascodes' 5 uA/um
xdiode1 diode_drain VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ the array's unit; eight cut the diode's part of the gain error by 1.4 against four, and VBN still carries under 1.4 pF
xdiode2 diode_drain VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xdiode3 diode_drain VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xdiode4 diode_drain VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xdiode5 diode_drain VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xdiode6 diode_drain VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xdiode7 diode_drain VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xdiode8 diode_drain VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* vbc branch, 80 uA
* 80 uA brings VBC up with VBN after power-down. The stack runs an upper unit at 13.3 uA and
* a lower one at 2.7 uA, which leaves the units below vdsat at full scale. A VBC that gives
* them 50 mV lifts ref_match_hot to 0.21 percent against its 0.1.
xfeed_input feed feed VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, lvt and short for a vdsat near 0.2 V, so the outputs stay saturated under VBC at ss
xfeed_output1 VBC feed VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfeed_output2 VBC feed VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfeed_output3 VBC feed VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfeed_output4 VBC feed VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfeed_output5 VBC feed VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfeed_output6 VBC feed VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfeed_output7 VBC feed VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfeed_output8 VBC feed VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vbc stack, units only
xvbc_upper1 VBC VBC vbc_middle VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_upper2 VBC VBC vbc_middle VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_upper3 VBC VBC vbc_middle VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_upper4 VBC VBC vbc_middle VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_upper5 VBC VBC vbc_middle VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_upper6 VBC VBC vbc_middle VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower1 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower2 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower3 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower4 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower5 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower6 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower7 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower8 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower9 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower10 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower11 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower12 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower13 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower14 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower15 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower16 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower17 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower18 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower19 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower20 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower21 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower22 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower23 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower24 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower25 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower26 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower27 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower28 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower29 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower30 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* local vbc, 40 uA, the main stack's density
xfeed_local1 vbc_local feed VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfeed_local2 vbc_local feed VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfeed_local3 vbc_local feed VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfeed_local4 vbc_local feed VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlocal_upper1 vbc_local vbc_local local_middle VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlocal_upper2 vbc_local vbc_local local_middle VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlocal_upper3 vbc_local vbc_local local_middle VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlocal_lower1 local_middle vbc_local VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlocal_lower2 local_middle vbc_local VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlocal_lower3 local_middle vbc_local VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlocal_lower4 local_middle vbc_local VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlocal_lower5 local_middle vbc_local VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlocal_lower6 local_middle vbc_local VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlocal_lower7 local_middle vbc_local VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlocal_lower8 local_middle vbc_local VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlocal_lower9 local_middle vbc_local VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlocal_lower10 local_middle vbc_local VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlocal_lower11 local_middle vbc_local VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlocal_lower12 local_middle vbc_local VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlocal_lower13 local_middle vbc_local VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlocal_lower14 local_middle vbc_local VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlocal_lower15 local_middle vbc_local VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* power-down
xinverter_n PDb PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinverter_p PDb PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt, because it is off with the full supply across it through the whole power-down
xclamp_iref IREF PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_vbn VBN PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_vbc VBC PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_local vbc_local PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease_mirror mirror_gate PDb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease_feed feed PDb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire est, run to the array
cvbn VBN VSSA 20f
cvbc VBC VSSA 20f

.ends bias
