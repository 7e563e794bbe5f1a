grovedac REF match, the binary cells' currents into REF against their currents into OUTP
.param vdd=1.8
.param v_outp={vdd - 250*155u}
.include ../spice/bias.sp
.include ../spice/unary_array.sp
.include ../spice/cal_frontend.sp

vvdda vdda 0 {vdd}

* the array's own supply pin, which carries the extra LSB while it is dumped
vvdda_array vdda_array 0 {vdd}

* bench reference, a pmos mirror into the pin
iset reference_gate 0 10u
xreference_in reference_gate reference_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_out iref reference_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpin iref 0 1p
xbias iref 0 vbn vbc vdda 0 bias

* gate levels, set from the control section
vrefen refen 0 {vdd}
vbp4 bp4 0 0
vbp3 bp3 0 0
vbp2 bp2 0 0
vbp1 bp1 0 0
vbp0 bp0 0 0
vbn4 bn4 0 0
vbn3 bn3 0 0
vbn2 bn2 0 0
vbn1 bn1 0 0
vbn0 bn0 0 0

* OUTP is held by its sense source, OUTN carries the unary cells through its load
voutp outp 0 {v_outp}
rloadn vdda outn 250
cloadn outn 0 0.5p

* unary cells on OUTN at trim code 8
xarray outp outn cal ref_array 0 0 0 0 0 0 0 vdda vdda vdda vdda vdda vdda vdda 0 0 0 0 0 0 0
+ 0 0 0 vdda 0 0 0 vdda 0 0 0 vdda 0 0 0 vdda 0 0 0 vdda 0 0 0 vdda 0 0 0 vdda
+ bp4 bp3 bp2 bp1 bp0 bn4 bn3 bn2 bn1 bn0 refen vbn vbc vdda_array 0 unary_array

* REF is sensed between the array and the front end, whose mirror diode sets its level
vref ref ref_array 0
xfrontend ref cal intn refen 0 vbn vbc vdda 0 cal_frontend
cwire_ref ref 0 40f

.csparam vdd={vdd}
.csparam v_outp={v_outp}

.control
* REFEN steers the five cells and the extra LSB to REF together, so REF gives only their sum.
* Each cell is then steered alone to OUTP, with OUTP held first at its working level and then
* at the level that REF took. The OUTP switch is a copy of the REF switch on the same gate
* level, so the second reading is the cell's current into a bus at the REF level. The sum
* on REF is checked against the cells into OUTP and the extra LSB into its dump, which the
* array's supply pin carries while REFEN is low.
set cells = ( 4 3 2 1 0 )

* reference on REF
destroy all
op
let i_ref = i(vref)
let v_ref = v(ref)
let i_supply_on = -i(vvdda_array)
set i_ref = "$&i_ref"
set v_ref = "$&v_ref"
set i_supply_on = "$&i_supply_on"

* binary section on OUTN, extra LSB dumped
alter vrefen dc = 0
foreach cell $cells
  alter vbn$cell dc = $&vdd
end
destroy all
op
let i_extra = -i(vvdda_array) - $i_supply_on
set i_extra = "$&i_extra"

* each cell alone on OUTP, at the working level and at the REF level
set i_sum = 0
set err_max = 0
foreach cell $cells
  alter vbn$cell dc = 0
  alter vbp$cell dc = $&vdd
  alter voutp dc = $&v_outp
  destroy all
  op
  let i_outp = -i(voutp)
  set i_outp = "$&i_outp"
  alter voutp dc = $v_ref
  destroy all
  op
  let i_low = -i(voutp)
  let err = 100*abs(i_low/$i_outp - 1)
  let i_sum = $i_sum + $i_outp
  set i_sum = "$&i_sum"
  echo "err$cell = $&err"
  if err > $err_max
    set err_max = "$&err"
  end
  alter vbp$cell dc = 0
  alter vbn$cell dc = $&vdd
end

* the whole reference on REF against the same sources in operation
let i_operation = $i_sum + $i_extra
let err_total = 100*abs($i_ref/i_operation - 1)
let ref_err_pct = err_total
if $err_max > err_total
  let ref_err_pct = $err_max
end
let v_ref_v = $v_ref
let i_ref_ua = 1e6*$i_ref
let i_extra_ua = 1e6*$i_extra
print v_ref_v i_ref_ua i_extra_ua err_total ref_err_pct
rusage time
.endc
.end
