grovedac codes: settled output at 32 spread codes, trims at mid code
.include core_fixture.sp
.param vdd=1.8 vddd=1.8

adata [%vd(d7s 0) %vd(d6s 0) %vd(d5s 0) %vd(d4s 0) %vd(d3s 0) %vd(d2s 0) %vd(d1s 0) %vd(d0s 0)] data_source
.model data_source filesource (file="$ROOT/build/stimulus/codes.txt" amploffset=[0 0 0 0 0 0 0 0]
+ amplscale=[{vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd}] timeoffset=0 timescale=1 timerelative=false amplstep=false)

.control
save i(vloadp)
tran 0.1n 450n 0 0.25n
set wr_singlescale
set wr_vecnames
wrdata codes.dat i(vloadp)
rusage time
.endc
.end
