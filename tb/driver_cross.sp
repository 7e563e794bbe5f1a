* switch driver crossing testbench

.param vdd=1.8

.include ../spice/clock_buffer.sp
.include ../spice/switch_driver.sp

* One unary switch pair and its calibration switch on each driver, the tail carrying the
* cell's 160 uA. The wire is the longest run from the driver row to the switch row, taken as
* the row's 200 um of minimum metal 2 in a bus at 0.3 um spacing: about 0.18 fF/um with both
* neighbours and 0.125 ohm/sq (the kit's Magic tech file), so 36 fF and 180 ohm, split as a pi.
.subckt switch_pair gate_p gate_n gate_c drain vssa
cnear_p gate_p vssa 18f
rwire_p gate_p far_p 180
cfar_p far_p vssa 18f
cnear_n gate_n vssa 18f
rwire_n gate_n far_n 180
cfar_n far_n vssa 18f
xswitch_p drain far_p tail vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch_n drain far_n tail vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch_c drain gate_c tail vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
itail tail vssa 160u
.ends switch_pair

* supplies, switch drains at the mid-scale output (250 ohm x 0.64 mA)
vdda vdda 0 {vdd}
vssa vssa 0 0
vdrain drain 0 {vdd-0.16}

* clock pin, 200 MHz, rising at 1 ns
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk clksrc clk 100
xclk clk vssa vssa ck vdda vssa clock_buffer

* data toggles 2.5 ns after every clock edge
vdata dsrc 0 pulse(0 {vdd} 8.5n 100p 100p 4.9n 10n)
rdata dsrc d 100

* FORCE asserted from 41 to 56 ns while data and clock keep running
vforce fsrc 0 pwl(0 0 41n 0 41.1n {vdd} 56n {vdd} 56.1n 0)
rforce fsrc force 100

xdut d ck force op on vdda vssa switch_driver
xload op on force drain vssa switch_pair

* the other eleven drivers on the clock, toggling with the same data
xdrv1 d ck vssa op1 on1 vdda vssa switch_driver
xdrv2 d ck vssa op2 on2 vdda vssa switch_driver
xdrv3 d ck vssa op3 on3 vdda vssa switch_driver
xdrv4 d ck vssa op4 on4 vdda vssa switch_driver
xdrv5 d ck vssa op5 on5 vdda vssa switch_driver
xdrv6 d ck vssa op6 on6 vdda vssa switch_driver
xdrv7 d ck vssa op7 on7 vdda vssa switch_driver
xdrv8 d ck vssa op8 on8 vdda vssa switch_driver
xdrv9 d ck vssa op9 on9 vdda vssa switch_driver
xdrv10 d ck vssa op10 on10 vdda vssa switch_driver
xdrv11 d ck vssa op11 on11 vdda vssa switch_driver
xload1 op1 on1 vssa drain vssa switch_pair
xload2 op2 on2 vssa drain vssa switch_pair
xload3 op3 on3 vssa drain vssa switch_pair
xload4 op4 on4 vssa drain vssa switch_pair
xload5 op5 on5 vssa drain vssa switch_pair
xload6 op6 on6 vssa drain vssa switch_pair
xload7 op7 on7 vssa drain vssa switch_pair
xload8 op8 on8 vssa drain vssa switch_pair
xload9 op9 on9 vssa drain vssa switch_pair
xload10 op10 on10 vssa drain vssa switch_pair
xload11 op11 on11 vssa drain vssa switch_pair

.tran 5p 58n

.control
save vdda ck op on
run
let half = v(vdda)[0]/2

* A failed measure leaves its vector undefined, and so does a crossing more than 2 ns after its
* edge. Either breaks the running extremes below, so nothing prints.

* six transitions, from the clock edge at 11 ns on
let ckq_start = 0
let cross_start = 10
set prev = start
foreach k 1 2 3 4 5 6
  let tedge = 10.9e-9 + ($k - 1)*5e-9
  meas tran tck$k when v(ck)=$&half rise=1 td=$&tedge
  meas tran tx$k when v(op)=v(on) cross=1 td=$&tedge
  meas tran vx$k find v(op) when v(op)=v(on) cross=1 td=$&tedge
  if tx$k > tedge + 2e-9
    unlet tx$k vx$k
  end
  let delay$k = tx$k - tck$k
  let ckq_n$k = (ckq_$prev + delay$k + abs(ckq_$prev - delay$k))/2
  let cross_n$k = (cross_$prev + vx$k - abs(cross_$prev - vx$k))/2
  set prev = n$k
end
let cross_frac = cross_$prev/v(vdda)[0]
let t_ck_q_ns = 1e9*ckq_$prev

* both outputs under FORCE, after 1 ns to settle
meas tran op_force max v(op) from=42n to=56n
meas tran on_force max v(on) from=42n to=56n
let force_low_v = (op_force + on_force + abs(op_force - on_force))/2

print cross_frac
print t_ck_q_ns
print force_low_v
rusage time
.endc

.end
