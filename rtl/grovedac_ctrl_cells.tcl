yosys -import
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $liberty
read_slang rtl/grovedac_clock_gate.sv rtl/grovedac_ctrl.sv --top grovedac_ctrl

# no FSM recoding, because the power bench sets the flops by register name and bit
synth -top grovedac_ctrl -flatten -nofsm

# the low-power cells need supplies of their own
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X

# one clock buffer on each clock net, as the flow's clock tree places them: the gated clock's and2_0
# alone took 2.5 ns to reach fifty flops, and with mismatch some of them took the next state
# A clkbuf_1 on the free clock, which toggles in power-down, saved 0.8 uA there, but RDY then
# never rose in three of four warm runs, so both clocks take the same buffer.
read_liberty -lib $liberty
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_8 X:A
check -assert

tee -o build/ctrl/cells.stat stat -liberty $liberty
write_json build/ctrl/grovedac_ctrl.json
write_verilog -noattr build/ctrl/grovedac_ctrl_cells.v
