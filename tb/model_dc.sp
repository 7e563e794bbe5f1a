grovedac model DC points: cell currents of the extracted array, trim codes, output conductance, mirror ratio
.param v_low={vdd - 250*1.275m}
.param v_step={250*637.5u}

vvdda vdda 0 {vdd}
vpd pd 0 0

* the 10 uA bench reference of the transistor benches, so that the model and the
* transistors share one gain
ireference reference_supply iref 10u
rreference reference_supply iref 20meg
vreference_supply reference_supply 0 {vdd}
creference iref 0 1p
xbias iref pd vbn vbc vdda 0 bias

* sweep indices: the cell on CAL (0 for none), the cell on OUTP (1 to 7 unary, 8 to 12 binary
* bits 4 to 0, 0 for none), the trim code of every cell and the OUTP level. While a cell is on
* CAL its neighbour takes OUTP, so one sweep of the CAL cell gives both trim tables.
vcal_cell cal_cell 0 0
vout_select out_select 0 0
bout_cell out_cell 0 v = v(cal_cell) < 0.5 ? v(out_select) : (v(cal_cell) < 6.5 ? v(cal_cell) + 1 : 1)
vcode code 0 0
vlevel level 0 1

* switch levels from the indices; a unary cell on neither CAL nor OUTP sits on OUTN, and a
* binary cell off OUTP sits on OUTN unless REFEN steers it to REF
bup1 up1 0 v = abs(v(out_cell) - 1) < 0.5 ? {vdd} : 0
bup2 up2 0 v = abs(v(out_cell) - 2) < 0.5 ? {vdd} : 0
bup3 up3 0 v = abs(v(out_cell) - 3) < 0.5 ? {vdd} : 0
bup4 up4 0 v = abs(v(out_cell) - 4) < 0.5 ? {vdd} : 0
bup5 up5 0 v = abs(v(out_cell) - 5) < 0.5 ? {vdd} : 0
bup6 up6 0 v = abs(v(out_cell) - 6) < 0.5 ? {vdd} : 0
bup7 up7 0 v = abs(v(out_cell) - 7) < 0.5 ? {vdd} : 0
buc1 uc1 0 v = abs(v(cal_cell) - 1) < 0.5 ? {vdd} : 0
buc2 uc2 0 v = abs(v(cal_cell) - 2) < 0.5 ? {vdd} : 0
buc3 uc3 0 v = abs(v(cal_cell) - 3) < 0.5 ? {vdd} : 0
buc4 uc4 0 v = abs(v(cal_cell) - 4) < 0.5 ? {vdd} : 0
buc5 uc5 0 v = abs(v(cal_cell) - 5) < 0.5 ? {vdd} : 0
buc6 uc6 0 v = abs(v(cal_cell) - 6) < 0.5 ? {vdd} : 0
buc7 uc7 0 v = abs(v(cal_cell) - 7) < 0.5 ? {vdd} : 0
bun1 un1 0 v = {vdd} - v(up1) - v(uc1)
bun2 un2 0 v = {vdd} - v(up2) - v(uc2)
bun3 un3 0 v = {vdd} - v(up3) - v(uc3)
bun4 un4 0 v = {vdd} - v(up4) - v(uc4)
bun5 un5 0 v = {vdd} - v(up5) - v(uc5)
bun6 un6 0 v = {vdd} - v(up6) - v(uc6)
bun7 un7 0 v = {vdd} - v(up7) - v(uc7)
bbp4 bp4 0 v = abs(v(out_cell) - 8) < 0.5 ? {vdd} : 0
bbp3 bp3 0 v = abs(v(out_cell) - 9) < 0.5 ? {vdd} : 0
bbp2 bp2 0 v = abs(v(out_cell) - 10) < 0.5 ? {vdd} : 0
bbp1 bp1 0 v = abs(v(out_cell) - 11) < 0.5 ? {vdd} : 0
bbp0 bp0 0 v = abs(v(out_cell) - 12) < 0.5 ? {vdd} : 0
bbn4 bn4 0 v = {vdd} - v(bp4) - v(refen)
bbn3 bn3 0 v = {vdd} - v(bp3) - v(refen)
bbn2 bn2 0 v = {vdd} - v(bp2) - v(refen)
bbn1 bn1 0 v = {vdd} - v(bp1) - v(refen)
bbn0 bn0 0 v = {vdd} - v(bp0) - v(refen)
vrefen refen 0 {vdd}
vrefen_frontend refen_frontend 0 {vdd}

