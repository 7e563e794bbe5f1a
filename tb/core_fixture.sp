* bench around grovedac_core: supplies, clock, outputs, static controller levels
.include ../spice/grovedac.sp
.include ../spice/grovedac_core.sp
.include ../spice/bias.sp
.include ../spice/unary_array.sp
.include ../spice/switch_driver.sp
.include ../spice/thermo_decoder.sp
.include ../spice/clock_buffer.sp
.include ../spice/cal_frontend.sp
.include ../spice/strongarm.sp

* supplies and the 10 uA reference
vvdda vdda 0 {vdd}
ireference reference_supply iref 10u
rreference reference_supply iref 20meg
vreference_supply reference_supply 0 {vdd}
creference iref 0 1p

* 200 MHz clock through its source impedance, first rising edge at 5 ns
vclock clock_source 0 pulse(0 {vdd} 4.95n 100p 100p 2.4n 5n)
rclock clock_source clk 50

* data bits through their source impedance
rd7 d7s d7 100
rd6 d6s d6 100
rd5 d5s d5 100
rd4 d4s d4 100
rd3 d3s d3 100
rd2 d2s d2 100
rd1 d1s d1 100
rd0 d0s d0 100

* outputs: 250 ohm to VDDA and the filter input on each side
vloadp vdda loadp 0
rloadp loadp outp 250
cloadp outp 0 0.5p
vloadn vdda loadn 0
rloadn loadn outn 250
cloadn outn 0 0.5p

* controller levels: running, front end off, trims at mid code (1000)
vlow low_source 0 0
rlow low_source low 1k
vhigh high_source 0 {vdd}
rhigh high_source high 1k

* the core ahead of every other device, so that its bias, array and front end draw a mismatch
* sample's values in the order of the model's DC deck
xdut vdda 0 iref clk d7 d6 d5 d4 d3 d2 d1 d0 outp outn low low high low
+ low low low low low low low
+ high low low low high low low low high low low low high low low low high low low low high low low low high low low low
+ cmp grovedac_core
xcmp_load cmp cmp_load vdda 0 controller_input
