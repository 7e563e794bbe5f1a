grovedac array DC: each unary cell against the calibration reference through the front-end mirror
.param vdd=1.8
.include ../spice/bias.sp
.include ../spice/unary_array.sp
.include ../spice/cal_frontend.sp

vdda VDDA 0 {vdd}
vssa VSSA 0 0
vpd pd_drive VSSA 0
rpd pd_drive PD 100

* bench reference, a pmos mirror into the pin
iset reference_gate VSSA 10u
xreference_in reference_gate reference_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_out IREF reference_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpin IREF VSSA 1p

xbias IREF PD VBN VBC VDDA VSSA bias

* calibration levels: drivers forced low, binary section and extra LSB on REF
vup up VSSA {vdd}
vun un VSSA 0
vrefen REFEN VSSA {vdd}
vintrst INTRST VSSA 0

* one select and one trim code per cell, set from the control section
vuc1 uc1 VSSA 0
vuc2 uc2 VSSA 0
vuc3 uc3 VSSA 0
vuc4 uc4 VSSA 0
vuc5 uc5 VSSA 0
vuc6 uc6 VSSA 0
vuc7 uc7 VSSA 0
vup1 up1 VSSA {vdd}
vup2 up2 VSSA {vdd}
vup3 up3 VSSA {vdd}
vup4 up4 VSSA {vdd}
vup5 up5 VSSA {vdd}
vup6 up6 VSSA {vdd}
vup7 up7 VSSA {vdd}
vtrim trim VSSA 0

xarray OUTP OUTN CAL REF up1 up2 up3 up4 up5 up6 up7 un un un un un un un uc1 uc2 uc3 uc4 uc5 uc6 uc7
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ un un un un un un un un un un REFEN VBN VBC VDDA VSSA unary_array
xfrontend REF CAL INTN REFEN INTRST VBN VBC VDDA VSSA cal_frontend

* CAL held at the reset level, so the sense source reads the cell less the mirrored reference
ecal cal_hold VSSA REF VSSA 1
vsense cal_hold CAL 0

* output loads
rloadp VDDA OUTP 250
rloadn VDDA OUTN 250

* small-signal probes for the VBN and output bus capacitance
iprobe_vbn VSSA VBN dc 0 ac 0
iprobe_outp VSSA OUTP dc 0 ac 0

.csparam vdd={vdd}

.control
* results are kept in variables and the plots destroyed before every op, so a failed
* op never hands on a stale current
set cells = ( 1 2 3 4 5 6 7 )
set supply = "$&vdd"
set balance_min = 99
set balance_max = -99
set step_sum = 0
foreach cell $cells
  alter vup$cell dc = 0
  alter vuc$cell dc = $supply
  alter vtrim dc = 0
  destroy all
  op
  let current = i(vsense)
  set low = "$&current"
  alter vtrim dc = $supply
  destroy all
  op
  let current = i(vsense)
  set high = "$&current"
  alter vuc$cell dc = 0
  alter vup$cell dc = $supply

  * step from the whole trim range, balance where the difference crosses zero
  let low_current = $low
  let high_current = $high
  let step = (high_current - low_current) / 15
  let balance = -low_current / step
  let offset = (low_current + 7.5 * step) / 5e-6
  let step_sum = step + $step_sum
  set step_sum = "$&step_sum"
  echo "offset$cell = $&offset"
  echo "balance$cell = $&balance"
  if balance < $balance_min
    set balance_min = "$&balance"
  end
  if balance > $balance_max
    set balance_max = "$&balance"
  end
end
let step_ua = $step_sum / 7 * 1e6
let step_lsb = step_ua / 5
echo "step_ua = $&step_ua"
echo "step_lsb = $&step_lsb"
echo "balance_min = $balance_min"
echo "balance_max = $balance_max"

* capacitance from the imaginary part of each node's admittance at 10 MHz
alter @iprobe_vbn[acmag] = 1
destroy all
ac lin 1 10meg 10meg
let vbn_cap_pf = imag(1 / v(VBN)) / (2 * pi * 10e6) * 1e12
echo "vbn_cap_pf = $&vbn_cap_pf"
alter @iprobe_vbn[acmag] = 0
alter @iprobe_outp[acmag] = 1
destroy all
ac lin 1 10meg 10meg
let outp_cap_pf = imag(1 / v(OUTP)) / (2 * pi * 10e6) * 1e12
echo "outp_cap_pf = $&outp_cap_pf"
rusage time
.endc
.end
