export DESIGN_NAME = grovedac_ctrl
export DESIGN_NICKNAME = grovedac_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(GROVEDAC_ROOT)/rtl/grovedac_clock_gate.sv $(GROVEDAC_ROOT)/rtl/grovedac_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -DGROVEDAC_SKY130_ICG
export SDC_FILE = $(GROVEDAC_ROOT)/flow/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 50000

# slow and fast corners, repaired and reported together
SC_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6

# per-corner slack for the flow bench
export POST_FINAL_REPORT_TCL = $(GROVEDAC_ROOT)/flow/final_slack.tcl

# The smallest clock buffers, because CLK_CAL keeps running in power-down. With the default clkbuf_16
# the free clock's nine buffers drew 21.9 uA there at ff, 85 C, and eleven clkbuf_2 5.3 uA.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1
# CTS_ARGS replaces the stock argument list, so it restates the stock flags and the buffer list. With
# insertion delay balancing CTS still kept five to nine delay buffers on the free clock to match it
# against the gated tree, and 5.07 uA of VDDD at ff, 85 C; without it and without dummy loads the
# free clock keeps its drivers only, and the skew is left to the hold repair that follows.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_1 \
	-no_insertion_delay -dont_use_dummy_load
