.subckt switch_driver D CK FORCE OP ON VDDA VSSA

* Every PMOS is hvt. The plain pfet_01v8 at L=0.15 leaks about 48 nA/um at ff, 85 C (0.08 nA/um
* for hvt), which across the twelve drivers alone would exceed the power-down budget.

* data complement
xdbn DB D VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DB lags D by 30 ps, inside the 1.5 ns setup
xdbp DB D VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense amplifier, evaluates while CK is high
xtail TAIL CK VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.9 mA at full gate (nfet table, 452 uA/um, tt), SB or RB falls 65 ps after CK
xinp XS D TAIL VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ rail-to-rail data, offset does not matter
xinn XR DB TAIL VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlns SB RB XS VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnr RB SB XR VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlps SB RB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpr RB SB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The always-on device between XS and XR keeps the low side of the latch driven when D changes
* with CK held high, so a clock stopped high in power-down leaves no floating node. It is long
* so that it cannot pull XR after XS during evaluation: at L = 0.15 the two fell together and
* the latch now and then resolved on the load asymmetry of its outputs instead of on D.
xshort XS VDDA XR VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge, also of the inner nodes so the decision has no memory of the last code
xpcs SB CK VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ with the tail, 5 fF on CK
xpcr RB CK VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpxs XS CK VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpxr XR CK VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Each output is NAND(SB or RB, other output) with FORCE added, so it holds through precharge and an
* output falls only once the other has risen past the NMOS threshold. Strong pull-ups and weak
* series pull-downs then put the OP/ON crossing near 0.85 VDDA.
xhdr PU FORCE VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ shared, only one side rises at a time

* OP side
xpsp OP SB PU VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ OP at half supply 90 ps after SB, into the switch gate and 5 fF (tt)
xpcp OP ON PU VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncp OP ON MP VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.42 um in effect against 4 um above, so OP falls slowly
xnsp MP SB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnfp OP FORCE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ON side
xpsn ON RB PU VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcn ON OP PU VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncn ON OP MN VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsn MN RB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnfn ON FORCE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends switch_driver
