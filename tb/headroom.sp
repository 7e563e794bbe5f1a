grovedac headroom: least VDS - VDSAT of the array and the bias at full scale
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

* code 255, every trim at mid code (1000), front end off
vhigh high_source 0 {vdd}
rhigh high_source high 1k
vlow low_source 0 0
rlow low_source low 1k
xarray outp outn low low high high high high high high high
+ low low low low low low low low low low low low low low
+ low low low high low low low high low low low high low low low high
+ low low low high low low low high low low low high
+ high high high high high low low low low low low
+ vbn vbc vdda 0 unary_array

* OUTP at its lowest, the whole full scale through 250 ohm
rloadp vdda outp 250
rloadn vdda outn 250

* Devices of the extracted array are renumbered, so their operating points can't be read.
* Each replica copies the terminal voltages of one array device through ideal sensing
* sources and reports its own vdsat, which equals the array device's at the same bias.
.subckt replica d g s w=1 l=1
bdrain rd 0 v=v(d)
bgate rg 0 v=v(g)
bsource rs 0 v=v(s)
xdevice rd rg rs 0 sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends replica

.subckt replica_lvt d g s w=1 l=1
bdrain rd 0 v=v(d)
bgate rg 0 v=v(g)
bsource rs 0 v=v(s)
xdevice rd rg rs 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends replica_lvt

* one unary cell on OUTP at trim code 8: bit 3 steered to the tail, bits 0 to 2 and the
* spill dumped; of the two-high stack only the upper unit is meant to be saturated
* A two-high stack is one channel of twice the length, which pinches off at its drain, in
* the upper unit, so the stack saturates exactly when its upper unit does, and the upper
* unit's own VDS - VDSAT is the stack's criterion. It reads 20 to 40 mV below a single
* unit's at the same drain, because the longer channel saturates closer to its overdrive.
* A closed steering switch is left out, since it sits in triode on purpose and its finger
* below sets the current.
.subckt unary_replica sink stack tail trim_sink bit0 bit1 bit2 bit3 spill t0b t1b t2b vbn vbc outp swp vdda
xunit sink vbn 0 replica w=0.55 l=2.1
xstack sink vbn stack replica w=0.55 l=2.1
xcascode tail vbc sink replica w=32 l=0.5
xswitch outp swp tail replica_lvt w=8 l=0.15
xtrim_unit trim_sink vbn 0 replica w=0.55 l=2.1
xfinger0 bit0 vbc trim_sink replica w=0.6 l=1.7
xfinger1 bit1 vbc trim_sink replica w=0.6 l=1.7
xfinger2 bit2 vbc trim_sink replica w=0.6 l=1.7
xfinger3 bit3 vbc trim_sink replica w=0.6 l=1.7
xspill spill vbc trim_sink replica w=0.6 l=1.7
xdump0 vdda t0b bit0 replica w=0.42 l=0.15
xdump1 vdda t1b bit1 replica w=0.5 l=0.15
xdump2 vdda t2b bit2 replica w=1 l=0.15
xspill_dump vdda vdda spill replica w=3.75 l=0.15
.ends unary_replica

