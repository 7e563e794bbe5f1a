* switch driver crossing testbench

.param vdd=1.8
* one array switch gate and its wire on each driver output
.param sw_w=4 sw_l=0.15 c_wire=5f

.include ../spice/clock_buffer.sp
.include ../spice/switch_driver.sp

* supplies and switch bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vswd swd 0 1.5
vsws sws 0 0.8

* clock pin, 200 MHz, rising at 1 ns
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk clksrc clk 100
xclk clk vssa ck vdda vssa clock_buffer

* data toggles 2.5 ns after every clock edge
vdata dsrc 0 pulse(0 {vdd} 8.5n 100p 100p 4.9n 10n)
rdata dsrc d 100

* FORCE asserted from 41 to 56 ns while data and clock keep running
vforce fsrc 0 pwl(0 0 41n 0 41.1n {vdd} 56n {vdd} 56.1n 0)
rforce fsrc force 100

xdut d ck force op on vdda vssa switch_driver
xswp swd op sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
xswn swd on sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwp op vssa {c_wire}
cwn on vssa {c_wire}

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
xswop1 swd op1 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwop1 op1 vssa {c_wire}
xswon1 swd on1 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwon1 on1 vssa {c_wire}
xswop2 swd op2 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwop2 op2 vssa {c_wire}
xswon2 swd on2 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwon2 on2 vssa {c_wire}
xswop3 swd op3 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwop3 op3 vssa {c_wire}
xswon3 swd on3 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwon3 on3 vssa {c_wire}
xswop4 swd op4 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwop4 op4 vssa {c_wire}
xswon4 swd on4 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwon4 on4 vssa {c_wire}
xswop5 swd op5 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwop5 op5 vssa {c_wire}
xswon5 swd on5 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwon5 on5 vssa {c_wire}
xswop6 swd op6 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwop6 op6 vssa {c_wire}
xswon6 swd on6 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwon6 on6 vssa {c_wire}
xswop7 swd op7 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwop7 op7 vssa {c_wire}
xswon7 swd on7 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwon7 on7 vssa {c_wire}
xswop8 swd op8 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwop8 op8 vssa {c_wire}
xswon8 swd on8 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwon8 on8 vssa {c_wire}
xswop9 swd op9 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwop9 op9 vssa {c_wire}
xswon9 swd on9 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwon9 on9 vssa {c_wire}
xswop10 swd op10 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwop10 op10 vssa {c_wire}
xswon10 swd on10 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwon10 on10 vssa {c_wire}
xswop11 swd op11 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwop11 op11 vssa {c_wire}
xswon11 swd on11 sws vssa sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58}
cwon11 on11 vssa {c_wire}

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
.endc

.end
