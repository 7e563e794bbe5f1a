* input load and output driver of the controller, the sizes of the kit's hd inverters
.subckt controller_input A Y VDDD VSSD
xn Y A VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xp Y A VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
.ends controller_input

.subckt controller_output A Y VDDD VSSD
* one device a side, two hd fingers wide, because the fingers need no mismatch of their own
xn Y A VSSD VSSD sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.34 as=0.34 pd=3.64 ps=3.64
xp Y A VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.52 as=0.52 pd=5.04 ps=5.04
.ends controller_output