xcheck1 xarray.xunary1.sink xarray.xunary1.stack xarray.xunary1.tail xarray.xunary1.trim_sink
+ xarray.xunary1.bit0 xarray.xunary1.bit1 xarray.xunary1.bit2 xarray.xunary1.bit3 xarray.xunary1.spill
+ xarray.xunary1.t0b xarray.xunary1.t1b xarray.xunary1.t2b vbn vbc outp high vdda unary_replica
xcheck2 xarray.xunary2.sink xarray.xunary2.stack xarray.xunary2.tail xarray.xunary2.trim_sink
+ xarray.xunary2.bit0 xarray.xunary2.bit1 xarray.xunary2.bit2 xarray.xunary2.bit3 xarray.xunary2.spill
+ xarray.xunary2.t0b xarray.xunary2.t1b xarray.xunary2.t2b vbn vbc outp high vdda unary_replica
xcheck3 xarray.xunary3.sink xarray.xunary3.stack xarray.xunary3.tail xarray.xunary3.trim_sink
+ xarray.xunary3.bit0 xarray.xunary3.bit1 xarray.xunary3.bit2 xarray.xunary3.bit3 xarray.xunary3.spill
+ xarray.xunary3.t0b xarray.xunary3.t1b xarray.xunary3.t2b vbn vbc outp high vdda unary_replica
xcheck4 xarray.xunary4.sink xarray.xunary4.stack xarray.xunary4.tail xarray.xunary4.trim_sink
+ xarray.xunary4.bit0 xarray.xunary4.bit1 xarray.xunary4.bit2 xarray.xunary4.bit3 xarray.xunary4.spill
+ xarray.xunary4.t0b xarray.xunary4.t1b xarray.xunary4.t2b vbn vbc outp high vdda unary_replica
xcheck5 xarray.xunary5.sink xarray.xunary5.stack xarray.xunary5.tail xarray.xunary5.trim_sink
+ xarray.xunary5.bit0 xarray.xunary5.bit1 xarray.xunary5.bit2 xarray.xunary5.bit3 xarray.xunary5.spill
+ xarray.xunary5.t0b xarray.xunary5.t1b xarray.xunary5.t2b vbn vbc outp high vdda unary_replica
xcheck6 xarray.xunary6.sink xarray.xunary6.stack xarray.xunary6.tail xarray.xunary6.trim_sink
+ xarray.xunary6.bit0 xarray.xunary6.bit1 xarray.xunary6.bit2 xarray.xunary6.bit3 xarray.xunary6.spill
+ xarray.xunary6.t0b xarray.xunary6.t1b xarray.xunary6.t2b vbn vbc outp high vdda unary_replica
xcheck7 xarray.xunary7.sink xarray.xunary7.stack xarray.xunary7.tail xarray.xunary7.trim_sink
+ xarray.xunary7.bit0 xarray.xunary7.bit1 xarray.xunary7.bit2 xarray.xunary7.bit3 xarray.xunary7.spill
+ xarray.xunary7.t0b xarray.xunary7.t1b xarray.xunary7.t2b vbn vbc outp high vdda unary_replica

* binary cells on OUTP, the extra LSB dumped
xbinary_unit4 xarray.xbinary.sink4 vbn 0 replica w=0.55 l=2.1
xbinary_unit3 xarray.xbinary.sink3 vbn 0 replica w=0.55 l=2.1
xbinary_unit2 xarray.xbinary.sink2 vbn 0 replica w=0.55 l=2.1
xbinary_unit1 xarray.xbinary.sink1 vbn 0 replica w=0.55 l=2.1
xbinary_unit0 xarray.xbinary.sink0 vbn xarray.xbinary.middle0 replica w=0.55 l=2.1
xbinary_unit_extra xarray.xbinary.sink_extra vbn xarray.xbinary.middle_extra replica w=0.55 l=2.1
xbinary_cascode4 xarray.xbinary.tail4 vbc xarray.xbinary.sink4 replica w=16 l=0.5
xbinary_cascode3 xarray.xbinary.tail3 vbc xarray.xbinary.sink3 replica w=8 l=0.5
xbinary_cascode2 xarray.xbinary.tail2 vbc xarray.xbinary.sink2 replica w=4 l=0.5
xbinary_cascode1 xarray.xbinary.tail1 vbc xarray.xbinary.sink1 replica w=2 l=0.5
xbinary_cascode0 xarray.xbinary.tail0 vbc xarray.xbinary.sink0 replica w=1 l=0.5
xbinary_cascode_extra xarray.xbinary.tail_extra vbc xarray.xbinary.sink_extra replica w=1 l=0.5
xbinary_switch4 outp high xarray.xbinary.tail4 replica_lvt w=4 l=0.15
xbinary_switch3 outp high xarray.xbinary.tail3 replica_lvt w=2 l=0.15
xbinary_switch2 outp high xarray.xbinary.tail2 replica_lvt w=1 l=0.15
xbinary_switch1 outp high xarray.xbinary.tail1 replica_lvt w=0.5 l=0.15
xbinary_switch0 outp high xarray.xbinary.tail0 replica_lvt w=0.42 l=0.15
xbinary_dump_extra vdda xarray.xbinary.refenb xarray.xbinary.tail_extra replica_lvt w=0.42 l=0.15

