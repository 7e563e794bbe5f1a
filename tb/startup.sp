grovedac startup: cold start and unary steps
.include ../spice/grovedac.sp
.include ../spice/grovedac_core.sp
.include ../spice/bias.sp
.include ../spice/unary_array.sp
.include ../spice/switch_driver.sp
.include ../spice/thermo_decoder.sp
.include ../spice/clock_buffer.sp
.include ../spice/cal_frontend.sp
.include ../spice/strongarm.sp
.param vdd=1.8 vddd=1.8

* supplies, ramped from 0 over the first 10 ns: the operating point at time 0 is then the circuit
* unpowered, which has one solution, and the latches and the bias take their state in the ramp, with
* RST_N low, 10 ns before reset ends and 41 ns before EN. Started at full supply, the operating point
* failed at every corner and left ngspice's transient operating point, which ran for over 60 minutes
* at some mismatch samples.
vvdda vdda 0 pwl(0 0 10n {vdd})
vvddd vddd 0 pwl(0 0 10n {vddd})

* 10 uA reference, on with EN
ireference reference_supply iref pwl(0 0 51n 0 61n 10u)
rreference reference_supply iref 20meg
vreference_supply reference_supply 0 pwl(0 0 10n {vdd})
creference iref 0 1p

* 200 MHz sample clock and the 20 MHz controller clock
* A filesource sets no breakpoints, so a time step can straddle its edges, and a step across a
* falling edge where the data changed let the latches take the new code half a period early. While
* the data steps (6.70 to 6.95 us) the clock therefore comes from a pulse source in series with the
* table, which is low there. Elsewhere the data is held, and resolving every edge of the calibration
* would triple its time points.
aclock [%vd(clock_table_out 0)] clock_table
.model clock_table filesource (file="$ROOT/build/stimulus/startup_clock.txt" amploffset=[0] amplscale=[{vdd}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
vclock_steps clock_source clock_table_out pulse(0 {vdd} 6.69995u 100p 100p 2.4n 5n 50)
rclock clock_source clk 50
vclock_cal clock_cal_source 0 pulse(0 {vddd} -0.05n 100p 100p 24.9n 50n)
rclock_cal clock_cal_source clk_cal 50

* EN rises 1 ns after a CLK_CAL edge
venable enable_source 0 pwl(0 0 50.95n 0 51.05n {vddd})
renable enable_source en 50
vreset reset_source 0 pwl(0 0 20n 0 20.1n {vddd})
rreset reset_source rst_n 50

* data: 255 through the cold start, then steps of 32 codes
adata [%vd(d7s 0) %vd(d6s 0) %vd(d5s 0) %vd(d4s 0) %vd(d3s 0) %vd(d2s 0) %vd(d1s 0) %vd(d0s 0)] data_source
.model data_source filesource (file="$ROOT/build/stimulus/startup.txt" amploffset=[0 0 0 0 0 0 0 0]
+ amplscale=[{vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd}] timeoffset=0 timescale=1 timerelative=false amplstep=false)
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
crdy rdy 0 5f

xdut vdda 0 vddd 0 iref clk d7 d6 d5 d4 d3 d2 d1 d0 clk_cal rst_n en rdy outp outn grovedac

.control
save i(vloadp) v(rdy) v(vdda) v(clk_cal) v(xdut.xcore.cal) v(xdut.xcore.intn) v(xdut.strobe) v(xdut.cmp_b) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5) v(xdut.trim6) v(xdut.trim7) v(xdut.trim8) v(xdut.trim9) v(xdut.trim10) v(xdut.trim11) v(xdut.trim12) v(xdut.trim13) v(xdut.trim14) v(xdut.trim15) v(xdut.trim16) v(xdut.trim17) v(xdut.trim18) v(xdut.trim19) v(xdut.trim20) v(xdut.trim21) v(xdut.trim22) v(xdut.trim23) v(xdut.trim24) v(xdut.trim25) v(xdut.trim26) v(xdut.trim27)
* the solver's own counters at the end of the bias wait and of each cell's search, on CLK_CAL edges
stop when time = 999.95n
stop when time = 1799.95n
stop when time = 2599.95n
stop when time = 3399.95n
stop when time = 4199.95n
stop when time = 4999.95n
stop when time = 5799.95n
stop when time = 6599.95n
tran 0.1n 6.951u 0 2n
repeat 8
rusage tranpoints traniter trantime
resume
end
rusage tranpoints traniter trantime
meas tran trim0 find v(xdut.trim0) at=6.95u
meas tran trim1 find v(xdut.trim1) at=6.95u
meas tran trim2 find v(xdut.trim2) at=6.95u
meas tran trim3 find v(xdut.trim3) at=6.95u
meas tran trim4 find v(xdut.trim4) at=6.95u
meas tran trim5 find v(xdut.trim5) at=6.95u
meas tran trim6 find v(xdut.trim6) at=6.95u
meas tran trim7 find v(xdut.trim7) at=6.95u
meas tran trim8 find v(xdut.trim8) at=6.95u
meas tran trim9 find v(xdut.trim9) at=6.95u
meas tran trim10 find v(xdut.trim10) at=6.95u
meas tran trim11 find v(xdut.trim11) at=6.95u
meas tran trim12 find v(xdut.trim12) at=6.95u
meas tran trim13 find v(xdut.trim13) at=6.95u
meas tran trim14 find v(xdut.trim14) at=6.95u
meas tran trim15 find v(xdut.trim15) at=6.95u
meas tran trim16 find v(xdut.trim16) at=6.95u
meas tran trim17 find v(xdut.trim17) at=6.95u
meas tran trim18 find v(xdut.trim18) at=6.95u
meas tran trim19 find v(xdut.trim19) at=6.95u
meas tran trim20 find v(xdut.trim20) at=6.95u
meas tran trim21 find v(xdut.trim21) at=6.95u
meas tran trim22 find v(xdut.trim22) at=6.95u
meas tran trim23 find v(xdut.trim23) at=6.95u
meas tran trim24 find v(xdut.trim24) at=6.95u
meas tran trim25 find v(xdut.trim25) at=6.95u
meas tran trim26 find v(xdut.trim26) at=6.95u
meas tran trim27 find v(xdut.trim27) at=6.95u
set wr_singlescale
set wr_vecnames
wrdata startup.dat i(vloadp) v(rdy) v(vdda)
wrdata decisions.dat v(clk_cal) v(xdut.xcore.cal) v(xdut.xcore.intn) v(xdut.strobe) v(xdut.cmp_b)
echo trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 > trims.dat
echo $&trim0 $&trim1 $&trim2 $&trim3 $&trim4 $&trim5 $&trim6 $&trim7 $&trim8 $&trim9 $&trim10 $&trim11 $&trim12 $&trim13 $&trim14 $&trim15 $&trim16 $&trim17 $&trim18 $&trim19 $&trim20 $&trim21 $&trim22 $&trim23 $&trim24 $&trim25 $&trim26 $&trim27 >> trims.dat

* select and trim levels change only at CLK_CAL edges, so a 10 ns grid is enough for them
set run = $curplot
setplot new
compose time start=0 stop=6.95u step=10n
setscale time
foreach cell 0 1 2 3 4 5 6
let sel$cell = interpolate({$run}.v(xdut.sel$cell))
end
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
let trim$bit = interpolate({$run}.v(xdut.trim$bit))
end
wrdata search.dat sel0 sel1 sel2 sel3 sel4 sel5 sel6 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27
rusage time
.endc
.end
