grovedac tone: 256-sample coherent full-scale tone near 19 MHz, trims at mid code
.include core_fixture.sp
.param vdd=1.8 vddd=1.8

adata [%vd(d7s 0) %vd(d6s 0) %vd(d5s 0) %vd(d4s 0) %vd(d3s 0) %vd(d2s 0) %vd(d1s 0) %vd(d0s 0)] data_source
.model data_source filesource (file="$ROOT/build/stimulus/long_tone.txt" amploffset=[0 0 0 0 0 0 0 0]
+ amplscale=[{vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd}] timeoffset=0 timescale=1 timerelative=false amplstep=false)

* preamble, 8 samples to settle and 256 samples of 25 cycles (19.53 MHz), to the edge of sample 288
.control
save i(vloadp) i(vloadn)
tran 0.1n 1.45u 0 0.25n
set wr_singlescale
set wr_vecnames
wrdata tone.dat i(vloadp) i(vloadn)
rusage time
.endc
.end
