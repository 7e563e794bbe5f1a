grovedac latch_decision: StrongARM decision time at a 1 mV input, both signs
.include ../spice/controller_interface.sp
.include ../spice/strongarm.sp
.param vdd=1.8 vddd=1.8 sign=1

* inputs at the reset level of CAL and INTN, each on its own integrating capacitor; the
* difference takes the other sign for the first strobe, so the second one must flip CMP
.param vcm=1.05 vstep=1e-3
vvdda vdda 0 {vdd}
vcommon common_source 0 {vcm}
rcommon common_source inn 1k
vdifference positive_source common_source pwl(0 {-sign * vstep} 70n {-sign * vstep} 70.1n {sign * vstep})
rpositive positive_source inp 1k
xcap_p inp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcap_n inn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* strobes one CLK_CAL cycle long, as the controller drives them
vstrobe strobe_source 0 pulse(0 {vdd} 10n 100p 100p 50n 90n)
rstrobe strobe_source strobe 50

xlatch inp inn strobe cmp vdda 0 strongarm
xcmp_load cmp cmp_load vdda 0 controller_input

.csparam vdd={vdd}

.control
save v(strobe) v(cmp)
let half = 0.5 * vdd
set half = "$&half"
alterparam sign = 1
reset
tran 20p 160n
meas tran rise_s trig v(strobe) val=$half rise=2 targ v(cmp) val=$half td=95n rise=1
let rise_ns = rise_s * 1e9
set rise_ns = "$&rise_ns"
destroy all
alterparam sign = -1
reset
tran 20p 160n
meas tran fall_s trig v(strobe) val=$half rise=2 targ v(cmp) val=$half td=95n fall=1
let fall_ns = fall_s * 1e9
let decision_ns = fall_ns
if $rise_ns > fall_ns
  let decision_ns = $rise_ns
end
echo "decision_rise_ns = $rise_ns"
echo "decision_fall_ns = $&fall_ns"
echo "decision_ns = $&decision_ns"
rusage time
.endc
.end
