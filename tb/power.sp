grovedac power: full-scale coherent tone near 19 MHz at 200 MS/s, controller on the kit's cells after RDY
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

* the 10 uA reference
ireference reference_supply iref 10u
rreference reference_supply iref 20meg
vreference_supply reference_supply 0 {vdd}
creference iref 0 1p

* 200 MHz clock, first rising edge at 5 ns
vclock clock_source 0 pulse(0 {vdd} 4.95n 100p 100p 2.4n 5n)
rclock clock_source clk 50

* data bits through their source impedance
adata [%vd(d7s 0) %vd(d6s 0) %vd(d5s 0) %vd(d4s 0) %vd(d3s 0) %vd(d2s 0) %vd(d1s 0) %vd(d0s 0)] data_source
.model data_source filesource (file="$ROOT/build/stimulus/tone.txt" amploffset=[0 0 0 0 0 0 0 0]
+ amplscale=[{vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd}] timeoffset=0 timescale=1 timerelative=false amplstep=false)
rd7 d7s d7 100
rd6 d6s d6 100
rd5 d5s d5 100
rd4 d4s d4 100
rd3 d3s d3 100
rd2 d2s d2 100
rd1 d1s d1 100
rd0 d0s d0 100

* CLK_CAL running, low at the operating point so that the clock gate's latch is open
vclock_cal clock_cal_source 0 pulse(0 {vddd} 10n 100p 100p 24.9n 50n)
rclock_cal clock_cal_source clk_cal 50
vreset reset_source 0 {vddd}
rreset reset_source rst_n 50
venable enable_source 0 {vddd}
renable enable_source en 50

* outputs: 250 ohm to VDDA and the filter input on each side
vloadp vdda loadp 0
rloadp loadp outp 250
cloadp outp 0 0.5p
vloadn vdda loadn 0
rloadn loadn outn 250
cloadn outn 0 0.5p
crdy rdy 0 5f

xdut vdda 0 vddd 0 iref clk d7 d6 d5 d4 d3 d2 d1 d0 clk_cal rst_n en rdy outp outn grovedac_cells

* A cold start would cost 6.6 us of simulation, so the operating point starts every flop of the
* controller in its state after RDY (trims at mid code) from .ic on its slave latch. The power is
* printed only if RDY stays high and the gated clock stays low through the run.
.include $ROOT/build/ctrl/grovedac_ctrl_ready.ic

* 64 samples of the tone after the preamble and 8 samples to settle, from the edge of sample 32
* (165 ns) to that of sample 96 (485 ns); VDDD over the six whole CLK_CAL periods inside
.control
save i(vvdda) v(vdda) i(vvddd) v(vddd) rdy xdut.xctrl.clk_gated
tran 0.1n 490n 0 0.25n
meas tran supply_current avg i(vvdda) from=165n to=485n
meas tran supply_voltage avg v(vdda) from=165n to=485n
meas tran controller_current avg i(vvddd) from=175n to=475n
meas tran controller_voltage avg v(vddd) from=175n to=475n
meas tran rdy_min_v min v(rdy) from=1n to=489n
meas tran gated_clock_max_v max v(xdut.xctrl.clk_gated) from=1n to=489n
let power_vdda_mw = -supply_current * supply_voltage * 1e3
let power_vddd_mw = -controller_current * controller_voltage * 1e3
let power_mw = power_vdda_mw + power_vddd_mw
echo "power_vdda_mw = $&power_vdda_mw"
echo "power_vddd_mw = $&power_vddd_mw"
if rdy_min_v > 0.9 * controller_voltage & gated_clock_max_v < 0.1 * controller_voltage
  echo "power_mw = $&power_mw"
else
  echo "the controller left its state after RDY, so no power is printed"
end
rusage time
.endc
.end
