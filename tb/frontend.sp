grovedac calibration front end and comparator, one unary cell on each side of its balance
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

.subckt buffer in out vdda vssa
xfirst in middle vdda vssa inverter
xsecond middle out vdda vssa inverter
.ends buffer

vvdda vdda 0 {vdd}

* bench reference, a plain source into the pin: behind the pmos mirror of the other benches
* every point of the sweep falls back to gmin stepping, which costs minutes here
ireference vdda iref 10u
cpin iref 0 1p
xbias iref 0 vbn vbc vdda 0 bias

* controls, each from a source through 100 ohm and an inverter
* REFEN, INTRST and the select are high in the sweep, and the transient starts from REFEN
* and the select low with INTRST high, so that no node floats in an operating point. INTRST
* then stays high through the wait, as the controller holds it outside the search.
vrefen refen_source 0 dc 0 pulse({vdd} 0 {tenable} 100p 100p 10u 20u)
rrefen refen_source refen_in 100
xrefen refen_in refen vdda 0 inverter
vintrst intrst_source 0 dc 0 pulse(0 {vdd} {tdecision+tcycle} 100p 100p {3*tcycle-0.1n} {4*tcycle})
rintrst intrst_source intrst_in 100
xintrst intrst_in intrst vdda 0 inverter
vstrobe strobe_source 0 pulse({vdd} 0 {tdecision+3*tcycle} 100p 100p {tcycle-0.1n} {4*tcycle})
rstrobe strobe_source strobe_in 100
xstrobe strobe_in strobe vdda 0 inverter
vselect select_source 0 dc 0 pulse({vdd} 0 {tdecision} 100p 100p 10u 20u)
rselect select_source select_in 100
xselect select_in select vdda 0 inverter
xselect_b select select_b vdda 0 inverter

* trim bits of the cell under test, from the control section: the weak code for the first
* decision and the strong code for the second
vtrim0 trim0_source 0 pulse(0 0 {tdecision+4*tcycle} 100p 100p 10u 20u)
vtrim1 trim1_source 0 pulse(0 0 {tdecision+4*tcycle} 100p 100p 10u 20u)
vtrim2 trim2_source 0 pulse(0 0 {tdecision+4*tcycle} 100p 100p 10u 20u)
vtrim3 trim3_source 0 pulse(0 0 {tdecision+4*tcycle} 100p 100p 10u 20u)
rtrim0 trim0_source trim0_in 100
rtrim1 trim1_source trim1_in 100
rtrim2 trim2_source trim2_in 100
rtrim3 trim3_source trim3_in 100
xtrim0 trim0_in trim0 vdda 0 buffer
xtrim1 trim1_in trim1 vdda 0 buffer
xtrim2 trim2_in trim2 vdda 0 buffer
xtrim3 trim3_in trim3 vdda 0 buffer

* outputs
rloadp vdda outp 250
cloadp outp 0 0.5p
rloadn vdda outn 250
cloadn outn 0 0.5p

* array: cell 1 on OUTN until it is selected onto CAL, the other cells on OUTN at trim
* code 8, the binary section and extra LSB on REF
xarray outp outn cal ref 0 0 0 0 0 0 0 select_b vdda vdda vdda vdda vdda vdda select 0 0 0 0 0 0
+ trim0 trim1 trim2 trim3 0 0 0 vdda 0 0 0 vdda 0 0 0 vdda 0 0 0 vdda 0 0 0 vdda 0 0 0 vdda
+ 0 0 0 0 0 0 0 0 0 0 refen vbn vbc vdda 0 unary_array
cwire_ref ref 0 40f
cwire_cal cal 0 40f

* front end, comparator and a standard-cell input
xfrontend ref cal intn refen intrst vbn vbc vdda 0 cal_frontend
xcomparator cal intn strobe cmp vdda 0 strongarm
ccmp cmp 0 2f
xload_p cmp_load cmp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_n cmp_load cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.nodeset v(cmp)=0

* probe copy, cell 1 always on CAL, CAL held by a source for the window, the balance and
* the mirror settling
vprobe_trim0 probe_trim0 0 0
vprobe_trim1 probe_trim1 0 0
vprobe_trim2 probe_trim2 0 0
vprobe_trim3 probe_trim3 0 {vdd}
rprobe_loadp vdda probe_outp 250
rprobe_loadn vdda probe_outn 250
xprobe_array probe_outp probe_outn probe_sink probe_ref 0 0 0 0 0 0 0 0 vdda vdda vdda vdda vdda vdda
+ vdda 0 0 0 0 0 0
+ probe_trim0 probe_trim1 probe_trim2 probe_trim3 0 0 0 vdda 0 0 0 vdda 0 0 0 vdda 0 0 0 vdda
+ 0 0 0 vdda 0 0 0 vdda
+ 0 0 0 0 0 0 0 0 0 0 refen vbn vbc vdda 0 unary_array
vprobe_sink probe_cal probe_sink 0
cwire_probe_ref probe_ref 0 40f
xprobe probe_ref probe_cal probe_intn refen 0 vbn vbc vdda 0 cal_frontend
vprobe_cal probe_cal 0 1

