* datapath testbench: decoder, clock buffer and twelve switch drivers

.param vdd=1.8

.include ../spice/thermo_decoder.sp
.include ../spice/clock_buffer.sp
.include ../spice/switch_driver.sp

* One unary switch pair and its calibration switch on each driver, the tail carrying the
* cell's 160 uA. The wire is the longest run from the driver row to the switch row, taken as
* the row's 200 um of minimum metal 2 in a bus at 0.3 um spacing: about 0.18 fF/um with both
* neighbours and 0.125 ohm/sq (the kit's Magic tech file), so 36 fF and 180 ohm, split as a pi.
.subckt switch_pair gate_p gate_n gate_c drain vssa
cnear_p gate_p vssa 18f
rwire_p gate_p far_p 180
cfar_p far_p vssa 18f
cnear_n gate_n vssa 18f
rwire_n gate_n far_n 180
cfar_n far_n vssa 18f
xswitch_p drain far_p tail vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch_n drain far_n tail vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch_c drain gate_c tail vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
itail tail vssa 160u
.ends switch_pair

* supplies, switch drains at the mid-scale output (250 ohm x 0.64 mA)
vdda vdda 0 {vdd}
vssa vssa 0 0
vdrain drain 0 {vdd-0.16}

* clock pin, 200 MHz, rising at 1 ns
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk clksrc clk 100

* Codes 0, 255, 0, 127, 128, 127 change 2.5 ns after each clock edge. D6 to D0 share one
* pattern in this sequence, each pin through its own resistor.
vmsb msb 0 pwl(0 0 3.50n 0 3.60n {vdd} 8.50n {vdd} 8.60n 0 18.50n 0 18.60n {vdd} 23.50n {vdd} 23.60n 0)
vlsb lsb 0 pwl(0 0 3.50n 0 3.60n {vdd} 8.50n {vdd} 8.60n 0 13.50n 0 13.60n {vdd} 18.50n {vdd} 18.60n 0 23.50n 0 23.60n {vdd})
rd7 msb d7 100
rd6 lsb d6 100
rd5 lsb d5 100
rd4 lsb d4 100
rd3 lsb d3 100
rd2 lsb d2 100
rd1 lsb d1 100
rd0 lsb d0 100

xdec d7 d6 d5 d4 d3 d2 d1 d0 t7 t6 t5 t4 t3 t2 t1 b4 b3 b2 b1 b0 vdda vssa thermo_decoder
xclk clk vssa vssa ck vdda vssa clock_buffer

* Trunk resistance, 16 um of 0.3 um metal 2 a tap, fed in the middle. Its capacitance is lumped in
* clock_buffer.
rckb1 ck ckb1 7
rckb0 ckb1 ckb0 7
rckb2 ckb1 ckb2 7
rckb3 ckb2 ckb3 7
rckb4 ckb3 ckb4 7
rckt1 ckb4 ckt1 7
rckt2 ck ckt2 7
rckt3 ckt2 ckt3 7
rckt4 ckt3 ckt4 7
rckt5 ckt4 ckt5 7
rckt6 ckt5 ckt6 7
rckt7 ckt6 ckt7 7

* drivers and their switch loads
xdrvt7 t7 ckt7 vssa opt7 ont7 vdda vssa switch_driver
xdrvt6 t6 ckt6 vssa opt6 ont6 vdda vssa switch_driver
xdrvt5 t5 ckt5 vssa opt5 ont5 vdda vssa switch_driver
xdrvt4 t4 ckt4 vssa opt4 ont4 vdda vssa switch_driver
xdrvt3 t3 ckt3 vssa opt3 ont3 vdda vssa switch_driver
xdrvt2 t2 ckt2 vssa opt2 ont2 vdda vssa switch_driver
xdrvt1 t1 ckt1 vssa opt1 ont1 vdda vssa switch_driver
xdrvb4 b4 ckb4 vssa opb4 onb4 vdda vssa switch_driver
xdrvb3 b3 ckb3 vssa opb3 onb3 vdda vssa switch_driver
xdrvb2 b2 ckb2 vssa opb2 onb2 vdda vssa switch_driver
xdrvb1 b1 ckb1 vssa opb1 onb1 vdda vssa switch_driver
xdrvb0 b0 ckb0 vssa opb0 onb0 vdda vssa switch_driver

xloadt7 opt7 ont7 vssa drain vssa switch_pair
xloadt6 opt6 ont6 vssa drain vssa switch_pair
xloadt5 opt5 ont5 vssa drain vssa switch_pair
xloadt4 opt4 ont4 vssa drain vssa switch_pair
xloadt3 opt3 ont3 vssa drain vssa switch_pair
xloadt2 opt2 ont2 vssa drain vssa switch_pair
xloadt1 opt1 ont1 vssa drain vssa switch_pair
xloadb4 opb4 onb4 vssa drain vssa switch_pair
xloadb3 opb3 onb3 vssa drain vssa switch_pair
xloadb2 opb2 onb2 vssa drain vssa switch_pair
xloadb1 opb1 onb1 vssa drain vssa switch_pair
xloadb0 opb0 onb0 vssa drain vssa switch_pair


.tran 5p 29n

.control
save vdda d7 d6 d5 d4 d3 d2 d1 d0 t7 t6 t5 t4 t3 t2 t1 b4 b3 b2 b1 b0
save opt7 opt6 opt5 opt4 opt3 opt2 opt1 opb4 opb3 opb2 opb1 opb0
save ont7 ont6 ont5 ont4 ont3 ont2 ont1 onb4 onb3 onb2 onb1 onb0
run
let half = v(vdda)[0]/2

* A failed measure leaves its vector undefined, and so does an edge more than 2 ns after the
* window opens. Either breaks the running extremes below, so the figure does not print.

* decoder delay, 0 to 255 and back
foreach j 1 2
  let tstart = 3.35e-9 + ($j - 1)*5e-9
  let laststart$j = 0
  set prev = start$j
  foreach pin d7 d6 d5 d4 d3 d2 d1 d0
    meas tran at$j$pin when v($pin)=$&half cross=1 td=$&tstart
    if at$j$pin > tstart + 2e-9
      unlet at$j$pin
    end
    let lastn$j$pin = (last$prev + at$j$pin + abs(last$prev - at$j$pin))/2
    set prev = n$j$pin
  end
  let din$j = last$prev
  set prev = start$j
  foreach pin t7 t6 t5 t4 t3 t2 t1 b4 b3 b2 b1 b0
    meas tran at$j$pin when v($pin)=$&half cross=1 td=$&tstart
    if at$j$pin > tstart + 2e-9
      unlet at$j$pin
    end
    let lastn$j$pin = (last$prev + at$j$pin + abs(last$prev - at$j$pin))/2
    set prev = n$j$pin
  end
  let dec$j = last$prev - din$j
end

* decoder delay, 127 to 128 and back
foreach j 4 5
  let tstart = 3.35e-9 + ($j - 1)*5e-9
  let laststart$j = 0
  set prev = start$j
  foreach pin d7 d6 d5 d4 d3 d2 d1 d0
    meas tran at$j$pin when v($pin)=$&half cross=1 td=$&tstart
    if at$j$pin > tstart + 2e-9
      unlet at$j$pin
    end
    let lastn$j$pin = (last$prev + at$j$pin + abs(last$prev - at$j$pin))/2
    set prev = n$j$pin
  end
  let din$j = last$prev
  set prev = start$j
  foreach pin t4 b4 b3 b2 b1 b0
    meas tran at$j$pin when v($pin)=$&half cross=1 td=$&tstart
    if at$j$pin > tstart + 2e-9
      unlet at$j$pin
    end
    let lastn$j$pin = (last$prev + at$j$pin + abs(last$prev - at$j$pin))/2
    set prev = n$j$pin
  end
  let dec$j = last$prev - din$j
end

let dec12 = (dec1 + dec2 + abs(dec1 - dec2))/2
let dec45 = (dec4 + dec5 + abs(dec4 - dec5))/2
let t_dec_ns = 1e9*(dec12 + dec45 + abs(dec12 - dec45))/2

* crossing spread after the edges that latch 255, 0, 128 and 127
foreach j 1 2 4 5
  let tedge = 6.0e-9 + ($j - 1)*5e-9
  let histart$j = 0
  let lostart$j = 1
  set prev = start$j
  if $j < 3
    set bits = ( t7 t6 t5 t4 t3 t2 t1 b4 b3 b2 b1 b0 )
  else
    set bits = ( t4 b4 b3 b2 b1 b0 )
  end
  foreach bit $bits
    meas tran x$j$bit when v(op$bit)=v(on$bit) cross=1 td=$&tedge
    if x$j$bit > tedge + 2e-9
      unlet x$j$bit
    end
    let hin$j$bit = (hi$prev + x$j$bit + abs(hi$prev - x$j$bit))/2
    let lon$j$bit = (lo$prev + x$j$bit - abs(lo$prev - x$j$bit))/2
    set prev = n$j$bit
  end
  let spread$j = hi$prev - lo$prev
end

let spread12 = (spread1 + spread2 + abs(spread1 - spread2))/2
let spread45 = (spread4 + spread5 + abs(spread4 - spread5))/2
let skew_ps = 1e12*(spread12 + spread45 + abs(spread12 - spread45))/2

print t_dec_ns
print skew_ps
rusage time
.endc

.end
