grovedac agree: settled output at the 32 spread codes, trims at mid code and then at the model's codes, one clock pulse a code

* the fixture's core, with the trims on their own nodes
xdut vdda 0 iref clk d7 d6 d5 d4 d3 d2 d1 d0 outp outn low low high low
+ low low low low low low low
+ trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14
+ trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ cmp grovedac_core

* CLK pulses once for each code, so that a held output sees no re-latch edge. This source takes
* the place of the fixture's running clock, behind the same 50 ohm.
aclock [%vd(clock_source 0)] clock_table
.model clock_table filesource (file="agree_clock.txt" amploffset=[0] amplscale=[{vdd}] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)

adata [%vd(d7s 0) %vd(d6s 0) %vd(d5s 0) %vd(d4s 0) %vd(d3s 0) %vd(d2s 0) %vd(d1s 0) %vd(d0s 0)] data_source
.model data_source filesource (file="agree_data.txt" amploffset=[0 0 0 0 0 0 0 0]
+ amplscale=[{vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd}] timeoffset=0 timescale=1 timerelative=false amplstep=false)

* trims: mid code, then the model's codes, each through 1k
atrim [%vd(trim_source27 0) %vd(trim_source26 0) %vd(trim_source25 0) %vd(trim_source24 0)
+ %vd(trim_source23 0) %vd(trim_source22 0) %vd(trim_source21 0) %vd(trim_source20 0)
+ %vd(trim_source19 0) %vd(trim_source18 0) %vd(trim_source17 0) %vd(trim_source16 0)
+ %vd(trim_source15 0) %vd(trim_source14 0) %vd(trim_source13 0) %vd(trim_source12 0)
+ %vd(trim_source11 0) %vd(trim_source10 0) %vd(trim_source9 0) %vd(trim_source8 0)
+ %vd(trim_source7 0) %vd(trim_source6 0) %vd(trim_source5 0) %vd(trim_source4 0)
+ %vd(trim_source3 0) %vd(trim_source2 0) %vd(trim_source1 0) %vd(trim_source0 0)] trim_table
.model trim_table filesource (file="agree_trims.txt"
+ amploffset=[0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ amplscale=[{vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd}
+ {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
rtrim27 trim_source27 trim27 1k
rtrim26 trim_source26 trim26 1k
rtrim25 trim_source25 trim25 1k
rtrim24 trim_source24 trim24 1k
rtrim23 trim_source23 trim23 1k
rtrim22 trim_source22 trim22 1k
rtrim21 trim_source21 trim21 1k
rtrim20 trim_source20 trim20 1k
rtrim19 trim_source19 trim19 1k
rtrim18 trim_source18 trim18 1k
rtrim17 trim_source17 trim17 1k
rtrim16 trim_source16 trim16 1k
rtrim15 trim_source15 trim15 1k
rtrim14 trim_source14 trim14 1k
rtrim13 trim_source13 trim13 1k
rtrim12 trim_source12 trim12 1k
rtrim11 trim_source11 trim11 1k
rtrim10 trim_source10 trim10 1k
rtrim9 trim_source9 trim9 1k
rtrim8 trim_source8 trim8 1k
rtrim7 trim_source7 trim7 1k
rtrim6 trim_source6 trim6 1k
rtrim5 trim_source5 trim5 1k
rtrim4 trim_source4 trim4 1k
rtrim3 trim_source3 trim3 1k
rtrim2 trim_source2 trim2 1k
rtrim1 trim_source1 trim1 1k
rtrim0 trim_source0 trim0 1k

.control
save i(vloadp) i(vloadn)
tran 0.1n $STOP 0 0.25n
set wr_singlescale
set wr_vecnames
wrdata agree.dat i(vloadp) i(vloadn)
rusage time
.endc
.end
