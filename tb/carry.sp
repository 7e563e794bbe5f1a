grovedac carry: mid-scale major-carry step, codes 127 and 128 alternating
.include core_fixture.sp
.param vdd=1.8 vddd=1.8

adata [%vd(d7s 0) %vd(d6s 0) %vd(d5s 0) %vd(d4s 0) %vd(d3s 0) %vd(d2s 0) %vd(d1s 0) %vd(d0s 0)] data_source
.model data_source filesource (file="$ROOT/build/stimulus/carry.txt" amploffset=[0 0 0 0 0 0 0 0]
+ amplscale=[{vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd}] timeoffset=0 timescale=1 timerelative=false amplstep=false)

.control
save i(vloadp) i(vloadn)
tran 10p 240n 0 40p
set wr_singlescale
set wr_vecnames
wrdata carry.dat i(vloadp) i(vloadn)
rusage time
.endc
.end
