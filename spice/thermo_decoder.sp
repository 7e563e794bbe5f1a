.subckt thermo_decoder D7 D6 D5 D4 D3 D2 D1 D0 T7 T6 T5 T4 T3 T2 T1 B4 B3 B2 B1 B0 VDDA VSSA

* pin buffers, hvt PMOS throughout for power-down leakage
xin7n N7 D7 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 2.5 fF on each data pin
xin7p N7 D7 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin6n N6 D6 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin6p N6 D6 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin5n N5 D5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin5p N5 D5 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin4n N4 D4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin4p N4 D4 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3n N3 D3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin3p N3 D3 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2n N2 D2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin2p N2 D2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1n N1 D1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin1p N1 D1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin0n N0 D0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin0p N0 D0 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MSB drivers, up to seven decode gates each
xdr7n P7 N7 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 15 um of gate behind it, fan-out 3.5
xdr7p P7 N7 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdr6n P6 N6 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdr6p P6 N6 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdr5n P5 N5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdr5p P5 N5 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* LSB path
xdr4n P4 N4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load, so left small
xdr4p P4 N4 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr3n P3 N3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdr3p P3 N3 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr2n P2 N2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdr2p P2 N2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr1n P1 N1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdr1p P1 N1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr0n P0 N0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdr0p P0 N0 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* T1 = D7 | D6 | D5
xt1na T1N P7 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1nb T1N P6 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1nc T1N P5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1pa T1U P7 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, each 3x to keep the rise near a single 1 um device
xt1pb T1V P6 T1U VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xt1pc T1N P5 T1V VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* T2 = D7 | D6
xt2na T2N P7 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2nb T2N P6 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2pa T2U P7 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2pb T2N P6 T2U VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* T3 = D7 | D6 & D5
xt3na T3N P7 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3nb T3N P6 T3M VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt3nc T3M P5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt3pa T3U P7 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3pb T3N P6 T3U VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3pc T3N P5 T3U VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* T4 = D7
xt4n T4N P7 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt4p T4N P7 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* T5 = D7 & (D6 | D5)
xt5na T5N P7 T5M VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt5nb T5M P6 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt5nc T5M P5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt5pa T5N P7 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt5pb T5U P6 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5pc T5N P5 T5U VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* T6 = D7 & D6
xt6na T6N P7 T6M VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt6nb T6M P6 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt6pa T6N P7 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt6pb T6N P6 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* T7 = D7 & D6 & D5
xt7na T7N P7 T7M VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, 3x the 0.42 um pull-down
xt7nb T7M P6 T7L VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xt7nc T7L P5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xt7pa T7N P7 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt7pb T7N P6 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt7pc T7N P5 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LSB stages in place of the decode gates
xb4n B4N P4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.3 adds about 40 ps, so B4..B0 arrive with the decode gates
xb4p B4N P4 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n B3N P3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3p B3N P3 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n B2N P2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2p B2N P2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n B1N P1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1p B1N P1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0n B0N P0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb0p B0N P0 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output inverters. T1 to T3 come from NOR-like gates whose series PMOS make a slow rise on T1N
* to T3N, so their inverters switch at a lower threshold to even out the delays.
xo7n T7 T7N VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84/2 is 46 ps into 10 fF (inverter table, tt), the wire to one driver input
xo7p T7 T7N VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo6n T6 T6N VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo6p T6 T6N VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo5n T5 T5N VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo5p T5 T5N VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo4n T4 T4N VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo4p T4 T4N VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo3n T3 T3N VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo3p T3 T3N VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xo2n T2 T2N VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2p T2 T2N VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xo1n T1 T1N VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xo1p T1 T1N VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xob4n B4 B4N VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xob4p B4 B4N VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xob3n B3 B3N VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xob3p B3 B3N VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xob2n B2 B2N VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xob2p B2 B2N VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xob1n B1 B1N VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xob1p B1 B1N VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xob0n B0 B0N VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xob0p B0 B0N VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire est, decoder to the driver row
cwt7 T7 VSSA 10f
cwt6 T6 VSSA 10f
cwt5 T5 VSSA 10f
cwt4 T4 VSSA 10f
cwt3 T3 VSSA 10f
cwt2 T2 VSSA 10f
cwt1 T1 VSSA 10f
cwb4 B4 VSSA 10f
cwb3 B3 VSSA 10f
cwb2 B2 VSSA 10f
cwb1 B1 VSSA 10f
cwb0 B0 VSSA 10f

.ends thermo_decoder
