grovedac bias wake-up from power-down with the array on VBN and VBC
.param vdd=1.8
.include ../spice/bias.sp
.include ../spice/unary_array.sp

vdda VDDA 0 {vdd}
vssa VSSA 0 0

* power-down released at 200 ns
vpd pd_drive VSSA PULSE({vdd} 0 200n 100p 100p 10u 20u)
rpd pd_drive PD 100

* bench reference, off in power-down, a pmos mirror into the pin
iset reference_gate VSSA PWL(0 0 200n 0 201n 10u)
xreference_in reference_gate reference_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_out IREF reference_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpin IREF VSSA 1p

xbias IREF PD VBN VBC VDDA VSSA bias

* the whole array at code 255, trims at mid code
xunary1 OUTP OUTN CAL tail1 VDDA VSSA VSSA VBN VBC VSSA unary_cell
xunary2 OUTP OUTN CAL tail2 VDDA VSSA VSSA VBN VBC VSSA unary_cell
xunary3 OUTP OUTN CAL tail3 VDDA VSSA VSSA VBN VBC VSSA unary_cell
xunary4 OUTP OUTN CAL tail4 VDDA VSSA VSSA VBN VBC VSSA unary_cell
xunary5 OUTP OUTN CAL tail5 VDDA VSSA VSSA VBN VBC VSSA unary_cell
xunary6 OUTP OUTN CAL tail6 VDDA VSSA VSSA VBN VBC VSSA unary_cell
xunary7 OUTP OUTN CAL tail7 VDDA VSSA VSSA VBN VBC VSSA unary_cell
xtrim1 tail1 VSSA VSSA VSSA VDDA VBN VBC VDDA VSSA trim_cell
xtrim2 tail2 VSSA VSSA VSSA VDDA VBN VBC VDDA VSSA trim_cell
xtrim3 tail3 VSSA VSSA VSSA VDDA VBN VBC VDDA VSSA trim_cell
xtrim4 tail4 VSSA VSSA VSSA VDDA VBN VBC VDDA VSSA trim_cell
xtrim5 tail5 VSSA VSSA VSSA VDDA VBN VBC VDDA VSSA trim_cell
xtrim6 tail6 VSSA VSSA VSSA VDDA VBN VBC VDDA VSSA trim_cell
xtrim7 tail7 VSSA VSSA VSSA VDDA VBN VBC VDDA VSSA trim_cell
xbinary OUTP OUTN REF VDDA VDDA VDDA VDDA VDDA VSSA VSSA VSSA VSSA VSSA VSSA VBN VBC VDDA VSSA binary_cell

* output loads
rloadp VDDA OUTP 250
rloadn VDDA OUTN 250
cloadp OUTP VSSA 0.5p
cloadn OUTN VSSA 0.5p

* front-end diodes on CAL and REF
xcal_diode CAL CAL VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref_diode REF REF VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
save v(VBN)
tran 0.1n 1.4u 0 0.5n
meas tran vbn_final avg v(vbn) from=1.3u to=1.4u
if vbn_final > 0.5
  let vbn_error = abs(v(vbn) / vbn_final - 1)
  meas tran t_settled when vbn_error=0.001 fall=last
  let t_vbn_ns = (t_settled - 200n) * 1e9
  let vbn_v = vbn_final
  print t_vbn_ns vbn_v
end
.endc
.end
