grovedac array DC currents, one unary cell with its trim cell and the binary section
.param vdd=1.8
.include ../spice/bias.sp
.include ../spice/unary_cell.sp
.include ../spice/trim_cell.sp
.include ../spice/binary_cell.sp

vdda VDDA 0 {vdd}
vssa VSSA 0 0
vpd pd_drive VSSA 0
rpd pd_drive PD 100

* bench reference, a pmos mirror into the pin
iset reference_gate VSSA 10u
xreference_in reference_gate reference_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_out IREF reference_gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpin IREF VSSA 1p

xbias IREF PD VBN VBC VDDA VSSA bias

* gate levels, changed from the control section
vswp swp VSSA {vdd}
vswn swn VSSA 0
vswc swc VSSA 0
vt0 t0 VSSA 0
vt1 t1 VSSA 0
vt2 t2 VSSA 0
vt3 t3 VSSA 0
vp4 p4 VSSA 0
vp3 p3 VSSA 0
vp2 p2 VSSA 0
vp1 p1 VSSA 0
vp0 p0 VSSA 0
vn4 n4 VSSA {vdd}
vn3 n3 VSSA {vdd}
vn2 n2 VSSA {vdd}
vn1 n1 VSSA {vdd}
vn0 n0 VSSA {vdd}
vrefen refen VSSA 0

xunary OUTP OUTN CAL TAIL swp swn swc VBN VBC VSSA unary_cell
xtrim TAIL t0 t1 t2 t3 VBN VBC VDDA VSSA trim_cell
xbinary OUTP OUTN REF p4 p3 p2 p1 p0 n4 n3 n2 n1 n0 refen VBN VBC binary_supply VSSA binary_cell

* the binary cell's supply pin carries only the extra LSB's dump current
vdump VDDA binary_supply 0

* output loads, each through a sense source
rloadp VDDA loadp 250
rloadn VDDA loadn 250
vsensep loadp OUTP 0
vsensen loadn OUTN 0
cloadp OUTP VSSA 0.5p
cloadn OUTN VSSA 0.5p

* front-end diodes on CAL and REF, REF near 0.78 V at ss
xcal_diode cal_diode cal_diode VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vsensec cal_diode CAL 0
xref_diode ref_diode ref_diode VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vsenser ref_diode REF 0

.control
save i(vsensep) i(vsensec) i(vsenser) i(vdump) v(OUTP) v(REF) v(VDDA)

* results are kept in variables and old plots are destroyed before every op,
* so a failed op can never hand on a stale current
destroy all
op
let supply = v(vdda)
set high = "$&supply"

* unary cell into OUTP, trims 0000 to 1111
set first_code = 1
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        let level = $b3 * $high
        alter vt3 = $&level
        let level = $b2 * $high
        alter vt2 = $&level
        let level = $b1 * $high
        alter vt1 = $&level
        let level = $b0 * $high
        alter vt0 = $&level
        destroy all
        op
        let current = i(vsensep)
        if $first_code
          set trim_first = "$&current"
          set step_max = 0
          set step_min = 1
          set first_code = 0
        else
          let step = current - $trim_previous
          if step > $step_max
            set step_max = "$&step"
          end
          if step < $step_min
            set step_min = "$&step"
          end
        end
        set trim_previous = "$&current"
      end
    end
  end
end

* trims 0000, OUTP near VDDA and then at 1.39 V
alter vt0 = 0
alter vt1 = 0
alter vt2 = 0
alter vt3 = 0
destroy all
op
let current = i(vsensep)
let voltage = v(outp)
set unary_current = "$&current"
set unary_voltage = "$&voltage"
let shift = $high - 1.39 - 250 * current
alter vsensep = $&shift
destroy all
op
let current = i(vsensep)
let voltage = v(outp)
set low_current = "$&current"
set low_voltage = "$&voltage"
alter vsensep = 0

* unary cell into CAL
alter vswp = 0
alter vswc = $high
destroy all
op
let current = i(vsensec)
set cal_current = "$&current"
alter vswc = 0
alter vswn = $high

* binary cells into OUTP one at a time
alter vp4 = $high
alter vn4 = 0
destroy all
op
let current = i(vsensep)
set bit4 = "$&current"
alter vp4 = 0
alter vn4 = $high
alter vp3 = $high
alter vn3 = 0
destroy all
op
let current = i(vsensep)
set bit3 = "$&current"
alter vp3 = 0
alter vn3 = $high
alter vp2 = $high
alter vn2 = 0
destroy all
op
let current = i(vsensep)
set bit2 = "$&current"
alter vp2 = 0
alter vn2 = $high
alter vp1 = $high
alter vn1 = 0
destroy all
op
let current = i(vsensep)
set bit1 = "$&current"
alter vp1 = 0
alter vn1 = $high
alter vp0 = $high
alter vn0 = 0
destroy all
op
let current = i(vsensep)
set bit0 = "$&current"

* whole binary section into OUTP, extra LSB dumped
alter vp4 = $high
alter vn4 = 0
alter vp3 = $high
alter vn3 = 0
alter vp2 = $high
alter vn2 = 0
alter vp1 = $high
alter vn1 = 0
destroy all
op
let current = i(vsensep)
let extra = i(vdump)
set binary_current = "$&current"
set extra_current = "$&extra"

* calibration, drivers low and REFEN high
alter vp4 = 0
alter vp3 = 0
alter vp2 = 0
alter vp1 = 0
alter vp0 = 0
alter vrefen = $high
destroy all
op
let current = i(vsenser)
let ref_v = v(ref)
set ref_current = "$&current"

* figures
let i_unary_ua = $unary_current * 1e6
let i_trim_range_ua = ($trim_previous - $trim_first) * 1e6
let i_step_ua = i_trim_range_ua / 15
let trim_dnl_step = abs($step_max * 1e6 / i_step_ua - 1)
if abs($step_min * 1e6 / i_step_ua - 1) > trim_dnl_step
  let trim_dnl_step = abs($step_min * 1e6 / i_step_ua - 1)
end
let i_b4_ua = $bit4 * 1e6
let i_b3_ua = $bit3 * 1e6
let i_b2_ua = $bit2 * 1e6
let i_b1_ua = $bit1 * 1e6
let i_b0_ua = $bit0 * 1e6
let i_extra_ua = $extra_current * 1e6
let i_binary_ua = $binary_current * 1e6
let ratio_unary_lsb = $unary_current / ($binary_current / 31)
let rout_kohm = ($unary_voltage - $low_voltage) / ($unary_current - $low_current) / 1e3
let outp_low_v = $low_voltage
let cal_error_pct = ($cal_current / $unary_current - 1) * 100
let ref_error_pct = ($ref_current / ($binary_current + $extra_current) - 1) * 100
let balance_code = ($ref_current - $cal_current) / (i_step_ua * 1e-6)
print i_unary_ua i_step_ua i_trim_range_ua trim_dnl_step
print i_b4_ua i_b3_ua i_b2_ua i_b1_ua i_b0_ua i_extra_ua i_binary_ua
print ratio_unary_lsb rout_kohm outp_low_v cal_error_pct ref_error_pct ref_v balance_code
.endc
.end
