grovedac power: full-scale coherent tone near 19 MHz at 200 MS/s
.include core_fixture.sp
.param vdd=1.8 vddd=1.8

adata [%vd(d7s 0) %vd(d6s 0) %vd(d5s 0) %vd(d4s 0) %vd(d3s 0) %vd(d2s 0) %vd(d1s 0) %vd(d0s 0)] data_source
.model data_source filesource (file="$ROOT/build/stimulus/tone.txt" amploffset=[0 0 0 0 0 0 0 0]
+ amplscale=[{vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd}] timeoffset=0 timescale=1 timerelative=false amplstep=false)

* 64 samples of the tone after the preamble and 8 samples to settle, from the edge of sample 32
* (165 ns) to that of sample 96 (485 ns)
.control
save i(vvdda) v(vdda)
tran 0.1n 490n 0 0.25n
meas tran supply_current avg i(vvdda) from=165n to=485n
meas tran supply_voltage avg v(vdda) from=165n to=485n
let power_mw = -supply_current * supply_voltage * 1e3
echo "power_mw = $&power_mw"
.endc
.end
