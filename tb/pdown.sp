grovedac pdown: power-down current, EN low, CLK at 200 MHz, CLK_CAL running, reference off, trims kept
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

* reference off: only its pin impedance remains
rreference reference_supply iref 20meg
vreference_supply reference_supply 0 {vdd}
creference iref 0 1p

* CLK left running at 200 MHz, data held at mid-scale
vclock clock_source 0 pulse(0 {vdd} 2.45n 100p 100p 2.4n 5n)
rclock clock_source clk 50
vhigh high_source 0 {vdd}
rhigh high_source high 100
vlow low_source 0 0
rlow low_source low 100

* CLK_CAL running, low at the operating point so that the clock gate's latch is open
vclock_cal clock_cal_source 0 pulse(0 {vddd} 10n 100p 100p 24.9n 50n)
rclock_cal clock_cal_source clk_cal 50
vreset reset_source 0 {vddd}
rreset reset_source rst_n 50
venable enable_source 0 0
renable enable_source en 50

vloadp vdda loadp 0
rloadp loadp outp 250
cloadp outp 0 0.5p
vloadn vdda loadn 0
rloadn loadn outn 250
cloadn outn 0 0.5p
crdy rdy 0 5f

xdut vdda 0 vddd 0 iref clk high low low low low low low low clk_cal rst_n en rdy outp outn grovedac_cells

* The codes kept from a cold start are the point of power-down, so the operating point starts every
* flop of the controller in its power-down state after a cold start (codes valid, every trim at 1111,
* the leakiest code, state OFF with its clock gated) from .ic on its slave latch. RST_N stays high.
* The current is printed only if the gated clock stays low and the kept codes stay set through the run.
.include $ROOT/build/ctrl/grovedac_ctrl_power_down.ic

* 40 CLK periods and 4 CLK_CAL periods from 100 ns. The current is steady by then, and a window
* from 1 to 1.5 us read the same total within 0.5 percent.
.control
save i(vvdda) i(vvddd) vddd xdut.xctrl.clk_gated xdut.xctrl.valid xdut.trim0 xdut.trim27
tran 100p 300n 0 1n
meas tran analog_current avg i(vvdda) from=100n to=300n
meas tran controller_current avg i(vvddd) from=100n to=300n
meas tran controller_voltage avg v(vddd) from=100n to=300n
meas tran gated_clock_max_v max v(xdut.xctrl.clk_gated) from=1n to=300n
meas tran valid_min_v min v(xdut.xctrl.valid) from=1n to=300n
meas tran trim_first_min_v min v(xdut.trim0) from=1n to=300n
meas tran trim_last_min_v min v(xdut.trim27) from=1n to=300n
let i_pd_ua = -(analog_current + controller_current) * 1e6
let i_pd_vdda_ua = -analog_current * 1e6
let i_pd_vddd_ua = -controller_current * 1e6
let low_v = 0.1 * controller_voltage
let high_v = 0.9 * controller_voltage
if gated_clock_max_v < low_v & valid_min_v > high_v & trim_first_min_v > high_v & trim_last_min_v > high_v
  echo "i_pd_ua = $&i_pd_ua"
  echo "i_pd_vdda_ua = $&i_pd_vdda_ua"
  echo "i_pd_vddd_ua = $&i_pd_vddd_ua"
else
  echo "the controller left its power-down state, so no current is printed"
end
rusage time
.endc
.end
