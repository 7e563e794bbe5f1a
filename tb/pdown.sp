grovedac pdown: power-down current, EN low, CLK stopped, CLK_CAL running, reference off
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

* CLK stopped low, data held at mid-scale
vclock clock_source 0 0
rclock clock_source clk 50
vhigh high_source 0 {vdd}
rhigh high_source high 100
vlow low_source 0 0
rlow low_source low 100

* CLK_CAL running, EN low, RST_N low at the start so that every flop is defined
vclock_cal clock_cal_source 0 pulse(0 {vddd} 0 100p 100p 24.9n 50n)
rclock_cal clock_cal_source clk_cal 50
vreset reset_source 0 pwl(0 0 100n 0 100.1n {vddd})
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

.control
save i(vvdda) i(vvddd) xdut.xctrl.clk_gated
tran 100p 1.5u 0 1n
meas tran analog_current avg i(vvdda) from=1u to=1.5u
meas tran controller_current avg i(vvddd) from=1u to=1.5u
meas tran gated_clock_max_v max v(xdut.xctrl.clk_gated) from=1u to=1.5u
let i_pd_ua = -(analog_current + controller_current) * 1e6
let i_pd_vdda_ua = -analog_current * 1e6
let i_pd_vddd_ua = -controller_current * 1e6
echo "i_pd_ua = $&i_pd_ua"
echo "i_pd_vdda_ua = $&i_pd_vdda_ua"
echo "i_pd_vddd_ua = $&i_pd_vddd_ua"
.endc
.end
