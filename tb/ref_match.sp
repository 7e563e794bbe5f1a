grovedac REF match, each binary cell's current into REF against its current into OUTP
.param vdd=1.8
.include ../spice/cal_frontend.sp
.include ../spice/bias.sp
.include ../spice/binary_cell.sp

vvdda vdda 0 {vdd}

* bench reference, a pmos mirror into the pin
iset reference_gate 0 10u
xreference_in reference_gate reference_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_out iref reference_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpin iref 0 1p
xbias iref 0 vbn vbc vdda 0 bias

* gate levels, set from the control section
vrefen refen_source 0 {vdd}
rrefen refen_source refen 100
vswp swp_source 0 0
rswp swp_source swp 100

rloadp vdda outp 250
cloadp outp 0 0.5p
rloadn vdda outn 250
cloadn outn 0 0.5p

xbinary outp outn ref swp swp swp swp swp 0 0 0 0 0 refen vbn vbc vdda 0 binary_cell
xfrontend ref cal intn refen 0 vbn vbc vdda 0 cal_frontend
cwire_ref ref 0 40f

.csparam vdd={vdd}

.control
* the cell currents are read at the switches, because REFEN steers all five cells at once
op
set i_ref4 = $&@m.xbinary.xswitch_ref4.msky130_fd_pr__nfet_01v8_lvt[id]
set i_ref3 = $&@m.xbinary.xswitch_ref3.msky130_fd_pr__nfet_01v8_lvt[id]
set i_ref2 = $&@m.xbinary.xswitch_ref2.msky130_fd_pr__nfet_01v8_lvt[id]
set i_ref1 = $&@m.xbinary.xswitch_ref1.msky130_fd_pr__nfet_01v8_lvt[id]
set i_ref0 = $&@m.xbinary.xswitch_ref0.msky130_fd_pr__nfet_01v8_lvt[id]

alter vrefen dc = 0
alter vswp dc = $&vdd
op
let i_outp4 = @m.xbinary.xswitch_outp4.msky130_fd_pr__nfet_01v8_lvt[id]
let i_outp3 = @m.xbinary.xswitch_outp3.msky130_fd_pr__nfet_01v8_lvt[id]
let i_outp2 = @m.xbinary.xswitch_outp2.msky130_fd_pr__nfet_01v8_lvt[id]
let i_outp1 = @m.xbinary.xswitch_outp1.msky130_fd_pr__nfet_01v8_lvt[id]
let i_outp0 = @m.xbinary.xswitch_outp0.msky130_fd_pr__nfet_01v8_lvt[id]

let err4 = abs($i_ref4 - i_outp4)/i_outp4
let err3 = abs($i_ref3 - i_outp3)/i_outp3
let err2 = abs($i_ref2 - i_outp2)/i_outp2
let err1 = abs($i_ref1 - i_outp1)/i_outp1
let err0 = abs($i_ref0 - i_outp0)/i_outp0
let ref_err_pct = 100*max(max(max(err4, err3), max(err2, err1)), err0)
print ref_err_pct
.endc
.end
