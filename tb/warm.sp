grovedac warm: two warm wake-ups from the state after a cold start, EN 1 ns after and 1 ns before a CLK_CAL edge
.include ../spice/grovedac_cells.sp
.include ../spice/grovedac_core.sp
.include ../spice/bias.sp
.include ../spice/unary_array.sp
.include ../spice/switch_driver.sp
.include ../spice/thermo_decoder.sp
.include ../spice/clock_buffer.sp
.include ../spice/cal_frontend.sp
.include ../spice/strongarm.sp
.param vdd=1.8 vddd=1.8

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* 10 uA reference, off through each power-down and back with EN
ireference reference_supply iref pwl(0 10u 61n 10u 71n 0 261n 0 271n 10u 711n 10u 721n 0 909n 0 919n 10u)
rreference reference_supply iref 20meg
vreference_supply reference_supply 0 {vdd}
creference iref 0 1p

* CLK is held low throughout, as the system stops it in power-down, and the drivers' output latches
* keep code 255 without it. With CLK running at 200 MHz the run took 8.4 times the time points and
* gave the same settling and RDY times within 0.1 ns.
vclock clock_source 0 0
rclock clock_source clk 50

* CLK_CAL rises at 10 ns and every 50 ns after, low at the operating point so that the clock gate's latch is open
vclock_cal clock_cal_source 0 pulse(0 {vddd} 9.95n 100p 100p 24.9n 50n)
rclock_cal clock_cal_source clk_cal 50

* EN falls at 61 ns and 711 ns; it rises at 261 ns, 1 ns after a CLK_CAL edge, and at 909 ns, 1 ns before one
venable enable_source 0 pwl(0 {vddd} 60.95n {vddd} 61.05n 0 260.95n 0 261.05n {vddd} 710.95n {vddd} 711.05n 0
+ 908.95n 0 909.05n {vddd})
renable enable_source en 50
vreset reset_source 0 {vddd}
rreset reset_source rst_n 50

* code 255 held
vhigh high_source 0 {vdd}
rhigh high_source high 100

vloadp vdda loadp 0
rloadp loadp outp 250
cloadp outp 0 0.5p
vloadn vdda loadn 0
rloadn loadn outn 250
cloadn outn 0 0.5p
crdy rdy 0 5f

xdut vdda 0 vddd 0 iref clk high high high high high high high high clk_cal rst_n en rdy outp outn grovedac_cells

* Every flop of the controller starts in its state after RDY, as at the end of a cold start, and the
* operating point with EN high gives the analog nodes their state with the codes in use.
.include $ROOT/build/ctrl/grovedac_ctrl_ready.ic

* The drivers' output latches hold code 255 while CK is low. Left to the operating point, four binary
* latches came up the wrong way, and the first clock edge then moved VBC by 55 mV, which took over
* 60 ns to settle.
.ic v(xdut.xcore.up1)={vdd} v(xdut.xcore.up2)={vdd} v(xdut.xcore.up3)={vdd} v(xdut.xcore.up4)={vdd}
+ v(xdut.xcore.up5)={vdd} v(xdut.xcore.up6)={vdd} v(xdut.xcore.up7)={vdd}
+ v(xdut.xcore.un1)=0 v(xdut.xcore.un2)=0 v(xdut.xcore.un3)=0 v(xdut.xcore.un4)=0
+ v(xdut.xcore.un5)=0 v(xdut.xcore.un6)=0 v(xdut.xcore.un7)=0
+ v(xdut.xcore.bp4)={vdd} v(xdut.xcore.bp3)={vdd} v(xdut.xcore.bp2)={vdd} v(xdut.xcore.bp1)={vdd}
+ v(xdut.xcore.bp0)={vdd} v(xdut.xcore.bn4)=0 v(xdut.xcore.bn3)=0 v(xdut.xcore.bn2)=0
+ v(xdut.xcore.bn1)=0 v(xdut.xcore.bn0)=0

.control
save i(vloadp) v(rdy) v(vdda) v(iref) v(xdut.xcore.vbn) v(xdut.xcore.vbc)
tran 0.1n 1.359u 0 2n
set wr_singlescale
set wr_vecnames
wrdata warm.dat i(vloadp) v(rdy) v(vdda)
wrdata bias.dat v(iref) v(xdut.xcore.vbc) v(xdut.xcore.vbn)
rusage totiter traniter tranpoints tranaccept tranrej trantime
rusage time
.endc
.end