* the probe source current rings point to point under trapezoidal integration
.option method=gear
.csparam vdd={vdd}
.csparam tdecision={tdecision}
.csparam tcycle={tcycle}

.control
set supply = "$&vdd"
let delay = tdecision + 4*tcycle
set trim_delay = "$&delay"
let stop = tdecision + 8*tcycle
set tran_stop = "$&stop"
set decision = "$&tdecision"
set cycle = "$&tcycle"

* reset level, REF with the binary section and extra LSB on it
op
let v_reset = v(probe_ref)
set reset_level = "$&v_reset"
let sweep_start = v_reset - 0.5
let sweep_stop = v_reset + 0.5
if sweep_start < 0
  let sweep_start = 0
end
if sweep_stop > $supply
  let sweep_stop = $supply
end
set sweep_start = "$&sweep_start"
set sweep_stop = "$&sweep_stop"

* window: CAL span over which the net current stays within 0.25 uA (0.05 LSB) of its value at the reset level
save v(probe_ref) vprobe_cal#branch
destroy all
dc vprobe_cal $sweep_start $sweep_stop 5m
let i_net = vprobe_cal#branch
meas dc i_at_reset find i_net at=$reset_level
let i_change = abs(i_net - i_at_reset)
meas dc v_low when i_change=0.25u fall=last to=$reset_level
meas dc v_high when i_change=0.25u rise=1 from=$reset_level
let v_window_mv = 1000*(v_high - v_low)
print v_window_mv

* balance: net current at the reset level at trim codes 0 and 15, where a positive
* current is a cell weaker than the mirrored reference
alter vprobe_cal dc = $reset_level
foreach bit 0 1 2 3
  alter vprobe_trim$bit dc = 0
end
destroy all
op
let i_net = vprobe_cal#branch
set net_low = "$&i_net"
foreach bit 0 1 2 3
  alter vprobe_trim$bit dc = $supply
end
destroy all
op
let i_net = vprobe_cal#branch
set net_high = "$&i_net"

* weak and strong codes nearest 0.5 uA either side of the balance, by interpolation, but
* never within the comparator's offset budget of 0.25 uA (0.05 LSB)
let step = ($net_low - $net_high)/15
let balance = $net_low/step
let code_weak = floor(balance - 0.5u/step + 0.5)
if (balance - code_weak)*step < 0.25u
  let code_weak = code_weak - 1
end
let code_strong = floor(balance + 0.5u/step + 0.5)
if (code_strong - balance)*step < 0.25u
  let code_strong = code_strong + 1
end
if code_weak < 0
  let code_weak = 0
end
if code_strong > 15
  let code_strong = 15
end
set balance = "$&balance"
set code_weak = "$&code_weak"
set code_strong = "$&code_strong"

* the net current at each chosen code
set side = weak
foreach code $code_weak $code_strong
  let remainder = $code
  foreach bit 0 1 2 3
    let level = $supply*(remainder - 2*floor(remainder/2))
    let remainder = floor(remainder/2)
    alter vprobe_trim$bit dc = $&level
  end
  destroy all
  op
  let i_net = 1e6*vprobe_cal#branch
  set net_$side = "$&i_net"
  set side = strong
end
let balance = $balance
let code_weak = $code_weak
let code_strong = $code_strong
let weak_ua = $net_weak
let strong_ua = -$net_strong
print balance code_weak code_strong weak_ua strong_ua

* the chosen codes onto the trim bits of the cell under test
let weak_rest = code_weak
let strong_rest = code_strong
foreach bit 0 1 2 3
  let weak$bit = $supply*(weak_rest - 2*floor(weak_rest/2))
  let strong$bit = $supply*(strong_rest - 2*floor(strong_rest/2))
  let weak_rest = floor(weak_rest/2)
  let strong_rest = floor(strong_rest/2)
end
alter @vtrim0[pulse] = [ $&weak0 $&strong0 $trim_delay 100p 100p 10u 20u ]
alter @vtrim1[pulse] = [ $&weak1 $&strong1 $trim_delay 100p 100p 10u 20u ]
alter @vtrim2[pulse] = [ $&weak2 $&strong2 $trim_delay 100p 100p 10u 20u ]
alter @vtrim3[pulse] = [ $&weak3 $&strong3 $trim_delay 100p 100p 10u 20u ]

alter @vrefen[dc] = $supply
alter @vselect[dc] = $supply
alter vprobe_trim0 dc = 0
alter vprobe_trim1 dc = 0
alter vprobe_trim2 dc = 0
alter vprobe_trim3 dc = $supply
save v(cal) v(intn) v(ref) v(cmp) v(refen) vprobe_cal#branch vprobe_sink#branch
destroy all
tran 0.1n $tran_stop 0 1n

* mirror output within 0.1 percent
let vhalf = $supply/2
let tdecision = $decision
let tcycle = $cycle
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
rusage time
.endc
.end
