.subckt cal_frontend REF CAL INTN REFEN INTRST VBN VBC VDDA VSSA wunit=0.55 lunit=2.1

* mirror
* REF is the diode gate, 0.82 V at ss, 1.71 V. The ratio sigma is 0.16 to 0.24 percent over the
* corners on the drawn block, 24 fingers a side that each draw their own mismatch (mirror_ratio
* bench, 50 samples a corner)
* REF is left where the diode puts it. A mirror twice as wide lifted it 0.09 V, but left CAL
* 85 mV of window at ff, so the binary cascodes get their room at ss, 85 C from VBC instead.
xmirror_in source_in REF VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=450 l=4.5 ad=130.5 as=130.5 pd=900.6 ps=900.6 $ 160 uA, gm/ID 7.1 (tt) and 8.8 (ss) at l 4, 20 pF on REF
xmirror_out source_out REF VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=450 l=4.5 ad=130.5 as=130.5 pd=900.6 ps=900.6
xcascode_in REF casc source_in VDDA sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 ad=116 as=116 pd=800.6 ps=800.6 $ wide for a low vdsat, at ff it shares 0.58 V with the mirror and keeps CAL 179 mV of window at 1.71 V (146 mV at w=200)
xcascode_out CAL casc source_out VDDA sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 ad=116 as=116 pd=800.6 ps=800.6

* cascode gate bias
xbias_diode casc casc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ 10 uA, keeps the mirror 0.18 to 0.21 V above vdsat
xbias_enable casc REFEN bias_drain VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_cascode bias_drain VBC bias_source VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_unit bias_source VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w={wunit} l={lunit} ad={0.29*wunit} as={0.29*wunit} pd={2*wunit+0.58} ps={2*wunit+0.58} $ the array's unit

* off state
xoff_ref REF REFEN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_casc casc REFEN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
xreset_inv_p intrst_b INTRST VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, INTRST stays high after RDY and in power-down
xreset_inv_n intrst_b INTRST VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xreset_pn CAL INTRST REF VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the reset at ss, the pmos at tt and ff
xreset_pp CAL intrst_b REF VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreset_nn INTN INTRST REF VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_np INTN intrst_b REF VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* charge injection dummies
* charge that the switches leave on REF moves the mirror gate, and the output then
* integrates all of it onto CAL alone (20 mV at ff without the REF dummies)
xdummy_rn REF intrst_b REF VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_rp REF INTRST REF VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummy_pn CAL intrst_b CAL VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_pp CAL INTRST CAL VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_nn INTN intrst_b INTN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_np INTN INTRST INTN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrators
xcap_p CAL VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF, 0.5 uA gives 40 mV in 100 ns with the bus
xcap_n INTN VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends cal_frontend
