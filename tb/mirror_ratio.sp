grovedac front-end mirror ratio: I(CAL)/I(REF) - 1 at the reference current, one operating point a sample
.param vdd=1.8
.include ../spice/cal_frontend.sp

vdda VDDA 0 {vdd}
vssa VSSA 0 0

* reference current out of REF: the binary section and the extra LSB, 32 LSB of 5 uA
iref REF VSSA 160u

* CAL held at the level of REF, the output current read by the sense source
ecal cal_hold VSSA REF VSSA 1
vsense CAL cal_hold 0

* calibration levels
vrefen REFEN VSSA {vdd}
vintrst INTRST VSSA 0

* VBN from one array unit at 10 uA
ivbn VDDA VBN 10u
xvbn_unit VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* VBC from the stack of the bias block at its density, one upper unit over five lower ones
ivbc VDDA VBC 13.33u
xvbc_upper VBC VBC vbc_middle VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower1 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower2 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower3 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower4 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xvbc_lower5 vbc_middle VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.55 l=2.1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

xfrontend REF CAL INTN REFEN INTRST VBN VBC VDDA VSSA cal_frontend

.control
op
let ratio_error_pct = (i(vsense) / 160e-6 - 1) * 100
let v_ref_v = v(REF)
let v_vbc_v = v(VBC)
print ratio_error_pct v_ref_v v_vbc_v
rusage time
.endc
.end
