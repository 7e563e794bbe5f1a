grovedac full scale of bias and array, code 255 less code 0 on each output
.param vdd=1.8
.include ../spice/bias.sp
.include ../spice/unary_array.sp

vvdda vdda 0 {vdd}

* the 10 uA bench reference of the transistor benches
ireference reference_supply iref 10u
rreference reference_supply iref 20meg
vreference_supply reference_supply 0 {vdd}
creference iref 0 1p
vpd pd_source 0 0
rpd pd_source pd 1k
xbias iref pd vbn vbc vdda 0 bias

* switch levels through 1k, OUTP side and OUTN side set from the control section
vhigh high_source 0 {vdd}
rhigh high_source high 1k
vlow low_source 0 0
rlow low_source low 1k
vpositive positive_source 0 {vdd}
rpositive positive_source positive 1k
vnegative negative_source 0 0
rnegative negative_source negative 1k

* every trim at mid code (1000), front end off
xarray outp outn low low positive positive positive positive positive positive positive
+ negative negative negative negative negative negative negative low low low low low low low
+ low low low high low low low high low low low high low low low high
+ low low low high low low low high low low low high
+ positive positive positive positive positive negative negative negative negative negative low
+ vbn vbc vdda 0 unary_array

* outputs, each through 250 ohm to VDDA
vloadp vdda loadp 0
rloadp loadp outp 250
vloadn vdda loadn 0
rloadn loadn outn 250

.csparam vdd={vdd}

.control
* code 255
op
let outp_high = i(vloadp)
let outn_low = i(vloadn)
set outp_high = "$&outp_high"
set outn_low = "$&outn_low"

* code 0
alter vpositive dc = 0
alter vnegative dc = $&vdd
destroy all
op
let outp_low = i(vloadp)
let outn_high = i(vloadn)

let fs_ma = ($outp_high - outp_low) * 1e3
print fs_ma
let fs_ma = (outn_high - $outn_low) * 1e3
print fs_ma
rusage time
.endc
.end
