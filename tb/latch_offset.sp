grovedac latch_offset: input offset of the StrongARM latch, by bisection of a DC input difference
.include ../spice/grovedac.sp
.include ../spice/strongarm.sp
.param vdd=1.8 vddd=1.8 vdiff=0

* inputs at the reset level of CAL and INTN, each on its own integrating capacitor
.param vcm=1.05
vvdda vdda 0 {vdd}
vcommon common_source 0 {vcm}
rcommon common_source inn 1k
vdifference positive_source common_source {vdiff}
rpositive positive_source inp 1k
xcap_p inp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcap_n inn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* one strobe after the inputs have settled
vstrobe strobe_source 0 pulse(0 {vdd} 10n 100p 100p 10n 40n)
rstrobe strobe_source strobe 50

xlatch inp inn strobe cmp vdda 0 strongarm
xcmp_load cmp cmp_load vdda 0 controller_input

.csparam vdd={vdd}

* CMP is 1 when INP lies above INN by more than the offset, so each decision halves the
* interval that holds the offset; 12 halvings of 40 mV leave 10 uV
.control
save v(cmp)
set low = -20e-3
set high = 20e-3
set undecided = 0
let upper = 0.75 * vdd
let lower = 0.25 * vdd
set upper = "$&upper"
set lower = "$&lower"
repeat 12
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vdiff = $middle
  reset
  tran 50p 16n
  meas tran decision find v(cmp) at=16n
  if decision > $upper
    set high = $middle
  end
  if decision < $lower
    set low = $middle
  end
  if decision >= $lower & decision <= $upper
    set undecided = 1
  end
  destroy all
end
let vos_mv = ($low + $high) / 2 * 1e3
if $undecided = 0 & abs(vos_mv) < 19.9
  echo "vos_mv = $&vos_mv"
else
  echo "a decision stayed between the rails, or the offset lies outside 20 mV"
end
rusage time
.endc
.end
