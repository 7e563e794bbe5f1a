grovedac calibration front end and comparator, one unary cell at trim 7 and 8 against the binary section
.param vdd=1.8
.param tenable=100n twait=800n tcycle=50n
.param tdecision={tenable+twait}
.include ../spice/cal_frontend.sp
.include ../spice/strongarm.sp
.include ../spice/bias.sp
.include ../spice/unary_array.sp

.subckt inverter in out vdda vssa
xp out in vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends inverter

vvdda vdda 0 {vdd}

* bench reference, a pmos mirror into the pin
iset reference_gate 0 10u
xreference_in reference_gate reference_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_out iref reference_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpin iref 0 1p
xbias iref 0 vbn vbc vdda 0 bias

* controls, each from a source through 100 ohm and an inverter
* REFEN and INTRST are high in the sweep and low when the transient starts
vrefen refen_source 0 dc 0 pulse({vdd} 0 {tenable} 100p 100p 10u 20u)
rrefen refen_source refen_in 100
xrefen refen_in refen vdda 0 inverter
xrefen_b refen refen_b vdda 0 inverter
vintrst intrst_source 0 dc 0 pulse({vdd} 0 {tdecision} 100p 100p {tcycle-0.1n} {4*tcycle})
rintrst intrst_source intrst_in 100
xintrst intrst_in intrst vdda 0 inverter
vstrobe strobe_source 0 pulse({vdd} 0 {tdecision+3*tcycle} 100p 100p {tcycle-0.1n} {4*tcycle})
rstrobe strobe_source strobe_in 100
xstrobe strobe_in strobe vdda 0 inverter
vselect select_source 0 pulse({vdd} 0 {tdecision} 100p 100p 10u 20u)
rselect select_source select_in 100
xselect select_in select vdda 0 inverter
xselect_b select select_b vdda 0 inverter

* trim code 7 for the first decision and 8 for the second
vtrim trim_source 0 pulse(0 {vdd} {tdecision+4*tcycle} 100p 100p 10u 20u)
rtrim trim_source trim_in 100
xtrim_low trim_in trim_low vdda 0 inverter
xtrim_high trim_low trim_high vdda 0 inverter

* outputs
rloadp vdda outp 250
cloadp outp 0 0.5p
rloadn vdda outn 250
cloadn outn 0 0.5p

* reference bus and cell under test
xbinary outp outn ref 0 0 0 0 0 refen_b refen_b refen_b refen_b refen_b refen vbn vbc vdda 0 binary_cell
xunary outp outn cal tail 0 select_b select vbn vbc 0 unary_cell
xtrim tail trim_low trim_low trim_low trim_high vbn vbc vdda 0 trim_cell
cwire_ref ref 0 40f
cwire_cal cal 0 40f

* front end, comparator and a standard-cell input
xfrontend ref cal intn refen intrst vbn vbc vdda 0 cal_frontend
xcomparator cal intn strobe cmp vdda 0 strongarm
ccmp cmp 0 2f
xload_p cmp_load cmp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_n cmp_load cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.nodeset v(cmp)=0

* probe copy, its CAL held by a source for the window and the mirror settling
xprobe_binary outp outn probe_ref 0 0 0 0 0 refen_b refen_b refen_b refen_b refen_b refen vbn vbc vdda 0 binary_cell
xprobe_unary outp outn probe_sink probe_tail 0 0 vdda vbn vbc 0 unary_cell
xprobe_trim probe_tail 0 0 0 vdda vbn vbc vdda 0 trim_cell
vprobe_sink probe_cal probe_sink 0
cwire_probe_ref probe_ref 0 40f
xprobe probe_ref probe_cal probe_intn refen 0 vbn vbc vdda 0 cal_frontend
vprobe_cal probe_cal 0 1

* the probe source current rings point to point under trapezoidal integration
.option method=gear
.csparam vdd={vdd}
.csparam tenable={tenable}
.csparam tdecision={tdecision}
.csparam tcycle={tcycle}

.control
* window: CAL span over which the net current stays within 0.25 uA (0.05 LSB) of its value at the reset level
save v(probe_ref) vprobe_cal#branch
dc vprobe_cal 0 $&vdd 5m
let i_net = vprobe_cal#branch
let v_reset = v(probe_ref)[0]
meas dc i_at_reset find i_net at=$&v_reset
let i_change = abs(i_net - i_at_reset)
meas dc v_low when i_change=0.25u fall=last to=$&v_reset
meas dc v_high when i_change=0.25u rise=1 from=$&v_reset
let v_window_mv = 1000*(v_high - v_low)
print v_window_mv

alter @vrefen[dc] = $&vdd
alter @vintrst[dc] = $&vdd
alter vprobe_cal dc = $&v_reset
save v(cal) v(intn) v(ref) v(cmp) v(refen) vprobe_cal#branch vprobe_sink#branch
let tstop = tdecision + 8*tcycle
tran 0.1n $&tstop 0 1n

* mirror output within 0.1 percent
let vhalf = vdd/2
meas tran t_refen when v(refen)=$&vhalf rise=1
let i_mirror = vprobe_cal#branch + vprobe_sink#branch
let t_final = tdecision - 1n
meas tran i_final find i_mirror at=$&t_final
let i_error = abs(i_mirror - i_final)
let i_limit = 1e-3*abs(i_final)
meas tran t_settled when i_error=$&i_limit fall=last to=$&tdecision
let t_mirror_ns = 1e9*(t_settled - t_refen)
print t_mirror_ns

* decisions, integrated difference just before STROBE, CMP at the end of the fourth cycle
let v_int = v(cal) - v(intn)
let t_pos = tdecision + 3*tcycle - 0.5n
let t_neg = t_pos + 4*tcycle
meas tran ref_sample find v(ref) at=$&t_pos
meas tran int_pos find v_int at=$&t_pos
meas tran int_neg find v_int at=$&t_neg
let v_ref_v = ref_sample
let v_diff_pos_mv = 1000*int_pos
let v_diff_neg_mv = 1000*int_neg
let t_read_pos = tdecision + 4*tcycle - 0.5n
let t_read_neg = t_read_pos + 4*tcycle
meas tran cmp_sample_pos find v(cmp) at=$&t_read_pos
meas tran cmp_sample_neg find v(cmp) at=$&t_read_neg
let cmp_pos = cmp_sample_pos gt vhalf
let cmp_neg = cmp_sample_neg gt vhalf
print v_ref_v v_diff_pos_mv v_diff_neg_mv cmp_pos cmp_neg
.endc
.end
