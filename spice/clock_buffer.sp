.subckt clock_buffer CLK HOLD CK CKP VDDA VSSA

* pin stage, hvt PMOS here as elsewhere for power-down leakage
* The pin stage is a NOR, so HOLD parks CK high while the front end calibrates.
* The latches then sit still, and no clock edge disturbs VBN or the integrator.
xinn CKB CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 25 fF on the pin
xholdn CKB HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdp inner HOLD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ series pair, twice the single inverter's width
xinp CKB CLK inner VDDA sky130_fd_pr__pfet_01v8_hvt w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58

* trunk driver
xdrvn CK CKB VSSA VSSA sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdrvp CK CKB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 55 ps rise into 100 fF at tt
ctrunk CK VSSA 40f $ wire est, 200 um trunk along the driver row

* precharge clock
* CKP rises with CK but falls about 0.15 ns after it, so the latches' precharge starts only once
* their tails are off. With one clock for both, data that changed at the falling edge could pull
* a latch through its half-precharged side and the driver took the new code half a period early.
xdelay1n CKBD1 CKB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay1p CKBD1 CKB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay2n CKBD CKBD1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2p CKBD CKBD1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnandn1 CKP CKB nand_middle VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, falls into 60 fF in about 80 ps at tt
xnandn2 nand_middle CKBD VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnandp1 CKP CKB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ rises with CK
xnandp2 CKP CKBD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cprecharge CKP VSSA 40f $ wire est, a second trunk beside CK

.ends clock_buffer
