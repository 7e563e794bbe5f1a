* two subcircuits, couplings of VB in the first only
.subckt block A VB VSS
X0 A VB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 A VB 2e-16
C1 VB VSS 1e-15
C2 A VSS 3e-16
.ends
.subckt other A VB VSS
C0 A VB 5e-16
.ends
