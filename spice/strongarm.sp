.subckt strongarm INP INN STROBE CMP VDDA VSSA

* tail and input pair
xtail tail STROBE VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput_p drain_p INP tail VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ offset sigma 2.8 mV (96 tt_mm instances), 4.2 mV at ff
xinput_n drain_n INN tail VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* latch
* lvt pmos catch the losing side above 0.95 V, so its buffer never fires on the common
* dip of a small input (with the plain pfet both fired and CMP kept 3 mV of memory)
xlatch_np set_b reset_b drain_p VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_nn reset_b set_b drain_n VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_pp set_b reset_b VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_pn reset_b set_b VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
xprecharge_op set_b STROBE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprecharge_on reset_b STROBE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprecharge_dp drain_p STROBE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprecharge_dn drain_n STROBE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* hvt PMOS here and in the SR latch, because between decisions and in power-down half of them
* sit off across the supply
xset_inv_p set set_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_inv_n set set_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xreset_inv_p reset reset_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_inv_n reset reset_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* sr latch
xq_p1 q_mid cmp_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq_p2 CMP reset q_mid VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq_n1 CMP reset VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xq_n2 CMP cmp_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xqb_p1 qb_mid CMP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_p2 cmp_b set qb_mid VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_n1 cmp_b set VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xqb_n2 cmp_b CMP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends strongarm