* every cell takes the same trim code, since a cell's reading never depends on another's trim
btrim0 t0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
btrim1 t1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btrim2 t2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btrim3 t3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))

xarray outp outn cal_array ref_array up1 up2 up3 up4 up5 up6 up7 un1 un2 un3 un4 un5 un6 un7
+ uc1 uc2 uc3 uc4 uc5 uc6 uc7 t0 t1 t2 t3 t0 t1 t2 t3 t0 t1 t2 t3 t0 t1 t2 t3 t0 t1 t2 t3 t0 t1 t2 t3 t0 t1 t2 t3
+ bp4 bp3 bp2 bp1 bp0 bn4 bn3 bn2 bn1 bn0 refen vbn vbc vdda 0 unary_array

* REF sensed between the array and the mirror diode, which sets its level
vref ref ref_array 0
xfrontend ref cal_frontend intn refen_frontend 0 vbn vbc vdda 0 cal_frontend

* CAL and INTN held at the REF level, the reset level of a decision, with the cell and the
* mirror output sensed apart. INTN left floating cost 100 Newton iterations a point, against 34.
ecal cal_hold 0 ref 0 1
eintn intn 0 ref 0 1
vcal_array cal_hold cal_array 0
vcal_mirror cal_frontend cal_hold 0

* OUTP at the low end, the middle or the top of its swing (level 0 to 2), or at the REF level
* (level 3), where the OUTP switch stands in for the REF switch on the same gate level
boutp outp_level 0 v = v(level) < 2.5 ? {v_low} + {v_step} * v(level) : v(ref_level)
vref_level ref_level 0 1
voutp outp_level outp 0
voutn outn 0 {vdd - v_step}

* the sweeps took 2,895 Newton iterations without this shunt and 1,994 with it, and it moves
* no reading by more than 2 pA
.option rshunt=1e12

* A point started from its neighbour's solution passes the default reltol of 1e-3 with its
* currents still up to 4 nA off, which gave a negative binary conductance. 1e-5 holds every
* reading within 10 pA of a cold op.
.option reltol=1e-5

.control
* The deck is read under HSPICE compatibility, which also makes every DC sweep point a cold op.
* ngspice sets its compatibility flags only when it reads a file, so an empty script is read
* after ngbehavior is cleared. The circuit and its mismatch draws stay as they were read.
set ngbehavior=std
echo "*ng_script" > standard.script
source standard.script

* the plots are destroyed before each sweep, so a failed sweep can never hand on a stale plot
set wr_vecnames
set wr_singlescale
set appendwrite

* each unary cell into CAL at every trim code, its neighbour into OUTP in the middle of the
* swing, binary section and extra LSB on REF, trim code inner and cell outer
alter vlevel dc = 1
destroy all
dc vcode 0 15 1 vcal_cell 1 7 1
wrdata points.dat v(refen) v(code) v(cal_cell) v(out_cell) v(level) i(vcal_array) i(vcal_mirror) i(vref) v(ref) i(voutp) v(outp)
unset wr_vecnames
let ref_level = mean(v(ref))

* every cell alone on OUTP at trim code 8 and REFEN low: unary cells at the top of the swing,
* binary cells at the middle, the top and the REF level
alter vref_level dc = $&ref_level
alter vrefen dc = 0
alter vcal_cell dc = 0
alter vcode dc = 8
alter vlevel dc = 2
destroy all
dc vout_select 1 7 1
wrdata points.dat v(refen) v(code) v(cal_cell) v(out_cell) v(level) i(vcal_array) i(vcal_mirror) i(vref) v(ref) i(voutp) v(outp)

destroy all
dc vlevel 1 3 1 vout_select 8 12 1
wrdata points.dat v(refen) v(code) v(cal_cell) v(out_cell) v(level) i(vcal_array) i(vcal_mirror) i(vref) v(ref) i(voutp) v(outp)
rusage time
.endc
.end