.csparam vdd={vdd}

.control
set noglob
op

* array, through the replicas; ngspice reads a dot as part of a variable's name and a bracket
* as an index into it, so every name below ends where the next variable starts
set vds = "[vds]"
set vdsat = "[vdsat]"
set nfet = .xdevice.msky130_fd_pr__nfet_01v8
set lvt = .xdevice.msky130_fd_pr__nfet_01v8_lvt
set lvt_switch = switch.xdevice.msky130_fd_pr__nfet_01v8_lvt
set unary = ( unit stack cascode trim_unit finger0 finger1 finger2 finger3 spill dump0 dump1 dump2 spill_dump )
set binary = ( unit4 unit3 unit2 unit1 unit0 unit_extra cascode4 cascode3 cascode2 cascode1 cascode0 cascode_extra )
set binary_lvt = ( switch4 switch3 switch2 switch1 switch0 dump_extra )
let least = 10
set worst = none
foreach cell xcheck1.x xcheck2.x xcheck3.x xcheck4.x xcheck5.x xcheck6.x xcheck7.x
  foreach device $unary
    let margin = @m.$cell$device$nfet$vds - @m.$cell$device$nfet$vdsat
    if margin < least
      let least = margin
      set worst = "$cell$device"
    end
  end
  let margin = @m.$cell$lvt_switch$vds - @m.$cell$lvt_switch$vdsat
  if margin < least
    let least = margin
    set worst = "$cell switch"
  end
end
foreach device $binary
  let margin = @m.xbinary_$device$nfet$vds - @m.xbinary_$device$nfet$vdsat
  if margin < least
    let least = margin
    set worst = "binary $device"
  end
end
foreach device $binary_lvt
  let margin = @m.xbinary_$device$lvt$vds - @m.xbinary_$device$lvt$vdsat
  if margin < least
    let least = margin
    set worst = "binary $device"
  end
end
let array_mv = least * 1e3
let least_array = least
let least = 10
echo "least in the array: $worst"
set worst = none

* bias, read directly, since it stays a schematic; of each stack only the upper device is
* meant to be saturated
set bias_nfet = ( input1_1 copy1_1 feed1_1 cascode_vbn diode1 vbc_upper1 local_upper1 )
set bias_lvt = ( cascode_input cascode_copy )
set bias_pfet = ( mirror_input mirror_output1 feed_input feed_output1 feed_local1 )
set nfet = .msky130_fd_pr__nfet_01v8
set lvt = .msky130_fd_pr__nfet_01v8_lvt
set pfet = .msky130_fd_pr__pfet_01v8_lvt
foreach device $bias_nfet
  let margin = @m.xbias.x$device$nfet$vds - @m.xbias.x$device$nfet$vdsat
  if margin < least
    let least = margin
    set worst = "bias $device"
  end
end
foreach device $bias_lvt
  let margin = @m.xbias.x$device$lvt$vds - @m.xbias.x$device$lvt$vdsat
  if margin < least
    let least = margin
    set worst = "bias $device"
  end
end
foreach device $bias_pfet
  let margin = abs(@m.xbias.x$device$pfet$vds) - abs(@m.xbias.x$device$pfet$vdsat)
  if margin < least
    let least = margin
    set worst = "bias $device"
  end
end
let bias_mv = least * 1e3
if least_array < least
  let least = least_array
end

let headroom_mv = least * 1e3
let sink_v = v(xarray.xunary1.sink)
let tail_v = v(xarray.xunary1.tail)
let outp_v = v(outp)
echo "least in the bias: $worst"
print array_mv bias_mv headroom_mv sink_v tail_v outp_v
rusage time
.endc
.end
