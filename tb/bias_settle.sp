grovedac bias wake-up from power-down with the array and the front end on VBN and VBC
.param vdd=1.8
.include ../spice/bias.sp
.include ../spice/unary_array.sp
.include ../spice/cal_frontend.sp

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

* the whole array at code 255, trims at mid code, front end off
xarray OUTP OUTN CAL REF VDDA VDDA VDDA VDDA VDDA VDDA VDDA VSSA VSSA VSSA VSSA VSSA VSSA VSSA
+ VSSA VSSA VSSA VSSA VSSA VSSA VSSA
+ VSSA VSSA VSSA VDDA VSSA VSSA VSSA VDDA VSSA VSSA VSSA VDDA VSSA VSSA VSSA VDDA
+ VSSA VSSA VSSA VDDA VSSA VSSA VSSA VDDA VSSA VSSA VSSA VDDA
+ VDDA VDDA VDDA VDDA VDDA VSSA VSSA VSSA VSSA VSSA VSSA VBN VBC VDDA VSSA unary_array
xfrontend REF CAL INTN VSSA VSSA VBN VBC VDDA VSSA cal_frontend

* output loads
vloadp VDDA loadp 0
rloadp loadp OUTP 250
rloadn VDDA OUTN 250
cloadp OUTP VSSA 0.5p
cloadn OUTN VSSA 0.5p

.control
save v(VBN) i(vloadp)
tran 0.1n 1.4u 0 0.5n
meas tran vbn_final avg v(vbn) from=1.3u to=1.4u
meas tran out_final avg i(vloadp) from=1.3u to=1.4u
if vbn_final > 0.5
  let vbn_error = abs(v(vbn) / vbn_final - 1)
  meas tran t_settled when vbn_error=0.001 fall=last
  let t_vbn_ns = (t_settled - 200n) * 1e9
  let vbn_v = vbn_final
  print t_vbn_ns vbn_v
end

* overshoot of VBN and of the array's current into OUTP through the wake
meas tran vbn_peak max v(vbn) from=200n to=1.3u
meas tran out_peak max i(vloadp) from=200n to=1.3u
if out_final > 1m
  let vbn_peak_pct = (vbn_peak / vbn_final - 1) * 100
  let out_peak_pct = (out_peak / out_final - 1) * 100
  let out_final_ma = out_final * 1e3
  print vbn_peak_pct out_peak_pct out_final_ma
end
rusage time
.endc
.end
