grovedac strongarm noise: input-referred noise of the latch over its integration phase, an estimate from .noise
.param vdd=1.8 vcm=0.9

vvdda vdda 0 {vdd}

* the latch in its bench, inputs equal at the reset level, for the integration time
vstrobe strobe_source 0 pulse(0 {vdd} 1n 50p 50p 10n 20n)
rstrobe strobe_source strobe 50
vcommon common 0 {vcm}
xlatch common common strobe cmp vdda 0 strongarm
cload cmp 0 2f

* the latch's input pair and tail at the start of the integration phase: strobe high and the
* drains held at VDDA, where they were precharged, sensed apart
vhigh high 0 {vdd}
vinn inn 0 {vcm}
vdiff inp inn dc 0 ac 1
xpair_tail tail high 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair_p drain_p inp tail 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_n drain_n inn tail 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsense_p vdda drain_p 0
vsense_n vdda drain_n 0
hsense_p out_p 0 vsense_p 1k
hsense_n out_n 0 vsense_n 1k

.csparam vdd={vdd}

.control
let half = vdd / 2
let fallen = vdd - 0.5
set half = "$&half"
set fallen = "$&fallen"

* integration time: STROBE at half swing until the drains have fallen by 0.5 V, where the NMOS
* latch pair starts to regenerate
save v(strobe) v(xlatch.drain_p)
tran 2p 3n
meas tran t_strobe when v(strobe)=$half rise=1
meas tran t_drain when v(xlatch.drain_p)=$fallen fall=1
let t_int_ps = (t_drain - t_strobe) * 1e12
set t_int_ps = "$&t_int_ps"

* white input-referred density of the pair, read at 100 MHz, above the flicker corner
destroy all
delete all
option sparse
noise v(out_p, out_n) vdiff dec 20 1meg 1g
setplot noise1
let density = inoise_spectrum[40]
let frequency_mhz = frequency[40] / 1e6
let vn_density_nv = density * 1e9
let t_int_ps = $t_int_ps
let sigma_v_uv = density / sqrt(2 * t_int_ps * 1e-12) * 1e6
* referred to current through the 0.98 pF integrator over the 100 ns window
let sigma_i_na = 0.98e-12 * sigma_v_uv * 1e-6 / 100e-9 * 1e9
let sigma_lsb = sigma_i_na * 1e-9 / 5e-6
echo "t_int_ps = $&t_int_ps"
echo "frequency_mhz = $&frequency_mhz"
echo "vn_density_nv = $&vn_density_nv"
echo "sigma_v_uv = $&sigma_v_uv"
echo "sigma_i_na = $&sigma_i_na"
echo "sigma_lsb = $&sigma_lsb"
rusage time
.endc
.end
