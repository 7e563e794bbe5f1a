.subckt clock_buffer CLK HOLD PD CK VDDA VSSA

* pin stage, hvt PMOS here as elsewhere for power-down leakage
* The pin stage is a NOR, so HOLD parks CK high while the front end calibrates and PD parks it in
* power-down, where CLK may keep running. The latches then sit still, and no clock edge disturbs
* VBN or the integrator or draws current from VDDA.
xinn CKB CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 25 fF on the pin
xholdn CKB HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn CKB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdp upper PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ twice the CLK device, so the three in series pull up like the pair before
xholdp inner HOLD upper VDDA sky130_fd_pr__pfet_01v8_hvt w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
xinp CKB CLK inner VDDA sky130_fd_pr__pfet_01v8_hvt w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ next to the output, so a falling CLK finds the stack above it charged

* trunk driver
xdrvn CK CKB VSSA VSSA sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdrvp CK CKB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 55 ps rise into 100 fF at tt
ctrunk CK VSSA 40f $ wire est, 200 um trunk along the driver row

.ends clock_buffer
